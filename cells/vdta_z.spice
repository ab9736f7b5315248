* vdta with its first stage only, for the terminations
.subckt vdta_z vdd vss p n z bn bp bnc bpc en en_n

* stage 1 followers on p
XMf1pu vss p pu1 pu1 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half the quad pmos at half its current, so the loop sets 10 uA
XCnw1pu pu1 vss cparasitic c=10.6f ; junction of its own 3.44 x 7.72 um n-well at 2.65 V, from the kit deep n-well diode
XMs1pu pu1 bp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA, half the 8u/2u bias diode
XMf1pd vdd p pd1 pd1 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same density as the bias reference device
XMs1pd pd1 bn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; 5 uA off the 4u/2u bias diode, 15% wider because the long copy gains less from its higher Vds
XDi1pd pd1 vdd vss isolbox w=5u l=6.28u ; smallest deep n-well that passes the kit DRC round the guarded device

* stage 1 followers on n
XMf1nu vss n nu1 nu1 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCnw1nu nu1 vss cparasitic c=10.6f
XMs1nu nu1 bp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf1nd vdd n nd1 nd1 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1nd nd1 bn vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XDi1nd nd1 vdd vss isolbox w=5u l=6.28u

* stage 1 quad, branch a rises with p-n
XMt1a ta1c ta1 vdd vdd sg13_hv_pmos w=4u l=0.6u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; the mirror pole sets most of the excess phase, so 0.6u at a third less width
XMt1ac ta1 bpc ta1c vdd sg13_hv_pmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; in triode, holds the diode drain near its copy's; half width for phase
XMq1an ta1 pu1 sa1 sa1 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the follower, 10 uA quiescent
XDi1a sa1 vdd vss isolbox w=5u l=8.28u ; drawn size, as the followers
XMq1ap ba1 nd1 sa1 sa1 sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; twice the follower, gm close to the nmos
XCnw1a sa1 vss cparasitic c=15.8f ; 3.44 x 12.72 um n-well at 1.65 V
XMb1a ba1 ba1 vss vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; balances branch b

* stage 1 quad, branch b rises with n-p
XMt1b tb1 tb1 vdd vdd sg13_hv_pmos w=4u l=0.6u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; balances branch a, so z carries no systematic offset
XMq1bn tb1 nu1 sb1 sb1 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDi1b sb1 vdd vss isolbox w=5u l=8.28u
XMq1bp bb1 pd1 sb1 sb1 sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCnw1b sb1 vss cparasitic c=15.8f
XMb1b bb1c bb1 vss vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 1u against mismatch, the output cascodes give the output resistance
XMb1bc bb1 bnc bb1c vss sg13_hv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as XMt1ac

* stage 1 output
* The cascodes hold each copy at the Vds of its diode, which cancels the copy's length modulation.
XMz1p zp ta1 vdd vdd sg13_hv_pmos w=5u l=0.6u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; five 1u fingers on the diode's four, so gm per quad current rises by a quarter
XMz1pc z bpc zp vdd sg13_hv_pmos w=7.5u l=0.45u ng=5 as=1.65p ad=1.65p ps=11.2u pd=11.2u ; the copy's width
XMz1n zn bb1 vss vss sg13_hv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; five 1u fingers on the diode's four
XMz1nc z bnc zn vss sg13_hv_nmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; the copy's width

* power-down clamps
* With the bias off the followers float at their thresholds and the quads conduct, so their outputs are
* pulled to the rail that turns the quad devices off.
XMc1pu pu1 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; smallest, adds under 1 fF
XMc1nu nu1 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc1pd pd1 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc1nd nd1 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XCw_pu1 pu1 vss cparasitic c=1f
XCw_pd1 pd1 vss cparasitic c=1f
XCw_nu1 nu1 vss cparasitic c=1f
XCw_nd1 nd1 vss cparasitic c=1f
XCw_ta1 ta1 vss cparasitic c=1f
XCw_ta1c ta1c vss cparasitic c=0.5f
XCw_sa1 sa1 vss cparasitic c=0.5f
XCw_sb1 sb1 vss cparasitic c=0.5f
XCw_ba1 ba1 vss cparasitic c=1f
XCw_tb1 tb1 vss cparasitic c=1f
XCw_bb1 bb1 vss cparasitic c=1f
XCw_bb1c bb1c vss cparasitic c=0.5f
XCw_z z vss cparasitic c=2f
XCw_zp zp vss cparasitic c=0.5f
XCw_zn zn vss cparasitic c=0.5f
.ends vdta_z
