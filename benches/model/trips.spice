Lervia model bench: amplifier gain, trip points, delay, drift and refractory period at 2 nA

.include @HEADER@
.include @NETLIST@
.include @BENCHES@/photodiode.spice
.include @BENCHES@/reference.spice
.include @BENCHES@/receiver.spice

.param background=2n

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xreference iref reference

* controls through their source resistance
vbias_en bias_en_source 0 {vddd}
rbias_en bias_en_source bias_en 10k
* a fresh reset at steady light before each ramp
vhold hold_source 0 pwl(0 {vddd} 150u {vddd} 150.02u 0
+ 4600u 0 4600.02u {vddd} 4700u {vddd} 4700.02u 0
+ 8100u 0 8100.02u {vddd} 8200u {vddd} 8200.02u 0
+ 9000u 0 9000.02u {vddd} 9100u {vddd} 9100.02u 0)
rhold hold_source hold 10k

* light: quiet window for the drift, then ramps of 0.3 at 0.1 and 1 per ms each way
vlight lnph 0 pwl(0 {ln(background)} 1500u {ln(background)}
+ 4500u {ln(background)+0.3} 5000u {ln(background)+0.3} 8000u {ln(background)}
+ 8500u {ln(background)} 8800u {ln(background)+0.3}
+ 9400u {ln(background)+0.3} 9700u {ln(background)})

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode pd 0 lnph photodiode
xpixel vdda 0 pd vpr vsf vdiff von voff vrefr sleep hold ack req_on req_off pixel
xreceiver req_on req_off ack receiver

.control
save v(lnph) v(@FOLLOWER@) v(@AMPLIFIER@) v(@ON@) v(@OFF@) v(@RSTB@) v(ack)
tran 1u 10000u 0 2u
wrdata @DIR@/trips.txt v(lnph) v(@FOLLOWER@) v(@AMPLIFIER@) v(@ON@) v(@OFF@) v(@RSTB@) v(ack)
quit
.endc
.end
