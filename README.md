# JONRI

JONRI is the first integrator slice of a leapfrog control-bounded ADC on IHP SG13G2. It is built
from sg13_lv devices on a 1.14 to 1.26 V rail for -20 to 85 C, and it delivers the slice's control
bitstream at 200 MHz. An active-RC integrator around a Nauta inverter OTA turns the differential
input into a state voltage. A StrongARM comparator reads the sign of the state about 0.5 ns after
each rising clock edge, its clock delayed by a kit delay cell, a kit flip-flop retimes the decision
on the falling edge, and a 5 kOhm resistor DAC, with 100 fF across each resistor, feeds it back so
that the state stays bounded. The DAC's resistors and capacitors sit in the integrator's network
beside the input resistors, and the DAC cell holds its switches and their drivers. The clock, the
DAC references and vcm come from the bench.

```
            Rin 5k (rsil)        Cf 1.7p (cap_cmim)
 inp,inn ───/\/\───┬─ vgp,vgn ───||───┬─ outp,outn ──┬── 0.5 pF next stage
                   │       ┌─────┐    │              │
                   └───────┤ OTA ├────┘              ├── comparator ── d ── DFF ── q,qb
                   │       └─────┘                   │   (StrongARM,       (falling
                   │  Rdac 5k (rsil)   TGs           │    SR latch)         edge)
                   └───/\/\──── refp/refn ◄── buffers ◄── q,qb ───────────────┘
```

The OTA has no tail devices. Two diode-connected and two cross-coupled load inverters cancel most
of the output conductance, and one fixed width ratio makes the cross pair slightly stronger than the
diode pair, so the net conductance stays positive and small at every corner. A common-mode feedforward
stage removes the input common mode, and a differential-pair CMFB with resistive sensing holds the
output common mode at vcm. Every circuit is hand-written SPICE in circuits/, one block a file, and
its sizing is explained in doc/sizing.rst. The OTA, the comparator and the integrator's network
are drawn in Magic from the kit's generators (layout/), and every sign-off figure of the slice is
taken with the three extracted.

The datasheet, doc/datasheet.rst, describes the slice for a designer who will use it: ports,
operating conditions, every figure at every corner with its source, the curves, the Python model
and the layout.

## Ports

| port | kind | level |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | analog in | common mode vcm, from a 100 Ohm source |
| vcm | analog in | vdd/2, drives gates only |
| refp, refn | analog in | vcm + 100 mV and vcm - 100 mV |
| clk | clock in | 200 MHz, full swing |
| rst_b | digital in | low clears the flip-flop |
| q, qb | digital out | control bitstream, q high for a positive state |
| outp, outn | analog out | integrator state, 0.5 pF of next stage each |

## Results

The OTA, the comparator and the integrator's network are drawn in Magic (layout/) and every row
below is judged with their extractions. The DAC's switches and drivers and the kit cells are
schematic, with the kit's junction areas and estimated wire loads. The figures come from the whole
`signoff run signoff/jonri.toml` at commit 78350d3 (`make test` in a clean clone of main,
2026-12-26), which ended in SIGNOFF PASS, and doc/results.py printed the table from that run's
spec/values.csv. Rows with mismatch samples show the worst sample at each corner. The corners are
tt (1.2 V, 27 C), ss (1.14 V, -20 C, wcs passives), ff (1.26 V, 85 C, bcs passives), sf and fs
(1.2 V, 27 C). ota_ugf_hot is taken with ss devices and wcs passives at 1.14 V and 85 C, where the
OTA is slowest. ota_ugf and ota_ugf_hot are read as v(out)/v(vg) in the closed integrator, which
counts the current that Cf feeds forward, so they read above the unity-gain frequency of the OTA
with the loop broken.

