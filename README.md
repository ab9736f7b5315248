# almgyr

almgyr is a 10 MHz sixth-order Butterworth receive filter for a single-pair Ethernet PHY, built as a hard macro on IHP SG13G2 with sg13_hv MOS for a 2.97 to 3.63 V supply and -40 to 105 C. It is a doubly terminated LC ladder of minimum-inductance form at a 10 kohm level whose three series inductors are gyrators of two voltage differencing transconductance amplifiers (VDTAs) around a cap_cmim capacitor. Both terminations are VDTA transconductors, so every time constant is C/gm and one gm trim moves the whole response. A constant-gm beta-multiplier bias with a 3-bit trim sets gm, a mid-rail reference buffer holds vret, an rppd 50 ohm resistor terminates the input, and a PMOS source follower drives the 2 pF ADC sampling load. A SystemVerilog sequencer powers the macro down and wakes it within the 1.5 us that the PHY allows after low-power idle.

```
 in --+-- term50 ---- vret <-- refbuf <-- vamp    vmid <-- rppd divider + cap_cmim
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

Every figure below comes from the schematic (kind models, no extracted layout yet), from the named bench of `signoff/almgyr.toml` run with `signoff sim` at the corner shown, without mismatch. The row is the specification's limit. A figure marked open misses its limit and stands in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| -3 dB frequency after trim (MHz) | 9.2 to 10.8 | 10.16 (code 4) | 8.85 (code 7), open | 11.13 (code 0), open | ac |
| deviation to 7 MHz (dB) | at most 1 | 0.56 | 0.35 | 0.81 | ac |
| attenuation at 20 MHz (dB) | at least 30 | 35.1 | 41.7 | 31.0 | ac |

The remaining rows are listed with their state in `signoff/pending` and in the datasheet, doc/datasheet.rst.

## Using the project

The project needs the tools of the chip machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the main benches at the typical corner and prints the results table |
| `make test` | builds the sequencer's simulation and flow from source, runs the measurement tests and the logic testbench, then `signoff run signoff/almgyr.toml` whole |
| `make vdta-bench` | the vdta block bench at tt, ss_cold and ff_hot |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, hand-written |
| benches/ | ngspice decks and the command benches of the whole filter |
| scripts/ | measurement code, with its tests in tests/ |
| rtl/, tb/ | the wake-up sequencer and its self-checking testbench |
| flow/ | the OpenROAD flow script of the sequencer |
| signoff/ | the configuration, the copied locked limits and the pending list |
| doc/ | the datasheet, the design review table and the design notes |
