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

Every figure below comes from the schematic with estimated wire loads, drawable isolation and n-well loads (configuration kind models, no extracted layout yet), from the named bench of `signoff/almgyr.toml` in the sign-off run that `.ci/run` makes on a clean clone, after the trim search at each corner. The limits are the specification's, except the project row on the untrimmed cutoff. Every row of the specification is met on the schematic. The gyrator core is not drawn yet, so no row is judged on an extracted layout, and that item stands in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| -3 dB frequency after trim (MHz) | 9.2 to 10.8 | 10.08 (code 4) | 9.92 (code 7) | 10.14 (code 0) | ac |
| deviation to 7 MHz (dB) | at most 1 | 0.08 | 0.29 | 0.27 | ac |
| attenuation at 20 MHz (dB) | at least 30 | 33.4 | 33.6 | 33.8 | ac |
| two-tone rejection, 20 MHz against 1 MHz (dB) | at least 30 | 33.6 | 33.6 | 34.1 | tran |
| THD, 1 MHz, 200 mVpp at the pin (dBc) | at most -34 | -50.2 | -49.5 | -50.1 | thd |
| active power, 1 MHz, 200 mVpp at the pin (mW) | at most 7 at tt | 6.64 | 6.16 | 7.26, not judged | thd |
| output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms) | at most 300 at tt, stretch | 271 | not run | not run | noise |
| wake-up time (us) | at most 1.5 | 0.83 | 0.85 | 0.84 | wake |
| power-down current, sequencer cells included (uA) | at most 1 | 0.018 | 0.009 | 0.868 | pd |
| reference buffer phase margin (deg) | at least 60 | 73.7 | 79.7 | 67.3 | stab |
| bias replica servo phase margin, worst trim code (deg) | at least 60 | 70.0 | 72.2 | 68.9 | stab |
| bias start-up to 5% (us) | at most 1 | 0.46 | 0.54 | 0.24 | startup |
| model against transistors, -3 dB frequency (%) | at most 3 | 0.64 | 0.35 | 1.76 | model |

Over ten fixed-seed mismatch samples at each corner the trimmed cutoff stays within 9.29 to 10.70 MHz (least at ss_cold, greatest at ff_hot), the deviation under 0.56 dB and the attenuation above 31.1 dB, and over eight samples at tt the THD stays under -48.4 dBc. The untrimmed cutoff (code 4) spreads by 3.66% (sigma over mean, the ten samples at tt) against the project's 2%; this row is out of reach after three recorded attempts and stands in `signoff/pending` (`make mismatch` reads 3.56% over 30 samples). The sequencer's testbench counts no failure, and its routed layout has 30.3 ns of setup slack, 0.14 ns of hold slack and no violation at the slow and fast corners with a 5% derate. The cutoff over mismatch at ss_cold (9.29 MHz against 9.2) and the power at tt (6.64 mW) have the least margin.

## Using the project

The project needs the tools of the chip machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the main benches at the typical corner and prints the results table |
| `make test` | builds the sequencer's simulation and flow from source, runs the measurement tests and the logic testbench, then `signoff run signoff/almgyr.toml` whole |
| `make vdta-bench` | the vdta block bench at tt, ss_cold and ff_hot |
| `make sweep` | the cutoff at all eight trim codes at every corner |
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
| signoff/ | the configuration, the copied locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes and, in doc/attempts, the records of attempts at a row out of reach |
