* Change amplifier
.subckt change_amp vdda vss in out vdiff vpr rstb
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
* input pfet: 2/2 keeps the threshold offset near 3 mV sigma and sits in weak inversion at 5 nA
XMP out fg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: 1/4 for current matching with the comparator sinks
XMN ncas vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode on vpr, one pfet Vgs below vdda: a plain sink held the gain near 140, the cascode gives about 900
XMC out vpr ncas vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switch
* minimum pfet: the least charge injection and junction leakage on the floating node
XMR fg rstb out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
CWFG fg vss 2f
CWOUT out vss 3f
.ends change_amp
