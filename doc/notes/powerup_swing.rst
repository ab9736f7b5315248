Power-up that had not settled
=============================

Every filter bench ramps the supplies for 1.5 us and takes the last instant of that transient as the nodeset of its analyses and as the resting state of n6. On the schematic view at tt, -40 C the ladder never came to rest: n6, c3 and n5 swung from rail to rail at 44 to 51 MHz. One instant of that swing read as an n6 offset of 266.8 mV in one run and 24.86 mV in another, by where the sample fell, and the sweep's operating point at ss_cold, code 0 failed on a nodeset taken mid-swing.

Fix: the power-up now writes the ladder nodes (n1, n3, n5, n6, c1, c2, c3, vc, vret and vmid), and the bench fails with a message naming the node when any of them moves more than 2 mV over the last 200 ns, after a straight drift is taken off. The resting offset of n6 is the mean over that window. A settled power-up is still not proof of stability, so the ac bench also kicks 1 pC into c3 and then into n6 at the best code, in a transient of its own, and prints the slower recovery of the ladder nodes to within 2 mV of their resting point (recovery_us, the project rows kick_recovery and kick_recovery_crossings, at most 1 us).
