* output source follower
.subckt outbuf vdd vss vin out ib

* mirror the bias sink 1:12
XMdiode ib ib vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one unit, same as the biasmir diode
XMsource out ib vdd vdd sg13_hv_pmos w=96u l=1u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u ; 12 units of 8u, 120 uA, the pole stays above 60 MHz within the power limit

* follow vin
XMfollow vss vin out out sg13_hv_pmos w=140u l=0.4u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u ; own n-well, widest that keeps the input under 30 fF
XCnwell out vss cparasitic c=24.4f ; junction of its own 13.48 x 12.72 um n-well at 2.45 V, from the kit deep n-well diode

* add wire loads
XCw_ib ib vss cparasitic c=3f
XCw_vin vin vss cparasitic c=2f
XCw_out out vss cparasitic c=5f
.ends outbuf
