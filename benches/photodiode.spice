* Photodiode bench model

.subckt photodiode pd vss lnph

* photocurrent, lnph in ln(A)
bphoto pd vss i = exp(v(lnph))

* dark current, 40 fA at 27 C doubling every 7 C
bdark pd vss i = 40e-15 * pow(2, (temper - 27) / 7)

* connection to the pixel
* The diode lies beside the pixel core, and its wire to the pd pin is not drawn with
* the pixel. Without this load ngspice stopped on the pd node at ss_cold as the sleep
* clamp let go.
cwire pd vss 5f

* n-well junction, 20 x 20 um
djunction vss pd nwell_junction area=400 pj=80

* Figures typed from the kit's sky130_fd_pr__model__parasitic__diode_ps2nw (typical multipliers),
* which the sign-off decks do not load. Area is in um2 and perimeter in um, since scale does not
* reach diode instances.
* The forward-bias capacitance is extended from 0.95 of the built-in potential, not the
* default 0.5. At start-up a bright photodiode node briefly falls about 0.3 V below vss,
* and with the default ngspice stopped there with "timestep too small" at ss_cold.
.model nwell_junction d (level=3 tlevc=1 tnom=30 fc=0.95 fcs=0.95
+ cj=9.0e-17 mj=0.4509 pb=0.5348
+ cjsw=5.761e-16 mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-18 jsw=4.94e-18 n=1.0791 eg=1.17 xti=5.2
+ bv=16.848 ibv=0.00106)

.ends photodiode
