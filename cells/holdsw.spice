* hold switch to vret
.subckt holdsw vdd vss x vret h hn
XMn x h vret vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3.4 kohm with XMp at ss_cold, 1 fF on x when open
XMp x hn vret vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCw_x x vss cparasitic c=1f
XCw_vret vret vss cparasitic c=1f
XCw_h h vss cparasitic c=1f
XCw_hn hn vss cparasitic c=1f
.ends holdsw
