Bias replica
============

Three faults were met while the replica servo of the bias was built.

A half-size replica (a 1u-wide NMOS follower and sink) drew 11% more than the vdta's 2u devices, so the replica is full size.

The replica quad conducted in power-down with its followers floating, like the vdta's. It carries the same power-down clamps.

A start-up sense made of a lone NMOS flipped the latch while the loop was still off, because ngate idles near the sum of the two thresholds. The sense is now a composite copy of the reference, and the startup bench reads 0.065, 0.042 and 0.064 us at tt, ss_cold and ff_hot.
