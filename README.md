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

The gyrator core is drawn (layout/gyrator.tcl, 190.1 x 128.3 um, 24376 um2). Every filter figure below comes from the extracted netlist of the core, three times, with every other block from its schematic with estimated wire loads, from the named bench of `signoff/almgyr.toml` in a whole `signoff run signoff/almgyr.toml` on the cells and layout as committed, after the trim search at each corner. The core's own figures come from `signoff run signoff/gyrator.toml`: zero DRC errors, the extracted netlist accepted by its pex check (2843 fF of wiring), and the core's row. signoff's LVS cannot read the isolboxes of the schematic, so that item stands in `signoff/pending` with a 'tool:' reason, and `make layout-check` runs the own check in its place: netgen LVS matches uniquely (113 devices), every drawn well equals its isolbox, and scripts/kit_rules.py finds no LU.b or wide-metal spacing violation. The limits are the specification's, except the project rows. The thd bench leaves out the sequencer's clock power, about 42 uW at the fast corner with default activity (flow, logic_power_uw).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| -3 dB frequency after trim (MHz) | 9.2 to 10.8 | 9.68 (code 3) | 9.67 (code 6) | 10.21 (code 0) | ac |
| deviation to 7 MHz (dB) | at most 1 | 0.33 | 0.27 | 0.81 | ac |
| attenuation at 20 MHz (dB) | at least 30 | 32.2 | 31.4 | 31.1 | ac |
| passband gain from the generator at 100 kHz (dB) | none | -12.14 | -11.80 | -12.51 | ac |
| resting offset of n6 from vmid (mV) | at most 30, project row | 5.0 | 3.2 | 6.5 | ac |
| two-tone rejection, 20 MHz against 1 MHz (dB) | at least 30 | 32.5 | 31.4 | 31.6 | tran |
| THD, 1 MHz, 200 mVpp at the pin (dBc) | at most -34 | -54.9 | -51.5 | -55.6 | thd |
| active power, 1 MHz, 200 mVpp at the pin (mW) | at most 7 at tt | 5.37 | 4.96 | 6.17, not judged | thd |
| output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms) | at most 300 at tt, stretch | 327.5, unmet | not run | not run | noise |
| wake-up time (us) | at most 1.5 | 0.83 | 0.83 | 0.83 | wake |
| power-down current, sequencer cells included (uA) | at most 1 | 0.018 | 0.009 | 0.866 | pd |
| reference buffer phase margin (deg) | at least 60 | 86.2 | 90.3 | 79.6 | stab |
| bias replica servo phase margin, worst trim code (deg) | at least 60 | 68.1 | 70.0 | 66.9 | stab |
| bias start-up to 5% (us) | at most 1 | 0.54 | 0.48 | 0.37 | startup |
| model against transistors, -3 dB frequency (%) | at most 3 | 0.70 | 0.09 | 1.48 | model |
| inductor phase error of the core at 10 MHz (deg) | at most 4, project row | 2.47 | 0.26 | 5.09, unmet | gyrator (signoff/gyrator.toml) |

Every binding row holds at the three nominal corners on the extracted core. Over ten fixed-seed mismatch samples at each corner the trimmed cutoff stays within 9.24 to 10.79 MHz and the THD (eight samples at tt) under -49.9 dBc, but the deviation reaches 1.43 dB (ff_hot, sample 9, three of 30 samples over 1 dB) and the attenuation at 20 MHz falls to 27.96 dB (tt, sample 3, eight of 30 samples under 30 dB). Both rows, and the core's inductor phase at ff_hot, stand in `signoff/pending` with their figures: the inner wiring of the drawn core lags each transconductor by 8 to 9 degrees at 10 MHz, and the zero that cancels it costs stopband (see doc/notes/drawn_core_lag.rst). doc/notes/schematic_vs_extracted.rst sets every figure on the schematic beside the extracted core. The untrimmed cutoff (code 4) spreads by 6.14% (sigma over mean, the ten samples at tt) against the project's 2%; this row is out of reach after three recorded attempts. The output noise, a stretch row that gates nothing, reads 327.5 uVrms against 300. At the crossing tt, -40 C the resting offset of n6 read 266.8 mV on the schematic (`make crossings`, not rerun on the extracted core); it stands in `signoff/pending`. The model's block runs take the lags and port wiring of the extracted core, and each vdta's other parameters from its schematic; that item stands in `signoff/pending`. The sequencer's testbench counts no failure, and its routed layout has 30.3 ns of setup slack, 0.14 ns of hold slack and no violation at the slow and fast corners with a 5% derate. No release is cut: `signoff run signoff/gyrator.toml --release` ends SIGNOFF FAIL on the 'tool:' LVS row and the core's inductor phase.

## Using the project

The project needs the tools of the chip machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys, Magic and netgen with the kit's setup, KLayout's Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the main benches at the typical corner and prints the results table |
| `make test` | builds the sequencer's simulation and flow from source, runs the measurement tests and the logic testbench, draws and checks the gyrator core, then `signoff run` whole on every configuration in signoff/ (almgyr.toml, gyrator.toml and crossings.toml) |
| `make layout` | draws the gyrator core in Magic (build/gds/gyrator.gds, build/mag) and writes its extracted netlist, build/layout/gyrator.spice, which every filter bench simulates |
| `make layout-check` | the project's own checks of the core: netgen LVS against the schematic without its isolboxes, each drawn well against its isolbox, and the LU.b and wide-metal spacing rules (scripts/kit_rules.py) |
| `make layout-png` | redraws doc/gyrator_layout.png from the GDS |
| `make vdta-bench` | the vdta block bench at tt, ss_cold and ff_hot |
| `make sweep` | the cutoff at all eight trim codes at every corner |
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
