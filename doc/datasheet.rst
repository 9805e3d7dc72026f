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
output common mode at vcm. The OTA, the comparator and the integrator's network (input and DAC
resistors, feedback capacitors and the DAC's charge path) are drawn in Magic, and every sign-off
figure below comes from their extractions. The DAC's switches and drivers and the kit cells are
schematic, with the kit's junction areas and estimated wire loads.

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
circuits/slice.spice. Its blocks are one file each in circuits/, and the drawn cells are
layout/ota.tcl, layout/comparator.tcl and layout/integrator_rc.tcl.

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
     - 1.247 mA at tt, clock and references excluded (dc testbench, sign-off run at 78350d3, three
       drawn cells extracted, DAC switches and kit cells schematic)

Operation
---------

The state is x = v(outp) - v(outn). It integrates the input plus the DAC level with the time
constant Rin Cf, which is 8.5 ns at tt, 9.1 ns at ss and 7.8 ns at ff (the state testbench's
replica in the sign-off run at c23be86, schematic passives), because rsil has a temperature
coefficient of 3100 ppm/K and the passives move with their corners. The StrongARM
evaluates while its clock is high, and its SR latch holds the decision while it resets. Its clock
passes a kit delay cell and buf_2, so it samples the state about 0.5 ns after clk rises, which
shortens the loop delay from the sample to the DAC. The kit
flip-flop sg13g2_dfrbp_1 captures the decision on the falling edge. q high connects refn to the
positive DAC resistor and refp to the negative one, so a positive state is pulled back. A 100 fF
capacitor across each DAC resistor moves 20 fC onto the virtual ground as soon as the switch node
steps, the charge that the resistor carries in Rdac Cdac = 0.5 ns, and in the loop that is worth
about 0.3 ns less delay.

For example, a 50 mV DC input at tt gives a bitstream whose mean is 0.25, since the mean times
the 200 mV DAC level balances the input. In the sign-off run at 78350d3 the dc testbench recovered
the input from 400 clocks of q 1 mV low, two of the 0.5 mV steps that 400 clocks resolve (three
drawn cells extracted, rest schematic).

