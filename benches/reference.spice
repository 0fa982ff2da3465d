* Bench reference current

* A 10 nA sink with the compliance of a real mirror output, so the pin settles near
* vss in power-down instead of being dragged far below it by an ideal source.
.subckt reference iref
vsupply supply 0 1.8
iset supply gate 10n
* large devices: the bench's own mismatch stays out of the tile's figures
xdiode gate gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutput iref gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends reference
