Lervia tile with the wake-up sequencer, steps of 1.32 up then down

.include rig.spice

* every pixel at the background, up at t_up, down at t_down
.param background=2n ratio=1.32
.param t_enable=5u t_up=1m t_down=6m window=5m edge=1u
.param t_end={t_down+window}
.csparam t_end={t_end} t_up={t_up} t_down={t_down} window={window} vddd={vddd}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* controls from the microcontroller, through their source resistance
vrst_n rst_n_source 0 pwl(0 0 2u 0 2.02u {vddd})
rrst_n rst_n_source rst_n 10k
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddd})
renable enable_source enable 10k

* light
vlight lnph 0 pwl(0 {ln(background)} {t_up} {ln(background)} {t_up+edge} {ln(background*ratio)}
+ {t_down} {ln(background*ratio)} {t_down+edge} {ln(background)})

xrig vdda vddd enable rst_n lnph lnph lnph lnph bias_en hold armed ack0 ack1 ack2 ack3
+ req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3
+ raw_on0 raw_on1 raw_on2 raw_on3 raw_off0 raw_off1 raw_off2 raw_off3 tile_rig

.control
save v(req_on0) v(req_on1) v(req_on2) v(req_on3) v(req_off0) v(req_off1) v(req_off2) v(req_off3)
+ v(ack0) v(ack1) v(ack2) v(ack3) v(xrig.xtile.xpixel0.rstb) v(xrig.xtile.xpixel1.rstb)
+ v(xrig.xtile.xpixel2.rstb) v(xrig.xtile.xpixel3.rstb)
tran 1u $&t_end
set wr_singlescale
set wr_vecnames
let rstb0 = v(xrig.xtile.xpixel0.rstb)
let rstb1 = v(xrig.xtile.xpixel1.rstb)
let rstb2 = v(xrig.xtile.xpixel2.rstb)
let rstb3 = v(xrig.xtile.xpixel3.rstb)
wrdata waves.txt req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3
+ ack0 ack1 ack2 ack3 rstb0 rstb1 rstb2 rstb3
echo "vdd $&vddd" > stimulus.txt
echo "t_up $&t_up" >> stimulus.txt
echo "t_down $&t_down" >> stimulus.txt
echo "window $&window" >> stimulus.txt
.endc
.end
