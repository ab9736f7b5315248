* constant-gm bias
.subckt bias vdd vss en en_n t0 t1 t2 t0n t1n t2n ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8

* size the trim resistor
* r4 is the loop resistance at code 4 and the only value to retune, since every length follows
* from it. Each segment path holds one 10u/0.45u switch in either state, so the three
* on-resistances (ron, typical) come out of the base and the code steps do not depend on them.
* The effective width is w + 12 nm and each head adds 35 ohm at w=1u.
.param r4=8.96k
.param ron=140
.param rsheet=260
.param rend=35
.param wres=1u
.param rbase={0.775*r4-3*ron}
.param lbase={(rbase-2*rend)*(wres+0.012u)/rsheet}
.param lseg0={(0.075*r4-2*rend)*(wres+0.012u)/rsheet}
.param lseg1={(0.15*r4-2*rend)*(wres+0.012u)/rsheet}
.param lseg2={(0.30*r4-2*rend)*(wres+0.012u)/rsheet}

* close the beta multiplier loop
XM1 drain1 ngate vss vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; reference device, two 2u/0.5u fingers of 5 uA like the vdta follower
XM2 drain2 ngate rtop rtop sg13_hv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; K = 4, same fingers as XM1
XDiso2 rtop vdd vss isolbox w=10u l=10u

* Cascode XM1 and XM2 so that both drains sit near 0.3 V. Without the cascodes the
* drain-induced barrier lowering of XM2 at L=0.5u adds to the 0.1 V across the resistor,
* and ib moves by 15% over the supply range.
XMcas1 ngate vcasc drain1 drain1 sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; same density as XM1
XDiso3 drain1 vdd vss isolbox w=10u l=10u
XMcas2 pgate vcasc drain2 drain2 sg13_hv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; same density as XM2, so XM2 sees the drain voltage of XM1
XDiso4 drain2 vdd vss isolbox w=10u l=10u
XM3 pgate pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long L keeps the 1:1 mirror insensitive to vdd
XM4 ngate pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* trim the loop resistor
* The switch bulks stay at vss because the whole string sits within 0.15 V of it.
XRbase rtop rtrim0 vss rppd w={wres} l={lbase} b=0
XRseg0 rtrim0 rseg0 vss rppd w={wres} l={lseg0} b=0
XMseg0 rseg0 t0n rtrim1 vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 140 ohm, on while the segment counts
XMbyp0 rtrim0 t0 rtrim1 vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; shorts the segment when t0 is 1
XRseg1 rtrim1 rseg1 vss rppd w={wres} l={lseg1} b=0
XMseg1 rseg1 t1n rtrim2 vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbyp1 rtrim1 t1 rtrim2 vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRseg2 rtrim2 rseg2 vss rppd w={wres} l={lseg2} b=0
XMseg2 rseg2 t2n vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbyp2 rtrim2 t2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* bias the cascode gates
XM7 vcasc pgate vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a quarter of the loop current
XMvc vcasc vcasc vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overdrive above the cascodes' sets the 0.3 V drains

* copy the loop current to the outputs
XM5 nmirror pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of XM4 at a similar drain voltage
XM6 nmirror nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; L=4u, so the copies move 2.4% from 1.0 V to 2.8 V
XMout1 ib1 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout2 ib2 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout3 ib3 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout4 ib4 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout5 ib5 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout6 ib6 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout7 ib7 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout8 ib8 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* kick the loop from zero current
* start is preset high while en is low and held there by XMpullup. With en high, XMkick pulls
* pgate down until the cascoded copy of XM1 sinks more than XMpullup and flips the latch,
* which then draws no current. The copy senses current, not ngate, because ngate rises to vdd
* with no current while vcasc is still low.
XMpreset start en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpullup start start_n vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 2 uA, under half the lowest loop current (ss_cold, code 0)
XMsense sense ngate vss vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; full copy of XM1, idle once start is low
XMsensec start vcasc sense sense sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDiso5 sense vdd vss isolbox w=10u l=10u
XMinvp start_n start vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn start_n start vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMkick pgate start kick vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L limits the kick current
XMkicken kick en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Couple start to vdd and start_n to vss so that a supply ramp with en already high powers
* up the latch in its starting state.
XCstart vdd start cap_cmim w=5u l=5u
XCstart_n start_n vss cap_cmim w=5u l=5u

* clamp the gate lines in power-down
XMclamp1 pgate en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclamp2 ngate en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclamp3 nmirror en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclamp4 vcasc en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* add wire loads
XCw_ngate ngate vss cparasitic c=3f
XCw_pgate pgate vss cparasitic c=3f
XCw_rtop rtop vss cparasitic c=2f
XCw_drain1 drain1 vss cparasitic c=1f
XCw_drain2 drain2 vss cparasitic c=2f
XCw_vcasc vcasc vss cparasitic c=3f
XCw_rtrim0 rtrim0 vss cparasitic c=1f
XCw_rtrim1 rtrim1 vss cparasitic c=1f
XCw_rtrim2 rtrim2 vss cparasitic c=1f
XCw_rseg0 rseg0 vss cparasitic c=1f
XCw_rseg1 rseg1 vss cparasitic c=1f
XCw_rseg2 rseg2 vss cparasitic c=1f
XCw_nmirror nmirror vss cparasitic c=5f
XCw_start start vss cparasitic c=1f
XCw_sense sense vss cparasitic c=1f
XCw_start_n start_n vss cparasitic c=1f
XCw_kick kick vss cparasitic c=1f
XCw_en en vss cparasitic c=3f
XCw_en_n en_n vss cparasitic c=3f
XCw_t0 t0 vss cparasitic c=2f
XCw_t1 t1 vss cparasitic c=2f
XCw_t2 t2 vss cparasitic c=2f
XCw_t0n t0n vss cparasitic c=2f
XCw_t1n t1n vss cparasitic c=2f
XCw_t2n t2n vss cparasitic c=2f
XCw_ib1 ib1 vss cparasitic c=2f
XCw_ib2 ib2 vss cparasitic c=2f
XCw_ib3 ib3 vss cparasitic c=2f
XCw_ib4 ib4 vss cparasitic c=2f
XCw_ib5 ib5 vss cparasitic c=2f
XCw_ib6 ib6 vss cparasitic c=2f
XCw_ib7 ib7 vss cparasitic c=2f
XCw_ib8 ib8 vss cparasitic c=2f
.ends bias
