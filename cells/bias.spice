* constant-gm bias
.subckt bias vdd vss en en_n t0 t1 t2 t0n t1n t2n ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 servo servo_fb

* size the trim resistor
* r4 is the loop resistance at code 4 and the only value to retune, since every length follows
* from it. Each segment path holds one 40u/0.45u switch in either state, so the three
* on-resistances (ron, typical) come out of the base and the code steps do not depend on them.
* The effective width is w + 12 nm and each head adds 35 ohm at w=1u.
* The loop runs four quad units in parallel, so r4 and every switch resistance are a quarter of
* those of a one-unit loop. The string is 2u wide to keep the area, and so the mismatch, of the
* one-unit string.
* Binary segments alone change R by the same amount on every even step, which makes the step
* at code 0 about half that at code 7. With t2 high a shunt of 5.12 r4 therefore lies across
* the whole string, and the segments hold every code step near a constant ratio of the cutoff
* (7.5 to 11.5% in the sweeps). R spans 0.770 in ln from code 0 to code 7, so the cutoff spans
* about 0.66: the spread over the corners and temperature extremes with three sigma of mismatch
* left at each end code.
.param r4=13.66k
.param ron=35
.param ronshunt=175
.param rsheet=260
.param rend=17.5
.param wres=2u
.param rbase={0.8306*r4-3*ron}
.param lbase={(rbase-2*rend)*(wres+0.012u)/rsheet}
.param lseg0={(0.1294*r4-2*rend)*(wres+0.012u)/rsheet}
.param lseg1={(0.2828*r4-2*rend)*(wres+0.012u)/rsheet}
.param lseg2={(0.3007*r4-2*rend)*(wres+0.012u)/rsheet}
.param lshunt={(5.1187*r4-ronshunt-2*rend)*(wres+0.012u)/rsheet}

* Every isolbox and every n-well of a bulk-at-source pmos has the size of the drawn device,
* measured on the kit's Magic generators and checked clean with the kit's KLayout DRC. In um, an
* isolbox is w = ng*(L+0.38)+4.12 by l = W/ng+4.28, and an n-well is ng*(L+0.38)+2.56 by W/ng+2.72.
* Each n-well junction is a load from the kit's deep n-well diode figures, because signoff takes
* no ddnwpsub device.

* close the beta multiplier loop
* Each side is a vdta quad branch, an nmos over a pmos with their sources joined and bulks at
* the sources, so the loop holds the series gm of the quad, not that of a lone nmos, at 1.5/R
* for K = 16. The pmos gates sit at vss and at rtop, which keeps the trim string next to vss.
* K = 16 rather than 4 puts three quarters of the overdrive across R instead of half, and the
* offsets of the loop devices then move gm 40% less. Every loop device has four times the
* fingers of one quad unit, which averages their offsets over four.
XMn1 ngate ngate source1 source1 sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; four vdta quad nmos units
XDiso1 source1 vdd vss isolbox w=7.64u l=8.28u
XMp1 vss vss source1 source1 sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; four vdta quad pmos units
XCnwsource1 source1 vss cparasitic c=23.6f
XMn2 drain2 ngate source2 source2 sg13_hv_nmos w=256u l=0.5u ng=64 as=49.84p ad=48.64p ps=288.92u pd=280.32u ; K = 16 in fingers of XMn1
XDiso2 source2 vdd vss isolbox w=60.44u l=8.28u
XMp2 rtop rtop source2 source2 sg13_hv_pmos w=640u l=0.5u ng=64 as=124.6p ad=121.6p ps=684.92u pd=664.32u ; K = 16 in fingers of XMp1
XCnwsource2 source2 vss cparasitic c=180.4f
XM3 pgate pgate vdd vdd sg13_hv_pmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u ; long L keeps the copies insensitive to vdd, 16u a unit for the Vds margin of XMcas2 at ss_cold
XM4 ngate pgate vdd vdd sg13_hv_pmos w=48u l=2u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u ; three quarters, XMvc brings the rest

