* Request latches and refractory reset
.subckt handshake vdda vss on off ack hold vrefr req_on req_off rstb
* Every device that is off in power-down between a rail and a held node is 0.6 um long.
* At ff_hot a minimum-length pfet leaks 2 nA at 0.42 um width and 47 nA at 1.68 um
* there, a long one a few pA. At 0.5 um the centred gate contact left too little met1
* space beside the source and drain stubs.

* clear = ack or hold
XMC1 clrb_m ack vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC2 clrb hold clrb_m vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC3 clrb ack vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC4 clrb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC5 clr clrb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC6 clr clrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* starved inverter
* the clear closes the reset switch at once; the release waits for vrefr's current to charge rstb
XMS1 rstb clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 rstb clr sm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* starving pfet: one bias unit, about 2 nA
XMS3 sm vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timing capacitor: pfet gate, about 7 fF while rstb is below vdda - Vtp, plus the
* change amplifier's switch driver and about 17 fF of drawn wiring on rstb
XMS4 vdda rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold sm at vdda while the reset is closed. In power-down vrefr sits at vdda and
* XMS3 is off, which would leave sm floating.
XMS5 sm clrb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready once the reset switch is open
* long channel: rstb rises slowly
XMR1 rdyb rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 rdyb rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 rdy rdyb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4 rdy rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear the latches after ready falls
* Clearing straight from clr let one latch drop while the other could still be set,
* so the clear now comes two gates after ready has disabled both set paths.
XMR5 clear rdy vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR6 clear rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR7 clearb clear vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR8 clearb clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keeper sink bias
* one bias unit into an nfet diode, about 2 nA; held at vss in power-down
XNB1 nref vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 nref hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ON latch
* Set by on while ready and no OFF request, cleared only by clearb.
* The keeper is starved to about 2 nA each way, so the state node cannot flip within a
* 1 us simulator step. With full-strength feedback ngspice stepped across edges
* elsewhere and landed on the other stable state, since the few fC on the node are
* below chgtol and the step was never rejected.
* set stack: small, it only has to beat the keeper
XLN1 lon_b on lon_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN2 lon_1 loff_b lon_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN3 lon_2 rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clear pfet and keeper switches are long, because at ff_hot a minimum-length
* device leaks about as much as the keeper holds
XLP1 lon_b clearb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper source and sink: one bias unit each, the source next to vdda so its drain
* stays near vdda and does not kick vrefr
XLK1 lon_k vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLK2 lon_b ron lon_k vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLK3 lon_b ron lon_j vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLK4 lon_j nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* state capacitance: about 17 fF each, one in inversion at either level
XLC1 vss lon_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC2 vdda lon_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffer the state
XLN4 ron lon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP4 ron lon_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN5 ronb ron vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP5 ronb ron vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OFF latch
* as the ON latch, locked out by lon_b
XFN1 loff_b off loff_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFN2 loff_1 lon_b loff_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFN3 loff_2 rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP1 loff_b clearb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFK1 loff_k vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFK2 loff_b roff loff_k vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFK3 loff_b roff loff_j vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFK4 loff_j nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFC1 vss loff_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFC2 vdda loff_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN4 roff loff_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP4 roff loff_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFN5 roffb roff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP5 roffb roff vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* request drivers
* two gates after the state node, which moves only as fast as the comparator output
XDN1 req_on ronb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDP1 req_on ronb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.6 ad=0.49 as=0.49 pd=3.84 ps=3.84
XDN2 req_off roffb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDP2 req_off roffb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.6 ad=0.49 as=0.49 pd=3.84 ps=3.84

.ends handshake