.. list-table:: Timing
   :header-rows: 1

   * - event
     - figure
     - source
   * - clk to the comparator's clock, through sg13g2_dlygate4sd3_1 and sg13g2_buf_2
     - 0.47 to 0.49 ns typical (1.2 V, 25 C), at most 0.77 ns slow (1.08 V, 125 C)
     - the kit's liberty tables, buffer loaded by 22 fF
   * - rising edge at clk to the comparator's sampling instant
     - 0.506 ns at tt, 0.623 at ss, 0.441 at ff, 0.514 at sf, 0.502 at fs
     - the model bench's aperture deck (benches/model/aperture.sp), sign-off run at 78350d3
   * - rising edge at clk to SR latch set, 1 mV input
     - 0.978 to 1.934 ns
     - comparator characterisation at the 40 crossings (doc/crossings.rst), extracted, commit cc920ad
   * - decision ahead of the falling edge
     - 0.566 ns or more (ss, wcs passives, 85 C, 1.14 V)
     - the same runs
   * - falling edge to DAC switched
     - 0.355 to 0.728 ns
     - state testbench at the 40 crossings, three drawn cells extracted, commit cc920ad
   * - falling edge to DAC switched, q rising and q falling
     - 0.470 and 0.447 ns at tt, 0.698 and 0.659 ns at ss, 0.346 and 0.337 ns at ff
     - the model bench's decision-path deck (benches/model/edges.sp), sign-off run at 78350d3
   * - rst_b released to the state held within +-350 mV, after a 1 us supply ramp, zero input
     - 33.8 ns at tt, 38.5 at ss, 27.8 at ff, 33.8 at sf, 32.6 at fs (row slice_startup_settle, at
       most 60 ns, with the output common mode within 50 mV of vcm)
     - sign-off run at 78350d3, three drawn cells extracted, DAC switches and kit cells schematic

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
signoff/jonri.toml, signoff/ota.toml, signoff/comparator.toml and signoff/integrator_rc.toml at
commit 78350d3 (``make test`` in a clean clone of main, 2026-12-26), which all ended in SIGNOFF
PASS, and doc/results.py printed the table from their spec/values.csv. "from" names what was
simulated. The OTA, the comparator and the network are always their extractions, and the DAC's
switches and the kit cells their schematics. model_agreement, model_agreement_band,
model_state_replay and model_decisions compare the Python model with the transistors (see Python
model). ota_ugf_hot is taken with ss devices and wcs passives at 1.14 V and 85 C, where the OTA is
slowest. ota_ugf and ota_ugf_hot are read as v(out)/v(vg) in the closed integrator, which counts the
current that Cf feeds forward, so they read above the unity-gain frequency of the OTA with the loop
broken. cmfb_unheld is our own row (the CMFB testbench must not have needed its common-mode
hold), as are hd2_ff_mismatch (HD2 over 60 samples at ff) and the balance rows of the drawn cells,
and the rows of the three cell configurations judge each drawn cell alone. At ff the worst of the
hd2 row's five samples is sample 2, which also has the largest output offset of the 120 samples in
doc/mismatch.rst (see Mismatch).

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
     - 46.51
     - 45.88
     - 43.07
     - 47.67
     - 44.61
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - ota_gain_stretch (stretch)
     - >= 46 dB
     - 46.51
     - 45.88
     - 43.07
     - 47.67
     - 44.61
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - ota_gnet
     - >= 0 uS
     - 18.72
     - 16.6
     - 30.28
     - 16.79
     - 22.83
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - ota_gnet_mismatch, worst of 10 samples
     - >= 0 uS
     - 17.86
     - 15.42
     - 29.97
     - 16.06
     - 21.85
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - ota_ugf
     - >= 200 MHz
     - 443.7
     - 340.1
     - 517.9
     - 458.1
     - 431.8
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - ota_ugf_hot
     - >= 200 MHz
     -
     - 265.4
     -
     -
     -
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - ota_cm_skew (stretch)
     - <= 30 mV
     -
     -
     -
     - 0.7234
     - 6.872
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - ota_noise
     - <= 15 nV/rtHz
     - 4.888
     - 4.796
     - 5.332
     - 4.773
     - 5.067
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - int_pm
     - >= 55 deg
     - 92.34
     - 94.09
     - 92.49
     - 92.02
     - 92.7
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - cmfb_pm
     - >= 45 deg
     - 67.69
     - 63.69
     - 69.31
     - 67.27
     - 69.45
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - startup
     - <= 1000 ns
     - 214
     - 229.5
     - 192.5
     - 214.5
     - 212
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - hd2, worst of 5 samples
     - <= -60 dBc
     - -72.66
     - -73.3
     - -61.33
     - -72.43
     - -70.53
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - hd2_swing
     - >= 190 and <= 210 mV
     - 199.2
     - 199.6
     - 198.1
     - 199.2
     - 199.1
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - state_swing
     - <= 350 mV
     - 231.8
     - 213.4
     - 238.1
     - 234.7
     - 216.1
     - ota, comparator, integrator_rc extracted, rest schematic
     - signoff/jonri.toml
   * - dc_function
     - >= -10 and <= 10 mV
     - -1
     -
     -
     -
     -
     - ota, comparator, integrator_rc extracted, rest schematic
     - signoff/jonri.toml
   * - supply_current
     - <= 1.4 mA
     - 1.247
     -
     -
     -
     -
     - ota, comparator, integrator_rc extracted, rest schematic
     - signoff/jonri.toml
   * - model_agreement
     - <= 0.3 dB
     - 0.0011
     - 0.0012
     - 0.0009
     - 0.001
     - 0.001
     - model against transistors (ota, comparator, integrator_rc extracted, rest schematic)
     - signoff/jonri.toml
   * - slice_startup_settle
     - <= 60 ns
     - 33.78
     - 38.52
     - 27.83
     - 33.81
     - 32.57
     - ota, comparator, integrator_rc extracted, rest schematic
     - signoff/jonri.toml
   * - cmfb_unheld
     - <= 0 flag
     - 0
     - 0
     - 0
     - 0
     - 0
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - hd2_ff_mismatch, worst of 60 samples
     - <= -60 dBc
     -
     -
     - -61.33
     -
     -
     - ota, comparator, integrator_rc extracted
     - signoff/jonri.toml
   * - model_agreement_band
     - <= 0.05 dB
     - 0.0084
     - 0.0077
     - 0.0086
     - 0.0083
     - 0.0077
     - model against transistors (ota, comparator, integrator_rc extracted, rest schematic)
     - signoff/jonri.toml
   * - model_state_replay
     - <= 4 mV
     - 2.274
     - 1.788
     - 1.445
     - 1.772
     - 2.065
     - model against transistors (ota, comparator, integrator_rc extracted, rest schematic)
     - signoff/jonri.toml
   * - model_decisions
     - <= 0 count
     - 0
     - 0
     - 0
     - 0
     - 0
     - model against transistors (ota, comparator, integrator_rc extracted, rest schematic)
     - signoff/jonri.toml
   * - ota_alone_gain
     - >= 40 dB
     - 46.48
     - 45.92
     - 43.27
     -
     -
     - extracted
     - signoff/ota.toml
   * - ota_output_balance
     - <= 2 %
     - 0.1017
     - 0.1017
     - 0.1017
     -
     -
     - extracted
     - signoff/ota.toml
   * - ota_input_balance
     - <= 2 %
     - 0.2742
     - 0.2742
     - 0.2742
     -
     -
     - extracted
     - signoff/ota.toml
   * - comparator_alone_slack
     - >= 0 ns
     - 1.132
     - 0.7695
     - 1.288
     -
     -
     - extracted
     - signoff/comparator.toml
   * - comparator_x_balance
     - <= 0.05 fF
     - 0.0396
     - 0.0396
     - 0.0396
     -
     -
     - extracted
     - signoff/comparator.toml
   * - comparator_y_balance
     - <= 0.2 fF
     - 0.0424
     - 0.0424
     - 0.0424
     -
     -
     - extracted
     - signoff/comparator.toml
   * - rc_alone_tau
     - >= 8.415 and <= 8.585 ns
     - 8.502
     -
     -
     -
     -
     - extracted
     - signoff/integrator_rc.toml
   * - rc_vg_balance
     - <= 2 %
     - 0.155
     - 0.155
     - 0.155
     -
     -
     - extracted
     - signoff/integrator_rc.toml

