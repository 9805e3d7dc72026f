OTA sizing
==========

The OTA is a Nauta transconductor built from sg13_lv inverters. The input, sense, CMFF and
helper inverters are scaled copies of one inverter, with the NMOS at L = 2 um, the PMOS at
L = 1 um and Wp/Wn = 4. Because the copies share a current density, the sense and helper currents
follow the input inverters across the corners. The load inverters keep the same width ratios but
run shorter (see below), because their gates sit on the outputs. Figures in these notes come from
the schematic, with the kit's junction areas, unless they say extracted.

Device data
-----------

The device sweep is ``make devices`` (sweeps/devices.sp at each corner, schematic models). Each
device sits at vgs = vds = vdd/2 with W = 10 um.

.. list-table:: Current density (uA/um), gm/ID (1/V) and gm/gds at vdd/2
   :header-rows: 1

   * - device
     - tt
     - ss
     - ff
   * - nmos, L = 0.5 um
     - 39.2, 5.6, 24
     - 23.3, 7.9, 26
     - 53.0, 4.1, 20
   * - nmos, L = 1 um
     - 24.5, 5.2, 28
     - 16.5, 7.1, 31
     - 30.4, 3.9, 24
   * - nmos, L = 2 um
     - 13.9, 4.9, 34
     - 10.1, 6.6, 37
     - 16.4, 3.9, 30
   * - nmos, L = 3 um
     - 9.7, 4.8, 38
     - 7.4, 6.4, 41
     - 11.3, 3.8, 34
   * - pmos, L = 0.5 um
     - 4.58, 7.7, 68
     - 1.98, 12.1, 83
     - 8.44, 5.4, 54
   * - pmos, L = 1 um
     - 2.56, 7.5, 108
     - 1.16, 11.6, 133
     - 4.53, 5.2, 85
   * - pmos, L = 2 um
     - 1.34, 7.4, 171
     - 0.62, 11.3, 210
     - 2.33, 5.2, 134

The PMOS carries about a tenth of the NMOS current per um, and the NMOS gm/gds stays between 20
and 41 at any length. With widths fixed at tt, an inverter with the NMOS at 2 um and the PMOS at
1 um has g_ds/gm between 1.69% (ss) and 1.89% (ff) in this sweep. Both at 1 um give 1.93% to
2.19%, and both at 2 um give a smaller spread but four times the PMOS gate. The 2/1 pair is the
best trade between that spread and the input capacitance. Wp/Wn = 4 keeps the trip point of a
diode-connected copy between 0.47 and 0.52 of vdd at every corner (plain run of one copy,
schematic). The 5.4 that balances the currents at tt puts the ff trip point at 0.54 of vdd, which
drives the helper pair hard enough to double its output conductance.

Unity-gain frequency
--------------------

Measured in place, the OTA reaches unity gain where gm = 2 pi f sqrt(CL^2 + 2 CL Cf). At ss the
feedback capacitor is 1.87 pF (cap_cmim at wcs plus the input overlap). The input devices sit in
strong inversion at vdd/2 (gm/ID of 5 to 7), so gm only grows with W/L and current, and the slow
corner is slowest at its hot end. With ss devices, wcs passives, 1.14 V and 85 C the first cut drew
the same current as at -20 C, but its input gm fell from 2.75 to 2.17 mS and the UGF was 176 MHz.
Back-computed, each output then carried 0.84 pF, of which the load inverters' gates and the 120 fF
averaging capacitors were most of what is not the 0.5 pF next stage.

The OTA was resized at that point, with these steps (doc/failures.rst has each attempt):

- Input inverters 1.2 times wider: 27.6/2 um (NMOS, 4 fingers) and 110.4/1 um (PMOS, 12
  fingers), 2.58 mS at ss and 85 C. The even finger counts let the layout interleave the two sides.
- Load inverters shorter at the same W/L: the diode NMOS at L = 2 um, the cross NMOS at 1.5 um and
  both load PMOS at 0.8 um. This removed about a third of the load gate area on each output.
- Helper pair at 0.28 of an input inverter instead of 0.32, which takes its drains off the outputs
  and lowers g_ds,total, and 96 fF averaging capacitors instead of 120 fF.

