* Photoreceptor
.subckt photoreceptor vdda vss pd out vpr vsf sleep
* feedback transistor
* wide, so it stays in weak inversion at 200 nA
XMFB vdda feedback pd vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier
* minimum length: DIBL holds the loop gain near 20
XMA feedback pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load: two bias units, 20 nA
XML1 feedback vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 feedback vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop compensation
* A current-source load cannot give a loop gain as low as 4, so the loop is damped instead.
* The Miller capacitor (about 14 fF) acts like a loop gain near 4 where the photodiode pole
* is slow, and the output capacitor (about 170 fF) makes the amplifier pole dominant where
* it is fast. A larger Miller capacitor slows settling at 20 pA.
* The drawn capacitor's plate edges add about 2.3 fF in extraction, so the device is
* drawn smaller than the 14 fF it stands for.
XCM feedback pd sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCO feedback vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* source follower
XMSF vdda feedback out vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink: one bias unit, 10 nA
XMSK out vsf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pull-downs
* long channel on the photodiode node: little leakage at the hot corner
XMS1 pd sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 feedback sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends photoreceptor
