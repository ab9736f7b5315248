* local bias mirror
.subckt biasmir vdd vss bp bn bnc bpc
XMdp bp bp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; diode for the 10 uA bias sink, L=2u against mismatch and for the copies' output resistance
XMcp bn bp vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copies 10 uA into the nmos diode
XMdn bn bn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA reference for the follower sinks

* bias the output cascodes
* Each stack repeats a quad diode of the vdta under its output cascode at a third of the quad
* current density's width, so a cascode holds the drain of its mirror copy at the Vgs of the
* diode that it copies. The copy then carries the diode's current, not 26% more.
XMcn bnc bp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA, a quarter of XMdp
XMsn2 bnc bnc bnc_mid vss sg13_hv_nmos w=1.3u l=0.5u ng=1 as=0.44p ad=0.44p ps=3.28u pd=3.28u ; the output cascode at 2.5 over 7.8 of its width
XMsn1 bnc_mid bnc_mid vss vss sg13_hv_nmos w=1.3u l=0.5u ng=1 as=0.44p ad=0.44p ps=3.28u pd=3.28u ; the quad nmos diode at the same density
XMcpn bpc bn vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA, a quarter of XMdn
XMsp2 bpc bpc bpc_mid vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the output cascode at 2.5 over 7.8 of its width
XMsp1 bpc_mid bpc_mid vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the quad pmos diode at the same density

.ends biasmir
