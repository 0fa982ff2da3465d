# Lervia

Lervia is a hard SKY130 macro that gives a wake-up microcontroller a 2 x 2 tile of
event-driven temporal-contrast pixels. Each pixel follows the TMPDIFF pixel: a
logarithmic photoreceptor drives a self-clocked switched-capacitor change amplifier
of gain 20 (C1 of 20 unit `cap_mim_m3_1` capacitors against C2 of one), whose output
trips an ON or an OFF comparator when ln I has moved by about 0.2 since the last
reset. The 4-phase acknowledge resets the amplifier through a starved-inverter
refractory stage, so comparator offset is divided by the amplifier gain. A mirror
bias generator, fed from one 10 nA reference, biases the four pixels, and a
SystemVerilog sequencer powers the biases, holds the amplifiers in reset while the
photoreceptors settle, arms the pixels and clamps the requests in power-down.

```
 iref ──► bias generator ── vpr vsf vdiff von voff vrefr, sleep ───────┐
             ▲ bias_en                                                  ▼
 clk ──►  wake sequencer ── hold ──────────────────────────►  pixel[3:0]
 rst_n ─►  (sky130_fd_sc_hd, vddd)                            photodiode ─ pd
 enable ─►      │  ▲ raw req_on/req_off[3:0]                  photoreceptor ─► source follower
 armed ◄────────┘  └─────────────────────────────────────────  C1 = 20 Cu ─► change amp (C2 = Cu, reset)
 req_on/req_off[3:0] ◄── clamped while not armed                ON / OFF comparators ─► handshake
 ack[3:0] ────────────────────────────────────────────────────► refractory reset
```

## Results

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone,
which ends in SIGNOFF PASS for the drawn pixel (`signoff/pixel.toml`) and the drawn bias
generator (`signoff/biasgen.toml`), and SIGNOFF OPEN for the tile (`signoff/lervia.toml`),
with the OFF threshold and the ON request spacing at ff_hot and 20 pA and the
reset-settling row at ss_cold on the pending list. The tile's figures come
from the extracted pixel and bias generator (capacitance only), with the sequencer in RTL
and its request clamps and buffers as kit cells at transistor level. The tile itself is
not drawn yet. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and
ff_hot (ff, 1.98 V, 70 C). The worst value is given with the corner where it occurs,
and `doc/datasheet.rst` gives every row at every corner, the model's parameters and
the plots. A threshold is the smallest step of light that gives its request within
500 us of a settled reset, after the wake-up release and after an acknowledge. The
request-spacing rows take the thresholds from a pixel's own requests on slow ramps,
each acknowledged by a fast receiver (a kit buffer about 0.7 us after the request).

| Row | Limit | Worst | Corner |
| --- | --- | --- | --- |
| ON threshold, 20 pA, 2 nA and 200 nA | 0.16 to 0.24 | 0.232 (range 0.172 to 0.232); at 0.24 at ff_hot and 20 pA, where it fails after a fast receiver's acknowledge (request spacing below) | ff_hot, 20 pA |
| OFF threshold, 20 pA, 2 nA and 200 nA | 0.16 to 0.24 | 0.244, missed (range 0.167 to 0.244) | ff_hot, 20 pA |
| ON threshold sigma, 30 samples | at most 0.035 | 0.0116 | tt |
| OFF threshold sigma, 30 samples | at most 0.035 | 0.0110 | tt |
| Step of 1.32, latency at 20 pA, 2 nA, 200 nA | at most 3 ms | 0.0824 ms | ff_hot |
| Step of 1.32, requests in 5 ms | exactly 1 | 1 | every corner |
| Photoreceptor linearity | at most 5 % | 2.12 % | ff_hot |
| Photoreceptor phase margin, quarter decades | at least 45 deg | 46.3 deg | ss_cold, 20 pA |
| Photoreceptor start-up at 200 pA | at most 300 us | 78.3 us | ss_cold |
| Change amplifier phase margin | at least 45 deg | 92.4 deg | ss_cold |
| Wake-up, enable to armed at 200 pA | at most 300 us | 214 us | every corner |
| Wake-up, requests before the step | 0 | 0 | every corner |
| Wake-up, step latency | at most 1 ms | 0.012 ms | ss_cold, ff_hot |
| Wake-up, requests after the step | exactly 1 | 1 | every corner |
| Active power at 200 pA | at most 1.7 uW | 0.940 uW | tt |
| Power-down current (stretch) | at most 5 nA | 0.681 nA | ff_hot |
| Whole tile, requests per ramp of 1.0 | 4 to 6 | 4 (range 4 to 5) | every corner |
| Model thresholds against the transistors | at most 10 % | 2.12 % | ss_cold |
| Background activity, model (stretch) | at most 1 Hz | 5.58 Hz, missed | ff_hot |
| Sequencer bench failures | 0 | 0 | one run |
| Unknown outputs after reset | 0 | 0 | one run |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 ns | 3.12 ns | one run |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 ns | 0.166 ns | one run |
| Routing and antenna violations | 0 | 0 | one run |
| Start-up at 20 pA (own row) | at most 180 us | 164 us | ff_hot |
| Wake-up at 20 pA, requests before and after the step (own rows) | 0 and 1 | 0 and 1 | every corner |
| Request held through a 200 us acknowledge (own rows) | 1 request, none dropped or swapped | as required | every corner |
| Refractory period (own row) | 10 to 20 us | 14.0 to 18.0 us | ff_hot, tt |
| Refractory period taken into the model (own row) | 10 to 20 us | 14.1 to 18.1 us | ff_hot, tt |
| Reset charge injection (own row) | within 0.01 | 0.00999 (range -0.0033 to 0.0100) | ss_cold |
| Reset settling after a 1 us acknowledge (own row) | within 0.01 | 0.0124, missed (range -0.0023 to 0.0124) | ss_cold |
| Requests at the default and a 10 ns time step (own rows) | equal, none from a dark pixel | equal, none | every corner |
| ON and OFF thresholds at 2 nA, typical (own rows) | 0.16 to 0.24 | 0.202 and 0.189 | tt |
| ON threshold from request spacing, fast receiver (own row) | 0.16 to 0.24 | 0.252, missed (range 0.186 to 0.252) | ff_hot, 20 pA |
| OFF threshold from request spacing, fast receiver (own row) | 0.16 to 0.24 | 0.163 (range 0.163 to 0.220) | ff_hot, 200 nA |
| Requests of the other polarity on the spacing ramps (own row) | 0 | 0 | every corner |

