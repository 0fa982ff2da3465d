Crossings
=========

The locked corners pair slow devices with the low supply and cold, and fast devices
with the high supply and heat, with resistance and capacitance moving the same way
as the transistors. ``make crossings`` runs the shortest bench of each block at the
four crossings of those ranges, from ``crossings/crossings.toml``, which includes the
tile's configuration and adds the four corners below. It runs outside CI, and every
run made is recorded here, failures too.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda, vddd
     - Temperature
     - Resistance and capacitance
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_cold_high
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ff_rc_high
     - ff
     - 1.98 V
     - 70 C
     - high
   * - ss_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low

The benches are ``pr_loop`` (photoreceptor), ``ca_loop`` (change amplifier),
``threshold`` (comparators, through the whole pixel), ``late_ack`` (handshake),
``supply`` (bias generator and power) and ``wakeup`` (sequencer and tile, at 200 pA
and 20 pA). Each row of the tile's configuration that these benches print is judged
at every crossing, the ones that the specification states at one corner too.

Run 1: schematic, plain comparators
-----------------------------------

Schematic pixel with its estimated wire loads and the first comparators (long-channel
inverter outputs, before the regenerated outputs of review finding R1).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_high
     - ff_rc_high
     - ss_rc_low
   * - ON threshold (0.16 to 0.24)
     - 0.181
     - 0.206
     - 0.180
     - 0.211
   * - OFF threshold (0.16 to 0.24)
     - 0.175
     - 0.198
     - 0.181
     - 0.191
   * - Photoreceptor phase margin, worst (at least 45 deg)
     - 54.7
     - 55.9
     - 58.8
     - 51.3
   * - Photoreceptor loop gain
     - 12.2 to 16.7
     - 25.9 to 31.4
     - 12.2 to 16.7
     - 25.6 to 31.0
   * - Change amplifier phase margin (at least 45 deg)
     - 90.6
     - 90.0
     - 90.2
     - 90.4
   * - Wake-up, enable to armed (at most 300 us)
     - 213.5
     - 213.5
     - 213.5
     - 213.5
   * - Wake-up latency at 200 pA and 20 pA (at most 1 ms)
     - 0.022, 0.064
     - 0.026, 0.060
     - 0.025, 0.081
     - 0.032, 0.056
   * - Wake-up requests before and after the step (0 and 1)
     - 0 and 1
     - 0 and 1
     - 0 and 1
     - 0 and 1
   * - Refractory period (10 to 20 us)
     - 10.9 to 11.5
     - 17.0
     - 11.7 to 12.8
     - 18.8
   * - Request held through a late acknowledge
     - as required
     - as required
     - as required
     - as required
   * - Reset charge injection (within 0.01)
     - -0.0027
     - -0.0017
     - -0.0045
     - -0.0008
   * - Active power (at most 1.7 uW)
     - 0.81 uW
     - 0.45 uW
     - 1.58 uW
     - 0.24 uW
   * - Power-down current (stretch, at most 5 nA)
     - 328 nA, missed
     - 0.30 nA
     - 631 nA, missed
     - 0.05 nA

Every binding row held at every crossing. The stretch power-down row was missed at
both fast and hot crossings, as at ff_hot, from subthreshold leakage. Active power is
the specification's at typical only; at ff_rc_high it comes within 7 % of the limit.

Run 2: extracted pixel
----------------------

The drawn pixel, extracted with capacitance only, and the bias generator of the
schematic, from the commit that closed every transistor row at the locked corners
(comparators with regenerated outputs, bias start-up kicks, bias currents 1.5 times
those of run 1). Command: ``make crossings``, figures from its
``build/crossings/spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_high
     - ff_rc_high
     - ss_rc_low
   * - ON threshold (0.16 to 0.24)
     - 0.187
     - 0.211
     - 0.184
     - 0.223
   * - OFF threshold (0.16 to 0.24)
     - 0.194
     - 0.210
     - 0.190
     - 0.208
   * - Photoreceptor phase margin, worst (at least 45 deg)
     - 52.3
     - 52.1
     - 55.7
     - 48.1
   * - Photoreceptor loop gain
     - 12.2 to 16.7
     - 25.9 to 31.4
     - 12.2 to 16.7
     - 25.6 to 31.0
   * - Change amplifier phase margin (at least 45 deg)
     - 97.3
     - 92.2
     - 93.0
     - 93.4
   * - Wake-up, enable to armed (at most 300 us)
     - 213.5
     - 213.5
     - 213.5
     - 213.5
   * - Wake-up latency at 200 pA and 20 pA (at most 1 ms)
     - 0.021, 0.059
     - 0.022, 0.047
     - 0.022, 0.070
     - 0.032, 0.052
   * - Wake-up requests before and after the step (0 and 1)
     - 0 and 1
     - 0 and 1
     - 0 and 1
     - 0 and 1
   * - Refractory period (10 to 20 us)
     - 10.1
     - 15.4
     - 10.8
     - 18.3
   * - Request held through a late acknowledge
     - as required
     - as required
     - as required
     - as required
   * - Reset charge injection (within 0.01)
     - -0.0012
     - -0.0003
     - -0.0012
     - +0.0015
   * - Active power (at most 1.7 uW)
     - 0.86 uW
     - 0.60 uW
     - 1.57 uW
     - 0.32 uW
   * - Power-down current (stretch, at most 5 nA)
     - 285 nA, missed
     - 0.31 nA
     - 548 nA, missed
     - 0.06 nA

