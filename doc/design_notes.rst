Design notes
============

Each note records a failure met while designing the tile, its cause and the fix.
Figures come from schematic simulations with ``signoff sim`` at the corner named,
except in the section on the drawn pixel in the tile, the layout sections and the
sections on the light range, the static thresholds, the thresholds after a fast
acknowledge, the comparator delay, the change
amplifier reset and power-down leakage, where they come from the extracted pixel or
the block's own extraction, as each note says. A note that names the whole run means the ``.ci/run``
run that the datasheet gives.

Bias generator and supply
-------------------------

Comparator current in power-down
   The first ``supply`` run at ff_hot drew 554 nA from vdda in power-down. The change
   amplifier output floated near 1.58 V with its sink off, so the comparator pfets on
   it conducted into their drain clamps (review finding R3). The change amplifier
   output was first pulled to vdda while ``sleep`` is high, and is now pulled to vss
   with the amplifier and comparator pfets cut at their sources (see Change
   amplifier).

Ideal reference in power-down
   With the bias generator's series switch open, the bench's ideal 10 nA source
   dragged the ``iref`` pin far below vss and forced its current through the switch's
   leakage, 10 nA at tt. A real reference has the compliance of a mirror output, so
   the benches now draw ``iref`` through a kit nfet mirror (``benches/reference.spice``)
   that settles near vss when the switch opens.

Long-channel series switch
   A 1/2 um series switch in the reference path passed only 3.2 nA at tt, because
   its source sits at the master diode's gate, about 0.8 V below its n-well, and the
   body effect raises its threshold. The switch stays at 0.15 um.

Short-channel leakage at ff_hot
   After the fixes above, power-down current at ff_hot is still 520 to 630 nA. It is
   subthreshold leakage of the minimum-length logic in every pixel (47 nA in each
   request driver inverter). The stretch row of 5 nA needs long-channel or stacked
   logic in the handshake and comparators.

Power-down leakage of the logic
   Three changes were simulated on the schematic only (``signoff sim
   signoff/lervia.toml supply --schematic`` at ff_hot and tt, with ``late_ack`` and
   ``threshold`` at ff_hot and tt). Nearly all of the 549 nA at ff_hot comes from off
   minimum-length pfets, which leak 2 nA at 0.42 um width and 21 to 46 nA at 0.84 and
   1.68 um in the ff model, against femtoamps at 0.5 um. Stacking each such pfet in the
   handshake and comparators gave 44.5 nA, a sleep-cut hvt supply for the handshake
   pull-ups that are off in power-down gave 29.9 nA, and 0.5 um pfets throughout gave
   29.6 nA at ff_hot and 0.50 nA at tt, with the requests, the refractory period and the
   thresholds unchanged. The rest comes from the change amplifier's supply cut and
   switch driver (4.9 nA a pixel) and from the bias generator's series switch, which
   passes the whole 10 nA reference at ff_hot. None of the three reaches 5 nA, and none
   is drawn: the drawn pixel keeps its minimum-length logic, so the row stays at
   549 nA.

Planted faults on the drawn bias generator
   Once the bias generator was drawn, its extraction replaced its schematic in every
   bench, so the three planted faults that patched ``cells/biasgen.spice`` (one
   amplifier diode, an extra ON diode, six refractory diodes) no longer changed what
   was simulated: the threshold bench at tt gave the same figures with
   ``one_amplifier_diode`` applied as without it. The three faults now patch the
   unit table of ``layout/biasgen.tcl`` (a diode slot drawn as a dummy, a dummy slot
   drawn as a third ON diode, five of the nine refractory diodes drawn as dummies)
   and rebuild the layout, which is the slip a layout designer could make in that
   table.

Change amplifier
----------------

Capacitor array of the 40 um pixel
   The redrawn pixel (branch ``redraw``, not yet part of the build) puts the 20 x 20 um
   photodiode at the lower left, the logic zone beside it and the analog band with the
   capacitor array above both. The kit's rules set the array's pitch. Magic asks for
   1.34 um between a capm and any metal3 not under it (capm.11), and KLayout for 1.2 um
   between separate bottom plates (capm.2b), so only the 20 C1 units can sit at the
   0.84 um capm spacing. C2 on its own plate needs 1.34 um gaps to its neighbours, the
   fg riser needs a corner clear of every capm by 1.34 um, and the dummy ring shares the
   C1 plate, with both its plates on that net, so that it needs no wider gap. Seven
   columns and three rows with 1 um dummy strips then just fit in 40 um, and the
   compensation capacitor of the photoreceptor sits over the logic zone on a vss bottom
   plate. Both DRC decks pass on the array, the photodiode and the logic zone (LVS clean
   alone). The band below the array holds the photoreceptor, the input row, the quiet
   bias devices and the switch group, but the eight 1/4 devices of the comparator sinks
   and the handshake current sources do not fit in the 19 x 5 um left at its bottom,
   and their switching drains cannot cross the input row near fg. The band needs a new
   plan before the pixel can be checked by LVS and simulated. Magic extracts the drawn
   n-well as 48 fF linear (120 aF/um2, no sidewall), against about 70 fF from the kit's
   junction model at 0.5 V.

Slow recharge of C1 on waking
   With the amplifier output held at vdda in power-down, the whole tile at ss_cold sent
   an OFF request from every pixel 11 us after the reset was released, and then an ON
   request every 16 us. The reset level had not settled by the release (1.15 V and
   still falling at 186 us), because only the 6.7 nA sink could discharge C1 through
   the closed reset. The output is now pulled to vss in power-down, and the input pfet
   is cut at its source by a series switch, so it does not conduct into the pull-down.
   On waking the pfet charges C1 up to the reset level within a few microseconds. The
   comparator pfets are cut at their sources in the same way.

Photoreceptor
-------------

Phase margin of the stand-in
   The first photoreceptor had a 1/2 um amplifier and a loop gain of about 85, which
   gave a phase margin of 14.5 degrees at tt between 20 and 60 nA, where the
   photodiode pole meets the amplifier pole. A minimum-length amplifier brings the
   loop gain to about 20, still with only 23 degrees.

Loop gain of 3 to 5 not reachable
   A common-source stage with a current-source load has at least its intrinsic gain,
   about 27 at 0.15 um in weak inversion, and a lower load impedance would make the
   bias current swing exponentially over the output range. The loop gain is 12 to 31
   over the corners, and the loop is damped by compensation instead. The threshold
   chain's (1 + 1/L) term is therefore close to 1.

Miller capacitor alone
   A Miller capacitor from the amplifier output to the photodiode node stalled near
   39 degrees, because of its right-half-plane zero near the crossover. A 170 fF
   capacitor on the amplifier output makes the amplifier pole dominant at high light,
   and the two together give 54.6 degrees at worst (ff_hot).

Settling at 20 pA
   A 35 fF Miller capacitor, multiplied by the amplifier gain onto the photodiode
   node, slowed the 20 pA start-up to nearly 300 us. A 14 fF capacitor gives 99 us
   at tt and 151 us at ss_cold in the last whole run.

Start-up overshoot at 20 pA
   With the stand-in photoreceptor the whole tile at tt gave 7 ON requests on the
   20 pA pixel's rising ramp, the first two 12 us apart. On waking, the amplifier
   output rose fast and drove the feedback transistor hard, so the photodiode node
   overshot and could fall back only at Iph/Cpd. The 170 fF output capacitor now
   slows that rise and the Miller capacitor couples its fall back into the node,
   which keeps the overshoot near 11 mV at tt.

