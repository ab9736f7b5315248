* power-down current
.control

* The deck runs tran through pd_from to pd_to with Vdd, Vddd and the generator Vg, whose 50 ohm
* source drives in, and saves the three currents. pd_ok is cleared when a current is missing or
* the window is not in the record, because a failed meas keeps its old value and a window past
* the record reads zero.
let pd_ok = 1
let pd_vdd = -1e9
let pd_vddd = -1e9
let pd_in = -1e9

* average what each source drives into the macro
meas tran pd_vdd avg i(Vdd) from=$pd_from to=$pd_to
meas tran pd_vddd avg i(Vddd) from=$pd_from to=$pd_to
meas tran pd_in avg i(Vg) from=$pd_from to=$pd_to
let pd_last = time[length(time) - 1]
let pd_window = $pd_from ge time[0] and $pd_to gt $pd_from and pd_last ge $pd_to - 1e-12
let pd_found = pd_window and pd_vdd gt -1e8 and pd_vddd gt -1e8 and pd_in gt -1e8
if pd_found
  let i_pd_vdd_ua = -pd_vdd*1e6
  let i_pd_vddd_ua = -pd_vddd*1e6
  let i_pd_in_ua = -pd_in*1e6

  * count each source only where its current flows in
  * A current that leaves at in was drawn from vdd or vddd and is counted there already.
  let i_pd_ua = i_pd_vdd_ua*pos(i_pd_vdd_ua) + i_pd_vddd_ua*pos(i_pd_vddd_ua) + i_pd_in_ua*pos(i_pd_in_ua)
else
  let pd_ok = 0
end
.endc
