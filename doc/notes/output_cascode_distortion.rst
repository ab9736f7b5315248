Distortion from the output cascodes
===================================

The resting offset of the ladder came from the Vds of each mirror copy (about 1.65 V at the output) against that of its diode (about 0.8 V), which the short mirror channels turn into current: the nmos copy carried about a quarter more than its diode at tt. Cascodes at the outputs alone removed the offset at rest, since each copy's Vds then follows the cascode's gate. But the diode's own Vds still moved with the signal while its copy's did not, so the mirror gain changed over the cycle and the thd bench at tt read -41.5 dBc, against -54 dBc before.

Each mirror diode now has a cascode of its own in series, on the same bias line as the output cascode (XMt1ac, XMb1bc, XMt2ac and XMb2bc). It runs in triode and holds the diode's drain within about 0.1 V of its copy's over the whole current swing. The thd bench at tt reads -54.6 dBc (run of the thd bench at tt on the cells as committed with this note), a vdta's own second harmonic is -76 dBc, and the offset of a vdta's output at rest is about 0.1 uA (vdta bench at tt).
