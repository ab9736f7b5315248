Longer nmos mirrors for noise
=============================

The noise bench at tt read 315 uVrms once the passband gain rose to 0.25. A breakdown of the .noise run by device put 172 uVrms in flicker noise, most of it in the nmos mirror diodes and copies of the vdtas (4u/0.5u and 5u/0.5u), and 99 uVrms in the bias.

Nmos mirrors of 2u/1u and 2.5u/1u, which cut a mirror's flicker current by a factor of four at the same area, were tried. They added 0.3 degree of lag a stage in the vdta bench, and the last gyrator and n6 then swung from rail to rail in the power-up transient of the ac bench at tt and ff_hot (resting offset of n6 of 587 and 725 mV), while the linearised ac response looked normal. The change was set aside, and the output noise row, a stretch row of the specification that gates nothing, stays unmet and is printed as such by every sign-off run.
