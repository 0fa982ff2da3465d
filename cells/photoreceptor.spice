* Photoreceptor
.subckt photoreceptor vdda vss pd out vpr vsf sleep
* feedback transistor
* Eight fingers of 4/0.5 keep it near weak inversion at 200 nA (4/1 gave a slope 18 %
* steeper there than at 2 nA). Wider fingers cost pd junction leakage and Miller
* capacitance, which raise the thresholds at 20 pA and ff_hot.
* The photodiode node takes the four inner diffusions, each shared by two fingers.
XMFB1 vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29
XMFB2 vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMFB3 vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMFB4 vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMFB5 vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMFB6 vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMFB7 vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMFB8 vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29

* amplifier
* minimum length: DIBL holds the loop gain near 20
XMA feedback pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load: two bias units, 20 nA
XML1 feedback vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 feedback vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop compensation
* A current-source load cannot give a loop gain as low as 4, so the loop is damped instead.
* The feedback transistor's own gate overlap (about 8 fF) is the Miller capacitor, which
* acts like a loop gain near 4 where the photodiode pole is slow. The output capacitor
* (about 170 fF) makes the amplifier pole dominant where it is fast. More Miller
* capacitance slows the photoreceptor at 20 pA.
XCO feedback vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* source follower
* lvt: at 20 pA and ff_hot the feedback node sits near 0.47 V, and a standard follower
* left out near 0.08 V, where the sink leaves saturation and the follower gain falls.
XMSF vdda feedback out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink: one bias unit, 20 nA
XMSK out vsf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pull-downs
* A 0.42/1 pull-down on the photodiode node leaked 1.4 pA at ff_hot, which acts as dark
* current, and 0.42/4 leaked 0.64 pA. At 8 um it leaks about 0.4 pA.
XMS1 pd sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 feedback sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends photoreceptor
