Transconductance tracking across corners
========================================

The beta multiplier holds the gm of its own NMOS reference device near 2(1 - 1/sqrt(K))/R, but the vdta's gm does not follow it. At code 4 the bias gives 6.47 uA at ss_cold and 15.45 uA at ff_hot, and a vdta at those currents reads 75.6 uS and 117.7 uS against 97.5 uS at tt. At a fixed 10 uA the same vdta reads 99.3 uS and 91.0 uS. The quad branch current is not twice the follower current (7.8 uA at tt, 4.3 uA at ss_cold), because the followers work at large Vds and the quad devices at small Vds, and the quad's gm is a series NMOS and PMOS combination.

The result at ss_cold is a cutoff of 7.05 MHz at code 4 and 8.85 MHz at code 7, outside the trim range (ac bench at ss_cold). This is an open design item.
