Lag of the drawn core
=====================

On the extracted core the gyrator's inductor read -12.8 degrees of phase error at 10 MHz at tt (gyrator bench, signoff sim signoff/gyrator.toml gyrator), against -0.76 degrees on the schematic, and the filter's deviation to 7 MHz rose to 2.9 dB at tt (ac bench).

Cause: the wiring of the drawn core puts 35 to 45 fF on each mirror node (ta, tb, ba, bb) and follower output (pu, pd, nu, nd) of a stage, where the schematic carried 1 fF. Each node is a pole of the stage, so the lag of each transconductor at 10 MHz grew from 3.5 to 4.8 degrees (the schematic vdta without wire loads, model bench at tt) to 9.3 degrees for gm1 and 8.2 degrees for gm2 (the same bench on the core itself).

What was tried:

1. Sorting the tracks of each channel so that the stage's own nets lie nearest the islands, mirror and follower nodes first. This shortened their drops and moved the phase error at tt by about 0.6 degree. It is kept.
2. Twice the track pitch beside the sensitive nets, and two other orders of the islands (followers beside the quad, and the quad as bn, an, ap, bp). Each gave more lag than the layout as kept, and was dropped.
3. A stronger zero on each gyrator capacitor. The zero device's width now follows the drawn capacitor, for one time constant of about 3.0 ns at tt, code 4 (1.07 ns before). Runs of the ac bench at the three corners without mismatch (signoff sim signoff/almgyr.toml ac --samples 0) gave:

.. list-table::
   :header-rows: 1

   * - Time constant
     - dev_db tt / ss_cold / ff_hot
     - atten20_db tt / ss_cold / ff_hot
   * - 3.4 ns
     - 0.29 / 0.46 / 0.41
     - 29.5 / 27.9 / 31.0
   * - 3.0 ns (kept)
     - 0.34 / 0.26 / 0.85
     - 30.0 / 32.0 / 31.7
   * - 2.6 ns
     - 0.52 / 0.30 / 1.20
     - 33.3 / 32.3 / 32.2

A stronger zero costs stopband attenuation, because the capacitor's admittance levels off at 1/R above 1/(2 pi RC), about 53 MHz at 3.0 ns. A weaker one leaves the lag at ff_hot, where the bias current is lowest against the wiring. The zero device's resistance moves with the bias diode and follows the schematic's lag over the corners, but it does not follow the wiring's share of the lag, so the inductor's phase error at 10 MHz spreads from 0.26 degree at ss_cold to 5.09 degrees at ff_hot (signoff run signoff/gyrator.toml), against the core's own row of 4 degrees.

The wiring on ports a, b and c (91, 161 and 274 fF) is taken off the ladder capacitors in cells/almgyr.spice. Node n6 has no capacitor to absorb the 161 fF of the last core's port b, and that pole stays in the response.

Left open: the nominal corners meet every binding row on the extracted core, but some mismatch samples do not (see signoff/pending). The lasting fix is a layout with shorter inner wiring: the quad devices and their mirrors in two rows facing one channel, with local straps on Metal1 and Metal2, which should bring the inner nodes back toward 10 fF and let the zero return toward 1 ns.

Compact core
------------

The compact core (see the note on the gyrator core layout) carries 4.5 to 25.6 fF on each inner node, and its transconductors lag 7.19 and 6.40 degrees at tt. With the 3.0 ns zeros the inductor then read +3.4 degrees of phase error at tt, +5.4 at ss_cold and +1.3 at ff_hot (gyrator bench): the zero over-compensated. The lag spreads by about 3.6 degrees from ss_cold to ff_hot while the zero device's resistance follows the bias diode and stays nearly constant, so no width holds every corner at zero error. The filter's deviation over mismatch is least with the zero on the weak side, and the zero devices were set for -3.4 degrees at ff_hot, -1.4 at tt and +0.2 at ss_cold, about 2.3 ns at tt, code 4 (``signoff sim signoff/gyrator.toml gyrator`` at the three corners). The biasmir diode's length of 2 um (see the note on the mismatch sizing of the vdta) lowers each zero device's resistance by about 1.4 times, which the width takes back.
