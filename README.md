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
which ends in SIGNOFF PASS for both configurations. The pixel is drawn and extracted
(capacitance only); the bias generator and the sequencer's buffers are schematic and
the sequencer is RTL, so `signoff` labels the tile's figures "schematic". The corners
are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C). The
worst value is given with the corner where it occurs. `doc/datasheet.rst` gives every
row at every corner, the model's parameters and the plots.

| Row | Limit | Worst | Corner |
| --- | --- | --- | --- |
| ON threshold | 0.16 to 0.24 | 0.183 (range 0.183 to 0.221) | ff_hot |
| OFF threshold | 0.16 to 0.24 | 0.195 (range 0.195 to 0.206) | ff_hot |
| ON threshold sigma, 30 samples | at most 0.035 | 0.0139 | tt |
| OFF threshold sigma, 30 samples | at most 0.035 | 0.0120 | tt |
| Step of 1.32, latency at 20 pA, 2 nA, 200 nA | at most 3 ms | 0.153 ms | ff_hot, 20 pA |
| Step of 1.32, requests in 5 ms | exactly 1 | 1 | every corner |
| Photoreceptor linearity | at most 5 % | 2.67 % | ff_hot |
| Photoreceptor phase margin, quarter decades | at least 45 deg | 51.5 deg | tt |
| Photoreceptor start-up at 200 pA | at most 300 us | 89.2 us | ff_hot |
| Change amplifier phase margin | at least 45 deg | 92.3 deg | ss_cold |
| Wake-up, enable to armed at 200 pA | at most 300 us | 214 us | every corner |
| Wake-up, requests before the step | 0 | 0 | every corner |
| Wake-up, step latency | at most 1 ms | 0.036 ms | ss_cold |
| Wake-up, requests after the step | exactly 1 | 1 | every corner |
| Active power at 200 pA | at most 1.7 uW | 0.549 uW | tt |
| Power-down current (stretch) | at most 5 nA | 549 nA, missed | ff_hot |
| Whole tile, requests per ramp of 1.0 | 4 to 6 | 4 (range 4 to 5) | every corner |
| Model thresholds against the transistors | at most 10 % | 1.8 % | ss_cold |
| Background activity, model (stretch) | at most 1 Hz | 145 Hz, missed | ff_hot |
| Sequencer bench failures | 0 | 0 | one run |
| Unknown outputs after reset | 0 | 0 | one run |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 ns | 3.12 ns | one run |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 ns | 0.166 ns | one run |
| Routing and antenna violations | 0 | 0 | one run |
| Start-up at 20 pA (own row) | at most 180 us | 154 us | ff_hot |
| Wake-up at 20 pA, requests before and after the step (own rows) | 0 and 1 | 0 and 1 | every corner |
| Request held through a 200 us acknowledge (own rows) | 1 request, none dropped or swapped | as required | every corner |
| Refractory period (own row) | 10 to 20 us | 10.8 to 18.3 us | ff_hot, ss_cold |
| Refractory period taken into the model (own row) | 10 to 20 us | 11.4 to 18.4 us | ff_hot, ss_cold |
| Reset charge injection (own row) | within 0.01 | -0.0020 (range -0.0020 to 0.0014) | ff_hot |
| Requests at the default and a 10 ns time step (own rows) | equal, none from a dark pixel | equal, none | every corner |

The drawn pixel alone (`signoff run signoff/pixel.toml`) passes DRC and LVS and its
ON threshold row. All four planted faults (a bias generator diode, a refractory
mirror, a sequencer counter and a swapped drain in the layout) are caught. The two
stretch rows and the OFF comparator's delay stay open, each with its attempts in
`doc/design_notes.rst`, and are listed with their reasons in `signoff/pending`, which
`.ci/run` prints. CI took 904 s on 8 cores.

## Use

Run the whole tile with the sequencer at typical:

    make tile

Draw the pixel into `build/layout/pixel.gds` with Magic:

    make layout

Run the shortest bench of each block at the four crossings of the supply, temperature
and passive ranges, outside CI (results in `doc/crossings.rst`):

    make crossings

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
| matplotlib | the datasheet plots (`doc/plot_datasheet.py`), outside CI |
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
| `layout/` | the pixel's Magic scripts, one a block, and the planners that wrote two of their tables |
| `crossings/` | the configuration for `make crossings`, outside CI |
| `signoff/` | the configurations of the tile and of the drawn pixel, and the pending list |
| `doc/` | datasheet and its plots with their script, long records, design review, design notes, crossing runs and the layout picture with its script |
