Schematic against extracted core
================================

The schematic column is the whole ``signoff run signoff/almgyr.toml`` on the cells of the clean-up (no core drawn: gyrator schematic with estimated wire loads, the zero devices at 1.07 ns, the ladder capacitors less the schematic's own loads). The extracted column is the whole run on the cells and layout as committed: the extracted core three times, the zero devices at 3.0 ns and the ladder capacitors less the core's port wiring as well. Each entry gives tt / ss_cold / ff_hot after the trim search, and the mismatch rows cover ten fixed-seed samples at each corner (eight at tt for THD). The blocks outside the gyrator are the same schematics in both, and the pd, stab and startup benches read the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted core
   * - -3 dB frequency after trim (MHz)
     - 9.96 / 10.35 / 10.18
     - 9.68 / 9.67 / 10.21
   * - trim code
     - 4 / 7 / 1
     - 3 / 6 / 0
   * - deviation to 7 MHz (dB)
     - 0.07 / 0.22 / 0.23
     - 0.33 / 0.27 / 0.81
   * - attenuation at 20 MHz (dB)
     - 35.3 / 32.9 / 34.7
     - 32.2 / 31.4 / 31.1
   * - passband gain at 100 kHz (dB)
     - -12.14 / -11.80 / -12.51
     - -12.14 / -11.80 / -12.51
   * - resting offset of n6 (mV)
     - 5.2 / 3.4 / 6.6
     - 5.0 / 3.2 / 6.5
   * - two-tone rejection (dB)
     - 35.4 / 32.8 / 35.0
     - 32.5 / 31.4 / 31.6
   * - THD, 1 MHz, 200 mVpp (dBc)
     - -54.8 / -51.6 / -55.4
     - -54.9 / -51.5 / -55.6
   * - active power (mW)
     - 5.70 / 5.39 / 6.46
     - 5.37 / 4.96 / 6.17
   * - output noise at tt (uVrms)
     - 317
     - 327.5
   * - wake-up time (us)
     - 0.78 / 0.76 / 0.83
     - 0.83 / 0.83 / 0.83
   * - power-down current (uA)
     - 0.018 / 0.009 / 0.866
     - 0.018 / 0.009 / 0.866
   * - reference buffer phase margin (deg)
     - 86.2 / 90.3 / 79.6
     - 86.2 / 90.3 / 79.6
   * - bias servo phase margin (deg)
     - 68.1 / 70.0 / 66.9
     - 68.1 / 70.0 / 66.9
   * - bias start-up (us)
     - 0.54 / 0.48 / 0.37
     - 0.54 / 0.48 / 0.37
   * - model against transistors (%)
     - 0.59 / 1.22 / 0.15
     - 0.70 / 0.09 / 1.48
   * - cutoff over mismatch (MHz)
     - 9.24 to 10.28
     - 9.24 to 10.79
   * - worst deviation over mismatch (dB)
     - 0.84
     - 1.43, unmet
   * - least attenuation over mismatch (dB)
     - 32.9
     - 27.96, unmet
   * - worst THD over mismatch, tt (dBc)
     - -50.5
     - -49.9
   * - untrimmed cutoff sigma at tt (%)
     - 5.03
     - 6.14

The core's wiring on each port, from build/layout/gyrator.spice (every capacitor that touches the port, couplings counted in full) and signoff's wiring_fF figure for the whole core (signoff run signoff/gyrator.toml):

.. list-table::
   :header-rows: 1

   * - Port
     - Wiring (fF)
   * - a
     - 91
   * - b
     - 161
   * - c
     - 274
   * - vr
     - 207
   * - ib
     - 352
   * - bn
     - 331
   * - en
     - 293
   * - en_n
     - 232
   * - vdd
     - 787
   * - vss
     - 781
   * - whole core (wiring_fF)
     - 2843

The ladder capacitors take off the wiring on a, b and c (see cells/almgyr.spice). The larger change is inside the core: 35 to 45 fF on each mirror and follower node, which is the subject of the note on the lag of the drawn core.
