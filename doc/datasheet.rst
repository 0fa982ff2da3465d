Lervia datasheet
================

Lervia is a hard SKY130 macro that gives your wake-up microcontroller four
event-driven temporal-contrast pixels. Each pixel watches the logarithm of its
photocurrent and sends you an ON request when the light has risen by a contrast of
about 0.2 in ln I since its last event, or an OFF request when it has fallen by as
much. You acknowledge each request with a 4-phase handshake, and the pixel then resets
its change amplifier and waits out a refractory period of 14 to 18 us. Between events
the macro draws about 0.94 uW from its analog supply at typical, and in power-down it
draws under 1 nA and its requests are held low.

Each pixel follows the TMPDIFF pixel (P. Lichtsteiner and T. Delbruck, "64x64
Event-Driven Logarithmic Temporal Derivative Silicon Retina", section Pixel Design): a
logarithmic photoreceptor with a source follower, a switched-capacitor change
amplifier of gain 20 (C1 of 20 unit MIM capacitors against C2 of one), ON and OFF
comparators, and a starved-inverter refractory reset. A mirror bias generator, fed from
one 10 nA reference, biases the four pixels. A wake-up sequencer on
``sky130_fd_sc_hd`` powers the biases, holds the change amplifiers in reset while the
photoreceptors settle, arms the pixels and clamps the requests in power-down.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - ``vdda``, ``vss``
     - supply
     - pixels and bias generator, one 1.62 to 1.98 V supply with ``vddd``
   * - ``vddd``
     - supply
     - sequencer and its buffers, tied to ``vdda``
   * - ``iref``
     - input
     - reference current, 10 nA drawn out of the pin by your reference source
   * - ``clk``
     - input
     - 1 MHz from the microcontroller's low-power oscillator
   * - ``rst_n``
     - input
     - asynchronous reset of the sequencer, active low
   * - ``enable``
     - input
     - asynchronous request to power the tile, synchronised inside
   * - ``armed``
     - output
     - high once the pixels report events
   * - ``pd[3:0]``
     - analog
     - photodiode cathodes (20 x 20 um n-well on substrate, not part of the macro)
   * - ``req_on[3:0]``, ``req_off[3:0]``
     - output
     - 4-phase requests, held low while ``armed`` is low
   * - ``ack[3:0]``
     - input
     - 4-phase acknowledges from your receiver

Tie ``vddd`` to ``vdda``. The sequencer's buffers drive ``bias_en`` and ``hold`` from
``vddd`` onto pfet gates whose sources sit on ``vdda``, with no level shifter, so a
``vddd`` below ``vdda`` leaves those pfets partly on. The bias lines then do not sit
at their off rails, and neither power-down nor the wake-up works as described here.

Normal operation
----------------

Once ``armed`` is high, each pixel works on its own. When its change amplifier output
crosses the ON or OFF trip point, the pixel raises ``req_on`` or ``req_off``. You
raise ``ack`` in reply; the reset switch closes, the comparator returns and the request
falls. You then lower ``ack``, and the reset switch reopens after the refractory
period. The first polarity to trip is held until you acknowledge it, so a late
acknowledge (200 us was simulated) gives neither a dropped request nor one of the
other polarity. Because the request rises only once the amplifier has moved by the
contrast threshold since its last reset, a step of 1.32 in light gives exactly one
event, and a ramp of 1.0 in ln I gives four to six. At ff_hot the floating node's
drift moves the trip points during a long still spell, so a step of 1.32 that comes
long after the pixel's last event can give no event. The step figures hold for a step
soon after the last reset. The ``steps`` bench steps 0.78 ms after ``armed`` rises,
and the ``wakeup`` bench 1 us after.

A threshold is the smallest step of light, in ln of the photocurrent alone, that
gives its request within 500 us of a settled reset, whether that reset was the
wake-up release or your own acknowledge of the pixel's previous event. It follows
from the block figures of the chain: the photoreceptor moves by its slope S per
e-fold of photocurrent, the source follower passes a share a of that, and the change
amplifier multiplies it by its gain G. A comparator trips at a distance
V\ :sub:`trip` from the reset level, so the threshold is V\ :sub:`trip` / (G a S).
The photodiode's dark current (40 fA at 27 C, doubling every 7 C) and the pixel's own
leakage on the photodiode node (about 2 pA at ff_hot) add to every background, so at
70 C a step of 1.32 at 20 pA moves ln I by 0.22 to 0.23 rather than 0.28, and the
thresholds at 20 pA lie above those at 2 nA, OFF more than ON. At 200 nA the feedback
transistor nears moderate inversion, the slope S rises by about 7 %, and the
thresholds are a little lower. At tt and ss_cold both thresholds stay inside 0.16 to
0.24 from 20 pA to 200 nA, after the wake-up release and after an acknowledge. At
ff_hot and 20 pA the OFF threshold is 0.244, above 0.24, and the ON threshold lies at
0.24: 0.232 after the wake-up release, but after an acknowledge from a fast receiver
(one that drives ``ack`` from a kit buffer about 0.7 us after the request) the next
ON request needs 0.252, and fails. The ``spacing`` bench measures that case on slow
ramps: ON requests on a ramp through 20 pA lie 0.252 apart at ff_hot, taken to zero
rate, and 0.186 to 0.216 apart at every other corner and background, and OFF
requests 0.163 to 0.220 apart. At 70 C the same case fails with typical transistors
(0.247 at 1.62 V, 0.2406 at 1.98 V) and with slow ones at 1.62 V (0.245); at 0 C every
threshold lies inside at every process and supply (``doc/crossings.rst``, Run 5).

Power-down and wake-up
----------------------

While ``enable`` is low, the bias lines sit at their off rails, ``sleep`` pulls every
photodiode node and photoreceptor output to vss, ``hold`` keeps every reset switch
closed and the requests are clamped low. Apply ``rst_n`` with ``enable`` low.

When you raise ``enable``, the sequencer takes two clock edges to synchronise it, then
raises ``bias_en``. It holds the reset switches closed for 180 clock cycles while the
photoreceptors settle, releases them, waits 30 cycles (1.5 times the longest
refractory period) for the switches to open, and then raises ``armed``. At 1 MHz you
get ``armed`` about 214 us after ``enable``. No request reaches you before then. When
you lower ``enable``, ``armed`` falls first and clamps the requests, then ``hold``
rises and ``bias_en`` falls. A request that is up at that moment is taken down with
``armed``. Lowering ``enable`` during the wake-up returns the tile to power-down.

Results
-------

Every figure in this section comes from one whole sign-off run, ``.ci/run`` on a clean
clone (``signoff run signoff/lervia.toml``, verdict SIGNOFF OPEN with the OFF threshold
and the ON request spacing at ff_hot and 20 pA and the reset-settling row at ss_cold
pending), unless a table says
otherwise. In that run the pixel and the bias generator are drawn and extracted by Magic
(capacitance only), while the request
clamps and buffers (kit cells) and the photodiode are schematic and the sequencer runs
as RTL in Icarus. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high
resistance and capacitance) and ff_hot (ff, 1.98 V, 70 C, low resistance and
capacitance). Where a bench gives several values at a corner (several pixels or
cases), the table gives their range. Each threshold is the one of the two resets,
wake-up release and acknowledge, that leaves less margin inside 0.16 to 0.24. The two
differ by 0.006 at most, OFF after an acknowledge lying lower because the change
amplifier has not quite settled after a 1 us acknowledge (OFF at ff_hot and 200 nA is
0.172 after the release and 0.167 after an acknowledge). The request-spacing rows
(``spacing`` bench) take the same thresholds from the pixel's own requests on ramps
of 0.25 and 0.5 per ms through the background, each acknowledged by a kit buffer about
0.7 us after the request, as the spacing between the request nearest the background
and the next, taken to zero rate; runs of the same deck at other time steps moved
them by about 0.01. Rows marked own are the project's own, beyond the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ON threshold at 20 pA
     - 0.16 to 0.24 ln
     - 0.199
     - 0.211
     - 0.232
   * - ON threshold at 2 nA
     - 0.16 to 0.24 ln
     - 0.202
     - 0.211
     - 0.185
   * - ON threshold at 200 nA
     - 0.16 to 0.24 ln
     - 0.186
     - 0.194
     - 0.172
   * - OFF threshold at 20 pA (missed at ff_hot)
     - 0.16 to 0.24 ln
     - 0.199
     - 0.208
     - 0.244
   * - OFF threshold at 2 nA
     - 0.16 to 0.24 ln
     - 0.189
     - 0.196
     - 0.180
   * - OFF threshold at 200 nA
     - 0.16 to 0.24 ln
     - 0.178
     - 0.182
     - 0.167
   * - ON threshold from request spacing, fast receiver, 20 pA (own, missed at ff_hot)
     - 0.16 to 0.24 ln
     - 0.204
     - 0.186
     - 0.252
   * - ON threshold from request spacing, 2 nA (own)
     - 0.16 to 0.24 ln
     - 0.206
     - 0.216
     - 0.201
   * - ON threshold from request spacing, 200 nA (own)
     - 0.16 to 0.24 ln
     - 0.191
     - 0.198
     - 0.195
   * - OFF threshold from request spacing, fast receiver, 20 pA (own)
     - 0.16 to 0.24 ln
     - 0.189
     - 0.191
     - 0.220
   * - OFF threshold from request spacing, 2 nA (own)
     - 0.16 to 0.24 ln
     - 0.190
     - 0.200
     - 0.175
   * - OFF threshold from request spacing, 200 nA (own)
     - 0.16 to 0.24 ln
     - 0.178
     - 0.185
     - 0.163
   * - Requests of the other polarity on the spacing ramps (own)
     - 0
     - 0
     - 0
     - 0
   * - ON threshold sigma, 30 samples
     - at most 0.035 ln
     - 0.0116
     - 
     - 
   * - OFF threshold sigma, 30 samples
     - at most 0.035 ln
     - 0.0110
     - 
     - 
   * - Step of 1.32, latency (20 pA, 2 nA, 200 nA)
     - at most 3 ms
     - 0.0082 to 0.0638
     - 0.0092 to 0.0564
     - 0.0074 to 0.0824
   * - Step of 1.32, requests in 5 ms
     - exactly 1
     - 1
     - 1
     - 1
   * - Photoreceptor linearity, 20 pA to 200 nA
     - at most 5 %
     - 0.84
     - 0.87
     - 2.12
   * - Photoreceptor phase margin, quarter decades
     - at least 45 deg
     - 48.1 to 105
     - 46.3 to 96.7
     - 51.7 to 117
   * - Photoreceptor start-up at 200 pA
     - at most 300 us
     - 67.2
     - 78.3
     - 64.7
   * - Change amplifier phase margin
     - at least 45 deg
     - 92.9
     - 92.4
     - 93.7
   * - Enable to armed at 200 pA
     - at most 300 us
     - 214
     - 214
     - 214
   * - Requests before the wake-up step, 200 pA
     - at most 0
     - 0
     - 0
     - 0
   * - Wake-up step latency, 200 pA
     - at most 1 ms
     - 0.0116
     - 0.0119
     - 0.0119
   * - Requests after the wake-up step, 200 pA
     - exactly 1
     - 1
     - 1
     - 1
   * - Active power at 200 pA
     - at most 1.7 uW
     - 0.940
     - 
     - 
   * - Power-down current (stretch)
     - at most 5 nA
     - 
     - 
     - 0.681
   * - Whole tile, requests per ramp of 1.0 (typical)
     - 4 to 6
     - 4 to 5
     - 
     - 
   * - Whole tile, requests per ramp of 1.0
     - 4 to 6
     - 4 to 5
     - 4 to 5
     - 4 to 5
   * - Model thresholds against the transistors
     - at most 10 %
     - 2.04
     - 2.12
     - 2.10
   * - Background activity, model (stretch, missed)
     - at most 1 Hz
     - 
     - 
     - 5.58
   * - Photoreceptor start-up at 20 pA (own)
     - at most 180 us
     - 151
     - 125
     - 164
   * - Requests before the wake-up step, 20 pA (own)
     - at most 0
     - 0
     - 0
     - 0
   * - Requests after the wake-up step, 20 pA (own)
     - exactly 1
     - 1
     - 1
     - 1
   * - Requests with a 200 us acknowledge (own)
     - exactly 1
     - 1
     - 1
     - 1
   * - Wrong-polarity requests, 200 us acknowledge (own)
     - at most 0
     - 0
     - 0
     - 0
   * - Requests dropped before the acknowledge (own)
     - at most 0
     - 0
     - 0
     - 0
   * - Refractory period (own)
     - 10 to 20 us
     - 18.0 to 18.1
     - 16.9
     - 14.0
   * - Reset charge injection (own)
     - -0.01 to 0.01 ln
     - 0.0060 to 0.0063
     - 0.0098 to 0.0100
     - -0.0033 to -0.0021
   * - Reset settling after a 1 us acknowledge (own, missed at ss_cold)
     - -0.01 to 0.01 ln
     - 0.0070
     - 0.0105 to 0.0124
     - -0.0023 to -0.0001
   * - Request count change with a 10 ns step cap (own)
     - at most 0
     - 0
     - 0
     - 0
   * - Requests from a dark pixel beside a firing one (own)
     - at most 0
     - 0
     - 0
     - 0
   * - Refractory period taken into the model (own)
     - 10 to 20 us
     - 18.1
     - 17.1
     - 14.1
   * - ON and OFF thresholds at 2 nA, typical (own)
     - 0.16 to 0.24 ln
     - 0.202, 0.189
     - 
     - 

