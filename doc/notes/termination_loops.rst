Termination loops
=================

vdta_s at n1, vdta_l at n6 and the pair vdta_m1 and vdta_m2 at vc each return their output to their own n input, so each is a loop that needs 60 degrees of phase margin. The stab bench opens one loop at a time at the n input with Tian's probe, in the whole filter at codes 0, 4 and 7 after a power-up of its own, and prints pm_n1_deg, pm_n6_deg, pm_vc_deg, their last crossings (ugf_*_mhz) and the worst of them as pm_term_deg.

Reading the loop gain
---------------------

With its vdta opened, the ladder behind n1 or n6 is terminated at one end only, so the loop gain sits near one through the passband and crosses unity several times. The opened ladder keeps poles close to the axis, and on the extracted core those near 11 MHz already lie just right of it (the phase of the n1 loop turns by about 100 degrees between two points of a 100-a-decade sweep). A phase followed up from DC therefore reads -74 degrees for a loop that returns from every kick. The bench reads, at every unity crossing, the angle between the loop gain and -1 and keeps the least. A loop that starts as positive feedback or never crosses unity prints no margin, so its row fails. Judge stability in transient as well, with a kick into c3 and into n6.

Note that the generator must carry no ac source in these runs. An early version reused the ac bench's generator at ac 1, which added the filter's own response to every probe run and read the DC loop gain of n1 and n6 as 0.33.

Oscillation of the last section
-------------------------------

Cause: n6 has no ladder capacitor. Above the band the last gyrator turns into a tank with the capacitance on n6, and its port b shows a negative conductance of the order of 50 uS between 50 and 120 MHz, where the lag of its two transconductors passes 90 degrees and turns the zero device's conductance negative as well. The loop of vdta_l then crosses unity with the loop gain within 5 to 25 degrees of -1, and on the schematic view at tt and -40 C the filter oscillates from rail to rail at 44 to 51 MHz on n6, c3 and n5.

Which runs show it:

.. list-table::
   :header-rows: 1

   * - View, corner, change on n6 or the last gyrator
     - pm_n6_deg, code 4 unless noted
     - Crossing (MHz)
   * - extracted, tt, as committed
     - 19.7 / 18.4 / 17.3 (codes 0, 4, 7)
     - 44 / 55 / 69
   * - schematic, tt, as committed
     - 22.0 (code 0)
     - 85
   * - schematic, tt, -40 C, 200 fF cap_cmim on n6
     - 25.4, open loop resonant at 55 MHz
     - 82
   * - schematic, tt, -40 C, 0.5 pF cap_cmim across XMzero3
     - 15.6
     - 81
   * - schematic, tt, -40 C, XMzero3 twice as wide
     - 4.2
     - 101
   * - schematic, tt, -40 C, 20 kohm rppd and 0.4 pF cap_cmim from n6 to vss
     - 9.7
     - 120

The runs were ``signoff sim signoff/almgyr.toml stab --corner tt --samples 0`` (with ``--schematic --at temp=-40`` where noted) on a copy of the top level changed as listed. On the schematic view at tt and -40 C as committed, a ramped power-up left n6 swinging 2.2 Vpp and c3 3.1 Vpp, and a 1 mA, 1 ns pulse into c3 or n6 did not die away within 1 us.

None of the passive elements at n6 gives the margin, because the negative conductance comes from the last gyrator itself and rises with frequency faster than a damper that spares the band can follow. A fix must lower the lag of the gyrator's transconductors above 50 MHz, or give vdta_l enough bandwidth that its loop stays damped where port b is active. This is left open, and pm_term_deg stays below 60 degrees. The vc loop also stays under 60 degrees with XCvc at 0.25 pF (see the note on the oscillation of the cancellation loop).
