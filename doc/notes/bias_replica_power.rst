Active power of the replica copies
==================================

A replica of four biasmir, nine pmos follower, 22 nmos follower and 13 quad copies, with the loop in four units, drew 324 uA in the vdtabias bench at tt, and the thd bench read 6.56 mW against the 6.5 mW that the design allows.

Fix: the copies were cut where each microampere buys the least variance, to three biasmir, eight pmos follower, 20 nmos follower and 12 quad copies. The bias draws 291 uA at tt.