The active power and the typical tile row are specified at tt, the two stretch rows at
ff_hot, and the mismatch rows over 30 fixed-seed samples at tt. The reset injection at
ss_cold lies 0.00001 inside its limit. The drawn pixel alone
(``signoff run signoff/pixel.toml``) passes DRC with no error, LVS, and its ON
threshold row at 2 nA on the schematic bias generator (0.202, 0.211 and 0.186 at tt,
ss_cold and ff_hot). The drawn pixel is 4921 um2 without its photodiode, over the budget.

Power-down current
------------------

The supply bench feeds the bias generator and each pixel from its own vdda source
(same run, dark, ``enable`` low).

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ff_hot
   * - Bias generator
     - 0.0053 nA
     - 0.028 nA
   * - Each pixel
     - 0.021 nA
     - 0.163 nA
   * - Analog tile
     - 0.090 nA
     - 0.681 nA

Under static 200 pA light the bias generator draws 157 nA at tt, over the 70 nA
planned for it, because the change amplifier, ON, follower and refractory branches now
run two to three times their first currents. The whole tile stays at 0.940 uW.

The sequencer's own checks come from the same run. They have no process corner.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - Failures in the self-checking bench around the pixel model
     - 0
     - 0
   * - Unknown outputs after reset, every other input x
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5 % derate, after routing
     - at least 0 ns
     - 3.12 ns
   * - Worst hold slack, same
     - at least 0 ns
     - 0.166 ns
   * - Routing DRC and antenna violations
     - 0
     - 0

