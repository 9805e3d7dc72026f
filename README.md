# JONRI

JONRI is the first integrator slice of a leapfrog control-bounded ADC on IHP SG13G2. It is built
from sg13_lv devices on a 1.14 to 1.26 V rail for -20 to 85 C, and it delivers the slice's control
bitstream at 200 MHz. An active-RC integrator around a Nauta inverter OTA turns the differential
input into a state voltage. A StrongARM comparator reads the sign of the state about 0.5 ns after
each rising clock edge, its clock delayed by a kit delay cell, a kit flip-flop retimes the decision
on the falling edge, and a 5 kOhm resistor DAC, with 100 fF across each resistor, feeds it back so
that the state stays bounded. The clock, the DAC references and vcm come from the bench.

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
its sizing is explained in doc/sizing.rst.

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

The OTA is drawn in Magic (layout/ota.tcl) and every row below is judged with its extraction. The
comparator, DAC and kit cells are schematic, with the kit's junction areas and estimated wire
loads. The figures come from the whole `signoff run signoff/jonri.toml` at commit 89d5872 (`make
test` in a clone of main, 2026-12-25), which ended in SIGNOFF PASS, and doc/results.py printed the
table from that run's spec/values.csv. Rows with mismatch samples show
the worst sample at each corner. The corners are tt (1.2 V, 27 C), ss (1.14 V, -20 C, wcs
passives), ff (1.26 V, 85 C, bcs passives), sf and fs (1.2 V, 27 C). ota_ugf_hot is taken with
ss devices and wcs passives at 1.14 V and 85 C, where the OTA is slowest.

| row | limit | tt | ss | ff | sf | fs | from |
|---|---|---|---|---|---|---|---|
| ota_gain | >= 40 dB | 46.41 | 44.95 | 42.7 | 47.25 | 44.54 | ota extracted, rest schematic |
| ota_gain_stretch (stretch) | >= 46 dB | 46.41 | 44.95 | 42.7 | 47.25 | 44.54 | ota extracted, rest schematic |
| ota_gnet | >= 0 uS | 18.93 | 18.49 | 31.58 | 17.61 | 23.02 | ota extracted, rest schematic |
| ota_gnet_mismatch, worst of 10 samples | >= 0 uS | 16.93 | 15.58 | 29.74 | 15.68 | 20.9 | ota extracted, rest schematic |
| ota_ugf | >= 200 MHz | 372.7 | 291.7 | 426.5 | 383.3 | 364 | ota extracted, rest schematic |
| ota_ugf_hot | >= 200 MHz |  | 228.6 |  |  |  | ota extracted, rest schematic |
| ota_cm_skew (stretch) | <= 30 mV |  |  |  | 1.067 | 7.993 | ota extracted, rest schematic |
| ota_noise | <= 15 nV/rtHz | 5.2 | 5.09 | 5.698 | 5.086 | 5.387 | ota extracted, rest schematic |
| int_pm | >= 55 deg | 93.1 | 94.9 | 93.34 | 92.79 | 93.47 | ota extracted, rest schematic |
| cmfb_pm | >= 45 deg | 76.13 | 72.28 | 77.65 | 75.34 | 79.19 | ota extracted, rest schematic |
| startup | <= 1000 ns | 206 | 221.5 | 186.5 | 206.5 | 205 | ota extracted, rest schematic |
| hd2, worst of 5 samples | <= -60 dBc | -70.71 | -70.63 | -63.9 | -70.8 | -69.64 | ota extracted, rest schematic |
| hd2_swing | >= 190 and <= 210 mV | 198.7 | 199.2 | 197.2 | 198.7 | 198.6 | ota extracted, rest schematic |
| state_swing | <= 350 mV | 215.1 | 210.4 | 250.5 | 230.5 | 225.5 | ota extracted, rest schematic |
| dc_function | >= -10 and <= 10 mV | 0 |  |  |  |  | ota extracted, rest schematic |
| supply_current | <= 1.4 mA | 1.347 |  |  |  |  | ota extracted, rest schematic |
| model_agreement | <= 0.3 dB | 0.0005 | 0.0007 | 0.0003 | 0.0004 | 0.0005 | model against transistors (ota extracted, rest schematic) |
| slice_startup_settle | <= 60 ns | 29.36 | 33.21 | 23.95 | 29.17 | 28.64 | ota extracted, rest schematic |
| cmfb_unheld | <= 0 flag | 0 | 0 | 0 | 0 | 0 | ota extracted, rest schematic |
| model_agreement_band | <= 0.05 dB | 0.0026 | 0.003 | 0.0028 | 0.0027 | 0.003 | model against transistors (ota extracted, rest schematic) |
| model_state_replay | <= 4 mV | 2.133 | 1.775 | 1.132 | 1.505 | 2.1 | model against transistors (ota extracted, rest schematic) |
| model_decisions | <= 0 count | 0 | 0 | 0 | 0 | 0 | model against transistors (ota extracted, rest schematic) |

