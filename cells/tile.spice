* Tile of four pixels
.include pixel.spice
.include biasgen.spice

.subckt tile vdda vss iref bias_en hold
+ pd0 pd1 pd2 pd3 ack0 ack1 ack2 ack3
+ req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3
xbiasgen vdda vss iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xpixel0 vdda vss pd0 vpr vsf vdiff von voff vrefr sleep hold ack0 req_on0 req_off0 pixel
xpixel1 vdda vss pd1 vpr vsf vdiff von voff vrefr sleep hold ack1 req_on1 req_off1 pixel
xpixel2 vdda vss pd2 vpr vsf vdiff von voff vrefr sleep hold ack2 req_on2 req_off2 pixel
xpixel3 vdda vss pd3 vpr vsf vdiff von voff vrefr sleep hold ack3 req_on3 req_off3 pixel

* hold and bias_en cross the tile
CWHOLD hold vss 30f
CWBIAS bias_en vss 30f
.ends tile
