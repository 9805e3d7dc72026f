Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Rows that are still missed
list every attempt with the figure it gave.

Comparator
----------

Decision memory at ff
   The 1 mV decisions alternated right and wrong over four clocks at ff (plain run of
   benches/comparator.sp). The SR latch loads the StrongARM outputs with a gate capacitance that
   depends on the decision it holds, which acts as about 1 mV of offset towards the opposite
   decision. Two inverters per side now sit between the StrongARM and the latch. They are reset
   every clock, so the load no longer depends on the stored bit, and the preset-high and
   preset-low offsets at ff now differ by 0.03 mV.

Slow decision at ss
   The rising-edge-to-latch delay for 1 mV was 0.89 ns at ss against the 1.0 ns budget with too
   little margin. The first buffer inverter tripped low because of its weak PMOS, and the latch
   regenerated slowly from its 0.6 V crossing. Wp/Wn = 8 on that inverter and a wider latch, tail
   and pair bring it to 0.69 ns.

Offset with short latch devices
   With minimum-length latch NMOS the input-referred offset had a sigma of 6.2 mV over 30 seeds at
   tt. Lengthening them to 0.4 um gives 4.4 mV over 10 seeds, at the cost of 12 uA more at ff.

Offset at ff from the short latch PMOS
   With the latch PMOS XM5/XM6 at 2/0.13 um, the comparator's offset over 16 fixed seeds had a
   sigma of 6.57 mV at ff, and the worst sample was -14.43 mV (doc/mismatch.rst as of commit 13614ac,
   offset.sp with buf_2 alone). The kit draws each device's length with an absolute sigma of 2 nm,
   which is 1.5% of 0.13 um and 0.5% of 0.4 um. XM5/XM6 are now 2/0.4 um in two fingers. offset.sp now clocks the comparator
   through the slice's delay cell and buf_2, which changes the order in which the kit draws, so both
   latches were run on that deck with the same 16 seeds: at ff the sigma goes from 6.55 to 4.55 mV
   and the worst sample from 13.70 to -8.53 mV (doc/mismatch.rst, "Comparator offset", which names
   the runs). The slack to the falling edge fell from 1.276 to 1.172 ns at ss (doc/sizing.rst).

OTA
---

Gain of 36 dB at ff
   g_net came out at 1.5% of gm at ff (ota_ac, schematic). With Wp/Wn = 5.4 the ff trip point sat
   at 0.54 of vdd, so cmff drove the helper NMOS hard and doubled its output conductance. Wp/Wn = 4
   keeps the trip point between 0.47 and 0.52 of vdd, and the diode-load NMOS at L = 3 um makes the
   cross excess rise where g_ds rises. g_net is now 0.51 to 0.82% of gm at the five corners.

CMFB loop gain of 12 dB
   The first CMFB loop had 12 dB of DC gain and crossed at 15 MHz (cmfb_loop, schematic). The helper
   pair at L = 4/2 um put 1.4 pF of gate on cmff, and a small PMOS mirror squeezed the pair's
   drain voltage so the CMFB output conductance was high. The helper went back to L = 2/1 um at
   0.32 of an input inverter, with a wide mirror, which gave 21 dB and 52 MHz.

HD2 of -45 dBc under mismatch
   hd2 with 5 samples gave -45 to -69 dBc at ss and -47 to -65 dBc at tt. The first CMFB sensed the
   output common mode with one weak-inversion transistor per output, and that sensor follows the
   larger output, so the 200 mV swing made a common-mode step at 2 MHz that mismatch turned into a
   differential second harmonic. A 5 mV offset on any single device gave -44 to -59 dBc, and an
   ideal common-mode average in a plain run moved the worst sample from -47.1 to -61.9 dBc. The
   CMFB now averages through two 200 kOhm rppd with cap_cmim across them into a plain two-device
   pair. The worst of 25 samples over the five corners is -63.5 dBc.

CMFF over-cancelling
   After the helper went to 0.32, the CMFF returned 1.6 times the input common-mode current. The
   sense inverters were resized to 0.0117 of an input inverter per input, so that
   2 x 0.0117 x 0.32/0.0075 = 1.

UGF of 204 MHz at ss
   The 180 fF averaging capacitors loaded the outputs and took the ss UGF to 204 MHz. The loads
   were shrunk to 0.11 (diode) and 0.135 (cross), which removed about 0.13 pF of gate per output,
   and the ss UGF returned to 236 MHz before the final CMFB capacitors.

CMFB phase margin of 44 degrees
   With ss devices and bcs passives, the 64/2 um PMOS mirror of the CMFB put its pole close to the
   loop crossing and the margin fell to 44 degrees (plain run of cmfb_loop). A 32/1 um mirror gives
   65 degrees at ss and 59 degrees in that crossing.

The CMFB crossing target of 50 MHz took these steps (cmfb_loop at the corners, schematic):

.. list-table::
   :header-rows: 1

   * - attempt
     - loop crossing
   * - four-transistor sense, helper at L = 4/2 um
     - 15 MHz
   * - helper at L = 2/1 um
     - 39 MHz
   * - helper at 0.32, 110 uA tail
     - 52 MHz, with HD2 failing
   * - resistor averaging, 38 fF
     - 27 MHz
   * - averaging, 180 fF
     - 39 to 46 MHz
   * - averaging, 300 fF
     - 49 MHz, with too much UGF lost
   * - 75 fF averaging
     - 36 to 43 MHz
   * - 32/1 um mirror
     - 38.5 to 48 MHz
   * - 120 fF averaging and a 168 uA tail
     - 50.7 to 63.4 MHz

