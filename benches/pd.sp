* power-down current
.include $ROOT/cells/almgyr.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/flow/almgyr_ctrl.cir
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* shunt every node to ground
* The sequencer's operating point does not converge at ss_cold without it, and 1 Tohm on every node draws under 10 nA in all.
* A node that floats in power-down settles where the shunt leaves it, so a figure near the limit needs every node driven.
.options rshunt=1e12

* enable low, clock stopped low after three edges
* The trim register has no reset and loads on every edge, so three edges set code 4 before the clock stops.
Vclk l_clk 0 pwl(0 0 20n 0 22n {vddd} 40n {vddd} 42n 0 60n 0 62n {vddd} 80n {vddd} 82n 0
+ 100n 0 102n {vddd} 120n {vddd} 122n 0)
Rclk l_clk clk 100
Ven l_en 0 0
Ren l_en en 1k

* trim code 4 tied at the pins, so the tie current counts in vddd
Rtr0 tr0 0 1k
Rtr1 tr1 0 1k
Rtr2 tr2 vddd 1k

* routed sequencer
Xctrl vddd 0 clk en tr0 tr1 tr2 bias_en bias_en_n hold hold_n t0 t1 t2 t0n t1n t2n ready almgyr_ctrl
XCw_ready ready 0 cparasitic c=3f

* generator idle at mid-rail
Vg g 0 {vdd/2}
Rg g in 50

X1 vdd vddd 0 in out bias_en bias_en_n hold hold_n t0 t1 t2 t0n t1n t2n almgyr
XCadc out 0 cap_cmim w=36.46u l=36.46u

.save i(Vdd) i(Vddd) i(Vg) v(vddd) v(t2) v(t0) v(bias_en)
.control
tran 1n 1u 0 10n

* average over the last half
set pd_from = 0.5u
set pd_to = 1u
meas tran v_t2 find v(t2) at=1u
meas tran v_t0 find v(t0) at=1u
meas tran v_logic find v(vddd) at=1u
meas tran v_bias_en find v(bias_en) at=1u
.endc
.include $ROOT/benches/pd_current.inc
.control

* print only with the sequencer in power-down at code 4
let powered_down = v_bias_en lt 0.1*v_logic and v_t2 gt 0.9*v_logic and v_t0 lt 0.1*v_logic
if powered_down
  if pd_ok
    echo "i_pd_vdd_ua = $&i_pd_vdd_ua"
    echo "i_pd_vddd_ua = $&i_pd_vddd_ua"
    echo "i_pd_in_ua = $&i_pd_in_ua"
    echo "i_pd_ua = $&i_pd_ua"
  else
    echo "pd: a supply or generator current is missing from the record"
  end
else
  echo "pd: sequencer not powered down at code 4, bias_en $&v_bias_en V, t2 $&v_t2 V, t0 $&v_t0 V"
end
.endc
.end