Each input device still has 55 um2 (NMOS) and 110 um2 (PMOS) of gate, far above the 10 um2 of the
noise budget. The loads were later cut to about a quarter of their width for HD2 (see Linearity
and noise), which took another 0.17 pF off each output (Cout of the model bench, 0.46 to 0.29 pF at
tt). With slow devices at 85 C and 1.14 V the UGF is now 295.4 MHz on the schematic (plain run of
ota_ac at 78350d3) and 265.4 MHz extracted (ota_ugf_hot, sign-off run at 78350d3). Both are read as
v(out)/v(vg) in place, which counts the current that Cf feeds forward, and the smaller the output
capacitance, the more it reads above the OTA's own crossing. With the loop broken at the OTA inputs
and the network's virtual-ground side on a copy of the OTA's input, the extracted OTA crosses unity
at 241.5 MHz there, against 220.1 MHz before the loads were cut (a deck of our own at 78350d3, not
part of the project).

Output conductance
------------------

The diode loads are 0.0275 and the cross loads 0.05 of an input inverter in width. They are kept
this small for linearity (see Linearity and noise), and the excess of 0.0225 is what cancels the
output conductance. They run shorter than the input devices (diode NMOS 2 um, cross NMOS 1.5 um,
both PMOS 0.8 um), which keeps their gates off the outputs. The diode NMOS is longer than the cross
NMOS, so its gm falls against the input gm from ss to ff. That raises the cross excess at ff, where
g_ds,total is highest, and narrows the corner spread of g_net. The CMFB averaging resistors add a
fixed 5 uS per side, which the excess also cancels.

The table is read at the ota_ac operating point at each corner. g_net and the gain are the bench's
own figures in a plain run at 78350d3 (``signoff sim signoff/jonri.toml ota_ac --schematic``), and
the device columns come from ``make gnet-table`` (sweeps/gnet_table.sp, the same operating point
with device probes). The resistor column is the remainder.

.. list-table:: Net output conductance per side, in percent of the input gm (schematic)
   :header-rows: 1

   * - corner
     - gm_in (mS)
     - g_ds,total
     - g_m,cross - g_m,diode
     - averaging resistors
     - g_net
     - DC gain (dB)
   * - tt
     - 3.96
     - 2.49
     - 2.14
     - 0.13
     - 0.47
     - 46.5
   * - ss
     - 3.27
     - 2.39
     - 2.02
     - 0.14
     - 0.51
     - 45.8
   * - ff
     - 4.31
     - 2.78
     - 2.21
     - 0.13
     - 0.70
     - 43.1
   * - sf
     - 4.06
     - 2.42
     - 2.13
     - 0.13
     - 0.42
     - 47.6
   * - fs
     - 3.88
     - 2.61
     - 2.15
     - 0.13
     - 0.59
     - 44.6

g_net stays between 0.42% and 0.70% of gm. At sf it lies just under the 0.45% we aimed for, and the
mismatch runs show that this costs nothing: over 50 samples per corner the lowest g_net is 14.66 uS
(ss) with a sample sigma of 0.69 to 1.02 uS (``make mismatch`` at 78350d3, extracted), so g_net
stays positive by more than 14 sigma. The stretch gain of 46 dB is met at tt and sf only.

Common mode
-----------

The CMFF sense inverters are 0.0134 of an input inverter per input and the cmff diode is 0.0075,
so node cmff moves about 3.6 times the input common-mode error. The helper pair at 0.28 turns that
back into the full input current, because 2 x 0.0134 x 0.28/0.0075 = 1. The cmff diode is kept
this small because its conductance divides the CMFB loop gain. Node cmff sits between 0.36 and
0.55 of vdd across the corners (make gnet-table at 78350d3).

The CMFB senses the output common mode through two 200 kOhm rppd resistors with 96 fF of cap_cmim
across each. A first cut summed the currents of two weak-inversion transistors, one per output,
and that sensor follows the larger output rather than the mean. At 200 mV differential peak it
produced a common-mode step at 2 MHz, which mismatch converted into HD2 of -45 dBc at ss. The pair
is 40/0.5 um per side, with a 32/1 um PMOS mirror. An 18 uA bias set by rppd is mirrored 1:14 into
a 248 uA tail (tt), sized for a 50 MHz crossing at ff on the schematic with the loads at their
former size (50.8 MHz).