UGF of 176 MHz at ss and 85 C
   With slow devices, wcs passives, 1.14 V and 85 C the first cut drew the same current as at
   -20 C, but its input gm fell from 2.75 to 2.17 mS and the UGF came out at 175.8 MHz against the
   200 MHz of ota_ugf_hot. The input devices sit in strong inversion at vdd/2 (gm/ID of 5 to 7),
   so gm only grows with W/L and current. The load inverters' gates and the averaging capacitors
   also made up most of the 0.84 pF on each output. The steps below are plain runs of ota_ac at
   that point (``signoff sim signoff/jonri.toml ota_ac --corner ss --at temp=85``, schematic). The
   fix scales the input inverters by 1.2, shortens the loads, takes the helper pair down to 0.28,
   shrinks the averaging capacitors to 96 fF and widens the CMFB tail to hold its 50 MHz crossing.
   The slice then draws 1.35 mA at tt (plain run of dc, schematic).

.. list-table::
   :header-rows: 1

   * - attempt
     - UGF at ss, 85 C
     - what else moved
   * - every OTA inverter 1.2 times wider
     - 207.9 MHz
     - 0.19 mA more at tt
   * - the same, averaging capacitors from 120 to 61 fF
     - 219.3 MHz
     - CMFB crossing 36 to 47 MHz
   * - 1.2 times wider, input NMOS at L = 1.5 um and PMOS at 0.8 um, same W/L
     - 186.5 MHz
     - gain 39.9 dB at ff
   * - 1.2 times wider, diode NMOS at L = 2 um, cross NMOS at 1.5 um, load PMOS at 0.8 um
     - 237.2 MHz
     - gain 41.0 dB at ff and 1.14 V
   * - the same with the helper at 0.28, 96 fF averaging and a 28/1 um CMFB tail
     - 242.5 MHz
     - gain 42.7 dB at ff, CMFB crossing 50.8 to 67.2 MHz

CMFB crossing of 45 MHz on the drawn OTA
   The 28/1 um tail put the CMFB crossing at 50.8 MHz at ff on the schematic, but the extracted
   OTA crosses at 45.3 MHz at ff and 49.9 MHz at sf (cmfb_loop, sign-off run of 2026-12-24). The
   cmff net runs the height of the cell to both helper pairs and adds capacitance at the helper
   gates. The 50 MHz crossing is a target of the plan, not a row, and the margin is 72 to 79
   degrees. A wider tail would take the slice closer to its 1.4 mA, so it stays as it is, and the
   miss is written down here.

