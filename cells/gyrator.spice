* floating gyrator core
.subckt gyrator vdd vss a b c vr ib en en_n bn

* local bias
Xmirror vdd vss ib bn bnc bpc biasmir

* vdta a senses node a and returns -gm*v(c) into it
Xa vdd vss vr c a a vr c bn ib bn ib bnc bpc en en_n vdta_single

* vdta b senses node b and returns +gm*v(c) into it
Xb vdd vss c vr b vr b c bn ib bn ib bnc bpc en en_n vdta_single

.ends gyrator
