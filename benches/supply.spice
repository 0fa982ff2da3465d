Lervia analog supply current, active under 200 pA, then in power-down in the dark

.include photodiode.spice
.include reference.spice
.include receiver.spice
.include ../cells/tile.spice

.param background=200p dark=1e-30
.param t_release=150u t_active=400u t_sleep=700u t_end=1000u span=100u
.csparam t_active={t_active} t_end={t_end} span={span} vdd={vdd}

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls through their source resistance: biased and armed, then powered down
vbias_en bias_en_source 0 pwl(0 {vddd} {t_sleep} {vddd} {t_sleep+20n} 0)
rbias_en bias_en_source bias_en 10k
vhold hold_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+20n} 0 {t_sleep} 0 {t_sleep+20n} {vddd})
rhold hold_source hold 10k

* light: static, then dark from power-down on
vlight lnph 0 pwl(0 {ln(background)} {t_sleep} {ln(background)} {t_sleep+1u} {ln(dark)})

xphotodiode0 pd0 0 lnph photodiode
xphotodiode1 pd1 0 lnph photodiode
xphotodiode2 pd2 0 lnph photodiode
xphotodiode3 pd3 0 lnph photodiode
xtile vdda 0 iref bias_en hold pd0 pd1 pd2 pd3 ack0 ack1 ack2 ack3
+ req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3 tile
xreceiver0 req_on0 req_off0 ack0 receiver
xreceiver1 req_on1 req_off1 ack1 receiver
xreceiver2 req_on2 req_off2 ack2 receiver
xreceiver3 req_on3 req_off3 ack3 receiver

* Average the vdda current over the last span of each phase
* The idle current comes from a transient, because a failed operating point would
* silently leave latches undefined.
.control
save i(vvdda) v(req_on0) v(req_off0)
tran 1u $&t_end
let active_start = t_active - span
let sleep_start = t_end - span
meas tran active_current avg i(vvdda) from=$&active_start to=$&t_active
meas tran sleep_current avg i(vvdda) from=$&sleep_start to=$&t_end
let active_uw = -active_current * vdd * 1e6
let powerdown_na = -sleep_current * 1e9
echo "active_uw = $&active_uw"
echo "powerdown_na = $&powerdown_na"
.endc
.end