Floating output in power-down
   The follower output floated in power-down because the follower and its sink are
   both off. A ``sleep`` pull-down now holds it at vss.

Wake-up sequencer in co-simulation
----------------------------------

Time reversal in Icarus
   Runs at ss_cold and ff_hot stopped with "time reversal in Icarus Shim VPI". An
   output posted by d_cosim with its default 1 ns delay, during an analog step that
   had already been accepted, made d_cosim cut that step back after Icarus had run past
   it. The d_cosim output delay is now 1 us, longer than a half clock period, so an
   output is normally posted directly instead of cutting the step back, and the
   sequencer's time precision is 1 ns. Every sequencer output, and so every request
   seen by the receiver, therefore lags the RTL by 1 us.

Requests lost in the co-simulated sequencer
   In one ``steps`` run at ss_cold and 20 pA, three of the four pixels gave no OFF
   request on the down step although every pixel's OFF latch was set. The four raw
   requests reached the sequencer within 1 ns of each other, and only one clamped
   request came out. With the request clamps modelled by XSPICE gates of the same
   function and delay, all four requests came through. Reading the d_cosim code
   model suggests the cause: when inputs at several times are handled within one
   analog step, each direct output marks the outputs changed by the one before as
   unchanged, so only the last survives. The pixel and the sequencer were not
   changed for this. Later runs of the same case, after the bias start-up changes,
   gave all four requests, but a run whose requests fall within one analog step can
   lose them again.

Requests lost in the co-simulated clamps
   After the thresholds were centred, four identical pixels at 20 pA and tt raised
   their ON requests within one analog step of each other in ``steps``, and the
   sequencer's clamped outputs came out of d_cosim for one pixel only (raw requests
   saved in a copy of the deck). The other three waited for an acknowledge that never
   came and gave no OFF request on the down step. The request clamps are one AND gate
   each in the RTL, so the bench now builds them from kit ``and2`` cells at
   transistor level on ``armed``, outside the co-simulation, and all four requests
   come through. The RTL's own clamps are still checked by the logic bench.

Tile at ss_cold
---------------

The whole tile at ss_cold gave 3 ON requests instead of 4 on the 20 pA, 200 pA and
2 nA pixels' rising ramps. The first request of each ramp came at 0.20 to 0.23 in
ln I, as in the ``threshold`` bench, but the later ones were 1.33 to 1.37 ms apart at
0.2 per ms, so 0.265 to 0.275. When the reset closes, the output, about 100 mV from
the reset level, shares its charge with the floating node, which moves by about
9 mV. The amplifier, connected as a diode through the switch, restores the node
only over several microseconds, but the pfet switch driven by the refractory ramp
opened within about 3 us of the acknowledge. The part of the error still on the
floating node then appeared about 23 times larger at the output, 20 mV on the far
side of the reset level (0.773 V to 0.797 V at ss_cold, pixel 0).

Four attempts were simulated on the whole tile at tt, ss_cold and ff_hot:

1. Switch gate squared up by two inverters, so the switch stays closed until rstb
   crosses mid-rail. With the first handshake every pixel then fired the opposite
   polarity about 15 us after an event, and pixels fired together. Those requests
   came from the latch flips described under Handshake, not from the change
   amplifier.
2. An nfet added to the pfet switch (a transmission gate). ss_cold and tt gave 4 to
   6, but the nfet's charge injection moved the thresholds apart (ON 0.209, OFF
   0.174 at tt), and ff_hot gave 7 OFF requests on the 200 nA pixel.
3. A low-threshold pfet switch (``pfet_01v8_lvt``, 0.42/0.35 um). ss_cold still gave
   3 requests.
4. With the new handshake, attempt 1 again. The tile gave 4 to 6 at every corner,
   but the sharp turn-off shifted the output by 0.022 in ln I at ff_hot
   (``reset_injection``), and the driver's gates on rstb lengthened the refractory
   period to 23.8 us at ss_cold.

The switch is now twice the minimum width, with a minimum dummy driven from the
opposite phase, which brings the injection within 0.007 at every corner, and the
handshake's timing capacitor is shortened to 1/2 um to make up for the driver's
load.

Handshake
---------

OFF request on the ON acknowledge
   The acknowledge cleared one latch while the other latch's set path was still
   enabled, so an OFF request could appear as the ON request was acknowledged. The
   latches are now cleared two gates after ``rdy`` has disabled both set paths.

