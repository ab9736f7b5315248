Space between wells
===================

With 1.2 um between all islands, one run of the kit's DRC reported NW.b1 (1.8 um of p-well between n-wells on different nets) at eight places, between a follower's own n-well and the n-well of its current source.

Fix: 1.9 um between two islands that both have a well, 1.2 um otherwise. Later runs of the kit's deck no longer flag a narrower space (a copy with 0.4 um between every island passed), so this rule is held by the layout script and not by the DRC. The planted layout fault is therefore a Metal5 space slip, which the DRC does catch.
