Lervia model bench: photoreceptor start-up from power-down at 20 pA and step responses

.include @HEADER@
.include @NETLIST@
.include @BENCHES@/photodiode.spice
.include @BENCHES@/reference.spice

.param step=1.32 t_step=400u

* supplies and reference
vvdda vdda 0 {vdd}
xreference iref reference

* controls: biases on at 5 us, reset closed
vbias_en bias_en_source 0 pwl(0 0 5u 0 5.02u {vddd})
rbias_en bias_en_source bias_en 10k
vhold hold 0 {vddd}
vack ack 0 0

* light: 20 pA, 200 pA and 2 nA, each stepped up by 1.32
vdim lnph_dim 0 pwl(0 {ln(20p)} {t_step} {ln(20p)} {t_step+10n} {ln(20p*step)})
vmid lnph_mid 0 pwl(0 {ln(200p)} {t_step} {ln(200p)} {t_step+10n} {ln(200p*step)})
vbright lnph_bright 0 pwl(0 {ln(2n)} {t_step} {ln(2n)} {t_step+10n} {ln(2n*step)})

xbiasgen vdda 0 iref bias_en vpr vsf vdiff von voff vrefr sleep biasgen
xphotodiode_dim pd_dim 0 lnph_dim photodiode
xphotodiode_mid pd_mid 0 lnph_mid photodiode
xphotodiode_bright pd_bright 0 lnph_bright photodiode
xpixel vdda 0 pd_dim vpr vsf vdiff von voff vrefr sleep hold ack on_dim off_dim pixel
xmid vdda 0 pd_mid vpr vsf vdiff von voff vrefr sleep hold ack on_mid off_mid pixel
xbright vdda 0 pd_bright vpr vsf vdiff von voff vrefr sleep hold ack on_bright off_bright pixel
.ic v(pd_dim)=0 v(pd_mid)=0 v(pd_bright)=0

.control
save v(@FEEDBACK@) v(@FEEDBACK_MID@) v(@FEEDBACK_BRIGHT@)
tran 0.1u 700u 0 0.5u
wrdata @DIR@/startup.txt v(@FEEDBACK@) v(@FEEDBACK_MID@) v(@FEEDBACK_BRIGHT@)
quit
.endc
.end