.. list-table:: CMFB loop (cmfb_loop) and output CM error (ota_ac), sign-off run at 78350d3, three cells extracted
   :header-rows: 1

   * - corner
     - DC loop gain (dB)
     - UGF (MHz)
     - phase margin (deg)
     - output CM error (mV)
   * - tt
     - 31.4
     - 66.4
     - 67.7
     - 3.0
   * - ss
     - 33.5
     - 72.4
     - 63.7
     - 4.9
   * - ff
     - 29.5
     - 56.2
     - 69.3
     - 3.3
   * - sf
     - 31.5
     - 61.2
     - 67.3
     - 0.7
   * - fs
     - 30.7
     - 70.7
     - 69.5
     - 6.9

The load inverters set most of the outputs' common-mode conductance, so cutting them to a quarter
raised the loop gain by about 8 dB and moved the crossing from 45 to 60 MHz up to 56 to 72 MHz.
The margin fell by 8 to 10 degrees and is 63.7 degrees or more at every corner. The second pole of the loop is the PMOS mirror, and a 64/2 um mirror had given 44
degrees with ss devices and bcs passives. The CM error is mostly the pair's systematic offset.

Linearity and noise
-------------------

HD2 at 200 mV differential peak and 1 MHz comes from each sample's mismatch. The hd2 loop has a
noise gain of about nine (20 kOhm against Rin in parallel with Rdac), so the OTA's input offset
appears nine times larger at the output, and the swing then sits off centre on the OTA's transfer.
That transfer compresses, mostly because the cross pair loses part of its negative conductance as
the outputs swing, when the device whose gate is high and drain low nears triode. The offset turns
this third-order compression into second order. The effect is largest at ff, where the overdrive is
highest, and it scales with the size of the cross pair, while the length of a load device hardly
moves it. The loads are therefore kept small, and only their excess over each other is set by
g_net. In a DC sweep of the schematic core at ff with the outputs forced 200 mV apart, the net
output conductance per side averages 30.8 uS against 25.4 uS at balance, where the loads at their
former size (0.11 and 0.135) gave 35.2 against 26.9 uS (doc/failures.rst has the attempts).

Over 120 samples at ff, HD2 grows with the output offset by about 7.9e-5 (-82 dB) a millivolt and
would reach -60 dBc near 12.7 mV, about four times the 3.22 mV sigma of the output offset. The
worst of those samples gives -61.33 dBc (sample 2, 11.4 mV of offset), and the worst at ss
-69.92 dBc (``make mismatch`` at 78350d3, extracted, doc/mismatch.rst). Sign-off holds 60 of the
ff samples to -60 dBc in the row hd2_ff_mismatch, and five samples a corner in the hd2 row.

The input-referred noise at 1 MHz is 4.8 to 5.3 nV/rtHz over the corners (ota_noise, sign-off run
at 78350d3).

The OTA draws 1.16 mA at tt in place (idd_ota_ma of ota_ac, sign-off run at 78350d3). Alone in
the ota_open setup its NMOS devices carry 0.72 mA in the input inverters, 0.05 mA in the loads,
0.15 mA in the CMFF sense, diode and helper pair and 0.26 mA in the CMFB with its bias (schematic
at 78350d3, in a deck of our own with a 0 V probe at each source). The CMFF is under
its 0.20 mA budget (JONRI architecture, Budgets) since the helper went to 0.28, and the CMFB is
well over its 0.06 mA, to reach a 50 MHz loop crossing. The slice draws 1.25 mA at tt against the
1.4 mA row (dc, sign-off run at 78350d3).

Transmission gates
------------------

Each DAC switch is a transmission gate of a 32/0.13 um NMOS (ng = 8) and a 96/0.13 um PMOS
(ng = 24). One gate only ever conducts between its own reference and the DAC resistor, so it is
sized at ss, -20 C, 1.14 V for 250 Ohm or less at the reference it passes (vcm - 100 mV for the
refn path, vcm + 100 mV for the refp path). The sweep is ``make tg`` (sweeps/tg_ron.sp, schematic
models), with the gate fully on and 1 mV across it.

.. list-table:: Transmission-gate on-resistance (Ohm), sweeps/tg_ron.sp
   :header-rows: 1

   * - corner
     - refn path at vcm - 100 mV
     - refp path at vcm + 100 mV
     - highest over vcm +- 100 mV
   * - ss
     - 199
     - 202
     - 649 at 0.574 V
   * - tt
     - 88
     - 80
     - 109
   * - ff
     - 46
     - 42
     - 47
   * - sf
     - 94
     - 68
     - 105
   * - fs
     - 79
     - 93
     - 113

