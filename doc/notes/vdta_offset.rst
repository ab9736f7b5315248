VDTA output offset
==================

The vdta's z output carried about -1.7 uA at zero input at tt (-1.3 uA at ss_cold, -1.9 uA at ff_hot), 17 mV referred to the input, and the ladder's DC level fell by up to 110 mV from n1 to n6. The cause was the Vds mismatch between each mirror diode (about 0.8 V) and its copy at the output (1.65 V), which the short mirror channels turn into current.

Balancing the two quad branches with a diode at both ends did not remove it, and longer nmos mirrors cost 1.8 degrees of excess phase. Each copy now has an output cascode and each diode a cascode of its own in triode on the same bias line, so the two run at about the same Vds (see the note on distortion from the output cascodes). The vdta bench reads an output offset of about 0.1 uA at every corner and crossing, and the resting offset of n6 is 3 to 7 mV at the three corners.