| row | limit | tt | ss | ff | sf | fs | from |
|---|---|---|---|---|---|---|---|
| ota_gain | >= 40 dB | 46.51 | 45.88 | 43.07 | 47.67 | 44.61 | ota, comparator, integrator_rc extracted |
| ota_gain_stretch (stretch) | >= 46 dB | 46.51 | 45.88 | 43.07 | 47.67 | 44.61 | ota, comparator, integrator_rc extracted |
| ota_gnet | >= 0 uS | 18.72 | 16.6 | 30.28 | 16.79 | 22.83 | ota, comparator, integrator_rc extracted |
| ota_gnet_mismatch, worst of 10 samples | >= 0 uS | 17.86 | 15.42 | 29.97 | 16.06 | 21.85 | ota, comparator, integrator_rc extracted |
| ota_ugf | >= 200 MHz | 443.7 | 340.1 | 517.9 | 458.1 | 431.8 | ota, comparator, integrator_rc extracted |
| ota_ugf_hot | >= 200 MHz |  | 265.4 |  |  |  | ota, comparator, integrator_rc extracted |
| ota_cm_skew (stretch) | <= 30 mV |  |  |  | 0.7234 | 6.872 | ota, comparator, integrator_rc extracted |
| ota_noise | <= 15 nV/rtHz | 4.888 | 4.796 | 5.332 | 4.773 | 5.067 | ota, comparator, integrator_rc extracted |
| int_pm | >= 55 deg | 92.34 | 94.09 | 92.49 | 92.02 | 92.7 | ota, comparator, integrator_rc extracted |
| cmfb_pm | >= 45 deg | 67.69 | 63.69 | 69.31 | 67.27 | 69.45 | ota, comparator, integrator_rc extracted |
| startup | <= 1000 ns | 214 | 229.5 | 192.5 | 214.5 | 212 | ota, comparator, integrator_rc extracted |
| hd2, worst of 5 samples | <= -60 dBc | -72.66 | -73.3 | -61.33 | -72.43 | -70.53 | ota, comparator, integrator_rc extracted |
| hd2_swing | >= 190 and <= 210 mV | 199.2 | 199.6 | 198.1 | 199.2 | 199.1 | ota, comparator, integrator_rc extracted |
| state_swing | <= 350 mV | 231.8 | 213.4 | 238.1 | 234.7 | 216.1 | ota, comparator, integrator_rc extracted, rest schematic |
| dc_function | >= -10 and <= 10 mV | -1 |  |  |  |  | ota, comparator, integrator_rc extracted, rest schematic |
| supply_current | <= 1.4 mA | 1.247 |  |  |  |  | ota, comparator, integrator_rc extracted, rest schematic |
| model_agreement | <= 0.3 dB | 0.0011 | 0.0012 | 0.0009 | 0.001 | 0.001 | model against transistors (ota, comparator, integrator_rc extracted, rest schematic) |
| slice_startup_settle | <= 60 ns | 33.78 | 38.52 | 27.83 | 33.81 | 32.57 | ota, comparator, integrator_rc extracted, rest schematic |
| cmfb_unheld | <= 0 flag | 0 | 0 | 0 | 0 | 0 | ota, comparator, integrator_rc extracted |
| hd2_ff_mismatch, worst of 60 samples | <= -60 dBc |  |  | -61.33 |  |  | ota, comparator, integrator_rc extracted |
| model_agreement_band | <= 0.05 dB | 0.0084 | 0.0077 | 0.0086 | 0.0083 | 0.0077 | model against transistors (ota, comparator, integrator_rc extracted, rest schematic) |
| model_state_replay | <= 4 mV | 2.274 | 1.788 | 1.445 | 1.772 | 2.065 | model against transistors (ota, comparator, integrator_rc extracted, rest schematic) |
| model_decisions | <= 0 count | 0 | 0 | 0 | 0 | 0 | model against transistors (ota, comparator, integrator_rc extracted, rest schematic) |