State swing of 353 mV at bcs passives and -20 C
   With bcs passives at -20 C the time constant R Cf is 5.62 ns, and at 1.26 V the state peaks at
   353.4 mV (tt and ff) and 353.0 mV (sf) against 350 mV, with the OTA extracted (make crossings,
   2026-12-24). Plain runs of state at ff, bcs, -20 C, 1.26 V on the schematic gave 349.3 mV with
   the first-cut OTA sizes, 353.1 mV with the first-cut input inverters and the new loads, helper
   and averaging capacitors, and 357.7 mV with the whole resize, while the extracted OTA gives
   353.4 mV. The specification fixes R, Cf, the DAC levels and the retiming on the falling edge,
   and the first-cut sizes miss ota_ugf_hot.

   A peak over 100 clocks depends on the loop's trajectory, and so on the input's phase against the
   clock. The state bench takes that phase as a parameter, and ``make phases`` runs it at eight
   phases at each of the three crossings (doc/crossings.rst, "Input phase at the bcs cold
   crossings", uncommitted tree at 8795d7d, 2026-12-24, OTA extracted). The worst phases give
   357.7 mV (tt, 45 degrees), 355.0 mV (ff, 90 degrees) and 356.2 mV (sf, 45 degrees), and 11 of
   the 24 runs are above 350 mV. The model, with its DAC delays fitted to those runs (replay within
   0.91 mV RMS), finds 357.6, 362.2 and 358.9 mV over 72 phases.

   Two things move the worst phase in the model. The first is the OTA's speed. The virtual ground
   has to move by (Cf + CL) dy/dt / gm to carry the feedback current, so the input and DAC
   resistors carry a little less and the state ramps more slowly than R Cf alone would give. With
   gm 100 times larger the worst phase rises to 386 to 391 mV, and with 1.2 times to 366 to 368 mV.
   This is why the resize for ota_ugf_hot raised the peak. Going the other way is closed by that
   row, because gm 0.9 times as large, about what its 228 MHz against 200 MHz leaves, still gives
   350.5 to 357.9 mV. The second is the
   loop delay from the decision to the DAC switching, which is half a clock plus the DAC delay. The
   specification fixes the half clock, and the DAC delay is only 0.35 to 0.43 ns. Moving both
   fitted DAC delays by -0.3 ns takes the worst phase to 350.0 to 351.3 mV, so faster drivers
   alone cannot close the gap. The loop delay can also be shortened from its other end, by letting
   the comparator sample later, or bypassed by a charge step on the virtual ground when the DAC
   switches. The three attempts take these routes. Each ran on a copy of the tree in a run folder
   of its own (signoff sim of sweeps/phases.toml, OTA extracted, 2026-12-24), first at the two
   worst phases of each crossing. The model column uses DAC delays refitted to each attempt's own
   runs, less the clock delay of attempt 1 where it applies, over 360 phases. These model figures,
   and those for gm above, come from one-off runs of the model at the uncommitted tree at 8795d7d
   on 2026-12-24, with the parameters and fits of ``make phases``, written in the run folder and
   not kept in the project. At the eight phases that the transistors ran without any change, that
   model's peaks differed from theirs by -3.6 to +5.0 mV, and that gap stands beside each model
   figure below.

   .. list-table::
      :header-rows: 1

      * - attempt
        - transistors, worst over the phases run (mV)
        - model, worst over 360 phases (mV)
      * - 1: the comparator clock passes a kit delay cell (sg13g2_dlygate4sd3_1) ahead of its
          buf_2, which makes it sample 0.31 ns (tt), 0.28 ns (ff) and 0.31 ns (sf) later
        - 344.4 (tt), 346.5 (ff), 341.3 (sf), over all 8 phases
        - 351.1 (tt), 351.9 (ff), 351.6 (sf)
      * - 2: a 100 fF cap_cmim across each 5 kOhm DAC resistor
        - 344.0 (tt), 349.3 (ff), 342.5 (sf), over 2 phases each
        - 351.2 (tt), 350.9 (ff), 351.5 (sf)
      * - 3: both
        - 337.5 (tt), 340.6 (ff), 337.5 (sf), over all 8 phases
        - 338.1 (tt), 339.1 (ff), 338.7 (sf)

   Attempts 1 and 2 are each worth about 0.3 ns of loop delay. Refitted to its own runs, the model
   sees attempt 2 as DAC delays 0.31 ns shorter (0.124 ns instead of 0.432 ns at tt), and the
   model without the capacitors replays those runs 10.5 mV RMS and 18 mV at worst off, over the
   10 mV of model_state_replay. Attempt 1 leaves the DAC delays where they were, since the replay
   reads the state at the clock's rising edge, so the closed-loop model would need a sampling
   delay of its own. The delay cell takes 0.28 to 0.31 ns from the comparator's 2.11 to 2.18 ns of
   slack to the falling edge at these crossings. The kit's slow liberty (1.08 V, 125 C) gives the
   cell about 0.7 ns, and the least slack over all 40 crossings was then 1.81 ns (ss, wcs, -20 C,
   1.14 V), on the comparator bench of that time, which had neither the delay cell nor buf_2.

   Attempt 1 keeps all 24 of its runs below 350 mV, the worst being 346.5 mV (ff, 180 degrees). The
   model put its worst phase over 360 phases at 351.1 to 351.9 mV, but that is 1.1 to 1.9 mV over
   the limit, well within the model's -3.6 to +5.0 mV gap to the transistors, so it shows neither a
   miss nor a pass between the phases run. An earlier version of this note read it as a miss
   between the phases, and that reading is withdrawn. No transistor run was made at the model's
   worst phases of attempt 1.

   Attempt 3 keeps all 24 runs at or below 340.6 mV, and the model puts its worst phase at 338.1 to
   339.1 mV, 11 mV under the limit and beyond the model's gap, so it was taken into circuits/
   together with the long latch PMOS. The delay cell and its buf_2 also drive
   benches/comparator.sp, and every row was run again with them.

   ``make phases`` then ran the state bench at eight phases at all six bcs, -20 C crossings, both
   supplies included (doc/crossings.rst, "Input phase at the bcs cold crossings", transistor runs
   at 76c98cb finished 2026-12-25 07:20 UTC, model at 53d9987 finished 07:34 UTC, OTA extracted).
   The transistors peak at 337.4 (tt), 340.5 (ff) and 337.4 mV (sf) at 1.26 V and at 329.7, 333.3
   and 328.3 mV at 1.14 V. The model now takes every parameter from the block decks at each
   crossing, its sampling delay and charge path included, with no delay fitted to the transistors,
   and its worst over 360 phases is 327.9 to 337.9 mV. At the transistors' worst phase it reads 2.7
   to 14.5 mV low, and at single phases it differs by -36.7 to +34.9 mV, because one decision near
   zero moves the rest of the trajectory. Adding the model's rise from its worst at the eight
   phases to its worst over 360 onto the transistors' worst gives at most 342.4 mV (tt at both
   supplies), so about 8 mV of margin is left between the phases run. The row is met, and
   crossing_state_bcs_cold has left signoff/pending.

   The model also ran the splits of the two changes at each of the six crossings (``python3 -m
   jonri.phases splits`` on the same run at 7fad373, 2026-12-25 07:48 UTC, 360 phases each). The
   charge path is given as the capacitance that the network deck measures, which is 81 to 86 fF
   at bcs for the 100 fF drawn. With the delay cell alone the worst phase is 337.7 to 347.8 mV.
   Without the delay cell, modelled as a sample 0.3 ns earlier, the best charge path (100 to
   150 fF) gives 338.0 to 350.5 mV, and 0.4 ns earlier 340.4 to 353.7 mV. With both, a charge path
   of 100 to 150 fF gains at most 2.2 mV over the drawn one. No split reaches the margin of both
   changes at a lower timing cost, so both stay as drawn. The delay cell costs the comparator about
   0.4 ns of slack, and the least slack over the 40 crossings is 0.666 ns (ss, wcs, 85 C, 1.14 V,
   ``make crossings`` at 76c98cb).

