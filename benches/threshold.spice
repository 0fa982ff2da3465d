Lervia static contrast thresholds in the tile

.include photodiode.spice
.include reference.spice
.include receiver.spice
.include ../cells/tile.spice

* Each pixel of the tile searches one threshold by bisection: the smallest step of
* light that gives its request within the window after a settled reset. Pixels 0 and 1
* step 250 us after the wake-up release. Pixels 2 and 3 first fire once the other way
* and step 350 us or more after their own acknowledge has reset them.
* At 20 pA their receivers answer after 100 us, so that the reset closes only once the
* photoreceptor has finished the first step. An acknowledge after 1 us would store the
* rest of that step as an offset on the next threshold.
.param background=2n edge=1u window=500u first=0.3
.param dim={background < 1e-10}
.param delay={dim ? 100u : 1u}
.param t_bias=5u t_release=185u t_first=205u t_step=435u
.param t_step_ack={t_first + (dim ? 650u : 400u)}
.param t_end={max(t_step, t_step_ack) + window}
.param on_release=0.2 off_release=0.2 on_ack=0.2 off_ack=0.2
.csparam vdd={vdd} t_release={t_release} t_first={t_first} t_step={t_step}
.csparam t_step_ack={t_step_ack} window={window} t_end={t_end}

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* wake-up from power-down, through kit buffers as from the sequencer
vbias_en bias_en_in 0 pwl(0 0 {t_bias} 0 {t_bias+10n} {vddd})
vhold hold_in 0 pwl(0 {vddd} {t_release} {vddd} {t_release+10n} 0)
xbias_en bias_en_in 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
xhold hold_in 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2

* light, each step from the background
vlight0 lnph0 0 pwl(0 {ln(background)} {t_step} {ln(background)}
+ {t_step+edge} {ln(background)+on_release})
vlight1 lnph1 0 pwl(0 {ln(background)} {t_step} {ln(background)}
+ {t_step+edge} {ln(background)-off_release})
vlight2 lnph2 0 pwl(0 {ln(background)+first} {t_first} {ln(background)+first}
+ {t_first+edge} {ln(background)} {t_step_ack} {ln(background)}
+ {t_step_ack+edge} {ln(background)+on_ack})
vlight3 lnph3 0 pwl(0 {ln(background)-first} {t_first} {ln(background)-first}
+ {t_first+edge} {ln(background)} {t_step_ack} {ln(background)}
+ {t_step_ack+edge} {ln(background)-off_ack})

xphotodiode0 pd0 0 lnph0 photodiode
xphotodiode1 pd1 0 lnph1 photodiode
xphotodiode2 pd2 0 lnph2 photodiode
xphotodiode3 pd3 0 lnph3 photodiode
xtile vdda 0 iref bias_en hold pd0 pd1 pd2 pd3 ack0 ack1 ack2 ack3
+ req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3 tile
xreceiver0 req_on0 req_off0 ack0 receiver
xreceiver1 req_on1 req_off1 ack1 receiver
xreceiver2 req_on2 req_off2 ack2 receiver delay={delay}
xreceiver3 req_on3 req_off3 ack3 receiver delay={delay}

.control
save v(req_on0) v(req_off0) v(req_on1) v(req_off1) v(req_on2) v(req_off2) v(req_on3) v(req_off3)
let half = $&vdd / 2
let window_end = $&t_step + $&window
let window_end_ack = $&t_step_ack + $&window

* bracket each threshold
let low = vector(4) * 0 + 0.1
let high = vector(4) * 0 + 0.3
let fired = vector(4) * 0

* eight runs halve each bracket to under 0.001
let pass = 0
repeat 8
  let middle = (low + high) / 2
  let step0 = middle[0]
  let step1 = middle[1]
  let step2 = middle[2]
  let step3 = middle[3]
  alterparam on_release = $&step0
  alterparam off_release = $&step1
  alterparam on_ack = $&step2
  alterparam off_ack = $&step3
  reset
  tran 1u $&t_end

  * no request may come before the steps, and each first step must fire
  meas tran early0 max v(req_on0) from=$&t_release to=$&t_step
  meas tran early0b max v(req_off0) from=$&t_release to=$&t_step
  meas tran early1 max v(req_on1) from=$&t_release to=$&t_step
  meas tran early1b max v(req_off1) from=$&t_release to=$&t_step
  meas tran early2 max v(req_on2) from=$&t_release to=$&t_step_ack
  meas tran early3 max v(req_off3) from=$&t_release to=$&t_step_ack
  meas tran first2 max v(req_off2) from=$&t_first to=$&t_step_ack
  meas tran first3 max v(req_on3) from=$&t_first to=$&t_step_ack
  if early0 gt half or early0b gt half or early1 gt half or early1b gt half
    echo "error: a request came before the step from the wake-up release"
    quit 1
  end
  if early2 gt half or early3 gt half
    echo "error: a request of the stepped polarity came before the step after the acknowledge"
    quit 1
  end
  if first2 lt half or first3 lt half
    echo "error: the first step of 0.3 gave no request, so no acknowledge reset the pixel"
    quit 1
  end

  * look for each request in its window
  meas tran peak0 max v(req_on0) from=$&t_step to=window_end
  meas tran peak1 max v(req_off1) from=$&t_step to=window_end
  meas tran peak2 max v(req_on2) from=$&t_step_ack to=window_end_ack
  meas tran peak3 max v(req_off3) from=$&t_step_ack to=window_end_ack
  let fired[0] = peak0 gt half
  let fired[1] = peak1 gt half
  let fired[2] = peak2 gt half
  let fired[3] = peak3 gt half
  echo "pass $&pass: steps $&middle, requests $&fired"
  let index = 0
  repeat 4
    if fired[index] gt 0
      let high[index] = middle[index]
    else
      let low[index] = middle[index]
    end
    let index = index + 1
  end
  destroy all
  let pass = pass + 1
end
if low[0] lt 0.1005 or low[1] lt 0.1005 or low[2] lt 0.1005 or low[3] lt 0.1005
  echo "error: a step of 0.1 gave a request"
  quit 1
end
if high[0] gt 0.2995 or high[1] gt 0.2995 or high[2] gt 0.2995 or high[3] gt 0.2995
  echo "error: a step of 0.3 gave no request"
  quit 1
end
let threshold = (low + high) / 2
let on_release = threshold[0]
let off_release = threshold[1]
let on_ack = threshold[2]
let off_ack = threshold[3]
print on_release on_ack off_release off_ack

* report the reset that leaves less margin inside 0.16 to 0.24
let on = on_release
if abs(on_ack - 0.2) gt abs(on_release - 0.2)
  let on = on_ack
end
let off = off_release
if abs(off_ack - 0.2) gt abs(off_release - 0.2)
  let off = off_ack
end
print on off
.endc
.end