Every binding row is met at every corner. model_agreement and model_agreement_band compare the
Python model with the transistors on the integrator's closed-loop gain, at 20 MHz and from 1 to
100 MHz, with parameters from decks of each block alone at the same corner. model_state_replay
drives the model's DAC with the transistors' own q from the state testbench, starts it from their
y and e at the first edge, and compares the state at each rising edge. model_decisions counts the
decisions that the model would take on that replayed state at its own sampling instant and
comparator offset, where they differ from the transistors' q with the state more than 4 mV from
the offset. cmfb_unheld is the project's own row: the CMFB bench must not have needed its
common-mode hold. slice_startup_settle is the time from the release of rst_b, after a 1 us supply
ramp, until the state stays within +-350 mV. hd2_ff_mismatch is our own row too. It holds HD2 over
60 samples at ff, where the OTA's transfer compresses most, because five samples do not reach the
tail of the spread there. Its worst sample, ff sample 2, has the largest output offset of the 120
in doc/mismatch.rst (11.4 mV), and the same sample is the worst of the hd2 row's five at ff. The
46 dB stretch gain is missed at ss, ff and fs.

Each drawn cell also has a configuration of its own, with zero DRC errors in the kit's deck, an
LVS match against its schematic and its rows on the extracted cell alone, from the whole runs in
the same `make test`, each ended in SIGNOFF PASS. The balance rows are the project's own and are
read from the extraction, so they are the same at every corner.

| row | limit | tt | ss | ff | sf | fs | from |
|---|---|---|---|---|---|---|---|
| ota_alone_gain | >= 40 dB | 46.48 | 45.92 | 43.27 |  |  | extracted |
| ota_output_balance | <= 2 % | 0.1017 | 0.1017 | 0.1017 |  |  | extracted |
| ota_input_balance | <= 2 % | 0.2742 | 0.2742 | 0.2742 |  |  | extracted |
| comparator_alone_slack | >= 0 ns | 1.132 | 0.7695 | 1.288 |  |  | extracted |
| comparator_x_balance | <= 0.05 fF | 0.0396 | 0.0396 | 0.0396 |  |  | extracted |
| comparator_y_balance | <= 0.2 fF | 0.0424 | 0.0424 | 0.0424 |  |  | extracted |
| rc_alone_tau | >= 8.415 and <= 8.585 ns | 8.502 |  |  |  |  | extracted |
| rc_vg_balance | <= 2 % | 0.155 | 0.155 | 0.155 |  |  | extracted |

| OTA | comparator | integrator network |
|---|---|---|
| ![OTA layout](doc/ota_layout.png) | ![comparator layout](doc/comparator_layout.png) | ![integrator network layout](doc/integrator_rc_layout.png) |

The OTA is 52.5 x 100.7 um. The load, sense and helper devices of its two halves and their wiring
are mirror images about the centre line, and the input inverters and the CMFB pair and mirror are
each one interleaved array (A B B A) with a dummy finger at each end. Each input array is also
symmetric top to bottom, with the inp device's straps above its sources, the inn device's below,
and a supply shield along either side. The CMFB tail, its bias device and the bias resistor are
single devices on the centre line, and the averaging resistors are interleaved segments of one
array whose ends are close to, but not exactly, mirrored. Every row's supply reaches the spines on
Metal2 rails with via arrays at each join, sized for its current at ff (doc/sizing.rst, Supply
rails). The comparator (12.9 x 20.75 um) has a cross-quad input pair and is otherwise drawn at x and
-x, crossings included, so xa/xb and ya/yb differ by 0.040 and 0.042 fF of wiring. The network
(45.4 x 227.4 um) is one array of 34 rsil segments, the four resistors interleaved about one
centroid with a dummy segment at each end, under a column of eight Cf units (p n n p n p p n) with a
dummy at each end, drawn as a mirror image. The extracted Rin Cf is 8.502 ns at tt, and vgp and vgn
carry 36.09 and 36.03 fF of wiring. The OTA's outputs carry 52.73 and 52.68 fF and its inputs 65.74
and 65.56 fF, where the first drawing had 11% between the outputs (doc/failures.rst, OTA drawing).
doc/datasheet.rst (Layout) has the rest. The pictures are drawn by doc/layout_png.py (`make
layout-png`). Our own script, jonri/kit_rules.py, also measures two of the kit's rules on each cell
in CI (LU.b and the spaces beside wide metal lines), and finds no violation.

