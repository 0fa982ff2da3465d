Lervia photoreceptor DC linearity, 20 pA to 200 nA

.include photodiode.spice
.include reference.spice
.include ../cells/pixel.spice
.include ../cells/biasgen.spice

.param background=20p
.csparam vdd={vdd}

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls: biased, change amplifier held in reset
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 {vddd}
rhold hold_source hold 10k
vack ack_source 0 0
rack ack_source ack 10k

vlight lnph 0 {ln(background)}
xphotodiode pd 0 lnph photodiode
xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xpixel vdda 0 pd vpr vsf vdiff von voff vrefr sleep hold ack req_on req_off pixel
creq_on req_on 0 10f
creq_off req_off 0 10f

* Figures are taken at the follower output, which is what the change amplifier sees,
* so the follower's own error is included. The line is a least-squares fit, whose worst
* departure is never below that of the minimax line.
.control
save v(lnph) v(xpixel.pout) v(xpixel.xphotoreceptor.feedback) v(pd)
dc vlight -24.635 -15.424 0.05

* fit a line in ln I
let light = v(lnph)
let output = v(xpixel.pout)
let points = length(light)
let mean_x = mean(light)
let mean_y = mean(output)
let slope = mean((light - mean_x) * (output - mean_y)) / mean((light - mean_x) * (light - mean_x))
let residual = output - mean_y - slope * (light - mean_x)
let span = abs(output[points - 1] - output[0])
let error_pct = 100 * vecmax(abs(residual)) / span

* report swing and headroom at 200 nA
let slope_mv = 1000 * slope
let headroom_v = vdd - v(xpixel.xphotoreceptor.feedback)[points - 1]
let output_top_v = output[points - 1]
let pd_low_v = v(pd)[0]
let pd_high_v = v(pd)[points - 1]
echo "slope_mv = $&slope_mv"
echo "span_v = $&span"
echo "headroom_v = $&headroom_v"
echo "output_top_v = $&output_top_v"
echo "pd_low_v = $&pd_low_v"
echo "pd_high_v = $&pd_high_v"
echo "error_pct = $&error_pct"
.endc
.end
