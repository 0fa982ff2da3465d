Lervia change amplifier loop gain

.include photodiode.spice
.include reference.spice
.include ../cells/pixel.spice
.include ../cells/biasgen.spice

.param background=2n

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls: biased, reset open, no acknowledge
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 0
rhold hold_source hold 10k
vack ack_source 0 0
rack ack_source ack 10k

* light with a small-signal part
vlight lnph 0 {ln(background)} ac 0.01

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode pd 0 lnph photodiode
xpixel vdda 0 pd vpr vsf vdiff von voff vrefr sleep hold ack req_on req_off pixel
creq_on req_on 0 10f
creq_off req_off 0 10f

* DC path for the floating node
* An open reset leaves the floating node with no DC level of its own. This resistor
* holds it at the reset level and sits far below the band of interest.
rfloat xpixel.xchange_amp.fg xpixel.caout 1e12

* Loop gain from the closed-loop gain
* The feedback capacitor lies inside the cell, so the loop cannot be opened at a port.
* With G the gain from the amplifier input to its output and G0 = -C1/C2 = -20 its
* value for infinite open-loop gain, the loop gain is T = G / (G0 - G).
.control
op
print v(xpixel.caout) v(xpixel.pout)
ac dec 20 1k 100meg
let gain = v(xpixel.caout)/v(xpixel.pout)
let loop = gain/(-20 - gain)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=last
meas ac crossover_phase find loop_phase at=crossover_hz
meas ac loop_gain_max max loop_db
let phase_margin_deg = 180 + crossover_phase
let loop_gain_db = loop_gain_max
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "crossover_hz = $&crossover_hz"
.endc
.end
