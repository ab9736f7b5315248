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
     - vdta_c, a first stage from vmid against vret/2 into n1, removes the half of v(vret) that reaches the pin, so the ladder sees Vg/2. vret/2 comes from two matched 50 kohm rppd resistors between vret and vmid. Every filter bench refers the response to the generator voltage.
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
     - Not fixed yet. The terminations still leave stage 2 of their vdta to leakage, and wake has not been run at the crossings.
     - None yet.
   * - C4
     - The unused x output of each gyrator vdta drew about 93 uA in all.
     - minor
     - Each gyrator vdta is now vdta_single, with one output and separate stage-2 inputs, so vdta b takes the inverted output by swapping them. Power at tt fell by about 0.4 mW. The dependence of power on input level is not yet stated.
     - thd (p_mw at tt).
   * - C5
     - Offsets add along the ladder and n6 rests 110 to 132 mV below vmid, so the hold precharges the ladder away from its running level.
     - minor
     - Not fixed yet.
     - None yet.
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
     - Not fixed yet. signoff/ holds one configuration, almgyr.toml.
     - None yet.
