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

Wider span for the retuned ladder
---------------------------------

With the clamps, the damper at n6 and the retuned ladder (see the note on the ladder's values), the cutoff at every code rose by about 3%, and the end codes at the temperature extremes kept less than 10% of margin. The span of R from code 0 to code 7 was stretched twice about the geometric centre of the two end codes, and the base, the segments and the shunt fitted again each time by a short Python search (not committed) that holds the span and the centre and makes the largest step as small as it can:

.. list-table::
   :header-rows: 1

   * - Span of R in ln
     - base
     - segments 0, 1, 2
     - shunt
     - steps at the slope of 0.86 (%)
     - end codes at the extremes
   * - 0.643 (before)
     - 0.8701 r4
     - 0.1101, 0.2269, 0.2325 r4
     - 5.8292 r4
     - 7.1 to 9.3
     - code 0 at ff_hot with -40 C near 9.94 MHz (estimate from AC runs)
   * - 0.676
     - 0.8612 r4
     - 0.1168, 0.2410, 0.2444 r4
     - 5.4841 r4
     - 7.4 to 9.8
     - 9.85 MHz (9.7% below 10.8) and 10.13 MHz (10.1% above 9.2) with the final ladder
   * - 0.686
     - 0.8612 r4
     - 0.1152, 0.2486, 0.2457 r4
     - 5.2883 r4
     - 7.2 to 9.6
     - 9.80 MHz (10.2% below 10.8) and 10.19 MHz (10.7% above 9.2)

r4 stays 12.72 kohm. The end-code figures come from ``signoff sim signoff/almgyr.toml ac --corner C --samples 0`` at ff_hot and ss_cold, whose rows at the temperature extremes run the ac bench at ff_hot with -40 C and at ss_cold with 105 C.

The sweeps of the datasheet's trim table (``signoff sim signoff/almgyr.toml sweep``, the three corners and both extremes) read steps of 7.0 to 10.05%: the step from code 6 to 7 at tt and at ff_hot with -40 C is 10.04%, and from code 5 to 6 at ss_cold 10.05%, a little over the 10% aimed at, because the cutoff's slope against R at the high codes is somewhat steeper than the 0.86 of the fit. The fit was not redone for it.

Span and r4 on the compact core
-------------------------------

On the compact core, with the ladder retuned for it and the zeros at about 2.0 ns, the cutoff at code 4 spread from 15.28 MHz (ff_hot with -40 C) to 8.14 MHz (ss_cold with 105 C), 0.63 in ln against 0.49 on the channel-routed core, and code 0 at ff_hot with -40 C read 11.05 MHz, above the window (``signoff sim signoff/almgyr.toml sweep --corner ff_hot --at temp=-40`` and ``--corner ss_cold --at temp=105``, r4 = 12.72 kohm, span 0.686). Most of the growth is at the fast extreme, where the old core's wiring had slowed the transconductors most.

The end codes must also hold three sigma of mismatch at their extremes (the rows f3db_code0_mismatch_fast_passives_cold and f3db_code7_mismatch_slow_passives_hot), which asks about 9% of margin at the fast end. The span of R was stretched to 0.770 in ln and the law fitted again by the same short search (largest step as small as it can at the slope of 0.86):

.. list-table::
   :header-rows: 1

   * - Element
     - Value at r4 = 13.66 kohm
   * - base, with the three switch resistances
     - 0.8306 r4
   * - segment 0, 1 and 2
     - 0.1294, 0.2828 and 0.3007 r4
   * - shunt, with its switch, on while t2 is high
     - 5.1187 r4

r4 was first placed at 13.85 kohm for equal margins at the two end codes without mismatch. After the mismatch sizing of the vdta the endcode0 bench read 10.84 MHz for the mean plus three sigma of code 0 at ff_hot with -40 C, just over 10.8, while code 7 at ss_cold with 105 C had 0.2 MHz to spare, so r4 moved to 14.0 kohm (10.75 and 9.41 MHz). The smaller Cg3 and larger C5 that hold the deviation over mismatch (see the note on the ladder's values) then lowered the cutoff by about 3%, and r4 moved to 13.66 kohm. The endcode benches over their ten samples read 10.68 MHz at code 0 at the fast extreme (sigma 0.34 MHz) and 9.35 MHz at code 7 at the slow extreme (sigma 0.15 MHz), ``signoff sim signoff/almgyr.toml endcode0 --corner ff_hot --at temp=-40 --samples 10`` and ``endcode7 --corner ss_cold --at temp=105 --samples 10``.

The sweeps of the datasheet's trim table read code 0 at ff_hot with -40 C at 9.63 MHz (10.8% below 10.8) and code 7 at ss_cold with 105 C at 9.77 MHz (6.2% above 9.2). The price is a coarser step: 7.5 to 11.5% over the three corners and both extremes, against the specification's "about 8% a step". Every step stays under the window's own width of 16% in ln, so the search still finds a code inside the window at every corner and extreme. The mean step of the trim search in benches/ladder.py follows the law (0.092 in ln).
