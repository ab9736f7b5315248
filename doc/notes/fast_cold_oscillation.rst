Oscillation at the fast and cold extreme
========================================

Failure
-------

At the fast corner's process and passives with -40 C, the extracted core powered up into a large oscillation of the whole ladder at about 15 MHz at codes 0 and 1, the codes that the trim uses there. c1, c2 and c3 swung from rail to rail (0.05 to 3.56 V) and n1, n3, n5 and n6 by 1.2 to 1.8 Vpp, and the ac bench failed on the swing of its power-up (``signoff sim signoff/almgyr.toml ac --corner ff_hot --at temp=-40 --samples 0``: code 0, 3512.7 mV on c1). At ff_hot itself, code 0 rested after its power-up, recovered from the 1 pC kick into c3 in 0.43 us, and then did not recover from the 1 pC kick into n6: after it the ladder stayed in the same oscillation, c3 at 3.5 Vpp. Outside CI, tt with -40 C over mismatch samples found two samples of ten in it.

Cause
-----

A limit cycle beside a stable resting state, not a growing small signal. Runs at the fast corner with -40 C, code 0, from the operating point that the power-up's last state led the solver to:

- 10 fC into c3 dies away at 16.4 per us, which is the damping of the highest-Q pole pair of a sixth-order Butterworth at 10 MHz (2 pi 10 MHz / 3.86). The resting state is damped as designed.
- 0.1, 0.3, 1 and 3 pC into c3, and 1 and 3 pC into c1, n1 and n3, all die away.
- 1 pC and 3 pC into n6 lock the ladder into the oscillation, as the power-up from zero does.

The large swing drives every vdta far outside its linear range, where the drawn core's lag (more than the 3.0 ns zeros cancel at the low codes of the fast corner, see the note on the lag of the drawn core) and the terminations' saturation leave the ladder with less loss than gain, so a large enough swing sustains itself. Zero devices 13% stronger made ff_hot oscillate at its power-up as well, and 12% weaker left -40 C oscillating at code 0, so the zero alone does not remove it.

Fix
---

Clamp each gyrator capacitor node, c1 to c3, to vmid, so that a swing beyond the filter's own range loses its energy. Ideal clamps in the same power-up and n6 kick (a current of g times the excess beyond a threshold either side of vmid, at the fast corner with -40 C, code 0):

.. list-table::
   :header-rows: 1

   * - Clamp
     - Power-up
     - After 1 pC into n6
   * - none
     - oscillates (c1 3.49 Vpp)
     - oscillates (c1 3.50 Vpp)
   * - c1 to c3, 0.3, 0.5, 0.8 or 1.0 V, 1 mS
     - rests
     - rests
   * - c1 to c3, 1.2 V, 1 mS
     - rests
     - oscillates, c3 2.50 Vpp
   * - c1 to c3, 0.8 V, 0.1 mS
     - rests
     - rests
   * - c1 to c3, 1.0 V, 0.1 mS
     - rests
     - oscillates, c3 2.78 Vpp
   * - c1 only, 0.8 V, 1 mS
     - rests
     - oscillates
   * - n1, n3, n5 and n6, 1.0 V, 1 mS
     - oscillates
     - oscillates

So the clamp must take about 10 uA by 0.9 V from vmid on all three capacitor nodes. In use these nodes move by at most 0.64 of the pin's signal (AC run at the same point), about 65 mV peak at the 200 mVpp of the THD row.

The clamp is a pair of diode-connected sg13_hv nmos per node, bulk at vss: one from the node down to vmid, one from vmid down to the node. Their threshold with the body effect lies near 0.9 to 1.0 V. A 2u/0.5u device conducts 0.8 uA at 0.9 V and 25 uA at 1.1 V above vmid at ff with -40 C, 0.2 and 10 uA at tt and 0.1 and 4.7 uA at ss with 105 C (operating points of the device alone). In the same power-up and kick, pairs of 4u/2u, 10u/5u, 20u/10u and 40u/20u all left the ladder at rest. A first cut used 10u over 5u, the lower device half as wide because its source at the node sees less body effect. With the 7 kohm and 400 fF damper at n6 (see the note on the termination loops) that was not enough: mismatch sample 10 at ff_hot with -40 C powered up at code 0 into an 18 MHz oscillation held at about 1.1 V from vmid on c3 (2.45 Vpp), while 10 fC from its resting state died away at 19.9 per us. 20u over 10u still powered up into it (2.16 Vpp). The top level uses 40u over 20u: at the same sample and at the nominal fast corner with -40 C it rests after the power-up and comes back to rest after 1 and 3 pC into n6 and 3 pC into c3, c2 and n1, one after the other (a run of the ac deck with that train of kicks). The 20 kohm and 200 fF damper with 10u over 5u passed the same train, and 10 kohm and 300 fF with 10u over 5u stayed in the oscillation after 3 pC into n6.

Result
------

With the clamps, ``signoff sim signoff/almgyr.toml ac --corner ff_hot --samples 0`` (before the damper at n6 and the retuned ladder): ff_hot code 0 recovers from both kicks in 0.44 us, and with -40 C the power-up rests at code 0, the cutoff is 10.06 MHz, the deviation 0.38 dB, the attenuation 30.49 dB and both kicks recover in 0.48 us. tt at -40 C recovers in 0.41 us. The figures of the committed cells are in the note on the crossings and the datasheet.