HD2 of -57.5 dBc at ff under mismatch
   The hd2 row draws five samples at each corner, and at ff the worst of them gave -70.02 dBc. Over
   60 samples at ff, sample 35 gave -57.48 dBc and sample 7 gave -59.78 dBc (``signoff sim
   signoff/jonri.toml hd2 --corner ff`` at bea6d85, whose row hd2_ff_mismatch asks for 60, all three
   cells extracted). The 20 kOhm loop has a noise gain of about nine, so a sample's input offset
   puts the output 7 to 9 mV off centre, and the 200 mV swing then sits off centre on a transfer
   that compresses. Over the 60 samples HD2 grew with the output offset at about 1.3e-4 (-78 dB) a
   millivolt. We forced the outputs of the schematic core apart at ff in a DC sweep of our own, with
   the inputs and cmff held at their operating point. The net output conductance per side then rose
   from 26.9 uS at balance to 35.2 uS averaged over 200 mV differential. Of the 8.3 uS, 5.8 uS came
   from the cross pair, which loses negative conductance as the device whose gate is high and drain
   low nears triode, 2.2 uS from the input inverters and 1.5 uS from the helper pair, and the diode
   pair gave back 1.2 uS.

   The attempts below were compared in a DC sweep of the hd2 loop with the schematic OTA at ff and
   1 mV in series with one OTA input, which puts about 7.7 mV on the output. Those runs were decks
   of our own, outside the project, on 2026-12-25. The last column is the extracted slice over the
   60 samples of hd2_ff_mismatch.

   .. list-table::
      :header-rows: 1

      * - attempt
        - HD2 with 1 mV at the OTA input (dBc)
        - worst of 60 samples, extracted (dBc)
      * - as drawn
        - -60.2
        - -57.48
      * - one load device's length moved from 0.5 to 2 um at the same W/L
        - -59.9 to -61.0
        -
      * - input NMOS at L = 3 um, or input PMOS at 1.5 um, at the same W/L
        - -60.4, -60.1
        -
      * - helper pair at half its width, sense inverters at twice
        - -59.5
        -
      * - diode and cross loads at 0.5 and 0.58 of their width
        - -62.6
        -
      * - at 0.25 and 0.37
        - -64.0
        - -64.03
      * - at 0.1 and 0.24
        - -65.0
        -
      * - at 0.25 and 0.37, input NMOS 41.4/3 um
        - -64.2
        - -64.18
      * - at 0.25 and 0.37, cross pair trimmed to 0.05 of an input inverter (kept)
        - -63.9
        - -61.33

   The length of a load device does not move the compression, and neither does a smaller helper,
   whose gate cmff then rises and keeps its current. The cross pair's loss of negative conductance
   scales with its size, so the loads were made smaller at the same excess. Below 0.25 and 0.37
   the gain is small, while the loads also set the output's common-mode conductance, and at 0.25
   and 0.37 the CMFB loop gain already rose from 23 to 31.5 dB and its margin at ss fell from 68 to
   60 degrees (cmfb_loop, schematic). The longer input NMOS cut the offset of a schematic run by
   15%, but it put 0.57 pF more on each virtual ground and 47 ps more into tau_gm, the model's band
   error rose from 0.001 to 0.014 dB, and the 60 extracted samples gave no better figure than the
   loads alone, so it was not kept. The kept cross pair is 0.05 of an input inverter and the diode
   pair 0.0275, which holds g_net where it was (18.8 uS at tt on the schematic). Its HD2 is 7.7e-5
   a millivolt of output offset (-82 dB) against 8.4e-5 for the untrimmed one. Its worst sample
   has 11.4 mV of output offset, more than any of the other runs, because each layout's
   extraction numbers the devices in its own order and the kit's draws follow that order.

   The smaller loads take 0.17 pF off each output, so the OTA is faster, and the state at the bcs,
   -20 C crossings rises a little. At ff, 1.26 V the state bench peaked at 340.4 mV over eight
   phases against 334.2 mV before, and the model's worst over 360 phases is 339.4 mV against
   336.3 mV (``make phases`` at 78350d3, and the same runs on the tree before at ceb6710, all three
   cells extracted). Adding the model's rise from its worst at the eight phases to its worst over
   360 onto the transistors' worst gives at most 344.2 mV (tt, 1.26 V), where the record of the
   OTA's first drawing gave 342.4 mV, so about 6 mV of margin is left between the phases run.

DAC and retiming
----------------

Switching kick from unequal gates
   With the refn-path gates NMOS-heavy and the refp-path gates PMOS-heavy, swp - swn overshot to
   0.86 V at every switch (state, schematic), against 0.19 V settled. The gq and gqb edges coupled
   unequal charge into the two resistor nodes. All four gates now have the same devices.

DAC delay over budget at ss
   Falling edge to DAC switched took 0.84 to 0.86 ns at ss with buf_8 drivers and the flip-flop
   inverter behind the clock buffer. The sg13g2_inv_1 now takes the clock port directly, and the
   drivers are buf_16, which gives 0.70 ns.

Time running backwards in dc.dat
   The dc post script refused dc.dat because its time column went backwards. wrdata prints too few
   digits for the tiny timesteps at clock edges. Both slice benches now linearize onto the
   transient grid before writing.

Layout
------

