almgyr datasheet
================

almgyr is a 10 MHz sixth-order Butterworth low-pass filter for the receive path of a single-pair Ethernet PHY, on IHP SG13G2 with sg13_hv devices. It simulates a doubly terminated LC ladder at a 10 kohm level, in which each series inductor is a gyrator of two VDTAs around a cap_cmim capacitor and both terminations are VDTA transconductors. Each gyrator capacitor returns to ground through an nmos in triode on the gyrator's bias line, whose zero cancels the excess phase of the transconductors at every corner and code. Every time constant is C/gm, so the 3-bit trim of the bias moves the whole response without changing its shape. The passband gain from the generator voltage to the follower output is 0.25 (a 200 mVpp input at the matched pin gives 100 mVpp at out).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - in
     - vdd
     - input, a 50 ohm source at mid-rail, terminated on chip by 50 ohm to vret
   * - out
     - vdd
     - source follower output into the 2 pF ADC sampling load, at about vdd/2 + 0.9 V
   * - en
     - vddd
     - high runs, low powers down; acts asynchronously when low
   * - clk
     - vddd
     - 25 MHz sequencer clock
   * - trim[2:0]
     - vddd
     - gm trim, code 4 nominal, a higher code raises gm and the cutoff
   * - ready
     - vddd
     - high once the output has settled after wake-up
   * - vdd, vddd, vss
     - supplies
     - 2.97 to 3.63 V, 1.08 to 1.32 V, ground

Operation
---------

When en is low the bias, the mid-rail dividers, the reference buffer and the follower are off, the seven hold switches tie every capacitor node of the ladder to vret, and ready is low. The vmid divider opens at both ends, so no current flows from the pin through vret and the ladder to vss, and vmid floats within about 0.6 V of the pin until en rises. After en rises the sequencer synchronises it in two flops, enables the bias, and keeps the hold switches closed for 16 clock cycles while the bias, vmid and vret settle. It then opens them and raises ready 10 cycles later. At 25 MHz the hold switches open 0.70 us after en and ready rises at 1.10 us (wake bench at the three corners).

en is the sequencer's only reset. You must hold en low for at least two clock cycles once vddd is valid, so that the synchroniser, the hold counter and ready start from known states.

Stop clk while en is low, once those two cycles have passed. The power-down current row holds only with the clock stopped, and a running clock fails it.

Supply order
------------

Bring vddd up before vdd or together with it, and keep en low until vddd is valid. The level shifters that carry bias_en, hold and trim into the vdd domain hold no defined state while vdd is up and vddd is not, so with vdd first the bias can start and the hold switches can open before the sequencer runs. With vddd valid and en low the shifters hold the filter powered down (lshift bench, at most 0.71 nA of static current a shifter).

Trim procedure
--------------

The cutoff before trim spreads with the rppd and cap_cmim tolerances and the devices. The code holds the window only near the temperature and supply at which it was chosen. At a fixed code the cutoff moves by 12 to 14% from -40 to 105 C (trim table), so choose the code again whenever the die temperature moves. A code kept from one test temperature fails the window at the ends of the range. Choose the code as follows:

1. Power the part, hold en low for two clock cycles, set trim to 4 and raise en.
2. Wait for ready, apply a small sine (for example 20 mVpp at the pin) and measure the gain at 100 kHz and around 10 MHz.
3. Step the code up when the -3 dB frequency lies below 9.8 MHz and down when it lies above, and keep the code whose -3 dB frequency lies closest to 9.8 MHz. The aim lies below the centre of the window because a cutoff above 10 MHz costs about 0.5 dB of attenuation at 20 MHz a percent.
4. Reject the part when the -3 dB frequency at the kept code lies outside 9.2 to 10.8 MHz.

The code on trim[2:0] is registered on every clock edge and sets the bias resistor when the bias starts.

The trim resistor holds each code step near a constant ratio, with R from 1.54 times R4 at code 0 to 0.715 times R4 at code 7 (see the note on the trim law). One step moves the cutoff by 7.5 to 11.5% in the sweeps of the trim table, and the codes span about 0.66 in ln.

