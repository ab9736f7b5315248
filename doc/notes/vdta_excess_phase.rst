VDTA excess phase
=================

The first vdta had 3.1 degrees of excess phase at 10 MHz in both stages, above the 2 degrees allowed by the design review (R4). The mirror poles dominated: 8u/1u NMOS and 8u/0.5u PMOS diodes at about 8 uA gave poles near 350 to 500 MHz.

Fix: NMOS mirrors of 4u/0.5u and PMOS mirrors of 6u/0.45u, and smaller isolboxes on the followers and quads. The vdta bench now reads 2.16 degrees (gm1) and 2.13 to 2.18 degrees (gm2) at tt, 1.97 at ss_cold and 2.44 at ff_hot, with 373 kohm at z (the power-down clamps added later cost 0.02 degrees). The remaining 0.2 to 0.5 degrees over the rule stand open. The rule is the design review's, not a row of the specification, and the real-number model carries the measured phase. The shorter NMOS mirrors cost output resistance, 370 kohm against 900 kohm, which the 300 kohm floor still allows.

The drawable isolation later raised the lag to 2.74 degrees for gm1 at tt and 3.31 degrees at x- (see the note on drawable isolation). The gyrators' lag is now cancelled at the ladder by the zero of each gyrator capacitor (see the note on the gyrator capacitor zero) rather than held under 2 degrees in the cell. The gyrator's two vdtas are now vdta_single cells, each with one output.
