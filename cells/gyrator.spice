* floating gyrator core
.subckt gyrator vdd vss a b c vr ib en en_n bn

* local bias
Xmirror vdd vss ib bn biasmir

* vdta a senses node a and returns -gm*v(c) into it
Xa vdd vss vr c a c vdd vr bn ib bn ib en en_n vdta

* vdta b senses node b and returns +gm*v(c) into it
Xb vdd vss c vr b vdd c vr bn ib bn ib en en_n vdta

* The spare x output of each vdta goes to vdd, where its pmos copy sits at zero Vds and its nmos copy draws only its quiescent current.

XCw_c c vss cparasitic c=5f
.ends gyrator
