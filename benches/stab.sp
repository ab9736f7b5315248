* refbuf loop gain by Tian's probe at vret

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

* inject a voltage in series with fb
ac dec 50 1k 10g
let tv_run = -v(vret_run)/v(fb_run)
let tv_hold = -v(vret_hold)/v(fb_hold)

* inject a current into vret
alter @vprobe_run[acmag] = 0
alter @vprobe_hold[acmag] = 0
alter @iprobe_run[acmag] = 1
alter @iprobe_hold[acmag] = 1
ac dec 50 1k 10g
let ti_run = -(i(vprobe_run) + 1)/i(vprobe_run)
let ti_hold = -(i(vprobe_hold) + 1)/i(vprobe_hold)

* combine both runs into the loop gain
let tv_run = ac1.tv_run
let tv_hold = ac1.tv_hold
let loop_run = (tv_run*ti_run - 1)/(tv_run + ti_run + 2)
let loop_hold = (tv_hold*ti_hold - 1)/(tv_hold + ti_hold + 2)
let mag_run = mag(loop_run)
let mag_hold = mag(loop_hold)
let phase_run = cph(loop_run)*180/pi
let phase_hold = cph(loop_hold)*180/pi

* read the margins at the first unity crossing
meas ac ugf_run_hz when mag_run=1 fall=1
meas ac ugf_hold_hz when mag_hold=1 fall=1
meas ac phase_run_deg find phase_run when mag_run=1 fall=1
meas ac phase_hold_deg find phase_hold when mag_hold=1 fall=1
let pm_run_deg = 180 + phase_run_deg
let pm_hold_deg = 180 + phase_hold_deg
let pm_deg = min(pm_run_deg, pm_hold_deg)
let ugf_run_mhz = ugf_run_hz/1e6
let ugf_hold_mhz = ugf_hold_hz/1e6

* print the margins only from a settled buffer
* A failed operating point falls back silently, so a buffer far from vmid leaves pm_deg unprinted and the row fails.
let settled = abs(op1.offset_mv) lt 20 and abs(op1.offset_hold_mv) lt 20
echo "offset_mv = $&op1.offset_mv"
if settled
  echo "ugf_run_mhz = $&ugf_run_mhz"
  echo "ugf_hold_mhz = $&ugf_hold_mhz"
  echo "pm_run_deg = $&pm_run_deg"
  echo "pm_hold_deg = $&pm_hold_deg"
  echo "pm_deg = $&pm_deg"
else
  echo "stab: operating point not settled, offsets $&op1.offset_mv and $&op1.offset_hold_mv mV"
end
.endc
.end
