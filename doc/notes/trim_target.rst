Trim target below the window's centre
=====================================

With the graded trim law and XCvc at 0.6 pF, the trim search aimed at 10 MHz put tt on code 4 at 10.27 MHz and ss_cold on code 7 at 10.40 MHz. The drawn core's stopband leaves about 30.5 dB at 20 MHz for a cutoff of 10 MHz and loses about 0.5 dB for every percent above it, so the two-tone rejection read 29.91 dB at tt (tran bench, function_typical) and the attenuation at 20 MHz 29.23 dB at tt and 27.94 dB at ss_cold (ac bench).

Fix: the search and the trim procedure keep the code whose cutoff lies closest to 9.8 MHz (TARGET_FC_HZ in scripts/measure.py). With steps of at most 9.7% a trimmed cutoff lands between about 9.35 and 10.25 MHz, inside the 9.2 to 10.8 MHz window. With r4 placed for the end-code margins at both temperature extremes, tt then trims to code 3 at 9.59 MHz (31.87 dB at 20 MHz, 32.72 dB of rejection) and ss_cold to code 6 at 9.59 MHz (31.12 dB), ac and tran benches. ff_hot moves from code 1 to code 0 at 9.68 MHz, where the kick does not recover (see the note on the oscillation at the fast and cold extreme).
