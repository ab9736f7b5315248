End of the n-tap rail
=====================

The kit's DRC reported NW.e1 at the right end of each P row: the n-tap rail ran to 0.5 um short of the row's right edge, where the n-well ended, and NW.e1 asks 0.62 um of n-well round a tie inside thick gate oxide.

Fix: the rails stop 1.0 um short of the row's right edge.