Gate contacts on thin NMOS
   The CMFF sense and diode NMOS are 0.37 and 0.21 um wide. Below 0.5 um per finger the
   generator's gate bars sit 0.145 um from the diffusion strips, which failed M1.b in the kit's
   DRC deck, and pSD.j without the bottom contact row. These two devices are now drawn without
   their own ring or gate contacts, layout/ota.tcl contacts their gates above the device, and the
   rings of the next row, about 3 um away, tie the substrate.

Metal1 rules at the array gate pads and ring bars
   The first drawn cell failed M1.d (Metal1 area) at the gate pads of the interleaved arrays and
   M1.e at ring bars wider than 0.3 um. The pads now carry enough Metal1, and the ring bars stay
   under 0.3 um.

Resistors without EXTBlock
   Magic writes rppd without its EXTBlock layer (111/0). ``make layout`` adds the layer with
   layout/extblock.py, by Magic's own rule, and signoff reads build/layout/ota.gds.

OTA drawing
-----------

Supply current through single cuts
   In the first drawn cell each row's supply reached the Metal3 spines through one 0.28 um Metal1
   bar with one via1 and one via2 at each end, and the input arrays' source straps reached their
   rings through one via1 at each end. At ff the two input rows carried 1.38 and 1.43 mA (the
   extracted cell in the ota_open deck with device probes), about 0.7 mA at each bar end, which is
   2.6 mA/um of Metal1 and 0.7 mA a cut against the kit's 1 mA/um and 0.4 mA. In the redrawn cell
   each input array's source strap is itself a 2 um Metal2 rail into the spines on both sides, the
   load rows have 1 um Metal2 rails, and every join has two to eight via2 cuts (doc/sizing.rst,
   Supply rails).

Input straps on different sides
   In the first drawn cell every input array had its A gate strap (inp) on the side where the gates
   left and its B strap (inn) on the far side, so inn ran beside outn at minimum spacing for 34 um
   while inp ran beside a rail. Its extraction gave 74.65 fF of wiring on outn against 66.33 fF on
   outp, 78.45 fF on inn against 69.89 fF on inp, and 9.10 fF from outn to inn against 0.70 fF from
   outp to inp (cells.spice of ``signoff sim signoff/jonri.toml ota_ac --corner tt``, uncommitted
   tree on 79799e7). Each array is now symmetric top to bottom. A's gate and drain straps lie on
   the top pads and above the sources and leave to the left, B's lie below and leave to the right,
   and a supply shield runs along each side. The loads, sense and helper devices of the two
   halves and their wiring are mirror images.

Wide Metal1 at the dummy ties
   The first DRC run of the redrawn cell failed M1.e at the dummy gates of the NMOS input array.
   Each dummy was tied to its outer strip by a solid Metal1 block up to 1.3 um wide, which counts
   as a wide line, 0.185 um from the guard ring where 0.22 um is needed. The tie is now a strip
   extension and a bar at the pad's height, each under 0.3 um wide.

Gate vias against the drain straps
   The same run failed M2.b at the PMOS loads with two or three fingers, where the Metal2 pad of
   the gate via came within 0.04 um of the drain strap. The drain vias now sit 0.35 um inside the
   ends of their strips, and the gate via's pad reaches away from the device.

Notch at the CMFB pair's dummy ties
   The tie bar of the pair's dummies was 0.16 um tall beside a gate pad filled to 0.21 um, which
   left a 0.08 um notch (M1.b). The bar is now as tall as the filled pad.

Input straps of unequal length
   The first extraction of the redrawn cell gave 65.67 fF of wiring on inp and 64.33 fF on inn
   (2.03%, ``signoff extract signoff/ota.toml ota``). The A gate strap ran out to the outer A pads,
   while the B strap began at the first B pad, one unit further in, so inp had about 7.5 um more
   Metal2 over the two arrays. Both straps now span the same pads, and the balance bench gives
   65.74 and 65.56 fF (0.27%).

Integrator network layout
-------------------------

Time constant of 8.41 ns on the first extraction
   The first drawn network gave Rin Cf = 8.408 ns at tt (rc_open on the extracted cell), under the
   8.415 ns floor. The segments had been sized with the rsil width widened by 0.01 um once, but the
   kit's r3_cmc model adds its own 0.01 um to the subcircuit's, so Rin came out at 4927 Ohm instead
   of 4975 Ohm. Segments of 89.78 um and Cf units of 18.75 um then gave 8.498 ns (doc/sizing.rst
   has the arithmetic).

Metal2 space at the Metal3 line landings
   The first DRC run failed M2.b at three via2 landings (vgp, vgn and swn). Their 0.5 um square
   Metal2 pads stood 0.1 um past the 0.3 um tracks and came within 0.2 um of the next track up. The
   via2 pads on Metal2 are now as tall as the tracks.

Virtual grounds with unequal wiring
   The first drawn network had 25.2 fF of wiring on vgp and 23.5 fF on vgn (7.3%), and 21.3 and
   25.9 fF on outp and outn (19%), in the extraction that the balance bench reads. The vgp line ran
   on up to cdacp at the top of the column, and the two vg lines and two out lines lay side by side
   with different neighbours. The cell is now a mirror image about a vertical axis. The resistor
   quads go p n n p n p p n, so vgp leaves the array at its left end and vgn at its right, and each
   side's vg and out lines run beside the column on their own side.