Every binding row is met at every corner. model_agreement and model_agreement_band compare the
Python model with the transistors on the integrator's closed-loop gain, at 20 MHz and from 1 to
100 MHz, with parameters from decks of each block alone at the same corner. model_state_replay
drives the model's DAC with the transistors' own q from the state testbench, starts it from their
y and e at the first edge, and compares the state at each rising edge. model_decisions counts the
decisions that the model would take on that replayed state at its own sampling instant and
comparator offset, where they differ from the transistors' q with the state more than 4 mV from
the offset. cmfb_unheld is the project's own row: the CMFB bench must not have needed its
common-mode hold. slice_startup_settle is the time from the release of rst_b, after a 1 us supply
ramp, until the state stays within +-350 mV. The 46 dB stretch gain is missed at ss, ff and fs.

The drawn OTA alone has its own configuration, signoff/ota.toml, with zero DRC errors in the kit's
deck, an LVS match against circuits/ota.spice and the open-loop gain with 0.5 pF per output, from
its whole run at commit 89d5872 in the same `make test` (extracted):

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| ota_alone_gain | >= 40 dB | 46.4 | 45.05 | 42.95 | extracted |

![OTA layout](doc/ota_layout.png)

The cell is 52.5 x 100.7 um. The load, sense and helper devices of the two halves, their wiring and
the averaging capacitors are mirror images about the centre line. The input inverters and the CMFB
pair are each one interleaved array (A B B A) with a dummy finger at each end, and the two
averaging resistors are interleaved segments of one array. Each input array is symmetric top to
bottom: the inp device has its gate and drain straps above the sources and leaves to the left, the
inn device the same below and to the right, and a supply shield runs along either side. Every row's
supply current reaches the vdd and vss spines on Metal2 rails with via arrays at each join, sized
for the current at ff (doc/sizing.rst, Supply rails). The balance bench in `signoff run
signoff/ota.toml` (uncommitted tree on a752442, SIGNOFF PASS) gives 58.66 and 58.61 fF of wiring on
outp and outn (0.09%), 65.74 and 65.56 fF on inp and inn (0.27%), 1.19 fF from outp to inp against
1.22 fF from outn to inn, and 3.18 fF from inp to cmff against 3.29 fF from inn to cmff. The first
drawn cell had 11% between the outputs and a same-phase coupling of 9.10 fF on one side against
0.70 fF on the other (doc/failures.rst, OTA drawing). doc/ota_layout.png is drawn by
doc/ota_layout.py (`make layout-png`). Our own script, jonri/kit_rules.py, also measures two of the
kit's rules on the cell in CI (LU.b and the spaces beside wide metal lines), and finds no
violation.

The crossings of the specification's ranges (each process with wcs and bcs passives, at -20 and
85 C, at 1.14 and 1.26 V) are recorded outside CI in doc/crossings.rst, which `make crossings`
writes. Longer mismatch records of the OTA's net conductance and gain (50 samples at each locked
corner) and of HD2 (25 samples at ss and ff) are in doc/mismatch.rst, which `make mismatch` writes.
The Python model's long records (state swing over 100,000 clocks at the corners and crossings, with
its noise off and on, and HD2 and HD3 against amplitude for the mismatch samples) are in
doc/records.rst, which `make records` writes, each beside the transistor run it is compared with.
The datasheet's plots are drawn by doc/plots.py (`make plots`) from its own signoff sim runs, and
each names its run.

## Open items

signoff/pending holds two items, the comparator and the integrator's network, which are still
schematic and have locked limits for their drawn cells. Every binding row is met at all 40
crossings of the specification's ranges (doc/crossings.rst, `make crossings` at commit 76c98cb),
ota_ugf_hot included. At the six bcs, -20 C crossings, where Rin Cf is 5.62 ns and the state is
highest, the state bench runs at eight input phases at both supplies and peaks at 340.5 mV at
worst (ff, 1.26 V), and the model's worst over 360 phases is 337.9 mV (`make phases`, transistors
at 76c98cb, model at 53d9987). At the transistors' worst phase the model reads 2.7 to 14.5 mV below
them. That took a later comparator sample and a charge path across each DAC resistor, and
doc/failures.rst has the analysis and the attempts.

## Tools

