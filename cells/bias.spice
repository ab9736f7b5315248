* constant-gm bias
.subckt bias vdd vss en en_n t0 t1 t2 t0n t1n t2n ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8

* size the trim resistor
* r4 is the loop resistance at code 4 and the only value to retune, since every length follows
* from it. Each segment path holds one 10u/0.45u switch in either state, so the three
* on-resistances (ron, typical) come out of the base and the code steps do not depend on them.
* The effective width is w + 12 nm and each head adds 35 ohm at w=1u.
.param r4=23.2k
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
* Each side is a vdta quad branch, an nmos over a pmos with their sources joined and bulks at
* the sources, so the loop holds the series gm of the quad, not that of a lone nmos, at 1/R
* for K = 4. The pmos gates sit at vss and at rtop, which keeps the trim string next to vss.
XMn1 ngate ngate source1 source1 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; the vdta quad nmos
XDiso1 source1 vdd vss isolbox w=6u l=3u
XMp1 vss vss source1 source1 sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; the vdta quad pmos
XMn2 drain2 ngate source2 source2 sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; K = 4 in fingers of XMn1
XDiso2 source2 vdd vss isolbox w=20u l=4u
XMp2 rtop rtop source2 source2 sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; K = 4 in fingers of XMp1
XM3 pgate pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; long L keeps the copies insensitive to vdd
XM4 ngate pgate vdd vdd sg13_hv_pmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; three quarters, XMvc brings the rest

* Hold the drain of XMn2 at ngate, the drain voltage of XMn1, so that drain-induced barrier
* lowering cancels. XMvc runs at a quarter of the current in a quarter of the width of XMcas2
* and returns its current into ngate, which is why XM4 supplies only three quarters.
XMcas2 pgate vcasc drain2 drain2 sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XDiso3 drain2 vdd vss isolbox w=20u l=4u
XMvc vcasc vcasc ngate ngate sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same density as XMcas2
XDiso4 ngate vdd vss isolbox w=6u l=3u
XM7 vcasc pgate vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a quarter of the loop current

* trim the loop resistor
* The switch bulks stay at vss because the whole string sits within 0.3 V of it.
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

* set the replica inputs at mid-rail
XMmidtop mid mid vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 1 uA
XMmidbot midlow midlow mid mid sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same device, so mid is vdd/2
XMmiden midlow en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* copy one output through a replica of biasmir and half a vdta first stage
* The followers of a vdta sit at large Vds and its quad devices at small Vds, so its quad
* current is not a fixed multiple of ib (0.68 to 0.86 of it over the corners). The replica
* repeats every device of that path at the same size and bias, and nmirror settles where the
* replica branch carries the loop current. Every vdta on an output then runs its quad at the
* current of XMn1, whose gm the loop holds.
XMrout rbp nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as an output
XMrdp rbp rbp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; the biasmir devices
XMrcp rbn rbp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMrdn rbn rbn vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrsp rpu rbp vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; the vdta follower devices
XMrfp vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMrsn rnd rbn vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrfn vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDiso5 rnd vdd vss isolbox w=4u l=3u
XMrt rta rta vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; the vdta quad branch
XMrqn rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDiso6 rsa vdd vss isolbox w=6u l=3u
XMrqp rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMrb rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrcpu rpu en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the vdta power-down clamps
XMrcnd rnd en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* compare the replica branch with the loop current
XMsrc nmirror pgate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; copy of XM3
XMrcopy nmirror rba vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of XMrb
XCcomp nmirror vss cap_cmim w=14u l=14u ; dominant pole of the replica loop, start-up stays monotonic

* copy the current to the outputs
XMout1 ib1 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; L=4u, so the copies move 2.4% from 1.0 V to 2.8 V
XMout2 ib2 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout3 ib3 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout4 ib4 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout5 ib5 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout6 ib6 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout7 ib7 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout8 ib8 nmirror vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* kick the loop from zero current
* start is preset high while en is low and held there by XMpullup. With en high, XMkick pulls
* pgate down until a copy of the XMn1 branch sinks more than XMpullup and flips the latch,
* which then draws no current. The copy includes the pmos, because with no current ngate
* still sits near the two thresholds, where a lone nmos would already conduct.
XMpreset start en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpullup start start_n vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 2 uA, half the lowest loop current (4 uA at ss_cold, code 0)
XMsense sensed ngate senses senses sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of XMn1, idle once start is low
XDiso7 senses vdd vss isolbox w=6u l=3u
XMsensep vss vss senses senses sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; copy of XMp1
XMsensec start vcasc sensed sensed sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDiso8 sensed vdd vss isolbox w=6u l=3u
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
XCw_pgate pgate vss cparasitic c=4f
XCw_source1 source1 vss cparasitic c=1f
XCw_source2 source2 vss cparasitic c=2f
XCw_rtop rtop vss cparasitic c=2f
XCw_drain2 drain2 vss cparasitic c=2f
XCw_vcasc vcasc vss cparasitic c=3f
XCw_rtrim0 rtrim0 vss cparasitic c=1f
XCw_rtrim1 rtrim1 vss cparasitic c=1f
XCw_rtrim2 rtrim2 vss cparasitic c=1f
XCw_rseg0 rseg0 vss cparasitic c=1f
XCw_rseg1 rseg1 vss cparasitic c=1f
XCw_rseg2 rseg2 vss cparasitic c=1f
XCw_mid mid vss cparasitic c=2f
XCw_midlow midlow vss cparasitic c=1f
XCw_rbp rbp vss cparasitic c=2f
XCw_rbn rbn vss cparasitic c=2f
XCw_rpu rpu vss cparasitic c=1f
XCw_rnd rnd vss cparasitic c=1f
XCw_rta rta vss cparasitic c=1f
XCw_rsa rsa vss cparasitic c=1f
XCw_rba rba vss cparasitic c=1f
XCw_nmirror nmirror vss cparasitic c=5f
XCw_start start vss cparasitic c=1f
XCw_sensed sensed vss cparasitic c=1f
XCw_senses senses vss cparasitic c=1f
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
