Gyrator capacitor zero
======================

Excess phase in the two transconductors of a gyrator turns its inductor into L(1 - 2s tau), a negative series resistance that grows as the square of frequency and peaks the ladder toward 7 MHz. With the drawable isolation the lag is about 2.7 degrees a stage at tt, and more at low trim codes and at 105 C, where the bias current is lower against the parasitic capacitance.

A resistance R in series with the gyrator capacitor C gives the zero that cancels it when RC = 2 tau. The zero must follow the lag over corners and codes. Runs of the ac deck with ideal series resistors at each corner and its trimmed code showed the best RC at about 0.8 ns at ss_cold, 1 ns at tt and 1.6 ns at ff_hot, so a poly resistor, whose RC rises at ss_cold and falls at ff_hot with the passives, moves the wrong way.

Three ways were tried.

1. Ideal series resistors of fixed RC (0.7 to 2.8 ns). At one RC no value held every corner: 1.0 ns left 0.65 dB at ff_hot, 1.6 ns overshot ss_cold to 0.67 dB.
2. The deep n-well of each isolated follower tied to the follower's input, which takes the isolbox capacitance off the follower output and cut the gm1 lag by about 0.5 degree. It was dropped: in power-down the clamps pull the follower sources to vdd while the inputs sit at mid-rail, which forward-biases the p-well junction, and the power-up transient of the filter stopped with 'timestep too small'.
3. An NMOS in triode from each capacitor's bottom plate to vss, its gate on the gyrator's own bias line bn. Its resistance goes as 1/sqrt(mu I) of the bias diode, so it is lower at cold and at high codes and higher at 105 C and at low codes, as the lag is. A 1u/1u device reads 30 kohm at tt and 10 uA, 21.9 kohm at ss_cold and 38.3 kohm at ff_hot. This one is kept, at about 1.07 ns of RC at tt and code 4. At 1.0 ns the worst mismatch sample read 0.62 dB at ff_hot, and 8% more RC balanced ff_hot against ss_cold.

The capacitor now returns to its own node cb1 to cb3, so the precharge holds the top plate only. The bottom plate floats in power-down and is pulled to vss when the bias comes up, inside the hold time. The zero device lowers the cutoff by about 3%, which moved r4 of the bias.

The table gives the ac deck of benches/ladder.py at each corner and crossing, run directly in ngspice with the kit's libraries for its process, passives, supply and temperature, at all eight codes, with the code whose cutoff lies nearest 10 MHz. These crossings are not yet in a signoff configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Cutoff (MHz)
     - dev_db
   * - tt
     - 4
     - 10.08
     - 0.08
   * - ss_cold
     - 7
     - 9.92
     - 0.29
   * - ff_hot
     - 0
     - 10.14
     - 0.27
   * - ss, 3.63 V, -40 C
     - 6
     - 9.69
     - 0.32
   * - ff, 2.97 V, 105 C
     - 0
     - 9.78
     - 0.31
   * - ss MOS, bcs passives, 3.3 V, 27 C
     - 0
     - 9.81
     - 0.23
   * - ff MOS, wcs passives, 3.3 V, 27 C
     - 6
     - 9.75
     - 0.27
   * - tt, -40 C
     - 4
     - 10.26
     - 0.12
   * - tt, 105 C
     - 4
     - 9.76
     - 0.05

Without the zero device, with the drawable isolation and the first cut's gyrator vdtas, the same runs read up to 1.37 dB (ff, 2.97 V, 105 C, code 0). Over the ten mismatch samples of the ac bench at each locked corner the deviation stays under 0.57 dB, and over 30 samples at tt under 0.53 dB.

With the vdta cascodes the zero devices were made smaller (XMzero1 49.6u, XMzero2 66.4u, XMzero3 17.2u, all L = 1u), because the cascoded outputs no longer load the capacitor node and less zero brought the peaking at ff_hot down. The table above is from before that change; the current figures at the three corners are in the datasheet and at the crossings in the note on the crossings.
