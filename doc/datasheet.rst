JONRI integrator slice
======================

JONRI is the first integrator slice of a leapfrog control-bounded ADC on IHP SG13G2. It turns a
differential input into an integrator state, compares the state with zero on every rising clock
edge, retimes the decision on the falling edge and feeds it back through a resistor DAC. The
retimed decisions are the slice's control bitstream, one bit every 5 ns at 200 MHz. The slice is
built from sg13_lv devices for a 1.14 to 1.26 V rail and -20 to 85 C. The clock, the DAC
references and the common-mode reference vcm come from outside.

.. code-block:: text

               Rin 5k (rsil)        Cf 1.7p (cap_cmim)
    inp,inn ───/\/\───┬─ vgp,vgn ───||───┬─ outp,outn ──┬── 0.5 pF next stage
                      │       ┌─────┐    │              │
                      └───────┤ OTA ├────┘              ├── comparator ── d ── DFF ── q,qb
                      │       └─────┘                   │   (StrongARM,       (falling
                      │  Rdac 5k (rsil)   TGs           │    SR latch)         edge)
                      └───/\/\──── refp/refn ◄── buffers ◄── q,qb ───────────────┘

The OTA is a pseudo-differential Nauta transconductor without tail devices. Two diode-connected
and two cross-coupled load inverters cancel most of its output conductance, and one fixed width
ratio leaves the net conductance small and positive at every corner. A common-mode feedforward
stage removes the input common mode, and a differential-pair CMFB with resistive sensing holds the
output common mode at vcm. The OTA is drawn in Magic and every figure below that involves it comes
from its extraction. The comparator, the DAC and the kit cells are schematic, with the kit's
junction areas and estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - inp, inn
     - analog in
     - differential input at common mode vcm, tested from a 100 Ohm source
   * - vcm
     - analog in
     - vdd/2, drives gates only
   * - refp, refn
     - analog in
     - DAC references, vcm + 100 mV and vcm - 100 mV
   * - clk
     - clock in
     - 200 MHz, full swing, tested with 50 ps edges through 50 Ohm
   * - rst_b
     - digital in
     - active low, clears the retiming flip-flop
   * - q, qb
     - digital out
     - control bitstream, q high for a positive state, valid from the falling clock edge
   * - outp, outn
     - analog out
     - integrator state, each loaded by 0.5 pF of the next stage

The subcircuit is ``slice inp inn refp refn vcm clk rst_b q qb outp outn vdd vss`` in
circuits/slice.spice. Its blocks are one file each in circuits/, and the drawn OTA is
layout/ota.tcl.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.14 to 1.26 V
   * - temperature
     - -20 to 85 C
   * - process corners held by sign-off
     - tt (1.2 V, 27 C), ss (1.14 V, -20 C, wcs passives), ff (1.26 V, 85 C, bcs passives),
       sf and fs (1.2 V, 27 C)
   * - clock
     - 200 MHz, 50% duty cycle
   * - input
     - characterised with a 2 MHz sine of 100 mV differential peak and with 50 mV DC
   * - DAC level
     - 200 mV differential (refp - refn)
   * - load
     - 0.5 pF on each of outp and outn, 5 fF on q and qb
   * - supply current
     - 1.337 mA at tt, clock and references excluded (dc testbench, sign-off run at c23be86, OTA
       extracted, rest schematic)

Operation
---------

The state is x = v(outp) - v(outn). It integrates the input plus the DAC level with the time
constant Rin Cf, which is 8.5 ns at tt, 9.1 ns at ss and 7.8 ns at ff (the state testbench's
replica in the sign-off run at c23be86, schematic passives), because rsil has a temperature
coefficient of 3100 ppm/K and the passives move with their corners. The StrongARM
evaluates while clk is high, and its SR latch holds the decision while it resets. The kit
flip-flop sg13g2_dfrbp_1 captures the decision on the falling edge. q high connects refn to the
positive DAC resistor and refp to the negative one, so a positive state is pulled back.

