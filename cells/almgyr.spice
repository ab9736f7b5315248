* almgyr receive filter
.subckt almgyr vdd vddd vss in out bias_en bias_en_n hold hold_n t0 t1 t2 t0n t1n t2n

* level shifters from the sequencer
Xls_en vddd vdd vss bias_en bias_en_n en en_n lshift
Xls_hold vddd vdd vss hold hold_n h hn lshift
Xls_t0 vddd vdd vss t0 t0n tv0 tv0n lshift
Xls_t1 vddd vdd vss t1 t1n tv1 tv1n lshift
Xls_t2 vddd vdd vss t2 t2n tv2 tv2n lshift

* bias and references
Xbias vdd vss en en_n tv0 tv1 tv2 tv0n tv1n tv2n ib_g1 ib_g2 ib_g3 ib_s ib_l ib_c ib_ref ib_out bias_servo bias_servo bias
Xref vdd vss en en_n ib_ref vmid vret vret refbuf
Xterm in vret vss term50

* source termination, driven from the pin
Xmir_s vdd vss ib_s bn_s bnc_s bpc_s biasmir
Xvdta_s vdd vss in n1 n1 bn_s ib_s bnc_s bpc_s en en_n vdta_z

* vret cancellation
* Two vdtas with z tied to n hold vc at (vret + vmid)/2 and load only gates, so vmid carries no signal current.
* vdta_c then removes the half of v(vret) that reaches the pin.
Xmir_c vdd vss ib_c bn_c bnc_c bpc_c biasmir
Xvdta_m1 vdd vss vret vc vc bn_c ib_c bnc_c bpc_c en en_n vdta_z
Xvdta_m2 vdd vss vmid vc vc bn_c ib_c bnc_c bpc_c en en_n vdta_z
Xvdta_c vdd vss vmid vc n1 bn_c ib_c bnc_c bpc_c en en_n vdta_z
XCvc vc vss cap_cmim w=12.83u l=12.83u ; 0.25 pF puts the loop of vdta_m1 and vdta_m2 near 110 MHz, below the cascode poles

* ladder
Xg1 vdd vss n1 n3 c1 vmid ib_g1 en en_n bn_g1 gyrator
Xg2 vdd vss n3 n5 c2 vmid ib_g2 en en_n bn_g2 gyrator
Xg3 vdd vss n5 n6 c3 vmid ib_g3 en en_n bn_g3 gyrator
XC1 n1 vss cap_cmim w=22.56u l=22.56u ; 0.82 pF less 53 fF of vdta terminals, switch and wire
XC3 n3 vss cap_cmim w=44.85u l=44.85u ; 3.07 pF less 45 fF
XC5 n5 vss cap_cmim w=38.29u l=38.29u ; 2.25 pF less 45 fF
XCg1 c1 cb1 cap_cmim w=38.32u l=38.32u ; 2.25 pF less 41 fF, 225 uH at 100 uS
XCg2 c2 cb2 cap_cmim w=44.88u l=44.88u ; 3.07 pF less 41 fF, 307 uH
XCg3 c3 cb3 cap_cmim w=22.74u l=22.74u ; 0.82 pF less 41 fF, 82 uH

* cancel the gyrators' excess phase
* Each gyrator capacitor returns to vss through an nmos in triode whose gate sits on its gyrator's
* bias line, so the zero's RC moves with 1/gm of the bias diode. That follows the lag of the
* vdta poles over corners and codes, where a poly resistor would move the wrong way. Each zero device is
* about 1.07 ns at tt, code 4 (a 1u/1u device reads 30 kohm there).
XMzero1 cb1 bn_g1 vss vss sg13_hv_nmos w=49.6u l=1u ng=8 as=11.3p ad=9.42p ps=65.64u pd=52.64u ; 600 ohm with 2.25 pF
XMzero2 cb2 bn_g2 vss vss sg13_hv_nmos w=66.4u l=1u ng=8 as=15.1p ad=12.6p ps=86.64u pd=69.44u ; 450 ohm with 3.07 pF
XMzero3 cb3 bn_g3 vss vss sg13_hv_nmos w=17.2u l=1u ng=2 as=5.85p ad=3.27p ps=35.76u pd=17.96u ; 1.74 kohm with 0.82 pF

* load termination
Xmir_l vdd vss ib_l bn_l bnc_l bpc_l biasmir
Xvdta_l vdd vss vmid n6 n6 bn_l ib_l bnc_l bpc_l en en_n vdta_z

* precharge switches
Xh_n1 vdd vss n1 vret h hn holdsw
Xh_n3 vdd vss n3 vret h hn holdsw
Xh_n5 vdd vss n5 vret h hn holdsw
Xh_n6 vdd vss n6 vret h hn holdsw
Xh_c1 vdd vss c1 vret h hn holdsw
Xh_c2 vdd vss c2 vret h hn holdsw
Xh_c3 vdd vss c3 vret h hn holdsw

* output
Xout vdd vss n6 out ib_out outbuf

* wire loads
XCw_in in vss cparasitic c=20f
XCw_n1 n1 vss cparasitic c=15f
XCw_n3 n3 vss cparasitic c=20f
XCw_n5 n5 vss cparasitic c=20f
XCw_n6 n6 vss cparasitic c=15f
XCw_c1 c1 vss cparasitic c=10f
XCw_c2 c2 vss cparasitic c=10f
XCw_c3 c3 vss cparasitic c=10f
XCw_cb1 cb1 vss cparasitic c=5f
XCw_cb2 cb2 vss cparasitic c=5f
XCw_cb3 cb3 vss cparasitic c=5f
XCw_bn_g1 bn_g1 vss cparasitic c=5f
XCw_bn_g2 bn_g2 vss cparasitic c=5f
XCw_bn_g3 bn_g3 vss cparasitic c=5f
XCw_vmid vmid vss cparasitic c=40f
XCw_vret vret vss cparasitic c=40f
XCw_vc vc vss cparasitic c=5f
XCw_out out vss cparasitic c=20f
XCw_en en vss cparasitic c=10f
XCw_en_n en_n vss cparasitic c=10f
XCw_h h vss cparasitic c=20f
XCw_hn hn vss cparasitic c=20f
XCw_ib_g1 ib_g1 vss cparasitic c=10f
XCw_ib_g2 ib_g2 vss cparasitic c=10f
XCw_ib_g3 ib_g3 vss cparasitic c=10f
XCw_ib_s ib_s vss cparasitic c=10f
XCw_ib_l ib_l vss cparasitic c=10f
XCw_ib_c ib_c vss cparasitic c=10f
XCw_ib_ref ib_ref vss cparasitic c=10f
XCw_ib_out ib_out vss cparasitic c=10f
.ends almgyr
