Termination loops
=================

vdta_s at n1, vdta_l at n6 and the pair vdta_m1 and vdta_m2 at vc each return their output to their own n input, so each is a loop that needs 60 degrees of phase margin with the capacitance of its node. The stab bench opens one loop at a time at the n input with Tian's probe, in the whole filter at codes 0, 4 and 7 after a power-up of its own, and prints pm_n1_deg, pm_n6_deg, pm_vc_deg, their last crossings (ugf_*_mhz) and the worst of them as pm_term_deg.

Reading the loop gain
---------------------

A first version of the bench opened each loop with the rest of the filter in place. With its own termination opened, the ladder behind n1 or n6 is terminated at one end only, so the loop gain sits near one through the passband, crosses unity several times and turns by up to 360 degrees between two sweep points near the ladder's own poles (about 11 MHz). No margin read there describes the termination: it describes the ladder. The loop of a termination is its vdta with the capacitance of its node, so the bench now holds the capacitor node of the gyrator at that node (c1 for n1, c3 for n6) at ac ground with a 1 uF bench capacitor. That leaves the operating point, the ladder capacitor, the core's devices and wiring at the port, the hold switch, the follower and the wire load on the node, and removes only the inductance. The tank of the last inductor with n6 is judged in transient by the kick of the ac bench. Each margin is the angle between the loop gain and -1 at every unity crossing, the least of them kept (loop_margin in scripts/measure.py). A loop that starts as positive feedback or has no crossing prints no margin, so its row fails.

Note that the generator must carry no ac source in these runs. An early version reused the ac bench's generator at ac 1, which added the filter's own response to every probe run.

Margins on the extracted core
-----------------------------

From ``signoff sim signoff/almgyr.toml stab --corner C --samples 0`` on the committed cells, worst of codes 0, 4 and 7:

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - n1 (deg, at MHz)
     - 80.3 at 25.7
     - 81.5 at 21.5
     - 79.0 at 30.6
   * - n6
     - 45.9 at 72.3
     - 47.5 at 65.1
     - 44.5 at 79.8
   * - vc, 0.6 pF
     - 66.0 at 62.7
     - 68.9 at 52.2
     - 62.8 at 74.9

The vc loop had 42.5 degrees at tt and 37.6 at ff_hot with 0.25 pF on vc. 0.6 pF puts it at 62.8 degrees or more (see the note on the oscillation of the cancellation loop). The n6 loop stays short of 60 degrees, and termination_loop_phase_margin stands in signoff/pending.

Why n6 is not mended
--------------------

n6 carries no ladder capacitor. Its loop crosses unity near 70 MHz with about 200 fF on the node (161 fF of it the core's port wiring), where vdta_l lags by about 44 degrees. A capacitance of about 100 to 200 fF more on n6 would give 60 degrees, and an estimate from the measured loop put a 20 kohm and 200 fF damper at 73 degrees. Every element tried at n6 on the extracted core made the last section unstable instead. The c3 and n6 pair is itself a loop through gyrator 3 and vdta_l, and the drawn core's lag (8 to 10 degrees a transconductor at 10 MHz) leaves it little margin. Capacitance at n6 adds the lag of the pole gm/C(n6) to that loop.

.. list-table::
   :header-rows: 1

   * - Element from n6 to vss (vc at 0.6 pF)
     - pm_n6_deg, tt, code 4
     - Last section
   * - none
     - 46.8
     - recovers from both kicks at tt, ss_cold and every crossing (at most 0.44 us), and at ff_hot on code 1 (0.61 us), not on code 0
   * - 170 fF cap_cmim
     - not read
     - oscillates at 26 MHz after power-up at tt (c3 2.2 Vpp)
   * - 3.7 kohm rppd and 170 fF
     - not read
     - oscillates after power-up at tt
   * - 20 kohm and 200 fF
     - 73.6
     - ff_hot does not recover from the kick within 1.1 us
   * - 40 kohm and 500 fF
     - 63.0
     - ff_hot does not recover from the kick within 1.1 us
   * - 20 kohm and 150 fF, 15 kohm and 250 fF
     - not read
     - ff_hot does not recover from the kick within 1.1 us
   * - 10 kohm and 300 fF
     - not read
     - oscillates after power-up at ff_hot (c3 3.4 Vpp)

The runs were the ac bench (``--corner tt`` and ``--corner ff_hot``) and a stab bench limited to code 4, on copies of the top level changed as listed.

The zero against a core with less lag
-------------------------------------

The schematic view of the core has less lag than the extracted one. With the ladder capacitors restored to their values for a core without port wiring and the zero devices at 3.0 ns (widths in proportion to the restored capacitors), the filter powers up into a 50 MHz oscillation of c3 and n6 at tt. The same view with the zeros at 2.0 ns or 1.07 ns powers up at rest (pm_n6_deg 53.7 with a 20 kohm and 200 fF damper). With the zeros at 3.0 ns a damper of 10 kohm and 300 fF or 5 kohm and 300 fF also brings that view to rest (pm_n6_deg 80.2 and 76.2), but the same damper on the extracted core oscillates at ff_hot, as the table shows. The zero that the drawn core needs over-compensates a core with less lag, and no element at n6 covers both cores. The compact core brings the lag down and its zero to about 2 ns, after which n6 can take its element. Until then the design keeps n6 without an element and the zero at 3.0 ns, which is stable on the extracted core at every corner and crossing.

On the committed schematic view (``--schematic``, ladder capacitors less the old core's port wiring, zeros at 3.0 ns) the power-up ends in the same 50 MHz oscillation at tt, ss_cold and ff_hot, so that view gives no recovery figure.
