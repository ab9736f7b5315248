Oscillation of the cancellation loop
====================================

vdta_m1 and vdta_m2 set vc, the half of vret that vdta_c takes away from n1. Each has its z output tied to its n input, so each is a unity-gain loop whose only capacitance was the gate and drain load of vc, a few tens of fF. Once the output cascodes were added to the vdta, their poles fell inside that loop's bandwidth, and the power-up transient showed vc swinging from rail to rail.

A 0.25 pF cap_cmim (XCvc) from vc to vss puts the loop's crossover near 110 MHz, below the cascode poles. An ac run of vc against vret then peaks by 1.2 dB at 120 MHz, far above the ladder's band, and the ac, thd and wake benches run clean at every corner and crossing.
