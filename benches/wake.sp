* wake-up from power-down
.include $ROOT/cells/almgyr.spice
.include $ROOT/benches/ctrl_cosim.inc
* supplies ramp from zero, so the bench starts from the power-down state as the chip does
* A DC operating point of the powered-down circuit does not converge at ss_cold.
Vdd vdd 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vddd})

* bench clock and enable with real edges
Vclk l_clk 0 pulse(0 {vddd} 20n 2n 2n 18n 40n)
Rclk l_clk clk 100
Ven l_en 0 pwl(0 0 400n 0 402n {vddd})
Ren l_en en 1k

* trim code, which benches/ladder.py wake sets to the corner's trimmed code
.param code=4
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*bit2}
.param bit0={code-2*floor(code/2)}
Vtr0 tr0 0 pwl(0 0 100n {bit0*vddd})
Vtr1 tr1 0 pwl(0 0 100n {bit1*vddd})
Vtr2 tr2 0 pwl(0 0 100n {bit2*vddd})

Xctrl vddd 0 clk en tr0 tr1 tr2 bias_en bias_en_n hold hold_n t0 t1 t2 t0n t1n t2n ready ctrl_cosim

* generator idle at mid-rail
Vg g 0 pwl(0 0 100n {vdd/2})
Rg g in 50

X1 vdd vddd 0 in out bias_en bias_en_n hold hold_n t0 t1 t2 t0n t1n t2n almgyr
XCadc out 0 cap_cmim w=36.46u l=36.46u

.save v(en) v(hold) v(ready) v(out)
.control
tran 1n 3.1u 0 2n uic
wrdata wake.txt v(en) v(hold) v(ready) v(out)
echo "wake_run = 1"
.endc
.end
