Space between wells
===================

With 1.2 um between all islands, one run of the kit's DRC reported NW.b1 (1.8 um of p-well between n-wells on different nets) at eight places, between a follower's own n-well and the n-well of its current source.

Fix: 1.9 um between two islands that both have a well, 1.2 um otherwise. Later runs of the kit's deck no longer flagged a narrower space (a copy with 0.4 um between every island passed), so the rule is not held by the DRC.

The compact core puts the own wells of the followers and the quad side by side in its Wb row, and the deep n-wells in its Wt row, so the same slip would now sit between two quad branches. The kit's deck passes it: with the first half of branch a placed 0.9 um from the well of branch b, signoff run signoff/gyrator.toml read the DRC clean and its fault check reported that no item of drc went from pass to fail.

Fix: scripts/kit_rules.py holds NW.b1 (1.8 um), NBL.c (3.2 um between deep n-wells on different nets) and NBL.d (2.2 um from a deep n-well to an n-well of another net). It finds each well's net by connectivity from the n-well through its n+ tie, the contacts and the metals up to TopMetal2, gives a well with no tie a net of its own, and measures every pair of wells on different nets. Its tests draw small layouts of known answer on both sides of each rule. The planted layout fault is this slip (tests/faults/layout_well_space.patch). It stands in signoff/pending with a 'tool:' reason, and tests/test_layout_fault.py applies it to a copy, draws the copy and reads the four NW.b1 violations at 0.9 um from the rule script. On the committed core the script reads no violation.
