Trim law of the bias resistor
=============================

The cutoff before trim spreads from 13.27 MHz (ff_hot at -40 C) to 8.12 MHz (ss_cold at 105 C) at code 4, 0.49 in ln, and gm follows the loop resistance as R^-0.86. To leave 10% of margin at both end codes and some room to place r4 on the final core, the trim must span about 0.57 in ln with every step between 6 and 10% of cutoff.

Failure
-------

Binary segments in series with the base, each shorted by a switch, change R by exactly the LSB segment on every even step (codes 0 to 1, 2 to 3, 4 to 5 and 6 to 7). The step at code 0 is then smaller than the step at code 7 by about the ratio R(0)/R(7), so a law linear in the bits can hold every step within 6 to 10% only up to a span of about 0.50 in ln. A least-squares fit of the three segments and the base to a constant ratio of 8.6% shows this: its steps run from 5.5% at code 0 to 11.9% at code 3 (trim fit script in Python, exponent 0.856 from the vdtabias bench at tt over the eight codes).

Fix
---

While t2 is high a shunt of 5.83 r4 (an rppd resistor behind a 2u/0.45u switch) lies across the whole string, so the four upper codes take a nearly proportional cut in R and the segments can follow a constant ratio. The base and segments were fitted by minimax to the cutoff's own slope against R, taken from a first sweep at tt and at both temperature extremes. The first fit, made on gm alone, read 10.10% on the step from code 6 to code 7 at tt and at ff_hot with -40 C, because the cutoff rises slightly faster than gm at high currents.

.. list-table::
   :header-rows: 1

   * - Element
     - Value at r4 = 50.3 kohm
   * - base, with the three switch resistances
     - 0.8701 r4
   * - segment 0, 1 and 2
     - 0.1101, 0.2269 and 0.2325 r4
   * - shunt, with its switch, on while t2 is high
     - 5.8292 r4

The switch of each segment path is in the path in either state, so its on-resistance comes out of the base. The shunt's switch adds about 700 ohm, 0.25% of the shunt.
