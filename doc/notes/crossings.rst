Crossings
=========

The three locked corners put slow MOS with low supply, cold and worst-case passives against fast MOS with high supply, hot and best-case passives. ``make crossings`` runs each block's shortest bench and the filter's ac and wake at the other crossings of the specification's ranges, the six corners of signoff/crossings.toml, and keeps each run in build/crossings. The tables below come from ``make crossings`` on the cells as committed with this note, schematic, without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Cutoff (MHz)
     - dev_db
     - Attenuation at 20 MHz (dB)
     - n6 offset (mV)
     - Wake-up (us)
   * - ss, 3.63 V, -40 C (ss_high_cold)
     - 6
     - 9.59
     - 0.25
     - 36.7
     - 4.0
     - 0.82
   * - ff, 2.97 V, 105 C (ff_low_hot)
     - 1
     - 10.13
     - 0.28
     - 35.0
     - 5.8
     - 0.83
   * - ss MOS, bcs passives, 3.3 V, 27 C (ss_bcs)
     - 1
     - 10.04
     - 0.17
     - 35.3
     - 4.4
     - 0.78
   * - ff MOS, wcs passives, 3.3 V, 27 C (ff_wcs)
     - 6
     - 9.75
     - 0.20
     - 36.0
     - 5.7
     - 0.83
   * - tt, -40 C (tt_cold)
     - 4
     - 10.05
     - 0.10
     - 34.8
     - 266.8
     - 0.90
   * - tt, 105 C (tt_hot)
     - 4
     - 9.74
     - 0.06
     - 36.4
     - 6.4
     - 0.78

Wake-up is shown at every crossing. The hold switches open 0.70 us after en and ready rises at 1.10 us at each.

At tt, -40 C the resting offset of n6 at the end of the ac bench's power-up transient reads 266.8 mV, over the 30 mV of the project row n6_resting_offset, while the linearised response there is normal. The case is listed in signoff/pending with this run as its record and is not mended yet. A longer-mirror variant showed the same kind of unsettled power-up at tt (see the note on longer nmos mirrors).

The block benches ran at every crossing. The vdta bench reads an output offset of 0.08 to 0.11 uA, 3.0 to 3.9 degrees of excess phase a stage and at least 0.43 V of Vds margin. The bias starts within 0.27 to 0.77 us, refbuf keeps 81 to 88 degrees of phase margin and the replica servo at least 67 degrees. The output follower draws 78 to 126 uA with 66 to 94 MHz of bandwidth, and the level shifter switches within 2.6 ns with at most 0.54 nA of static current.

Before the terminations used vdta_z, the wake bench stopped with 'timestep too small' at ss_high_cold and ss_bcs. signoff/crossings.toml keeps those two cases as the row wake_up_crossings, so that ``make test`` runs them.

After the terminations and the trim were reworked, the ac bench ran at the six crossings in ``signoff sim signoff/crossings.toml ac --samples 0`` on the extracted core (the other crossing benches of ``make crossings`` were not rerun). signoff/crossings.toml now holds the kick recovery and the resting offset of n6 at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Cutoff (MHz)
     - dev_db
     - Attenuation at 20 MHz (dB)
     - n6 offset (mV)
     - Kick recovery (us)
   * - ss_high_cold
     - 6
     - 9.70
     - 0.41
     - 30.6
     - 4.0
     - 0.33
   * - ff_low_hot
     - 0
     - 9.65
     - 0.75
     - 32.6
     - 5.5
     - 0.44
   * - ss_bcs
     - 1
     - 9.88
     - 0.48
     - 31.3
     - 4.3
     - 0.43
   * - ff_wcs
     - 6
     - 10.18
     - 0.29
     - 29.0
     - 5.8
     - 0.33
   * - tt_cold
     - 3
     - 9.70
     - 0.27
     - 31.2
     - 3.6
     - 0.43
   * - tt_hot
     - 4
     - 10.19
     - 0.28
     - 29.7
     - 6.5
     - 0.36

The 266.8 mV at tt_cold is gone: it was one instant of the oscillation that the power-up check now rejects.