The stretch rows gate nothing. ota_gain_stretch (46 dB) is missed at ss, ff and fs, and
ota_cm_skew (30 mV) is met.

Curves
------

The plots come from their own runs of ``make plots`` at commit b5358e7, with the OTA, the
comparator and the network extracted unless a caption says schematic. Each plot names its run.

.. figure:: ota_ac.png

   The OTA's gain A = v(out)/v(vg) in the integrator, at the five corners, extracted and schematic
   (``make plots``). The gain row reads it at 10 Hz and the UGF row at ``|A|`` = 1.

.. figure:: state.png

   The slice's state and q over 100 clocks with the 2 MHz, 100 mV input, at tt (``make plots``).

.. figure:: hd2.png

   Output spectrum in the hd2 setup at 200 mV differential peak, tt (``make plots``).

.. figure:: ota_noise.png

   Input-referred noise density of the OTA with its loads, tt (``make plots``).

.. figure:: cmfb_loop.png

   Common-mode loop gain and phase lag, tt (``make plots``).

.. figure:: model.png

   Closed-loop gain of the integrator with the DAC held from 1 to 100 MHz, model against
   transistors, and the model's magnitude and phase error at each corner (``make plots``, which
   runs the model bench).

Python model
------------

jonri/model.py is the slice in equations. The OTA is a transconductor: gm times the input, delayed
by a pole at 1 / (2 pi tau_gm), drives the output node against the net output conductance g_out.
Each output node carries its own drain capacitance, the next stage's 0.5 pF and the comparator's
input, and Cf to the opposite virtual ground. Each virtual ground carries the OTA's gate
capacitances Cgs and Cgd, the network's own capacitance Cvg, Rin from the input and the DAC
resistor with its switches. The two node equations hold the currents through Cf and Cgd in both
directions, so the model's gain in place follows the transistors' above 50 MHz, where the old
single-pole model did not. Static terms up to the fifth order, referred to the OTA input, carry the
offset, HD2 and HD3. The comparator decides on the state at its sampling instant, a measured delay
after the rising edge, against its offset, and the DAC switches after the falling edge with the
measured delay. When it switches, the capacitor across each DAC resistor moves its charge onto the
virtual ground at once, which the model takes as a step of the virtual ground and the state through
the node capacitances. Between those events the loop is linear, so the model steps it exactly with
one matrix exponential per interval. OTA noise (white and flicker) and the
4kTR noise of the resistors enter as seeded samples. ngspice has no periodic noise analysis, so this
noise is an estimate from .noise.

Every parameter comes from a deck of one block alone, which the model bench (jonri/modelbench.py,
jonri/blocks.py, decks in benches/model/) runs at the same corner and sample through the header and
cells that signoff supplies. It reads no file that another bench wrote, and no parameter comes from
a closed loop.

