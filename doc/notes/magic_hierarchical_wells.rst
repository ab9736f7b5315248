Isolated wells in a hierarchical extraction
===========================================

Extracted with its hierarchy kept, the core gave the substrate node the name of one isolated well (well_nda1), 25 pF from it to vdd, and a netlist that netgen did not match.

Cause: the generated NMOS cell holds its own p-well, which Magic takes for the substrate inside that cell, because the deep n-well that isolates it is drawn in the parent. Every isolated source was then joined to the substrate.

Fix: the layout script flattens a copy of the core before it extracts, so each p-well lies inside its deep n-well in one cell. The flat netlist matches the schematic.