The project needs ngspice (45 is used here), Magic, Netgen, KLayout with the klayout module of
$PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy, pytest, matplotlib
and klayout, and `signoff`, the sign-off command installed on these machines. signoff runs every
testbench at the locked corners and mismatch samples and holds each figure to the specification's
limits in signoff/jonri.limits.toml and signoff/ota.limits.toml. For the drawn OTA it also runs
the kit's DRC, extracts the layout, matches it against the schematic and simulates the extraction. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Use

| command | what it does |
|---|---|
| `make sim` | runs the slice at tt, prints its state peak, DAC delay and bitstream |
| `make test` | runs everything CI checks: the unit tests, the layout, `make kit-rules`, and the whole `signoff run` of signoff/jonri.toml and signoff/ota.toml |
| `make kit-rules` | draws the OTA, runs `signoff extract signoff/ota.toml ota` and measures the kit's LU.b and wide-line spacing rules on the flattened GDS with jonri/kit_rules.py, which fails on any violation |
| `make layout` | draws the OTA in batch Magic into build/layout/ota.gds |
| `make layout-png` | draws doc/ota_layout.png from that GDS |
| `make sweeps` | device gm/ID sweep, g_net table, transmission-gate R_on sweep and comparator characterisation at the locked corners, outside sign-off |
| `make currents` | the slice's supply current by block at tt and ff (sweeps/currents.sp, the OTA as its schematic), outside sign-off and part of `make sweeps` |
| `make crossings` | runs every block's shortest bench and the comparator characterisation at the 40 crossings of the specification's ranges, outside CI, and writes doc/crossings.rst (40 minutes with the default `CROSSING_JOBS=3`) |
| `make crossings-table` | writes doc/crossings.rst again from the last crossing run, without simulating |
| `make mismatch` | draws the OTA, then runs ota_ac with 50 mismatch samples at each locked corner and hd2 with 25 at ss and ff, outside CI, and writes doc/mismatch.rst (8 minutes with 4 simulations at a time) |
| `make mismatch-table` | writes doc/mismatch.rst again from the last mismatch run, without simulating |
| `make records` | draws the OTA, then runs the Python model's long records (state over 100,000 clocks at the locked corners and the 40 crossings, noise off and on, state over 10,000 clocks for 8 mismatch samples at tt, ss and ff, HD2 and HD3 against amplitude for 25 mismatch samples at ss and ff, a 400-clock DC record at tt and the state under the ff sample with the largest comparator offset) with the transistor runs they are compared with, outside CI, and writes doc/records.rst |
| `make records-table` | writes doc/records.rst again from the last records run, without simulating |
| `make phases` | draws the OTA, then runs the state bench at eight input phases at the six bcs, -20 C crossings (1.14 and 1.26 V) and the model over 360 phases there, its parameters from the block decks at each crossing, outside CI, and writes its section of doc/crossings.rst |
| `make dac-switching` | runs sweeps/dac_switching.sp, the DAC's reference current at each transition, at the locked corners, outside CI |
| `python3 -m jonri.offsets run` | the comparator offset under fixed-seed mismatch samples at one corner, outside CI, for the table in doc/mismatch.rst |
| `make plots` | draws the OTA, then runs its own benches and draws the datasheet plots in doc/ (5 minutes) |

CI runs .ci/run, which installs its packages and runs `make test`. On 8 cores `make test` took
1494 s of wall time in a clean clone with an empty HOME on 2026-12-25 at commit 89d5872, most of
it the whole sign-off run of signoff/jonri.toml (750 s for its rows, 715 s for its three planted
faults). The drawn OTA's configuration and the kit-rule script take about a minute together. The
model bench took 268 to 388 s a corner, most of it the state testbench that it runs for
model_state_replay and model_decisions, and the slice start-up bench about four minutes a corner
on one core. The planted faults rerun only the benches of the row they must fail, so the model
bench runs once a corner.

| folder | contents |
|---|---|
| circuits/ | ota, comparator, dac (the leaf blocks), integrator and slice |
| layout/ | the Magic script of the drawn OTA, and the GDS fix-up that adds the resistors' EXTBlock |
| benches/ | one ngspice testbench per sign-off bench, the model bench's block decks (benches/model/) and the comparator characterisation deck |
| sweeps/ | sizing sweep decks, run by `python3 -m jonri.corners` at a locked corner, and the crossing configuration |
| jonri/ | the Python model (model.py), its command bench (modelbench.py) with the block-deck fits (blocks.py) and the comparator ramps (offsets.py), measurement code for the testbenches, the kit-rule script, the corner runner and the generators of the crossing, phase, mismatch and model records |
| tests/ | unit tests, planted cases (tests/cases) and sign-off faults (tests/faults) |
| doc/ | datasheet, sizing notes, design review, design failures, crossing table, mismatch and model records, plots |
