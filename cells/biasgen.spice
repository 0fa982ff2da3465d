* Mirror bias generator
.subckt biasgen vdda vss iref bias_en vpr vsf vdiff von voff vrefr sleep
* power-down control
* half-micron: whichever device is off leaks a few pA instead of nanoamps at ff_hot
XMI1 sleep bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2 sleep bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* master diode
* Every mirror uses the same 1/4 unit, repeated, because the kit's width bins give
* a 2/4 pfet no more current than a 1/4 one. iref draws 10 nA out of the pin.
XMM vpr vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch: no reference current in power-down
* An nfet on bias_en, whose source follows the pin down until it passes the reference.
* A pfet's source is held at vpr, 0.8 V below its n-well, so a long one passed only
* 3.2 nA at tt, and a minimum-length one leaked the whole reference in power-down.
XMSW vpr bias_en iref vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet branches, 10 nA a unit
* follower sink 20 nA: the follower holds C1's bottom plate while the reset restores
* the floating node, and at 10 nA it slowed that by a few mV at ss_cold
XBSF vsf vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSF2 vsf vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBDF vdiff vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBDF2 vdiff vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBDF3 vdiff vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Trim the amplifier branch by a few percent with a stack of three narrow, long pfets,
* which lowers ON and raises OFF by about 1.5 % each and centres both over the light
* range. A stack of eight units overshot and put OFF at 0.2401 at ff_hot and 20 pA.
XBDT1 bdt_1 vpr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBDT2 bdt_2 vpr bdt_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBDT3 vdiff vpr bdt_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBON1 von vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBON2 von vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBON3 von vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBON4 von vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBON5 von vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBON6 von vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim of about 3 %, two narrow pfets in series
XBONT1 bont_1 vpr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBONT2 von vpr bont_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* OFF branches: three of four units in series, about 10 nA in all
XBOF1_1 bof1_1 vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF1_2 bof1_2 vpr bof1_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF1_3 bof1_3 vpr bof1_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF1_4 voff vpr bof1_3 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF2_1 bof2_1 vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF2_2 bof2_2 vpr bof2_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF2_3 bof2_3 vpr bof2_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF2_4 voff vpr bof2_3 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF3_1 bof3_1 vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF3_2 bof3_2 vpr bof3_1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF3_3 bof3_3 vpr bof3_2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOF3_4 voff vpr bof3_3 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet diodes
* the pixel's sinks are the same 1/4 unit
* source follower sink 20 nA, two branches
XDSF vsf vsf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* change amplifier sink 15 nA a unit: two units share three branches
XDDF1 vdiff vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDDF2 vdiff vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ON sink 30 nA a unit: two units share six branches, six times the amplifier's
* density in the ON pfet
XDON1 von von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDON2 von von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OFF sink about 1.7 nA a unit: six units share the branches
XDOF1 voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOF2 voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOF3 voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOF4 voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOF5 voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOF6 voff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* refractory bias
* nine OFF units into nine pfet units: each pixel pfet copies a ninth of the branch,
* about 1.7 nA. The branch is nine times larger than one copy needs, so that the line
* settles well inside the hold time at ss_cold.
XBRF1 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRF2 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRF3 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRF4 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRF5 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRF6 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRF7 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRF8 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRF9 vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF1 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF2 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF3 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF4 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF5 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF6 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF7 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF8 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRF9 vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up kicks
* The pfet lines leave vdda through a capacitor from sleep, so that they land near their
* operating points as sleep falls. A reference of 10 nA alone takes about 25 us to
* slew the vpr line at ss_cold, and the photodiode nodes, released at the same time,
* are pulled below vss by their photocurrent meanwhile. An overshoot below the operating
* point is undone by the diodes within a microsecond.
XKPR vpr sleep sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XKRF vrefr sleep sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* off rails in power-down
* pfet lines to vdda, nfet lines to vss
XOPR vpr bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XORF vrefr bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOSF vsf sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XODF vdiff sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOON von sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOOF voff sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends biasgen
