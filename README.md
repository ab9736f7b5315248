# almgyr

almgyr is a 10 MHz sixth-order Butterworth receive filter for a single-pair Ethernet PHY, built as a hard macro on IHP SG13G2 with sg13_hv MOS for a 2.97 to 3.63 V supply and -40 to 105 C. It is a doubly terminated LC ladder of minimum-inductance form at a 10 kohm level whose three series inductors are gyrators of two voltage differencing transconductance amplifiers (VDTAs) around a cap_cmim capacitor. Both terminations are VDTA transconductors, so every time constant is C/gm and one gm trim moves the whole response. A constant-gm beta-multiplier bias with a 3-bit trim sets gm, a mid-rail reference buffer holds vret, an rppd 50 ohm resistor terminates the input, and a PMOS source follower drives the 2 pF ADC sampling load. A SystemVerilog sequencer powers the macro down and wakes it within the 1.5 us that the PHY allows after low-power idle.

```
 in --+-- term50 ---- vret <-- refbuf (own divider)    vmid <-- rppd divider + cap_cmim
      |                |
      |          vdta_m1/vdta_m2 (vc = (vret + vmid)/2)
      |                |
      |             vdta_c (vmid - vc into n1, cancels vret)
      |                v
      +-> vdta_s -n1-+- gyrator 1 -n3-+- gyrator 2 -n5-+- gyrator 3 -n6-+-> outbuf --> out (2 pF)
         (Rs=1/gm)   C1   (2.25 pF)   C3   (3.07 pF)   C5   (0.82 pF)   vdta_l (RL=1/gm)
 bias (beta multiplier, start-up, trim) --> every vdta through biasmir, refbuf, outbuf
 almgyr_ctrl (vddd) --> lshift --> bias_en, hold, trim   (hold: precharge switches to vret)
```

## Results

The gyrator core is drawn (layout/gyrator.tcl, 190.1 x 128.3 um, 24376 um2). Every filter figure below comes from the extracted netlist of the core, three times, with every other block from its schematic with estimated wire loads, from the named bench of `signoff/almgyr.toml` (`signoff sim` at each corner) on the cells and layout as committed, after the trim search at each corner. The core's own figures come from `signoff run signoff/gyrator.toml`: zero DRC errors, the extracted netlist accepted by its pex check (2843 fF of wiring), and the core's row. signoff's LVS cannot read the isolboxes of the schematic, so that item stands in `signoff/pending` with a 'tool:' reason, and `make layout-check` runs the own check in its place: netgen LVS matches uniquely (113 devices), every drawn well equals its isolbox, and scripts/kit_rules.py finds no LU.b, wide-metal spacing or well spacing violation. The limits are the specification's, except the project rows. The thd bench leaves out the sequencer's clock power, about 42 uW at the fast corner with default activity (flow, logic_power_uw).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| -3 dB frequency after trim (MHz) | 9.2 to 10.8 | 9.46 (code 3) | 9.57 (code 6) | 9.49 (code 0) | ac |
| deviation to 7 MHz (dB) | at most 1 | 0.32 | 0.54 | 0.65 | ac |
| attenuation at 20 MHz (dB) | at least 30 | 37.2 | 35.1 | 39.5 | ac |
| resting offset of n6 from vmid (mV) | at most 30, project row | 5.0 | 3.2 | 6.2 | ac |
| recovery after 1 pC into c3 and into n6 (us) | at most 1, project row | 0.40 | 0.43 | 0.35 | ac |
| two-tone rejection, 20 MHz against 1 MHz (dB) | at least 30 | 38.1 | 35.5 | 40.7 | tran |
| THD, 1 MHz, 200 mVpp at the pin (dBc) | at most -34 | -54.2 | -51.7 | -52.8 | thd |
| active power, 1 MHz, 200 mVpp at the pin (mW) | at most 7 at tt | 6.04 | 5.75 | 6.56, not judged | thd |
| output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms) | at most 300 at tt, stretch | 315.9, unmet | not run | not run | noise |
| wake-up time (us) | at most 1.5 | 0.78 | 0.77 | 0.79 | wake |
| power-down current, sequencer cells included (uA) | at most 1 | 0.020 | 0.010 | 0.875 | pd |
| reference buffer phase margin (deg) | at least 60 | 86.2 | 90.3 | 79.6 | stab |
| bias replica servo phase margin, worst trim code (deg) | at least 60 | 67.8 | 71.6 | 64.7 | stab |
| termination loops, worst of n1, n6 and vc and codes 0, 4, 7 (deg) | at least 60 | 65.9 | 68.9 | 62.8 | stab |
| bias start-up to 5% (us) | at most 1 | 0.31 | 0.27 | 0.25 | startup |
| model against transistors, -3 dB frequency (%) | at most 3 | 0.38 | 1.62 | 0.84 | model |
| inductor phase error of the core at 10 MHz (deg) | at most 4, project row | 2.47 | 0.26 | 5.09, unmet | gyrator (signoff/gyrator.toml) |