For example, a 50 mV DC input at tt gives a bitstream whose mean is 0.25, since the mean times
the 200 mV DAC level balances the input. In the sign-off run at c23be86 the dc testbench recovered
the input from 400 clocks of q with no error at the printed digit (OTA extracted, rest schematic).

.. list-table:: Timing
   :header-rows: 1

   * - event
     - figure
     - source
   * - rising edge to SR latch set, 1 mV input
     - 0.32 to 0.69 ns
     - comparator characterisation at the 40 crossings (doc/crossings.rst), schematic
   * - decision ahead of the falling edge
     - 1.81 ns or more
     - the same runs
   * - falling edge to DAC switched
     - 0.35 to 0.70 ns
     - state testbench at the 40 crossings, OTA extracted
   * - falling edge to DAC switched, q rising and q falling
     - 0.443 and 0.420 ns at tt, 0.645 and 0.607 ns at ss, 0.327 and 0.318 ns at ff
     - the model bench's decision-path deck (benches/model/edges.sp), sign-off run
   * - rst_b released to the state held within +-350 mV, after a 1 us supply ramp, zero input
     - 29.6 ns at tt, 33.4 at ss, 24.2 at ff, 29.5 at sf, 28.9 at fs (row slice_startup_settle, at
       most 60 ns)
     - ``signoff sim signoff/jonri.toml slice_startup --corner X`` at each corner, 2026-12-24,
       uncommitted tree at 8795d7d, OTA extracted, rest schematic

DAC reference current
~~~~~~~~~~~~~~~~~~~~~

Each DAC transition swings the switch nodes swp and swn by 200 mV between the references. One node
is charged from refp while the other discharges into refn, so a current pulse leaves refp and
returns into refn at the same time, on top of the steady 20 uA through each DAC resistor. The gates
break before they make. The current through both gates of one switch node at once stays below
0.25 uA at every corner, so nearly all of the pulse is the switch nodes' own charge, and the
reference buffers must deliver it within a clock. The table gives the worst of four transitions
each way, with ideal references and the virtual grounds held at vcm.

.. list-table::
   :header-rows: 1

   * - corner
     - peak, q rising (mA)
     - charge, q rising (fC)
     - peak, q falling (mA)
     - charge, q falling (fC)
   * - tt
     - 0.623
     - 42.8
     - 0.651
     - 39.7
   * - ss
     - 0.242
     - 35.8
     - 0.247
     - 33.1
   * - ff
     - 1.079
     - 43.4
     - 1.119
     - 42.1
   * - sf
     - 0.730
     - 40.6
     - 0.746
     - 39.1
   * - fs
     - 0.530
     - 43.7
     - 0.557
     - 40.4

These come from sweeps/dac_switching.sp, run by ``python3 -m jonri.corners
sweeps/dac_switching.sp --corner X`` at each corner (``make dac-switching``) on 2026-12-24, with
the uncommitted tree at aa643d5. The DAC, the kit flip-flop and the kit buffers are schematic.

The state testbench was also run once at tt with each reference behind 50 Ohm and 20 pF to
ground, about what an on-chip follower with 20 mS of transconductance and a MIM decoupling
capacitor of some 13,000 um2 would give. At each transition the references moved by up to 2.0 mV
from their level before the edge and were back within 0.2 mV 2 ns later. The DAC level (swp - swn
just before each falling edge) was 194.8 to 195.3 mV, against 196.8 to 197.0 mV with ideal
references, and that 2 mV is about the DC drop of the two 50 Ohm resistors at 20 uA. The state
peaked at 210.0 mV against 219.6 mV. That difference comes from a changed decision along the 100
clocks (34 DAC edges against 32), not from the references. Both runs used the deck that ``signoff
sim signoff/jonri.toml state --corner tt`` assembled on 2026-12-24 from the uncommitted tree at
8795d7d, the second with the two reference sources changed, and the OTA is extracted, the rest
schematic. The changed deck is not part of the project.

Performance
-----------

