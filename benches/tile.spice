Lervia tile with the wake-up sequencer, ramps of 1.0 each way

.include rig.spice

* one pixel each at 20 pA, 200 pA, 2 nA and 200 nA; the 200 nA pixel falls first
.param background0=20p background1=200p background2=2n background3=200n
.param rate=0.2e3 change=1.0
.param t_enable=5u t_first=0.6m t_settle=1m t_end=12.4m
.param t_second={t_first+change/rate+t_settle}
.csparam t_end={t_end} t_first={t_first} t_second={t_second} vddd={vddd}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* controls from the microcontroller, through their source resistance
vrst_n rst_n_source 0 pwl(0 0 2u 0 2.02u {vddd})
rrst_n rst_n_source rst_n 10k
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddd})
renable enable_source enable 10k

* light
vlight0 lnph0 0 pwl(0 {ln(background0)} {t_first} {ln(background0)} {t_first+change/rate} {ln(background0)+change}
+ {t_second} {ln(background0)+change} {t_second+change/rate} {ln(background0)})
vlight1 lnph1 0 pwl(0 {ln(background1)} {t_first} {ln(background1)} {t_first+change/rate} {ln(background1)+change}
+ {t_second} {ln(background1)+change} {t_second+change/rate} {ln(background1)})
vlight2 lnph2 0 pwl(0 {ln(background2)} {t_first} {ln(background2)} {t_first+change/rate} {ln(background2)+change}
+ {t_second} {ln(background2)+change} {t_second+change/rate} {ln(background2)})
vlight3 lnph3 0 pwl(0 {ln(background3)} {t_first} {ln(background3)} {t_first+change/rate} {ln(background3)-change}
+ {t_second} {ln(background3)-change} {t_second+change/rate} {ln(background3)})

xrig vdda vddd enable rst_n lnph0 lnph1 lnph2 lnph3 bias_en hold armed ack0 ack1 ack2 ack3
+ req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3
+ raw_on0 raw_on1 raw_on2 raw_on3 raw_off0 raw_off1 raw_off2 raw_off3 tile_rig

.control
save v(req_on0) v(req_on1) v(req_on2) v(req_on3) v(req_off0) v(req_off1) v(req_off2) v(req_off3)
+ v(armed) v(hold) v(ack0) v(ack3) v(xrig.xtile.xpixel0.rstb) v(xrig.xtile.xpixel0.caout) v(xrig.xtile.xpixel3.caout)
tran 1u $&t_end
set wr_singlescale
set wr_vecnames
let rstb0 = v(xrig.xtile.xpixel0.rstb)
let caout0 = v(xrig.xtile.xpixel0.caout)
let caout3 = v(xrig.xtile.xpixel3.caout)
wrdata waves.txt req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3 armed hold ack0 ack3 rstb0 caout0 caout3
echo "vdd $&vddd" > stimulus.txt
echo "rise0 $&t_first $&t_second" >> stimulus.txt
echo "fall0 $&t_second $&t_end" >> stimulus.txt
echo "rise1 $&t_first $&t_second" >> stimulus.txt
echo "fall1 $&t_second $&t_end" >> stimulus.txt
echo "rise2 $&t_first $&t_second" >> stimulus.txt
echo "fall2 $&t_second $&t_end" >> stimulus.txt
echo "fall3 $&t_first $&t_second" >> stimulus.txt
echo "rise3 $&t_second $&t_end" >> stimulus.txt
.endc
.end