With the clamps of c1 to c3, the 7 kohm and 400 fF damper at n6, the retuned ladder and the wider trim span, the ac bench ran again at the six crossings (``signoff sim signoff/crossings.toml ac --samples 0`` on the extracted core, the other crossing benches not rerun):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Cutoff (MHz)
     - dev_db
     - Attenuation at 20 MHz (dB)
     - n6 offset (mV)
     - Kick recovery (us)
   * - ss_high_cold
     - 6
     - 9.67
     - 0.52
     - 34.4
     - 4.0
     - 0.43
   * - ff_low_hot
     - 1
     - 10.12
     - 0.67
     - 36.3
     - 5.6
     - 0.35
   * - ss_bcs
     - 1
     - 9.67
     - 0.46
     - 37.9
     - 4.3
     - 0.35
   * - ff_wcs
     - 6
     - 10.17
     - 0.39
     - 32.5
     - 5.9
     - 0.45
   * - tt_cold
     - 3
     - 9.56
     - 0.32
     - 36.2
     - 3.6
     - 0.40
   * - tt_hot
     - 4
     - 10.14
     - 0.33
     - 34.2
     - 6.5
     - 0.39

The attenuation at 20 MHz, which read 29.0 dB at ff_wcs and 29.7 dB at tt_hot before, now reads 32.5 dB or more at every crossing.

Compact core
------------

``make crossings`` on the compact core, with the vdta and biasmir sized against mismatch and r4 at 14.0 kohm, before Cg3, C5 and r4 were set for the deviation over mismatch at ss_cold and XCcomp was grown (commit 7c5f0b2 with r4 at 14.0 kohm; extracted core, no mismatch; every bench's output is kept in build/crossings). It was not run again on the final cells for lack of time; CI's run of signoff/crossings.toml holds its rows (kick recovery, n6 offset and wake-up at the crossings) on them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Cutoff (MHz)
     - dev_db
     - Attenuation at 20 MHz (dB)
     - n6 offset (mV)
     - Kick recovery (us)
     - Wake-up (us)
   * - ss_high_cold
     - 6
     - 10.19
     - 0.69
     - 37.6
     - 4.8
     - 0.44
     - 0.77
   * - ff_low_hot
     - 2
     - 9.97
     - 0.51
     - 42.5
     - 5.0
     - 0.47
     - 0.79
   * - ss_bcs
     - 2
     - 9.84
     - 0.27
     - 42.3
     - 4.2
     - 0.44
     - 0.77
   * - ff_wcs
     - 6
     - 10.16
     - 0.56
     - 39.2
     - 5.4
     - 0.44
     - 0.78
   * - tt_cold
     - 3
     - 9.69
     - 0.50
     - 40.7
     - 4.2
     - 0.39
     - 0.83
   * - tt_hot
     - 4
     - 9.44
     - 0.24
     - 44.5
     - 5.5
     - 0.45
     - 0.79

The block benches read, over the six crossings: 2.77 to 3.91 degrees of excess phase a vdta stage (schematic vdta), 22 to 27 Mohm at its outputs and at least 0.35 V of Vds margin; the bias starts within 0.29 to 0.56 us; the output follower draws 72 to 112 uA with 63 to 85 MHz of bandwidth; and the level shifter switches within 2.6 ns. The first run of the stab bench stopped at every crossing on a missing cell (see the note on the cells of the stab bench at the crossings). Run again with the whole cell list, it read the replica servo at 48.1 to 60.0 degrees (ff_low_hot lowest), the finding that grew XCcomp (see the note on the crossover of the replica servo), the termination loops at 78.7 degrees or more at n1 and 80.9 or more at n6, and the reference buffer at 81.4 degrees or more. Run again on the final cells with the larger XCcomp (``signoff sim signoff/crossings.toml stab`` at the six crossings), the servo reads 69.1 to 74.1 degrees and the termination loops 60.2 degrees or more at five crossings. At ss_high_cold the bench stops before its loops: on code 0 the ladder nodes still ring by 2.3 mV over the last 200 ns of the 1.5 us power-up (c2), where the bench allows 2 mV. The ring decays at the rate of the ladder's highest-Q pole at the lowest cutoff of all (about 5.6 MHz on code 0 at ss_high_cold), and the slower servo of the larger XCcomp leaves a larger step at the hold's release. Code 0 is never the trimmed code there (the trim lands on code 6), no row of CI runs this bench at the crossings, and it is left open.

Power-down
----------

``make crossings`` runs the pd bench at the six crossings as well. On the cells of commit 0f24013, which open both ends of the vmid divider in power-down, ``signoff sim signoff/crossings.toml pd`` read 0.013 to 0.719 uA with the current drawn through in counted, the most at ff_low_hot, where signoff/crossings.toml keeps the row powerdown_current_crossings (see the note on the power-down current through the input pin).