Every row of the specification is held by ``signoff run`` at the five corners, and rows with
mismatch samples show the worst sample. The figures below come from the whole runs of
signoff/jonri.toml and signoff/ota.toml at commit c23be86 (``make test`` in a clone of main,
2026-12-24), which both ended in SIGNOFF PASS, and doc/results.py printed the table from their
spec/values.csv. "from" names what was simulated. The OTA is always its extraction, and
model_agreement compares the Python model with the transistors. ota_ugf_hot is taken with ss
devices and wcs passives at 1.14 V and 85 C, where the OTA is slowest. cmfb_unheld is our own row
(the CMFB testbench must not have needed its common-mode hold), and ota_alone_gain is the drawn
OTA alone with 0.5 pF on each output.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - from
     - run
   * - ota_gain
     - >= 40 dB
     - 46.41
     - 44.95
     - 42.7
     - 47.25
     - 44.54
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - ota_gain_stretch (stretch)
     - >= 46 dB
     - 46.41
     - 44.95
     - 42.7
     - 47.25
     - 44.54
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - ota_gnet
     - >= 0 uS
     - 18.93
     - 18.49
     - 31.58
     - 17.61
     - 23.02
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - ota_gnet_mismatch, worst of 10 samples
     - >= 0 uS
     - 16.93
     - 15.58
     - 29.74
     - 15.68
     - 20.9
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - ota_ugf
     - >= 200 MHz
     - 372.1
     - 291.3
     - 425.5
     - 382.4
     - 363.5
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - ota_ugf_hot
     - >= 200 MHz
     -
     - 228.3
     -
     -
     -
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - ota_cm_skew (stretch)
     - <= 30 mV
     -
     -
     -
     - 1.067
     - 7.993
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - ota_noise
     - <= 15 nV/rtHz
     - 5.2
     - 5.09
     - 5.698
     - 5.086
     - 5.387
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - int_pm
     - >= 55 deg
     - 93.11
     - 94.92
     - 93.36
     - 92.81
     - 93.48
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - cmfb_pm
     - >= 45 deg
     - 76.12
     - 72.28
     - 77.65
     - 75.34
     - 79.19
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - startup
     - <= 1000 ns
     - 206
     - 221.5
     - 186.5
     - 206.5
     - 205
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - hd2, worst of 5 samples
     - <= -60 dBc
     - -70.71
     - -70.63
     - -63.9
     - -70.8
     - -69.64
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - hd2_swing
     - >= 190 and <= 210 mV
     - 198.7
     - 199.2
     - 197.2
     - 198.7
     - 198.6
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - state_swing
     - <= 350 mV
     - 219.6
     - 210
     - 257.9
     - 233.3
     - 227.6
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - dc_function
     - >= -10 and <= 10 mV
     - 0
     -
     -
     -
     -
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - supply_current
     - <= 1.4 mA
     - 1.337
     -
     -
     -
     -
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - model_agreement
     - <= 0.3 dB
     - 0.0643
     - 0.0988
     - 0.0472
     - 0.0604
     - 0.0655
     - model against transistors (ota extracted, rest schematic)
     - signoff/jonri.toml
   * - cmfb_unheld
     - <= 0 flag
     - 0
     - 0
     - 0
     - 0
     - 0
     - ota extracted, rest schematic
     - signoff/jonri.toml
   * - ota_alone_gain
     - >= 40 dB
     - 46.4
     - 45.05
     - 42.95
     -
     -
     - extracted
     - signoff/ota.toml


The stretch rows gate nothing. ota_gain_stretch (46 dB) is missed at ss, ff and fs, and
ota_cm_skew (30 mV) is met.

Curves
------

.. figure:: ota_ac.png

   The OTA's gain A = v(out)/v(vg) in the integrator, at the five corners, extracted and schematic
   (``make plots``). The gain row reads it at 10 Hz and the UGF row at ``|A|`` = 1.

.. figure:: state.png

   The slice's state and q over 100 clocks with the 2 MHz, 100 mV input, at tt with the OTA
   extracted (``make plots``).

.. figure:: hd2.png

   Output spectrum in the hd2 setup at 200 mV differential peak, tt, OTA extracted (``make plots``).

