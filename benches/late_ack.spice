Lervia requests held until a late acknowledge at 2 nA

.include photodiode.spice
.include reference.spice
.include receiver.spice
.include ../cells/pixel.spice
.include ../cells/biasgen.spice

* Each case starts with a step of 0.25 and changes by 0.5 the other way while the receiver
* takes 200 us to acknowledge. A request must hold until its ack and lock out the other one.
.param background=2n edge=1u delay=200u
.param t_reverse=300u t_dip=1100u t_off=1900u t_end=2700u
.csparam vdd={vdd} vddd={vddd} t_reverse={t_reverse} t_dip={t_dip} t_off={t_off} t_end={t_end}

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
* up 0.25, then 100 us later down 0.5: reset lands 0.25 below the start
* up 0.25 from there, 50 us later a dip of 0.5 for 50 us: reset lands at the start
* down 0.25, then 100 us later up 0.5: reset lands 0.25 above the start
vlight lnph 0 pwl(0 {ln(background)}
+ {t_reverse} {ln(background)} {t_reverse+edge} {ln(background)+0.25}
+ {t_reverse+100u} {ln(background)+0.25} {t_reverse+100u+2*edge} {ln(background)-0.25}
+ {t_dip} {ln(background)-0.25} {t_dip+edge} {ln(background)}
+ {t_dip+50u} {ln(background)} {t_dip+50u+2*edge} {ln(background)-0.5}
+ {t_dip+100u} {ln(background)-0.5} {t_dip+100u+2*edge} {ln(background)}
+ {t_off} {ln(background)} {t_off+edge} {ln(background)-0.25}
+ {t_off+100u} {ln(background)-0.25} {t_off+100u+2*edge} {ln(background)+0.25})

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode pd 0 lnph photodiode
xpixel vdda 0 pd vpr vsf vdiff von voff vrefr sleep hold ack req_on req_off pixel
xreceiver req_on req_off ack receiver delay={delay}

.control
save v(req_on) v(req_off) v(ack) v(vrefr) v(xpixel.rstb) v(xpixel.caout)
tran 1u $&t_end
set wr_singlescale
set wr_vecnames
let rstb = v(xpixel.rstb)
let caout = v(xpixel.caout)
wrdata waves.txt v(req_on) v(req_off) v(ack) v(vrefr) rstb caout

* pair every sample with the one before it
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let span = t1 - t0
let half = $&vdd / 2
let on0 = v(req_on)[0,n-2]
let on1 = v(req_on)[1,n-1]
let off0 = v(req_off)[0,n-2]
let off1 = v(req_off)[1,n-1]
let ack0 = v(ack)[0,n-2]
let ack1 = v(ack)[1,n-1]
let rstb0 = rstb[0,n-2]
let rstb1 = rstb[1,n-1]
let vrefr1 = v(vrefr)[1,n-1]
let caout1 = caout[1,n-1]

* find the edges, interpolated through the half rail
let on_rise = (on0 lt half) * (on1 ge half)
let on_fall = (on0 ge half) * (on1 lt half)
let off_rise = (off0 lt half) * (off1 ge half)
let off_fall = (off0 ge half) * (off1 lt half)
let ack_half = $&vddd / 2
let ack_rise = (ack0 lt ack_half) * (ack1 ge ack_half)
let ack_leaves = (ack0 lt 0.1 * $&vddd) * (ack1 ge 0.1 * $&vddd)
* The acknowledge dips by about 20 mV as rstb falls during its rising edge, which
* can cross the half rail, so its fall is taken at a tenth of the rail.
let ack_low = 0.1 * $&vddd
let ack_fall = (ack0 ge ack_low) * (ack1 lt ack_low)
let ack_step = ack1 - ack0 + (ack1 eq ack0)
let ack_time = t0 + span * (ack_half - ack0) / ack_step
let ack_fall_time = t0 + span * (ack_low - ack0) / ack_step
let rstb_rise = (rstb0 lt half) * (rstb1 ge half)
let rstb_step = rstb1 - rstb0 + (rstb1 eq rstb0)
let rstb_time = t0 + span * (half - rstb0) / rstb_step
let never = 1

* measure each case in its own window
let starts = vector(3)
let starts[0] = $&t_reverse
let starts[1] = $&t_dip
let starts[2] = $&t_off
let ends = vector(3)
let ends[0] = $&t_dip
let ends[1] = $&t_off
let ends[2] = $&t_end
let index = 0
while index < 3
  let start = starts[index]
  let stop = ends[index]
  let inside = (t1 ge start) * (t1 lt stop)
  if index < 2
    let right_rise = on_rise
    let right_fall = on_fall
    let wrong_rise = off_rise
  else
    let right_rise = off_rise
    let right_fall = off_fall
    let wrong_rise = on_rise
  end
  echo "late_ack: case $&index from $&start s"

  * count requests of each polarity
  let events = floor(mean(right_rise * inside) * (n - 1) + 0.5)
  let wrong_events = floor(mean(wrong_rise * inside) * (n - 1) + 0.5)
  print events wrong_events

  * count request falls before the acknowledge starts to rise
  let acked = vecmin(ack_time * ack_rise * inside + never * (1 - ack_rise * inside))
  let ack_start = vecmin(t1 * ack_leaves * inside + never * (1 - ack_leaves * inside))
  let early = inside * (t1 lt ack_start)
  let request_drops = floor(mean(right_fall * early) * (n - 1) + 0.5)
  print request_drops

  * time the refractory period from ack falling to rstb rising
  let released = vecmin(ack_fall_time * ack_fall * inside + never * (1 - ack_fall * inside))
  let later = inside * (t1 gt released)
  let reopened = vecmin(rstb_time * rstb_rise * later + never * (1 - rstb_rise * later))
  let refractory_us = 1e6 * (reopened - released)
  print refractory_us

  * compare the reset level with the output once the switch is open
  let closed = inside * (t1 ge released - 10u) * (t1 lt released)
  let opened = inside * (t1 ge reopened + 40u) * (t1 lt reopened + 60u)
  let level_closed = mean(caout1 * closed) / (mean(closed) + 1e-12)
  let level_opened = mean(caout1 * opened) / (mean(opened) + 1e-12)
  let injection_ln = 0.0025 * 1e3 * (level_opened - level_closed)
  print injection_ln

  * kick on the shared refractory line around the acknowledge
  let quiet = inside * (t1 ge acked - 20u) * (t1 lt acked - 10u)
  let vrefr_quiet = mean(vrefr1 * quiet) / (mean(quiet) + 1e-12)
  let near = inside * (t1 ge acked - 1u) * (t1 lt reopened + 20u)
  let vrefr_kick_mv = 1e3 * vecmax(abs(vrefr1 - vrefr_quiet) * near)
  print vrefr_kick_mv

  let index = index + 1
end
.endc
.end