At ss near mid-rail neither device of the gate has much overdrive, and the on-resistance peaks at
649 Ohm. A gate sees that voltage only while its side of the resistor swings from one reference to
the other, so the peak slows the switching edge and does not change the settled DAC level. Its
cost is inside the falling-edge-to-DAC delay that the state bench measures (0.70 ns at ss against
the 0.8 ns budget). Holding 250 Ohm across the whole range would take gates about 2.6 times wider,
and twice their 0.23 pF load on each kit buffer.

All four gates have the same size. A first cut made the refn-path gates NMOS-heavy and the
refp-path gates PMOS-heavy, and the unequal charge from the gq and gqb edges kicked swp - swn to
0.86 V at each switch. With equal gates the kicks cancel.

Comparator latch and clock path
-------------------------------

The latch PMOS XM5/XM6 set the comparator's offset under mismatch at ff: the kit draws each
device's length with an absolute sigma of 2 nm, which is 1.5% of 0.13 um and 0.5% of 0.4 um. They
are now 2/0.4 um in two fingers. The longer devices regenerate more slowly, and the comparator
now samples later, so the length and width were chosen on the slack to the falling edge, from
plain runs of benches/comparator.sp with the clock path (uncommitted tree at 13614ac,
2026-12-25, schematic):

.. list-table:: Latch PMOS against the comparator's slack to the falling edge (ns)
   :header-rows: 1

   * - XM5/XM6
     - tt
     - ss
     - ff
   * - 2/0.13 um
     - 1.608
     - 1.276
     - 1.680
   * - 2/0.4 um
     - 1.206
     - 1.172
     - 1.349
   * - 4/0.4 um
     -
     - 1.087
     -
   * - 6/0.4 um
     -
     - 0.994
     -

Wider latch PMOS load ya and yb and cost slack, so they stay at 2 um. The locked
comparator_alone_slack row judges the drawn comparator on this bench and asks for 0 ns or more at
tt, ss and ff. The schematic with its wire estimates gave 1.206 ns at tt (plain run at 9ed77fd),
1.172 ns at ss (-20 C, 1.14 V) and 1.349 ns at ff (85 C, 1.26 V), and 0.666 ns at the worst of the
40 crossings (ss, 85 C, 1.14 V), from ``make crossings`` at 76c98cb. The extracted comparator
gives 1.132, 0.770 and 1.288 ns (``signoff run signoff/comparator.toml`` in the clean-clone
``make test`` at cc920ad). Most of the loss at ss is on the +1 mV channel, which the extracted
cell's systematic offset of +0.15 mV at tt opposes (``python3 -m jonri.offsets run`` with the
header and cells of a signoff sim at 10d4286, the offset deck's nominal run). With 2/0.4 um the
comparator decides a 1 mV input 1.294 ns (tt), 1.328 ns (ss) and 1.151 ns (ff) after the clock
port's edge, and draws 31.8, 21.5 and 40.7 uA.

The comparator's clock passes the kit's delay cell sg13g2_dlygate4sd3_1 ahead of its buf_2, so
that it samples later and the loop delay from the sample to the DAC's switching is shorter. The
kit's liberty tables give the pair, with the buffer loaded by 22 fF and the delay cell by the
buffer and 2 fF from a 50 ps input, 0.473 ns rising and 0.489 ns falling at typical (1.2 V,
25 C), 0.737 and 0.768 ns at slow (1.08 V, 125 C) and 0.327 and 0.334 ns at fast (1.32 V,
-40 C). The comparator's sampling instant, which the model bench bisects with a 20 mV step
through the same path (benches/model/aperture.sp), is 0.491 ns after the clock port's edge at tt,
0.599 ns at ss and 0.430 ns at ff. The DAC switches 0.449 to 0.472 ns (tt), 0.661 to 0.701 ns (ss)
and 0.338 to 0.347 ns (ff) after the falling edge, with the DAC resistors and their charge path on
the switch nodes (benches/model/edges.sp). The capacitors load the switch nodes, and at ss they
add 0.056 ns to the 0.645 ns that the DAC took without them (sign-off run at 39c5141). Both
figures come from the model bench in the sign-off run at 89d5872.