* Hold the drain of XMn2 at ngate, the drain voltage of XMn1, so that drain-induced barrier
* lowering cancels. XMvc runs at a quarter of the current in a quarter of the width of XMcas2
* and returns its current into ngate, which is why XM4 supplies only three quarters.
XMcas2 pgate vcasc drain2 drain2 sg13_hv_nmos w=256u l=0.5u ng=64 as=49.84p ad=48.64p ps=288.92u pd=280.32u
XDiso3 drain2 vdd vss isolbox w=60.44u l=8.28u
XMvc vcasc vcasc ngate ngate sg13_hv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XDiso4 ngate vdd vss isolbox w=18.2u l=8.28u
XM7 vcasc pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; a quarter of the loop current

* trim the loop resistor
* The switch bulks stay at vss because the whole string sits within 0.3 V of it.
XRbase rtop rtrim0 vss rppd w={wres} l={lbase} b=0
XRseg0 rtrim0 rseg0 vss rppd w={wres} l={lseg0} b=0
XMseg0 rseg0 t0n rtrim1 vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; about 35 ohm, four fingers of the one-unit switch, on while the segment counts
XMbyp0 rtrim0 t0 rtrim1 vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; shorts the segment when t0 is 1
XRseg1 rtrim1 rseg1 vss rppd w={wres} l={lseg1} b=0
XMseg1 rseg1 t1n rtrim2 vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMbyp1 rtrim1 t1 rtrim2 vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRseg2 rtrim2 rseg2 vss rppd w={wres} l={lseg2} b=0
XMseg2 rseg2 t2n vss vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMbyp2 rtrim2 t2 vss vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRshunt rtop rshunt vss rppd w={wres} l={lshunt} b=0
XMshunt rshunt t2 vss vss sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; about 175 ohm, 0.25% of the shunt

* set the replica inputs at mid-rail
XMmidtop mid mid vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 1 uA
XMmidbot midlow midlow mid mid sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same device, so mid is vdd/2
XCnwmid mid vss cparasitic c=29f
XMmiden midlow en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* copy one output through replicas of biasmir and of half a vdta first stage
* The followers of a vdta sit at large Vds and its quad devices at small Vds, so its quad
* current is not a fixed multiple of ib (0.68 to 0.86 of it over the corners). The replica
* repeats every device of that path at the same size and bias, down to the isolation and
* n-well lines, and servo settles where the replica quads carry the loop current. The copies of
* each group share their nodes, so their mismatch averages. Biasmir copies, followers and quads
* drive only gates, so each group has its own count, weighted by its share of the gm error and
* its current: 3 biasmir, 8 pmos follower, 20 nmos follower and 12 quad copies.

* replica biasmir copies
XMrout1 rbp servo_fb vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as an output
XMrdp1 rbp rbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMdp
XMrcp1 rbn rbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMcp
XMrdn1 rbn rbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdn
XMrout2 rbp servo_fb vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as an output
XMrdp2 rbp rbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMdp
XMrcp2 rbn rbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMcp
XMrdn2 rbn rbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdn
XMrout3 rbp servo_fb vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as an output
XMrdp3 rbp rbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMdp
XMrcp3 rbn rbp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XMcp
XMrdn3 rbn rbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMdn

* pmos follower copies
XMrsp1 rpu rbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMs1pu
XMrfp1 vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as XMf1pu
XCnwfp1 rpu vss cparasitic c=10.6f
XMrsp2 rpu rbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMs1pu
XMrfp2 vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as XMf1pu
XCnwfp2 rpu vss cparasitic c=10.6f
XMrsp3 rpu rbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMs1pu
XMrfp3 vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as XMf1pu
XCnwfp3 rpu vss cparasitic c=10.6f
XMrsp4 rpu rbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMs1pu
XMrfp4 vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as XMf1pu
XCnwfp4 rpu vss cparasitic c=10.6f
XMrsp5 rpu rbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMs1pu
XMrfp5 vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as XMf1pu
XCnwfp5 rpu vss cparasitic c=10.6f
XMrsp6 rpu rbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMs1pu
XMrfp6 vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as XMf1pu
XCnwfp6 rpu vss cparasitic c=10.6f
XMrsp7 rpu rbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMs1pu
XMrfp7 vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as XMf1pu
XCnwfp7 rpu vss cparasitic c=10.6f
XMrsp8 rpu rbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMs1pu
XMrfp8 vss mid rpu rpu sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as XMf1pu
XCnwfp8 rpu vss cparasitic c=10.6f