.. list-table:: Block decks behind the parameters
   :header-rows: 1

   * - deck
     - what it simulates
     - parameters
   * - ota.sp
     - the OTA alone, each pin driven through 1 F with the operating point held by 1 GH inductors,
       inputs driven with the outputs held and then the reverse, 1 MHz to 1 GHz
     - gm and Cgs from Y11 and Y21, Cgd from Y12, g_out and Cout from Y22, tau_gm from the
       imaginary part of Y21 up to 100 MHz, Cload from the current into the 0.5 pF and the
       comparator (held in evaluation, latch decided)
   * - network.sp
     - integrator_rc and the DAC held at q high, every pin driven by a source at vcm, then the two
       references driven in opposite phase
     - Rin, Rdac with its switches, Cf and Cvg, the network's own capacitance at the outputs (added
       to the load), and Cdac from the current that the references drive into the virtual grounds
       beyond the resistors' own
   * - network_hd2.sp
     - the same network in the hd2 setup (DAC resistors at vcm, 20 kOhm across each Cf)
     - the same, and Rfb, for the linearity record only
   * - transfer.sp
     - the OTA alone, its outputs held from 400 mV apart one way to 400 mV the other with their
       common mode left to the CMFB, and its input set so that they carry no current
     - offset and the static terms k2 to k5, and the DC gain as a check of g_out
   * - noise.sp
     - the OTA alone with its loads, .noise from 1 kHz to 100 MHz
     - white and flicker terms of the input noise
   * - offset.sp
     - the comparator through the slice's delay cell and clock buffer, a coarse ramp and then a fine
       ramp of 0.05 mV a clock each way
     - comparator offset
   * - aperture.sp
     - the comparator through the same clock path, loaded as in the slice, with a 20 mV step whose
       arrival about the rising edge is bisected ten times
     - sampling delay, the arrival at which the decision flips
   * - edges.sp
     - the decision path (delay cell, clock buffer, comparator, flip-flop, DAC) with a square input,
       the DAC's ports held at vcm, so that the switch nodes carry the resistors and their charge path
     - DAC delay each way, the worst switch
   * - loop.sp
     - the closed-loop integrator with the DAC held
     - none, it is the transistors' side of model_agreement and model_agreement_band

The model bench checks each fit and fails on a wrong sign or a response that the model cannot
describe: a transconductance that leads its input, a real part of Y21 that moves by more than 3%
below 100 MHz, a negative capacitance, a conductance across Cf where the network has none, or a DC
gain that differs from gm/g_out by more than a factor of two.

.. list-table:: Parameters and agreement at the corners (model bench in the sign-off run at commit 78350d3, all three drawn cells extracted, printed by doc/results.py --model)
   :header-rows: 1

   * - parameter
     - from
     - tt
     - ss
     - ff
     - sf
     - fs
   * - gm (mS)
     - ota.sp
     - 3.961
     - 3.268
     - 4.31
     - 4.059
     - 3.88
   * - g_out (uS)
     - ota.sp
     - 18.71
     - 16.62
     - 30.32
     - 16.79
     - 22.87
   * - A0 = gm/g_out (dB)
     - ota.sp
     - 46.51
     - 45.88
     - 43.05
     - 47.67
     - 44.59
   * - tau_gm (ps)
     - ota.sp
     - 113.8
     - 127.8
     - 110
     - 112.2
     - 115
   * - Cgs (pF)
     - ota.sp
     - 1.388
     - 1.312
     - 1.446
     - 1.399
     - 1.378
   * - Cgd (pF)
     - ota.sp
     - 0.0663
     - 0.0643
     - 0.0699
     - 0.0668
     - 0.0659
   * - Cout (pF)
     - ota.sp
     - 0.2867
     - 0.2938
     - 0.2791
     - 0.2864
     - 0.2872
   * - Cload (pF)
     - ota.sp
     - 0.5912
     - 0.5886
     - 0.5933
     - 0.5902
     - 0.5922
   * - Rin (kOhm)
     - network.sp
     - 5.001
     - 4.866
     - 5.09
     - 5.001
     - 5.001
   * - Rdac with switches (kOhm)
     - network.sp
     - 5.086
     - 5.077
     - 5.135
     - 5.083
     - 5.088
   * - Cf (pF)
     - network.sp
     - 1.699
     - 1.866
     - 1.531
     - 1.699
     - 1.699
   * - Cvg, Cdac included (pF)
     - network.sp
     - 0.2139
     - 0.2194
     - 0.2053
     - 0.214
     - 0.2138
   * - Cdac across each DAC resistor (fF)
     - network.sp
     - 75.8
     - 78.81
     - 68.63
     - 75.91
     - 75.67
   * - Rin Cf (ns)
     - network.sp
     - 8.495
     - 9.081
     - 7.794
     - 8.495
     - 8.495
   * - DC gain (dB)
     - transfer.sp
     - 46.24
     - 45.35
     - 42.79
     - 47.52
     - 43.84
   * - k3 (1/V2)
     - transfer.sp
     - 0.008274
     - 0.00573
     - 0.02358
     - 0.008639
     - 0.009938
   * - k5 (1/V4)
     - transfer.sp
     - 0.0681
     - 0.02321
     - 0.1741
     - 0.06266
     - 0.09057
   * - white noise (nV/rtHz)
     - noise.sp
     - 3.703
     - 3.72
     - 3.904
     - 3.631
     - 3.763
   * - noise at 1 MHz (nV/rtHz)
     - noise.sp
     - 4.888
     - 4.796
     - 5.332
     - 4.773
     - 5.067
   * - comparator offset (mV)
     - offset.sp
     - 0.151
     - 0.076
     - 0.177
     - 0.101
     - 0.151
   * - sampling delay after the rising edge at clk (ns)
     - aperture.sp
     - 0.5064
     - 0.6232
     - 0.441
     - 0.5136
     - 0.5017
   * - DAC delay, q rising (ns)
     - edges.sp
     - 0.47
     - 0.698
     - 0.346
     - 0.457
     - 0.486
   * - DAC delay, q falling (ns)
     - edges.sp
     - 0.447
     - 0.659
     - 0.337
     - 0.441
     - 0.458
   * - transistors at 20 MHz (dB)
     - loop.sp
     - -2.182
     - -2.935
     - -1.458
     - -2.15
     - -2.219
   * - model at 20 MHz (dB)
     - model
     - -2.181
     - -2.934
     - -1.457
     - -2.149
     - -2.218
   * - error at 20 MHz (dB)
     - model_agreement
     - 0.0011
     - 0.0012
     - 0.0009
     - 0.001
     - 0.001
   * - worst error, 1 to 100 MHz (dB)
     - model_agreement_band
     - 0.0084
     - 0.0077
     - 0.0086
     - 0.0083
     - 0.0077
   * - worst phase error, 1 to 100 MHz (deg)
     - printed
     - 3.24
     - 3.049
     - 3.341
     - 3.243
     - 3.23
   * - state on the transistors' bits, worst (mV)
     - model_state_replay
     - 2.274
     - 1.788
     - 1.445
     - 1.772
     - 2.065
   * - decisions missed on the replayed state
     - model_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - replayed state nearest the offset at a sampling instant (mV)
     - printed
     - 0.116
     - 0.264
     - 0.236
     - 0.005
     - 0.021
   * - 100-clock peak, model - transistors (mV)
     - printed
     - -16.24
     - -1.46
     - 3.34
     - -14.73
     - 6.77