At the three nominal corners and at both temperature extremes every binding row holds on the extracted core, and the trim lands between 9.46 and 9.57 MHz, because the search keeps the code closest to 9.8 MHz (see doc/notes/trim_target.rst). The trim law is graded toward a constant ratio a step (7.4 to 10.0% in the sweep at tt, doc/notes/trim_law.rst), and code 0 at ff_hot with -40 C reads 9.80 MHz and code 7 at ss_cold with 105 C 10.19 MHz, both about 10% inside the window; at those extremes the deviation is 0.40 and 0.37 dB and the attenuation at 20 MHz 36.45 and 32.85 dB. Clamps of the gyrator capacitor nodes to vmid keep the ladder out of a large-signal oscillation that a big disturbance could start at the fast corner's low codes (doc/notes/fast_cold_oscillation.rst); a 7 kohm and 400 fF damper holds the loop of vdta_l at n6 at 83 degrees or more (doc/notes/termination_loops.rst); and the ladder's capacitors are retuned for that load at n6 (doc/notes/ladder_values.rst). Over ten fixed-seed mismatch samples at each corner, and at ff_hot and tt with -40 C, the trimmed cutoff stays within 9.38 to 10.79 MHz (10.79 at ff_hot with -40 C, sample 3, on code 0), the deviation under 0.98 dB (ff_hot, sample 3) and the attenuation at 20 MHz above 31.16 dB (ss_cold, sample 8); every sample comes to rest. At the six crossings (`signoff/crossings.toml`, ac bench) every kick recovers within 0.45 us, n6 rests within 6.5 mV of vmid and the attenuation reads 32.5 dB or more. The untrimmed cutoff (code 4) spreads by 3.13% (sigma over mean, ten samples at tt) against the project's 2%, out of reach after three recorded attempts. The output noise, a stretch row that gates nothing, reads 315.9 uVrms against 300. The model's block runs take the lags and port wiring of the extracted core, and each vdta's other parameters from its schematic; that item stands in `signoff/pending`. The sequencer's testbench counts no failure, and its routed layout has no violation and no negative slack at the slow and fast corners with a 5% derate. No release is cut: `signoff run signoff/gyrator.toml --release` ends SIGNOFF FAIL on the 'tool:' LVS row and the core's inductor phase.

Each figure above comes from `signoff sim signoff/almgyr.toml BENCH --corner C` on the cells and layout as committed (ac with its ten mismatch samples), which runs exactly what the whole `signoff run` of CI runs at that corner.

## Using the project

The project needs the tools of the chip machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys, Magic and netgen with the kit's setup, KLayout's Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the main benches at the typical corner and prints the results table |
| `make test` | builds the sequencer's simulation and flow from source, runs the measurement tests and the logic testbench, draws and checks the gyrator core, then `signoff run` whole on every configuration in signoff/ (almgyr.toml, gyrator.toml and crossings.toml) |
| `make layout` | draws the gyrator core in Magic (build/gds/gyrator.gds, build/mag) and writes its extracted netlist, build/layout/gyrator.spice, which every filter bench simulates |
| `make layout-check` | the project's own checks of the core: netgen LVS against the schematic without its isolboxes, each drawn well against its isolbox, and the LU.b, wide-metal spacing and different-net well spacing rules (scripts/kit_rules.py) |
| `make layout-png` | redraws doc/gyrator_layout.png from the GDS |
| `make vdta-bench` | the vdta block bench at tt, ss_cold and ff_hot |
| `make sweep` | the cutoff at all eight trim codes at every corner and at both temperature extremes of the passives, each code that oscillates reported |
| `make crossings` | each block's shortest bench and the filter's ac and wake at the six crossings of the supply, temperature and process ranges, kept in build/crossings, too long for CI |
| `make mismatch` | the ac bench over 30 fixed-seed mismatch samples at tt, with the spread of each figure, the untrimmed cutoff's sigma and the worst sample, too long for CI |
| `make model-idle-wake`, `make model-stopband` | the model's duty-cycled idle-and-wake record and its stopband sweep, too long for CI |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, hand-written |
| benches/ | ngspice decks and the command benches of the whole filter |
| scripts/ | measurement code, with its tests in tests/ |
| rtl/, tb/ | the wake-up sequencer and its self-checking testbench |
| model/ | the real-number SystemVerilog model of the filter |
| flow/ | the OpenROAD flow script of the sequencer |
| layout/ | the Magic Tcl script that draws the gyrator core from the kit's device generators |
| signoff/ | the configurations (the filter at the three corners, the drawn gyrator core, and the crossings), the copied locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes and, in doc/attempts, the records of attempts at a row out of reach |
