almgyr datasheet
================

almgyr is a 10 MHz sixth-order Butterworth low-pass filter for the receive path of a single-pair Ethernet PHY, on IHP SG13G2 with sg13_hv devices. It simulates a doubly terminated LC ladder at a 10 kohm level, in which each series inductor is a gyrator of two VDTAs around a grounded cap_cmim capacitor and both terminations are VDTA transconductors. Every time constant is C/gm, so the 3-bit trim of the bias moves the whole response without changing its shape. The passband gain from the generator voltage to the follower output is 0.25 (a 200 mVpp input at the matched pin gives 100 mVpp at out).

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
3. Step the code up when the -3 dB frequency lies below 10 MHz and down when it lies above, and keep the code whose -3 dB frequency lies closest to 10 MHz. One step moves the cutoff by 5 to 9%.
4. Store the code and drive it on trim[2:0] before every wake-up. The code is registered on every clock edge and sets the bias resistor when the bias starts.

The trim resistor follows R(code) = R4(1 + 0.075(4 - code)), so codes 0 to 7 give 0.77 to 1.29 times the conductance of code 4, and the vdta gm follows at 0.80 to 1.24 times.

Results
-------

Every figure comes from the schematic with estimated wire loads, from the bench of signoff/almgyr.toml named beside it, in the sign-off run that .ci/run makes on a clean clone, after the trim search at the corner shown and without mismatch. No figure is from an extracted layout yet, because the gyrator core is not drawn.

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
     - 10.19 (code 4)
     - 10.23 (code 7)
     - 10.12 (code 0)
     - ac
   * - deviation to 7 MHz (dB)
     - at most 1
     - 0.57
     - 0.29
     - 0.98
     - ac
   * - attenuation at 20 MHz (dB)
     - at least 30
     - 35.0
     - 34.4
     - 35.9
     - ac
   * - two-tone rejection, 20 MHz against 1 MHz (dB)
     - at least 30
     - 35.2
     - 34.4
     - 36.2
     - tran
   * - THD at 1 MHz, 200 mVpp at the pin (dBc)
     - at most -34
     - -50.0
     - -49.3
     - -49.7
     - thd
   * - active power (mW)
     - at most 7 at tt
     - 6.57
     - 6.18
     - 7.15, not judged
     - thd
   * - output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms)
     - at most 300 at tt, stretch
     - 296
     - not run
     - not run
     - noise
   * - wake-up time (us)
     - at most 1.5
     - 0.88
     - 0.86
     - 0.85
     - wake
   * - power-down current, sequencer cells included (uA)
     - at most 1
     - 0.018
     - 0.009
     - 0.867
     - pd
   * - reference buffer phase margin (deg)
     - at least 60
     - 73.6
     - 79.7
     - 67.2
     - stab
   * - bias start-up to 5% (us)
     - at most 1
     - 0.065
     - 0.042
     - 0.064
     - startup

The wake-up time is the later of the hold release and the output's last exit from a band of 1 mV (1% of the 100 mVpp full-scale output) around its final level, with the input at mid-rail. A hold that never opens reads as the end of the record.

Over ten fixed-seed mismatch samples at tt the trimmed cutoff lies within 9.73 to 10.17 MHz, the deviation stays under 0.69 dB and the attenuation above 32.8 dB. Over eight samples the THD stays under -45.9 dBc.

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
     - 8.17
     - 6.57
     - 10.12
   * - 1
     - 8.59
     - 6.91
     - 10.64
   * - 2
     - 9.06
     - 7.29
     - 11.21
   * - 3
     - 9.59
     - 7.72
     - 11.85
   * - 4
     - 10.19
     - 8.21
     - 12.60
   * - 5
     - 10.88
     - 8.78
     - 13.45
   * - 6
     - 11.69
     - 9.46
     - 14.43
   * - 7
     - 12.67
     - 10.23
     - 15.60
