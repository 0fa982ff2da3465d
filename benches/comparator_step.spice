Lervia comparator events at two time steps, and the kick on the bias lines

.include photodiode.spice
.include reference.spice
.include receiver.spice
.include ../cells/pixel.spice
.include ../cells/biasgen.spice

* pixel a ramps up and down, pixel b shares the bias lines and stays dark
.param background=2n
.param rate=500 span=0.45
.param t_up=200u t_down={t_up+span/rate+150u} t_end={t_down+span/rate+150u}
.param step_capped=10n
.csparam t_up={t_up} t_down={t_down} t_end={t_end} step_capped={step_capped} vdd={vdd}

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls through their source resistance
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 pwl(0 {vddd} 150u {vddd} 150.02u 0)
rhold hold_source hold 10k

* light
vlight_a lnph_a 0 pwl(0 {ln(background)} {t_up} {ln(background)} {t_up+span/rate} {ln(background)+span}
+ {t_down} {ln(background)+span} {t_down+span/rate} {ln(background)})
vlight_b lnph_b 0 {ln(background)}

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode_a pd_a 0 lnph_a photodiode
xphotodiode_b pd_b 0 lnph_b photodiode
xpixel_a vdda 0 pd_a vpr vsf vdiff von voff vrefr sleep hold ack_a req_on_a req_off_a pixel
xpixel_b vdda 0 pd_b vpr vsf vdiff von voff vrefr sleep hold ack_b req_on_b req_off_b pixel
xreceiver_a req_on_a req_off_a ack_a receiver
xreceiver_b req_on_b req_off_b ack_b receiver

.control
save v(req_on_a) v(req_off_a) v(req_on_b) v(req_off_b) v(von) v(voff)

* count rising request edges, from t_up on to skip the start-up
define edges(wave, level) floor(mean((wave[1,length(wave)-1] gt level) * (wave[0,length(wave)-2] le level)) * (length(wave) - 1) + 0.5)

* run at the default step
echo "comparator_step: default step"
tran 1u $&t_end
let late = time gt $&t_up
let on_default = edges(v(req_on_a) * late, $&vdd / 2)
let off_default = edges(v(req_off_a) * late, $&vdd / 2)
let idle_default = edges((v(req_on_b) + v(req_off_b)) * late, $&vdd / 2)
meas tran von_rest find v(von) at=$&t_up
meas tran voff_rest find v(voff) at=$&t_up
meas tran von_low min v(von) from=$&t_up to=$&t_end
meas tran von_high max v(von) from=$&t_up to=$&t_end
meas tran voff_low min v(voff) from=$&t_up to=$&t_end
meas tran voff_high max v(voff) from=$&t_up to=$&t_end
meas tran t_on_default when v(req_on_a)=$&vdd/2 rise=1 from=$&t_up
meas tran t_off_default when v(req_off_a)=$&vdd/2 rise=1 from=$&t_down
let von_kick_mv = 1e3 * max(von_rest - von_low, von_high - von_rest)
let voff_kick_mv = 1e3 * max(voff_rest - voff_low, voff_high - voff_rest)
echo "on_default = $&on_default"
echo "off_default = $&off_default"
echo "idle_events = $&idle_default"
echo "von_kick_mv = $&von_kick_mv"
echo "voff_kick_mv = $&voff_kick_mv"
set on_default = $&on_default
set off_default = $&off_default
set t_on_default = $&t_on_default
set t_off_default = $&t_off_default

* run again with the step capped
echo "comparator_step: step capped at $&step_capped s"
tran 1u $&t_end 0 $&step_capped
let late = time gt $&t_up
let on_capped = edges(v(req_on_a) * late, $&vdd / 2)
let off_capped = edges(v(req_off_a) * late, $&vdd / 2)
let idle_capped = edges((v(req_on_b) + v(req_off_b)) * late, $&vdd / 2)
meas tran t_on_capped when v(req_on_a)=$&vdd/2 rise=1 from=$&t_up
meas tran t_off_capped when v(req_off_a)=$&vdd/2 rise=1 from=$&t_down
let on_mismatch = abs($on_default - on_capped)
let off_mismatch = abs($off_default - off_capped)
let on_shift_us = 1e6 * abs($t_on_default - t_on_capped)
let off_shift_us = 1e6 * abs($t_off_default - t_off_capped)
echo "on_capped = $&on_capped"
echo "off_capped = $&off_capped"
echo "idle_events = $&idle_capped"
echo "event_mismatch = $&on_mismatch"
echo "event_mismatch = $&off_mismatch"
echo "first_on_shift_us = $&on_shift_us"
echo "first_off_shift_us = $&off_shift_us"
.endc
.end
