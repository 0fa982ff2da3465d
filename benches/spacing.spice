Lervia thresholds from the spacing of a pixel's own requests on slow ramps

.include photodiode.spice
.include reference.spice
.include receiver.spice
.include ../cells/tile.spice

* Each pixel of the tile sees a slow ramp of light through the background and fires
* again and again, each request reset by its own acknowledge from a fast receiver (a
* kit buffer about 0.7 us after the request). Pixels 0 and 1 ramp up, at the slow and
* the fast rate, and pixels 2 and 3 ramp down. measure/events.py takes the spacing in
* ln I between the request nearest the background and the next one, and extrapolates
* the two rates to zero rate, which leaves out the decision and reset delays.
* The time step is held to 1 us: on these slow ramps ngspice otherwise takes steps of
* 40 to 80 us, and a 5 us limit moved the slow ON spacing by 0.017.
.param background=2n rate_slow=0.25e3 rate_fast=0.5e3
.param below=0.4 above=0.5
.param t_bias=5u t_release=185u t_ramp=435u
.param t_end={t_ramp + (below + above) / rate_slow + 200u}
.csparam vddd={vddd} t_ramp={t_ramp} t_end={t_end} centre={ln(background)}
.csparam rate_slow={rate_slow} rate_fast={rate_fast}

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* wake-up from power-down, through kit buffers as from the sequencer
vbias_en bias_en_in 0 pwl(0 0 {t_bias} 0 {t_bias+10n} {vddd})
vhold hold_in 0 pwl(0 {vddd} {t_release} {vddd} {t_release+10n} 0)
xbias_en bias_en_in 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
xhold hold_in 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2

* light, from below the background to above it (up) or the mirror (down)
vlight0 lnph0 0 pwl(0 {ln(background)-below} {t_ramp} {ln(background)-below}
+ {t_ramp+(below+above)/rate_slow} {ln(background)+above})
vlight1 lnph1 0 pwl(0 {ln(background)-below} {t_ramp} {ln(background)-below}
+ {t_ramp+(below+above)/rate_fast} {ln(background)+above})
vlight2 lnph2 0 pwl(0 {ln(background)+below} {t_ramp} {ln(background)+below}
+ {t_ramp+(below+above)/rate_slow} {ln(background)-above})
vlight3 lnph3 0 pwl(0 {ln(background)+below} {t_ramp} {ln(background)+below}
+ {t_ramp+(below+above)/rate_fast} {ln(background)-above})

xphotodiode0 pd0 0 lnph0 photodiode
xphotodiode1 pd1 0 lnph1 photodiode
xphotodiode2 pd2 0 lnph2 photodiode
xphotodiode3 pd3 0 lnph3 photodiode
xtile vdda 0 iref bias_en hold pd0 pd1 pd2 pd3 ack0 ack1 ack2 ack3
+ req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3 tile
xload_on0 req_on0 request_load
xload_off0 req_off0 request_load
xload_on1 req_on1 request_load
xload_off1 req_off1 request_load
xload_on2 req_on2 request_load
xload_off2 req_off2 request_load
xload_on3 req_on3 request_load
xload_off3 req_off3 request_load
xreceiver0 req_on0 req_off0 ack0 buffer_receiver
xreceiver1 req_on1 req_off1 ack1 buffer_receiver
xreceiver2 req_on2 req_off2 ack2 buffer_receiver
xreceiver3 req_on3 req_off3 ack3 buffer_receiver

.control
save v(req_on0) v(req_on1) v(req_on2) v(req_on3) v(req_off0) v(req_off1) v(req_off2) v(req_off3)
+ v(lnph0) v(lnph1) v(lnph2) v(lnph3)
tran 1u $&t_end 0 1u
set wr_singlescale
set wr_vecnames
wrdata waves.txt req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3 lnph0 lnph1 lnph2 lnph3
echo "vdd $&vddd" > stimulus.txt
echo "centre $&centre" >> stimulus.txt
echo "rates $&rate_slow $&rate_fast" >> stimulus.txt
echo "ramp $&t_ramp $&t_end" >> stimulus.txt
.endc
.end
