Sequencer power grid and hold repair
====================================

The stock power grid stopped with PDN-0185 because the core was too narrow for the TopMetal1 straps, so the die is fixed at 150 x 150 um. A 0.25 ns clock uncertainty on hold made the flow add 17 delay cells. With 0.05 ns on hold (0.25 ns kept on setup) and a 0.1 ns hold margin it adds one.
