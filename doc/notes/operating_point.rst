Operating point of the whole filter
===================================

The DC operating point of the whole filter failed in gmin stepping and in source stepping at every corner, and ngspice fell back to a transient operating point that took about 25 s for each AC run. At ss_cold the transient operating point itself stopped with 'timestep too small' in an isolbox diode of the bias, and with en high a plain operating point can also land in the off state of the beta multiplier.

Fix: each filter bench first ramps the supplies from zero for 1.5 us, as the chip powers up, writes the running node voltages with wrnodev, and starts every later analysis from them as a .nodeset. An AC run then takes about 4 s. rshunt of 1e12 ohm ties the floating nodes of the vdta stages that the terminations leave off. A passband gain below -30 dB fails the bench, so an analysis that lost the running state cannot pass unnoticed.