Each 5 kOhm DAC resistor has a 100 fF cap_cmim across it (8.17 um square). When the switch
node steps by 200 mV it moves 20 fC straight onto the virtual ground, which the resistor alone
would carry over about 0.5 ns, so the feedback reaches the state earlier. The network deck
measures 95.0 fF across each resistor at tt, and the model steps that charge exactly.

Supply current
--------------

The slice draws 1.246 mA from vdd at tt with a 50 mV input, which leaves 154 uA under the 1.4 mA
row. The split below comes from ``make currents`` (sweeps/currents.sp, the slice's netlist with one
supply per block, the OTA as its schematic, commit 78350d3, 2026-12-25). The DAC
references and vcm are bench sources and are not counted. The OTA's share is split further by the
plain run with device probes above.

.. list-table:: Supply current by block, 50 mV input, averaged over 100 clocks (mA)
   :header-rows: 1

   * - block
     - tt, 1.2 V, 27 C
     - ff, 1.26 V, 85 C
   * - OTA (input and load inverters, CMFF, CMFB with its bias)
     - 1.171
     - 1.597
   * - comparator with its SR latch
     - 0.021
     - 0.029
   * - clock path (delay cell and buf_2)
     - 0.015
     - 0.017
   * - clock inverter and flip-flop
     - 0.009
     - 0.011
   * - DAC gate drivers (two buf_16)
     - 0.030
     - 0.035
   * - slice
     - 1.246
     - 1.689

The CMFB with its bias takes 0.26 mA where the plan's first budget gave it 0.06 mA, to reach its
50 MHz crossing. The smaller load inverters gave back 0.1 mA, so the margin is now about 0.15 mA. The dc testbench, which runs the drawn OTA, gives the figure that supply_current
judges (see the datasheet).

Supply rails
------------

The kit's tech LEF allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a cut on
Via1 to Via3. In the drawn OTA every row's supply current reaches the vdd and vss spines on
Metal2, and the spines are Metal3. layout/ota.tcl writes each rail's current beside its width and
cut count, and stops with an error where the width or the cuts carry less than that current.
Each join is sized for the whole current of its rail, because vdd and vss are labelled on the
left spines only and one end may then carry it all. The two spines of each supply are sized for
the supply's whole current for the same reason.

The currents are the device currents summed by row at the operating point of the extracted cell
at ff, 85 C and 1.26 V. They were taken from the cell's extraction at 78350d3 (``signoff extract
signoff/ota.toml ota``) in the ota_open setup, with a 0 V probe at each device's rail terminal, in a
deck of our own that is not part of the project. For example, the in_n source strap carries the
0.878 mA of both NMOS inputs, so it needs 0.44 um of Metal2 and three cuts at a join. It is 2 um
wide, with 2 x 4 via2 cuts into each spine and 35 via1 cuts on its strips.

.. list-table:: Supply rails of the drawn OTA, current at ff from the extracted cell
   :header-rows: 1

   * - rail
     - current (mA)
     - layer and width
     - carries (mA)
     - via2 cuts at each join
     - carry (mA)
   * - NMOS loads, sense and cmff diode
     - 0.376
     - Metal2, 1.0 um
     - 2.0
     - 4
     - 1.6
   * - in_n sources
     - 0.878
     - Metal2, 2.0 um
     - 4.0
     - 8
     - 3.2
   * - in_p sources
     - 0.992
     - Metal2, 2.0 um
     - 4.0
     - 8
     - 3.2
   * - PMOS loads, sense and cmff diode, with the CMFB mirror
     - 0.601
     - Metal2, 1.0 um
     - 2.0
     - 4
     - 1.6
   * - CMFB tail and bias device
     - 0.314
     - Metal2, 0.8 um
     - 1.6
     - 2
     - 0.8
   * - vss spines
     - 1.568
     - Metal3, 2.0 um
     - 4.0
     -
     -
   * - vdd spines
     - 1.613
     - Metal3, 2.0 um
     - 4.0
     -
     -

The source straps of the large devices have via1 arrays on every strip: 35 cuts for in_n, 75 for
in_p and 28 for the CMFB mirror. The load devices reach their rail through a 0.4 um Metal2 stub
on each source strip, and the largest stub current is 0.150 mA, in a helper NMOS.

Integrator network
------------------

