VDTA output offset
==================

The vdta's z output carries about -1.7 uA at zero input at tt (-1.3 uA at ss_cold, -1.9 uA at ff_hot), 17 mV referred to the input, and the ladder's DC level falls by up to 100 mV from n1 to n6. The cause is the Vds mismatch between each mirror diode (about 0.8 V) and its copy at the output (1.65 V), which the short mirror channels turn into current.

Balancing the two quad branches with a diode at both ends did not remove it. Longer NMOS mirrors reduce it (-0.37 uA at 8u/1u) but cost 1.8 degrees of excess phase. The offset is left in place: the gm of every stage stays within 1% over the +-100 mV that the DC shift adds.
