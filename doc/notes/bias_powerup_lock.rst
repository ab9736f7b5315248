Ladder lock after a slower bias start
=====================================

With the loop in four units and twelve quad copies, pgate carries about four times the gate area that it did, while XMkick was still 0.5u/2u. In the stab bench's power-up at tt on code 0 the bias came up about 50 ns later than before, and the ladder ended the power-up in an oscillation of 3.2 V on c3 instead of at rest (the bench reports that the filter has no resting state). The same deck with the previous bias rested at 1.65 V.

Fix: XMkick is 2u/2u, four times the width for the four loop units. The power-ups at codes 0, 4 and 7 end with at most 0.005 mV of swing at tt, ss_cold and ff_hot, and the startup bench reads 0.31, 0.30 and 0.26 us.

Note that the ladder's oscillating state is still reachable, and which power-up reaches it depends on the order in which the bias and the ladder come up. The kick recovery row of the ac bench guards it.