Each input and DAC resistor is eight rsil segments of 1 x 89.78 um in series, and each feedback
capacitor is four cap_cmim units of 30 x 9.33 um. The kit's cap_cmim generator stops at 30 um a
side, so the 33.61 um square of the first schematic could not be drawn as one device. Four units a
side let the column run p n n p n p p n, which keeps a common centroid and gives both sides the
same neighbours. At tt a segment is 7 Ohm/sq times l / 1.02 um plus a 4.5 Ohm head at each end,
because the kit's rsil subcircuit and its r3_cmc model each widen the drawn width by 0.01 um. The
schematic lists the segments one by one, so that a schematic run has the same sixteen heads as the
extraction.

The segment length was set on the first drawing, whose extraction added 4.0 fF (vgp to outn) and
4.6 fF (vgn to outp) to two units of 30 x 18.75 um:

- The units gave 2 x 847.7 = 1695.3 fF drawn, and 1699.6 fF with the wiring.
- Rin = 8.5 ns / 1.6996 pF = 5001 Ohm, or 625.1 Ohm a segment, of which 616.1 Ohm is body.
- The segment length is then 616.1 x 1.02 / 7 = 89.78 um.

The mirrored drawing puts more wiring on Cf, 7.96 fF from vgp to outn and 7.82 fF from vgn to
outp, mostly where the top plate tabs and the vg lines pass the out lines. We kept Rin and set the
unit length from it:

- Cf = 8.5 ns / 5001.1 Ohm = 1699.6 fF, which less 7.9 fF of wiring leaves 1691.7 fF drawn, or
  422.9 fF a unit.
- A unit of 30 um by l has 1.5 fF/um2 of area and 0.04 fF/um of edge, 45.08 x l + 2.4 fF, so
  l = 9.33 um on the 10 nm grid.
- Four units of 30 x 9.33 um give 4 x 423.0 = 1692.0 fF drawn.

.. list-table:: Trim of the drawn network at tt (rc_open, signoff/integrator_rc.toml, extracted)
   :header-rows: 1

   * - step
     - segment l (um)
     - unit l (um)
     - Rin (Ohm)
     - Cf p / n (fF)
     - Rin Cf p / n (ns)
   * - first cut
     - 88.43
     - 18.83
     - 4927
     - 1706.5 / 1707.2
     - 8.408 / 8.411
   * - first drawing, trimmed
     - 89.78
     - 18.75
     - 5001.1
     - 1699.2 / 1699.9
     - 8.498 / 8.502
   * - mirrored, four units a side
     - 89.78
     - 9.38
     - 5001.1
     - 1709.0 / 1708.8
     - 8.547 / 8.546
   * - mirrored, trimmed
     - 89.78
     - 9.33
     - 5001.1
     - 1699.9 / 1699.8
     - 8.502 / 8.501

The DAC resistors equal the input resistors to the last digit in the extraction, since all 32
segments are drawn alike. On the schematic the trimmed network gives 8.462 ns, because it lacks the
wiring on Cf. At ss (wcs passives, -20 C) the extracted network gives 9.09 ns and at ff (bcs
passives, 85 C) 7.80 ns, in a plain run of rc_open at those corners.

The cell is a mirror image about a vertical axis, with the p side on the left, so each net and its
partner have the same wiring. The balance bench reads it from the extraction, and rc_vg_balance
holds the virtual grounds within 2%. The first drawing, with both vg lines beside the column and
the A B B A units, is given for comparison.

.. list-table:: Wiring of the paired nets (balance, signoff/integrator_rc.toml, extracted)
   :header-rows: 1

   * - nets
     - p side (fF)
     - n side (fF)
     - difference
     - first drawing
   * - vgp, vgn
     - 36.09
     - 36.03
     - 0.16%
     - 7.3%
   * - swp, swn
     - 10.70
     - 10.74
     - 0.35%
     - 9.0%
   * - outn, outp
     - 38.03
     - 37.92
     - 0.27%
     - 19%
   * - vgp to outn, vgn to outp
     - 7.96
     - 7.82
     - 0.14 fF
     - 0.69 fF
   * - vgp to outp, vgn to outn
     - 1.20
     - 1.20
     - 0.002 fF
     - 0.28 fF

Of the 36 fF on each virtual ground, 17.5 to 17.6 fF goes to vss and 8.3 fF to the other virtual
ground, across the edges of the interleaved units. The first drawing had 12.1 and 8.5 fF to vss,
and the schematic has 2 fF wire estimates. The cell is 45.4 x 227.4 um (10335 um2).