* nmos follower copies
XMrsn1 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn1 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn1 rnd vdd vss isolbox w=5u l=6.28u
XMrsn2 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn2 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn2 rnd vdd vss isolbox w=5u l=6.28u
XMrsn3 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn3 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn3 rnd vdd vss isolbox w=5u l=6.28u
XMrsn4 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn4 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn4 rnd vdd vss isolbox w=5u l=6.28u
XMrsn5 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn5 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn5 rnd vdd vss isolbox w=5u l=6.28u
XMrsn6 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn6 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn6 rnd vdd vss isolbox w=5u l=6.28u
XMrsn7 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn7 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn7 rnd vdd vss isolbox w=5u l=6.28u
XMrsn8 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn8 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn8 rnd vdd vss isolbox w=5u l=6.28u
XMrsn9 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn9 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn9 rnd vdd vss isolbox w=5u l=6.28u
XMrsn10 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn10 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn10 rnd vdd vss isolbox w=5u l=6.28u
XMrsn11 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn11 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn11 rnd vdd vss isolbox w=5u l=6.28u
XMrsn12 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn12 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn12 rnd vdd vss isolbox w=5u l=6.28u
XMrsn13 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn13 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn13 rnd vdd vss isolbox w=5u l=6.28u
XMrsn14 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn14 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn14 rnd vdd vss isolbox w=5u l=6.28u
XMrsn15 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn15 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn15 rnd vdd vss isolbox w=5u l=6.28u
XMrsn16 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn16 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn16 rnd vdd vss isolbox w=5u l=6.28u
XMrsn17 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn17 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn17 rnd vdd vss isolbox w=5u l=6.28u
XMrsn18 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn18 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn18 rnd vdd vss isolbox w=5u l=6.28u
XMrsn19 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn19 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn19 rnd vdd vss isolbox w=5u l=6.28u
XMrsn20 rnd rbn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as XMs1pd
XMrfn20 vdd mid rnd rnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMf1pd
XDifn20 rnd vdd vss isolbox w=5u l=6.28u

* quad branch copies, each fed by one XM3 unit
XMsrc1 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn1 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn1 rsa vdd vss isolbox w=5u l=8.28u
XMrqp1 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp1 rsa vss cparasitic c=15.8f
XMrb1 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc2 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn2 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn2 rsa vdd vss isolbox w=5u l=8.28u
XMrqp2 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp2 rsa vss cparasitic c=15.8f
XMrb2 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc3 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn3 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn3 rsa vdd vss isolbox w=5u l=8.28u
XMrqp3 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp3 rsa vss cparasitic c=15.8f
XMrb3 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc4 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn4 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn4 rsa vdd vss isolbox w=5u l=8.28u
XMrqp4 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp4 rsa vss cparasitic c=15.8f
XMrb4 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc5 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn5 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn5 rsa vdd vss isolbox w=5u l=8.28u
XMrqp5 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp5 rsa vss cparasitic c=15.8f
XMrb5 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc6 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn6 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn6 rsa vdd vss isolbox w=5u l=8.28u
XMrqp6 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp6 rsa vss cparasitic c=15.8f
XMrb6 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc7 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn7 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn7 rsa vdd vss isolbox w=5u l=8.28u
XMrqp7 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp7 rsa vss cparasitic c=15.8f
XMrb7 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc8 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn8 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn8 rsa vdd vss isolbox w=5u l=8.28u
XMrqp8 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp8 rsa vss cparasitic c=15.8f
XMrb8 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc9 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn9 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn9 rsa vdd vss isolbox w=5u l=8.28u
XMrqp9 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp9 rsa vss cparasitic c=15.8f
XMrb9 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc10 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn10 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn10 rsa vdd vss isolbox w=5u l=8.28u
XMrqp10 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp10 rsa vss cparasitic c=15.8f
XMrb10 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc11 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn11 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn11 rsa vdd vss isolbox w=5u l=8.28u
XMrqp11 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp11 rsa vss cparasitic c=15.8f
XMrb11 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc12 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit
XMrqn12 rta rpu rsa rsa sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMq1an
XDiqn12 rsa vdd vss isolbox w=5u l=8.28u
XMrqp12 rba rnd rsa rsa sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMq1ap
XCnwqp12 rsa vss cparasitic c=15.8f
XMrb12 rba rba vss vss sg13_hv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; as XMb1a
XMsrc13 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit, makes up the XMsink current
XMsrc14 rta pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; one XM3 unit, makes up the XMsink current

