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
XCw_mir_ib_s ib_s vss cparasitic c=5f
XCw_mir_bn_s bn_s vss cparasitic c=5f
XCw_mir_bnc_s bnc_s vss cparasitic c=5f
XCw_mir_bpc_s bpc_s vss cparasitic c=5f
Xvdta_s vdd vss in n1 n1 bn_s ib_s bnc_s bpc_s en en_n vdta_z

* vret cancellation
* Two vdtas with z tied to n hold vc at (vret + vmid)/2 and load only gates, so vmid carries no signal current.
* vdta_c then removes the half of v(vret) that reaches the pin.
Xmir_c vdd vss ib_c bn_c bnc_c bpc_c biasmir
XCw_mir_ib_c ib_c vss cparasitic c=5f
XCw_mir_bn_c bn_c vss cparasitic c=5f
XCw_mir_bnc_c bnc_c vss cparasitic c=5f
XCw_mir_bpc_c bpc_c vss cparasitic c=5f
Xvdta_m1 vdd vss vret vc vc bn_c ib_c bnc_c bpc_c en en_n vdta_z
Xvdta_m2 vdd vss vmid vc vc bn_c ib_c bnc_c bpc_c en en_n vdta_z
Xvdta_c vdd vss vmid vc n1 bn_c ib_c bnc_c bpc_c en en_n vdta_z
XCvc vc vss cap_cmim w=19.87u l=19.87u ; 0.6 pF puts the loop of vdta_m1 and vdta_m2 near 50 to 60 MHz, where it keeps 60 degrees at every corner and code

* ladder
Xg1 vdd vss n1 n3 c1 vmid ib_g1 en en_n bn_g1 gyrator
Xg2 vdd vss n3 n5 c2 vmid ib_g2 en en_n bn_g2 gyrator
Xg3 vdd vss n5 n6 c3 vmid ib_g3 en en_n bn_g3 gyrator
XC1 n1 vss cap_cmim w=22.71u l=22.71u ; 0.86 pF less 53 fF of vdta terminals, switch and wire, less 27 fF of the drawn core (0.82 pF of the ladder, raised 4.5%)
XC3 n3 vss cap_cmim w=45.39u l=45.39u ; 3.21 pF less 45 fF, less 66 fF of two drawn cores (3.07 pF of the ladder, raised 4.5%)
XC5 n5 vss cap_cmim w=43.61u l=43.61u ; 2.97 pF less 45 fF, less 66 fF of two drawn cores (2.25 pF, raised 32%)
XCg1 c1 cb1 cap_cmim w=37.6u l=37.6u ; 2.25 pF less 41 fF and 87 fF of the drawn core, 225 uH at 100 uS
XCg2 c2 cb2 cap_cmim w=44.24u l=44.24u ; 3.07 pF less 41 fF and 87 fF, 307 uH
XCg3 c3 cb3 cap_cmim w=31.18u l=31.18u ; 1.59 pF less 41 fF and 87 fF, 159 uH (0.82 pF, raised 94%)

* The ladder's values are those of the Butterworth ladder retuned for what the drawn core leaves
* at n6 (about 90 fF of port wiring, terminals and switch, and the damper below) and for the
* zeros, which level each gyrator capacitor's admittance off above about 70 MHz. A search over the
* capacitors with the whole filter, in AC runs from the running state at the three corners and
* both temperature extremes, took C1 and Cg1 up a little, C5 up by a third and Cg3 up to nearly
* twice its value, for a stopband that falls faster. A second search over the mismatch samples
* of the three corners held Cg3 and C5 there, where the deviation at ss_cold stays under 0.9 dB.

* cancel the gyrators' excess phase
* Each gyrator capacitor returns to vss through an nmos in triode whose gate sits on its gyrator's
* bias line, so the zero's RC moves with 1/gm of the bias diode. That follows the lag of the
* vdta poles over corners and codes, where a poly resistor would move the wrong way. Each zero device is
* about 2.3 ns at tt, code 4, to cancel the lag of the drawn core. The biasmir diode at l=2u sets a
* Vgs at which a 1u/1u device reads about 21 kohm, 30 kohm divided by the square root of 2.
XMzero1 cb1 bn_g1 vss vss sg13_hv_nmos w=19.34u l=1u ng=2 as=4.35p ad=3.67p ps=25.64u pd=21.24u ; width in proportion to the drawn capacitor, so every zero has one time constant
XMzero2 cb2 bn_g2 vss vss sg13_hv_nmos w=26.49u l=1u ng=2 as=5.96p ad=5.03p ps=32.79u pd=28.39u
XMzero3 cb3 bn_g3 vss vss sg13_hv_nmos w=13.36u l=1u ng=2 as=3.01p ad=2.54p ps=19.66u pd=15.26u

* hold the ladder out of its large-signal oscillation
* A large disturbance (1 to 3 pC into n6, or a power-up without the hold) can throw the ladder into
* a 15 to 18 MHz oscillation in which c1 to c3 swing by 2 to 3.5 V at the fast corner's low codes
* with -40 C, while the resting state itself is damped as designed. A clamp pair from each gyrator
* capacitor node to vmid takes that swing's energy from about 0.8 V on. In use c1 to c3 move by
* at most 0.64 of the pin's signal, so the clamps stay far below their threshold. 10u over 5u held
* the ladder with a 20 kohm damper at n6 but not with the 7 kohm one below (mismatch sample 10 at
* ff_hot with -40 C), four times that width holds it.
XMcu1 c1 c1 vmid vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 76 uA (ss, -40 C) to 0.49 mA (ff, -40 C) at 1.1 V above vmid, source at vmid
XMcl1 vmid vmid c1 vss sg13_hv_nmos w=20u l=0.5u ng=2 as=5.3p ad=3.8p ps=31.06u pd=20.76u ; half the width, its source at c has less body effect
XMcu2 c2 c2 vmid vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMcl2 vmid vmid c2 vss sg13_hv_nmos w=20u l=0.5u ng=2 as=5.3p ad=3.8p ps=31.06u pd=20.76u
XMcu3 c3 c3 vmid vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMcl3 vmid vmid c3 vss sg13_hv_nmos w=20u l=0.5u ng=2 as=5.3p ad=3.8p ps=31.06u pd=20.76u

* load termination
Xmir_l vdd vss ib_l bn_l bnc_l bpc_l biasmir
XCw_mir_ib_l ib_l vss cparasitic c=5f
XCw_mir_bn_l bn_l vss cparasitic c=5f
XCw_mir_bnc_l bnc_l vss cparasitic c=5f
XCw_mir_bpc_l bpc_l vss cparasitic c=5f
Xvdta_l vdd vss vmid n6 n6 bn_l ib_l bnc_l bpc_l en en_n vdta_z
* vdta_l closes its output on its own input at n6, which carries no ladder capacitor. With only
* the node's 210 fF its loop crosses unity near 70 MHz, where vdta_l lags by about 44 degrees.
* The damper puts 400 fF on the node up to about 57 MHz and no less than 7 kohm above it, so the
* loop crosses unity at 30 to 45 MHz whether the core brings 161 fF of port wiring to n6 or none;
* the ladder's values above take its stopband cost back.
XRd6 n6 nd6 vss rppd w=1u l=27.1u b=0 ; 7 kohm, below the termination's 10 kohm, so the loop gain stays under one above the corner
XCd6 nd6 vss cap_cmim w=16.33u l=16.33u ; 400 fF, its corner at 57 MHz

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