The crossings of the specification's ranges (each process with wcs and bcs passives, at -20 and
85 C, at 1.14 and 1.26 V) are recorded outside CI in doc/crossings.rst, which `make crossings`
writes. Longer mismatch records of the OTA's net conductance and gain (50 samples at each locked
corner) and of HD2 (120 samples at ss and ff) are in doc/mismatch.rst, which `make mismatch` writes,
here from its run at commit 78350d3 with the three cells extracted. The Python model's long records
(state swing over 100,000 clocks at the corners and crossings, with its noise off and on, and HD2
and HD3 against amplitude for the mismatch samples) are in doc/records.rst, which `make records`
writes, each beside the transistor run it is compared with. They predate the redrawn OTA, the drawn
comparator and network and the smaller load inverters, and were not rerun. The datasheet's plots
are drawn by doc/plots.py (`make plots`) from its own signoff sim runs at commit b5358e7, and each
names its run.

## Open items

signoff/pending is empty: every row of the specification is built and met, and the comparator and
the integrator's network are drawn. Every binding row was met at all 40 crossings of the
specification's ranges with the three cells extracted (doc/crossings.rst, `make crossings` at commit
cc920ad, before the load inverters were made smaller; it was not run again), the state at worst
331.5 mV (fs, bcs passives, -20 C, 1.26 V) at zero input phase. The phase record at the six bcs,
-20 C crossings (doc/crossings.rst, `make phases`) is still that of the first drawing, with the OTA
extracted and the comparator and network schematic: the transistors peaked at 340.5 mV at worst (ff,
1.26 V, 135 degrees), the model's worst over 360 phases was 337.9 mV, and at the transistors' worst
phase the model read 2.7 to 14.5 mV below them. With all three cells extracted, the state bench at
that crossing and phase peaked at 334.2 mV (signoff sim of sweeps/phases.toml, commit 10d4286, with
the sparse solver). `make phases` ran again at commit 78350d3 with all three cells extracted and the
present loads, and its table was not written into doc/crossings.rst. In that run the state bench
peaked at 340.4 mV at worst (ff, 1.26 V, over eight phases) and the model's worst over 360 phases
was 339.4 mV. The transistors' worst at each crossing, plus the model's rise from its worst at the
eight phases to its worst over 360, gives at most 344.2 mV (tt, 1.26 V), as doc/failures.rst (HD2
of -57.5 dBc at ff under mismatch) records.

## Tools

The project needs ngspice (45 is used here), Magic, Netgen, KLayout with the klayout module of
$PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy, pytest, matplotlib
and klayout, and `signoff`, the sign-off command installed on these machines. signoff runs every
testbench at the locked corners and mismatch samples and holds each figure to the specification's
limits in signoff/jonri.limits.toml, signoff/ota.limits.toml, signoff/comparator.limits.toml and
signoff/integrator_rc.limits.toml. For each drawn cell it also runs the kit's DRC, extracts the
layout, matches it against the schematic and simulates the extraction. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Use

