* bias servo loop gain by Tian's probe

* feed the supply and the enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Ven_n en_n_drive 0 0
Ren_n en_n_drive en_n 1k

* run the bias at codes 0, 4 and 7, with the servo opened between servo and servo_fb
* Every output sinks into the pmos diode of a biasmir, as at the top level.
Xbias_c0 vdd 0 en en_n 0 0 0 vdd vdd vdd ib1_c0 ib2_c0 ib3_c0 ib4_c0 ib5_c0 ib6_c0 ib7_c0 ib8_c0 vret_c0 fb_c0 bias
Vprobe_c0 fb_c0 vret_c0 dc 0 ac 1
Iprobe_c0 0 vret_c0 dc 0 ac 0
Vib_c0 bp_c0 ib1_c0 0
XL2_c0 ib2_c0 ib2_c0 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL3_c0 ib3_c0 ib3_c0 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL4_c0 ib4_c0 ib4_c0 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL5_c0 ib5_c0 ib5_c0 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL6_c0 ib6_c0 ib6_c0 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL7_c0 ib7_c0 ib7_c0 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL8_c0 ib8_c0 ib8_c0 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmirror_c0 vdd 0 bp_c0 bn_c0 bnc_c0 bpc_c0 biasmir

Xbias_c4 vdd 0 en en_n 0 0 vdd vdd vdd 0 ib1_c4 ib2_c4 ib3_c4 ib4_c4 ib5_c4 ib6_c4 ib7_c4 ib8_c4 vret_c4 fb_c4 bias
Vprobe_c4 fb_c4 vret_c4 dc 0 ac 1
Iprobe_c4 0 vret_c4 dc 0 ac 0
Vib_c4 bp_c4 ib1_c4 0
XL2_c4 ib2_c4 ib2_c4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL3_c4 ib3_c4 ib3_c4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL4_c4 ib4_c4 ib4_c4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL5_c4 ib5_c4 ib5_c4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL6_c4 ib6_c4 ib6_c4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL7_c4 ib7_c4 ib7_c4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL8_c4 ib8_c4 ib8_c4 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmirror_c4 vdd 0 bp_c4 bn_c4 bnc_c4 bpc_c4 biasmir

Xbias_c7 vdd 0 en en_n vdd vdd vdd 0 0 0 ib1_c7 ib2_c7 ib3_c7 ib4_c7 ib5_c7 ib6_c7 ib7_c7 ib8_c7 vret_c7 fb_c7 bias
Vprobe_c7 fb_c7 vret_c7 dc 0 ac 1
Iprobe_c7 0 vret_c7 dc 0 ac 0
Vib_c7 bp_c7 ib1_c7 0
XL2_c7 ib2_c7 ib2_c7 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL3_c7 ib3_c7 ib3_c7 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL4_c7 ib4_c7 ib4_c7 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL5_c7 ib5_c7 ib5_c7 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL6_c7 ib6_c7 ib6_c7 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL7_c7 ib7_c7 ib7_c7 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XL8_c7 ib8_c7 ib8_c7 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmirror_c7 vdd 0 bp_c7 bn_c7 bnc_c7 bpc_c7 biasmir

* Give the operating point more iterations and a 1 Tohm shunt on every node, because at ss_cold
* it otherwise stalls on the isolbox diodes of the biases.
.option itl1=1000 rshunt=1e12

* Start each bias near its running state, because the loop also rests at zero current.
.nodeset v(xbias_c0.pgate)={vdd-1} v(xbias_c0.ngate)=1.7 v(vret_c0)=0.9 v(xbias_c0.vcasc)={vdd-0.5}
+ v(xbias_c4.pgate)={vdd-1} v(xbias_c4.ngate)=1.7 v(vret_c4)=0.9 v(xbias_c4.vcasc)={vdd-0.5}
+ v(xbias_c7.pgate)={vdd-1} v(xbias_c7.ngate)=1.7 v(vret_c7)=0.9 v(xbias_c7.vcasc)={vdd-0.5}
+ v(xbias_c0.start)=0 v(xbias_c4.start)=0 v(xbias_c7.start)=0

.control
save v(vret_c0) v(fb_c0) i(vprobe_c0) i(vib_c0) v(vret_c4) v(fb_c4) i(vprobe_c4) i(vib_c4)
+ v(vret_c7) v(fb_c7) i(vprobe_c7) i(vib_c7)

* find the operating point
op
let ib_min_ua = 1e6*min(i(vib_c0), min(i(vib_c4), i(vib_c7)))

* take the saturation margin of the loop cascode, least at the highest code
let cas2_c0 = @n.xbias_c0.xmcas2.nsg13_hv_nmos[vds] - @n.xbias_c0.xmcas2.nsg13_hv_nmos[vdss]
let cas2_c4 = @n.xbias_c4.xmcas2.nsg13_hv_nmos[vds] - @n.xbias_c4.xmcas2.nsg13_hv_nmos[vdss]
let cas2_c7 = @n.xbias_c7.xmcas2.nsg13_hv_nmos[vds] - @n.xbias_c7.xmcas2.nsg13_hv_nmos[vdss]
let cas2_margin_v = min(cas2_c0, min(cas2_c4, cas2_c7))

* name the loops and the sweep for the loop-gain runs
set tian_loads = ( c0 c4 c7 )
set tian_sweep = ( dec 50 1k 10g )
.endc
.include $ROOT/benches/tian.inc
.control

* print the servo margin only from three running biases
* The loop also rests at zero current, and an operating point found there has no margin to read.
let running = op1.ib_min_ua gt 1
echo "ib_min_ua = $&op1.ib_min_ua"
if running and tian_ok
  echo "ugf_servo_c0_mhz = $&ugf_c0_mhz"
  echo "ugf_servo_c4_mhz = $&ugf_c4_mhz"
  echo "ugf_servo_c7_mhz = $&ugf_c7_mhz"
  echo "pm_servo_c0_deg = $&pm_c0_deg"
  echo "pm_servo_c4_deg = $&pm_c4_deg"
  echo "pm_servo_c7_deg = $&pm_c7_deg"
  echo "pm_servo_deg = $&pm_deg"
  echo "cas2_margin_v = $&op1.cas2_margin_v"
else
  echo "stab: no servo margin printed, lowest ib $&op1.ib_min_ua uA, tian_ok $&tian_ok"
end
.endc
.end
