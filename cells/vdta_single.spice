* vdta with one output for the gyrator
.subckt vdta_single vdd vss p n z sp sn x bn1 bp1 bn2 bp2 bnc bpc en en_n

* stage 1 followers on p
XMf1pu vss p pu1 pu1 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half the quad pmos at half its current, so the loop sets 10 uA
XDnw1pu pu1 pu1 vss isolbox w=3.44u l=6.72u ; junction of its own n-well to the substrate, at the drawn size; the p-well terminal is tied to the well
XMs1pu pu1 bp1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA, half the 8u/2u bias diode
XMf1pd vdd p pd1 pd1 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same density as the bias reference device
XMs1pd pd1 bn1 vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; 5 uA off the 4u/2u bias diode, 15% wider because the long copy gains less from its higher Vds
XDi1pd pd1 vdd vss isolbox w=5u l=6.28u ; smallest deep n-well that passes the kit DRC round the guarded device

* stage 1 followers on n
XMf1nu vss n nu1 nu1 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDnw1nu nu1 nu1 vss isolbox w=3.44u l=6.72u
XMs1nu nu1 bp1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf1nd vdd n nd1 nd1 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1nd nd1 bn1 vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XDi1nd nd1 vdd vss isolbox w=5u l=6.28u

* stage 1 quad, branch a rises with p-n
XMt1a ta1c ta1 vdd vdd sg13_hv_pmos w=4u l=0.6u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; the mirror pole sets most of the excess phase, so 0.6u at a third less width
XMt1ac ta1 bpc ta1c vdd sg13_hv_pmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; in triode, holds the diode drain near its copy's; half width for phase
XMq1an ta1 pu1 sa1 sa1 sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; twice the follower, 10 uA quiescent, drawn in two halves on either side of branch b
XDi1a sa1 vdd vss isolbox w=5u l=6.28u ; each half in a deep n-well of its own, the followers' size
XDi1a2 sa1 vdd vss isolbox w=5u l=6.28u
XMq1ap ba1 nd1 sa1 sa1 sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; twice the follower, gm close to the nmos, in two halves as the nmos
XDnw1ap sa1 sa1 vss isolbox w=3.44u l=7.72u
XDnw1ap2 sa1 sa1 vss isolbox w=3.44u l=7.72u
XMb1a ba1 ba1 vss vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; balances branch b

* stage 1 quad, branch b rises with n-p
XMt1b tb1 tb1 vdd vdd sg13_hv_pmos w=4u l=0.6u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; balances branch a, so z carries no systematic offset
XMq1bn tb1 nu1 sb1 sb1 sg13_hv_nmos w=4u l=0.5u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u ; two fingers round one source, at the centre of the quad
XDi1b sb1 vdd vss isolbox w=5.88u l=6.28u
XMq1bp bb1 pd1 sb1 sb1 sg13_hv_pmos w=10u l=0.5u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u
XDnw1bp sb1 sb1 vss isolbox w=4.32u l=7.72u
XMb1b bb1c bb1 vss vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 1u against mismatch, the output cascodes give the output resistance
XMb1bc bb1 bnc bb1c vss sg13_hv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as XMt1ac

* stage 1 output
* The cascodes hold each copy at the Vds of its diode, which cancels the copy's length modulation.
XMz1p zp ta1 vdd vdd sg13_hv_pmos w=5u l=0.6u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; five 1u fingers on the diode's four, so gm per quad current rises by a quarter
XMz1pc z bpc zp vdd sg13_hv_pmos w=7.5u l=0.45u ng=5 as=1.65p ad=1.65p ps=11.2u pd=11.2u ; the copy's width
XMz1n zn bb1 vss vss sg13_hv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; five 1u fingers on the diode's four
XMz1nc z bnc zn vss sg13_hv_nmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; the copy's width

* stage 2 followers on sp
XMf2pu vss sp pu2 pu2 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDnw2pu pu2 pu2 vss isolbox w=3.44u l=6.72u
XMs2pu pu2 bp2 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf2pd vdd sp pd2 pd2 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2pd pd2 bn2 vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XDi2pd pd2 vdd vss isolbox w=5u l=6.28u

* stage 2 followers on sn
XMf2nu vss sn nu2 nu2 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDnw2nu nu2 nu2 vss isolbox w=3.44u l=6.72u
XMs2nu nu2 bp2 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf2nd vdd sn nd2 nd2 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2nd nd2 bn2 vss vss sg13_hv_nmos w=2.3u l=2u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XDi2nd nd2 vdd vss isolbox w=5u l=6.28u

* stage 2 quad, branch a rises with sp-sn
XMt2a ta2c ta2 vdd vdd sg13_hv_pmos w=4u l=0.6u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMt2ac ta2 bpc ta2c vdd sg13_hv_pmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; in triode, holds the diode drain near its copy's; half width for phase
XMq2an ta2 pu2 sa2 sa2 sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XDi2a sa2 vdd vss isolbox w=5u l=6.28u
XDi2a2 sa2 vdd vss isolbox w=5u l=6.28u
XMq2ap ba2 nd2 sa2 sa2 sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XDnw2ap sa2 sa2 vss isolbox w=3.44u l=7.72u
XDnw2ap2 sa2 sa2 vss isolbox w=3.44u l=7.72u
XMb2a ba2 ba2 vss vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* stage 2 quad, branch b rises with sn-sp
XMt2b tb2 tb2 vdd vdd sg13_hv_pmos w=4u l=0.6u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMq2bn tb2 nu2 sb2 sb2 sg13_hv_nmos w=4u l=0.5u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u
XDi2b sb2 vdd vss isolbox w=5.88u l=6.28u
XMq2bp bb2 pd2 sb2 sb2 sg13_hv_pmos w=10u l=0.5u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u
XDnw2bp sb2 sb2 vss isolbox w=4.32u l=7.72u
XMb2b bb2c bb2 vss vss sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMb2bc bb2 bnc bb2c vss sg13_hv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as XMt2ac

* stage 2 output
* Stage 2 senses sp against sn, so a gyrator takes the inverted output by swapping them and no
* spare output copy burns current.
XMxp xp ta2 vdd vdd sg13_hv_pmos w=5u l=0.6u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMxpc x bpc xp vdd sg13_hv_pmos w=7.5u l=0.45u ng=5 as=1.65p ad=1.65p ps=11.2u pd=11.2u
XMxn xn bb2 vss vss sg13_hv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
XMxnc x bnc xn vss sg13_hv_nmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u

* power-down clamps
* With the bias off the followers float at their thresholds and the quads conduct, so their outputs are
* pulled to the rail that turns the quad devices off.
XMc1pu pu1 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; smallest, adds under 1 fF
XMc1nu nu1 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc1pd pd1 en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc1nd nd1 en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc2pu pu2 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc2nu nu2 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc2pd pd2 en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc2nd nd2 en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends vdta_single
