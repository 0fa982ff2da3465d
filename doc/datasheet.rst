Lervia datasheet
================

Lervia is a hard SKY130 macro that gives your wake-up microcontroller four
event-driven temporal-contrast pixels. Each pixel watches the logarithm of its
photocurrent and sends you an ON request when the light has risen by a contrast of
about 0.2 in ln I since its last event, or an OFF request when it has fallen by as
much. You acknowledge each request with a 4-phase handshake, and the pixel then resets
its change amplifier and waits out a refractory period of 10 to 20 us. Between events
the macro draws about 0.55 uW from its analog supply at typical, and in power-down its requests
are held low.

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
     - pixels and bias generator, 1.62 to 1.98 V
   * - ``vddd``
     - supply
     - sequencer and its buffers, 1.62 to 1.98 V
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
event, and a ramp of 1.0 in ln I gives four to six.

The threshold follows from the block figures of the chain: the photoreceptor moves by
its slope S per e-fold of photocurrent, the source follower passes a share a of that,
and the change amplifier multiplies it by its gain G. A comparator trips at a distance
V\ :sub:`trip` from the reset level, so the threshold is V\ :sub:`trip` / (G a S). The
photodiode's dark current (40 fA at 27 C, doubling every 7 C) adds to every
background, so at 70 C a step of 1.32 at 20 pA moves ln I by 0.24 rather than 0.28.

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
clone (``signoff run signoff/lervia.toml``, verdict SIGNOFF PASS), unless a table says
otherwise. In that run the pixel is drawn and extracted by Magic (capacitance only),
while the bias generator, the sequencer's buffers and the photodiode are schematic
and the sequencer runs as RTL in Icarus. Because the bias generator is not drawn,
``signoff`` labels these figures "schematic". The corners are tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, high resistance and capacitance) and ff_hot (ff, 1.98 V,
70 C, low resistance and capacitance). Where a bench gives several values at a corner
(several backgrounds or pixels), the table gives their range. Rows marked own are the
project's own, beyond the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ON threshold at 2 nA
     - 0.16 to 0.24 ln
     - 0.209
     - 0.221
     - 0.183
   * - OFF threshold at 2 nA
     - 0.16 to 0.24 ln
     - 0.196
     - 0.206
     - 0.195
   * - ON threshold sigma, 30 samples
     - at most 0.035 ln
     - 0.0139
     - 
     - 
   * - OFF threshold sigma, 30 samples
     - at most 0.035 ln
     - 0.012
     - 
     - 
   * - Step of 1.32, latency (20 pA, 2 nA, 200 nA)
     - at most 3 ms
     - 0.0154 to 0.0546
     - 0.0238 to 0.0702
     - 0.0123 to 0.153
   * - Step of 1.32, requests in 5 ms
     - exactly 1
     - 1
     - 1
     - 1
   * - Photoreceptor linearity, 20 pA to 200 nA
     - at most 5 %
     - 2.1
     - 2.34
     - 2.67
   * - Photoreceptor phase margin, quarter decades
     - at least 45 deg
     - 51.5 to 102
     - 51.8 to 94.6
     - 52.2 to 112
   * - Photoreceptor start-up at 200 pA
     - at most 300 us
     - 70.5
     - 64.9
     - 89.2
   * - Change amplifier phase margin
     - at least 45 deg
     - 92.7
     - 92.3
     - 94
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
     - 0.0213
     - 0.0359
     - 0.0187
   * - Requests after the wake-up step, 200 pA
     - exactly 1
     - 1
     - 1
     - 1
   * - Active power at 200 pA
     - at most 1.7 uW
     - 0.549
     - 
     - 
   * - Power-down current (stretch, missed)
     - at most 5 nA
     - 
     - 
     - 549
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
     - 1.68
     - 1.83
     - 1.52
   * - Background activity, model (stretch, missed)
     - at most 1 Hz
     - 
     - 
     - 145
   * - Photoreceptor start-up at 20 pA (own)
     - at most 180 us
     - 143
     - 119
     - 154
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
     - 14
     - 18.2 to 18.3
     - 10.8
   * - Reset charge injection (own)
     - -0.01 to 0.01 ln
     - 0.00003 to 0.00020
     - 0.00122 to 0.00135
     - -0.00199 to -0.00156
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
     - 14.1
     - 18.4
     - 11.4

