Design review
=============

The plan of the tile was reviewed before any circuit was designed, by reviewers who
had no part in it and read only the requirements and the plan. They worked concrete
cases by hand and reported the faults that they could show. The plan was then fixed
and no requirement was eased. A second reading of the plan added cases S1 and S2, the
first landed cells were simulated together at tt and ff_hot, which gave R1 to R3, and
the signed-off tile was read and run again, which gave R4 to R14.

Each row names the bench (a ``[[bench]]`` of ``signoff/lervia.toml``) whose run covers
the case. A row whose cover is not built yet says so, and the part is listed in
``signoff/pending``.

The covering run is the ``make check`` run whose figures the README gives, with the
pixel drawn and extracted (capacitance only) at tt, ss_cold and ff_hot. In that run
every case held except the reset settling of R5 at ss_cold, the background
activity of R8 (a stretch row), the OFF threshold of R15 at ff_hot and 20 pA and
the ON spacing of R17 there, which ``signoff/pending`` lists with their figures.
R9 to R12 and R14 are not covered yet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ff_hot the photodiode's dark current adds to the 20 pA background. At
       1.6 to 15 pA a step of 1.32 moves ln I by only 0.17 to 0.25, so a threshold of
       0.24 gives no event and the tile's 20 pA pixel sees 0.92 instead of 1.0.
     - step and tile rows
     - The photodiode bench model carries its own dark current term, 40 fA at 27 C
       doubling every 7 C (2.8 pA at 70 C), and the threshold at ff_hot is held at or
       below 0.22.
     - ``steps`` at 20 pA and ``tile`` at ff_hot
   * - DR2
     - The chain was sized with rON of about 17 and a loop factor (1 + 1/L) of 1,
       while L is near 4. That gives 0.249 at tt, above 0.24.
     - threshold rows
     - rON of about 10 and rOFF of about 1/10, with (1 + 1/L) carried in the spread
       and in the mismatch conversion.
     - ``threshold`` at every corner, and L printed by ``pr_loop``
   * - DR3
     - A photodiode node that starts at vdda leaves the feedback transistor off, and
       200 pA alone takes 400 to 560 us to discharge it.
     - start-up and wake-up rows
     - ``sleep`` pulls the photodiode node and the photoreceptor output to vss in
       power-down.
     - ``startup`` from both rails at every corner
   * - DR4
     - A 30 us release wait against a refractory period of up to 50 us lets a step
       1 us after arming fall inside the reset.
     - wake-up events
     - Refractory period of 10 to 20 us at every corner, a release wait of 1.5 times
       the longest, and the wake-up step 1 us after ``armed``.
     - ``wakeup`` at every corner, ``refractory_us`` printed by ``steps``, and the
       ``late_ack_refractory`` row of 10 to 20 us
   * - DR5
     - A ramp of 1.0 in 1 ms with a 40 us refractory period gives 3 events at a
       threshold of 0.22, and the 200 nA pixel ramped up leaves the range.
     - tile rows
     - Ramps of 0.2 per ms with a settle at each turn, every ramp inside 20 pA to
       200 nA (the 200 nA pixel falls first).
     - ``tile`` at every corner
   * - DR6
     - BSIM4's default gmin of 1e-12 S leaks about 1 pA into the floating node, which
       then drifts across the trip within a few ms. The kit junction model also gives
       70 to 90 fA at 70 C for a minimum diffusion.
     - step rows in simulation, leakage budget
     - gmin of 1e-15 in ``[spice] options``, and background activity recorded from
       the kit's junction leakage.
     - ``steps`` at every corner, and the floating-node drift (``drift_v_per_s``)
       and background activity (``ba_rate_hz``) printed by ``model`` at every corner
   * - DR7
     - The photoreceptor's worst phase margin lies where its two poles meet, which can
       fall between whole decades.
     - stability row
     - ``pr_loop`` sweeps the background in quarter decades, and L is held between 3
       and 5.
     - ``pr_loop`` at every corner
   * - DR8
     - A sequencer at transistor level in the whole-tile transients would take about
       230 CPU minutes.
     - CI time
     - The sequencer runs in Icarus through d_cosim with its clock in the XSPICE
       digital domain.
     - run time printed by ``.ci/run``
   * - DR9
     - The sequencer's flip-flops on a shared supply draw about 0.5 uW and break the
       power-down row.
     - power rows
     - The analog tile has its own supply ``vdda``, on which both supply rows are
       judged.
     - ``supply`` at every corner
   * - S1
     - Unlatched requests: a light reversal before a late acknowledge withdraws the ON
       request and raises an OFF one, which the acknowledge then erases.
     - protocol
     - The handshake latches the first trip, locks out the other polarity and clears
       only on ``ack`` or ``hold``.
     - ``late_ack`` at every corner (rows ``late_ack_events``, ``late_ack_locked``
       and ``late_ack_held``)
   * - S2
     - A fixed settle count arms dim pixels before their photoreceptors have settled,
       because the photodiode node overshoots and falls back at Iph/Cpd only.
     - false events after arming
     - The photodiode node's start-up overshoot is limited so that a 20 pA
       photoreceptor settles within the counted time.
     - ``startup`` and ``wakeup`` at 20 pA (rows ``startup_dim``,
       ``wakeup_dim_quiet`` and ``wakeup_dim_events``)