| command | what it does |
|---|---|
| `make sim` | draws the cells, runs the slice at tt and prints its state peak, DAC delay and bitstream (198 s in a fresh clone at 7de05d1 with an empty HOME, six other simulations running) |
| `make test` | runs everything CI checks: the unit tests, the layout, `make kit-rules`, and the whole `signoff run` of signoff/jonri.toml, signoff/comparator.toml, signoff/integrator_rc.toml and signoff/ota.toml |
| `make kit-rules` | draws the cells, runs `signoff extract` on each and measures the kit's LU.b and wide-line spacing rules on the flattened GDS with jonri/kit_rules.py, which fails on any violation |
| `make layout` | draws every cell of layout/ in batch Magic into build/layout/CELL.gds (`make layout-ota` and so on draw one) |
| `make layout-png` | draws doc/CELL_layout.png of each drawn cell from its GDS with doc/layout_png.py |
| `make sweeps` | device gm/ID sweep, g_net table, transmission-gate R_on sweep and comparator characterisation at the locked corners, outside sign-off |
| `make currents` | the slice's supply current by block at tt and ff (sweeps/currents.sp, the OTA as its schematic), outside sign-off and part of `make sweeps` |
| `make crossings` | runs every block's shortest bench and the comparator characterisation at the 40 crossings of the specification's ranges, outside CI, and writes doc/crossings.rst (49 minutes with `CROSSING_JOBS=6`) |
| `make crossings-table` | writes doc/crossings.rst again from the last crossing run, without simulating |
| `make mismatch` | draws the cells, then runs ota_ac with 50 mismatch samples at each locked corner and hd2 with 120 at ss and ff, outside CI, and writes doc/mismatch.rst (19 minutes with 4 simulations at a time, four others running) |
| `make mismatch-table` | writes doc/mismatch.rst again from the last mismatch run, without simulating |
| `make records` | draws the OTA, then runs the Python model's long records (state over 100,000 clocks at the locked corners and the 40 crossings, noise off and on, state over 10,000 clocks for 8 mismatch samples at tt, ss and ff, HD2 and HD3 against amplitude for 25 mismatch samples at ss and ff, a 400-clock DC record at tt and the state under the ff sample with the largest comparator offset) with the transistor runs they are compared with, outside CI, and writes doc/records.rst |
| `make records-table` | writes doc/records.rst again from the last records run, without simulating |
| `make phases` | draws the OTA, then runs the state bench at eight input phases at the six bcs, -20 C crossings (1.14 and 1.26 V) and the model over 360 phases there, its parameters from the block decks at each crossing, outside CI, and writes its section of doc/crossings.rst |
| `make dac-switching` | runs sweeps/dac_switching.sp, the DAC's reference current at each transition, at the locked corners, outside CI |
| `python3 -m jonri.offsets run` | the comparator offset under fixed-seed mismatch samples at one corner, outside CI, for the table in doc/mismatch.rst |
| `make plots` | draws the OTA, then runs its own benches and draws the datasheet plots in doc/ (5 minutes) |

CI runs .ci/run, which installs its packages and runs `make test`. On 8 cores `make test` took
1699 s of wall time in a clean clone with an empty HOME on 2026-12-26 at commit f4e861e, with a
crossing run of four simulations going on beside it. Most of it is the whole sign-off run of
signoff/jonri.toml (1166 s for its rows, with the 60 hd2 samples of hd2_ff_mismatch, and 432 s for
its three planted faults). The three cell configurations and the kit-rule script take about two
minutes together. The slice's transient testbenches run ngspice's KLU solver, because the default
one took more than half of each run to factor the extracted network's matrix (doc/failures.rst).
The planted faults rerun only the benches of the row they must fail.

| folder | contents |
|---|---|
| circuits/ | ota, comparator, integrator_rc, dac (the leaf blocks), integrator and slice |
| layout/ | the Magic scripts of the drawn OTA, comparator and integrator network, and the GDS fix-up that adds the rppd resistors' EXTBlock |
| benches/ | one ngspice testbench per sign-off bench, the model bench's block decks (benches/model/) and the comparator characterisation deck |
| sweeps/ | sizing sweep decks, run by `python3 -m jonri.corners` at a locked corner, and the crossing configuration |
| jonri/ | the Python model (model.py), its command bench (modelbench.py) with the block-deck fits (blocks.py) and the comparator ramps (offsets.py), measurement code for the testbenches, the kit-rule script, the corner runner and the generators of the crossing, phase, mismatch and model records |
| tests/ | unit tests, planted cases (tests/cases) and sign-off faults (tests/faults) |
| doc/ | datasheet, sizing notes, design review, design failures, crossing table, mismatch and model records, plots |
