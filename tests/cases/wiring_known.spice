* known answer for the wiring sum: stage a1 nodes and the ports
.subckt gyrator vdd vss a b c vr ib en en_n bn
XM1 taa1 well_pua1 well_saa1 well_saa1 sg13_hv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
C0 taa1 vss 10f
C1 taa1 tba1 2.5f
C2 well_pua1 vss 0.004p
C3 pua1 vss 1f
C4 a b 30f
C5 c vss 45.5f
C6 vr vss 1e-15
C7 tba1 baa1 1f
C8 bba1 vss 1f
C9 pda1 vss 1f
C10 nua1 vss 1f
C11 nda1 vss 1f
C12 saa1 vss 1f
C13 sba1 vss 1f
C14 taca1 vss 1f
C15 bbca1 vss 1f
C16 opa1 vss 1f
C17 ona1 vss 1f
.ends gyrator
