* Tian probe with the hold probe current not saved

* run loop: 141.43 with poles at 100 kHz and 10 MHz, so unity at 10 MHz with 45.57 degrees
G1_run m_run 0 fb_run 0 1m
R1_run m_run 0 141.4284k
C1_run m_run 0 11.25339p
G2_run 0 vret_run m_run 0 1m
C2_run vret_run 0 15.91549p
Rin_run fb_run 0 1k
Vprobe_run fb_run vret_run dc 0 ac 1
Iprobe_run 0 vret_run dc 0 ac 0

* hold loop: 115.48 with poles at 50 kHz and 8.66 MHz, so unity at 5 MHz with 60.57 degrees
G1_hold m_hold 0 fb_hold 0 1m
R1_hold m_hold 0 115.4758k
C1_hold m_hold 0 27.56507p
G2_hold 0 vret_hold m_hold 0 1m
C2_hold vret_hold 0 18.37763p
Rin_hold fb_hold 0 1k
Vprobe_hold fb_hold vret_hold dc 0 ac 1
Iprobe_hold 0 vret_hold dc 0 ac 0

.control
save v(vret_run) v(fb_run) i(vprobe_run) v(vret_hold) v(fb_hold)
set tian_loads = ( run hold )
set tian_sweep = ( dec 50 10k 1g )
.endc
.include $ROOT/benches/tian.inc
.control
echo "tian_ok = $&tian_ok"
if tian_ok
  echo "ugf_run_mhz = $&ugf_run_mhz"
  echo "ugf_hold_mhz = $&ugf_hold_mhz"
  echo "pm_run_deg = $&pm_run_deg"
  echo "pm_hold_deg = $&pm_hold_deg"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
