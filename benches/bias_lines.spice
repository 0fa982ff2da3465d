Lervia bias generator alone, change amplifier sink current from vdiff

.include reference.spice
.include ../cells/biasgen.spice

* gates that one pixel hangs on the bias lines, copied from the pixel's cells
* Each device's drain is held at mid-rail, and the change amplifier sink's drain
* comes out on its own pin so that its current can be read.
.subckt pixel_gates vdda vss mid sink vpr vsf vdiff von voff vrefr sleep
XML1 mid vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 mid vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC mid vpr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSK mid vsf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 sink vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 sink vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNON1 mid von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNON2 mid von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF2 mid von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOFF mid voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB mid voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3R mid vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 mid vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLK1 mid vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFK1 mid vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 mid sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 mid sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 mid sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCA mid sleep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS mid sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCON mid sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMCOFF mid sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSON mid sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSOFF mid sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pixel_gates

.csparam vdd={vdd}

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vmid mid 0 0.9
vsink sink 0 0.9
xreference iref reference

* enabled through the control's source resistance
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 10k

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen

* four pixels, the first with its sink on the measured source
xpixel0 vdda 0 mid sink vpr vsf vdiff von voff vrefr sleep pixel_gates
xpixel1 vdda 0 mid mid vpr vsf vdiff von voff vrefr sleep pixel_gates
xpixel2 vdda 0 mid mid vpr vsf vdiff von voff vrefr sleep pixel_gates
xpixel3 vdda 0 mid mid vpr vsf vdiff von voff vrefr sleep pixel_gates

* Settle from a transient and average the sink current at its end
* A failed operating point would silently turn into a transient start.
.control
save i(vsink)
tran 1u 300u
meas tran sink avg i(vsink) from=250u to=300u
let amplifier_na = -sink * 1e9
echo "amplifier_na = $&amplifier_na"
.endc
.end