The agreement is close because each part of the loop is described where it matters: the input
resistor and the DAC resistor carry the low frequencies, Cf and Rin set the integrator's slope, and
above 50 MHz the OTA's finite gm, its delay and the feedforward through Cgd and Cf take over. The
transconductance delay of 110 to 128 ps (tau_gm) is what the old single pole lacked. The model's
state on the transistors' own bits, started from their y and e, stays within 2.3 mV over the 100
clocks of the state testbench, and none of its own decisions on that state differs from theirs
where the state is more than 4 mV from the offset. Its closed-loop 100-clock peak can still differ by tens of millivolts, because one
decision near zero that goes the other way moves the rest of the trajectory, so that figure is
printed and gates nothing.

Long records
------------

``make records`` runs the model's long records outside CI and doc/records.rst keeps them with the
transistor runs they are compared with (its run of 2026-12-25 08:22 UTC at commit 53d9987, 3491 s
of wall time, the OTA's first drawing extracted, rest schematic). They were not rerun with the
redrawn OTA, the drawn comparator and network, or the smaller load inverters.

**State swing.** The model runs the slice for 100,000 clocks with the 2 MHz, 100 mV input at the
five corners and the 40 crossings, with its noise off and on, and the state testbench runs beside
it at the five corners and the ten bcs, -20 C crossings. Over the first 100 clocks the model's
peak lies from 24.6 mV below to 16.4 mV above the transistors', because a decision near zero that
goes the other way moves the rest of the trajectory, and the two give the same verdict on 350 mV
at every point. Over 100,000 clocks with noise the model peaks at 338.1 mV at worst (ff, bcs
passives, -20 C, 1.26 V), and it meets 350 mV at every point.

**DC record.** The state testbench runs 400 clocks at tt with a held +120 mV input, and the model
replays the transistors' own q from their y and e at the first edge. The replayed state is within
1.34 mV of the transistors' over the first 100 clocks and 2.66 mV over all 400, and no decision of
the model differs. Both bitstreams have a mean of 0.6, so both give 120 mV as the mean times the
DAC level, the same count of high decisions.

**Mismatch.** Under 8 fixed-seed samples at tt, ss and ff every block deck, the comparator's ramp
included, takes the sample, and the model runs 10,000 clocks. The comparator's offset spans -4.9
to 7.1 mV at ff, and the highest peak with noise is 258.0 mV (ff, sample 4, the 7.1 mV
comparator). The state testbench also runs under ff sample 11, whose comparator has the largest
offset in offset.sp (-8.5 mV). The model replays it within 2.19 mV, but 4 of its decisions differ
from the transistors', at states of -3.3 to +2.2 mV. The kit draws the comparator's mismatch in
another order in the slice than in offset.sp, and in this record the slice decided low up to
+2.23 mV and high from +4.15 mV, so its comparator flips near +3 mV where the model's flips at
-8.5 mV (the record replayed again from its run folder with the sample's parameters). The
transistors peak at 235.7 mV and the model at 232.8 mV over 100 clocks.

**Linearity.** In the hd2 setup the model gives HD2 and HD3 against the output peak for 25
mismatch samples at ss and at ff, and the hd2 testbench runs at the same samples. The OTA is the
first instance in both decks, so it takes the same mismatch draws (tests/test_ota_draws.py). At
the worst sample the model gives -64.32 dBc against the transistors' -64.27 dBc at ss, and -64.22
against -63.90 dBc at ff. Where the transistors give more than -80 dBc, the model is within
3.1 dB at ss and 2.2 dB at ff, and HD3 within 1.8 dB everywhere. No row of the specification
holds HD3.

Mismatch
--------

Sign-off holds the net output conductance under 10 fixed-seed mismatch samples and HD2 under 5 at
every corner, and HD2 under 60 at ff (hd2_ff_mismatch). ``make mismatch`` takes more samples
outside CI and doc/mismatch.rst records them (its run of 2026-12-25 at commit 78350d3, all three
drawn cells extracted). Every sample meets its row.

.. list-table::
   :header-rows: 1

   * - figure
     - samples
     - mean and sigma
     - worst sample
     - limit
   * - g_net at tt
     - 50
     - 18.73 and 0.85 uS
     - 17.08 uS
     - >= 0 uS
   * - g_net at ss
     - 50
     - 16.65 and 1.02 uS
     - 14.66 uS
     - >= 0 uS
   * - g_net at ff
     - 50
     - 30.19 and 0.69 uS
     - 28.50 uS
     - >= 0 uS
   * - g_net at sf
     - 50
     - 16.76 and 0.83 uS
     - 15.03 uS
     - >= 0 uS
   * - g_net at fs
     - 50
     - 22.90 and 0.91 uS
     - 21.00 uS
     - >= 0 uS
   * - DC gain, worst corner (ff)
     - 50
     - 43.09 and 0.20 dB
     - 42.60 dB
     - >= 40 dB
   * - HD2 at ss
     - 120
     - -83.2 and 7.3 dBc
     - -69.92 dBc (sample 71)
     - <= -60 dBc
   * - HD2 at ff
     - 120
     - -77.9 and 10.1 dBc
     - -61.33 dBc (sample 2)
     - <= -60 dBc

Without mismatch HD2 is below -98 dBc. A sample's HD2 comes from its mismatch, mostly through the
output offset, which the hd2 loop makes about nine times the OTA's input offset and which moves the
swing along the OTA's compressing transfer. At ff HD2 grows by about 7.9e-5 a millivolt of output
offset, so it would reach -60 dBc near 12.7 mV, about four times the 3.22 mV sigma of the 120
samples. The worst sample, ff sample 2, has 11.4 mV (doc/sizing.rst, Linearity and noise). The
model carries the effect as the second-order term of each sample's DC transfer.

The comparator's offset under mismatch is recorded on its schematic in doc/mismatch.rst (16
samples at each locked corner). The extracted comparator at tt has a systematic offset of
+0.151 mV, and over the same 16 seeds a mean of 0.62 mV, a sigma of 3.05 mV and a worst sample of
6.10 mV (seed 10), against a sigma of 3.16 mV on the schematic (``python3 -m jonri.offsets run``
with the header and cells of a signoff sim at commit 10d4286, all three cells extracted). The
extracted netlist numbers its devices differently, so a seed draws differently than on the
schematic.

Crossings of the ranges
-----------------------

The locked corners take each process at one supply and temperature. ``make crossings`` runs every
block's shortest bench at the 40 crossings of the ranges (each process with wcs and with bcs
passives, at -20 and 85 C and at 1.14 and 1.26 V) with the three drawn cells extracted, and
doc/crossings.rst records them (its run at commit cc920ad, before the load inverters were made
smaller; it was not run again. It took 49 minutes with six simulations at a time). Every binding
row held at every crossing in that run. The closest are listed below.

