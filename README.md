# JONRI

JONRI is the first integrator slice of a leapfrog control-bounded ADC on IHP SG13G2. It is built
from sg13_lv devices on a 1.14 to 1.26 V rail for -20 to 85 C, and it delivers the slice's control
bitstream at 200 MHz. An active-RC integrator around a Nauta inverter OTA turns the differential
input into a state voltage. A StrongARM comparator reads the sign of the state on each rising clock
edge, a kit flip-flop retimes the decision on the falling edge, and a 5 kOhm resistor DAC feeds it
back so that the state stays bounded. The clock, the DAC references and vcm come from the bench.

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

Every figure below comes from the schematic (the kit's junction areas and estimated wire loads,
no layout yet), from the whole `signoff run signoff/jonri.toml` of 2026-12-24, which ended in
SIGNOFF OPEN. doc/results.py printed the table from that run's spec/values.csv. Rows with mismatch
samples show the worst sample at each corner. The corners are tt (1.2 V, 27 C), ss (1.14 V, -20 C,
wcs passives), ff (1.26 V, 85 C, bcs passives), sf and fs (1.2 V, 27 C).

| row | limit | tt | ss | ff | sf | fs | from |
|---|---|---|---|---|---|---|---|
| ota_gain | >= 40 dB | 45.24 | 43.68 | 41.77 | 45.87 | 43.75 | schematic |
| ota_gain_stretch (stretch) | >= 46 dB | 45.24 | 43.68 | 41.77 | 45.87 | 43.75 | schematic |
| ota_gnet | >= 0 uS | 18.17 | 18 | 29.43 | 17.32 | 21.15 | schematic |
| ota_gnet_mismatch, worst of 10 samples | >= 0 uS | 15.58 | 15.4 | 26.81 | 14.67 | 18.62 | schematic |
| ota_ugf | >= 200 MHz | 281.8 | 223.3 | 319.6 | 289.4 | 275.8 | schematic |
| ota_cm_skew (stretch) | <= 30 mV |  |  |  | 1.859 | 9.97 | schematic |
| ota_noise | <= 15 nV/rtHz | 5.666 | 5.561 | 6.184 | 5.539 | 5.866 | schematic |
| int_pm | >= 55 deg | 95.42 | 97.62 | 95.52 | 95.07 | 95.79 | schematic |
| cmfb_pm | >= 45 deg | 68.56 | 64.61 | 70.79 | 68.29 | 69.91 | schematic |
| startup | <= 1000 ns | 208.5 | 223.5 | 189 | 208.5 | 207.5 | schematic |
| hd2, worst of 5 samples | <= -60 dBc | -64.75 | -63.5 | -64.16 | -65.7 | -63.5 | schematic |
| hd2_swing | >= 190 and <= 210 mV | 198.8 | 199.2 | 197.2 | 198.8 | 198.7 | schematic |
| state_swing | <= 350 mV | 215.3 | 202.8 | 254 | 227.4 | 221.1 | schematic |
| dc_function | >= -10 and <= 10 mV | 0 |  |  |  |  | schematic |
| supply_current | <= 1.4 mA | 1.125 |  |  |  |  | schematic |
| model_agreement | <= 0.3 dB | not run | not run | not run | not run | not run | not built |

Every binding row is met at every corner except model_agreement, whose model is not built yet. The
46 dB stretch gain is missed at every corner. The plots doc/ota_ac.png and doc/state.png were drawn
by doc/plots.py from plain schematic runs at tt.

## What is not done yet

The specification is built in three steps, and this is the first. signoff/pending lists what is
still open: the Python model and its agreement row, the drawn and extracted OTA core with its
layout fault, the model fault, the scripts for two kit rules and the datasheet.

The crossing runs hold the slice to the same rows outside CI, at every process with wcs and with
bcs passives, at -20 and 85 C and at 1.14 and 1.26 V. Their table is doc/crossings.rst. On the
schematic every binding row is met at all 40 crossings except the OTA UGF with slow devices at
85 C and 1.14 V, which gives 176 MHz with wcs passives and 192 MHz with bcs passives against the
200 MHz row (ota_ugf and ota_ugf_hot). The state swing comes closest to its row with fast devices,
bcs passives, -20 C and 1.26 V, at 348 mV against 350 mV.

## Tools

The project needs ngspice (45 is used here), the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with
numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command installed on these
machines. signoff runs every testbench at the locked corners and mismatch samples and holds each
figure to the specification's limits in signoff/jonri.limits.toml. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Use

| command | what it does |
|---|---|
| `make sim` | runs the slice at tt, prints its state peak, DAC delay and bitstream |
| `make test` | runs everything CI checks: the unit tests and the whole `signoff run signoff/jonri.toml` |
| `make sweeps` | device gm/ID sweep, g_net table, transmission-gate R_on sweep and comparator characterisation at the locked corners, outside sign-off |
| `make crossings` | runs every block's shortest bench and the comparator characterisation at the 40 crossings of the specification's ranges, outside CI, and writes doc/crossings.rst (40 minutes with the default `CROSSING_JOBS=3`) |
| `make crossings-table` | writes doc/crossings.rst again from the last crossing run, without simulating |

CI runs .ci/run, which installs its packages and runs `make test`. On 8 cores `make test` took
590 s of wall time in a clean clone on 2026-12-24, most of it the whole sign-off run with its
two planted faults. The dc testbench and its fault each take about five minutes on one core.

| folder | contents |
|---|---|
| circuits/ | ota, comparator, dac (the leaf blocks), integrator and slice |
| benches/ | one ngspice testbench per sign-off bench, and the comparator characterisation deck |
| sweeps/ | sizing sweep decks, run by `python3 -m jonri.corners` at a locked corner, and the crossing configuration |
| jonri/ | measurement code for the testbenches (HD2, bitstream, edge delays), the corner runner and the crossing table |
| tests/ | unit tests, planted cases (tests/cases) and sign-off faults (tests/faults) |
| doc/ | sizing notes, design review, design failures, crossing table, plots |
