Crossover of the replica servo with more quad copies
====================================================

The servo integrates the difference between the XM3 units and the replica quads on servo, so its loop gain grows with the number of quad copies. With 14 quad copies, XMsink and XMcg grown with them and XCcomp at 37u by 37u (seven times the area), the servo crossed over at 16 MHz instead of 7.7 MHz at tt on code 4, and the stab bench's servo deck read 52.5, 56.8 and 49.3 degrees at tt, ss_cold and ff_hot. XCcomp grew seven times but servo also carries the gates of the eight outputs, so the node's capacitance grew only about 3.6 times. The loop's phase at any one frequency was the same as with two copies.

Extra capacitance on one node at a time (100 fF, tt) showed that the pole at rta sets most of the excess phase. It cost 5.4 degrees at 10 MHz on rta against at most 1.3 degrees on rbp, rpu, rbn and rnd. XMcg, which ran at about a sixteenth of a quad current, sets that pole with its own gm.

Fix: XMsink now draws about two quad currents (16u/1u), XMcg is 16u/1u at the same density as XMcgb, and XCcomp is 60u by 60u. The servo deck reads 67.8, 71.7 and 64.7 degrees.

Replica biasmir at 2 um
-----------------------

The replica's biasmir copies and follower sinks follow the biasmir and the vdta sinks to 2 um (see the note on the mismatch sizing of the vdta), which doubles their gate capacitance on rbp and rbn and lowers their poles. The stab bench's servo deck then read 47.8 degrees at ff_hot (``signoff sim signoff/almgyr.toml stab --corner ff_hot``), under the 60 of bias_servo_phase_margin, and 48 to 60 degrees at the six crossings.

Fix: XCcomp is 100u by 100u, 2.8 times the area, which moves the servo's crossover from 12.3 to 5.6 MHz at ff_hot on code 4. The servo deck reads 72.5, 76.4 and 68.9 degrees at tt, ss_cold and ff_hot (worst of codes 0, 4 and 7), the bias still starts within 0.28 us and the wake-up reads 0.77 to 0.79 us at the three corners (startup and wake benches).