.. list-table:: Closest crossings (transistors, the three drawn cells extracted): the run at
   cc920ad, with the OTA's earlier loads, except hd2, which is the sign-off run at 78350d3
   :header-rows: 1

   * - row
     - worst
     - at
     - limit
   * - state_swing
     - 331.5 mV
     - fs, bcs passives, -20 C, 1.26 V
     - <= 350 mV
   * - ota_gain
     - 42.55 dB
     - ff, bcs passives, 85 C, 1.14 V
     - >= 40 dB
   * - hd2_ff_mismatch, worst of 60 samples
     - -61.33 dBc
     - ff, bcs passives, 85 C, 1.26 V
     - <= -60 dBc

The state bench at the crossings runs at zero input phase. The peak over 100 clocks depends on the
phase of the input against the clock, most at the bcs, -20 C crossings where Rin Cf is 5.62 ns, and
Open items says how far the phase record goes. The comparator decides 1 mV in 0.978 to 1.934 ns
over the crossings, and its least slack to the falling edge is 0.566 ns (ss, wcs passives, 85 C,
1.14 V).

Layout
------

The OTA, the comparator and the integrator's network are drawn, each by a short script in
layout/ that runs in batch Magic, places the kit's device generators and draws every strap, rail
and via array at coordinates written in the script. ``make layout`` writes build/layout/CELL.gds
for each. The DAC's switches and drivers and the kit cells stay schematic, with the kit's junction
areas and estimated wire loads (circuits/dac.spice and circuits/slice.spice).

