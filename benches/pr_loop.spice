Lervia photoreceptor loop gain and phase margin

.include photodiode.spice
.include reference.spice
.include ../cells/pixel.spice
.include ../cells/biasgen.spice

.param background=20p

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls: biased, change amplifiers held in reset
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 {vddd}
rhold hold_source hold 10k
vack ack_source 0 0
rack ack_source ack 10k

* light with a small-signal part, one diode for each pixel
vlight lnph 0 {ln(background)} ac 1
xphotodiode_closed pd_closed 0 lnph photodiode
xphotodiode_open pd_open 0 lnph photodiode

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xclosed vdda 0 pd_closed vpr vsf vdiff von voff vrefr sleep hold ack on_closed off_closed pixel
xopen vdda 0 pd_open vpr vsf vdiff von voff vrefr sleep hold ack on_open off_open pixel
con_closed on_closed 0 10f
coff_closed off_closed 0 10f
con_open on_open 0 10f
coff_open off_open 0 10f

* loop opened for the small signal only
* The 1 F capacitor grounds the amplifier output at every frequency of the sweep and
* leaves its DC level alone. By Blackman's formula the ratio of the photodiode node
* impedances with the loop killed and closed is 1 + T.
copen xopen.xphotoreceptor.feedback 0 1

* quarter decades from 20 pA to 200 nA
.control
save v(pd_closed) v(pd_open)
let step = 0
while step < 17
  let lnph = ln(20e-12) + step * ln(10) / 4
  alter vlight dc = $&lnph
  ac dec 20 1 1g
  let loop = v(pd_open) / v(pd_closed) - 1
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover_hz when loop_db=0 fall=last
  meas ac crossover_phase find loop_phase at=crossover_hz
  let background = exp(lnph)
  let loop_gain = mag(loop[0])
  let phase_margin_deg = 180 + crossover_phase
  echo "background = $&background"
  echo "loop_gain = $&loop_gain"
  echo "crossover_hz = $&crossover_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
  destroy
  let step = step + 1
end
.endc
.end
