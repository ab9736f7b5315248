Mismatch record
===============

``make mismatch`` runs the ac bench over 30 fixed-seed mismatch samples at tt, with the trim search in each sample, and prints the spread of each figure, the sigma of the untrimmed cutoff (code 4) and the worst sample of each figure. It is too long for CI.

``make mismatch`` on the cells as committed with this note read (the project row f3db_untrimmed_sigma misses in it, so signoff sim exits non-zero and the target goes on to the record):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - cutoff after trim (MHz)
     - 10.00
     - 0.18
     - 9.69
     - 10.28
   * - deviation to 7 MHz (dB)
     - 0.19
     - 0.14
     - 0.01
     - 0.53
   * - attenuation at 20 MHz (dB)
     - 34.2
     - 1.1
     - 32.4
     - 36.3
   * - passband gain at 100 kHz, trimmed code (dB)
     - -13.85
     - 0.68
     - -15.70
     - -12.65
   * - cutoff at code 4 (MHz)
     - 10.13
     - 0.36
     - 9.48
     - 10.82

The untrimmed cutoff spreads with a sigma of 3.56%, against 7.6% in the first cut and the 2% that the trim range needs for three sigma at the end codes. The 2% is not met. Three changes were made, each recorded in doc/attempts with its runs: the replica comparison without an nmos mirror with two averaged replica copies, the loop at K = 16, both kept, and four replica copies, which read 3.05% but took the worst deviation to 0.61 dB and the attenuation to 30.35 dB over the same 30 samples and cost 0.2 mW, so it was set aside. The project row f3db_untrimmed_sigma holds the figure as out of reach, in signoff/pending.

What is left divides about evenly between the bias (3.3% at the whole filter with every vdta and biasmir free of mismatch, shared between the loop core and the replica path) and the vdtas and biasmirs themselves (2.8% with the bias free of mismatch). A vdta's own gm spreads by 4.0% (vdta bench, 30 samples), most of it in the output mirrors, which are kept short for their poles. Runs with the termination and cancellation vdtas free of mismatch cut the worst deviation over 30 samples from 0.53 to 0.19 dB, so the spread of the passband shape comes mostly from the terminations.

The passband gain at 100 kHz spreads by 0.68 dB (one sigma over the 30 samples of the run above, -13.93 dB without mismatch, least -15.70 dB in sample 2), as it did before the gyrator zero and the bias changes (0.67 dB). Runs with groups of devices free of mismatch gave 0.02 dB with every vdta and biasmir matched, 0.53 dB with only the terminations matched and 0.33 dB with only the gyrator vdtas matched. So the gain depends on the match of the two terminations and of each gyrator's transconductors, which set the DC loss of each gyrator through its capacitor node's conductance. The first cut's sample 28, at -15.7 dB, is one such draw. A single-stage floating gyrator, with stage 1 of vdta a sensing a against b, was tried and gave the same gain spread (0.51 dB), so it was not kept. By the gyrator's equations, a gyrator whose two transconductances differ passes current with their ratio, so the gain at DC carries the ratio error of each pair and of the two terminations, each a few percent at a vdta's own gm spread of 4.0%. This spread is not mended: it needs closer gm match within each pair, the same device area in the output mirrors that the untrimmed sigma needs. The deviation and cutoff rows, which are taken from the response normalised at 100 kHz, hold over every sample.

After the vdta cascodes, the mirror ratio of 1.25 and the reference buffer at twice its current, ``make mismatch`` has not been rerun. The whole sign-off run on those cells reads, over its ten samples a corner, an untrimmed sigma of 5.03% at tt, trimmed cutoffs from 9.24 to 10.28 MHz, deviation under 0.84 dB and attenuation above 32.9 dB. The lower bias currents raised the spread of a vdta's gm, and with it the untrimmed sigma. The resting offset of n6 over the ten samples at ff_hot reaches 51 mV (sample 9), against 6.6 mV without mismatch, so the 30 mV of the project row holds only at nominal.

After the bias replica was averaged and the trim law graded, the ac bench's ten fixed-seed samples at tt read an untrimmed cutoff sigma of 3.44% (``signoff sim signoff/almgyr.toml ac --corner tt``, extracted core, r4 = 12.72 kohm), 4.73% at ss_cold and 2.47% at ff_hot. ``make mismatch`` over 30 samples was started on these cells and stopped before it finished, for lack of time, so no 30-sample figure is given for them. At ff_hot with -40 C nine of ten samples power up into the oscillation of the note on the fast and cold extreme, so no sigma is given there.