.. figure:: ota_noise.png

   Input-referred noise density of the OTA with its loads, tt, OTA extracted (``make plots``).

.. figure:: cmfb_loop.png

   Common-mode loop gain and phase lag, tt, OTA extracted (``make plots``).

.. figure:: model.png

   Closed-loop gain of the integrator with the DAC held, model against transistors, and the model's
   error at each corner (``make plots``, which runs the model bench).

Python model
------------

jonri/model.py is the slice in equations. The OTA has a single pole, A(s) = A0 / (1 + s A0 /
(2 pi f_u)), and sits in its feedback network of Rin, Cf and the DAC resistor, with its input
capacitance to ground. A static second- and third-order term, referred to the OTA input, carries
the HD2 of each mismatch sample. The comparator decides on the rising edge with its offset, and the
DAC switches on the falling edge after the measured delay. Between those events the loop is
linear, so the model steps it exactly with one matrix exponential per interval. OTA noise (white
and flicker) and the 4kTR noise of the resistors enter as seeded samples. ngspice has no periodic
noise analysis, so this noise is an estimate from .noise.

Every parameter comes from block simulations that the model bench (jonri/modelbench.py, decks in
benches/model/) runs at the same corner and sample, through the header and cells that signoff
supplies. It reads no file that another bench wrote. f_u is A0 times the -3 dB frequency of the
OTA's gain in place, 225 MHz at tt, and not the ``|A|`` = 1 crossing of the ota_ugf row, 372 MHz,
because near that crossing the gain is held up by feedforward through the capacitors. The gate-drain
capacitance of the input inverters is counted in Cf.

.. list-table:: Parameters at the corners and the agreement at 20 MHz (model bench, sign-off run at commit c23be86)
   :header-rows: 1


   * - parameter
     - tt
     - ss
     - ff
     - sf
     - fs
   * - A0 (dB)
     - 46.41
     - 44.95
     - 42.7
     - 47.24
     - 44.55
   * - f_u (MHz)
     - 225.4
     - 176.1
     - 260.5
     - 231.3
     - 220.9
   * - Rin (kOhm)
     - 4.996
     - 4.868
     - 5.074
     - 4.996
     - 4.996
   * - Rdac (kOhm)
     - 5.082
     - 5.076
     - 5.121
     - 5.08
     - 5.085
   * - Cf with Cgd (pF)
     - 1.757
     - 1.924
     - 1.592
     - 1.757
     - 1.757
   * - Cin (pF)
     - 1.407
     - 1.332
     - 1.465
     - 1.418
     - 1.397
   * - Rin Cf (ns)
     - 8.491
     - 9.097
     - 7.768
     - 8.491
     - 8.491
   * - white noise (nV/rtHz)
     - 3.911
     - 3.923
     - 4.129
     - 3.837
     - 3.971
   * - noise at 1 MHz (nV/rtHz)
     - 5.2
     - 5.09
     - 5.698
     - 5.086
     - 5.387
   * - comparator offset (mV)
     - 0
     - 0
     - 0
     - 0
     - -0
   * - DAC delay, q rising (ns)
     - 0.443
     - 0.645
     - 0.327
     - 0.431
     - 0.456
   * - DAC delay, q falling (ns)
     - 0.42
     - 0.607
     - 0.318
     - 0.416
     - 0.429
   * - transistors at 20 MHz (dB)
     - -2.209
     - -2.99
     - -1.463
     - -2.177
     - -2.245
   * - model at 20 MHz (dB)
     - -2.273
     - -3.089
     - -1.51
     - -2.238
     - -2.311
   * - error (dB)
     - 0.0643
     - 0.0988
     - 0.0472
     - 0.0604
     - 0.0655


The model departs from the transistors above about 50 MHz (model.png), where the OTA's second pole
and the feedforward zero set the gain. The single pole also leaves out the OTA's excess delay,
about 0.5 ns at tt from the phase of the in-place gain at 100 MHz (-108.6 degrees against -89.4
for the single pole). Over the first 100 clocks of the state record the model therefore mostly
peaks below the transistors. Adding 0.5 ns to the DAC delay in a plain model run at tt, with the
bench's parameters, moves that peak from 205 to 217 mV against the transistors' 219.6 mV.

