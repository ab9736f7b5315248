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
