Trim range after the mirror ratio
=================================

After the change of mirror ratio, a mismatch sample of the ac bench at ss_cold read a cutoff below 9.2 MHz on code 7, the top of the range. The lower mirror current left the ss_cold corner nearer the top code, so its mismatch spread had no code left.

The trim segments are now 8.25% of r4 a step instead of 7.5%, so R(code) = R4(1 + 0.0825(4 - code)) and the codes span 0.75 to 1.33 of R4, and r4 was re-centred to 50.3 kohm. The base resistor shrinks by the same amount, so code 4 still gives R4. The datasheet's trim table has the sweep of all eight codes.
