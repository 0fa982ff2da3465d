Lervia analog supply current, active under 200 pA, then in power-down in the dark

.include photodiode.spice
.include reference.spice
.include receiver.spice
.include ../cells/pixel.spice
.include ../cells/biasgen.spice

.param background=200p dark=1e-30
.param t_release=150u t_active=400u t_sleep=700u t_end=1000u span=100u
.csparam t_active={t_active} t_end={t_end} span={span} vdd={vdd}

* supplies and reference
* Each block has its own vdda source, so that its current can be read alone.
vvdda_biasgen vdda_biasgen 0 {vdd}
vvdda_pixel0 vdda_pixel0 0 {vdd}
vvdda_pixel1 vdda_pixel1 0 {vdd}
vvdda_pixel2 vdda_pixel2 0 {vdd}
vvdda_pixel3 vdda_pixel3 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls through their source resistance: biased and armed, then powered down
vbias_en bias_en_source 0 pwl(0 {vddd} {t_sleep} {vddd} {t_sleep+20n} 0)
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+20n} 0 {t_sleep} 0 {t_sleep+20n} {vddd})
rhold hold_source hold 10k

* light: static, then dark from power-down on
vlight lnph 0 pwl(0 {ln(background)} {t_sleep} {ln(background)} {t_sleep+1u} {ln(dark)})

* the tile's blocks, with its wires across the tile on hold and bias_en
xbiasgen vdda_biasgen 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode0 pd0 0 lnph photodiode
xphotodiode1 pd1 0 lnph photodiode
xphotodiode2 pd2 0 lnph photodiode
xphotodiode3 pd3 0 lnph photodiode
xpixel0 vdda_pixel0 0 pd0 vpr vsf vdiff von voff vrefr sleep hold ack0 req_on0 req_off0 pixel
xpixel1 vdda_pixel1 0 pd1 vpr vsf vdiff von voff vrefr sleep hold ack1 req_on1 req_off1 pixel
xpixel2 vdda_pixel2 0 pd2 vpr vsf vdiff von voff vrefr sleep hold ack2 req_on2 req_off2 pixel
xpixel3 vdda_pixel3 0 pd3 vpr vsf vdiff von voff vrefr sleep hold ack3 req_on3 req_off3 pixel
cwire_hold hold 0 30f
cwire_bias_en bias_en 0 30f
xreceiver0 req_on0 req_off0 ack0 receiver
xreceiver1 req_on1 req_off1 ack1 receiver
xreceiver2 req_on2 req_off2 ack2 receiver
xreceiver3 req_on3 req_off3 ack3 receiver

* Average each vdda current over the last span of each phase
* The idle current comes from a transient, because a failed operating point would
* silently leave latches undefined.
.control
save i(vvdda_biasgen) i(vvdda_pixel0) i(vvdda_pixel1) i(vvdda_pixel2) i(vvdda_pixel3)
tran 1u $&t_end
let active_start = t_active - span
let sleep_start = t_end - span

* measure each block
foreach block biasgen pixel0 pixel1 pixel2 pixel3
  meas tran active_$block avg i(vvdda_$block) from=$&active_start to=$&t_active
  meas tran sleep_$block avg i(vvdda_$block) from=$&sleep_start to=$&t_end
end

* report the tile and each block
let active_current = active_biasgen + active_pixel0 + active_pixel1 + active_pixel2 + active_pixel3
let sleep_current = sleep_biasgen + sleep_pixel0 + sleep_pixel1 + sleep_pixel2 + sleep_pixel3
let active_uw = -active_current * vdd * 1e6
let powerdown_na = -sleep_current * 1e9
let active_biasgen_na = -active_biasgen * 1e9
echo "active_uw = $&active_uw"
echo "active_biasgen_na = $&active_biasgen_na"
echo "powerdown_na = $&powerdown_na"
let powerdown_biasgen_na = -sleep_biasgen * 1e9
let powerdown_pixel0_na = -sleep_pixel0 * 1e9
let powerdown_pixel1_na = -sleep_pixel1 * 1e9
let powerdown_pixel2_na = -sleep_pixel2 * 1e9
let powerdown_pixel3_na = -sleep_pixel3 * 1e9
echo "powerdown_biasgen_na = $&powerdown_biasgen_na"
echo "powerdown_pixel0_na = $&powerdown_pixel0_na"
echo "powerdown_pixel1_na = $&powerdown_pixel1_na"
echo "powerdown_pixel2_na = $&powerdown_pixel2_na"
echo "powerdown_pixel3_na = $&powerdown_pixel3_na"
.endc
.end
