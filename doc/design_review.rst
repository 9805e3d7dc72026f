Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked
limits and working concrete cases by hand. The table keeps each finding with the case that failed,
what was changed and the run that now covers it. A second reading of the plan added case 9,
which was then simulated. Cases 10 to 12 came from reading the first transistor build and running
its benches at the crossings of the specification's ranges, and case 13 from building the model.
Cases 14 to 17 came from a reading of the benches, and cases 18 to 22 from a reading of the
model bench. Cases 23 to 30 came from a reading of the comparator's mismatch, the model's
comparisons and the phase records at the bcs, -20 C crossings. Cases 31 to 37 came from a reading
of the first drawn OTA and from drawing the comparator and the integrator's network, case 38
from running HD2 over more mismatch samples at ff, case 39 from reading the OTA's gain with its
loop broken, and case 40 from reading the crossing record against the present OTA.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - Letting the cross pair cancel about half of g_ds,total leaves g_net at 1.6 to 4% of gm,
       so the DC gain is 26 to 36 dB at tt against the 40 dB row.
     - serious
     - The cross excess is set from the gain row, for g_net between 0.45% and 1% of gm.
     - ota_gain and ota_gnet at five corners, the g_net table in the sizing notes
   * - 2
     - With one fixed width ratio, g_ds/gm moves by several percent of gm from ss at -20 C to ff at
       85 C, against a 1% window. Small load inverters add enough mismatch that one sample in ten
       can go negative.
     - serious
     - L chosen from the per-corner gm/gds sweep and a per-corner g_net table. The loads, first
       near a tenth of the input gm, are now 0.0275 and 0.05 of it (case 38), and g_net's sigma
       fell to about 1 uS. Corner-tracking cancellation (Nauta's tuning) is the fallback and needs
       its own review.
     - ota_gnet at five corners, ota_gnet_mismatch with 10 samples at each
   * - 3
     - The in-place AC bench had no DC feedback, so an offset of a millivolt or two drives the open
       integrator into a latched point where triode devices report a healthy positive g_net.
     - serious
     - A 1 GH inductor from each output to the opposite virtual ground holds the DC point. The bench
       reads gain at 10 Hz and fails itself when the outputs sit more than 5 mV apart.
     - ota_ac self-check, and the negative-g_net case in the unit tests
   * - 4
     - The state budget ignored rsil's temperature coefficient. With it, tau is 9.1 ns at ss and
       7.8 ns at ff, and the crossing of ss transistors with bcs passives at -20 C has 5.6 ns, where
       any DAC that waits for the falling edge peaks at 400 mV or more.
     - serious
     - Tau is computed per corner. The crossing is a known miss, because the specification fixes R,
       Cf, the DAC levels and the retiming. Driving the DAC from the SR latch would make the feedback
       edge data-dependent, so it is not done.
     - state at five corners, printing tau_ns and dac_delay_ns. A first plain run of state at the
       crossing gave 294 mV with tau = 5.62 ns (schematic), so the predicted miss did not appear.
       In the crossing runs with the drawn OTA (doc/crossings.rst, extracted) the state peaks at
       289 mV there at 1.14 V and 338 mV at 1.26 V. With bcs passives, -20 C and 1.26 V it misses
       at tt, ff and sf, by 3.0 to 3.4 mV, and that miss is listed in signoff/pending.
   * - 5
     - A 0.3 ns budget from the falling edge to the DAC was below the kit flip-flop's own
       clock-to-output, and the OTA's excess delay was missing from the loop delay.
     - moderate
     - 0.8 ns from the falling edge to the DAC at every corner, and the OTA delay counted in the
       state estimate.
     - state prints dac_delay_ns and tau_ns
   * - 6
     - The UGF budget used the typical Cf and left out the load-inverter gates and the cross-pair
       overlap, so 2.2 mS gave about 192 MHz at ss.
     - moderate
     - CL itemised to about 0.77 pF, Cf taken as 1.87 pF at wcs, and each input inverter sized for
       2.6 mS at ss.
     - ota_ugf at five corners on the schematic; on the extracted core once it is drawn
   * - 7
     - At ss, -20 C, 1.14 V the DAC gates pass 0.47 to 0.67 V with about 70 mV of overdrive, so
       small gates have kilohms of on-resistance and the DAC level drops below the input peak.
     - moderate
     - Gates sized from an R_on sweep at that corner for 250 Ohm or less, and driven through kit
       buffers whose delay is counted in the 0.8 ns.
     - the R_on sweep in the sizing notes, state at ss
   * - 8
     - With 20 kOhm across each Cf, the 1 MHz closed-loop gain at ss is 16 to 23% below ideal and
       moves with each mismatch sample, so an input sized once misses the 190 mV floor.
     - moderate
     - The hd2 bench measures its own gain at 1 MHz, sizes its input for 200 mV and fails itself
       outside 195 to 205 mV.
     - hd2_swing at five corners, hd2 with 5 samples at each
   * - 9
     - HD2 had no budget under mismatch. At ss the inverters have no tails and sit in weak
       inversion, the load gates swing +-100 mV, and threshold mismatch was estimated to give about
       -47 dBc. The first cut, run with 5 mismatch samples, did give -45 dBc at ss and -47 dBc at
       tt, but the cause was the CMFB's transistor sense of the output common mode, which follows
       the larger output and makes a common-mode step at twice the signal frequency.
     - serious
     - The CMFB senses through two 200 kOhm rppd with cap_cmim across them. The loads stay at 0.11
       and 0.135 of the input inverter, because they must supply a cross excess of about 2.4% of gm
       and the runs show them below the limit. The worst of 25 samples is -63.5 dBc, 3.5 dB inside
       the limit.
     - hd2 with 5 mismatch samples at each of the five corners
   * - 10
     - The plan sized the UGF at the cold end of the slow corner. With ss devices, wcs passives,
       1.14 V and 85 C the first cut drew the same current as cold, its input gm fell from 2.75 to
       2.17 mS, and the UGF was 176 MHz against 200 MHz before any extraction.
     - serious
     - A locked row, ota_ugf_hot, holds the UGF at that point. The input inverters are 1.2 times
       wider, the loads shorter, the helper pair smaller and the averaging capacitors 96 fF, for
       243.6 MHz on the schematic before the layout.
     - ota_ugf_hot in every sign-off run, on the extracted OTA
   * - 11
     - cmfb_loop holds the outputs at vcm when the common-mode loop has latched, then measures a
       margin about the held point. A loop that latched for a reason other than its sign would
       then pass cmfb_pm.
     - moderate
     - The bench prints held, 1 when the hold engaged, and the project's row cmfb_unheld fails on
       it. The swapped-CMFB-inputs fault still fails cmfb_pm at every corner.
     - cmfb_unheld at five corners, and the swap_cmfb_inputs fault
   * - 12
     - cmfb_loop built its own OTA from ota_core and ota_cmfb to place its probe. Once the OTA is
       drawn, signoff supplies a flat extraction, so that bench would have kept judging the
       schematic. Every other bench also logged a redefinition of the two inner subcircuits.
     - serious
     - The cell brings out cmfb and cmff as two ports, joined in the integrator. cmfb_loop cuts the
       loop between them on the cell itself, and gave the same margins as the old bench on the
       schematic (64.6 to 70.8 degrees). The integrator reads the schematic inside its own
       subcircuit, so no run redefines a subcircuit.
     - cmfb_pm on the extracted OTA in every sign-off run; no 'redefinition' in any run log
   * - 13
     - The model's single pole, with f_u read where the in-place gain crosses 1, put the
       integrator's closed-loop gain at 20 MHz 0.8 dB off the transistors. Feedforward through the
       capacitors holds ``|A|`` up near that crossing, far above the dominant pole's gain-bandwidth.
     - moderate
     - f_u is A0 times the -3 dB frequency, and the OTA's input capacitance and gate-drain
       capacitance are fitted from its input current, which brings the error under 0.1 dB.
     - model_agreement at five corners, and at the 45 points of the model's state records
   * - 14
     - The slice had no start-up bench of its own. startup.sp proves the OTA with 20 kOhm across
       each Cf, a DC path that the slice lacks, and while rst_b holds q low the DAC drives the
       state to the OTA's rail (0.84 V at tt, 0.85 V at ss).
     - moderate
     - benches/slice_startup.sp starts the whole slice from a 1 us supply ramp, with the clock from
       the end of the ramp and rst_b released three clocks later. The project's row
       slice_startup_settle holds the time from the release until the state stays within +-350 mV
       to 60 ns. The runs gave 24.2 ns (ff) to 33.4 ns (ss).
     - slice_startup_settle at five corners; tests/test_startup.py, in which a state that never
       settles must fail
   * - 15
     - The benches that hold the comparator in evaluation (ota_ac, ota_noise, int_loop, cmfb_loop,
       hd2, startup and the model's noise deck) found its symmetric metastable point, ya = yb =
       0.535 V at tt with both SR inputs low, which the running slice never shows.
     - minor
     - A .nodeset decides the latch (ya high, q low) and starts the outputs at mid-rail. Without
       the outputs, two hd2 mismatch samples at tt fell back to gmin stepping, which drops a
       nodeset, and stayed metastable. Each bench prints comparator_ya and comparator_yb and fails
       when they lie within 0.2 V. startup.sp starts from zero supply, so 10 mV on ya at t = 0
       decides it there. ota_ugf at tt moved from 372.07 to 372.70 MHz.
     - comparator_ya and comparator_yb in every run of those benches
   * - 16
     - The DAC seemed to make before it breaks, with about 0.7 mA leaving refp and entering refn at
       each transition, and the benches' ideal references hid that current.
     - minor
     - The gates do break first. Under 0.25 uA passes through both gates of a switch node at any
       corner, and the pulse is the switch nodes' own charge, 33 to 44 fC a transition with peaks
       of 0.24 mA (ss) to 1.12 mA (ff). The datasheet gives the figures. With 50 Ohm and 20 pF on
       each reference the state at tt peaked at 210.0 mV, and the DAC level fell by 2 mV.
     - ``make dac-switching`` and the recorded state run in the datasheet, outside CI
   * - 17
     - The comparator's note put the buffer inverters' trip point above the loser's dip, so that
       the losing SR input would stay high. At 1.4 mV and ff both SR inputs fall below vdd/2
       together for 0.11 ns, and the idle output glitches to 1.12 V.
     - minor
     - The note now says what the runs show. From 5 mV up the losing SR input stays above 1 V, and
       below that the glitch is over long before the flip-flop samples d on the falling edge. The
       sizing is unchanged, because every sign-off figure rests on it.
     - sweeps/comparator_dip.sp at tt and ff, outside CI
   * - 18
     - The model's A0, f_u, Rin, Cf and input capacitances came from the same AC sweep of the
       closed-loop integrator whose 20 MHz gain they were compared with, so model_agreement measured
       only how far a single-pole fit strayed from that sweep. With f_u from the OTA's own bench the
       model was 0.46 dB off at tt.
     - serious
     - Every parameter now comes from a deck of one block alone (benches/model/ota.sp, network.sp,
       transfer.sp, noise.sp, offset.sp, edges.sp), and loop.sp only gives the transistors' side.
       tests/test_blocks.py checks each fit against a synthetic response with a known answer, a
       flipped sign, and missing or garbled bench output.
     - model_agreement at five corners, and the parameter table of the datasheet, which names the
       deck behind each parameter
   * - 19
     - The OTA was a stiff voltage amplifier in the model, with no current through Cf into its
       output node and no excess phase. The closed-loop error was -1.50 dB and +6.9 degrees at
       100 MHz at tt, and worse at ss, up to the loop's 100 MHz Nyquist frequency.
     - serious
     - The OTA is now a transconductor into its output node, with its two-port's capacitances, its
       load and a delay of 110 to 128 ps in gm, all from ota.sp.
     - model_agreement_band (1 to 100 MHz, at most 0.05 dB since case 25) at five corners, with
       the phase error printed beside it
   * - 20
     - The long state records were biased both ways, from 45.7 mV below to 15.2 mV above the
       transistors over 100 clocks, and called two crossings met that the transistors missed.
     - serious
     - The model bench runs the state bench itself and drives the model's DAC with the transistors'
       own q, and the records print the transistors' verdict beside the model's at every point.
     - model_state_replay (at most 4 mV since case 25) at five corners, and doc/records.rst
   * - 21
     - offset.sp ran the nominal comparator only, so every corner printed an offset of 0.000 mV,
       with a ramp of 0.4 mV a clock.
     - moderate
     - A coarse ramp finds the flip and a fine ramp of 0.05 mV a clock resolves it, under each
       fixed-seed mismatch sample. The nominal run stays as a check of symmetry. The spread is 2.5
       to 6.6 mV sigma over 16 samples, the widest at ff, 2.4 times the input pair's own estimate.
     - jonri/offsets.py, its table in doc/mismatch.rst, and the model's state records under
       mismatch in doc/records.rst
   * - 22
     - The model's tests could not catch the faults that matter: the white noise out by two, the
       resistor noise dropped or the flicker level wrong would all have passed, and the network fit
       had no test.
     - moderate
     - Known-answer tests of the held white-noise variance, the flicker spectrum over two decades
       and the resistor noise current, each within 10% and each shown to fail at a factor of two,
       and of every block fit.
     - tests/test_model.py and tests/test_blocks.py in CI
   * - 23
     - The comparator's offset at ff came from its minimum-length latch PMOS XM5/XM6 (2/0.13 um).
       The kit draws each device's length with an absolute 2 nm sigma, and in ff sample 5 the two
       drew 131.2 and 124.0 nm, for -14.4 mV of offset. doc/mismatch.rst did not name the device.
     - moderate
     - XM5/XM6 are now 2/0.4 um in two fingers, so a 2 nm length draw is 0.5% of the length instead
       of 1.5%. The precharge PMOS stay short, since their length draw acts only through the charge
       released at the clock edge. doc/mismatch.rst gives the spread over the 16 fixed seeds before
       and after at the five corners and names the device.
     - ``python3 -m jonri.offsets`` at five corners (its table in doc/mismatch.rst);
       comparator_alone_slack at tt, ss and ff
   * - 24
     - The replay set e and the transconductor's current from y alone, assuming the OTA's fast modes
       had died out by the rising edge. At tt 3.7% of a 0.62 ns mode is left, so the start put e
       1.1 mV from the loop's own, and the model's own bits replayed with the tt parameters were
       1.9 mV off from the first clock. The test of the model's own bits used capacitances that
       hid it.
     - moderate
     - benches/state.sp writes vgp and vgn, and the replay starts from the transistors' y and e at
       the first edge, solving only the transconductor's current.
     - model_state_replay (at most 4 mV) at five corners; the test that replays the model's own
       bits with the tt parameter table within 0.1 mV, in tests/test_model.py
   * - 25
     - The model's rows passed errors as large as the crossing's margin: gm 1.2 times too large
       moves the closed-loop gain by 0.31 dB over the band, and Cgd twice too large by 0.26 dB,
       both under the 0.3 dB of model_agreement_band (model at the tt parameter table).
     - serious
     - model_agreement_band is held to 0.05 dB and model_state_replay to 4 mV, each a gate once met.
     - model_agreement_band and model_state_replay at five corners
   * - 26
     - The comparator side of the model was never compared. The replay ran on the transistors'
       bits, so the comparator offset and the sign of the decision did not enter any figure, and
       the model decided at the clock edge where the circuit samples behind its clock path.
     - serious
     - An aperture deck (benches/model/aperture.sp) bisects the arrival of a 20 mV step about the
       clock edge through the slice's clock path and gives the model its sampling delay. The loop
       decides on y at that instant, and the new row model_decisions counts the model's own
       decisions on the replayed state that differ from the transistors' q where the state is more
       than 4 mV from the offset. A copy of jonri/model.py with the decision's sign flipped fails
       five tests of tests/test_model.py (one-off run on a copy).
     - model_decisions at five corners; tests of the decision's sign about a positive and a
       negative offset, of the sampling instant and of the aperture on synthetic records
   * - 27
     - The phase analysis judged the model's worst phase 1.1 to 1.9 mV over the limit as a finding
       about the circuit, where the model's worst differed from the transistors' by -3.6 to
       +5.0 mV at the phases both ran, and its model figures named no run.
     - moderate
     - The phase section gives the model's gap to the transistors at their worst phase and at each
       phase beside every model verdict, and names the commit and date of the model's run. The row
       is met only when both the transistors at every phase run and the model over 360 phases stay
       under 350 mV.
     - ``make phases`` and its section of doc/crossings.rst, outside CI
   * - 28
     - The 1.14 V bcs, -20 C crossings were judged at phase 0 only, 8.8 to 16.8 mV under the limit,
       where the worst phase at 1.26 V was up to 4.3 mV above phase 0 on the transistors.
     - moderate
     - sweeps/phases.toml runs eight phases at all six bcs, -20 C crossings, at both supplies.
     - ``make phases``, outside CI
   * - 29
     - ``make sim`` and ``make crossings`` did not build the layout that they simulate;
       slice_startup_settle judged only outp - outn, so both outputs stuck at one rail would pass;
       comparator_alone_slack came from a bench without the clock buffer; the plan's current table
       gave the CMFB 0.06 mA against the 0.27 mA it takes.
     - moderate
     - Both targets depend on the layout. slice_startup's post step also holds (outp + outn)/2
       within 50 mV of vcm over the hold. benches/comparator.sp drives the comparator through the
       slice's delay cell and buf_2. ``make currents`` measures the supply of each block in the
       slice, and doc/sizing.rst gives the table and the margin.
     - slice_startup_settle at five corners and tests/test_startup.py; comparator_alone_slack at
       tt, ss and ff; ``make currents``, outside CI
   * - 30
     - Over 300 to 400 clocks the replay drifted to 4.1 to 8.6 mV, and the model's DC transfer was
       0.9% smaller than the transistors', which the 100-clock replay row cannot see.
     - moderate
     - ``make records`` runs the state bench for 400 clocks with a +120 mV DC input at tt, replays it
       through the model from the transistors' state, and compares both DC transfers; and one
       transistor record under the ff sample with the largest comparator offset beside the model.
     - doc/records.rst, "DC record" and "Mismatch sample at ff", outside CI
   * - 31
     - Each row's supply reached the Metal3 spines through one 0.28 um Metal1 bar with one via1 and
       one via2 at each end. At ff, 85 C and 1.26 V rows A and B carry 1.38 and 1.43 mA, so a bar
       end took about 0.7 mA, or 2.6 mA/um, against the kit's 1 mA/um for Metal1 and 0.4 mA a cut.
       The extraction has no resistance, so no simulation showed it.
     - serious
     - The OTA's rows feed Metal2 rails of 0.8 to 2 um and 2 um Metal3 spines through via arrays.
       layout/ota.tcl writes each rail's current at ff beside its width and cut count and stops
       with an error below the kit's density. The comparator's script does the same.
     - the rail checks in every ``make layout``, doc/sizing.rst (Supply rails)
   * - 32
     - The first drawn OTA had each A gate strap on the gate-exit side and the B strap on the far
       side, so inn ran beside outn for 34 um. Extracted, outn carried 74.7 fF against 66.3 fF on
       outp, and the same-phase coupling outn-inn was 9.10 fF against 0.70 fF for outp-inp.
     - moderate
     - The halves are drawn as mirror images, and each input array is symmetric top to bottom with
       a supply shield on either side.
     - ota_output_balance and ota_input_balance (at most 2%) in signoff/ota.toml,
       tests/test_balance.py
   * - 33
     - layout/ota.tcl had grown a row placer, an automatic channel choice and a column router that
       searched up to 2000 steps, so no strap's coordinate could be read from the script. Case 32
       got in that way.
     - moderate
     - Each cell is a plain drawing script. Every device, strap, rail and via array sits at a
       coordinate written in the script as arithmetic on the generated cells' sizes.
     - no test; the three scripts in layout/ were read for loops that try positions, and have none
   * - 34
     - The comparator's row fails on sign first: on a copy of the schematic at tt, 0.1 fF more on
       xa, or 0.5 fF more on ya, made a +1 mV input decide negative.
     - serious
     - The input pair is a cross quad, and xa/xb and ya/yb are drawn as exact mirrors, crossings
       included, with both nets changing layer the same way.
     - comparator_x_balance (0.05 fF) and comparator_y_balance (0.2 fF) in signoff/comparator.toml
   * - 35
     - The first drawn network had 12.1 fF from vgp to vss against 8.5 fF from vgn, because the vgp
       line ran up to its charge-path capacitor, and its feedback capacitors had no dummies.
     - moderate
     - The network is drawn as a mirror image, with dummy units at both ends of the feedback column
       and a vss track beside each switch-node track.
     - rc_vg_balance (at most 2%) in signoff/integrator_rc.toml
   * - 36
     - The model fault input_resistor_digit patched the input resistors. Once the network is drawn,
       signoff simulates the extraction of the unpatched layout, so the fault no longer moves a
       figure.
     - moderate
     - The fault that the slice's configuration must catch now patches the DAC's switches, which
       stay schematic.
     - the fault dac_switch_reference in signoff/jonri.toml
   * - 37
     - ``make sim`` failed on a fresh clone, because the sim target did not build the layout first.
     - minor
     - ``make sim`` builds every drawn cell first.
     - ``make sim`` in a fresh clone at 7de05d1, 198 s
   * - 38
     - HD2 reached -57.5 dBc in 60 ff samples, since the offset moves the swing along the cross
       pair's compression. Five samples missed that tail.
     - serious
     - Loads shrunk to 0.0275 and 0.05 of an input inverter.
     - hd2_ff_mismatch, 60 samples at ff
   * - 39
     - The documents gave the UGF read as v(out)/v(vg) in the closed integrator without saying so.
       Cf's feedforward makes it read above the OTA's broken-loop crossing.
     - minor
     - The README and datasheet say how ota_ugf and ota_ugf_hot are read.
     - README (Results), datasheet (Performance)
   * - 40
     - The crossing record predates the smaller loads; its closest HD2 sat 9.8 dB inside the
       limit, where ff now gives 1.3 dB.
     - moderate
     - Record dated; hd2 from the sign-off run; cmfb_pm and ota_ugf rows dropped.
     - README and datasheet (Open items, Crossings of the ranges)
