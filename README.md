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

The gyrator core is drawn compact (layout/gyrator.tcl, 55.1 x 205.5 um, 11326 um2: shared wells, four rows a vdta stage with short Metal3 channels, the quad in common-centroid halves; doc/notes/gyrator_layout.rst). Every filter figure below comes from the extracted netlist of the core, three times, with every other block from its schematic with estimated wire loads, from the named bench of `signoff/almgyr.toml` (`signoff sim` at each corner) on the cells and layout as committed, after the trim search at each corner. The core's own figures come from `signoff run signoff/gyrator.toml`: zero DRC errors, the extracted netlist accepted by its pex check (990 fF of wiring), and the core's row. The kit's DRC does not catch the planted well space slip, so that fault stands in `signoff/pending` with a 'tool:' reason and tests/test_layout_fault.py catches it with scripts/kit_rules.py. signoff's LVS cannot read the isolboxes of the schematic, so that item stands in `signoff/pending` with a 'tool:' reason, and `make layout-check` runs the own check in its place: netgen LVS matches uniquely (113 devices), every drawn well equals its isolbox, and scripts/kit_rules.py finds no LU.b, wide-metal spacing or well spacing violation. The limits are the specification's, except the project rows. The thd bench leaves out the sequencer's clock power, about 42 uW at the fast corner with default activity (flow, logic_power_uw).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| -3 dB frequency after trim (MHz) | 9.2 to 10.8 | 9.94 (code 4) | 9.95 (code 6) | 10.04 (code 2) | ac |
| deviation to 7 MHz (dB) | at most 1 | 0.22 | 0.58 | 0.44 | ac |
| attenuation at 20 MHz (dB) | at least 30 | 37.4 | 35.4 | 38.5 | ac |
| resting offset of n6 from vmid (mV) | at most 30, project row | 4.9 | 4.2 | 5.7 | ac |
| recovery after 1 pC into c3 and into n6 (us) | at most 1, project row | 0.39 | 0.44 | 0.38 | ac |
| two-tone rejection, 20 MHz against 1 MHz (dB) | at least 30 | 38.1 | 35.8 | 39.5 | tran |
| THD, 1 MHz, 200 mVpp at the pin (dBc) | at most -34 | -56.3 | -54.6 | -54.0 | thd |
| active power, 1 MHz, 200 mVpp at the pin (mW) | at most 7 at tt | 6.24 | 5.59 | 7.02, not judged | thd |
| output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms) | at most 300 at tt, stretch | 275.3 | not run | not run | noise |
| wake-up time (us) | at most 1.5 | 0.78 | 0.77 | 0.78 | wake |
| power-down current, sequencer cells and the current drawn through in included (uA) | at most 1 | 0.020 | 0.010 | 0.868 | pd |
| reference buffer phase margin (deg) | at least 60 | 86.2 | 90.3 | 79.6 | stab |
| bias replica servo phase margin, worst trim code (deg) | at least 60 | 72.5 | 76.4 | 68.9 | stab |
| termination loops, worst of n1, n6 and vc and codes 0, 4, 7 (deg) | at least 60 | 64.5 | 68.1 | 60.2 | stab |
| bias start-up to 5% (us) | at most 1 | 0.21 | 0.28 | 0.21 | startup |
| model against transistors, -3 dB frequency (%) | at most 3 | 1.35 | 2.52 | 0.16 | model |
| inductor phase error of the core at 10 MHz (deg) | at most 4, project row | 1.41 | 0.23 | 3.38 | gyrator (signoff/gyrator.toml) |

