Generated devices of equal size
===============================

The first run of the compact core's script stopped with "Can't place a cell on an exact copy of itself" and then "no label D0": the script generated every device of a row at the origin before it placed any, and Magic's generator returns the same cell for equal parameters (ba and bbc are both 4u/0.5u with four fingers), so the second instance was refused.

Fix: each device is generated at a spot of its own, 40 um apart, and then moved into its row.
