Reference buffer phase margin in hold
=====================================

With plain Miller capacitors the buffer had 58 to 60 degrees of phase margin into the hold load of 12.3 pF. A 7 kohm rppd in series with each Miller capacitor raised it to 67 to 80 degrees (stab bench). The margin relies on the 3 kohm of each closed hold switch, because a bare 12.3 pF on vret leaves about 35 degrees.
