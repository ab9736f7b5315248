Design review
=============

The plan was reviewed against the specification before design work began, and again with the cases of a second reading of the plan. The landed first cut was then run beyond the three corners and reviewed as a netlist, and the plan for the next steps was read against it. Each finding below names its failing case, how serious it is, the fix that the design carries, and the test or run that covers it. A run named here is a bench of ``signoff/almgyr.toml`` unless the table says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At typical, refbuf's output impedance (about 185 ohm at 20 MHz) lifts the pin to Vg(50 + Zr)/(100 + Zr), 4.6 dB above the matched level at 20 MHz. The two-tone rejection falls to about 29.6 dB and the deviation referred to the generator reaches 3 dB.
     - serious
     - vdta_c, a first stage from vmid against vc into n1, removes the half of v(vret) that reaches the pin, so the ladder sees Vg/2. vc = (vret + vmid)/2 comes from two vdtas, vdta_m1 and vdta_m2, whose z outputs are tied to their n inputs, so vmid carries no signal current. Every filter bench refers the response to the generator voltage.
     - ac, tran and thd at every corner, measured from the generator voltage. The ac run without vdta_c is kept in the notes (vret cancellation).
   * - R2
     - With binary trim segments R is linear in code, so code 3 nominal cannot give 0.79 to 1.36 of gm, and ff_hot ends at 10.96 MHz.
     - serious
     - R(code) = R4(1 + 0.075(4 - code)) with the switch resistance counted in each segment. Code 4 centres the transistor-level cutoff at typical.
     - ac prints the best code at every corner (4, 7 and 0 at tt, ss_cold and ff_hot). The sweep of all eight codes at every corner is the make target ``sweep``, with its results in the datasheet's trim table.
   * - R3
     - At ss_cold with bulks at the rails the inner quad devices lose about 0.5 V of overdrive to body effect, and gm moves with the passive error instead of against it.
     - serious
     - Every quad and follower device has its bulk at its source, the PMOS in its own n-well and the NMOS in an isolbox.
     - vdta block bench (``make vdta-bench``) at the three corners, printing each branch current against its reference and the least Vds margin; ac and thd at ss_cold.
   * - R4
     - A stage pole of 180 MHz gives 3.2 degrees of excess phase at 10 MHz and 1.38 dB of peaking. Output resistance was budgeted, excess phase was not.
     - serious
     - At most 2 degrees of excess phase a stage at 10 MHz and at least 300 kohm at z and x. Code 4 centres the transistor-level cutoff.
     - vdta block bench prints the excess phase of gm1 and gm2 and the output resistance at every corner; ac prints dev_db at every corner.
   * - R5
     - With the input at mid-rail the output settles with the bias alone, so a hold that never opens reads the same wake-up time.
     - minor
     - t_wake is the later of the hold release and the output's last exit from its band. The bench also prints t_release and t_ready.
     - wake at every corner, and the planted fault hold_stuck_wake, which keeps hold asserted and must fail wake_up. A hold that never opens reads as the end of the record.
   * - R6
     - vddd ramps with en already high, so the synchroniser, the hold counter and ready start unknown and a counter near its terminal count can release hold early.
     - minor
     - The datasheet requires en low for two clock cycles once vddd is valid.
     - The logic testbench starts from unknown flops with en high, then holds en low for two cycles and checks every output.
   * - R7
     - The wake-up budget let vret settle in parallel with the bias, but refbuf draws no current until the bias is up.
     - minor
     - vret settles after the bias, and the total stays at 1.12 us.
     - wake at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - No bench loads the extracted gyrator core, so the binding rows would pass on schematics while layout wiring lowers a stage pole or adds 60 fF to n1.
     - serious
     - The gyrator core gets a configuration of kind analog with DRC and LVS, and the top-level benches take its extracted netlist three times, with the capacitor corrections taken from it.
     - Not built yet. The layout and its configuration stand in the pending list, and every binding row stays pending until the benches run on the extracted core.
   * - S2
     - The power-down figure leaves out the leakage of the sequencer's cells on vddd, about 100 um of turned-off width, which can reach 1 uA at 105 C.
     - serious
     - The pd bench takes the routed sequencer as the kit's transistor-level cells from the flow, in reset with the clock stopped, and adds its vddd current. The bench fails when that netlist is missing.
     - pd at every corner. The case held: the sequencer leaked 0.975 uA at ff_hot with its port buffers. With unbuffered ports it leaks 0.814 uA, and the pd bench reads 0.866 uA in all (see the note on power-down leakage).
   * - S3
     - A 1% band on the 2.65 V output level is 26 mV, half the output signal, so t_wake says nothing about the filter's settling.
     - minor
     - The band is 1% of the 100 mVpp full-scale output, 1 mV either side of the final level, for t_wake and the ready check.
     - wake at every corner, and the settling tests of the measurement code.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Mismatch at the corners. Every vdta takes its gm from the one bias loop and its replica, so the untrimmed cutoff spread with a sigma of 7.6% over 30 samples at tt, while ss_cold and ff_hot already sit on the end codes. At ff_hot two samples read 10.94 and 11.16 MHz on code 0.
     - serious
     - The replica servo compares the replica quad current with copies of the loop current through a common-gate device, with no nmos mirror between them, and its followers and quad are two averaged copies. The loop runs at K = 16. r4 centres the end codes of ss_cold and ff_hot. The sigma of 2% is not reached (see the notes on bias mismatch and on the mismatch record).
     - ac mismatch rows f3db_mismatch, passband_deviation_mismatch and attenuation_20mhz_mismatch at tt, ss_cold and ff_hot; the project row f3db_untrimmed_sigma (ten samples at tt, unmet, in signoff/pending with its three attempts); ``make mismatch`` (30 samples at tt).
   * - C2
     - Peaking from excess phase. 2.2 to 2.6 degrees a stage made the ladder peak near 7 MHz, 0.98 dB at ff_hot on code 0 and over 1 dB at a crossing and in two of 30 samples at tt.
     - serious
     - Each gyrator capacitor returns to vss through an nmos in triode on the gyrator's bias line, whose zero follows the lag over corners and codes (see the note on the gyrator capacitor zero).
     - ac at every corner and mismatch sample; the crossing runs listed in the note on the gyrator capacitor zero.
   * - C3
     - The wake bench stops with 'timestep too small' at two crossings on the unbiased stage 2 of a single-stage vdta.
     - serious
     - The terminations use vdta_z, a vdta with stage 1 only, so no node of a single-stage vdta is left to leakage and the benches carry no rshunt (see the note on the floating second stage).
     - wake at the three corners; the row wake_up_crossings of ``signoff/crossings.toml`` at the two crossings where it stopped; ``make crossings`` at all six (see the note on the crossings).
   * - C4
     - The unused x output of each gyrator vdta drew about 93 uA in all.
     - minor
     - Each gyrator vdta is vdta_single, with one output and separate stage-2 inputs, so vdta b takes the inverted output by swapping them, and the terminations use vdta_z with no x output. The datasheet states active power with its input level.
     - thd (p_mw at tt).
   * - C5
     - Offsets add along the ladder and n6 rests 110 to 132 mV below vmid, so the hold precharges the ladder away from its running level.
     - minor
     - Every mirror diode and copy of the vdta runs at the same Vds, the copies through output cascodes and the diodes through cascodes of their own in triode (see the notes on the vdta offset and on distortion from the output cascodes).
     - ac prints the resting offset of n6 (n6_offset_mv), held at 30 mV or less by the project row n6_resting_offset at every corner; the vdta bench prints the output offset of a vdta.
   * - C6
     - The isolboxes of the schematic could not hold their devices. A drawable box adds about 1 degree of excess phase a stage that the schematic did not see.
     - serious
     - Every isolbox has the size at which it was drawn clean with the kit's generators and DRC (see the note on drawable isolation).
     - vdta bench; ac at every corner.
   * - C7
     - No netlist carried the n-well junction of a bulk-at-source pmos.
     - serious
     - Each such well is loaded with its junction capacitance at the drawn well size, taken from the kit's deep n-well diode.
     - vdta bench; ac at every corner.

