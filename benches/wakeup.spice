Lervia wake-up from power-down, then a step of 1.32 up 1 us after armed

.include rig.spice

.param background=200p ratio=1.32
.param t_enable=5u t_end=1.8m window=1m
.csparam t_end={t_end} t_enable={t_enable} window={window} vddd={vddd}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* controls from the microcontroller, through their source resistance
vrst_n rst_n_source 0 pwl(0 0 2u 0 2.02u {vddd})
rrst_n rst_n_source rst_n 10k
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddd})
renable enable_source enable 10k

* light, stepped 1 us after armed
* The bench follows armed itself, so the step keeps its place if the sequencer's counts change.
aarmed_in [armed] [armed_d] armed_in
.model armed_in adc_bridge in_low={vddd/2} in_high={vddd/2}
astep_delay armed_d step_d step_delay
.model step_delay d_buffer rise_delay=1u fall_delay=1u
astep_out [step_d] [step] step_out
.model step_out dac_bridge out_low=0 out_high={vddd} t_rise=100n t_fall=100n
blight lnph 0 v = {ln(background)} + {ln(ratio)/vddd} * v(step)

xrig vdda vddd enable rst_n lnph lnph lnph lnph bias_en hold armed ack0 ack1 ack2 ack3
+ req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3
+ raw_on0 raw_on1 raw_on2 raw_on3 raw_off0 raw_off1 raw_off2 raw_off3 tile_rig

.control
save v(req_on0) v(req_on1) v(req_on2) v(req_on3) v(req_off0) v(req_off1) v(req_off2) v(req_off3)
+ v(raw_on0) v(raw_on1) v(raw_on2) v(raw_on3) v(raw_off0) v(raw_off1) v(raw_off2) v(raw_off3)
+ v(armed) v(step)
tran 1u $&t_end
let half = vddd/2
meas tran t_step when v(step)=$&half rise=1
set wr_singlescale
set wr_vecnames
wrdata waves.txt req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3
+ raw_on0 raw_on1 raw_on2 raw_on3 raw_off0 raw_off1 raw_off2 raw_off3 armed
echo "vdd $&vddd" > stimulus.txt
echo "t_enable $&t_enable" >> stimulus.txt
echo "t_step $&t_step" >> stimulus.txt
echo "window $&window" >> stimulus.txt
.endc
.end
