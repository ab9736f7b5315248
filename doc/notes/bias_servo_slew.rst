Start-up slew of the larger servo capacitor
===========================================

With XCcomp at 60u by 60u and XMsink at 14u/4u, the startup bench read 0.81, 0.98 and 0.46 us at tt, ss_cold and ff_hot. The servo node charges with the current of every XM3 unit on rta before the replica quads conduct, overshoots to about 4.5 times its final current within 0.1 us, and then falls back at the XMsink current over the whole capacitance, about 0.26 V in 0.9 us at ss_cold.

Fix: XMsink's length is 1u instead of 4u, so that it draws about two quad currents and the fall-back rate grows with XCcomp. The startup bench reads 0.34, 0.38 and 0.26 us.