Pixel model
-----------

``model/pixel_model.sv`` is a real-number model of one pixel. The model bench takes its
parameters from block simulations of the extracted pixel at each corner, at 2 nA unless
stated. It then runs the model and the transistors on the same ramps (0.3 in ln I at
0.5 per ms each way), whose thresholds include each comparator's decision delay, unlike
the static thresholds above. The table gives the parameters and figures of the same
whole run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Photoreceptor slope S, per e-fold
     - 33.4 mV
     - 30.6 mV
     - 37.5 mV
   * - Follower share a
     - 0.852
     - 0.857
     - 0.843
   * - Photoreceptor bandwidth at 20 pA, 2 nA and 200 nA
     - 6.0, 220, 336 kHz
     - 7.5, 234, 338 kHz
     - 5.5, 190, 300 kHz
   * - Start-up at 20 pA from power-down, three pixels on the bias generator
     - 142 us
     - 122 us
     - 148 us
   * - Change amplifier gain G
     - 18.5
     - 18.6
     - 18.2
   * - Change amplifier time constant
     - 5.1 us
     - 5.4 us
     - 5.1 us
   * - ON and OFF trip points about the reset level
     - 106, 101 mV
     - 103, 97 mV
     - 108, 106 mV
   * - ON and OFF comparator delays
     - 1.1, 13.7 us
     - 0.8, 15.3 us
     - 1.1, 13.2 us
   * - Refractory period
     - 18.1 us
     - 17.1 us
     - 14.1 us
   * - Floating-node drift at the amplifier output
     - -0.0009 V/s
     - -0.0058 V/s
     - +0.59 V/s
   * - ON and OFF thresholds at 2 nA on the ramps, transistors
     - 0.209, 0.202
     - 0.219, 0.211
     - 0.195, 0.194
   * - ON and OFF thresholds at 2 nA on the ramps, model
     - 0.205, 0.202
     - 0.215, 0.211
     - 0.191, 0.194
   * - Worse error of the two
     - 2.0 %
     - 2.1 %
     - 2.1 %
   * - Background activity (drift over the distance to the trip point)
     - 0.0085 Hz
     - 0.056 Hz
     - 5.6 Hz

