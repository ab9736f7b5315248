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

When en is low the bias, the mid-rail dividers, the reference buffer and the follower are off, the seven hold switches tie every capacitor node of the ladder to vret, and ready is low. After en rises the sequencer synchronises it in two flops, enables the bias, and keeps the hold switches closed for 16 clock cycles while the bias, vmid and vret settle. It then opens them and raises ready 10 cycles later. At 25 MHz the hold switches open 0.68 to 0.70 us after en and ready rises at 1.08 to 1.10 us (wake bench at the three corners).

en is the sequencer's only reset. You must hold en low for at least two clock cycles once vddd is valid, so that the synchroniser, the hold counter and ready start from known states.

Trim procedure
--------------

The cutoff before trim spreads with the rppd and cap_cmim tolerances and the devices, so each part is trimmed once at test:

1. Power the part, hold en low for two clock cycles, set trim to 4 and raise en.
2. Wait for ready, apply a small sine (for example 20 mVpp at the pin) and measure the gain at 100 kHz and around 10 MHz.
3. Step the code up when the -3 dB frequency lies below 10 MHz and down when it lies above, and keep the code whose -3 dB frequency lies closest to 10 MHz. One step moves the cutoff by 5 to 8%.
4. Store the code and drive it on trim[2:0] before every wake-up. The code is registered on every clock edge and sets the bias resistor when the bias starts.

The trim resistor follows R(code) = R4(1 + 0.075(4 - code)), so codes 0 to 7 give 0.77 to 1.29 times the conductance of code 4, and the vdta gm follows at 0.80 to 1.24 times.

Results
-------

Every figure comes from the schematic with estimated wire loads, drawable isolation and n-well loads, from the bench of signoff/almgyr.toml named beside it, in the sign-off run that .ci/run makes on a clean clone, after the trim search at the corner shown and without mismatch. No figure is from an extracted layout yet, because the gyrator core is not drawn.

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
     - 10.08 (code 4)
     - 9.92 (code 7)
     - 10.14 (code 0)
     - ac
   * - deviation to 7 MHz (dB)
     - at most 1
     - 0.08
     - 0.29
     - 0.27
     - ac
   * - attenuation at 20 MHz (dB)
     - at least 30
     - 33.4
     - 33.6
     - 33.8
     - ac
   * - two-tone rejection, 20 MHz against 1 MHz (dB)
     - at least 30
     - 33.6
     - 33.6
     - 34.1
     - tran
   * - THD at 1 MHz, 200 mVpp at the pin (dBc)
     - at most -34
     - -50.2
     - -49.5
     - -50.1
     - thd
   * - active power, 1 MHz, 200 mVpp at the pin (mW)
     - at most 7 at tt
     - 6.64
     - 6.16
     - 7.26, not judged
     - thd
   * - output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms)
     - at most 300 at tt, stretch
     - 271
     - not run
     - not run
     - noise
   * - wake-up time (us)
     - at most 1.5
     - 0.83
     - 0.85
     - 0.84
     - wake
   * - power-down current, sequencer cells included (uA)
     - at most 1
     - 0.018
     - 0.009
     - 0.868
     - pd
   * - reference buffer phase margin (deg)
     - at least 60
     - 73.7
     - 79.7
     - 67.3
     - stab
   * - bias replica servo phase margin, worst trim code (deg)
     - at least 60
     - 70.0
     - 72.2
     - 68.9
     - stab
   * - bias start-up to 5% (us)
     - at most 1
     - 0.46
     - 0.54
     - 0.24
     - startup
   * - model against transistors, -3 dB frequency (%)
     - at most 3
     - 0.64
     - 0.35
     - 1.76
     - model

The wake-up time is the later of the hold release and the output's last exit from a band of 1 mV (1% of the 100 mVpp full-scale output) around its final level, with the input at mid-rail. A hold that never opens reads as the end of the record.

Over ten fixed-seed mismatch samples at each corner, in the same run, the trimmed cutoff lies within 9.29 to 10.70 MHz, the deviation stays under 0.56 dB and the attenuation above 31.1 dB. Over eight samples at tt the THD stays under -48.4 dBc.

Before trim the cutoff at code 4 spreads by 3.66% (sigma over mean, the same ten samples at tt) and by 3.56% over 30 samples (``make mismatch``), against the 2% at which three sigma would stay inside the trim range at the end codes of the slow and fast corners. This figure is out of reach after three recorded attempts; the trimmed rows hold over every sample run, but the ends of the trim range leave less than three sigma at ss_cold and ff_hot.

The passband gain at 100 kHz spreads with the match of the two terminations and of each gyrator's transconductors: 0.68 dB (one sigma over 30 samples at tt, ``make mismatch``), from -15.7 to -12.7 dB about -13.9 dB without mismatch. The cutoff and deviation figures are taken from the response normalised at 100 kHz and do not see it.

Trim table
----------

The cutoff in MHz at each code, from ``make sweep`` (schematic, no mismatch). At tt the trim search settles on code 4, at ss_cold on code 7 and at ff_hot on code 0, so the slow and fast corners use the ends of the range.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 8.16
     - 6.53
     - 10.14
   * - 1
     - 8.56
     - 6.85
     - 10.64
   * - 2
     - 9.01
     - 7.21
     - 11.18
   * - 3
     - 9.51
     - 7.62
     - 11.78
   * - 4
     - 10.08
     - 8.07
     - 12.48
   * - 5
     - 10.73
     - 8.59
     - 13.29
   * - 6
     - 11.48
     - 9.20
     - 14.23
   * - 7
     - 12.38
     - 9.92
     - 15.30