* clamp the shared follower nodes in power-down
XMrcpu1 rpu en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMc1pu
XMrcnd1 rnd en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* feed the replica quads from copies of the loop current
* One XM3 unit for each quad copy feeds rta, and XMcg passes what the quads do not take into
* servo, so no nmos mirror stands between the two currents. XMcg holds rta where the vdta's
* diode XMt1a holds its quad drain, from a diode copy XMrt at the loop current and a stacked
* diode XMcgb at the density of XMcg. The stack takes its current from the loop, not from the
* replica, which would leave a second state with servo low and XMcg off.
* XMsink draws about two quad currents, a sixth of the quad diodes' W/L, and two more XM3 units
* (XMsrc13, XMsrc14) make them up. XMcg's gm then puts the pole at rta well above the servo
* crossover, and servo falls back from its start-up overshoot within the budget.
XMcg servo vbp rta vdd sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; runs at the XMsink current, at XMcgb's density
XMrt rtg rtg vdd vdd sg13_hv_pmos w=6u l=0.45u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u ; the vdta quad diode
XMcgb vbp vbp rtg vdd sg13_hv_pmos w=8u l=1u ng=8 as=1.92p ad=1.92p ps=12.48u pd=12.48u ; XMcg's density at the loop current
XMtbn vbp ngate tbs tbs sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one XMn1 unit, so the stack runs at the current of a unit
XDiso11 tbs vdd vss isolbox w=5u l=8.28u
XMtbp vss vss tbs tbs sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; copy of XMp1
XCnwtbs tbs vss cparasitic c=15.8f
XMsink servo rba vss vss sg13_hv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; two quad currents, keeps XMcg on and sets the pole at rta
XCcomp servo vss cap_cmim w=100u l=100u ; dominant pole of the replica servo, grown with the twelve quad copies and the 2u replica biasmir

* copy the current to the outputs
XMout1 ib1 servo vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; L=4u, so the copies move 2.4% from 1.0 V to 2.8 V
XMout2 ib2 servo vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout3 ib3 servo vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout4 ib4 servo vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout5 ib5 servo vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout6 ib6 servo vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout7 ib7 servo vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMout8 ib8 servo vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* kick the loop from zero current
* start is preset high while en is low and held there by XMpullup. With en high, XMkick pulls
* pgate down until a copy of the XMn1 branch sinks more than XMpullup and flips the latch,
* which then draws no current. The copy includes the pmos, because with no current ngate
* still sits near the two thresholds, where a lone nmos would already conduct.
XMpreset start en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpullup start start_n vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 2 uA, half the lowest loop current (4 uA at ss_cold, code 0)
XMsense sensed ngate senses senses sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one XMn1 unit, idle once start is low
XDiso7 senses vdd vss isolbox w=5u l=8.28u
XMsensep vss vss senses senses sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; copy of XMp1
XCnwsenses senses vss cparasitic c=15.8f
XMsensec start vcasc sensed sensed sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDiso8 sensed vdd vss isolbox w=5u l=8.28u
XMinvp start_n start vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn start_n start vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMkick pgate start kick vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L limits the kick current, four times the width for the four loop units on pgate
XMkicken kick en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Couple start to vdd and start_n to vss so that a supply ramp with en already high powers
* up the latch in its starting state.
XCstart vdd start cap_cmim w=5u l=5u
XCstart_n start_n vss cap_cmim w=5u l=5u

* clamp the gate lines in power-down
XMclamp1 pgate en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclamp2 ngate en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclamp3 servo en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
XCw_rshunt rshunt vss cparasitic c=1f
XCw_mid mid vss cparasitic c=2f
XCw_midlow midlow vss cparasitic c=1f
XCw_rbp rbp vss cparasitic c=2f
XCw_rbn rbn vss cparasitic c=2f
XCw_rpu rpu vss cparasitic c=1f
XCw_rnd rnd vss cparasitic c=1f
XCw_rta rta vss cparasitic c=2f
XCw_rtg rtg vss cparasitic c=1f
XCw_vbp vbp vss cparasitic c=1f
XCw_tbs tbs vss cparasitic c=1f
XCw_rsa rsa vss cparasitic c=1f
XCw_rba rba vss cparasitic c=1f
XCw_servo servo vss cparasitic c=5f
XCw_servo_fb servo_fb vss cparasitic c=1f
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
