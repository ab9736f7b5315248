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

Every figure below comes from the schematic with estimated wire loads, drawable isolation and n-well loads (configuration kind models, no extracted layout yet), from the named bench of `signoff/almgyr.toml` in a whole `signoff run signoff/almgyr.toml` on the cells as committed, after the trim search at each corner. The power against input level comes from the power bench (`signoff sim signoff/almgyr.toml power --corner tt`): 3.84 mW with no signal, 4.66, 5.70 and 7.81 mW at 100, 200 and 400 mVpp at the pin, 1 MHz. The thd and power benches leave out the sequencer's clock power, about 42 uW at the fast corner with default activity (flow, logic_power_uw). The limits are the specification's, except the project rows. Every binding row of the specification is met on the schematic; the stretch row on output noise is not. The gyrator core is not drawn yet, so no row is judged on an extracted layout, and that item stands in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| -3 dB frequency after trim (MHz) | 9.2 to 10.8 | 9.96 (code 4) | 10.35 (code 7) | 10.18 (code 1) | ac |
| deviation to 7 MHz (dB) | at most 1 | 0.07 | 0.22 | 0.23 | ac |
| attenuation at 20 MHz (dB) | at least 30 | 35.3 | 32.9 | 34.7 | ac |
| passband gain from the generator at 100 kHz (dB) | none | -12.14 | -11.80 | -12.51 | ac |
| resting offset of n6 from vmid (mV) | at most 30, project row | 5.2 | 3.4 | 6.6 | ac |
| two-tone rejection, 20 MHz against 1 MHz (dB) | at least 30 | 35.4 | 32.8 | 35.0 | tran |
| THD, 1 MHz, 200 mVpp at the pin (dBc) | at most -34 | -54.8 | -51.6 | -55.4 | thd |
| active power, 1 MHz, 200 mVpp at the pin (mW) | at most 7 at tt | 5.70 | 5.39 | 6.46, not judged | thd |
| output noise, 10 kHz to 10 MHz, estimated from .noise (uVrms) | at most 300 at tt, stretch | 317, unmet | not run | not run | noise |
| wake-up time (us) | at most 1.5 | 0.78 | 0.76 | 0.83 | wake |
| power-down current, sequencer cells included (uA) | at most 1 | 0.018 | 0.009 | 0.866 | pd |
| reference buffer phase margin (deg) | at least 60 | 86.2 | 90.3 | 79.6 | stab |
| bias replica servo phase margin, worst trim code (deg) | at least 60 | 68.1 | 70.0 | 66.9 | stab |
| bias start-up to 5% (us) | at most 1 | 0.54 | 0.48 | 0.37 | startup |
| model against transistors, -3 dB frequency (%) | at most 3 | 0.59 | 1.22 | 0.15 | model |

Over ten fixed-seed mismatch samples at each corner the trimmed cutoff stays within 9.24 to 10.28 MHz, the deviation under 0.84 dB and the attenuation above 32.9 dB, and over eight samples at tt the THD stays under -50.5 dBc. The untrimmed cutoff (code 4) spreads by 5.03% (sigma over mean, the ten samples at tt) against the project's 2%; this row is out of reach after three recorded attempts and stands in `signoff/pending`. The output noise, a stretch row of the specification that gates nothing, reads 317 uVrms against 300 since the passband gain rose from 0.20 to 0.25 (see doc/notes/mirror_length_noise.rst). At the crossing tt, -40 C the resting offset of n6 reads 266.8 mV (`make crossings`), against 4 to 7 mV at the three corners and the other five crossings; it stands in `signoff/pending`. The sequencer's testbench counts no failure, and its routed layout has 30.3 ns of setup slack, 0.14 ns of hold slack and no violation at the slow and fast corners with a 5% derate. The cutoff over mismatch at ss_cold (9.24 MHz against 9.2) has the least margin.

## Using the project

The project needs the tools of the chip machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the main benches at the typical corner and prints the results table |
| `make test` | builds the sequencer's simulation and flow from source, runs the measurement tests and the logic testbench, then `signoff run` whole on every configuration in signoff/ (almgyr.toml and crossings.toml) |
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
| signoff/ | the configurations (the filter at the three corners, and the crossings), the copied locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes and, in doc/attempts, the records of attempts at a row out of reach |
