Design review
=============

The plan was reviewed against the specification before design work began, and again with the cases of a second reading of the plan. Each finding below names its failing case, how serious it is, the fix that the design carries, and the test or run that covers it. A run named here is a bench of ``signoff/almgyr.toml`` unless the table says otherwise.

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