Every binding row held at every crossing. The refractory period at ff_hot_low,
10.1 us, is 1 % inside the project's own row, and the photoreceptor's phase margin
at ss_rc_low, 48.1 degrees, is the lowest seen. The stretch power-down row was missed
at both fast and hot crossings, as at ff_hot. Active power at ff_rc_high comes within
8 % of the limit, which the specification states at typical only.

Run 3: thresholds over the light range
--------------------------------------

The drawn pixel, extracted with capacitance only, and the bias generator of the
schematic, from the commit that holds both thresholds at 20 pA, 2 nA and 200 nA at the
locked corners (eight 4/0.5 feedback fingers, lvt follower, change amplifier at 30 nA
with the cancelling nfet, comparator OFF cascode, long devices for power-down). The
threshold bench now runs at the three backgrounds at every crossing. Command:
``make crossings``, figures from its ``build/crossings/spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_high
     - ff_rc_high
     - ss_rc_low
   * - ON threshold, 20 pA, 2 nA, 200 nA (0.16 to 0.24)
     - 0.242, 0.184, 0.171 (missed)
     - 0.201, 0.189, 0.175
     - 0.229, 0.173, 0.161
     - 0.217, 0.205, 0.190
   * - OFF threshold, 20 pA, 2 nA, 200 nA (0.16 to 0.24)
     - 0.227, 0.172, 0.160 (missed)
     - 0.212, 0.196, 0.181
     - 0.231, 0.174, 0.162
     - 0.208, 0.192, 0.177
   * - Photoreceptor phase margin, worst (at least 45 deg)
     - 51.7
     - 46.3
     - 51.6
     - 46.2
   * - Change amplifier phase margin (at least 45 deg)
     - 93.6
     - 92.2
     - 92.4
     - 93.5
   * - Wake-up, enable to armed (at most 300 us)
     - 213.5
     - 213.5
     - 213.5
     - 213.5
   * - Wake-up latency at 200 pA (at most 1 ms)
     - 0.012
     - 0.010
     - 0.012
     - 0.010
   * - Wake-up requests before and after the step, 200 pA and 20 pA (0 and 1)
     - 0 and 1
     - 0 and 1
     - 0 and 1
     - 0 and 1
   * - Refractory period (10 to 20 us)
     - 12.8
     - 19.9
     - 14.0
     - 16.9
   * - Request held through a late acknowledge
     - as required
     - as required
     - as required
     - as required
   * - Reset charge injection (within 0.01)
     - +0.0036
     - +0.0073
     - -0.0023
     - +0.0128 (missed)
   * - Active power (at most 1.7 uW)
     - 0.87 uW
     - 1.06 uW
     - 1.20 uW
     - 0.80 uW
   * - Power-down current (stretch, at most 5 nA)
     - 0.53 nA
     - 0.14 nA
     - 0.68 nA
     - 0.03 nA

Three rows were missed, and each is listed in ``signoff/pending``. At ff_hot_low, the
fast devices at the low supply, the ON threshold at 20 pA is 0.242 and the OFF
threshold at 200 nA is 0.160 (0.1597), so the spread over the light range there is
about 1.52, just over the 1.5 that the window allows. At ss_rc_low the reset charge
injection is +0.0128, because the switch's channel charge nearly vanishes at the low
supply and the cancelling nfet's does not. The refractory period at ss_cold_high,
19.9 us, is 0.5 % inside the project's own row. The power-down stretch row now holds
at every crossing.

Run 4: static thresholds
------------------------

The threshold bench alone, after it was changed to bisect the smallest step that gives
each request from a settled reset, on the commit with the sixth ON branch and the sixth
OFF diode (four extracted pixels on the extracted bias generator). Command:
``signoff sim crossings/crossings.toml threshold --corner
ff_hot_low,ss_cold_high,ff_rc_high,ss_rc_low --samples 0``. The other benches were not
run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_high
     - ff_rc_high
     - ss_rc_low
   * - ON threshold, 20 pA, 2 nA, 200 nA (0.16 to 0.24)
     - 0.244, 0.193, 0.180 (missed)
     - 0.193, 0.201, 0.184
     - 0.232, 0.182, 0.170
     - 0.218, 0.218, 0.197
   * - OFF threshold, 20 pA, 2 nA, 200 nA (0.16 to 0.24)
     - 0.232, 0.173, 0.160 (missed)
     - 0.214, 0.204, 0.189
     - 0.238, 0.175, 0.163
     - 0.210, 0.202, 0.185

At ff_hot_low the ON threshold at 20 pA is 0.244 and the OFF threshold at 200 nA is
0.1598, the second after an acknowledge (0.166 after the wake-up release). Both stay
listed in ``signoff/pending``. At ff_rc_high the OFF threshold at 20 pA, 0.238, lies
within 1 % of its limit.

