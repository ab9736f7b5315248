* 50 ohm input termination
.subckt term50 in vret vss
XR in vret vss rppd w=20u l=3.58u b=0 ; 50 ohm with both contacts, 0.1 mA/um at 2 mA

* wire loads
XCw_in in vss cparasitic c=3f
XCw_vret vret vss cparasitic c=3f
.ends term50
