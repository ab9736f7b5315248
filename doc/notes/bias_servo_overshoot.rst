Start-up overshoot of the replica servo
=======================================

With the lower loop current and the wider pmos devices on pgate, the bias start-up at tt took 1.04 us to reach 5% of its final current, over the 1 us row. The servo node rises with the whole source current while the replica quads are still off, overshoots to about 2.5 times its final current, and then falls back only with the current of XMsink, the small sink that keeps XMcg on.

XMsink is now 2u/4u instead of 1u/4u. The startup bench reads 0.54 us at tt, 0.48 us at ss_cold and 0.37 us at ff_hot, and the replica servo keeps 67 degrees or more of phase margin at the three corners (stab bench).
