* sequencer in d_cosim alone
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/benches/ctrl_cosim.inc
.param vddd=1.2

* clock and enable with real edges
Vclk l_clk 0 pulse(0 {vddd} 20n 2n 2n 18n 40n)
Rclk l_clk clk 100
Ven l_en 0 pwl(0 0 100n 0 102n {vddd})
Ren l_en en 1k
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 {vddd}

Xctrl vddd 0 clk en tr0 tr1 tr2 bias_en bias_en_n hold hold_n t0 t1 t2 t0n t1n t2n ready ctrl_cosim
Vddd vddd 0 {vddd}

.save v(en) v(hold) v(ready)
.control
tran 1n 1.5u 0 1n
wrdata cosim_sequencer.txt v(en) v(hold) v(ready)
.endc
.end