The drift at ff_hot is toward the OFF trip point. The switch's p+ drain leaks about
80 fA into the floating node there, and the smallest contacted n+ diode on the node
draws about 108 fA out again. At 27 C and 0 C both are a femtoamp or two. The
background activity row (at most 1 Hz at ff_hot) is a stretch row and is missed.

The model bench also turns a fan of six 60 degree wedges over an 8 x 8 array of model
pixels at 2 nA and 10 revolutions per second, for one revolution at each corner. The
wedges pass 1.0, 0.8, 0.6, 0.4, 0.2 and 0.1 of the light, so each pixel meets five
darkening borders and one lightening border (ln I up by 2.30) each turn. The array
gave 368 ON and 596 OFF requests a revolution at tt, 368 and 592 at ss_cold, and 368
and 624 at ff_hot, and none before the fan started. Longer fan runs and a threshold
sweep over the whole photocurrent range are recorded in ``doc/records.rst``.

Plots
-----

The plots are made by ``doc/plot_datasheet.py`` from the same whole run (its
``spec/values.csv``, the model bench's printed figures and the threshold bench's
mismatch samples). The layout picture is made by ``doc/plot_layout.py`` from
``build/layout/pixel.gds``.

.. figure:: threshold_light.png

   Static ON and OFF thresholds at 20 pA, 2 nA and 200 nA at each corner, extracted
   pixels and bias generator (threshold bench). The shaded band is the
   specification's 0.16 to 0.24.

