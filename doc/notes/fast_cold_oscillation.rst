Oscillation at the fast and cold extreme
========================================

At the fast corner's process and passives with -40 C, the extracted core powers up into a large oscillation of the whole ladder at about 14 MHz at codes 0 and 1, the codes that the trim uses there, and with r4 at 12.72 kohm also at code 4 (whole signoff run of CI). c1, c2 and c3 swing by 3 to 3.9 Vpp and n1, n3, n5 and n6 by 1.3 to 1.7 Vpp over the last 200 ns of the power-up, and the ac bench now fails on it (``signoff sim signoff/almgyr.toml ac --corner ff_hot --at temp=-40 --samples 0``: code 0 still swings, 3637.6 mV on c1). With the swing check lifted, an operating point taken from that power-up gives a normal AC response (10.26 MHz at code 1), but a 1 pC kick from it does not come back to rest within 1.1 us. At ff_hot itself code 1 recovers from the kick in 0.61 us and code 0 does not recover.

Cause: the drawn core lags each transconductor by about 9 to 10 degrees at 10 MHz at ff_hot, more than the 3.0 ns zero devices cancel there (the core's inductor phase at ff_hot is 5.09 degrees against 4), and the shortfall grows at the low codes of the fast corner, where every inductor then has a negative loss and the ladder's highest-Q pair of poles has no damping left. Zero devices 13% stronger made ff_hot oscillate at power-up as well, and 12% weaker left -40 C oscillating at code 0 (ac bench at ff_hot, both temperatures). Earlier benches did not see it, because they took one instant of the power-up as the resting state.

Fix: not made in this step. The compact core lowers the lag to about 5 degrees and its zero to about 2 ns. Until then the rows at the fast extreme (f3db, passband deviation and attenuation, and their mismatch rows) and kick_recovery at ff_hot stand in signoff/pending.
