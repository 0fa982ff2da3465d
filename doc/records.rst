Long records
============

These records are too long for CI and run on the pixel model with the parameters
committed in ``model/pixel_parameters.svh``. Those parameters were written by the model
bench at tt on the extracted pixel (``make model``), so every figure here comes from the
model, not from the transistors. Every run made is recorded, failures too. The runs
below were made with the parameters of the whole sign-off run that the datasheet gives.

Thresholds over the photocurrent range
--------------------------------------

``make sweep`` runs the model's threshold testbench at each quarter decade from 20 pA
to 200 nA, with ramps of 0.3 in ln I up and then down, at 0.5 and 2 per ms, as the
model bench runs the transistors beside it. Each figure is the change in ln I from the
start of the ramp to the first request, so it includes the comparator's decision delay.

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - ON, 0.5 per ms
     - OFF, 0.5 per ms
     - ON, 2 per ms
     - OFF, 2 per ms
   * - 20 pA
     - 0.209
     - 0.213
     - 0.248
     - 0.274
   * - 63 pA
     - 0.208
     - 0.206
     - 0.228
     - 0.244
   * - 200 pA
     - 0.206
     - 0.203
     - 0.220
     - 0.234
   * - 630 pA
     - 0.206
     - 0.202
     - 0.216
     - 0.232
   * - 2 nA to 200 nA
     - 0.205
     - 0.202
     - 0.216
     - 0.230 to 0.232

Below about 200 pA the photoreceptor's pole lags the ramp, so the thresholds rise.
The model takes its slope at 2 nA and carries the dark current, which is 40 fA at tt, so
it does not show the fall of the transistors' thresholds toward 200 nA or their rise at
20 pA and 70 C, which the ``threshold`` bench measures at every corner as static steps.
At 2 per ms the OFF comparator's delay of about 14 us adds about 0.03, so these ramp
figures at 20 pA (0.248 and 0.274) lie above the specification's 0.24, which the
transistors' static thresholds meet at tt. The step of 1.32 at 20 pA is judged on the
transistors by ``steps`` and ``wakeup``.

Fan
---

``make fan`` turns a fan of six 60 degree wedges over the 8 x 8 model array at
2 nA for five revolutions at each of three speeds. The wedges pass 1.0, 0.8, 0.6, 0.4,
0.2 and 0.1 of the light, after the fan stimulus of the TMPDIFF chip (P. Lichtsteiner
and T. Delbruck, "64x64 Event-Driven Logarithmic Temporal Derivative Silicon Retina",
section Results), so each pixel meets five darkening borders (ln I falls by 0.22,
0.29, 0.41, 0.69 and 0.69) and one lightening border (ln I rises by 2.30) each
revolution. Each pixel's light is the mean over nine points of its unit square. A
request is counted against the wedge whose leading border is nearest.

.. list-table::
   :header-rows: 1

   * - Wedge entered
     - Border
     - 2 rev/s
     - 10 rev/s
     - 50 rev/s
   * - 0 (1.0)
     - up by 2.30
     - 1820 ON, 0 OFF
     - 1820 ON, 0 OFF
     - 1740 ON, 0 OFF
   * - 1 (0.8)
     - down by 0.22
     - 0 ON, 0 OFF
     - 0 ON, 0 OFF
     - 0 ON, 20 OFF
   * - 2 (0.6)
     - down by 0.29
     - 0 ON, 608 OFF
     - 0 ON, 608 OFF
     - 0 ON, 570 OFF
   * - 3 (0.4)
     - down by 0.41
     - 0 ON, 582 OFF
     - 0 ON, 582 OFF
     - 0 ON, 563 OFF
   * - 4 (0.2)
     - down by 0.69
     - 0 ON, 960 OFF
     - 0 ON, 960 OFF
     - 0 ON, 920 OFF
   * - 5 (0.1)
     - down by 0.69
     - 20 ON, 878 OFF
     - 20 ON, 878 OFF
     - 20 ON, 878 OFF

No request came before the fan started at any speed. With the model's thresholds now
near 0.205, the 0.8 border (ln I down by 0.22) gives no OFF request at 2 and 10 rev/s
and 20 in 320 pixel passes (five revolutions of 64 pixels) at 50 rev/s. The 20 ON
requests counted against wedge 5 (four a revolution) were not traced to their pixels.
