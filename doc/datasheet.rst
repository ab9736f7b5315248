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

When en is low the bias, the mid-rail dividers, the reference buffer and the follower are off, the seven hold switches tie every capacitor node of the ladder to vret, and ready is low. After en rises the sequencer synchronises it in two flops, enables the bias, and keeps the hold switches closed for 16 clock cycles while the bias, vmid and vret settle. It then opens them and raises ready 10 cycles later. At 25 MHz the hold switches open 0.68 to 0.70 us after en and ready rises at 1.08 to 1.10 us.

en is the sequencer's only reset. You must hold en low for at least two clock cycles once vddd is valid, so that the synchroniser, the hold counter and ready start from known states.

Trim procedure
--------------

The cutoff before trim spreads with the rppd and cap_cmim tolerances and the devices, so each part is trimmed once at test:

1. Power the part, hold en low for two clock cycles, set trim to 4 and raise en.
2. Wait for ready, apply a small sine (for example 20 mVpp at the pin) and measure the gain at 100 kHz and around 10 MHz.
3. Step the code up when the -3 dB frequency lies below 10 MHz and down when it lies above, and keep the code whose -3 dB frequency lies closest to 10 MHz. One step moves the cutoff by 5 to 9%.
4. Store the code and drive it on trim[2:0] before every wake-up. The code is registered on every clock edge and sets the bias resistor when the bias starts.

The trim resistor follows R(code) = R4(1 + 0.075(4 - code)), so codes 0 to 7 give 0.77 to 1.29 times the bias gm of code 4.

Results
-------

Every figure comes from the schematic with estimated wire loads, from the bench of signoff/almgyr.toml named beside it, run with ``signoff sim`` at the corner shown and without mismatch, after the trim search at that corner. A figure in bold misses the specification's limit and stands in signoff/pending.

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
     - 10.16 (code 4)
     - **8.85** (code 7)
     - **11.13** (code 0)
     - ac
   * - deviation to 7 MHz (dB)
     - at most 1
     - 0.56
     - 0.35
     - 0.81
     - ac
   * - attenuation at 20 MHz (dB)
     - at least 30
     - 35.1
     - 41.7
     - 31.0
     - ac
   * - two-tone rejection, 20 MHz against 1 MHz (dB)
     - at least 30
     - 35.3
     - 41.7
     - 31.3
     - tran
   * - THD at 1 MHz, 200 mVpp at the pin (dBc)
     - at most -34
     - -50.0
     - -48.4
     - -50.3
     - thd
   * - active power (mW)
     - at most 7 at tt
     - 6.46
     - 5.22
     - 7.76, not judged
     - thd
   * - output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms)
     - at most 300 at tt, stretch
     - 289
     - 260, not judged
     - 326, not judged
     - noise
   * - wake-up time (us)
     - at most 1.5
     - 0.86
     - 0.89
     - 0.84
     - wake
   * - reference buffer phase margin (deg)
     - at least 60
     - 73.6
     - 79.7
     - 67.2
     - stab
   * - bias start-up to 5% (us)
     - at most 1
     - 0.070
     - 0.079
     - 0.064
     - startup

The wake-up time is the later of the hold release and the output's last exit from a band of 1 mV (1% of the 100 mVpp full-scale output) around its final level, with the input at mid-rail.
