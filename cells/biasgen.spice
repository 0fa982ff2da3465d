* Mirror bias generator
.subckt biasgen vdda vss iref bias_en vpr vsf vdiff von voff vrefr sleep
* power-down control
XMI1 sleep bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2 sleep bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* master diode
* 10 nA taken out through iref; vpr is its gate, so the photoreceptor loads mirror it directly
XMM vpr vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch: no reference current in power-down
XMSW iref sleep vpr vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet branches
* source follower, 10 nA
XBSF vsf vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* change amplifier, 5 nA
XBDF vdiff vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ON comparator, 20 nA
XBON von vpr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OFF comparator, 2 nA
XBOF voff vpr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet diodes
* each the size of the sink it biases in the pixel
XDSF vsf vsf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDDF vdiff vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDON von von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four times the OFF sink, so the pixel sinks 0.5 nA
XDOF voff voff vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* refractory bias
* 2 nA from the OFF line into a pfet diode twice the size of the pixel's starving pfet
XBRF vrefr voff vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRF vrefr vrefr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26

* off rails in power-down
* pfet lines to vdda, nfet lines to vss
XOPR vpr bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XORF vrefr bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOSF vsf sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XODF vdiff sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOON von sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOOF voff sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
* the bias lines run across the tile
CWPR vpr vss 20f
CWSF vsf vss 20f
CWDF vdiff vss 20f
CWON von vss 20f
CWOF voff vss 20f
CWRF vrefr vss 20f
CWSL sleep vss 20f
.ends biasgen
