The ladder's values
===================

Failure
-------

The damper at n6 (see the note on the termination loops) took about 2 dB of attenuation at 20 MHz: 32.44 to 30.27 dB at ff_hot and 30.49 to 28.76 dB at ff_hot with -40 C, where the row asks 30. Before it, n6 already carried about 210 fF of port wiring, terminals and hold switch, which the Butterworth values do not count, and each inductor's zero levels its capacitor's admittance off above about 50 MHz, which shortens every inductor in the stopband.

Cause
-----

The ladder's six values were the plain doubly terminated Butterworth ones (C1, L2, C3, L4, C5, L6 = 0.518, 1.414, 1.932, 1.932, 1.414, 0.518), with only the port wiring of the drawn core taken off each capacitor. The load at n6 is part of the filter but was not part of its design. On an ideal ladder with 210 fF and the damper at the load, the plain values leave 32.8 dB at 20 MHz against 36.1 dB without them, while retuned values give the Butterworth passband within 0.05 dB up to the cutoff and 34 to 38 dB at 20 MHz: the load's own poles then add to the stopband instead of taking from it.

Fix
---

The six ladder capacitors were searched on the whole filter with the clamps and the damper in place: AC runs of the ac deck of benches/ladder.py from the power-up's running state, with each capacitor's MIM area scaled (its zero device's width with it, so every zero keeps its time constant), at tt on code 3, at ff_hot on code 0 and at ss_cold with 105 C on code 7. The table gives the scale of each MIM area (C1, C3, C5, Cg1, Cg2, Cg3); "at 9.8" is the attenuation read at 20 MHz times fc / 9.8 MHz, which takes out the shift of the cutoff that the trim removes.

.. list-table::
   :header-rows: 1

   * - Scales
     - Corner, code
     - fc (MHz)
     - dev_db
     - atten20_db
     - at 9.8
   * - all 1
     - tt, 3
     - 9.355
     - 0.278
     - 30.56
     - 28.85
   * - C5 1.16, Cg3 1.5
     - tt, 3
     - 9.436
     - 0.275
     - 34.09
     - 32.47
   * - C5 1.16, Cg3 1.9
     - tt, 3
     - 9.592
     - 0.277
     - 35.76
     - 34.79
   * - C5 1.25, Cg3 2.3
     - tt, 3
     - 9.573
     - 0.275
     - 38.00
     - 36.94
   * - all 1
     - ff_hot, 0
     - 9.477
     - 0.605
     - 30.27
     - 29.08
   * - C5 1.16, Cg3 1.9
     - ff_hot, 0
     - 9.694
     - 0.726
     - 36.74
     - 36.22
   * - C3 1.05, C5 1.16, Cg1 0.95, Cg3 1.9
     - ff_hot, 0
     - 9.574
     - 0.650
     - 36.66
     - 35.55
   * - C3 1.05, C5 1.1, Cg1 0.95, Cg3 1.6
     - ff_hot, 0
     - 9.534
     - 0.576
     - 34.54
     - 33.28
   * - all 1
     - ss_cold 105 C, 7
     - 9.903
     - 0.336
     - 28.51
     - 28.91
   * - C3 1.05, C5 1.16, Cg1 0.95, Cg3 1.9
     - ss_cold 105 C, 7
     - 10.006
     - 0.372
     - 32.77
     - 33.70

C5 and Cg3 carry the stopband. Beyond C5 1.16 and Cg3 1.9 the response falls faster than the Butterworth curve just past the cutoff (0.91 dB below it at 1.2 fc with C5 1.25 and Cg3 2.3, against no more than the passband's own deviation at 1.16 and 1.9), so the search stopped there. C5 and Cg3 alone raised the deviation at ff_hot from 0.61 to 0.73 dB; C3 up and Cg1 down by 5% each took it back to 0.65 dB. The damper at n6 then went from 20 kohm and 200 fF to 7 kohm and 400 fF (see the note on the termination loops), which cost about 0.5 dB at 20 MHz and moved code 7 at ss_cold with 105 C down to 9.99 MHz. A last step on Cg3 alone, in the same AC runs with the new damper:

.. list-table::
   :header-rows: 1

   * - Cg3 on top of 1.9
     - tt, 3: dev / at 9.8
     - ss_cold, 6: dev / at 9.8
     - ff_hot, 1: dev / at 9.8
     - fc, ff_hot -40 C code 0 / ss_cold 105 C code 7 (MHz)
   * - 1.0
     - 0.271 / 32.80
     - 0.556 / 31.71
     - 0.531 / 34.92
     - 9.664 / 9.986
   * - 1.1
     - 0.271 / 34.26
     - 0.574 / 32.96
     - 0.532 / 36.55
     - 9.763 / 10.087
   * - 1.2
     - 0.272 / 35.65
     - 0.591 / 34.11
     - 0.532 / 38.02
     - 9.858 / 10.174

Cg3 at 1.15 on top of 1.9 (2.19 of its Butterworth MIM area) puts both end codes near 10% inside the window and gives back the damper's cost. The committed values are C3 1.05, C5 1.16, Cg1 0.95 and Cg3 2.19 of their MIM areas: totals at the nodes of 3.21, 2.56, 2.15 and 1.43 pF, with C1 and Cg2 unchanged. The cutoff at each code rose by about 3%, which the trim law's wider span takes up (see the note on the trim law). Each search ran from the running state of a power-up of the filter before that step; a capacitor does not move the operating point. The whole benches of the committed cells are in the datasheet.

Compact core
------------

The compact core leaves about 90 fF at n6 instead of 210 fF, and its zeros are weaker, so the values were searched again in the same way: AC runs of the ac deck from the running state with each MIM area scaled and its zero device's width with it. The first search took the attenuation at 20 MHz (read at fc 9.8 MHz) as its aim, with the deviation held near 0.5 dB, at tt on code 3, ss_cold on code 6, ff_hot on code 1, and at both temperature extremes on the end codes. It ended at C1 x1.05, C5 x1.10, Cg1 x1.05 and Cg3 x1.50 of the MIM areas that take the new port wiring off, with 37.6 to 42.0 dB at 20 MHz.

The whole sign-off run on those values (``signoff run signoff/almgyr.toml``) read a deviation of 1.02 dB at ss_cold, sample 1, over the row's ten samples, where every nominal corner read 0.71 dB or less. A second search ran the same AC runs on the decks of all forty mismatch samples of that run (ten each at tt, ss_cold, ff_hot and ff_hot with -40 C) and on the three nominal corners:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst deviation tt / ss_cold / ff_hot / ff_hot -40 C (dB)
     - Least attenuation at 20 MHz, same order (dB)
   * - none
     - 0.64 / 1.02 / 0.65 / 0.64
     - 38.9 / 36.8 / 41.4 / 38.0
   * - zeros 6% weaker
     - 0.53 / 0.91 / 0.80 / 0.53
     - 39.1 / 36.9 / 41.7 / 38.3
   * - Cg3 x0.85
     - 0.58 / 0.95 / 0.64 / 0.56
     - 37.3 / 35.3 / 39.6 / 36.4
   * - Cg3 x0.75, C5 x1.06 (kept)
     - 0.52 / 0.87 / 0.66 / 0.49
     - 36.8 / 34.9 / 38.9 / 35.8

A weaker zero helps ss_cold but costs ff_hot and the inductor's phase at ff_hot, which already reads -3.4 degrees against the core's row of 4. The smaller last inductor takes about 2 dB of the stopband's margin and moves the cutoff down by about 3%, which r4 takes back (see the note on the trim law).