Run 5: thresholds at every supply, temperature and process crossing
-------------------------------------------------------------------

The static threshold bench and the request-spacing bench (each request acknowledged by
a kit buffer about 0.7 us after it, ramps at 0.25 and 0.5 per ms taken to zero rate),
on the commit that added the spacing bench (four extracted pixels on the extracted
bias generator, the circuit of Run 4). Command: ``make threshold-crossings``, which
then ran ``signoff sim crossings/thresholds.toml threshold spacing --samples 0`` over
the ten crossings of ``crossings/thresholds.toml`` and the three locked corners (the
target now names the ten crossings alone). Resistance and capacitance follow the
transistors; the locked corners gave the same figures as the whole run. Each cell
gives 20 pA, 2 nA and 200 nA. The other benches were not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Static ON (0.16 to 0.24)
     - Static OFF (0.16 to 0.24)
     - ON from request spacing (0.16 to 0.24)
     - OFF from request spacing (0.16 to 0.24)
   * - tt
     - tt, 1.80 V, 27 C
     - 0.199, 0.202, 0.186
     - 0.199, 0.189, 0.178
     - 0.204, 0.206, 0.191
     - 0.189, 0.190, 0.178
   * - tt_cold_low
     - tt, 1.62 V, 0 C
     - 0.212, 0.213, 0.195
     - 0.208, 0.196, 0.182
     - 0.210, 0.215, 0.201
     - 0.193, 0.198, 0.185
   * - tt_cold_high
     - tt, 1.98 V, 0 C
     - 0.204, 0.203, 0.185
     - 0.214, 0.205, 0.188
     - 0.217, 0.204, 0.196
     - 0.191, 0.203, 0.182
   * - tt_hot_low
     - tt, 1.62 V, 70 C
     - 0.237, 0.192, 0.180
     - 0.231, 0.173, 0.161
     - 0.247, 0.204, 0.185 (missed)
     - 0.221, 0.177, 0.163
   * - tt_hot_high
     - tt, 1.98 V, 70 C
     - 0.229, 0.185, 0.171
     - 0.2394, 0.179, 0.168
     - 0.2406, 0.196, 0.184 (missed)
     - 0.216, 0.178, 0.167
   * - ss_cold
     - ss, 1.62 V, 0 C
     - 0.211, 0.211, 0.194
     - 0.208, 0.196, 0.182
     - 0.186, 0.216, 0.198
     - 0.191, 0.200, 0.185
   * - ss_cold_high
     - ss, 1.98 V, 0 C
     - 0.193, 0.201, 0.184
     - 0.214, 0.204, 0.189
     - 0.213, 0.205, 0.188
     - 0.201, 0.206, 0.189
   * - ss_hot_low
     - ss, 1.62 V, 70 C
     - 0.231, 0.190, 0.178
     - 0.229, 0.171, 0.1598 (missed)
     - 0.245, 0.202, 0.187 (missed)
     - 0.217, 0.176, 0.1595 (missed)
   * - ss_hot_high
     - ss, 1.98 V, 70 C
     - 0.225, 0.183, 0.172
     - 0.236, 0.177, 0.166
     - 0.227, 0.189, 0.179
     - 0.221, 0.176, 0.164
   * - ff_cold_low
     - ff, 1.62 V, 0 C
     - 0.212, 0.216, 0.196
     - 0.208, 0.197, 0.183
     - 0.217, 0.220, 0.200
     - 0.197, 0.198, 0.184
   * - ff_cold_high
     - ff, 1.98 V, 0 C
     - 0.207, 0.204, 0.188
     - 0.215, 0.206, 0.189
     - 0.207, 0.208, 0.200
     - 0.200, 0.197, 0.193
   * - ff_hot_low
     - ff, 1.62 V, 70 C
     - 0.244, 0.193, 0.180 (missed)
     - 0.232, 0.173, 0.1598 (missed)
     - 0.251, 0.207, 0.197 (missed)
     - 0.224, 0.177, 0.156 (missed)
   * - ff_hot
     - ff, 1.98 V, 70 C
     - 0.232, 0.185, 0.172
     - 0.244, 0.180, 0.167 (missed)
     - 0.252, 0.201, 0.195 (missed)
     - 0.220, 0.175, 0.163

The ON threshold at 20 pA fails after a fast receiver's acknowledge at 70 C with every
process at 1.62 V and with typical and fast transistors at 1.98 V: 0.252 at ff_hot,
0.251 at ff_hot_low, 0.247 at tt_hot_low, 0.245 at ss_hot_low and 0.2406 at
tt_hot_high. The static ON threshold fails at ff_hot_low and 20 pA (0.244), the
static OFF threshold at ff_hot and 20 pA (0.244) and at 200 nA at ff_hot_low and
ss_hot_low (0.1598 both), and the OFF request spacing at 200 nA at ff_hot_low (0.156)
and ss_hot_low (0.1595). At 0 C every threshold lies inside at every process and
supply. These stay listed in ``signoff/pending``.
