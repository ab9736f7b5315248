* a capacitor value that is not a number
.subckt gyrator vdd vss a b c vr ib en en_n bn
C0 taa1 vss ten_femto
.ends gyrator