.. figure:: photoreceptor_dc.png

   Photoreceptor DC output against photocurrent at each corner, extracted pixel
   (model bench).

.. figure:: step_response.png

   Photoreceptor response to a step of 1.32 in light at 20 pA, 200 pA and 2 nA, as a
   share of the settled change, extracted pixel (model bench).

.. figure:: threshold_histogram.png

   Static ON and OFF thresholds of the 30 mismatch samples at tt and 2 nA, extracted
   pixels and bias generator (threshold bench).

.. figure:: fan_events.png

   Requests of each polarity counted against the wedge entered, one revolution at each
   corner (pixel model with the parameters of that corner).

.. figure:: pixel_layout.png

   The drawn pixel, without its photodiode (``doc/plot_layout.py`` on
   ``build/layout/pixel.gds``).

Bias generator layout
---------------------

The bias generator is drawn by ``layout/biasgen.tcl`` as a block 29.9 um wide and
80.0 um tall (2392 um2), the height of the tile, to stand at the pixels' left. Its
mirror units lie in common-centroid rows of six slots with a dummy at each end, the
long trims in one column between dummies, and the start-up capacitors above the vpr
rows. Each bias and supply line leaves its right edge twice, at the heights of the
lower and the mirrored upper row of pixels. ``signoff/biasgen.toml`` holds the block
alone to DRC, LVS and the change amplifier sink current that one pixel draws from
``vdiff`` (bench ``bias_lines``, limits 20 to 45 nA): 34.5 nA at tt, 34.1 nA at
ss_cold and 33.5 nA at ff_hot on the extracted block, in the ``signoff run
signoff/biasgen.toml`` of the same ``.ci/run``.

Schematic and extracted
-----------------------

