* Tian loop gain
.control

* Each loop LOAD in tian_loads needs Vprobe_LOAD from fb_LOAD to vret_LOAD at ac 1 and Iprobe_LOAD
* from ground into vret_LOAD at ac 0. tian_ok is cleared when any loop gives no margin.

* inject a voltage in series with each loop
ac $tian_sweep
set tian_voltage_plot = $curplot
foreach load $tian_loads
  let tv_{$load} = -v(vret_{$load})/v(fb_{$load})
  alter @vprobe_{$load}[acmag] = 0
  alter @iprobe_{$load}[acmag] = 1
end

* inject a current into each output
ac $tian_sweep

* combine both runs and read each margin at the first unity crossing
* Every vector is named after its loop, because a failed let or meas keeps an earlier value.
* The sentinels stay where a measure fails, so a missing probe or a loop without a crossing clears tian_ok.
* A loop must also start as negative feedback above unity, which a reversed probe is not.
let tian_ok = 1
let pm_deg = 1e9
foreach load $tian_loads
  let ti_{$load} = -(i(vprobe_{$load}) + 1)/i(vprobe_{$load})
  let tv_{$load} = {$tian_voltage_plot}.tv_{$load}
  let gain_{$load} = (tv_{$load}*ti_{$load} - 1)/(tv_{$load} + ti_{$load} + 2)
  let mag_{$load} = mag(gain_{$load})
  let phase_{$load} = cph(gain_{$load})*180/pi
  let negative_{$load} = 0
  let ugf_{$load}_hz = -1
  let phase_{$load}_deg = 1e9
  let negative_{$load} = mag_{$load}[0] gt 1 and abs(phase_{$load}[0]) lt 90
  meas ac ugf_{$load}_hz when mag_{$load}=1 fall=1
  meas ac phase_{$load}_deg find phase_{$load} when mag_{$load}=1 fall=1
  let found_{$load} = negative_{$load} and ugf_{$load}_hz gt 0 and phase_{$load}_deg lt 1e8
  let found = found_{$load}
  if found
    let ugf_{$load}_mhz = ugf_{$load}_hz/1e6
    let pm_{$load}_deg = 180 + phase_{$load}_deg
    let pm_deg = min(pm_deg, pm_{$load}_deg)
  else
    let tian_ok = 0
    echo "tian: no margin for the $load loop"
  end
end
.endc