The active power and the typical tile row are specified at tt, the two stretch rows at
ff_hot, and the mismatch rows over 30 fixed-seed samples at tt. The drawn pixel alone
(``signoff run signoff/pixel.toml``) passes DRC with no error, LVS, and its ON
threshold row. The drawn pixel is 4495 um2, over the 30 x 30 um budget.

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
stated. It then runs the model and the transistors on the same threshold ramps
(0.3 in ln I at 0.5 per ms each way). The table gives the parameters and figures of
the same whole run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Photoreceptor slope S, per e-fold
     - 33.3 mV
     - 30.7 mV
     - 37.4 mV
   * - Follower share a
     - 0.828
     - 0.834
     - 0.818
   * - Photoreceptor bandwidth at 20 pA, 2 nA and 200 nA
     - 5.2, 238, 370 kHz
     - 5.4, 202, 256 kHz
     - 5.7, 212, 334 kHz
   * - Start-up at 20 pA from power-down, three pixels on the bias generator
     - 134 us
     - 122 us
     - 137 us
   * - Change amplifier gain G
     - 18.6
     - 18.7
     - 18.4
   * - Change amplifier time constant
     - 11.2 us
     - 16.8 us
     - 10.6 us
   * - ON and OFF trip points about the reset level
     - 102, 88 mV
     - 99, 83 mV
     - 105, 89 mV
   * - ON and OFF comparator delays
     - 2.9, 29.5 us
     - 4.0, 39.1 us
     - 3.1, 26.3 us
   * - Refractory period
     - 14.1 us
     - 18.4 us
     - 11.4 us
   * - Floating-node drift at the amplifier output
     - -0.17 V/s
     - -0.06 V/s
     - -15.2 V/s
   * - ON and OFF thresholds, transistors
     - 0.209, 0.196
     - 0.221, 0.206
     - 0.183, 0.195
   * - ON and OFF thresholds, model
     - 0.206, 0.193
     - 0.218, 0.203
     - 0.181, 0.193
   * - Worse error of the two
     - 1.7 %
     - 1.8 %
     - 1.5 %
   * - Background activity (drift over the distance to the trip point)
     - 1.7 Hz
     - 0.6 Hz
     - 145 Hz

The drift is the leakage of the reset switch's p+ diffusions into the floating node,
and it is counted on the extracted areas, which the extraction puts at 1.7 times the
drawn ones. The background activity row (at most 1 Hz at ff_hot) is a stretch row and
is missed.

The model bench also turns a fan of six 60 degree wedges over an 8 x 8 array of model
pixels at 2 nA and 10 revolutions per second, for one revolution at each corner. The
wedges pass 1.0, 0.8, 0.6, 0.4, 0.2 and 0.1 of the light, so each pixel meets five
darkening borders and one lightening border (ln I up by 2.30) each turn. At tt and
ss_cold the array gave 368 ON and 622 OFF requests a revolution and none before the fan
started. At ff_hot it gave 816 ON and 300 OFF, because the drift adds ON requests in
every wedge and holds OFF requests back. Longer fan runs and a threshold sweep over the
whole photocurrent range are recorded in ``doc/records.rst``.

Plots
-----

The plots are made by ``doc/plot_datasheet.py`` from the same whole run (its
``spec/values.csv``, the model bench's printed figures and the threshold bench's
mismatch samples). The layout picture is made by ``doc/plot_layout.py`` from
``build/layout/pixel.gds``.

.. figure:: photoreceptor_dc.png

   Photoreceptor DC output against photocurrent at each corner, extracted pixel
   (model bench).

.. figure:: step_response.png

   Photoreceptor response to a step of 1.32 in light at 20 pA, 200 pA and 2 nA, as a
   share of the settled change, extracted pixel (model bench).