At the three nominal corners and at both temperature extremes every binding row holds on the extracted core, and the trim lands between 9.94 and 10.04 MHz. The trim law spans 0.770 in ln of R with steps of 7.5 to 11.5% (doc/notes/trim_law.rst), coarser than the specification's "about 8%" because the compact core's cutoff spreads by 0.63 in ln over the corners and extremes at code 4; code 0 at ff_hot with -40 C reads 9.63 MHz and code 7 at ss_cold with 105 C 9.77 MHz in the sweeps, and the project rows on the end codes hold three sigma of mismatch there: 10.72 MHz for the mean plus three sigma of code 0 at the fast extreme and 9.30 MHz for the mean less three sigma of code 7 at the slow one (endcode0 and endcode7 benches, ten samples). At the extremes after trim the cutoff is 9.63 and 9.77 MHz, the deviation 0.19 and 0.37 dB and the attenuation at 20 MHz 37.6 and 38.9 dB. Clamps of the gyrator capacitor nodes to vmid keep the ladder out of a large-signal oscillation (doc/notes/fast_cold_oscillation.rst), a 7 kohm and 400 fF damper holds the loop of vdta_l at n6 (doc/notes/termination_loops.rst), and the ladder's capacitors are retuned for the compact core and for its deviation over mismatch (doc/notes/ladder_values.rst). Over ten fixed-seed mismatch samples at each corner, and at ff_hot with -40 C, the trimmed cutoff stays within 9.34 to 10.25 MHz, the deviation at most 0.71 dB (ff_hot, sample 5) and the attenuation at 20 MHz at least 33.88 dB (ss_cold, sample 1); every sample comes to rest. The untrimmed cutoff (code 4) spreads by 2.43% (sigma over mean, ten samples at tt) against the project's 2%, out of reach after three recorded attempts, and by 2.53% over the 30 samples of `make mismatch` on the cells before the last ladder change (doc/notes/mismatch_record.rst), where one sample in 30 at tt and at ff_hot reads a deviation just over 1 dB. The output noise, a stretch row that gates nothing, reads 275.3 uVrms against 300. The model's block runs take the lags and port wiring of the extracted core, and each vdta's other parameters from its schematic; that item stands in `signoff/pending`. The sequencer's testbench counts no failure, and its routed layout has no violation and no negative slack at the slow and fast corners with a 5% derate. No release is cut: the 'tool:' rows of the core's LVS and of its planted layout fault stand in `signoff/pending`.

Each figure above comes from the whole `signoff run signoff/almgyr.toml` in `.ci/run` on a clean clone of commit 0b6b99f (the core's row from `signoff run signoff/gyrator.toml` in the same run). The sweeps come from `signoff sim` of their bench on the cells of commit 14cc1f4, which differ from these only in the power-down switch at the bottom of the vmid divider (doc/notes/powerdown_pin_current.rst). That switch is a device with its own mismatch draw, so every later device draws anew and the ten samples of each mismatch row differ from those of earlier runs. At the six crossings of `signoff/crossings.toml` every kick recovers and n6 rests near vmid; doc/notes/crossings.rst gives the figures of `make crossings`, which ran on the cells before the last ladder change.

## Using the project

The project needs the tools of the chip machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys, Magic and netgen with the kit's setup, KLayout's Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the main benches at the typical corner and prints the results table |
| `make test` | builds the sequencer's simulation and flow from source, runs the measurement tests and the logic testbench, draws and checks the gyrator core, then `signoff run` whole on every configuration in signoff/ (almgyr.toml, gyrator.toml and crossings.toml) |
| `make layout` | draws the gyrator core in Magic (build/gds/gyrator.gds, build/mag), writes its extracted netlist, build/layout/gyrator.spice, which every filter bench simulates, and prints the wiring of each inner node of one stage |
| `make layout-check` | the project's own checks of the core: netgen LVS against the schematic without its isolboxes, each drawn well against its isolbox, and the LU.b, wide-metal spacing and different-net well spacing rules (scripts/kit_rules.py) |
| `make layout-png` | redraws doc/gyrator_layout.png from the GDS |
| `make vdta-bench` | the vdta block bench at tt, ss_cold and ff_hot |
| `make sweep` | the cutoff at all eight trim codes at every corner and at both temperature extremes of the passives, each code that oscillates reported |
| `make crossings` | each block's shortest bench, the power-down bench and the filter's ac and wake at the six crossings of the supply, temperature and process ranges, kept in build/crossings, too long for CI |
| `make mismatch` | the ac bench over 30 fixed-seed mismatch samples at tt and at ff_hot, with the spread of each figure, the untrimmed cutoff's sigma and the worst sample, too long for CI |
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
