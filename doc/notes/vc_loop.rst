Oscillation of the cancellation loop
====================================

vdta_m1 and vdta_m2 set vc, the half of vret that vdta_c takes away from n1. Each has its z output tied to its n input, so each is a unity-gain loop whose only capacitance was the gate and drain load of vc, a few tens of fF. Once the output cascodes were added to the vdta, their poles fell inside that loop's bandwidth, and the power-up transient showed vc swinging from rail to rail.

A 0.25 pF cap_cmim (XCvc) from vc to vss puts the loop's crossover near 110 MHz, below the cascode poles. An ac run of vc against vret then peaks by 1.2 dB at 120 MHz, far above the ladder's band, and the ac, thd and wake benches run clean at every corner and crossing.

The termination loops of the stab bench read this loop at 41.5 to 43.6 degrees on the extracted core at tt (codes 7 and 0), its crossing at 80 to 128 MHz. The phase of its loop gain passes -120 degrees where the gain is still about 1.75, at every code, so a capacitor of about 0.5 pF is needed for 60 degrees. With XCvc at 0.5 pF (w = l = 18.22u) the loop read 63.4 degrees at code 0 and 62.7 degrees at code 4 (crossing 45 and 58 MHz, stab bench, tt).

XCvc is now 0.6 pF (w = l = 19.87u), which reads 66.0, 68.9 and 62.8 degrees at tt, ss_cold and ff_hot, worst of codes 0, 4 and 7 (stab bench on the committed cells). It delays vc, and with it the cancellation of vret, enough to lower the cutoff at code 4 by about 1% (10.369 to 10.267 MHz, ac bench at tt). At a fixed code the cost in attenuation at 20 MHz is small (29.44 dB at 10.369 MHz against 29.23 dB at 10.267 MHz, code 4 at tt, both ac bench), but the attenuation at tt now misses the row for another reason: the graded trim law lands tt on code 4 at 10.27 MHz, where the drawn core's lag leaves less than 30 dB (see the note on the trim law).
