* local bias mirror
.subckt biasmir vdd vss bp bn
XMdp bp bp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; diode for the 10 uA bias sink, L=1u for the copies' output resistance
XMcp bn bp vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copies 10 uA into the nmos diode
XMdn bn bn vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA reference for the follower sinks
XCw_bp bp vss cparasitic c=5f
XCw_bn bn vss cparasitic c=5f
.ends biasmir
