Lervia photoreceptor start-up from power-down

.include photodiode.spice
.include reference.spice
.include ../cells/pixel.spice
.include ../cells/biasgen.spice

.param background=200p
.param t_enable=5u t_end=1.5m
.csparam t_enable={t_enable} t_end={t_end}

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls: enable after power-down, change amplifiers held in reset
vbias_en bias_en_source 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddd})
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 {vddd}
rhold hold_source hold 10k
vack ack_source 0 0
rack ack_source ack 10k

* light
* Pixels low and high sit 0.05 either side of the background, so their final outputs
* give the output's slope per e-fold for the settling band.
vlight lnph 0 {ln(background)}
vlight_low lnph_low 0 {ln(background)-0.05}
vlight_high lnph_high 0 {ln(background)+0.05}
xphotodiode_vss pd_vss 0 lnph photodiode
xphotodiode_vdda pd_vdda 0 lnph photodiode
xphotodiode_low pd_low 0 lnph_low photodiode
xphotodiode_high pd_high 0 lnph_high photodiode

* four pixels on one bias generator, as in the tile
xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xvss vdda 0 pd_vss vpr vsf vdiff von voff vrefr sleep hold ack on_vss off_vss pixel
xvdda vdda 0 pd_vdda vpr vsf vdiff von voff vrefr sleep hold ack on_vdda off_vdda pixel
xlow vdda 0 pd_low vpr vsf vdiff von voff vrefr sleep hold ack on_low off_low pixel
xhigh vdda 0 pd_high vpr vsf vdiff von voff vrefr sleep hold ack on_high off_high pixel
con_vss on_vss 0 10f
coff_vss off_vss 0 10f
con_vdda on_vdda 0 10f
coff_vdda off_vdda 0 10f
con_low on_low 0 10f
coff_low off_low 0 10f
con_high on_high 0 10f
coff_high off_high 0 10f

* photodiode nodes at either rail
.ic v(pd_vss)=0 v(pd_vdda)={vdd}

.control
save v(xvss.pout) v(xvdda.pout) v(xlow.pout) v(xhigh.pout) v(pd_vss) v(pd_vdda)
tran 0.1u $&t_end 0 1u

* band of 0.02 ln about each final output
let last = length(time) - 1
let slope = (v(xhigh.pout)[last] - v(xlow.pout)[last]) / 0.1
let band = 0.02 * abs(slope)
let error_vss = abs(v(xvss.pout) - v(xvss.pout)[last]) - band
let error_vdda = abs(v(xvdda.pout) - v(xvdda.pout)[last]) - band
let error_low = abs(v(xlow.pout) - v(xlow.pout)[last]) - band
let error_high = abs(v(xhigh.pout) - v(xhigh.pout)[last]) - band

* find the last entry into the band
meas tran enter_vss when error_vss=0 fall=last
meas tran enter_vdda when error_vdda=0 fall=last
meas tran enter_low when error_low=0 fall=last
meas tran enter_high when error_high=0 fall=last
let settled = enter_vss
if enter_vdda > settled
  let settled = enter_vdda
end
if enter_low > settled
  let settled = enter_low
end
if enter_high > settled
  let settled = enter_high
end
let settle_us = (settled - t_enable) * 1e6
let slope_mv = 1000 * slope
let pd_peak_vss = vecmax(v(pd_vss))
let pd_final_vss = v(pd_vss)[last]
echo "slope_mv = $&slope_mv"
echo "pd_peak_vss = $&pd_peak_vss"
echo "pd_final_vss = $&pd_final_vss"
echo "settle_us = $&settle_us"
wrdata startup.txt v(xvss.pout) v(xvdda.pout) v(pd_vss) v(pd_vdda)
.endc
.end
