Transconductance tracking across corners
========================================

The first bias was an NMOS beta multiplier, which held the gm of its own NMOS reference device near 2(1 - 1/sqrt(K))/R, but the vdta's gm did not follow it. At code 4 that bias gave 6.47 uA at ss_cold and 15.45 uA at ff_hot, and a vdta at those currents read 75.6 uS and 117.7 uS against 97.5 uS at tt. The quad branch current was not twice the follower current (7.8 uA at tt, 4.3 uA at ss_cold), because the followers work at large Vds and the quad devices at small Vds, and the quad's gm is a series NMOS and PMOS combination. The ac bench then read 8.85 MHz at ss_cold even at code 7, and 11.13 MHz at ff_hot at code 0, outside the specification's 9.2 to 10.8 MHz.

Fix: each side of the beta multiplier is now a quad branch (an NMOS 4u/0.5u over a PMOS 10u/0.5u with bulks at sources, the K side four fingers of each), so the loop holds the quad's gm at 2(1 - 1/sqrt(K))/R. A replica of one output, its biasmir, both followers and one quad branch then servoes the gate line of the ib outputs until the replica branch carries the loop current, so every vdta's quad runs at the reference's current. gm1 times R now moves -2.1% at ss_cold and +0.3% at ff_hot against tt (benches/vdtabias.sp), against -16% and +12% before.

The cutoff at code 4 still spreads from 8.2 MHz at ss_cold to 12.6 MHz at ff_hot, because the rppd and cap_cmim corners move it the same way, and the trim takes both ends back: code 7 at ss_cold and code 0 at ff_hot, the last codes of the range. The bias costs about 0.1 mW more at tt, mostly in the replica.