The drawn pixel alone passes DRC and LVS, its ON threshold row and its planted layout
fault. The tile's four planted faults (a bias generator diode, a refractory mirror, an
ON mirror diode and a sequencer counter) are caught. The OFF threshold and the ON
request spacing at ff_hot and 20 pA, the reset-settling row at ss_cold and the
background-activity stretch row stay open, with their attempts in
`doc/design_notes.rst`, and are listed in `signoff/pending`, which `.ci/run` prints,
together with the parts that are not built yet. In power-down at ff_hot the bias
generator draws 0.028 nA and each pixel 0.163 nA. CI took 3005 s on 8 cores, over
the 30 minutes aimed at, because the static threshold bench runs eight transients of
the four-pixel tile for each corner, background and mismatch sample, and the spacing
bench a ramp of up to 4.2 ms for each corner and background.

## Use

Run the whole tile with the sequencer at typical:

    make tile

Draw the pixel into `build/layout/pixel.gds` with Magic:

    make layout

Run the shortest bench of each block at the four crossings of the supply, temperature
and passive ranges, outside CI (results in `doc/crossings.rst`):

    make crossings

Run the threshold and request-spacing benches at every crossing of 1.62 and 1.98 V
with 0 and 70 C for typical, slow and fast transistors, outside CI (results in
`doc/crossings.rst`):

    make threshold-crossings

Characterise the pixel at typical and refresh the model's parameters in
`model/pixel_parameters.svh`, run the sequencer's bench and reset test, turn the fan
over the model array for five revolutions at three speeds, sweep the model's
thresholds over the whole photocurrent range (results in `doc/records.rst`), or place
and route the sequencer:

    make model
    make logic
    make fan
    make sweep
    make flow

Run the measurement tests and the whole sign-off, as CI does:

    make check

Redraw the datasheet plots from a whole run (needs matplotlib):

    python3 doc/plot_datasheet.py build/signoff/lervia

`.ci/run` installs the Python packages, checks the tools, runs `make check`, prints
`signoff/pending` and its own run time.

## Tools

| Tool | Use |
| --- | --- |
| ngspice 45 | every bench, with XSPICE and d_cosim |
| Icarus Verilog | the sequencer in co-simulation, its bench and reset test, the pixel model |
| OpenROAD flow scripts under `FLOW_HOME`, with Yosys and OpenROAD | places and routes the sequencer on `sky130hd` |
| SKY130 PDK under `PDK_ROOT` | device models and `sky130_fd_sc_hd` |
| Python 3 with numpy and pytest | event measurements, the model bench and their tests |
| matplotlib | the datasheet plots (`doc/plot_datasheet.py`), outside CI (`pip install matplotlib`) |
| Magic | draws the pixel from `layout/pixel.tcl` with the kit's device generators |
| Netgen | LVS of the drawn pixel, run by `signoff` |
| KLayout (Python module) | the layout picture in `doc/` |
| `signoff` | the project's sign-off command |

`signoff run` judges every row of `signoff/lervia.limits.toml` at every corner and
ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Files

| Folder | Contents |
| --- | --- |
| `cells/` | one subcircuit a file: photoreceptor, change amplifier, comparators, handshake, pixel, bias generator, tile |
| `benches/` | ngspice decks, the photodiode model, the bench reference, receiver and whole-tile rig |
| `rtl/`, `tb/` | the wake-up sequencer and its reset test |
| `model/` | the real-number pixel model, its parameters at typical, the threshold testbench and the fan over an 8 x 8 array |
| `flow/` | the OpenROAD configuration, constraints and script for the sequencer |
| `measure/`, `tests/` | event measurements and their tests; `tests/logic/` holds the sequencer's bench and `tests/faults/` the planted faults |
| `layout/` | the pixel's Magic scripts, one a block, with device positions and tracks placed by hand |
| `crossings/` | the configurations for `make crossings` and `make threshold-crossings`, outside CI |
| `signoff/` | the configurations of the tile and of the drawn pixel, and the pending list |
| `doc/` | datasheet and its plots with their script, long records, design review, design notes, crossing runs and the layout picture with its script |
