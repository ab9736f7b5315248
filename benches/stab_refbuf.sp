* refbuf loop gain by Tian's probe

* feed supplies and controls
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Ven_n en_n_drive 0 0
Ren_n en_n_drive en_n 1k
Vladder ladder 0 {vdd/2}

* load one buffer as in run, through term50 to the 50 ohm generator, hold switches open
Xrun vdd 0 en en_n ib_run vmid_run vret_run fb_run refbuf
Iib_run ib_run 0 10u
Vprobe_run fb_run vret_run dc 0 ac 1
Iprobe_run 0 vret_run dc 0 ac 0
Xterm_run in_run vret_run 0 term50
Rgen gen in_run 50
Vgen gen 0 {vdd/2}
Xopen1 vdd 0 ladder vret_run en_n en holdsw
Xopen2 vdd 0 ladder vret_run en_n en holdsw
Xopen3 vdd 0 ladder vret_run en_n en holdsw
Xopen4 vdd 0 ladder vret_run en_n en holdsw
Xopen5 vdd 0 ladder vret_run en_n en holdsw
Xopen6 vdd 0 ladder vret_run en_n en holdsw
Xopen7 vdd 0 ladder vret_run en_n en holdsw

* load the other as in hold, seven ladder capacitors through closed switches
* The input pin is left open here, because the generator's 100 ohm would damp the capacitive load.
Xhold vdd 0 en en_n ib_hold vmid_hold vret_hold fb_hold refbuf
Iib_hold ib_hold 0 10u
Vprobe_hold fb_hold vret_hold dc 0 ac 1
Iprobe_hold 0 vret_hold dc 0 ac 0
Xhold1 vdd 0 c1 vret_hold en en_n holdsw
Xhold2 vdd 0 c2 vret_hold en en_n holdsw
Xhold3 vdd 0 c3 vret_hold en en_n holdsw
Xhold4 vdd 0 c4 vret_hold en en_n holdsw
Xhold5 vdd 0 c5 vret_hold en en_n holdsw
Xhold6 vdd 0 c6 vret_hold en en_n holdsw
Xhold7 vdd 0 c7 vret_hold en en_n holdsw
XC1 c1 0 cap_cmim w=23.33u l=23.33u
XC2 c2 0 cap_cmim w=45.19u l=45.19u
XC3 c3 0 cap_cmim w=38.68u l=38.68u
XC4 c4 0 cap_cmim w=38.68u l=38.68u
XC5 c5 0 cap_cmim w=45.19u l=45.19u
XC6 c6 0 cap_cmim w=23.33u l=23.33u
XC7 c7 0 cap_cmim w=8.11u l=8.11u

.control
save v(vret_run) v(fb_run) v(vmid_run) i(vprobe_run) v(vret_hold) v(fb_hold) v(vmid_hold) i(vprobe_hold)

* find the operating point
op
let offset_mv = 1000*(v(vret_run) - v(vmid_run))
let offset_hold_mv = 1000*(v(vret_hold) - v(vmid_hold))

* name the loops and the sweep for the loop-gain runs
set tian_loads = ( run hold )
set tian_sweep = ( dec 50 1k 10g )
.endc
.include $ROOT/benches/tian.inc
.control

* print the margins only from a settled buffer
* A failed operating point falls back silently, so a buffer far from vmid leaves pm_deg unprinted and the row fails.
let settled = abs(op1.offset_mv) lt 20 and abs(op1.offset_hold_mv) lt 20
echo "offset_mv = $&op1.offset_mv"
if settled and tian_ok
  echo "ugf_run_mhz = $&ugf_run_mhz"
  echo "ugf_hold_mhz = $&ugf_hold_mhz"
  echo "pm_run_deg = $&pm_run_deg"
  echo "pm_hold_deg = $&pm_hold_deg"
  echo "pm_deg = $&pm_deg"
else
  echo "stab: no margin printed, offsets $&op1.offset_mv and $&op1.offset_hold_mv mV, tian_ok $&tian_ok"
end
.endc
.end
