Lervia model bench: contrast thresholds of the transistors at 2 nA

.include @HEADER@
.include @NETLIST@
.include @BENCHES@/photodiode.spice
.include @BENCHES@/reference.spice
.include @BENCHES@/receiver.spice

.param background=2n
.param rate=500
.param t_up=300u t_down=1300u span=0.3

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls through their source resistance
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 pwl(0 {vddd} 150u {vddd} 150.02u 0 1000u 0 1000.02u {vddd} 1100u {vddd} 1100.02u 0)
rhold hold_source hold 10k

* light: up by span, then down by span
vlight lnph 0 pwl(0 {ln(background)} {t_up} {ln(background)} {t_up+span/rate} {ln(background)+span}
+ {t_down} {ln(background)+span} {t_down+span/rate} {ln(background)})

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode pd 0 lnph photodiode
xpixel vdda 0 pd vpr vsf vdiff von voff vrefr sleep hold ack req_on req_off pixel
xreceiver req_on req_off ack receiver

.control
save v(req_on) v(req_off)
tran 1u 2000u
wrdata @DIR@/threshold.txt v(req_on) v(req_off)
quit
.endc
.end