.. list-table:: Drawn cells
   :header-rows: 1

   * - cell
     - script
     - size (um)
     - configuration
   * - OTA
     - layout/ota.tcl
     - 52.5 x 100.7
     - signoff/ota.toml
   * - comparator
     - layout/comparator.tcl
     - 12.9 x 20.75
     - signoff/comparator.toml
   * - integrator network (input and DAC resistors, Cf, charge path)
     - layout/integrator_rc.tcl
     - 45.4 x 227.4
     - signoff/integrator_rc.toml

Each configuration gives its cell zero DRC errors in the kit's deck, an LVS match against its
schematic, and the extraction that every run of the slice simulates. Its rows are in Performance.

.. figure:: ota_layout.png

   The drawn OTA (``make layout-png``).

In the OTA the load, sense and helper devices of the two halves and their wiring are mirror images
about the centre line. The input inverters and the CMFB pair and mirror are each one interleaved
array (A B B A) with a dummy finger at each end. Each input array is also symmetric top to bottom.
The inp device has its gate and drain straps above the sources and leaves to the left, the inn
device the same below and to the right, and a supply shield runs along either side, so inp and
inn have the same neighbours and outp and outn run about 16 um apart. The CMFB tail, its bias
device and the bias resistor are single devices on the centre line and are not mirrored. The two
averaging resistors are interleaved segments of one array (A B B A), so outp's end lands on segment
38 and outn's on segment 0, which is close to but not exactly a mirror.

Every row's supply reaches the vdd and vss spines (Metal3, 2 um) on Metal2 rails of 0.8 to 2 um,
with via arrays at every join, each sized for the row's current at ff, 85 C and 1.26 V from the
extracted cell (doc/sizing.rst, Supply rails). layout/ota.tcl and layout/comparator.tcl write each
rail's current beside its width and cut count and stop with an error below the kit's density
(1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a cut).

.. figure:: comparator_layout.png

   The drawn comparator (``make layout-png``).

The comparator's input pair is a cross quad (A B over B A) with a dummy finger at each end of
each row. Every other shape is drawn at x and at -x, so the latch, the precharge devices, the
output inverters and the SR latch are exact mirror images, including the crossings of the
cross-coupled wires, where both nets change layer the same way. This matters more here than
anywhere else. On a copy of the schematic at tt, 0.1 fF more on xa, or 0.5 fF more on ya, made a
+1 mV input decide negative. The clock runs on the outer spines and never crosses inp or inn, and
p taps surround the cell.

.. figure:: integrator_rc_layout.png

   The drawn integrator network (``make layout-png``).

The four rsil resistors (inp and swp to vgp, inn and swn to vgn) are one array of 34 segments,
eight a resistor and a dummy tied to vss at each end. The segments run in quads rin rdac rdac rin,
and the quads go p n n p n p p n, so all four resistors share one centroid, and the DAC level
tracks the input resistors. Each feedback capacitor is four cap_cmim units of 30 x 9.33 um in the
order p n n p n p p n, with a dummy unit at each end of the column. The charge-path capacitors sit
between the array and the column. The cell is a mirror image about a vertical axis, with each
side's vg and out lines on its own side, and a vss track on either side of the two switch-node
tracks.

