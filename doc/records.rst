Long records
============

These records are too long for CI and run on the pixel model with the parameters
committed in ``model/pixel_parameters.svh``. Those parameters were written by the model
bench at tt on the extracted pixel (``make model``), so every figure here comes from the
model, not from the transistors. Every run made is recorded, failures too. The runs below were made with the parameters of
the whole sign-off run that the datasheet gives.

Thresholds over the photocurrent range
--------------------------------------

``make sweep`` runs the model's threshold testbench at each quarter decade from 20 pA
to 200 nA, with ramps of 0.3 in ln I up and then down, at 0.5 and 2 per ms, as in the
``threshold`` bench. Each figure is the change in ln I from the start of the ramp to the
first request.

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - ON, 0.5 per ms
     - OFF, 0.5 per ms
     - ON, 2 per ms
     - OFF, 2 per ms
   * - 20 pA
     - 0.210
     - 0.206
     - 0.264
     - 0.302
   * - 63 pA
     - 0.208
     - 0.198
     - 0.240
     - 0.270
   * - 200 pA
     - 0.206
     - 0.196
     - 0.230
     - 0.260
   * - 630 pA
     - 0.205
     - 0.195
     - 0.228
     - 0.258
   * - 2 nA to 200 nA
     - 0.205
     - 0.194
     - 0.226
     - 0.256

Below about 200 pA the photoreceptor's pole lags the ramp, so the thresholds rise. At
2 per ms the OFF comparator's delay of about 30 us adds about 0.06, and the OFF
threshold at 20 pA (0.302) lies outside the specification's 0.16 to 0.24, which holds
for the 0.5 per ms ramps of the ``threshold`` bench. The step of 1.32 at 20 pA is
judged on the transistors by ``steps`` and ``wakeup``.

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
     - 0 ON, 321 OFF
     - 0 ON, 627 OFF
     - 0 ON, 608 OFF
   * - 3 (0.4)
     - down by 0.41
     - 0 ON, 643 OFF
     - 0 ON, 563 OFF
     - 0 ON, 491 OFF
   * - 4 (0.2)
     - down by 0.69
     - 0 ON, 1176 OFF
     - 0 ON, 973 OFF
     - 0 ON, 967 OFF
   * - 5 (0.1)
     - down by 0.69
     - 20 ON, 938 OFF
     - 20 ON, 939 OFF
     - 20 ON, 939 OFF

No request came before the fan started at any speed. The 0.8 border (contrast 0.8:1)
moves ln I by 0.22. That is close to the OFF threshold of about 0.19 plus the part of
the last rise that fell short of an ON threshold, so it gives almost no events. The 20
ON requests counted against wedge 5 (four a revolution) were not traced to their
pixels.
