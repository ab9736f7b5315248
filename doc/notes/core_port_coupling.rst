Coupling between the core's ports
=================================

In the first extraction the spine and the channel tracks of a, b and c lay side by side, and the core coupled 37.7 fF from c to b. A capacitance from the gyrator node c to the ladder node b feeds the signal past the gyrator, about 2.4 uS at 10 MHz against a transconductance of 100 uS.

Fix: the spine order puts a quiet net on each side of a, b and c (a, vss, c, vr, b, vdd), so each couples to an ac ground instead. The extraction now gives 8.8 fF from b to c, and the rest of each port's wiring is capacitance to ground, which the ladder capacitors absorb.