.. list-table:: Wiring of the matched nets in the extractions (balance bench in the sign-off runs of the three cells at 78350d3, extracted)
   :header-rows: 1

   * - cell
     - nets
     - wiring (fF)
     - difference
     - row
   * - OTA
     - outp, outn
     - 52.73, 52.68
     - 0.10%
     - ota_output_balance, at most 2%
   * - OTA
     - inp, inn
     - 65.74, 65.56
     - 0.27%
     - ota_input_balance, at most 2%
   * - OTA
     - outp to inp, outn to inn (same phase)
     - 1.19, 1.22
     -
     - printed
   * - comparator
     - xa, xb
     - 4.070, 4.031
     - 0.040 fF
     - comparator_x_balance, at most 0.05 fF
   * - comparator
     - ya, yb
     - 4.833, 4.791
     - 0.042 fF
     - comparator_y_balance, at most 0.2 fF
   * - network
     - vgp, vgn
     - 36.09, 36.03
     - 0.16%
     - rc_vg_balance, at most 2%
   * - network
     - outp, outn
     - 37.92, 38.03
     - 0.27%
     - printed

Two of the kit's rules are also measured by our own script, jonri/kit_rules.py, on the GDS that
``signoff extract`` writes for each cell. It runs in CI and found no violation in any cell
(``make kit-rules`` in the same ``make test``).

.. list-table:: Kit rules on the drawn cells (``make kit-rules``)
   :header-rows: 1

   * - rule
     - OTA
     - comparator
     - network
   * - LU.b, N+ outside an n-well within 20 um of a substrate tie
     - 13 N+ areas, farthest point 4.76 um from a tie
     - 11 N+ areas, farthest point 5.82 um from a tie
     - no N+ area
   * - Metal1, 0.22 um beside a line wider than 0.3 um over a run above 1 um
     - 0 violations
     - 0 violations
     - 0 violations
   * - Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um over a run above 1 um
     - 0 violations
     - 0 violations
     - 0 violations
   * - Metal1 to Metal5, 0.6 um where width and run pass 10 um
     - 0 violations
     - 0 violations
     - 0 violations
   * - TopMetal2, 5 um beside a line wider than 5 um over a run above 50 um
     - not used
     - not used
     - not used

Verification
------------

``make test`` is what CI runs (.ci/run on a clean machine). It runs the unit tests, draws the three
cells, measures the two kit rules on each, and runs ``signoff run`` on signoff/jonri.toml,
signoff/comparator.toml, signoff/integrator_rc.toml and signoff/ota.toml, each whole. Each planted
fault is a patch that signoff applies to a copy of the project, and each must turn a passing item
into a failing one.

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
   * - dac_switch_reference
     - the PMOS switch from refp to swn copied from its neighbour with its reference left on refn,
       so while q is high swn is pulled to both references
     - dc_function
   * - cross_gate_own_drain
     - a cross-coupled load gate wired to its own drain in the OTA's layout
     - lvs

Open items
----------

signoff/pending is empty. It holds what is not met, and every sign-off run prints it.

Every binding row was met at all 40 crossings of the specification's ranges with the three drawn
cells extracted (doc/crossings.rst, ``make crossings`` at commit cc920ad, before the load inverters
were made smaller; it was not run again). In that run the state was highest at the bcs, -20 C
crossings, 331.5 mV at worst at zero input phase.

The phase record at the bcs, -20 C crossings (doc/crossings.rst, "Input phase at the bcs cold
crossings") is that of the OTA's first drawing, with the comparator and the network schematic. There
the state met 350 mV at every input phase run at both supplies, and the model's worst over 360
phases was under it. With all three cells extracted, the state at the transistors' worst phase of
that record (ff, 1.26 V, 135 degrees) was 334.2 mV, against 340.5 mV in the record (signoff sim of
sweeps/phases.toml at commit 10d4286). ``make phases`` ran again at commit 78350d3 with all three
cells extracted and the present loads, and its table was not written into doc/crossings.rst. In that
run the state bench peaked at 340.4 mV at worst (ff, 1.26 V, over eight phases) and the model's
worst over 360 phases was 339.4 mV. The transistors' worst at each crossing, plus the model's rise
from its worst at the eight phases to its worst over 360, gives at most 344.2 mV (tt, 1.26 V), as
doc/failures.rst (HD2 of -57.5 dBc at ff under mismatch) records.
