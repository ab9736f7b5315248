* 1.2 V to 3.3 V level shifter
.subckt lshift vddd vdd vss a an y yn
* vddd is not connected inside. It is kept so that the pinout names the input domain.

* input pull-downs, strong against the pull-ups at vddd 1.08 V and ss_cold
XM1 xn a vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4u/0.45u beats the 0.5u/1u pull-up at 0.3 V overdrive
XM2 x an vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror of XM1

* cross-coupled pull-ups
XM3 xn x vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and narrow to lose the fight at ff_hot
XM4 x xn vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror of XM3

* output inverters, y from xn and yn from x
XM5 y xn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the hold switch gates
XM6 y xn vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice XM5 for equal edges
XM7 yn x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XM5
XM8 yn x vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XM6

* wire loads
XCw_a a vss cparasitic c=2f
XCw_an an vss cparasitic c=2f
XCw_x x vss cparasitic c=2f
XCw_xn xn vss cparasitic c=2f
XCw_y y vss cparasitic c=3f
XCw_yn yn vss cparasitic c=3f
.ends