Dummies beside the p units only
   With a dummy unit at each end of the A B B A column, only the p units faced a dummy, and vgp
   took 3.1 fF more than vgn (12.5%). Each feedback capacitor is now four units of 30 x 9.33 um in
   the order p n n p n p p n. This keeps the common centroid, and each side has five edges facing
   the other, one facing itself and one facing a dummy. The balance bench gives 36.09 and 36.03 fF
   (0.16%).

Via cuts lost off the grid
   Units of 9.375 um put the via centres 2.5 nm off the grid. Their 0.2 um boxes rounded to
   0.195 um, Magic wrote no cut, and three units were open in LVS. The script now puts every via
   centre on the grid before drawing, and the unit length is on the 10 nm grid.

Switch tracks with different neighbours
   swp and swn cross over the array on two Metal2 levels. swp had the resistor links below it and
   took 0.37 fF more than swn (4.6%). A vss track on each side of the pair gives both the same
   neighbours, and the difference is now 0.04 fF (0.35%).

Time constant of 8.55 ns after the redraw
   The redrawn column with units of 30 x 9.38 um had 1701 fF drawn and 8 fF of wiring, which gave
   8.547 ns (rc_open at tt on the extracted cell). The units are now 9.33 um long, which gives
   8.502 ns (doc/sizing.rst has the arithmetic).

Comparator layout
-----------------

Tail strips against the input gate legs
   The first drawn comparator failed M1.b in six places (``signoff run --only drc``). The strips of
   the tail transistor ended 0.12 um below the Metal1 legs that take the lower pair row's gates
   down to the input tracks. The tail moved 0.2 um down, which leaves 0.32 um.

Clock via against the bottom rail
   The Metal2 pad of the via stack at the foot of each clock spine came 0.13 um from the Metal2 of
   the bottom vss rail (M2.b). The stack now sits 0.22 um higher, on a Metal1 riser from the clock
   line.

Pair sources apart from the tail
   In the first extraction the inner source strips of the input pair formed nets of their own.
   Each dummy finger's outer strip was tied to the tail, but not its inner strip, which is also
   the source of the first real finger. A Metal1 bar across the gap between the two pair rows now
   joins every source strip.

Top rail tied through the substrate
   LVS found the NMOS of the output inverters and the SR latch reaching vss only through the
   substrate. The n taps of the well split each side's tap column in two, so the top rail had no
   metal path to the bottom one. A Metal2 strap on each side now joins them.

Testbenches
-----------

Slice benches more than twice as slow with the network extracted
   With the drawn network in the slice, the state bench at tt took 700 s on one core against
   317 s with the network's schematic (plain ngspice runs of the same deck, eight other
   simulations running). ngspice's rusage showed the same 68,000 timepoints, and 395 s in the
   LU factorisation against 78 s. The extraction adds 319 capacitors among the resistor segments'
   inner nodes and the virtual grounds, half of them under 0.1 fF, and the default sparse solver's
   ordering fills in around them. Dropping the capacitors under 0.1 fF gave 267 s and the same
   state within 0.1 mV, so they carry no weight, but they are the extraction's. KLU factors the
   same matrix in 12 s, and the run took 194 s with the state peak equal to 0.1 uV (222.2066 mV).
   The transient decks that carry the network (state, dc, slice_startup, startup, hd2) now set
   ``.option klu``. It stays out of the .noise benches, which it breaks.

CMFB fault not caught at fs
   With the CMFB inputs swapped, cmfb_loop printed phase margins of -91 to -103 degrees at four
   corners, but at fs the operating point latched with cmff at 0.97 of vdd, and the bench could only
   fail itself. A run that fails itself does not show the row failing, so the fault was not caught.
   The bench now holds the outputs at vcm through two 1 GH inductors when the loop latches, and
   measures the loop about that point. The fault then gives -96 degrees at fs. The correct circuit
   measured with the hold gives the same margin within 1.2 degrees (plain runs at tt and fs).

A latched loop could pass cmfb_pm through the hold
   The hold above measures a margin about held outputs, so a common-mode loop that latched for a
   reason other than its sign would have passed cmfb_pm. cmfb_loop now prints held, 1 when the
   hold engaged, and the project's row cmfb_unheld fails on it. held is 0 at all five corners;
   with the CMFB inputs swapped it is 1 at fs, where cmfb_pm still fails at -96 degrees.

Inner OTA subcircuits redefined, and simulated from the schematic once drawn
   Every bench that read ota.spice logged 'redefinition of .subckt ota_core, ignored', since
   signoff drops a deck's copy of the cell ota but not of ota_core and ota_cmfb. cmfb_loop built
   its own OTA from ota_core and ota_cmfb, which would have kept simulating the schematic after
   the layout. The cell now brings out cmfb and cmff as ports, cmfb_loop cuts the loop between
   them on the cell itself, and the integrator reads ota.spice inside its own subcircuit, so the
   copy stays local. The margins are unchanged to the printed digit.

Model
-----

Single-pole fit from the in-place unity-gain crossing
   The first model took f_u as the frequency where the magnitude of A = v(out)/v(vg) crosses 1 in
   the integrator, 373 MHz at tt, and had only Cf between the output and the virtual ground. Its
   closed-loop gain at 20 MHz was 0.80 dB off the transistors' (computed from the AC data of
   benches/model/loop.sp at tt, OTA extracted). Near the crossing, ``|A|`` is held up by
   feedforward through the capacitors, while the dominant pole sits at 1.08 MHz, so A0 times that
   pole is only 226 MHz and the gain at 20 MHz follows it (11.3 against 18.6 for the 373 MHz
   fit). With f_u taken as A0 times the -3 dB frequency the error fell to 0.29 dB. Adding the
   input inverters' 57 fF of gate-drain capacitance to Cf and their 1.41 pF to ground, both
   fitted from the OTA's input current, brought it to 0.04 dB. The model bench gives 0.064 dB at
   tt and 0.099 dB at ss, the worst corner (signoff sim of the model bench at the five corners).