Latch flips with no input
   With full-strength cross-coupled latches, a request sometimes flipped at the first
   time step of an edge elsewhere in the tile (another pixel's acknowledge), with
   ``on`` and ``off`` at 0 V and ``vrefr`` unchanged. It disappeared with a 0.05 ns
   maximum step. The few fC on a latch node lie below ngspice's charge tolerance, so a
   coarse step was never rejected and Newton landed on the other stable state. Each
   latch is now a state node of about 35 fF with a keeper starved to 1.3 nA each way,
   which cannot flip within a 1 us step.

Request lost at ff_hot
   Minimum-length off devices leaked about as much as the 1.3 nA keeper holds, and a
   request decayed after 120 us at ff_hot. The clear pfet and the keeper switches are
   now 1 um long.

Refractory period at ff_hot
   With a 1/2 um timing capacitor alone the refractory period fell to 9.9 us at
   ff_hot, and a 1/3 um pfet was used. Once the change amplifier's switch driver
   loaded rstb, the 1/3 um pfet gave 23.8 us at ss_cold, and 1/2 um is used again.

Floating node in power-down
   The starved inverter's internal node floated in power-down, where ``vrefr`` sits
   at vdda. A pfet on ``clrb`` now holds it at vdda while the reset is closed.

Comparators
-----------

Slow comparator edges
   The comparator drains drive plain long-channel inverters, so ``on`` can sit near
   mid-rail for microseconds on a slow ramp (review finding R1). With the first
   handshake the time step then decided the polarity of an event. The handshake's
   latches now hold a clean state, and ``comparator_step`` shows the same requests at
   the default step and at a 10 ns cap at every corner. A regenerative output was
   designed and is not fitted, for the reason below.

Schmitt trigger outputs
   Each comparator drain was given a Schmitt trigger, and ``on`` and ``off`` then
   spent a few nanoseconds between 20 and 80 % of vdda. Thresholds, mismatch,
   ``late_ack`` and the tile passed at every corner, and power-down current at
   ff_hot fell from 632 nA to 520 nA. In the ``steps`` bench at ff_hot and 2 nA,
   though, one of the four identical pixels gave an OFF request and the other three
   none for 5 ms. The few fC on a trigger's internal node lie below ngspice's charge
   tolerance of 1e-14 C. With ``chgtol`` at 1e-17 that case passed, but at tt and
   200 nA the run stopped at 8.6 us with "timestep too small" on the photodiode
   node, and with 1e-16 the same stop came back and tt at 2 nA lost a request. The
   plain outputs and the default tolerance are kept, and the regenerative output
   stays on the pending list.

Too much hysteresis
   In that design, Schmitt feedback devices of minimum length gave about 0.4 V of
   hysteresis at the drain node, which moved the trip point up and added to the
   delay. 4 um feedback devices on the ON side and a 4 um nfet with a 0.5 um pfet on
   the OFF side kept the hysteresis small at every corner.

Wider OFF stage
   In the Schmitt design, three OFF pfets on two sinks cut the OFF delay from 42 us to
   31 us and centred the OFF threshold at 0.205, but the extra gate area on the amplifier output doubled
   the error that charge sharing leaves at each reset, and cost tile events. The OFF
   stage stays at one pfet and one sink. Its delay is part of every measured
   threshold.

Leakage at ff_hot
   Minimum-length pfets that are off leak 2 to 21 nA each at ff_hot, active and in
   power-down, which is most of the tile's power-down current there. 0.5 um output
   pfets in the comparators removed about 110 nA in the Schmitt design. Long-channel
   logic throughout the pixel is left for the power-down stretch row.

Kick on the ON bias line
   When an ON comparator drain falls at reset, its two sinks' gate capacitance pulls
   ``von`` down by about 10 mV for about 1 us (8.7 to 10.8 mV over the corners in
   ``comparator_step``), which lowers every other pixel's ON sink current by about a
   quarter meanwhile. A dark pixel on the same lines gives no request at any corner.
   A decoupling capacitor on ``von`` in the bias generator would reduce the kick and
   is not fitted yet.

Preamplifier and trigger outputs
   Each comparator drain now drives a small preamplifier (an nfet against a 5 nA
   pfet load on the ON side, a pfet against a 10 nA sink on the OFF side) that trips
   a few hundred millivolts from the drain's rest level, and the preamplifier output
   drives a Schmitt trigger. The hysteresis is referred to a node with far more gain
   than the drain, so it no longer moves the threshold. MOS capacitors of about 8 fF
   on each preamplifier output and 17 fF on each trigger stack node keep their charge
   swings above ngspice's charge tolerance. ``on`` and ``off`` switch in about 5 ns,
   and ``comparator_step`` gives the same requests at both steps at tt.

Slow preamplifier recovery
   With 0.65 nA preamplifier loads and 17 fF on their outputs, the ON preamplifier
   took about 45 us to recover after the reset, longer than the refractory period.
   The handshake then saw ``on`` still high and sent a second request, so ``steps``
   at ff_hot gave 3 requests per step at 2 nA and 200 nA, and ``comparator_step`` at
   tt gave 4 ON requests at the default step against 5 with the step capped. Loads of
   about 5 nA (ON) and 10 nA (OFF) with 8 fF outputs recover in about 2 us at tt.

OFF stage on the amplifier output
   The OFF delay (slope of threshold against ramp rate, 0.5 and 2 per ms, at tt) was
   25.4 us with the preamplifier and one 2/2 pfet. Three 2/2 pfets on two sinks
   raised it to 28.4 us and the ON delay from 16.9 us to 22.0 us, because the gate
   area slows the change amplifier output. A 4/1 pfet on three sinks gave 22.0 us with
   the OFF threshold at 0.172. A stronger preamplifier sink (10 nA, 22.5 us) or a
   wider preamplifier pfet (1/0.5, 23.2 us) did not help, because most of the time is
   spent while the drain leaves vdda, where the input pfet has little drain voltage
   and little gain. A 2/0.75 pfet on three sinks gave 20.0 us (OFF 0.203 at tt), but
   the short pfet does not track the amplifier's 2/2 pfets. The OFF threshold rose to
   0.208 at ff_hot, and in ``steps`` at ff_hot the 20 pA pixels gave no request on the
   down step. The OFF pfet is now 3/2 on one sink, 0.176 at tt and 0.169 at ff_hot,
   and its delay of 27 us remains open. On the extracted pixel, with the comparator
   bias currents 1.5 times larger (see "Requests too far apart in the tile at
   ss_cold"), the thresholds at tt for ramps of 0.5 and 2 per ms are ON 0.209 and
   0.234 and OFF 0.196 and 0.243, so the ON request comes about 17 us after its trip
   point and the OFF request about 32 us after it.

Drawn pixel in the tile
-----------------------

Photodiode node without its wire load
   With the estimated wire loads taken out of the pixel schematic, ngspice stopped
   with "timestep too small" on the pd node at ss_cold and 2 nA, about 25 us after
   enable, as the sleep clamp let go (``steps`` and ``tile``). The wire from the
   photodiode to the pixel's pd pin is not drawn with the pixel, so its 5 fF now
   sits in the photodiode bench model, and both benches run.

Acknowledge glitch in the refractory measurement
   With the extracted pixel, ``late_ack`` printed a refractory period of 218 us and
   an injection of 0.33 at ff_hot. As rstb fell, its coupling pulled the acknowledge
   down by about 20 mV on its rising edge, right at the half rail, and the bench took
   that as the acknowledge falling. The fall is now taken at a tenth of the rail, and
   the pixel's bus keeps rstb and ack apart with hold between them.

Bias lines beside logic lines
   In the first pixel bus the OFF request line ran beside the ON bias line (6.3 fF)
   and the acknowledge beside the refractory bias line (2.3 fF). The bus now holds
   the bias lines together, the supplies next, and the logic lines beyond them, and
   the channel to the comparators is ordered the same way.

Longer refractory period with the drawn rstb
   The drawn rstb carries about 17 fF of wiring against 2 fF in the schematic, so
   the refractory period grew from 11.0 to 17.5 us over the corners to 18.7 to 29.4
   us (``late_ack``, extracted pixel). Three OFF units in place of two for each pfet
   unit of the refractory diode gave 13.7 to 19.7 us. With the kicks on vrefr removed
   (see the handshake layout notes) the period rose again, so the timing capacitor
   XMS4 is now 0.42/2 in place of 1/2, and the refractory branch is nineteen OFF
   units into six diode units (see the next note). ``late_ack`` gives 14.3 us at tt,
   18.7 us at ss_cold and 11.0 us at ff_hot.

No request after wake-up at ss_cold
   With the extracted pixel, ``wakeup`` at ss_cold gave no request from any pixel
   after the step. The refractory line vrefr, which leaves vdda only through its
   branch current of about 1.3 nA, was still at 1.07 V when hold fell at 200 us and
   reached its operating point of 0.79 V only at about 330 us, so the reset switches
   were still closed when the light stepped. The refractory branch now runs three
   times the current that one pixel copies, and the line settles within the hold time.

Photodiode node below vss at start-up
   At ss_cold and 2 nA, ``steps`` and ``tile`` stopped with "timestep too small" on a
   photodiode node 29 us after enable. The photodiode nodes are released as sleep
   falls, but the 10 nA reference takes about 25 us to slew vpr from vdda to its
   operating point, so the photoreceptor loads stay off and the photocurrent pulls
   each photodiode node to -0.29 V, where the sleep clamp conducts backwards. A
   capacitor from sleep to vpr (11 x 11 um MIM) and one to vrefr (12 x 12 um) now
   take each pfet line most of the way to its operating point as sleep falls, and
   both benches run at ss_cold.

Photodiode tracks beside the feedback node
   The extracted pixel took 245 us to start at 20 pA and tt (``startup``), against
   131 us for the schematic. In the photoreceptor the photodiode tracks ran beside
   the feedback and output tracks, which added 5.6 fF and 3.3 fF of Miller
   capacitance to the designed 14 fF. The photodiode tracks now lie between supply
   or bias tracks (181 us), and the Miller capacitor is 2.2 x 2.2 um in place of
   2.5 x 2.5 um to take up the 2.3 fF that its own plate edges add in the extraction
   (139 us, phase margin 52.1 degrees at tt).

Requests too far apart in the tile at ss_cold
   With the extracted pixel, ``tile`` at ss_cold gave requests 0.26 to 0.27 ln apart on
   every pixel, so the 20 pA pixel gave 3 requests per ramp. The receiver acknowledges
   at once, so each reset is closed only for the refractory period (18.7 us at
   ss_cold). The diode-connected amplifier settles with a time constant of about
   10 us there (2.3 nA and 45 nS in each input pfet, about 900 fF on the floating node
   and the output), so the floating node was still about 1.1 mV from its balance when
   the switch opened, and the output then moved about 17 mV over the next 40 us. The
   amplifier, ON and OFF bias currents are now each 1.5 times larger (two diode units
   on the amplifier branch in place of three, three ON branches into two units, three
   OFF branches into ten units), which keeps the mirror ratios and so the thresholds,
   and the refractory branch is thirteen OFF units into six so that its period stays
   the same. The tile at ss_cold gives 4 and 5 requests per ramp.

No OFF request at ff_hot and 20 pA
   In the first runs with the extracted pixel, ``steps`` at ff_hot and 20 pA gave no
   OFF request from any pixel on the down step. After the ON request of the up step
   the amplifier output drifted toward the ON side by about 14 mV/ms for the 5 ms
   until the down step, about 0.45 pA into the floating node through C2, and the down
   step then left it about 20 mV short of the OFF trip point. The leakage is the
   junction leakage of the reset switch and its dummy, whose p+ diffusions on the
   floating node sit in the n-well at vdda (about 0.22 pA at ff and 70 C in an
   operating-point deck of the two devices). The row passed in the next full run,
   after the reset drive was shielded and the refractory branch retuned, and still
   does with the wider dummy (latency 0.153 ms). The margin left against this drift
   was not measured. An n+ diffusion on the floating node, which draws leakage the
   other way, is the fix kept in hand.

Photodiode node at start-up in the bench model
   With the bias start-up kicks, a bright photodiode node still falls about 0.3 V below
   vss in the first 200 ns after sleep falls, before the photoreceptor loads have
   charged the feedback node. In one ``tile`` run at ss_cold ngspice stopped there with
   "timestep too small" at 8.69 us. The run passed with the bench diode's forward-bias
   capacitance extended from 0.95 of its built-in potential (``fc`` and ``fcs``) in
   place of the default 0.5, and the diode's currents and its reverse-bias capacitance
   are unchanged.

Change amplifier layout
-----------------------

Capacitor array size
   The kit's 4 x 4 um MIM unit carries a 1.66 um bottom-plate contact strip on one
   side, and a capm must keep 1.34 um from met3 it does not sit on (capm.11). Units on
   different bottom plates therefore need a 7.0 um pitch along the strip and 5.54 um
   across it, and a full ring of dummies around the 21 units would take about
   43 x 33 um. The array is the 5 x 5 plan with dummies in the four corners, 33.9 x
   26.6 um, and the fg via stack sits 1.39 um above the top row, which makes the block
   33.86 x 28.2 um.

Well notch in the pfet row
   The first drawing had a 0.47 um gap between the wells of XMR and XMCA above the
   common well strip, which broke the 1.27 um well spacing (nwell.2a). The strip is
   now raised to the top of both wells between them.

Via1 ends
   Stubs and risers that stopped at the via1 edge failed the 0.03 um met2 overlap in
   one direction (met2.5) at 280 places. Every met2 wire now runs 0.03 um past its end
   vias.

Reset drive under the C1 bottom plates
   In the first drawing, the extracted pixel's thresholds at tt were ON 0.154 and OFF
   0.250, and ON was 0.118 at ff_hot, against 0.197 and 0.173 on the schematic. The
   rstbb and gate tracks ran in met2 right under the met3 bottom plates of C1. They
   coupled 2.69 fF and 1.42 fF to pout, and the kick when the reset switch opened
   reached the output twenty times larger, as a 28 mV drop within 50 us. rstb, rstbb and
   gate are now routed in met1 with met2 shields over them. The shields are on vss, except
   over the rstb riser left of the sleep riser, where vdda is used. Where the drive
   crosses a rail, the rail is cut and bridged in met2 over the crossing. The gate riser
   passes under the top rstbb track in li. The extracted couplings to pout are now
   0.11 fF from gate and 0.11 fF from rstbb, and to fg they are 0.09 fF and 0.04 fF. The
   thresholds are ON 0.199 and OFF 0.204 at tt, 0.217 and 0.214 at ss_cold, and 0.166
   and 0.209 at ff_hot.

Reset drive beside the follower output
   With the met2 shields, rstb still coupled 0.35 fF to pout, and the reset
   injection of the extracted pixel in ``late_ack`` was -0.012 at tt and -0.023 at
   ff_hot. A met2 cover over a met1 line does not stop the fringe field from the
   line's edges, which reaches the C1 plates several microns beyond the cover. Every
   open edge of rstb, rstbb and gate now has a supply guard in met1 at minimum
   spacing, and the met2 cover spans both. The couplings from the reset drive to pout
   and fg are below 0.05 fF, and the injection is -0.006 at tt. At ff_hot it is
   still -0.018. With every coupling capacitor taken out of the extracted deck by
   hand it was still about -0.013, against -0.004 on the schematic, so the rest does
   not come from coupling.

Reset dummy sized to the drawn pixel
   With the reset drive shielded, ``late_ack`` still gave an injection of -0.018 at
   ff_hot with a dummy half the switch's width, against -0.004 on the schematic. The
   drawn refractory ramp is slower, and the switch opens against the high-impedance
   output, so more than half of its channel charge reaches the floating node. Dummies
   of 0.55 and 0.70 um gave -0.007 and +0.004 at ff_hot in the extracted deck. The
   dummy is now 0.64 um wide, and the injection is -0.002 at ff_hot, +0.001 at tt and
   +0.001 at ss_cold.

Thresholds over the light range
-------------------------------

These notes come from the extracted pixel, with the threshold bench at 20 pA, 2 nA
and 200 nA (``signoff sim signoff/lervia.toml threshold --samples 0``) unless they say
otherwise. The bench then ramped the light at 0.5 per ms, so these thresholds include
the comparators' decision delay (see the static thresholds below).

Thresholds falling toward 200 nA
   Before these changes the thresholds at 200 nA were 16 % below those at 2 nA at
   every corner (ON 0.158 at ff_hot). A DC sweep of the follower output gave 27.6 mV
   per e-fold at 2 nA and 32.8 mV at 200 nA (tt), so the 4/1 feedback transistor was
   entering moderate inversion. The follower's body effect added 0.9 % and the loop
   gain about 0.5 %. Schematic sweeps at tt gave a slope ratio (200 nA against 2 nA)
   of 1.189 at 4/1, 1.087 at 16/0.5, 1.063 at 40/0.5 and 1.050 at 80/0.5. The feedback
   transistor was made eight 5/0.5 fingers, with a ratio of 1.067 to 1.073 over the
   corners. Its gate overlap (about 10 fF) takes the place of the 2.2 x 2.2 um Miller
   capacitor, and the phase margin was 48.3 degrees at worst (ss_cold, 20 pA). The
   fingers were later narrowed to 4 um (see below).

Photodiode-node leakage at ff_hot
   At ff_hot and 20 pA the pixel itself leaked 1.89 pA from the photodiode node on top
   of the photodiode's 2.8 pA of dark current, 1.37 pA of it through the 0.42/1 sleep
   pull-down. At 0.42/4 the pull-down leaked 0.64 pA, but the eight 5 um feedback
   fingers' source junctions added 1.32 pA, about 0.2 pA per um2, so the total stayed
   near 1.95 pA.

Follower near its sink's limit
   With the wide feedback transistor the follower output sat near 0.08 V at 20 pA and
   ff_hot, where its 1/4 sink leaves saturation, and the follower gain fell to 0.767
   against 0.811 at 2 nA. An lvt 1/1 follower lifts the output by about 90 mV and
   lowers every threshold by about 3 %. At ff_hot and 20 pA it brought ON and OFF from
   0.264 and 0.276 to 0.246 and 0.259.

Narrower feedback fingers
   Narrower fingers cut the Miller capacitance that sets the lag at 20 pA and the
   junction area on the photodiode node, but the phase margin and the 200 nA
   thresholds fall with them. With the lvt follower (ff_hot, 20 pA and 200 nA, ON /
   OFF): 8 x 5/0.5 gave 0.238 / 0.247 and 0.171 / 0.164 with 48.3 degrees at worst,
   8 x 4/0.5 gave 0.232 / 0.242 and 0.169 / 0.163 with 46.5 degrees, 8 x 4/0.4 gave
   0.230 / 0.241 with 45.5 degrees, and 8 x 3.5/0.5 gave 0.229 / 0.240 with 45.5
   degrees. Eight 2.5/0.25 fingers did not fit the via pitch. The layout script now
   places the diffusion bars from the finger width. Once the thresholds were centred
   (see below), 8 x 4/0.5 was kept, with a phase margin of 46.3 degrees at ss_cold.

Photodiode pull-down length
   The 0.42/4 sleep pull-down leaked 0.64 pA from the photodiode node at ff_hot, mostly
   through its channel. At 0.42/8 both thresholds at ff_hot and 20 pA fell by 0.0016.
   It is kept, and the photoreceptor row is 4 um longer.

OFF threshold at the dim end
   With the comparator and change amplifier changes below and the ON branch re-centred
   (eight ON branches into three diodes), ON lay between 0.170 and 0.237 at every
   corner and background, and OFF between 0.165 and 0.211 except at ff_hot and 20 pA,
   where it was 0.246. There the dark current (a factor 1.14), the pixel's own leakage
   (about 1.10) and the photoreceptor's 30 us lag on the 0.5 per ms ramp (about 0.015)
   add up, and the next note gives the rest.

Refractory ramp on the photoreceptor bias
   At ff_hot and 20 pA the OFF threshold lay about 0.009 above ON, the reverse of the
   order at 200 nA. Saving the photoreceptor nodes in a copy of the threshold bench
   showed that the slow rstb ramp after each reset coupled into vpr (0.37 fF in the
   extraction, about 25 pA for the 30 us of the ramp), which raised vpr by 0.15 mV. At
   20 pA the photoreceptor could not follow, its output dipped 0.35 mV and recovered
   over about 100 us, and the change amplifier stored the dip as it opened (about 0.008
   in ln I on each threshold). Most of the coupling lay where the change amplifier's
   rstb pin ran between its vpr and sleep pins. The pin now enters on the rstb track
   itself, beside sleep only, and the coupling is 0.078 fF. OFF at ff_hot and 20 pA
   fell from 0.247 to 0.233, and ON rose from 0.238 to 0.250.

Thresholds centred over the light range
   With the coupling removed, ON spanned 0.175 to 0.250 and OFF 0.160 to 0.233 at
   ff_hot. Both spreads are near the 1.5 that 0.24 over 0.16 allows, so each row needs
   its own centre. A little more amplifier current lowers ON and raises OFF together,
   because it moves both density ratios, and a little more ON current raises ON alone.
   Five ON branches into two diodes (25 nA a unit) lowered ON by 4 %. A stack of eight
   unit pfets added to the amplifier branch overshot (OFF 0.2401 at ff_hot and 20 pA),
   one 0.42/16 pfet more so, and a stack of three 0.42/16 pfets gave ON 0.165 to 0.237
   and OFF 0.163 to 0.237 over every corner and background. With the 8 x 4/0.5
   feedback fingers, the 0.42/8 pull-down and the 0.74 um reset switch, a stack of two
   0.42/16 pfets on the ON branch gives ON 0.163 to 0.231 and OFF 0.165 to 0.235.

Static thresholds
-----------------

These notes come from the extracted pixels and bias generator, with the threshold
bench at 20 pA, 2 nA and 200 nA and no mismatch (``signoff sim signoff/lervia.toml
threshold --samples 0``) unless they say otherwise.

Decision delay counted as threshold
   The threshold bench ramped the light at 0.5 per ms from a 100 us hold, so the
   comparator's decision delay (11.7 us for OFF at ff_hot, about 0.006 in ln I)
   counted as threshold, and no pixel started from its own acknowledge. It now
   bisects the smallest step that gives the request within 500 us, with four pixels
   on the bias generator, two from the wake-up release and two after a request of the
   other polarity. At ff_hot and 200 nA ON was then 0.153 and OFF 0.152, and every
   threshold lay 5 to 10 % lower than on the ramp.

Spread over the light range at ff_hot
   The trip distance from the reset level is about 98 mV for OFF at ff_hot, and a
   slow probe of the chain gives 582 mV per e-fold at the change amplifier output at
   2 nA and 625 mV at 200 nA, so the threshold falls by 7 % toward 200 nA. At 20 pA
   the feedback node moves only 0.81 times as far per e-fold as at 2 nA, because
   2.8 pA of dark current and about 2 pA of the pixel's own leakage (1.0 pA from the
   feedback transistor's junctions on the photodiode node and 0.37 pA from the
   pull-down, by removing each in a schematic probe) add to the photocurrent. A step
   down loses more to that offset than a step up, so OFF at 20 pA lies about 7 %
   above ON there. OFF spans a ratio of 1.46 to 1.48 over the light range at ff_hot,
   against 1.5 for the window, so a change of the trip point alone leaves about 1 %
   of margin at each end. Three attempts were made:

   1. ON input pfet 1.7/2 and OFF input pfet 3.45/2 in place of 2/2 and 3/2 raised
      ON at ff_hot and 200 nA only to 0.160 and OFF to 0.154, a third of what the
      current densities predict, because the kit's width bins change the current
      per um. Not kept.
   2. A sixth ON branch in the bias generator (ON sinks 20 % stronger) and a sixth
      OFF diode (OFF sinks a sixth weaker, the refractory copy kept by nine OFF units
      into nine pfet diodes) gave ON 0.172 to 0.232 and OFF 0.167 to 0.244 over every
      corner and background. OFF at ff_hot and 20 pA misses by 0.004, against 0.008
      before at 200 nA. Kept.
   3. The second attempt without the amplifier trim gave ON 0.174 to 0.238 and OFF
      0.163 to 0.242. Not kept.

   The OFF row stays open. After an ON request acknowledged in 1 us the change
   amplifier output resets 2.8 mV toward the OFF trip point from where the wake-up
   release leaves it (ff_hot, 200 nA, a probe of the same tile; 2.2 mV at tt and
   2 nA), so OFF after an acknowledge lies about 0.005 below OFF after the release.
   A reset that settles within the refractory period would remove that, and a
   smaller leakage on the photodiode node would lower the 20 pA end. Either would
   give the OFF window its margin.

Thresholds after a fast acknowledge
-----------------------------------

These notes come from the extracted pixels and bias generator at ff_hot and 20 pA.
The figures from ``spacing`` and ``threshold`` are ``signoff sim`` runs; the others
come from copies of those runs' decks, edited and run with ngspice alone, as each
note says.

Request spacing after a fast acknowledge
   The static threshold bench acknowledged at 20 pA only after 100 us and after a
   request of the other polarity, and read ON 0.232 and OFF 0.244 at ff_hot. The
   spacing bench acknowledges each request from a kit buffer about 0.7 us after it,
   and gives ON 0.252 and OFF 0.220 there, taken to zero rate from ramps at 0.25 and
   0.5 per ms. In a deck copy that saved the pixel's nodes, the change amplifier
   output rose about 4 mV toward OFF in the 20 us after the reset switch opened, and
   each other pixel's reset kicked vpr by about 1 mV and the output by a few mV.

Time step on slow ramps
   With ``tran 1u`` alone ngspice took steps of 40 to 80 us on the ramps. In copies
   of the same deck, a step limit of 5 us gave an ON spacing at the slow rate of
   0.269 against 0.252 at 1 us, and 0.25, 0.5, 1 and 2 us gave 0.247 to 0.258. The
   same deck gave a zero-rate ON of 0.247 run by ngspice alone and 0.252 in
   ``signoff sim``. The bench holds the step to 1 us, the spread of about 0.005
   doubles once taken to zero rate, and the figures here are ``signoff sim`` runs,
   which gave the same figures each time they were repeated.

Light-dependent share of the photodiode node
   A DC sweep of a deck copy (ff_hot) gives the photoreceptor output 24.6 mV per
   e-fold at 20 pA and 31.6 mV at 2 nA. An ideal 2 pA source into the photodiode node
   raised the 20 pA figure to 26.7 mV and a 2 pA sink lowered it to 22.8 mV, as a
   share of about 5 pA beside the photocurrent predicts. At the operating point the
   photodiode's dark current is 2.83 pA and its junction 0.53 pA (bench model), and
   the feedback fingers' source junctions draw 0.135 pA each (1.08 pA). The kit's
   junction current flows mostly along field-oxide edges (the perimeter less the
   gate edge): the half of a 6.5 um drain shared between two gates that each
   finger takes leaks 34 fA at ff_hot, a 4 um outer drain 0.33 pA. Three attempts returned current into the
   node from p+ drains in the vdda well:

   1. The kit's p+ diode (``diode_pd2nw_05v5``) on the node: in the sign-off model
      set it passes no reverse current (operating-point probe at ff, 70 C), and with
      it in a deck copy the tile transient stopped at wake-up (timestep too small at
      8 us). Not drawn.
   2. A pfet of ten 6.5/1 fingers, gates, sources and well on vdda and the five
      shared inner drains on the node: about 0.3 pA (24.9 mV per e-fold in the
      sweep). Static ON 0.236 and OFF 0.237, spacing ON 0.243 and OFF 0.218, and the
      dim start-up (``startup`` at 20 pA) took 178 us against 164 us before. Drawn,
      DRC and LVS clean; not kept.
   3. Four pfets of two 4/1 fingers with their outer drains on the node, about
      2.6 pA at 70 C and a few fA at 27 C (27.4 mV per e-fold). Static ON 0.218 and
      OFF 0.214, spacing ON 0.231 and OFF 0.200: the thresholds were mended. The dim
      start-up at ff_hot took 191 us against its 180 us row, with the vdda wiring
      beside the drains and again with it moved below the devices (the extracted
      wiring on the node rose from 25 to 37 fF, beside the drains' junctions). Six and four of the eight drains (deck copies of the first wiring) took
      187 and 182 us with spacing ON 0.240 and 0.233. Drawn, DRC and LVS clean; not
      kept. Its first drawing failed LVS with pd shorted to vss: the metal3 riser from
      the drains came down at x = 11.2 um, on the output capacitor's bottom-plate
      strip (metal3 to 11.43 um), which Magic's DRC merges without a complaint. The
      riser was moved to 12.1 um, 0.4 um clear of it, as the wide-metal3 spacing
      asks.

   The dim start-up ends on a tail of about 34 us at ff_hot and 20 pA, set by the
   node's capacitance over the net current through the feedback transistor. A
   return that lowers the share at 20 pA lowers that current in the same proportion
   and adds capacitance, so it cannot pass both rows alone: a fix needs a smaller
   capacitance on the photodiode node (its wiring is 25 fF, 8.4 fF of it to vdda) or
   a faster start-up beside it. The ON spacing row stays open at 0.252.

Comparator OFF delay
--------------------

OFF drain wire load
   The OFF drain ran on a track in each of channels A and B plus a feed, about 27 um,
   and carried 6.8 fF of wiring, more than its devices. In copies of the extracted
   netlist (tt, 2 nA, model bench ramps) removing three quarters of that wiring cut the
   OFF delay from 29.5 to 18.5 us. A preamplifier pfet of 1/0.5 or 4/0.5 did not help,
   because a pfet needs about 0.6 V of Vsg at 1.5 nA whatever its width, so the drain
   must always fall about 0.6 V from vdda.

OFF cascode
   A 0.42/0.5 pfet cascode on vpb (XMKOFF) now sits between the OFF input pfet and its
   drain, so the wide pfet's drain and overlap leave the swinging node. The doff track
   is 2.6 um long (2.51 fF). With the old bias currents the model bench gave an OFF
   delay of 18.7 us at tt, 24.3 us at ss_cold and 17.4 us at ff_hot. With the OFF sink
   at twice its old current (see the change amplifier notes) it is 12.5, 13.9 and
   12.1 us, under the 20 us aimed for at every corner.

Change amplifier reset
----------------------

These notes come from the extracted pixel (``signoff sim signoff/lervia.toml settle``,
``late_ack`` and ``model``) unless they say otherwise.

Reset that did not settle after a short acknowledge
   With the receiver's 1 us acknowledge, the output landed 14.5 mV (tt), 20.8 mV
   (ff_hot) and 15.8 mV (ss_cold) past its settled reset level after an ON request,
   and 11.9 to 17.7 mV the other way after an OFF request (``settle``, first run).
   The diode-connected amplifier restored the floating node with a time constant of
   about 8 us at 10 nA, and the switch opened 12 to 14 us after the acknowledge fell,
   with the node still about 0.6 mV short. Twice the amplifier current on the old
   pixel left 0.005 and -0.011 at tt, twice the follower current alone hardly helped,
   and three times the amplifier current with twice the follower current left at most
   0.008 at every corner. The amplifier now runs 30 nA on three 2/2 input units (twice
   the old current density), and the ON and OFF sinks run twice their old currents so
   that the mirror ratios and the thresholds are kept. The refractory branch was then
   cut from thirteen to ten OFF units, which moves the period from 11.7 to 14.0 us to
   14.0 to 18.2 us and gives the node more time.

Residual shift after a request
   With the faster reset the output still landed above its settled reset level at
   ss_cold: 0.0080 to 0.0168 in ln I (settle, first whole run after these changes),
   against 0.0044 to 0.0078 at tt and -0.0005 to 0.0062 at ff_hot. About 0.007 of it
   was the switch injection that the cancelling nfet leaves at ss_cold (below), which
   the output reaches after the first long hold too. Four further attempts were made
   at ss_cold:

   1. An amplifier current of 50 nA in place of 30 nA gave 0.0094 to 0.0125.
   2. Twice the follower current (20 nA) gave 0.0099 to 0.0124, and is kept, because
      it also shortens the 20 pA start-up at ff_hot from 178 to 164 us. Three times
      gave 0.0107 to 0.0111.
   3. A switch driver pfet of twice the width, so that the switch opens earlier in
      the fall of rstbb, moved the injection by less than 0.001 at every corner.
   4. An lvt switch (0.42/0.35), which conducts properly at ss_cold, injected -0.025
      (tt), -0.059 (ff_hot) and -0.007 (ss_cold) alone. With the cancelling nfet at
      0.42/0.15 it left 0.000, -0.018 and +0.010, and at 0.42/0.36 +0.016, +0.013 and
      +0.015. A linear fit of the two devices' charges gives no pair of sizes that
      keeps every corner within 0.016, against 0.007 for the present pair, so it was
      not kept.

   In the final whole run the row gives 0.0067 to 0.0068 at tt, -0.0024 to -0.0006 at
   ff_hot and 0.0103 to 0.0121 at ss_cold, where the injection alone is 0.00997, and
   it stays open at ss_cold. The switch charge is nearly
   gone at ss_cold, where fg sits near 0.70 V, while the cancelling nfet still forms a
   channel, so a cancelling device whose charge falls as steeply with the node's level
   would be needed.

Injection cancelled without a dummy on the floating node
   The reset dummy had both ends on fg, and Magic extracted it with the node's whole
   diffusion again. Without it, a minimum switch shifted the output by -0.008 (tt),
   -0.021 (ff_hot) and -0.003 (ss_cold) on the schematic. A pfet with its gate on fg
   and its channel on rstbb gave a charge that barely follows the node's level, and
   the extracted pixel showed -0.008, -0.023 and +0.002. An nfet in the same place
   (its gate on fg, its channel on rstbb, in a gap of the pfet well) follows the
   node's level as the switch does and over-cancelled by about 0.008 at every corner
   with the minimum switch. At 0.64 um ``late_ack`` gave +0.003 (tt), -0.006 (ff_hot)
   and +0.007 (ss_cold). Once the rstb pin left the vpr line (see the thresholds
   notes) the same switch gave +0.0075, +0.001 and +0.0107, because the kick on vpr
   had been pulling the output down after each reset. The switch is now 0.74 um wide
   and gives +0.0062, -0.0029 and +0.00997 at worst (whole run), the last 0.00003
   inside the row's limit. A wider switch moves ff_hot about five times faster than
   ss_cold and would push the OFF threshold at ff_hot and 20 pA past 0.24.

Floating-node leakage
   With the dummy gone and the switch at 0.64 um, the only p+ diffusion on fg is the
   switch's drain, and the extracted drain area is its drawn 0.19 um2. The model bench
   then found a drift of -2.31 V/s at ff_hot (about 80 fA into fg) and -0.038 V/s at
   tt, so background activity fell from 145 Hz to 21.7 Hz at ff_hot and 0.37 Hz at tt.
   An n+ diode of 0.36 x 0.36 um on fg overshot to +1.61 V/s (16.3 Hz, toward OFF).
   The kit's n+ leakage at 70 C is mostly its perimeter, about 84 fA per um, so the
   smallest contacted diode (0.29 x 0.29 um) still draws about 108 fA against the
   80 fA of the switch, and leaves +0.78 V/s (7.9 Hz). It is kept. With the switch at
   0.74 um (see the injection note) the drift is +0.59 V/s. With the trip points of
   the static thresholds the rate is 5.6 Hz at ff_hot, 0.0085 Hz at tt and 0.056 Hz
   at ss_cold (whole run), and the stretch row stays open with those figures.

Power-down leakage
------------------

Per-block supply current
   The supply bench now feeds the bias generator and each pixel from its own vdda
   source. At ff_hot, on the extracted pixel, the first run gave 10.2 nA for the bias
   generator and 134.6 nA for each pixel, 548.7 nA in all.

Long devices in the handshake
   At ff_hot a 0.15 um pfet that is off leaks about 2 nA at 0.42 um width, 21 nA at
   0.84 um and 47 nA at 1.68 um, and the request drivers and the clear gate were such
   devices. Every handshake device that is off in power-down between a rail and a held
   node is now 0.6 um long. At 0.5 um the centred gate contact left only 0.135 um of
   met1 beside the source and drain stubs. The planner mirrors XMC6, XFP4 and XFN5 so
   that the new gate columns still allow a track order in both channels. The
   handshake draws about 17 pA a pixel in power-down at ff_hot.

Series switch on bias_en
   The pfet switch in the reference path, gated by sleep, passed the whole 10 nA
   reference in power-down at ff_hot, and only 7.2 nA when active at ss_cold, because
   its source is held at vpr about 0.95 V below its well. The switch is now a 1/1 um
   nfet gated by bias_en, whose source falls until it carries the reference. It
   carries 10.2 nA at ss_cold and leaks 24 pA at ff_hot in power-down. With the whole
   reference at ss_cold the refractory period there fell from 18.2 to 13.0 us. The
   sleep inverter is 0.5 um long.

Supply cuts in the comparators and the change amplifier
   After the handshake changes each pixel still drew 12.0 nA at ff_hot, from the
   comparator supply cuts XMCON and XMCOFF (3.6 nA each), the change amplifier's
   supply cut XMCA (2.9 nA) and its switch driver pfet XMD3 (2.0 nA). XMCON, XMCOFF and
   the OFF output nfet are now 0.5 um long, and XMCA and XMD3 are hvt pfets, which
   keep their drawn footprint. In the whole run the tile draws 0.681 nA in power-down
   at ff_hot (0.028 nA the bias generator, 0.163 nA each pixel), under the 5 nA
   stretch row.

Longer switch-driver nfet not drawn
   To open the reset switch earlier in the fall of rstbb, the driver nfet XMD4 was
   drawn at 0.42/0.5. Its wider tap ring came 0.25 um from the pull-down's ring
   (difftap.3), its gate contact landed on the vss rail and LVS found rstbb shorted to
   vss. It was not pursued, because the wider pfet of the same inverter (see
   "Residual shift after a request") showed that the trip point hardly moves the
   injection.

Planted refractory fault after the branch was doubled
   With the refractory mirror at twelve diodes, the planted fault that removes two of
   them (as it did of the old six) left the period at 10.5 to 12.1 us, inside the row,
   and the fault check failed. A slip that leaves the mirror at its old six diodes
   halves the period (8.4 to 9.1 us) and is caught, so the fault is now that one. The
   bias generator faults' context lines are written again after each change of that
   file.

Handshake layout
----------------

Gate contacts too near the p diffusion
   The first handshake layout put each gate contact 0.23 um from the diffusion edge,
   which broke licon.9 (0.235 um with the p implant) on every pfet. The contacts now
   sit 0.245 um from the edge, and the first track of each channel moved out to
   0.8 um from the row.

Well notches at the kit's pfets
   The kit's pfet cells draw their own n-well 0.31 um past the diffusion, 0.01 um
   beyond the shared well of the first layout, and left 14 nwell.2a notches. The
   shared well now reaches 0.4 um past the row edges.

Facing stubs of one net
   Where a gate and a drain of one net land on the same track from opposite rows,
   0.33 um apart, their met1 stubs were 0.07 um apart and both DRC decks flagged
   them. Landings of one net closer than 0.6 um are now bridged on met1.

Long rstb wire
   In the first placement the rstb track ran 12.4 um and extracted 5.9 fF of wiring,
   against 2 fF in the schematic. The ready inverter's pfet now sits beside the
   timing capacitor, which brings the track to 6.2 um and 4.6 fF. The extra 2.6 fF
   lengthens the refractory period, so ss_cold must be rechecked with the drawn pixel.

Logic edges on the refractory bias line
   The drawn handshake ran vrefr on a channel track and a feed beside ronb, ack, rdy
   and clear, about 13 fF in all, and every handshake edge kicked the shared line by
   50 to 120 mV (``late_ack``, extracted pixel). A downward kick speeds up every
   starving pfet on the line, so the refractory period followed the logic edges of
   all four pixels. The vrefr gates are now lifted to met3 over the vdda rail, only
   the pin stays in the channel, and the track next to a row keeps clear of that row's
   vrefr gates. The coupling from logic nets to vrefr fell to 2.16 fF, of which
   0.68 fF is the pixel's pin wiring, and the kick to about 20 mV.

Layout planners removed
   The handshake and comparator tables were written by two planners that read the
   cells' netlists, so a netlist change could move the drawing without anyone placing
   it. The planners and their reader are removed. The tables stay as they were last
   written (the extraction and LVS are unchanged), they are now edited by hand, and
   LVS in ``signoff/pixel.toml`` checks the drawing against the schematic.

Comparators layout
------------------

Pin vias at the bottom edge
   The met1 feeds of the five bottom-edge pins first stopped at the lower edge of
   their via1, which broke the 0.03 um met1 overlap in one direction (via.5a) at
   20 places. Each feed now starts 0.03 um below its via.

Feed landing on a foreign track
   The planner reserved track space for a feed only in the lowest and highest
   channel of its net. The xon feed runs from channel A to channel C and also lands
   in channel B, where its via fell on the von track and LVS found xon and von
   shorted. A feed now claims its track span in every channel that it lands in.

Width over the block budget
   The block is 21.84 x 25.49 um against about 16 x 28 um. The 18 nfets alone need
   47.9 um of row length, about 16 um in each of three rows, and the eight met1
   feeds to the right of the rows take another 3.7 um. A fourth channel would
   shorten the rows to about 12 um but needs more feeds and about 3 um more height.

Floating-node leakage
   The model bench found the amplifier output drifting toward the ON trip at
   -15 V/s at ff_hot and -0.17 V/s at tt, so background activity is 145 Hz at ff_hot.
   The p+ diffusions of the reset switch and its dummy leak from the n-well into fg,
   256 fA at ff_hot on their drawn areas, and they are already drawn at their minimum.
   Magic's extraction, as signoff runs it, gives the dummy's source the whole fg
   diffusion (0.61 um2) on top of each terminal's own, 1.7 times the drawn area, so the
   extracted pixel leaks about 526 fA.

Compensating diode
   An n+ diode of 0.62 x 0.62 um on fg, sized to draw the drawn leakage out again at
   ff_hot, brought the extracted pixel to -7.8 V/s at ff_hot (75 Hz) and -0.10 V/s at
   tt, with DRC, LVS, the thresholds and ``late_ack`` unchanged. In a diagnostic deck
   with the dummy's source at its drawn area the drift was +0.0006 V/s at ff_hot. In the
   whole sign-off run, though, the tile's 20 pA pixel at ff_hot gave 3 ON and 3 OFF
   requests a ramp instead of 4. The leakage had been adding about 10 mV toward the ON
   trip over each 1.3 ms between events, and without it the fourth ON request fell
   after the end of the ramp. The diode was removed. That pixel sees a ramp of only 0.92
   in ln I because of the dark current, and needs a lower ON threshold at ff_hot before
   the leakage can be cancelled.

Switch in its own n-well
   A separate n-well on ``out`` for the reset switch and its dummy was tried on the
   extracted pixel and not kept. It removes the reverse bias on the fg diffusions, but
   the ON swing of ``out`` (about 100 mV below fg at the trip) forward-biases them. At
   ff_hot the junctions then pass about 5.7 pA, the model bench found no ON decision
   on its slow ramp, and threshold_on reached 0.291. At tt the junction capacitance
   across C2 lowered the gain from 18.6 to 17.3, and the switch's new body moved
   reset_injection to +0.013 to +0.017 at every corner (``late_ack``). The switch stays
   in the vdda well. A well held within about 10 mV of fg would need a follower of fg,
   which was not tried.

Pixel model
-----------

These notes come from the model bench (``signoff sim signoff/lervia.toml model``) on
the extracted pixel.

Trip points moved by the output's history
   The first measurement ran every ramp in one transient, each starting where the last
   event had left the pixel. An OFF ramp that began while the amplifier output sat
   50 mV on the ON side tripped 74 mV above the reset level, against 97 mV from a
   fresh reset at steady light (tt). Each ramp now starts from its own hold pulse at
   steady light, as in the threshold bench.

Drift taken out of the trip points
   The floating node drifts at -15 V/s at ff_hot. Subtracting that drift from the
   trip points gave 63 mV for ON and 130 mV for OFF, and a model error of 31 %,
   because the comparators see the drifting output. The drift is now removed only
   from the gain fit, and the model adds it to the output as the transistors do.

Change amplifier bandwidth
   With the photoreceptor pole alone, the model's thresholds at 0.5 per ms came out
   0.011 (ON) and 0.019 (OFF) below the transistors' at tt. The amplifier lags its
   ideal output by about 11 us, and the OFF comparator decides about 30 us after its
   trip point. Both are taken from ramps at 0.1 and 1 per ms, and the error fell to
   1.7 %.

Start-up slower than the transistors
   A first-order start from the clamp at the small-signal pole settled the 20 pA
   photoreceptor in about 215 us, so the sequencer bench failed the 0.02 ln settle
   check when hold fell. From the clamp, the feedback transistor starts with a large
   overdrive and the transistors settle in 134 us at tt. The model now speeds up its
   pole by a measured factor until the output first comes within 0.02 ln.

Fan shades in Icarus
   The fan's six shades were first written as an unpacked array parameter, which
   Icarus 13 refuses ("unpacked array parameters are not supported yet"). They are now
   returned by a small function.

Sequencer
---------

Reset test without unknown inputs
   The reset test drove enable and the raw requests only to 0 and 1, and checked two
   clock edges after the reset was released, so an unknown enable never reached the
   outputs. A next state written as ``enable_sync ? SETTLE : OFF`` passed it with no
   unknowns. The test now also drives enable and the raw requests to x and checks the
   outputs for eight edges, and the same change gives 6 unknowns.

Step of 1.32 read as ln I
   The first sequencer bench multiplied the light by exp(1.32) instead of 1.32. It now
   steps by a ratio of 1.32. Its request-in-the-release-wait case uses a separate
   step of exp(2) once the refractory period has ended, so that the request can rise
   before armed.

Asynchronous ports in the flow
   Every port of the sequencer is asynchronous to clk, so each port path is held to
   a 5 ns bound and has no hold check. rst_n is released without a synchroniser, so
   enable must be low when the reset is released. Every register then loads its
   reset value again, and a recovery miss does no harm.