Long records
------------

``make records`` runs the model's long records outside CI and doc/records.rst keeps them with the
transistor runs they are compared with (its run of 2026-12-24 15:52 UTC, 893 s of wall time).

**State swing.** The model runs the slice for 100,000 clocks with the 2 MHz, 100 mV input at the
five corners and the 40 crossings, with its noise off and on. Over the first 100 clocks it lies
between 45.7 mV below and 15.2 mV above the transistors, because it leaves out the OTA's excess
delay (see above). Over 100,000 clocks the peak rises by up to 39.6 mV over the 100-clock figure,
and noise adds up to 12.7 mV more. At the locked corners the model's 100,000-clock peak with noise is
at most 256.8 mV (ff). The only point over 350 mV is ff devices with bcs passives at -20 C and
1.26 V (351.6 mV, 352.4 mV with noise), the crossing that the transistors also miss. With tt and
sf devices at that crossing the model stays just under (347.9 and 349.6 mV with noise), where the
transistors give 353.4 and 353.0 mV over 100 clocks, so the model's bias matters there.

**Linearity.** In the hd2 setup the model gives HD2 and HD3 against the output peak for 25
mismatch samples at ss and at ff, and the hd2 testbench runs at the same samples for comparison.
At the worst sample the model gives -64.26 dBc against the transistors' -64.27 dBc at ss (sample
18), and -62.67 against -63.90 dBc at ff (sample 4). Where the transistors give more than -80 dBc,
the model is within 0.9 dB at ss and 3.7 dB at ff, and HD3 is within 0.7 dB everywhere. At that
worst ff sample the model's HD2 rises from -74.1 dBc at a 50 mV peak to -59.8 dBc at 300 mV, and
HD3 from -72.1 to -41.8 dBc. HD3 is the larger term at 200 mV, -60 dBc at ss and -49 dBc at ff, and
no row of the specification holds it.

Mismatch
--------

Sign-off holds the net output conductance under 10 fixed-seed mismatch samples and HD2 under 5 at
every corner. ``make mismatch`` takes more samples outside CI and doc/mismatch.rst records them
(its run of 2026-12-24, OTA extracted, the rest schematic). Every sample meets its row.

.. list-table::
   :header-rows: 1

   * - figure
     - samples
     - mean and sigma
     - worst sample
     - limit
   * - g_net at tt
     - 50
     - 19.12 and 1.63 uS
     - 15.36 uS
     - >= 0 uS
   * - g_net at ss
     - 50
     - 18.73 and 1.86 uS
     - 14.23 uS
     - >= 0 uS
   * - g_net at ff
     - 50
     - 31.79 and 1.43 uS
     - 28.52 uS
     - >= 0 uS
   * - g_net at sf
     - 50
     - 17.83 and 1.62 uS
     - 14.26 uS
     - >= 0 uS
   * - g_net at fs
     - 50
     - 23.18 and 1.66 uS
     - 19.21 uS
     - >= 0 uS
   * - DC gain, worst corner (ff)
     - 50
     - 42.65 and 0.39 dB
     - 41.88 dB
     - >= 40 dB
   * - HD2 at ss
     - 25
     - -75.7 and 6.9 dBc
     - -64.27 dBc (sample 18)
     - <= -60 dBc
   * - HD2 at ff
     - 25
     - -75.3 and 8.6 dBc
     - -63.90 dBc (sample 4)
     - <= -60 dBc

Without mismatch HD2 is near -93 dBc. A sample's HD2 comes from its output offset acting on the
OTA's third-order term, which the model carries as a second-order term for that sample.

Crossings of the ranges
-----------------------

