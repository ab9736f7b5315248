Power-down leakage
==================

The first power-down bench with the sequencer's own cells read 414 uA at tt and 829 uA at ff_hot. With the bias off the vdta followers lost their currents and floated near their thresholds, while the hold switches kept the ladder nodes at the pin's mid-rail level, so the class-AB quads conducted through their mirror diodes.

Fix: each vdta takes en and en_n and pulls its follower outputs in power-down to the rail that turns the quad devices off (0.5u clamps, under 1 fF on each node). The analog part then draws 9 nA at tt and 52 nA at ff_hot.

The routed sequencer then leaked 0.975 uA at ff_hot on its own, 0.17 uA of it in sixteen port buffers. The flow now leaves the ports unbuffered (they reach only the level shifters beside the block), which brings the sequencer to 0.814 uA and the pd bench at ff_hot to 0.866 uA. The flow still closes with 30.3 ns of setup slack and 0.14 ns of hold slack.
