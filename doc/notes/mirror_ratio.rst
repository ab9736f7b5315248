Mirror ratio of the vdta outputs
================================

With the cascodes the thd bench read 7.13 mW of active power at tt, over the 7 mW row. The output copies were therefore made 1.25 times their diodes, so each stage gives the same gm for a lower quad current, and r4 of the bias rose from 38.1 to 50.3 kohm to bring the cutoff back, which lowers every bias current.

A first cut used unfingered copies of 7.5u against the diode's 6u (and 5u against 4u). It missed the ratio by about 6%, because the edges of a single wide finger do not scale with its width, and the cutoff moved with it. The diodes now have four fingers and the copies five of the same width (1.5u pmos, 1u nmos), so the ratio is set by counting fingers. The thd bench reads 5.5 mW at tt (run of the thd bench at tt on the cells as committed with this note).
