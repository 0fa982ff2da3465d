Lervia change amplifier reset settling after a short acknowledge at 2 nA

.include photodiode.spice
.include reference.spice
.include receiver.spice
.include ../cells/pixel.spice
.include ../cells/biasgen.spice

* A step of 0.3 up and, later, down gives one request each. The receiver answers in
* 1 us, so the reset stays closed only for the acknowledge and the refractory period.
.param background=2n edge=20u delay=1u
.param t_release=150u t_up=300u t_down=600u t_end=900u span=0.3
.csparam vdd={vdd} t_release={t_release} t_up={t_up} t_down={t_down} t_end={t_end}

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls through their source resistance
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+20n} 0)
rhold hold_source hold 10k

* light
vlight lnph 0 pwl(0 {ln(background)} {t_up} {ln(background)} {t_up+edge} {ln(background)+span}
+ {t_down} {ln(background)+span} {t_down+edge} {ln(background)})

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode pd 0 lnph photodiode
xpixel vdda 0 pd vpr vsf vdiff von voff vrefr sleep hold ack req_on req_off pixel
xreceiver req_on req_off ack receiver delay={delay}

.control
save v(req_on) v(req_off) v(xpixel.rstb) v(xpixel.caout)
tran 1u $&t_end
let half = $&vdd / 2

* take the settled reset level from the end of the long hold
let hold_end = $&t_release - 1u
let hold_start = $&t_release - 11u
meas tran level_reset avg v(xpixel.caout) from=$&hold_start to=$&hold_end

* time each request and the reopening of its reset
meas tran t_on when v(req_on)=$&half rise=1 from=$&t_up
meas tran t_off when v(req_off)=$&half rise=1 from=$&t_down
meas tran t_open_on when v(xpixel.rstb)=$&half rise=1 from=$&t_on
meas tran t_open_off when v(xpixel.rstb)=$&half rise=1 from=$&t_off

* compare the output 40 to 60 us after the switch opens with the settled level
let on_start = t_open_on + 40u
let on_stop = t_open_on + 60u
let off_start = t_open_off + 40u
let off_stop = t_open_off + 60u
meas tran level_on avg v(xpixel.caout) from=$&on_start to=$&on_stop
meas tran level_off avg v(xpixel.caout) from=$&off_start to=$&off_stop
let closed_on_us = 1e6 * (t_open_on - t_on)
let closed_off_us = 1e6 * (t_open_off - t_off)
print closed_on_us closed_off_us

* print the shifts as ln I, 0.0025 per mV
let settle_ln = 2.5 * (level_on - level_reset)
print settle_ln
let settle_ln = 2.5 * (level_off - level_reset)
print settle_ln
.endc
.end
