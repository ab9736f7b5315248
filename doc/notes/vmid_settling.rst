vmid settling and level
=======================

With 4 pF on vmid the divider took 173 ns to settle to 1% at ss_cold. The capacitor was cut to 3.5 pF. A 240 ohm top switch also left vmid 13 mV low, and the switch is now 40u (120 ohm) with the top resistor shortened by the same amount.

The divider was later raised to 2 x 40 kohm to save power once vmid no longer fed the amplifier, which gives a 70 ns time constant and about 320 ns to 1% after en.