The shorter benches were also run with every block as its schematic
(``signoff sim signoff/lervia.toml threshold model pr_loop ca_loop linearity late_ack
startup supply settle --corner tt,ss_cold,ff_hot --schematic --samples 0``). The table
sets each schematic figure beside the extracted figure of the whole run above. "not
run" marks a corner at which that bench does not run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row, schematic / extracted
     - tt
     - ss_cold
     - ff_hot
   * - ON threshold, 20 pA to 200 nA
     - 0.180 to 0.202 / 0.186 to 0.202
     - 0.181 to 0.211 / 0.194 to 0.211
     - 0.168 to 0.236 / 0.172 to 0.232
   * - OFF threshold, 20 pA to 200 nA
     - 0.161 to 0.182 / 0.178 to 0.199
     - 0.156 to 0.192 / 0.182 to 0.208
     - 0.143 to 0.219 / 0.167 to 0.244
   * - Photoreceptor linearity (%)
     - 0.84 / 0.84
     - 0.87 / 0.87
     - 2.12 / 2.12
   * - Photoreceptor phase margin, least (deg)
     - 48.4 / 48.1
     - 46.8 / 46.3
     - 51.7 / 51.7
   * - Start-up at 200 pA (us)
     - 49.5 / 67.2
     - 56.6 / 78.3
     - 48.3 / 64.7
   * - Start-up at 20 pA (us)
     - 94 / 151
     - 83 / 125
     - 119 / 164
   * - Change amplifier phase margin (deg)
     - 90.1 / 92.9
     - 89.9 / 92.4
     - 90.4 / 93.7
   * - Refractory period (us)
     - 7.9 to 8.0 / 18.0 to 18.1
     - 7.1 / 16.9 to 17.0
     - 6.3 / 14.0
   * - Reset charge injection (ln)
     - 0.0122 to 0.0128 / 0.0060 to 0.0063
     - 0.0135 to 0.0142 / 0.0098 to 0.0100
     - 0.0069 to 0.0116 / -0.0033 to -0.0021
   * - Reset settling after a 1 us acknowledge (ln)
     - 0.0115 to 0.0168 / 0.0070
     - 0.0037 to 0.0371 / 0.0105 to 0.0124
     - 0.0016 to 0.0136 / -0.0023 to -0.0001
   * - Model thresholds against the transistors (%)
     - 0.31 / 2.04
     - 0.21 / 2.12
     - 1.19 / 2.10
   * - Background activity, model (Hz)
     - 0.0090 / 0.0085
     - 0.061 / 0.056
     - 6.76 / 5.58
   * - Active power at 200 pA (uW)
     - 0.934 / 0.940
     - 0.804 / not run
     - 1.20 / 1.21
   * - Power-down current (nA)
     - 0.078 / 0.090
     - 0.021 / not run
     - 0.670 / 0.681

Since the pixel was drawn, its schematic carries no wire loads, and it misses rows that
the drawn pixel meets: the refractory period (6.3 to 8.0 us), because the starved
inverter's timing capacitance includes about 17 fF of drawn wiring on ``rstb``, the
reset injection and settling, which the drawn ramp sets, and the OFF threshold at
200 nA. Treat the extracted figures as the pixel's.

Open items
----------

The pending list (``signoff/pending``) holds what is not met. The OFF threshold at
ff_hot and 20 pA is 0.244, above 0.24. At ff_hot the OFF threshold spans a ratio of
1.46 from 200 nA to 20 pA, against the 1.5 of the window, because dark current and the
pixel's own leakage on the photodiode node weigh on a dim step down. After an
acknowledge from a fast receiver the ON threshold at ff_hot and 20 pA is 0.252 (request
spacing). A return of junction current into the photodiode node brought both below
0.24 but slowed the dim start-up past its 180 us row, so it is not in the pixel. After an ON or
OFF request acknowledged in 1 us, the change amplifier output at ss_cold lands 0.0105
to 0.0124 in ln I above its settled reset level, against the 0.01 of the project's own
reset-settling row. Nearly all of it is the switch injection that the cancelling nfet
leaves at ss_cold, which the output also shows after a long acknowledge (0.00999).
Background activity is 5.6 Hz at ff_hot against the 1 Hz stretch row. Each of these has
its attempts recorded in ``doc/design_notes.rst``. The pixel is not yet drawn to tile,
with its photodiode, and the tile is not drawn.