Review of the first cells
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On a slow upward ramp the ON comparator output sat near mid-rail while the ON
       latch was half set, and the time step decided the polarity of the event.
     - event counts
     - Each comparator drain drives a small preamplifier that trips a few hundred
       millivolts from the drain's rest level, followed by a Schmitt trigger, so
       ``on`` and ``off`` switch in about 5 ns. MOS capacitors on the internal nodes
       keep their charge swings above the simulator's charge tolerance.
     - ``comparator_step`` at every corner (rows ``step_independence`` and
       ``comparator_isolation``) and ``tile`` (no wrong-polarity request)
   * - R2
     - ON tripped after 3.8 mV at the amplifier input and OFF after 9.8 mV, because
       the OFF sink ran at a quarter of its planned current.
     - threshold rows
     - Trip points set about the settled reset level by the mirror ratios and the
       comparator widths (extracted pixel: ON 93 to 96 mV and OFF 88 to 98 mV from
       the reset level over the corners). The OFF delay is under 20 us since the
       review of the signed-off tile (see its R2 row below).
     - ``threshold`` at every corner, and ``model`` at every corner, which prints
       the trip points about the reset level (``trip_on_mv``, ``trip_off_mv``) and the
       comparator delays (``delay_on_us``, ``delay_off_us``: 1.8 to 2.0 us and 11.7
       to 13.8 us)
   * - R3
     - With the biases off the amplifier output floated near 1.6 V and the
       comparator pfets conducted into their drain clamps, 141 nA at ff_hot.
     - power-down row
     - In power-down the change amplifier output is pulled to vss, each comparator
       input pfet is cut at its source, and the comparator drains are clamped low,
       so no pfet conducts into a clamp. The minimum-length logic that leaked at
       ff_hot is now long or hvt (see R7 below).
     - ``supply`` at every corner (``powerdown_na``)

Review of the signed-off tile
-----------------------------