Results
-------

The gyrator core is drawn compact (55.1 x 205.5 um, 11326 um2, see the note on the gyrator core layout). Every filter figure comes from the extracted netlist of the core, used for all three gyrators, with every other block from its schematic with estimated wire loads, from the bench of signoff/almgyr.toml named beside it, in ``signoff sim signoff/almgyr.toml BENCH --corner C`` on the cells and layout as committed, after the trim search at the corner shown and without mismatch. The core's own row comes from ``signoff run signoff/gyrator.toml``. The note on the schematic against the extracted core gives every figure both ways.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - -3 dB frequency after trim (MHz)
     - 9.2 to 10.8
     - 9.94 (code 4)
     - 9.95 (code 6)
     - 10.04 (code 2)
     - ac
   * - deviation to 7 MHz (dB)
     - at most 1
     - 0.22
     - 0.58
     - 0.44
     - ac
   * - attenuation at 20 MHz (dB)
     - at least 30
     - 37.4
     - 35.4
     - 38.5
     - ac
   * - resting offset of n6 from vmid (mV)
     - at most 30, project row
     - 4.9
     - 4.2
     - 5.7
     - ac
   * - recovery after 1 pC into c3 and into n6 (us)
     - at most 1, project row
     - 0.39
     - 0.44
     - 0.38
     - ac
   * - two-tone rejection, 20 MHz against 1 MHz (dB)
     - at least 30
     - 38.1
     - 35.8
     - 39.5
     - tran
   * - THD, 1 MHz, 200 mVpp at the pin (dBc)
     - at most -34
     - -56.3
     - -54.6
     - -54.0
     - thd
   * - active power, 1 MHz, 200 mVpp at the pin (mW)
     - at most 7 at tt
     - 6.24
     - 5.59
     - 7.02, not judged
     - thd
   * - output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms)
     - at most 300 at tt, stretch
     - 275.3
     - not run
     - not run
     - noise
   * - wake-up time (us)
     - at most 1.5
     - 0.78
     - 0.77
     - 0.78
     - wake
   * - power-down current, sequencer cells and the current drawn through in included (uA)
     - at most 1
     - 0.020
     - 0.010
     - 0.868
     - pd
   * - reference buffer phase margin (deg)
     - at least 60
     - 86.2
     - 90.3
     - 79.6
     - stab
   * - bias replica servo phase margin, worst trim code (deg)
     - at least 60
     - 72.5
     - 76.4
     - 68.9
     - stab
   * - termination loops, worst of n1, n6 and vc and codes 0, 4, 7 (deg)
     - at least 60
     - 64.5
     - 68.1
     - 60.2
     - stab
   * - bias start-up to 5% (us)
     - at most 1
     - 0.21
     - 0.28
     - 0.21
     - startup
   * - model against transistors, -3 dB frequency (%)
     - at most 3
     - 1.35
     - 2.52
     - 0.16
     - model
   * - inductor phase error of the core at 10 MHz (deg)
     - at most 4, project row
     - 1.41
     - 0.23
     - 3.38
     - gyrator (signoff/gyrator.toml)

The passband gain from the generator voltage is 0.25 (-12.1 dB at tt, extracted core), so the full-scale output is 100 mVpp for 200 mVpp at the matched pin. The wake-up time is the later of the hold release and the output's last exit from a band of 1% of that full scale around its final level, with the input at mid-rail. The wake bench derives the band from the gain that the ac run measures at the corner's trimmed code (0.95 to 1.03 mV). A hold that never opens reads as the end of the record.

Active power rises with the input level, because the termination current flows through refbuf. The thd bench reads 6.24 mW at tt with 200 mVpp at the pin and the trim on code 4.

This figure leaves out the sequencer's clock power on vddd, about 42 uW at the fast corner with the flow's default activity (logic_power_uw of the flow).

