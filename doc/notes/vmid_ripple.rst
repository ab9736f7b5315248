vmid ripple
===========

The first whole-filter run at tt read dev_db of 1.34 dB, with a gain that rose steadily from 1 MHz to 7 MHz. An AC probe showed 39 mV of vmid for 1 V of generator at 7 MHz. Two paths carried vret into vmid: the gate capacitance of the reference buffer's input pair, whose other gate sits on vret, and the 2 x 50 kohm rppd divider that made vret/2 for vdta_c.

Fix: the buffer's amplifier now takes its reference from a divider of its own (2 x 100 kohm with 1 pF), so vmid serves only the ladder's gates, and vret/2 comes from two stage-1 vdtas with z tied to n (vdta_m1 and vdta_m2), which load only gates. dev_db at tt fell to 0.56 dB.