The locked corners take each process at one supply and temperature. ``make crossings`` runs every
block's shortest bench at the 40 crossings of the ranges (each process with wcs and with bcs
passives, at -20 and 85 C and at 1.14 and 1.26 V) with the OTA extracted, and doc/crossings.rst
records them (its run of 2026-12-24 09:10 UTC). Every binding row holds at every crossing except
state_swing with bcs passives at -20 C and 1.26 V, where Rin Cf falls to 5.62 ns.

.. list-table:: Misses at the crossings (transistors, OTA extracted)
   :header-rows: 1

   * - crossing
     - state_swing
     - limit
   * - tt, bcs passives, -20 C, 1.26 V
     - 353.4 mV
     - <= 350 mV
   * - ff, bcs passives, -20 C, 1.26 V
     - 353.4 mV
     - <= 350 mV
   * - sf, bcs passives, -20 C, 1.26 V
     - 353.0 mV
     - <= 350 mV

The specification fixes Rin, Cf, the DAC levels and the falling-edge retiming, and doc/failures.rst
lists the attempts. The model's 100,000-clock record agrees on the ff crossing (see Long records).

Layout
------

.. figure:: ota_layout.png

   The drawn OTA, 77.6 x 93.4 um (``make layout-png``).

The OTA is drawn by layout/ota.tcl in batch Magic from the kit's device generators, and
``make layout`` writes build/layout/ota.gds. The input inverters and the CMFB pair are each one
interleaved array (A B B A) with a dummy finger at each end. The loads and helpers sit symmetric
about the centre line in one orientation, and the two averaging resistors are interleaved segments
of one array. signoff/ota.toml gives the cell zero DRC errors in the kit's deck and an LVS match
against circuits/ota.spice, and its planted slip (a cross-coupled gate on its own drain) fails LVS.

Two of the kit's rules are also measured by our own script, jonri/kit_rules.py, on the GDS that
``signoff extract`` writes. It runs in CI.

.. list-table:: Kit rules on the drawn OTA (``make kit-rules``)
   :header-rows: 1

   * - rule
     - checked
     - violations
     - nearest
   * - LU.b, N+ outside an n-well within 20 um of a substrate tie
     - 13 N+ areas, 12 ties
     - 0
     - farthest N+ point 5.31 um from a tie
   * - Metal1, 0.22 um beside a line wider than 0.3 um over a run above 1 um
     - 329 polygons, 8 wide parts
     - 0
     -
   * - Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um over a run above 1 um
     - 202 polygons, 12 wide parts
     - 0
     - 0.300 um (Metal3)
   * - Metal1 to Metal5, 0.6 um where width and run pass 10 um
     - 531 polygons, no wide part
     - 0
     -
   * - TopMetal2, 5 um beside a line wider than 5 um over a run above 50 um
     - not used
     - 0
     -

Verification
------------

``make test`` is what CI runs (.ci/run on a clean machine). It runs the unit tests, draws the OTA,
measures the two kit rules, and runs ``signoff run`` on signoff/jonri.toml and signoff/ota.toml.
Each planted fault is a patch that signoff applies to a copy of the project, and each must turn a
passing item into a failing one.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - swap_cmfb_inputs
     - CMFB inputs swapped in the schematic and the layout, so the common-mode loop is positive
     - cmfb_pm
   * - swap_q_qb
     - flip-flop Q and Q_N swapped at the DAC, so the control loop is positive
     - dc_function
   * - input_resistor_digit
     - input resistors drawn at 72.7 um instead of 727 um, which the model bench reads as Rin of
       0.51 kOhm
     - state_swing
   * - cross_gate_own_drain
     - a cross-coupled load gate wired to its own drain in the layout
     - lvs

Open items
----------

signoff/pending holds what is not met. It is printed by every sign-off run.

.. list-table::
   :header-rows: 1

   * - item
     - figure
     - reason
   * - crossing_state_bcs_cold
     - state_swing 353.4 mV (tt, ff) and 353.0 mV (sf) against 350 mV, bcs passives, -20 C, 1.26 V,
       transistors with the OTA extracted
     - Rin Cf is 5.62 ns there, and the specification fixes Rin, Cf, the DAC levels and the
       retiming. The locked corners all hold (257.9 mV at worst, ff).
