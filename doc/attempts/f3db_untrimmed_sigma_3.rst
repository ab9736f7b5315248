Untrimmed cutoff sigma, attempt 3: four replica copies
======================================================

Change: on top of attempt 2, the follower and quad copies of the replica doubled from two to four, with two more copies of XM3 (XMsrc3, XMsrc4) feeding rta, so that the replica's own mismatch averages over four.

Runs: ``make mismatch`` on a copy with the change (30 samples at tt) gave an untrimmed cutoff sigma of 3.05%, but over the same samples the deviation reached 0.61 dB (sample 30) and the attenuation at 20 MHz fell to 30.35 dB (sample 15), against 0.53 and 32.4 dB without it. The thd bench at tt read 6.81 mW against 6.61 mW.

Result: set aside. It does not reach 2%, costs 0.2 mW of the 7 mW limit, and takes the deviation over the 0.6 dB aimed for on the schematic.

What is left: with every vdta and biasmir free of mismatch the bias alone gives 3.3%, about evenly from the loop core and the replica path, and the vdtas and biasmirs alone give 2.8%, mostly from the output mirrors, which are kept short for their poles. Reaching 2% needs both halved: about four times the area in the loop core, the replica path and every vdta output mirror, which moves the mirror poles and the excess phase that the gyrator zeros cancel. This is left to the drawn core, where the mirror node capacitance is known.