Comparator and DAC transient too slow for CI
   The first parameter deck ramped the comparator input over 300 clocks with the flip-flop and
   the DAC attached, and took 145 s of the bench's 170 s at tt. The offset now comes from the
   comparator and its clock buffer alone over 80 clocks (0.4 mV a clock), and the DAC delay from
   a 14-clock run of the decision path, which brings the whole bench to 24 s.

Static-term sweep failing at ss
   The DC sweep of the hd2 setup first ran with reltol = 1e-7 and vntol = 1e-10, to resolve the
   OTA's static terms some 60 dB below the signal. At ss under mismatch it stopped with 'timestep
   too small' at -24 mV, in all 25 samples of the first ``make records``. The same sweep at
   reltol = 1e-4, 1e-5 and 1e-6 gives the same offset, k2 and k3 to seven digits (ss, sample 1),
   because Newton converges far past the tolerance, so the sweep now runs with the bench's options.

A doubled DAC resistor does not fail a row
   The model fault was first planned as DAC resistors drawn at twice their length. The model read
   10.07 kOhm, but the state peaked at 145 mV at tt and 172 mV at ff, below the unfaulted slice,
   because the smaller DAC steps shrink the ripple while 100 clocks are too few for the input to
   outrun the DAC (signoff sim of state with the patch applied to a copy). The planted fault is
   now the input resistors' length with a dropped digit (72.7 um), which the model reads as
   0.51 kOhm and which takes the state to 782 mV at tt and 801 mV at ss.

Model band error from the drawn network's output wiring
   With the network drawn, model_agreement_band missed at every corner, 0.053 to 0.061 dB against
   0.05 dB (``signoff run signoff/jonri.toml`` in a clean clone at cc920ad). The model took the
   capacitance at the outputs from the OTA's decks alone, and the schematic network had nothing
   there but Cf. The extraction adds the out lines' wiring and the coupling between them, about
   40 fF a side in the differential mode, 8% of the next stage's load, which shows near 100 MHz.
   The network deck already drove the outputs, so the fit now takes the network's own output
   capacitance from that admittance beyond Cf and adds it to the load. The band error is 0.0063
   and 0.0068 dB at tt and ss (signoff sim of the model bench, uncommitted tree on cc920ad).

The model fault left on a drawn cell
   Once the network was drawn, input_resistor_digit patched a schematic that signoff no longer
   simulates, so it moved no figure. Its replacement had to patch a block that stays schematic,
   the DAC's switches and drivers. A dropped digit in XM1's width (3.2 um) gave a dc_function
   error of 5 mV at tt, and the gq driver as a buf_1 gave state peaks of 236 and 242 mV at tt and
   ff, so neither fails a row. XM6 at 9.6 um failed model_state_replay with 152 mV and
   model_decisions with 29 at tt, because the model reads the DAC at q high alone, but that fault
   reruns the model bench at five corners, about seven minutes more of CI. The planted fault is
   now XM4 with its reference left on refn, a copy of XM2 not edited, which gives a dc_function
   error of 92 mV at tt from a one-corner bench (signoff sim of dc and of the model bench with
   each patch applied to a copy, the network and comparator schematic).

Agreement by construction
   The model bench took A0, f_u, Rin, Cf, Cgs, Cgd and Cin from one AC sweep of
   benches/model/loop.sp, the closed-loop integrator whose 20 MHz gain it was then compared with.
   Putting that sweep's own y/e into the closed-loop formula landed within 0.01 dB of the
   transistors at every corner, so the reported 0.05 to 0.10 dB only measured the single-pole fit.
   With f_u from the OTA's own bench (372 MHz at tt) the model was 0.46 dB off. The parameters now
   come from decks of the blocks alone: the OTA as a differential two-port (benches/model/ota.sp),
   the network with the held DAC (network.sp), the OTA's DC transfer (transfer.sp), its noise, the
   comparator's ramp and the decision path. loop.sp only gives the transistors' side. The model
   bench gives 0.0003 to 0.0005 dB at 20 MHz at the five corners (signoff sim of the model bench
   at each corner, uncommitted tree at 8795d7d, OTA extracted).

Voltage amplifier above 50 MHz
   With tau y' = A0 (e - d) - y for the OTA, no current through Cf reached the output node and
   nothing described the OTA's excess phase. The closed-loop error was -1.50 dB and +6.9 degrees at
   100 MHz at tt, and -2.14 dB at ss. The OTA is now gm e - g_out y into its output node, with the
   load, the current through Cf and the input capacitances at the virtual ground. Its two-port
   shows a real part of Y21 that stays within 0.1% of gm up to 1 GHz and an imaginary part that
   grows linearly with frequency, which is a delay of about 113 ps in the transconductance (Y21 =
   -gm + s (Cgd + gm tau)) rather than a pole. It is carried as a pole at 1 / (2 pi tau), which
   differs from the delay by 0.5% at 100 MHz. The worst error from 1 to 100 MHz is now 0.0027 to
   0.0042 dB and 0.20 to 0.32 degrees (same runs).