Review of the next steps
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Drawable isolboxes without compensation push dev_db at ff_hot over 1 dB, and a row once met fails CI when missed.
     - serious
     - The drawable parasitics landed in the same change as the capacitor zero.
     - ac at every corner.
   * - D2
     - A resistance in series with a ladder capacitor was refused by the model bench's netlist reader.
     - serious
     - The model bench reads a zero device between a gyrator capacitor's bottom plate and vss, measures each capacitor node as a series resistance and capacitance, and the model carries them as R_C1 to R_C3.
     - model at every corner; the planted fault vdta_c_inputs_swapped; tests/test_model.py (a known lag cancelled by its zero, a doubled zero, a negative zero, the netlist cases).
   * - D3
     - A plain poly resistor in series moves with the passives, against the lag.
     - serious
     - The zero device is an nmos in triode whose resistance goes as 1/sqrt(mu I) of the gyrator's bias diode.
     - ac at every corner and crossing.
   * - D4
     - A 'tool:' row keeps a release from being cut.
     - serious
     - No layout or 'tool:' row exists yet.
     - None yet.
   * - D5
     - ``make test`` runs signoff on one configuration only.
     - serious
     - ``make test`` runs ``signoff run`` whole on every configuration in signoff/ (almgyr.toml and crossings.toml). The crossings configuration has its own six corners and keeps only the case that missed at the crossings where it missed.
     - ``make test``; the ``signoff`` target of the Makefile.

