* mid-rail reference buffer
.subckt refbuf vdd vss en en_n ib vmid vret fb
* Junction areas of multi-finger devices follow the kit's own rule of 0.34u outer and 0.38u shared diffusion strips.

* mirror the 10 uA reference
XMref ib ib vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one 8u finger, so every copy carries twice its width's share of ib
XMpn nb ib vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA
XMnref nb nb vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA diode, 4u unit of every nmos mirror
XMtail tail nb vss vss sg13_hv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; 30 uA
XMpab x ib vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 10 uA into the class-AB control
XMnab y nb vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 10 uA out of it, matched to XMpab
XMpsn bn ib vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 uA
XMnsp bp nb vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA

* sense fb against the amplifier reference
XM1 d1 fb tail tail sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; gm 300 uS at 15 uA for the output impedance
XM2 x vamp tail tail sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XDiso_pair tail vdd vss isolbox w=26.2u l=14.28u ; bulk at the tail keeps 0.76 V on the tail at ss_cold, drawn size of both pairs in one deep n-well
XM3 d1 d1 vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; kept small for a high mirror pole
XM4 x d1 vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* bias the class-AB control
XMps1 sp1 sp1 vdd vdd sg13_hv_pmos w=24u l=0.4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u ; sets 75 uA in XMp at rest
XMps2 bp bp sp1 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half of XMb1 at half its current
XMns1 sn1 sn1 vss vss sg13_hv_nmos w=12u l=0.45u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; sets 75 uA in XMn at rest
XMns2 bn bn sn1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of XMb2 at half its current

* hold both output gates apart by the floating control
XMb1 y bp x vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA at rest, bulk at vdd like XMps2
XMb2 x bn y vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA at rest, bulk at vss like XMns2

* drive vret push-pull
XMp vret x vdd vdd sg13_hv_pmos w=384u l=0.4u ng=24 as=77.76p ad=72.96p ps=425.72u pd=393.12u ; moderate inversion at rest (gm/Id 14 to 28 over the corners), 3 mA at 1.1 V
XMn vret y vss vss sg13_hv_nmos w=192u l=0.45u ng=24 as=38.88p ad=36.48p ps=217.72u pd=201.12u ; moderate inversion at rest, as XMp, 3 mA at 1.0 V

* compensate both gates from vret
* The 7 kohm in series with each Miller capacitor puts a zero near the pole of the 12.3 pF hold load.
* That margin counts on the 3 kohm of every closed holdsw, and a bare 12.3 pF on vret would leave only about 35 degrees.
XCc1 vret cx cap_cmim w=17.27u l=17.27u ; 0.45 pF
XRz1 cx x vss rppd w=1u l=26.97u b=0 ; 7 kohm
XCc2 vret cy cap_cmim w=17.27u l=17.27u
XRz2 cy y vss rppd w=1u l=26.97u b=0

* divide the supply to vmid
* Open both ends in power-down, because the clamps of the gyrator capacitor nodes reach vmid from
* vret, which follows the pin while the hold switches are closed. vmid then floats on leakage
* within about 0.6 V of the pin and settles from there with 70 ns. vmid serves the ladder alone,
* because the input pair's gate capacitance would couple vret back into it.
XMsw top en_n vdd vdd sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; 120 ohm, taken off XRtop
XRtop top vmid vss rppd w=1u l=154.03u b=0 ; 39.88 kohm
XRbot vmid bot vss rppd w=1u l=153.95u b=0 ; 39.86 kohm, 41 uA at 3.3 V
XMsw_bot bot en vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 140 ohm, taken off XRbot
XCmid vmid vss cap_cmim w=48.25u l=48.25u ; 3.5 pF, 34 uVrms to 10 MHz

* divide the supply again for the amplifier input
* The amplifier's own reference takes the ripple that vret couples through the pair, and vdta_c cancels what that does to vret.
XMsw_amp top_amp en_n vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 480 ohm, taken off XRtop_amp
XRtop_amp top_amp vamp vss rppd w=1u l=384.8u b=0 ; 99.5 kohm
XRbot_amp vamp vss vss rppd w=1u l=386.6u b=0 ; 100 kohm, 16.5 uA at 3.3 V
XCamp vamp vss cap_cmim w=25.77u l=25.77u ; 1 pF, settles with 50 ns

* clamp every bias in power-down
XMoff_ib ib en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_nb nb en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_x x en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_y y en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_bp bp en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_bn bn en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCw_ib ib vss cparasitic c=2f
XCw_nb nb vss cparasitic c=2f
XCw_tail tail vss cparasitic c=2f
XCw_d1 d1 vss cparasitic c=1f
XCw_x x vss cparasitic c=3f
XCw_cx cx vss cparasitic c=1f
XCw_y y vss cparasitic c=3f
XCw_cy cy vss cparasitic c=1f
XCw_bp bp vss cparasitic c=1f
XCw_bn bn vss cparasitic c=1f
XCw_sp1 sp1 vss cparasitic c=1f
XCw_sn1 sn1 vss cparasitic c=1f
XCw_top top vss cparasitic c=1f
XCw_bot bot vss cparasitic c=1f
XCw_vmid vmid vss cparasitic c=5f
XCw_vamp vamp vss cparasitic c=3f
XCw_top_amp top_amp vss cparasitic c=1f
XCw_vret vret vss cparasitic c=5f
XCw_fb fb vss cparasitic c=2f
XCw_en en vss cparasitic c=2f
XCw_en_n en_n vss cparasitic c=2f
.ends refbuf
