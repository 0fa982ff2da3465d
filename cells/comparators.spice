* ON and OFF comparators
.subckt comparators vdda vss in on off von voff sleep
* ON stage
* one amplifier unit at about 61 nA: six times the amplifier's current density
XMPON don in son vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: two bias units, about 61 nA
XMNON1 don von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNON2 don von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OFF stage
* 3/2 at 1.8 nA, about an eighth of the amplifier's density. It keeps the amplifier's
* 2 um length: a 2/0.75 pfet on three sinks cut the delay to 20 us at tt but moved the
* OFF threshold up to 0.21 at ff_hot, where the 20 pA pixel then missed its down step.
XMPOFF coff in soff vdda sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascode on vpb, so the wide pfet's drain stays near vdda and only a small node swings
* 0.42/0.5 is about three times the diode's W/L, which keeps coff within tens of mV
* of vdda at the trip and the input pfet saturated.
XMKOFF doff vpb coff vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sink: one bias unit, 1.8 nA
XMNOFF doff voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply cut in power-down
* The change amplifier output sits at vss while asleep, so each input pfet is cut at its
* source rather than left conducting into its drain clamp. Half-micron, because a
* minimum-length pfet that is off leaks tens of nA at ff_hot.
XMCON son sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMCOFF soff sleep vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* power-down levels
XMSON don sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSOFF doff sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ON preamplifier
* A small nfet against a few-nA load trips a few hundred millivolts above the drain's
* rest level, so don carries one small gate and swings little before a decision.
XNON2 xon don vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Load of about 12 nA, a short copy of the diode below. With a 0.65 nA load xon took
* about 45 us to recover after the reset, longer than the refractory period, so the
* handshake saw on still high and sent a second request.
XPON2 xon vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load bias: one OFF unit into a pfet diode
* With voff at vss in power-down the diode holds vpb just below vdda.
XNB vpb voff vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB vpb vpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OFF preamplifier
* pfet against one ON unit, tripping a few hundred millivolts below vdda
* half-micron pfet: a minimum-length one leaks several nA at ff_hot with doff at vdda
XPOFF2 xoff doff vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 30 nA so that xoff recovers within the refractory period, as on the ON side
XNOFF2 xoff von vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ON trigger
* Schmitt trigger on xon, which the preamplifier drives with far more gain than don
* has, so the hysteresis no longer moves the threshold.
XTON1 tonn xon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTON2 on xon tonn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTON3 tonp xon vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTON4 on xon tonp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTON5 vdda on tonn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTON6 vss on tonp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OFF trigger
XTOFF1 toffn xoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTOFF2 offb xoff toffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTOFF3 toffp xoff vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTOFF4 offb xoff toffp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTOFF5 vdda offb toffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTOFF6 vss offb toffp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output driver
* Both half-micron: off is high in power-down, with the nfet off below it.
XIOFF1 off offb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIOFF2 off offb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* state capacitance
* MOS capacitors of about 8 fF on each preamplifier output and 17 fF on each trigger
* stack node, once inverted. The earlier trigger's few fC lay below ngspice's charge
* tolerance, so steps across an edge were never rejected and requests were lost at
* ff_hot. The preamplifier outputs keep the smaller size because their loads must
* recharge them within the refractory period.
XCXON vss xon vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCXOFF vdda xoff vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTONN vss tonn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTONP vdda tonp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The OFF pair is square, with a little more area, to shorten the trigger rows so that
* the xon and xoff feeds fit left of the pins.
XCTOFFN vss toffn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCTOFFP vdda toffp vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends comparators