The signed-off tile, the drawn pixel, the model, the sequencer and its flow were read
and run again at other light levels, with a short acknowledge, with the supply split
by block, and on the extraction with one corrected junction area. R4 to R8 and the
comparator delay of R2 are fixed or measured by the rows named below, and R13 by the
removal of the layout planners. R9 to R12 and R14 ask for the redrawn, tileable pixel,
the drawn tile and the sequencer's power, and are not covered yet. R15 came from a
later reading of the threshold bench, R16 from a reading of the datasheet, and R17
from a tile with a fast receiver.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4
     - At 200 nA the ON threshold fell to 0.158 at ff_hot, and at 20 pA the OFF
       threshold rose to 0.271 at ff_hot. The follower output moved 16 % more per
       e-fold at 200 nA than at 2 nA.
     - threshold rows
     - The feedback transistor is eight 4/0.5 fingers, near weak inversion at
       200 nA, the follower is an lvt device clear of its sink's limit, the
       photodiode pull-down is 8 um long, the change amplifier's rstb pin no longer
       runs beside vpr, and both rows are centred by the mirror ratios (see R15).
     - ``threshold`` at 20 pA, 2 nA and 200 nA at every corner (rows
       ``threshold_on`` and ``threshold_off``), and the planted fault
       ``extra_on_diode``
   * - R5
     - After a 1 us acknowledge the amplifier output landed 17 to 23 mV past its
       reset level, because the floating node was still short of balance when the
       switch opened.
     - every threshold after an event
     - The amplifier runs three times its old current on three input units, the ON
       and OFF sinks about twice theirs, the follower twice its, and the refractory
       period is 14 to 18 us. The output still lands 0.010 to 0.012 high at ss_cold,
       nearly all of it switch injection (see ``signoff/pending``).
     - ``settle`` at every corner (row ``reset_settling``)
   * - R6
     - The reset dummy had source and drain on fg, and Magic extracted it with the
       node's whole diffusion again. Corrected, the tile's 20 pA pixel gave 3
       requests a ramp at ff_hot.
     - tile row
     - No device has source and drain on fg. The injection is cancelled by an nfet
       whose gate is fg and whose channel is driven from the opposite phase.
     - ``late_ack`` at every corner (row ``reset_injection``) and ``tile`` at every
       corner (rows ``tile_typical`` and ``tile``)
   * - R7
     - Power-down at ff_hot was 549 nA, 368 nA of it the request-driver pfets.
     - power-down row (stretch)
     - Every device that is off in power-down between a supply and a held node is
       0.5 um long or more, or hvt, and the reference switch is an nfet on
       ``bias_en``. The supply bench prints each block's power-down current: 0.681 nA
       for the tile at ff_hot.
     - ``supply`` at every corner (``powerdown_na``, ``powerdown_biasgen_na``,
       ``powerdown_pixel0_na`` to ``powerdown_pixel3_na``)
   * - R8
     - The floating node's p+ diffusions leaked 256 fA at ff_hot, about 70 Hz of
       background activity.
     - background row (stretch)
     - The switch's drain is the only p+ diffusion on fg, and the smallest contacted
       n+ diode draws the leakage out again, slightly more than cancelling it at
       ff_hot: 5.6 Hz there, 0.0085 Hz at tt (stretch row, listed).
     - ``model`` at every corner (``drift_v_per_s`` and ``ba_rate_hz``)
   * - R2
     - The OFF comparator decided about 30 us after its trip point at tt.
     - OFF threshold at fast ramps
     - A cascode keeps the OFF drain node small and short, and the OFF sink runs
       twice its old current: 12 to 14 us over the corners.
     - ``model`` at every corner (``delay_off_us``)
   * - R9
     - The drawn pixel is 66.7 x 67.4 um without its photodiode.
     - not a tileable pixel
     - Not fixed yet: the redrawn pixel holds the photodiode and the capacitor array
       over the transistors.
     - not covered yet
   * - R10
     - fg couples 4.36 fF to the amplifier output in the extraction, so the gain is
       about 19.2.
     - thresholds about 4 %
     - Not fixed yet: fg is to be routed away from the output.
     - not covered yet
   * - R11
     - Dummies sit only in the array's corners, and the input pfets lie in different
       rows.
     - matching
     - Not fixed yet: a dummy ring and the three input pfets side by side.
     - not covered yet
   * - R12
     - Pins sit inside the outline and four pixels cannot abut.
     - no tile layout
     - Not fixed yet: pins on the edges and lines running through.
     - not covered yet
   * - R13
     - The pixel layout uses planners that read the netlist.
     - against the short layout script
     - The planners and their netlist reader are removed. The handshake and
       comparator scripts keep their device positions and tracks as tables placed
       by hand, and LVS checks the drawing against the schematic.
     - LVS in ``signoff/pixel.toml``, and ``tests/test_layout_sources.py`` (only
       Magic scripts in ``layout/``, none of which reads a netlist)
   * - R14
     - The routed sequencer draws 1.27 uW at typical with its 1 MHz clock.
     - macro power
     - Not fixed yet: the clock is to be gated and its power printed by the flow
       bench.
     - not covered yet
   * - R15
     - Ramps counted decision delay; static steps gave ON 0.153, OFF 0.152 at
       ff_hot, 200 nA.
     - threshold rows
     - Sixth ON branch and OFF diode; OFF stays open at 0.244 (ff_hot, 20 pA).
     - ``threshold`` static steps
   * - R16
     - The datasheet let vddd run below vdda and promised one event for a late
       step at ff_hot.
     - user guidance
     - vddd tied to vdda; the step figures hold soon after a reset.
     - datasheet only, no run
   * - R17
     - A kit-buffer receiver acknowledging in 0.7 us raises ON at ff_hot, 20 pA to
       0.252.
     - threshold rows
     - Not fixed: a leakage return mended it but slowed the dim start-up past 180 us.
     - ``spacing`` ramps, own rows