Over ten fixed-seed mismatch samples at each corner and at ff_hot with -40 C (``signoff run signoff/almgyr.toml`` in CI on commit 0b6b99f), every sample comes to rest and the trimmed cutoff lies within 9.34 to 10.25 MHz, the deviation at most 0.71 dB (ff_hot, sample 5) and the attenuation at 20 MHz at least 33.88 dB (ss_cold, sample 1). THD over eight samples at tt is -52.71 dBc or lower. At the temperature extremes without mismatch the trim lands on code 0 at ff_hot with -40 C (9.63 MHz, 0.19 dB, 37.56 dB) and on code 7 at ss_cold with 105 C (9.77 MHz, 0.37 dB, 38.88 dB). Over the ten samples of the endcode benches, the mean plus three sigma of code 0 at ff_hot with -40 C reads 10.72 MHz and the mean less three sigma of code 7 at ss_cold with 105 C 9.30 MHz, so the trim reaches the window at both ends with three sigma of mismatch. Clamps of the gyrator capacitor nodes to vmid keep the ladder out of a large-signal oscillation that a large disturbance could otherwise start at the fast corner's low codes (see the note on the oscillation at the fast and cold extreme). A 7 kohm and 400 fF damper holds the loop of vdta_l at n6 (see the note on the termination loops), and the ladder's capacitors are retuned for the compact core and for its deviation over mismatch (see the note on the ladder's values).

Before trim the cutoff at code 4 spreads by 2.43% (sigma over mean, the same ten samples at tt), against the project's aim of 2%. This figure is out of reach after three recorded attempts on the channel-routed core, and the compact core's sizing against mismatch brought it from 3.5% to here (see the note on the mismatch sizing of the vdta). The trimmed rows hold over every sample.

The output noise reads 275.3 uVrms at tt on the extracted core, under the 300 uVrms of the specification's stretch row, which gates nothing. Flicker and thermal noise of the vdta nmos mirrors and the bias make most of it, and the longer mirrors of the compact core lowered it from 315.9 uVrms.

At the six crossings of the supply, temperature and process ranges (``make crossings``, extracted core, see the note on the crossings, on the cells before the last ladder change) the trimmed cutoff lies within 9.44 to 10.19 MHz, the deviation under 0.69 dB, the attenuation at 20 MHz above 37.6 dB, n6 rests within 5.5 mV of vmid, and the ladder returns from both kicks within 0.47 us. CI's run of signoff/crossings.toml holds the kick recovery, the resting offset of n6 and the wake-up there on the committed cells. No row holds the attenuation at the crossings.

Trim table
----------

The cutoff in MHz at each code, from the sweep bench (``signoff sim signoff/almgyr.toml sweep --corner C --samples 0``, with ``--at temp=-40`` and ``--at temp=105`` for the extremes, as ``make sweep`` runs it) on the extracted core without mismatch, at the three corners and at both temperature extremes. Code 0 at ff_hot with -40 C lies 10.8% below 10.8 MHz and code 7 at ss_cold with 105 C 6.2% above 9.2 MHz, which leaves room for three sigma of mismatch at each end (the endcode rows). Steps run from 7.5 to 11.5%, the largest from code 3 to 4 at ss_cold.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
     - ff_hot, -40 C
     - ss_cold, 105 C
   * - 0
     - 6.83
     - 5.62
     - 8.45
     - 9.63
     - 5.01
   * - 1
     - 7.37
     - 6.06
     - 9.09
     - 10.38
     - 5.40
   * - 2
     - 8.13
     - 6.73
     - 10.04
     - 11.44
     - 5.99
   * - 3
     - 8.95
     - 7.39
     - 10.98
     - 12.56
     - 6.57
   * - 4
     - 9.94
     - 8.24
     - 12.20
     - 13.93
     - 7.32
   * - 5
     - 10.74
     - 8.94
     - 13.17
     - 15.06
     - 7.92
   * - 6
     - 11.96
     - 9.95
     - 14.63
     - 16.72
     - 8.80
   * - 7
     - 13.28
     - 11.06
     - 16.27
     - 18.57
     - 9.77
