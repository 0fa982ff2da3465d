Lervia model bench: photoreceptor slope, follower gain and bandwidth

.include @HEADER@
.include @NETLIST@
.include @BENCHES@/photodiode.spice
.include @BENCHES@/reference.spice

.param background=2n

* supplies and reference
vvdda vdda 0 {vdd}
xreference iref reference

* controls: biases on, reset closed
vbias_en bias_en 0 {vddd}
vhold hold 0 {vddd}
vack ack 0 0

* light as ln I, with a small signal of one e-fold for the bandwidth
vlight lnph 0 dc {ln(background)} ac 1

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode pd 0 lnph photodiode
xpixel vdda 0 pd vpr vsf vdiff von voff vrefr sleep hold ack req_on req_off pixel

.control
@CONTROL@
quit
.endc
.end
