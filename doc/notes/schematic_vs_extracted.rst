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

Compact core
------------

``make layout`` prints the wiring of each inner node of stage a1 of the compact core (every capacitor of build/layout/gyrator.spice on the net, couplings counted in full) and of the ports. The channel-routed core's figures are those of the same sum on its extraction.

.. list-table::
   :header-rows: 1

   * - Node
     - Compact core (fF)
     - Channel-routed core (fF)
     - Reason where over 12 fF (40 fF a port)
   * - ta
     - 17.2
     - 36.5
     - drains of both halves of an, one on each side of bn, and the strip's gate
   * - tb
     - 8.5
     - 20.3
     -
   * - ba
     - 13.7
     - 20.3
     - drains of both halves of ap
   * - bb
     - 16.4
     - 39.0
     - the strip's gate and the cascode's drain in the N row, bp's drain in Wb
   * - pu
     - 25.6
     - 37.2
     - gates of both halves of an, in both channels beside the Wt row, and its sink in the P row
   * - pd
     - 14.2
     - 37.8
     - its clamp in the P row, its sink and bp's gate in Wb
   * - nu
     - 16.3
     - 40.6
     - as pd
   * - nd
     - 17.8
     - 35.3
     - gates of both halves of ap
   * - sa
     - 17.4
     - 19.1
     - sources and rings of both halves of branch a
   * - sb
     - 12.4
     - 17.1
     - guard rings of bn and bp
   * - tac, bbc, op, on
     - 4.5, 6.5, 7.6, 9.3
     -
     -
   * - a, b
     - 30.8, 40.4
     - 90.7, 161
     - b is over by 0.4 fF
   * - c
     - 91.8
     - 274
     - four stages reach it, over the spine's full height; it is the gyrator capacitor's node, and the capacitor is drawn that much smaller
   * - vr
     - 58.3
     - 207
     - four stages reach it; it is the reference buffer's low-impedance output

The lag of each transconductor of the core at 10 MHz (model bench, ``signoff sim signoff/almgyr.toml model --corner C --samples 0``, core_gm1_phase_deg and core_gm2_phase_deg, taken from the core itself), beside the schematic vdta's own lag without wiring from the same runs (gm1 from p and from n):

.. list-table::
   :header-rows: 1

   * - Corner
     - gm1, core (deg)
     - gm2, core (deg)
     - schematic vdta, p and n (deg)
     - channel-routed core, gm1 and gm2 (deg)
   * - tt
     - 7.19
     - 6.40
     - 3.37, 4.85
     - 8.7, 7.6
   * - ss_cold
     - 6.02
     - 5.33
     - 2.76, 4.03
     -
   * - ff_hot
     - 8.52
     - 7.66
     - 4.10, 5.75
     - 9.9, 8.8

The compact core lags 1.1 to 1.5 degrees less than the channel-routed one, though its mirrors are now longer against mismatch (see the note on the mismatch sizing of the vdta), which costs about 0.3 to 0.4 degree of the gain. The model's cutoff agrees with the transistors within 1.15, 2.28 and 0.33% at tt, ss_cold and ff_hot in the same runs.
