Widths off the grid
===================

A pin's position comes from the generator's labels plus the island's offset, and the first script drew each Metal2 to Metal5 line as the pin's x plus and minus 0.1 um, each end rounded to the 5 nm grid on its own. Half the lines came out 0.195 um wide, and the DRC reported M2.a to M5.a on 140 to 280 shapes.

Fix: the centre is snapped to the grid first, and both edges follow from it, so every width is an exact multiple of the grid.