Review of the clean-up
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Supply current follows the termination current through refbuf (4.0 mA peak at 400 mVpp), so active power depends on the input level, and the thd bench's power leaves out the sequencer's clock power.
     - minor
     - The datasheet gives active power with its input level and states the sequencer's clock power from the flow's power report (about 42 uW at the fast corner, default activity) as left out of the thd bench. A table of power against input level comes back to the datasheet only from a run of the power bench on the committed cells.
     - thd (p_mw at tt); flow (logic_power_uw).
   * - E2
     - The bias cascode XMcas2 had 77 mV of Vds margin at ss_cold, code 7, and the vdta output resistance there was 320 kohm.
     - minor
     - The pmos devices on pgate are twice as wide (see the note on the bias cascode margin), and the vdta outputs are cascoded (above 20 Mohm).
     - stab (cas2_margin_v, project row bias_cascode_margin); vdta (project rows vdta_z_resistance and vdta_x_resistance).
   * - E3
     - The level shifter's bench was in no configuration, and its state is undefined while vdd is up and vddd is not.
     - minor
     - The lshift bench runs in both configurations with project rows on its edges and static current. The datasheet states the supply order: vddd up before or with vdd, en low.
     - lshift (lshift_rise, lshift_fall, lshift_static_current).
   * - E4
     - The passband gain was 0.20, not the datasheet's 0.25, and the wake band was not derived from it.
     - minor
     - With the outputs cascoded the gyrators lose no gain at DC and the gain is 0.25 (-12.1 dB at tt). The wake band is 1% of the full-scale output, derived in the wake bench from the measured gain.
     - ac (gain_db); wake (band_mv).
   * - E5
     - The wake bench ran code 4 at every corner.
     - minor
     - The wake bench runs the trim search first and wakes the filter at the corner's code.
     - wake (code).
   * - E6
     - measure.read_wrdata did not check that the repeated x columns equal the first.
     - minor
     - It rejects an x column that differs from the first.
     - tests/test_measure.py with tests/cases/wrdata_differing_x.txt.
   * - E7
     - The R1 row described a resistor divider for vret/2, and a refbuf comment called its output devices weakly inverted.
     - minor
     - Both corrected.
     - Read in the review table and in cells/refbuf.spice.
   * - E8
     - With output cascodes the unity-gain loops of vdta_m1 and vdta_m2 on vc oscillated from rail to rail.
     - serious
     - 0.25 pF on vc (see the note on the oscillation of the cancellation loop).
     - ac, thd and wake at every corner; ``make crossings``.
   * - E9
     - Output cascodes alone took the thd bench at tt to -41.5 dBc.
     - serious
     - Cascodes of their own for the mirror diodes (see the note on distortion from the output cascodes).
     - thd at every corner.
   * - E10
     - With the cascodes, active power at tt reached 7.13 mW, and the lower currents that mended it raised refbuf's impedance in the band, so mismatch left a residue of the vret cancellation (1.42 dB of deviation at ff_hot, sample 9), slowed the bias start-up to 1.04 us at tt and raised the output noise.
     - serious
     - Mirror ratio of 1.25 set by finger count, refbuf at twice its reference current, XMsink at 2u (see the notes on the mirror ratio, the reference buffer impedance and the servo overshoot). The output noise, a stretch row that gates nothing, stays unmet and is printed as such.
     - thd (p_mw); ac mismatch rows at the three corners; startup; noise.
   * - E11
     - The wake bench ran on with the sequencer undriven when the Icarus file of the co-simulation was missing, because d_cosim only warns.
     - serious
     - The wake bench fails when the file is missing, and the Makefile's signoff target builds it first.
     - wake.
   * - E12
     - The outbuf bench's operating point failed at ss, 3.63 V, -40 C and at tt, -40 C.
     - minor
     - More iterations and a 1 Tohm shunt in the bench (see the note on the follower bench when cold).
     - ``make crossings``.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The first drawn core broke pSD.i and pSD.j on 129 gates, M2.d on the gate via pads, M2.b beside joined gate pads and M1.b beside the pin pads (see the note on gate contacts).
     - minor
     - Both gate contacts, no via on them, pins landing on the contact's Metal1.
     - drc of ``signoff/gyrator.toml``.
   * - F2
     - Lines drawn as a pin's x plus and minus 0.1 um came out 0.195 um wide (M2.a to M5.a).
     - minor
     - Centres snapped to the grid first (see the note on widths off the grid).
     - drc of ``signoff/gyrator.toml``.
   * - F3
     - Wells on different nets 1.2 um apart broke NW.b1 in one run, and later runs of the kit's deck no longer flag it.
     - minor
     - 1.9 um between two islands with wells, held by the layout script (see the note on the space between wells).
     - Read in layout/gyrator.tcl. The planted layout fault is a Metal5 space slip, caught by drc.
   * - F4
     - ``extract no all`` gave capacitances 100 to 200 times the geometry (0.2 pF from gate to well of one PMOS).
     - serious
     - Magic's default extract options (see the note on the extraction options).
     - pex of ``signoff/gyrator.toml`` (wiring_fF 2843 fF for the whole core).
   * - F5
     - A hierarchical extraction joined every isolated p-well to the substrate, and netgen did not match it.
     - serious
     - A flattened copy is extracted (see the note on isolated wells in a hierarchical extraction).
     - ``make layout-check`` (netgen LVS).
   * - F6
     - netgen read the in-line comment "L=1u for ..." of XMdp as a second length.
     - minor
     - The own check strips in-line comments from its copy of the schematic.
     - tests/test_check_core.py.
   * - F7
     - signoff's LVS stops on the isolboxes of the schematic, its pex check refuses a bare ddnwpsub, and it refused own n-wells that the schematic carried only as capacitors.
     - serious
     - Each own n-well is an isolbox with its p-well tied to its n-well in the schematic and in the extracted netlist. The LVS item stands in signoff/pending with a 'tool:' reason, and the own check stands in (see the note on the isolbox in signoff).
     - pex of ``signoff/gyrator.toml``; ``make layout-check``.
   * - F8
     - The tracks of a, b and c lay side by side: 37.7 fF from c to b.
     - serious
     - A quiet net on each side of a, b and c (see the note on coupling between the core's ports).
     - Extraction of ``make layout``: 8.8 fF from b to c.
   * - F9
     - The core's inner wiring (35 to 45 fF a node) raised the lag of each transconductor to 8 to 9 degrees at 10 MHz: 2.9 dB of deviation at tt with the zero of the schematic.
     - serious
     - Zero devices at 3.0 ns, their widths in proportion to the drawn capacitors; ladder capacitors less the core's port wiring; sensitive tracks nearest the islands (see the note on the lag of the drawn core). The inductor phase at ff_hot and some mismatch samples stay open in signoff/pending.
     - gyrator bench of ``signoff/gyrator.toml``; ac and tran at every corner and mismatch sample.
   * - F10
     - With the core drawn, the model's block runs took the lag of a schematic vdta, and the model read the cutoff 12 to 16% off the transistors.
     - serious
     - The block runs take the lags of the two transconductors and the port wiring from the extracted core.
     - model at every corner (model_agreement); tests/test_model.py.

Review of the terminations and the trim
---------------------------------------

The landed design with the drawn core was run from a clone whose path has capital letters, beyond the three corners at both temperature extremes of the passives, with kicks and long power-ups on the schematic and the extracted core, and its trim and bias were recomputed from the kit's figures. A run named here is a bench of ``signoff/almgyr.toml`` on the extracted core unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - In a clone whose path has capitals, ngspice lowercased the d_cosim path of the wake deck, the sequencer never ran, the hold never opened and wake_up read 2.699 us at every corner.
     - serious
     - The deck names the Icarus file alone, and the bench copies it into each run folder (see the note on the co-simulation path).
     - tests/test_cosim_path.py runs the co-simulated sequencer from a folder with capitals and fails when the hold never opens. CI runs from a clone with capitals.
   * - G2
     - gm follows 1/R with an exponent of about 0.86, so the linear trim law spanned 0.50 in ln against a corner spread of 0.49. ff_hot sat on code 0 with 5.6% left to 10.8 MHz.
     - serious
     - Graded segments with a shunt across the string while t2 is high, stretched twice more for the retuned ladder: every step 7.2 to 9.6% at the slope of 0.86 (7.0 to 10.05% in the sweeps), R spanning 0.686 in ln, r4 at 12.72 kohm. Code 0 at ff_hot with -40 C reads 9.80 MHz (10.2% below 10.8) and code 7 at ss_cold with 105 C 10.19 MHz (10.7% above 9.2) (see the note on the trim law).
     - The sweep bench at the three corners and both extremes (datasheet trim table). The end-code rows with statistic 3sigma come with the compact core, which places r4 for good.
   * - G3
     - The cutoff's extremes lie at fast passives with -40 C and slow passives with 105 C, which no corner ran. Attenuation at 20 MHz read 29.87 and 29.01 dB there.
     - serious
     - The locked rows at both extremes run in CI. The graded trim covers both extremes in f3db. At ff_hot with -40 C the extracted core powered up into a 15 MHz large-signal oscillation beside a damped resting state; clamps of c1 to c3 to vmid remove it (see the note on the oscillation at the fast and cold extreme). The ladder retuned for its load at n6 gives 36.45 dB at 20 MHz at the fast extreme and 32.85 dB at the slow one (see the note on the ladder's values).
     - f3db, passband_deviation and attenuation_20mhz at both extremes, and the mismatch rows at the fast one.
   * - G4
     - The untrimmed sigma (6.14% at tt) is about half the bias's replica path and a fifth its loop.
     - serious
     - The replica averages 3 biasmir, 8 pmos follower, 20 nmos follower and 12 quad copies, and the loop runs in four units (see the note on averaging the bias replica). The untrimmed sigma fell to 3.44% at tt (3.13% with the retuned ladder and the wider trim), still above the 2% of the project row, where the active power limit stops the averaging.
     - f3db_untrimmed_sigma; ``make mismatch``.
   * - G5
     - n6 has no capacitor, and without the core's wiring the schematic view powered up into a 44 to 51 MHz oscillation, which the ac bench read as a resting offset of 266.8 mV or 24.86 mV by where its one sample fell.
     - serious
     - The filter benches fail a power-up whose ladder nodes still swing more than 2 mV over its last 200 ns, and the ac bench kicks 1 pC into c3 and into n6 at the best code. A 7 kohm and 400 fF damper at n6 puts the vdta_l loop at 83.0 degrees or more; what had looked like its instability was the large-signal oscillation of T1, which the clamps remove (see the note on the termination loops). Both kicks recover within 0.45 us at every corner and extreme.
     - kick_recovery at the three corners and kick_recovery_crossings at the six crossings; termination_loop_phase_margin. The schematic view with no port wiring is a run: it rests and recovers in 0.38 us at tt, with 87.2 degrees at n6 (note on the termination loops).
   * - G8
     - signoff/pending kept the n6 offset at tt, -40 C and the ss_cold sweep at code 0, both read from the oscillation of G5.
     - minor
     - Rerun and removed. tt, -40 C rests 3.6 mV from vmid and recovers from the kick in 0.43 us, and the sweep at ss_cold runs every code.
     - n6_resting_offset_crossings and kick_recovery_crossings in ``signoff/crossings.toml``; the sweep bench at ss_cold.
   * - H2
     - Eight times the replica's area means about 16 copies, about 1.4 mW more, and longer replica devices lose the tracking over the corners.
     - serious
     - Copies at the quad's own size and density, their current in the power table of the note on averaging the bias replica, active power at most 6.5 mW at tt.
     - thd p_mw at tt; active_power.
   * - H3
     - The schematic view takes the old core's port wiring off the ladder capacitors, so c3 carries 0.56 pF there and the last inductor is 69% of its value. An element at n6 costs stopband.
     - serious
     - Stability at n6 was run with no port wiring (schematic, ladder capacitors restored) and with the core's 161 fF. With the clamps, a 7 kohm and 400 fF damper holds both: the extracted core at 83.0 degrees or more, the schematic view with no port wiring at 87.2 degrees (a 20 kohm and 200 fF damper held the extracted core at 67.2 degrees but the schematic view at only 45.2). The damper's stopband cost of about 2 dB is taken back by the ladder's values, retuned for the load at n6 (see the note on the ladder's values).
     - The stab bench on both views; the kick of the ac bench.
   * - H4
     - The vc pair's loop had about 47 to 57 degrees.
     - serious
     - XCvc at 0.6 pF: 62.8 degrees or more at every corner and code. The cancellation costs about 0.2 dB of attenuation at 20 MHz at a fixed code.
     - termination_loop_phase_margin (pm_vc_deg); ac and tran.
   * - H5
     - Each trim code runs its own 1.5 us power-up, so the new rows and a kick on every power-up would take CI to 31 to 39 minutes.
     - minor
     - The search measures code 4, jumps to the code that the trim law predicts and walks from there. The kick runs once, at the best code, in a transient of its own.
     - tests/test_search.py; the time of ``.ci/run``.
   * - T1
     - Found on the way: after 1 pC into n6 at ff_hot on code 0, and after a power-up from zero at ff_hot with -40 C, the ladder stayed in a 15 MHz oscillation with c1 to c3 swinging from rail to rail, while 10 fC from its resting state died away at the rate of a Butterworth's highest-Q pole. Any large disturbance at the line could have held the filter there until power-down.
     - serious
     - A pair of diode-connected nmos from each of c1 to c3 to vmid, which takes the swing's energy beyond about 0.9 V and stays off in use; 40u over 20u, since 10u over 5u let mismatch sample 10 at ff_hot with -40 C power up into the oscillation with the 7 kohm damper (see the note on the oscillation at the fast and cold extreme).
     - kick_recovery and kick_recovery_crossings; the power-up swing check of every filter bench, with the rows at ff_hot with -40 C.
   * - T2
     - Found on the way: the ladder kept the plain Butterworth values although n6 carries about 210 fF and now the damper, and each zero shortens the inductors in the stopband. The damper alone took 2 dB at 20 MHz and left 28.76 dB at the fast extreme.
     - serious
     - C3, C5, Cg1 and Cg3 retuned on the whole filter for the load at n6 (see the note on the ladder's values): 32.8 dB or more at 20 MHz at every corner and extreme with no mismatch.
     - attenuation_20mhz and its rows at the extremes and over mismatch; passband_deviation and its rows.

Review of the compact core
--------------------------

The review read the channel-routed core's extraction node by node, with the devices' own capacitance from an operating point at tt, and worked the plan's sigma budget through to the end codes at the temperature extremes. A run named here is a bench of ``signoff/almgyr.toml`` on the extracted core unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G6
     - The channel-routed core put 35 to 45 fF of wiring on each mirror and follower node, 70 to 90% of it on the Metal5 channel and the spine, so each transconductor lagged 8.7 and 7.6 degrees at tt against 4.5 and 3.2 on the schematic. The 3.0 ns zero that cancelled it cost stopband (27.7 dB over 50 samples at tt) and the deviation reached 1.43 dB at ff_hot.
     - serious
     - The core was drawn again in four rows a stage with shared wells, the mirror diodes and copies as shared strips, the quad in common-centroid halves and short Metal3 channels, 11,326 um2 against 24,376. Inner nodes carry 4.5 to 25.6 fF, the lag is 7.19 and 6.40 degrees at tt, and the zeros are about 2.3 ns (see the notes on the gyrator core layout and on the schematic against the extracted core). The 12 fF aim is missed on nine nodes of the stage and the 8,000 um2 aim on the area, each with its reason in those notes.
     - The wiring table of ``make layout``; inductor_phase_10mhz in ``signoff/gyrator.toml``; passband_deviation_mismatch and attenuation_20mhz_mismatch at the three corners and at ff_hot with -40 C.
   * - G7
     - Wells of different nets sit closer in a compact floorplan, and the kit's deck passed 0.4 um between two n-wells on different nets where NW.b1 asks 1.8 um.
     - serious
     - scripts/kit_rules.py holds NW.b1, NBL.c and NBL.d by the nets of the wells. The planted layout fault puts a quad well 0.9 um from the other branch's well. signoff's DRC misses it, so the fault stands in signoff/pending with a 'tool:' reason.
     - tests/test_kit_rules.py (layouts of known answer on both sides of each rule); tests/test_layout_fault.py; ``make layout-check``.
   * - H1
     - With the replica and loop shares cut, 3.2 to 3.9% of untrimmed sigma would remain at tt, about 1.65 times that at code 0 with fast passives at -40 C, so a 10% end-code margin is only 1.5 to 1.8 sigma and a 3sigma row on code 0 reads about 11.4 MHz.
     - serious
     - It read 11.61 MHz on the compact core as first drawn (sigma 5.6% at code 0 there, 3.51% untrimmed at tt). The vdta's mirrors, the biasmir and the follower sinks were sized against mismatch (see the note on the mismatch sizing of the vdta): 2.12% untrimmed at tt (2.43% in CI's sign-off run of commit 0b6b99f, against the project row's 2%), 3.4% at code 0 at the fast extreme. The trim's span was widened and r4 placed on the compact core (see the note on the trim law): 10.72 MHz for code 0 and 9.30 MHz for code 7 at their three-sigma ends in that run.
     - f3db_untrimmed_sigma; f3db_code0_mismatch_fast_passives_cold and f3db_code7_mismatch_slow_passives_hot (3sigma over ten samples); ``make mismatch`` at tt and ff_hot.
   * - K1
     - Found on the way: with the core's lag cut, the 3.0 ns zeros over-compensated every gyrator (3.4 degrees at tt, 5.4 at ss_cold), and the biasmir diode at 2 um then lowered every zero device's resistance by 1.4 times.
     - serious
     - The zero devices were narrowed twice, for about 2.3 ns at tt. The lag still spreads by about 3.6 degrees from ss_cold to ff_hot, which the zero does not follow, so the zero is set for -3.4 degrees at ff_hot and 0.2 at ss_cold, where the filter's deviation over mismatch is least.
     - inductor_phase_10mhz at the three corners; passband_deviation_mismatch.
   * - K2
     - Found on the way: the cutoff's spread over the corners and temperature extremes grew from 0.49 to 0.63 in ln at code 4, most of it at the fast extreme, and code 0 at ff_hot with -40 C read 11.05 MHz, above the window.
     - serious
     - The trim's span of R widened from 0.686 to 0.770 in ln and r4 moved to 13.66 kohm. Steps are now 7.5 to 11.5%, coarser than the specification's "about 8%", but each stays under the window's width.
     - f3db_fast_passives_cold and f3db_slow_passives_hot; the sweeps of the datasheet's trim table.
   * - K3
     - Found on the way: a script error in layout/gyrator.tcl left Magic's exit status at 0, so ``make layout`` went on with the previous run's GDS and netlists.
     - minor
     - The target deletes the previous outputs first and fails on any "Error" line of the layout log.
     - ``make layout``.
   * - K4
     - Found on the way: the stab bench of signoff/crossings.toml listed only five cells, so at every crossing its power-up stopped on the missing level shifter and the termination loops were never measured there.
     - minor
     - The bench takes the filter's whole cell list, as in signoff/almgyr.toml (see the note on the cells of the stab bench at the crossings).
     - ``make crossings`` (stab at the six crossings).
   * - K5
     - Found on the way: over 30 samples of ``make mismatch`` one sample at tt (1.06 dB) and one at ff_hot (1.01 dB) sag just over 1 dB in the middle of the passband, each with its passband gain 1.2 to 1.3 dB under the mean, which points to a gm mismatch between the two terminations, each set by its own biasmir.
     - serious
     - Not mended here. The row's ten samples hold at every corner (0.71 dB or less in CI's sign-off run of commit 0b6b99f). Closer terminations (one biasmir for both, or larger mirrors in vdta_z) are the fix to try.
     - ``make mismatch`` (see the note on the mismatch record).
   * - K6
     - Found on the way: with the servo capacitor grown, the stab bench at ss_high_cold stops on code 0, where the ladder still rings by 2.3 mV over the last 200 ns of its 1.5 us power-up against the 2 mV allowed. The ring decays as the ladder's highest-Q pole does at its lowest cutoff (about 5.6 MHz).
     - minor
     - Left open: the trim never uses code 0 at the slow corners (it lands on code 6 there), and the five other crossings read the servo at 69.1 degrees or more and the termination loops at 60.2 or more (see the note on the crossings).
     - ``signoff sim signoff/crossings.toml stab`` at the six crossings.

Power-down path
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - In power-down at ff_hot, 29.1 uA flowed from the pin through the clamps, vmid and XRbot, uncounted by the pd bench.
     - serious
     - The bench counts it, and both ends of vmid's divider open.
     - pd at every corner and ff_low_hot.
