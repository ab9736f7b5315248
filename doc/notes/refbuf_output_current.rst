Reference buffer quiescent current
==================================

The class-AB output stage of the first reference buffer rested at 119 uA instead of 60 uA. The diode replicas of its bias stacks sit at 0.6 V against 1.65 V on the output devices, and the short channels make that difference count.

Fix: the replica ratio was set by simulation (1/8, with half the finger width), which gives 75 uA at rest.
