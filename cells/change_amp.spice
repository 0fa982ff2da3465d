* Change amplifier
.subckt change_amp vdda vss in out vdiff vpr rstb sleep
* input capacitor C1, twenty units with the top plate on the floating node
XC1_1 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_2 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_3 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_4 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_5 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_6 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_7 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_8 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_9 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_10 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_11 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_12 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_13 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_14 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_15 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_16 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_17 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_18 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_19 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1_20 fg in sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* feedback capacitor C2, one unit
XC2 fg out sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* inverting stage
* input pfet: three 2/2 units, the comparator pfet geometry, so the mirror ratios alone set the thresholds
XMP1 out fg samp vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 out fg samp vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 out fg samp vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: two bias units, 30 nA, twice the old density in each input unit
* The diode-connected amplifier must restore the floating node within the refractory
* period after a 1 us acknowledge. At 10 nA it settled with about 8 us and left the
* output 15 to 21 mV past its reset level.
XMN1 ncas vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 ncas vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode on vpr, one pfet Vgs below vdda: a plain sink held the gain near 140, the cascode gives about 900
XMC out vpr ncas vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switch
* Its p+ drain is the only diffusion on the floating node. At the minimum width the
* cancelling nfet below outweighed it by about 0.008 in ln I at every corner. A
* wider switch moves the injection at ff_hot about five times faster than at ss_cold.
XMR fg gate out vdda sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 ad=0.21 as=0.21 pd=2.06 ps=2.06
* Cancel the switch's injection with an nfet gate on the floating node over a channel
* driven from the opposite phase. Its channel charge follows the floating node's level
* as the switch's does, which a pfet gate there did not (-0.023 in ln I at ff_hot).
* A dummy switch with both ends on the floating node would do the same, but Magic
* extracts such a device with the node's whole diffusion again.
XMQ rstbb fg rstbb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* leakage diode
* The switch's p+ drain leaks about 87 fA from the well into the floating node at
* ff_hot. This smallest contacted n+ diffusion draws about 108 fA to the substrate
* there, so the node drifts slowly toward OFF, and a femtoamp or two at 27 C.
XDC vss fg sky130_fd_pr__diode_pw2nd_05v5 area=0.0841 perim=1.16

* switch drive
* Square up the refractory ramp, so the switch stays closed until rstb crosses
* mid-rail. Driven by the ramp itself, the switch opened within about 3 us of the
* acknowledge, before the floating node had recovered from sharing charge with the
* output, and left the output 20 mV on the far side of the reset level at ss_cold.
* long channel: little crossover current while rstb ramps
XMD1 rstbb rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 rstbb rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hvt: off in power-down with gate held low; twice the width to lift the inverter's
* trip point, which moved the injection by less than 0.001
XMD3 gate rstbb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD4 gate rstbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down level
* hvt: the 0.84/0.15 pfet leaked 2.9 nA here in power-down at ff_hot
XMCA samp sleep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Pull the output and, through the closed reset, the floating node to vss while asleep.
* On waking, the input pfet then charges them up to the reset level within microseconds.
* From vdda the sink alone took over 180 us to bring them down at ss_cold. The input pfet
* is cut at its source meanwhile, so it does not conduct into the pull-down.
XMS out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends change_amp
