Reference buffer impedance in the band
======================================

After the mirror ratio change every bias current fell to about 0.57 of its earlier value, and refbuf's reference current with it (7.6 uA instead of 10 uA). Its output impedance in the band rose to 22 ohm at 1 MHz and 137 ohm at 7 MHz (ac deck at tt, from v(vret) against v(in)), so vret carried about 0.6 of the generator voltage at 7 MHz. vdta_c still cancels it at nominal, but over mismatch the residue of that cancellation tilted the passband: the ac bench's ten samples at ff_hot read up to 1.42 dB of deviation (sample 9), and 0.33 dB for the same sample with vret held by an ideal 1 uF capacitor.

The reference diode XMref of refbuf is now one 8u finger instead of two, so every copy in refbuf carries twice its share of the reference current: the input pair runs at about 48 uA and the output devices at about 140 uA at rest, which costs about 0.35 mW. The worst deviation over the ten samples at ff_hot is then 0.80 dB (ac bench at ff_hot, signoff sim with the cells as committed with this note), and refbuf's phase margin rises to 86 degrees at tt.