.. figure:: threshold_histogram.png

   ON and OFF thresholds of the 30 mismatch samples at tt, extracted pixel with the
   schematic bias generator (threshold bench).

.. figure:: fan_events.png

   Requests of each polarity counted against the wedge entered, one revolution at each
   corner (pixel model with the parameters of that corner).

.. figure:: pixel_layout.png

   The drawn pixel, without its photodiode.

Schematic and extracted
-----------------------

The shorter benches were also run with every block as its schematic
(``signoff sim signoff/lervia.toml threshold model pr_loop ca_loop linearity late_ack
startup supply --corner tt,ss_cold,ff_hot --schematic --samples 0``). The table sets
each schematic figure beside the extracted figure of the whole run above. "not run"
marks a corner at which the whole run does not judge that row. Background activity at
tt and ss_cold on the extracted pixel is the model bench's printed figure.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row, schematic / extracted
     - tt
     - ss_cold
     - ff_hot
   * - ON threshold at 2 nA
     - 0.204 / 0.209
     - 0.212 / 0.221
     - 0.189 / 0.183
   * - OFF threshold at 2 nA
     - 0.17 / 0.196
     - 0.182 / 0.206
     - 0.157 / 0.195
   * - Photoreceptor linearity (%)
     - 2.1 / 2.1
     - 2.34 / 2.34
     - 2.67 / 2.67
   * - Photoreceptor phase margin, least (deg)
     - 52.4 / 51.5
     - 53.2 / 51.8
     - 52.5 / 52.2
   * - Start-up at 200 pA (us)
     - 59.2 / 70.5
     - 51.9 / 64.9
     - 76.7 / 89.2
   * - Start-up at 20 pA (us)
     - 71.2 / 143
     - 91.3 / 119
     - 85.5 / 154
   * - Change amplifier phase margin (deg)
     - 90.2 / 92.7
     - 90.1 / 92.3
     - 90.6 / 94
   * - Refractory period (us)
     - 6.03 to 6.04 / 14
     - 7.43 to 7.53 / 18.2 to 18.3
     - 4.35 to 4.51 / 10.8
   * - Reset charge injection (ln)
     - 0.00655 to 0.00695 / 0.0000 to 0.0002
     - 0.00291 to 0.00293 / 0.00122 to 0.00135
     - 0.0144 to 0.0145 / -0.00199 to -0.00156
   * - Model thresholds against the transistors (%)
     - 0.782 / 1.68
     - 1.13 / 1.83
     - 0.423 / 1.52
   * - Background activity, model (Hz)
     - 1.23 / 1.69
     - 0.641 / 0.600
     - 75.2 / 145
   * - Active power at 200 pA (uW)
     - 0.541 / 0.549
     - 0.321 / not run
     - 1.56 / not run
   * - Power-down current (nA)
     - 5.11 / not run
     - 0.0518 / not run
     - 549 / 549

Since the pixel was drawn, its schematic carries no wire loads, and it misses three
rows that the drawn pixel meets: the refractory period (4.3 to 7.5 us), because the
starved inverter's timing capacitance includes about 17 fF of drawn wiring on
``rstb``; the reset injection at ff_hot (0.0145); and the OFF threshold at ff_hot
(0.157). Treat the extracted figures as the pixel's. The extraction also counts the
floating node's p+ diffusion at 1.7 times its drawn area, which is why background
activity at ff_hot is 145 Hz extracted against 75 Hz on the schematic.

Open items
----------

The pending list (``signoff/pending``) holds what is not met. The OFF comparator
decides about 30 us after its trip point (26 to 39 us over the corners), against the
20 us aimed for in the design review, so the OFF threshold rises with the ramp rate
(0.19 at 0.5 per ms, about 0.25 at 2 per ms on the model). The power-down current is
549 nA at ff_hot against the 5 nA stretch row, from the minimum-length logic in the
pixels (5.1 nA at tt). Background activity is 145 Hz at ff_hot against the 1 Hz
stretch row. Each of these has its attempts recorded in ``doc/design_notes.rst``.
