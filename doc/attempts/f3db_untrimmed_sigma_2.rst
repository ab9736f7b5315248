Untrimmed cutoff sigma, attempt 2: the beta multiplier at K = 16
================================================================

Change: XMn2, XMp2 and XMcas2 in 16 fingers of XMn1, XMp1 and the vdta quad size, XMvc in 4, and r4 re-centred, so that three quarters of the overdrive falls across the loop resistor (cells/bias.spice).

Runs: the ac deck at code 4 over 30 samples at tt with the vdta and biasmir devices free of mismatch gave 3.3% against 4.4% at K = 4. ``make mismatch`` (30 samples at tt, every device's mismatch) on the cells as committed gave 3.56%, with a trimmed cutoff of 9.69 to 10.28 MHz, a deviation of at most 0.53 dB and an attenuation of at least 32.4 dB.

Result: kept. The limit of 2% is not reached.
