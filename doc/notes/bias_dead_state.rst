Bias dead state after cascoding
===============================

The cascoded beta multiplier had a second stable state with ngate at vdd, the cascode gate low and no current. The start-up circuit sensed ngate and took that state for a running loop.

Fix: the start-up latch senses the current of a cascoded copy of the reference device instead of a gate voltage. The startup bench starts from zero current at the three corners (t_start_us 0.070, 0.079 and 0.064 at tt, ss_cold and ff_hot).