After the clamps, the damper at n6, the retuned ladder and the wider trim span, the ac bench's ten fixed-seed samples (``signoff sim signoff/almgyr.toml ac --corner C``, extracted core) read an untrimmed cutoff sigma (sigma over mean, code 4) of 3.13% at tt, 4.33% at ss_cold, 2.36% at ff_hot and 3.49% at ff_hot with -40 C, where every sample now comes to rest. ``make mismatch`` over 30 fixed-seed samples at tt on the same cells reads an untrimmed sigma of 3.31%, trimmed cutoffs from 9.36 to 10.24 MHz (codes 2 to 4), deviation under 0.70 dB (sample 1), attenuation at 20 MHz above 32.1 dB (sample 24) and every kick recovered within 0.42 us (sample 23). Its rows at tt with -40 C, over the same 30 draws, rest in every sample, with the cutoff from 9.35 to 10.24 MHz, deviation under 0.83 dB and attenuation above 30.96 dB (sample 24).

Compact core
------------

``make mismatch`` now runs the ac bench over 30 fixed-seed samples at tt and at ff_hot, each held at its corner's own temperature with ``--at`` so that the rows at the temperature extremes add no samples of their own, and the record refuses a folder that mixes two conditions. It ran on the compact core with the vdta, biasmir and sinks sized against mismatch, r4 at 14.0 kohm and the ladder of the first search on the compact core (commit 7c5f0b2 with r4 at 14.0 kohm, before Cg3 and C5 were set for the ss_cold deviation and XCcomp was grown; see the notes on the ladder's values and on the crossover of the replica servo):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, mean and sigma
     - tt, least and greatest
     - ff_hot, mean and sigma
     - ff_hot, least and greatest
   * - cutoff after trim (MHz)
     - 9.92, 0.27
     - 9.31 (sample 1), 10.28
     - 9.89, 0.27
     - 9.35 (sample 4), 10.23
   * - deviation to 7 MHz (dB)
     - 0.36, 0.20
     - 0.08, 1.06 (sample 26)
     - 0.46, 0.21
     - 0.10, 1.01 (sample 18)
   * - attenuation at 20 MHz (dB)
     - 41.3, 1.7
     - 38.9 (sample 4), 45.9
     - 42.9, 1.6
     - 41.1 (sample 14), 46.8
   * - passband gain at 100 kHz (dB)
     - -12.28, 0.58
     - -13.61 (sample 26), -11.24
     - -12.64, 0.51
     - -13.82 (sample 26), -11.70
   * - cutoff at code 4 (MHz)
     - 10.06, 0.25
     - 9.57, 10.77
     - 12.26, 0.23
     - 11.81, 12.89
   * - kick recovery (us)
     - 0.41, 0.03
     - 0.38, 0.51 (sample 18)
     - 0.50, 0.04
     - 0.44, 0.61 (sample 18)

The untrimmed cutoff spreads with a sigma of 2.53% at tt and 1.84% at ff_hot over the 30 samples (2.12% at tt over the ac bench's ten samples with r4 at 13.85 kohm, 2.25% on the cells of commit 14cc1f4 in the whole sign-off run), against 3.31% on the channel-routed core. One sample in 30 at each corner reads a deviation just over 1 dB (1.06 dB at tt, sample 26, and 1.01 dB at ff_hot, sample 18). Both sag by about 1 dB in the middle of the passband with a passband gain 1.2 to 1.3 dB under the mean, the mark of a mismatch between the two terminations, whose gm each biasmir sets on its own. The row's ten samples, which CI runs, lie under 0.65 dB at tt and ff_hot on these cells. ``make mismatch`` was not run again on the final ladder for lack of time, so the 30-sample figures of the committed cells are not known. On the cells of commit 14cc1f4 the ac bench's ten samples at ss_cold read a deviation of 0.85 dB or less and an attenuation of 33.85 dB or more (``signoff sim signoff/almgyr.toml ac --corner ss_cold --at temp=-40 --samples 10``).
