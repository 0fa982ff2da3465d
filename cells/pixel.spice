* Pixel
.include photoreceptor.spice
.include change_amp.spice
.include comparators.spice
.include handshake.spice

.subckt pixel vdda vss pd vpr vsf vdiff von voff vrefr sleep hold ack req_on req_off
xphotoreceptor vdda vss pd pout vpr vsf sleep photoreceptor
xchange_amp vdda vss pout caout vdiff vpr rstb sleep change_amp
xcomparators vdda vss caout on off von voff sleep comparators
xhandshake vdda vss on off ack hold vrefr req_on req_off rstb handshake
.ends pixel
