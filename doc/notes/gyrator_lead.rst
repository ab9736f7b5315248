Gyrator capacitor lead
======================

Excess phase in the two transconductors of a gyrator turns its inductor into L(1 - 2s tau), a negative series resistance that grows as the square of frequency and peaks the ladder toward 7 MHz. With the drawable isolation the lag is about 2.7 degrees a stage at tt, and more at low trim codes and at 105 C, where the bias current is lower against the parasitic capacitance.

A resistance R in series with the gyrator capacitor C gives the lead that cancels it when RC = 2 tau. The lead must follow the lag over corners and codes. Runs of the ac deck with ideal series resistors at each corner and its trimmed code showed the best RC at about 0.8 ns at ss_cold, 1 ns at tt and 1.6 ns at ff_hot, so a poly resistor, whose RC rises at ss_cold and falls at ff_hot with the passives, moves the wrong way.

Three ways were tried.

1. Ideal series resistors of fixed RC (0.7 to 2.8 ns). At one RC no value held every corner: 1.0 ns left 0.65 dB at ff_hot, 1.6 ns overshot ss_cold to 0.67 dB.
2. The deep n-well of each isolated follower tied to the follower's input, which takes the isolbox capacitance off the follower output and cut the gm1 lag by about 0.5 degree. It was dropped: in power-down the clamps pull the follower sources to vdd while the inputs sit at mid-rail, which forward-biases the p-well junction, and the power-up transient of the filter stopped with 'timestep too small'.
3. An NMOS in triode from each capacitor's bottom plate to vss, its gate on the gyrator's own bias line bn. Its resistance goes as 1/sqrt(mu I) of the bias diode, so it is lower at cold and at high codes and higher at 105 C and at low codes, as the lag is. A 1u/1u device reads 30 kohm at tt and 10 uA, 21.9 kohm at ss_cold and 38.3 kohm at ff_hot. This one is kept, at about 1 ns of RC at tt and code 4.

The capacitor now returns to its own node cb1 to cb3, so the precharge holds the top plate only. The bottom plate floats in power-down and is pulled to vss when the bias comes up, inside the hold time. The lead lowers the cutoff by about 3%, which moved r4 of the bias.

With the triode lead the ac deck at the trimmed code read dev_db of at most 0.40 dB over the three corners and the six crossings (ss 3.63 V -40 C, ff 2.97 V 105 C, ss MOS with bcs passives, ff MOS with wcs passives, tt at -40 C and at 105 C), against up to 1.37 dB without it.