State records biased both ways
   Over the first 100 clocks the single-pole model ran from 45.7 mV below to 15.2 mV above the
   transistors, because it left out the OTA's excess delay. The model bench now drives the model's
   DAC with the transistors' own q sequence from the state bench and compares the state at each
   rising edge, which gives 1.6 to 3.3 mV at the five corners (model_state_replay, same runs).
   The closed-loop 100-clock peak still differs by up to 19.9 mV (sf), because one near-zero
   decision that flips moves it by tens of millivolts, so that figure is printed and gates
   nothing.

Transfer sweep that ran away
   The OTA's DC transfer holds each output with a 10 MOhm transresistance on the differential
   output current, which sets the input. Swept from -400 to 400 mV in one run, with the loop's
   sign reversed, ngspice found inputs of 80 kV (tt). The sign now raises e when the OTA sinks
   current from the forced outputs, and each half of the sweep starts from the operating point.

HD3 from a cubic
   A cubic fitted to the OTA's DC transfer up to 400 mV put the model's HD3 at 200 mV 2.4 dB above
   the transistors' at ss (-57.9 against -60.3 dBc), because e(y) bends sharply beyond 300 mV
   (4.3 mV of input at 400 mV, against 2.0 mV for the small-signal gain). The cubic's k3 moves
   from 0.014 to 0.021 per V2 as the fit widens from 200 to 400 mV. The static terms now run to
   the fifth order, which puts HD3 at -62.6 dBc, 2.3 dB below the transistors. The OTA's static
   transfer does not explain the remaining 2.3 dB, which stays as a known gap of the model (model
   linearity command at ss, nominal, OTA extracted). No row holds HD3.

HD2 under mismatch 5 dB low
   The OTA's DC transfer first forced both outputs about vcm. In the first ``make records`` the
   model's HD2 at 200 mV then fell 4.9 dB below the transistors' at the worst ss sample (-69.15
   against -64.27 dBc, sample 18) and up to 15.4 dB below at others, where the in-place sweep of
   the old model had agreed within 0.9 dB. In the integrator the CMFB lets the output common mode
   move with the difference, and under mismatch that movement turns into a second-order term.
   The deck now holds the outputs apart from a floating node and leaves their common mode to the
   CMFB. At that sample k2 went from -0.44e-3 to -0.76e-3 per V, 4.8 dB more HD2.

No DAC switch under a 14 mV comparator offset
   The decision-path deck drove the comparator with a 10 mV differential square wave. Under ff
   mismatch sample 5 the comparator's offset is -14.4 mV, so it never flipped, and the model's
   state record under that sample failed with one DAC switch found (first ``make records``,
   2026-12-24). The square wave is now 40 mV. The DAC delays at ss are unchanged at 0.645 and
   0.607 ns, and the sample gives 0.332 and 0.318 ns.

Decision-path deck stopping at 'timestep too small'
   The decision-path deck was first given the integrator's network with an ideal transconductor
   holding the virtual grounds, so that the switch nodes would carry the charge path as in the
   slice. With 1 S into 10 kOhm the loop crossed near 300 GHz, and at tt, bcs passives, -20 C,
   1.26 V ngspice stopped at 7e-17 s on vgp (the model step of ``make phases``, run on its first
   records). With 40 mS into 25 kOhm it still stopped at 3 of the 45 points of ``make records``
   (tt bcs 85 C 1.26 V, ss wcs -20 C 1.26 V, ff bcs -20 C 1.14 V), after gmin stepping at the
   operating point. The DAC cell holds the charge-path capacitors, so with its ports held at vcm
   the switch nodes still carry them and the resistors. That deck gives 0.4719 and 0.4490 ns at tt
   and 0.7015 and 0.6614 ns at ss, against 0.4717 and 0.4487 ns and 0.7014 and 0.6610 ns with the
   40 mS amplifier, and runs at the three points where the amplifier stopped (plain runs of both
   decks under the model bench's headers, 2026-12-25). The deck holds the ports at vcm.

Charge-path check refusing the weak switch
   The network deck reads the charge path from the current that the references drive into the
   virtual grounds, and the fit first required the resistance seen that way to lie within 2% of
   the one seen from the virtual ground. At tt, bcs passives, -20 C, 1.14 V they differed by 2.4%
   and at ss by 4.8% (3705.5 against 3795.9 Ohm, and 4839.8 against 5081.2 Ohm, model bench runs
   of 2026-12-25), so the model step stopped. The switch carries the DAC's DC current, so its
   small-signal resistance depends on the side that is driven, most where it is weakest. The check
   now allows 10%, which still refuses the wrong resistor or two in series.

Replay from a state that had not settled
   The replay set e and the transconductor's current from y alone, on the assumption that the OTA's
   fast modes had died out by the rising edge. At tt the loop has a 0.62 ns mode, of which 3.7% is
   left 2.06 ns after the DAC switches, so the start put e 1.1 mV from where the loop had it, and the
   replay carried that error on. model_state_replay gave 1.2 to 3.4 mV at the five corners (sign-off
   run at 39c5141). The state bench now writes vgp and vgn, and the replay starts from the
   transistors' own y and e at the first edge and solves only for the transconductor's current.
   With that and the sampling delay and charge path in the model, it gives 1.13 (ff) to 2.13 mV
   (tt) in the sign-off run at 89d5872 (OTA extracted, rest schematic), under the new 4 mV.
