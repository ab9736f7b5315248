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
     - 80.3 at 26.1
     - 81.5 at 21.8
     - 79.0 at 31.1
   * - n6, 7 kohm and 400 fF damper
     - 85.6 at 19.7
     - 87.8 at 16.7
     - 83.1 at 22.9
   * - vc, 0.6 pF
     - 65.9 at 64.6
     - 68.9 at 53.7
     - 62.8 at 77.1

The vc loop had 42.5 degrees at tt and 37.6 at ff_hot with 0.25 pF on vc; 0.6 pF puts it at 62.8 degrees or more (see the note on the oscillation of the cancellation loop). Without the damper the n6 loop had 44.5 degrees at ff_hot, 45.9 at tt and 47.5 at ss_cold.

The damper at n6
----------------

n6 carries no ladder capacitor. Its loop crossed unity near 70 MHz with about 210 fF on the node (161 fF of it the core's port wiring), where vdta_l lags by about 44 degrees. A series rppd resistor and MIM capacitor from n6 to vss puts capacitance on the node below the damper's corner and no less than its resistance above it. The resistance must stay below the termination's 10 kohm, or the loop gain above the corner stays over one and the crossing moves out to where the node's own capacitance sets it. Runs of the stab bench at tt, code 4, with the clamps and the retuned ladder, on the extracted core and on the schematic view with no port wiring (ladder capacitors raised by the wiring that the top level takes off them):

.. list-table::
   :header-rows: 1

   * - Damper
     - pm_n6_deg, extracted core
     - pm_n6_deg, schematic, no port wiring
   * - 20 kohm and 200 fF
     - 68.9 (worst of codes 0, 4, 7)
     - 45.2, crossing at 109 MHz
   * - 10 kohm and 300 fF
     - 84.1
     - 80.2
   * - 5 kohm and 300 fF
     - 78.7
     - 76.8
   * - 7 kohm and 400 fF
     - 88.4, crossing at 28.8 MHz
     - 91.0, crossing at 41.6 MHz

20 kohm and 200 fF held 60 degrees only with the drawn core's wiring on n6, so the top level uses 7 kohm and 400 fF. At ff_hot it cost 0.5 dB at 20 MHz against 20 kohm and 200 fF (33.57 against 34.05 dB), which the last step of the ladder's values takes back.

Every element tried at n6 before the clamps seemed to make the extracted core's last section unstable:

.. list-table::
   :header-rows: 1

   * - Element from n6 to vss (vc at 0.6 pF, no clamps)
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

These were the large-signal oscillation of the note on the fast and cold extreme, not a loss of small-signal margin: the kick into n6 throws the ladder into it, and a load at n6 made that easier. With the clamps of c1 to c3 in place, 20 kohm and 200 fF rests after every power-up and recovers from both kicks at tt, ss_cold and ff_hot and at both temperature extremes. 10 kohm and 300 fF with the clamps but the Butterworth values still oscillated after the power-up at ff_hot with -40 C (c3 1.85 Vpp); with the retuned ladder it rests there and recovers in 0.38 us, as 7 kohm and 400 fF does in 0.42 us (ac bench at ff_hot, ``--samples 0``).

Its stopband cost
-----------------

The damper, with the clamps and the Butterworth ladder values, took the attenuation at 20 MHz from 32.44 to 30.27 dB at ff_hot and from 30.49 to 28.76 dB at ff_hot with -40 C. The ladder's capacitors are therefore retuned for the load at n6 (see the note on the ladder's values), which gives that back and more.

The zero against a core with less lag
-------------------------------------

The schematic view of the core has less lag than the extracted one. Before the damper, with the ladder capacitors restored to their values for a core without port wiring and the zero devices at 3.0 ns (widths in proportion to the restored capacitors), the filter powered up into a 50 MHz oscillation of c3 and n6 at tt. The same view with the zeros at 2.0 ns or 1.07 ns powered up at rest. The zero that the drawn core needs over-compensates a core with less lag; the compact core brings the lag down and its zero to about 2 ns.

With the damper, the clamps and the retuned ladder, the schematic view with no port wiring (``--schematic``, each ladder capacitor raised by the drawn core's port wiring that the top level takes off it, zero widths in proportion) rests after its power-up at tt, tt with -40 C and tt with 105 C, and recovers from both kicks in 0.38, 0.38 and 0.39 us (``signoff sim signoff/almgyr.toml ac --corner tt --schematic --samples 0`` on a copy of the top level so changed). Its n6 loop keeps 87.2 degrees, worst of codes 0, 4 and 7 (the stab bench's termination loops on the same copy). Its passband is not the design's: the 3.0 ns zeros over-compensate that view's smaller lag, and it reads 1.10 dB of deviation and 26.4 dB at 20 MHz at tt.
