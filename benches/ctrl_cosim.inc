* almgyr_ctrl in d_cosim
* Build the Icarus file first with make cosim. The output levels follow the
* deck's vddd parameter, and the vddd pin matches the transistor-level netlist.
.subckt ctrl_cosim vddd vss clk en tr0 tr1 tr2 bias_en bias_en_n hold hold_n t0 t1 t2 t0n t1n t2n ready

* inputs at half of vddd
Ainputs [%vd(clk vss) %vd(en vss) %vd(tr0 vss) %vd(tr1 vss) %vd(tr2 vss)]
+ [dclk den dtr0 dtr1 dtr2] ctrl_threshold
.model ctrl_threshold adc_bridge in_low={vddd/2} in_high={vddd/2}

* sequencer
* ngspice lowercases sim_args, so the file is named relative to the run folder, and the bench
* copies it there. An absolute path would fail in any folder whose name has capitals.
Actrl [dclk den dtr0 dtr1 dtr2]
+ [dbias_en dbias_en_n dhold dhold_n dt0 dt1 dt2 dt0n dt1n dt2n dready] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"]

* outputs at vddd through a driver resistance
Aoutputs [dbias_en dbias_en_n dhold dhold_n dt0 dt1 dt2 dt0n dt1n dt2n dready]
+ [%vd(sbias_en vss) %vd(sbias_en_n vss) %vd(shold vss) %vd(shold_n vss) %vd(st0 vss) %vd(st1 vss)
+ %vd(st2 vss) %vd(st0n vss) %vd(st1n vss) %vd(st2n vss) %vd(sready vss)] ctrl_driver
.model ctrl_driver dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
Rbias_en sbias_en bias_en 2k
Rbias_en_n sbias_en_n bias_en_n 2k
Rhold shold hold 2k
Rhold_n shold_n hold_n 2k
Rt0 st0 t0 2k
Rt1 st1 t1 2k
Rt2 st2 t2 2k
Rt0n st0n t0n 2k
Rt1n st1n t1n 2k
Rt2n st2n t2n 2k
Rready sready ready 2k

* pin loads
XCw_clk clk vss cparasitic c=3f
XCw_en en vss cparasitic c=3f
XCw_tr0 tr0 vss cparasitic c=3f
XCw_tr1 tr1 vss cparasitic c=3f
XCw_tr2 tr2 vss cparasitic c=3f
XCw_bias_en bias_en vss cparasitic c=3f
XCw_bias_en_n bias_en_n vss cparasitic c=3f
XCw_hold hold vss cparasitic c=3f
XCw_hold_n hold_n vss cparasitic c=3f
XCw_t0 t0 vss cparasitic c=3f
XCw_t1 t1 vss cparasitic c=3f
XCw_t2 t2 vss cparasitic c=3f
XCw_t0n t0n vss cparasitic c=3f
XCw_t1n t1n vss cparasitic c=3f
XCw_t2n t2n vss cparasitic c=3f
XCw_ready ready vss cparasitic c=3f
.ends
