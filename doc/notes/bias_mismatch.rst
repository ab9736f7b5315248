Bias mismatch
=============

Monte Carlo runs of the vdtabias bench, with every device of vdta and biasmir mismatch-free, gave a gm1 spread of 7.8% (one sigma, 30 seeds at tt) from the bias alone. Runs with mismatch on one group of bias devices at a time split it into the XMrb and XMrcopy mirror (5.2%), the replica followers (2.8%), the replica quad (2.0%), XMn1 and XMp1 (2.1%), the replica biasmir and follower sinks (1.2% each) and the loop pmos mirrors (0.9%). Every vdta moves with it, so the filter cutoff spreads by the same amount.

The replica quad current no longer passes through an nmos mirror. Two copies of XM3 feed the replica quad drains at rta directly, and a pmos common-gate device passes the difference into servo, which integrates it on XCcomp. The common gate holds rta at the level that the vdta's diode XMt1a gives its quad drain, from a diode copy of XMt1a stacked over a diode at the common gate's density. Two follower and quad copies share their nodes, so their mismatch averages. The spread is now 3.7% at tt, against the 1.2% aimed for. The core devices, the replica biasmir and the follower sinks now set most of what is left.

The first version of the common-gate bias took its current from a copy of XMrb. At ss_cold the bias then rested with servo low, rba low, the stack off and the common gate off. The stack now takes its current from a composite copy of XMn1 and XMp1 on the loop's own gate line.

The stab bench could not find an operating point at ss_cold with the three bias instances and the two refbuf instances in one deck, although each group on its own converges at once.

The loop now runs at K = 16 (XMn2, XMp2 and XMcas2 in 16 fingers, XMvc in 4), which puts three quarters of the overdrive across the resistor instead of half, and r4 rose to keep gm. Over 30 samples at tt with the vdta and biasmir devices free of mismatch, the untrimmed cutoff of the whole filter spread by 3.3% at K = 16 against 4.4% at K = 4 (runs of the ac deck at code 4). Runs that also freed one group of bias devices split the 3.3% into about 2.4% from the loop core, 2.8% from the replica path and 0.7% from the output mirrors, each to within the noise of 30 samples. gm over corners did not move: the cutoff at code 4 stayed at 0.80 and 1.24 times its tt value at ss_cold and ff_hot.
