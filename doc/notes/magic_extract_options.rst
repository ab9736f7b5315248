Magic extraction options
========================

The first extraction of the core set ``extract no all`` and then turned on capacitance and coupling. It gave couplings of 1.4 pF from a mirror node to vdd, 8 pF from vdd to vss and 0.2 pF from gate to well of a single 8u/1u PMOS, 100 to 200 times the geometry. Magic's defaults gave 1 to 2 fF for that PMOS.

Cause: ``extract no all`` also turns off the adjustment that removes the capacitance counted twice between overlapping layers.

Fix: the layout script keeps Magic's default extract options, and extracts a flattened copy of the core in the session that drew it.
