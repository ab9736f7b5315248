Bias supply sensitivity
=======================

The first beta multiplier's ib ran 40% high and moved 15% over the 2.97 to 3.63 V supply range. Drain-induced barrier lowering in the 16u/0.5u K device, whose drain sat near 2.3 V against the reference device's 0.75 V, added to the 0.1 V across the resistor.

Fix: NMOS cascodes on both loop devices, biased from a 2u/2u PMOS copy into a 1u/4u diode, hold both drains near 0.3 V. ib now moves +-1.2% over the supply range at tt.
