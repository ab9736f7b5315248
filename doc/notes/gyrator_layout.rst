Gyrator core layout
===================

The core of cells/gyrator.spice (two vdta_single and their biasmir, 113 devices) is drawn by layout/gyrator.tcl from the kit's Magic device generators. ``make layout`` runs it and writes build/gds/gyrator.gds, the Magic cells in build/mag and the extracted netlists in build/layout. The capacitor and the zero device stay outside, at port c.

Every device is an island of its own with the generator's guard ring. A plain NMOS ties its ring to vss and a plain PMOS to vdd. A bulk-at-source PMOS sits in its own n-well, whose ring is strapped to its source. An isolated NMOS has its p+ ring strapped to its source inside a deep n-well of the isolbox's size, whose n-well ring goes to vdd. Each ring is a substrate or well tie, so every N+ area lies within a few um of a tie (LU.b).

Each vdta stage is one row of 28 islands, left to right:

* the followers and clamps on the p input,
* the PMOS mirrors of the quad (ta, tac, the output copy and its cascode, tb),
* the quad with a dummy at each end, in the order an, bn, bp, ap in slots of equal width,
* the NMOS mirrors and the output copy with its cascode,
* the followers and clamps on the n input.

Branch a (an and ap) and branch b (bn and bp) then share one centroid: a linear gradient of threshold along the row moves the NMOS and the PMOS of each branch by equal and opposite amounts. The bias mirror is a fifth row.

Every pin rises on Metal4 into a channel above its row and meets its net's Metal5 track there. The stage's own nets take the lowest tracks, mirror and follower nodes first, because their capacitance sets the excess phase. The ports and the cascode biases run on, to a Metal4 spine at the left, one line a net, ordered so that a quiet net lies on each side of a, b and c. The ports are labelled on the spine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 190.1 x 128.3 um (gyrator.area_um2 = 24376 in signoff run signoff/gyrator.toml)
   * - Devices
     - 113, and 8 dummies
   * - Deep n-wells
     - 8 of 5.0 x 6.28 um, 8 of 5.0 x 8.28 um
   * - Own n-wells
     - 8 of 3.44 x 6.72 um, 8 of 3.44 x 12.72 um

Checks
------

signoff run signoff/gyrator.toml runs the kit's DRC (no error), compares the project's extracted netlist with the schematic (pex) and runs the core's own row on that netlist at tt, ss_cold and ff_hot. Its LVS stops on the isolboxes of the schematic (see the note on the isolbox in signoff), so ``make layout-check`` runs the own check that stands in: netgen LVS of the layout against the schematic without its isolbox lines, which matches uniquely, and a comparison of every drawn deep n-well and own n-well with the w and l of its isolbox. It also runs scripts/kit_rules.py for LU.b and the wide-metal spacings, with no violation.

The extracted netlist build/layout/gyrator.spice is Magic's flat extraction with capacitance, with the ports in the schematic's order, and with the kit's junctions that Magic does not extract, added by scripts/core_netlist.py at the drawn sizes: an isolbox for each deep n-well and, for each own n-well, an isolbox whose p-well terminal is tied to its n-well (the kit's ddnwpsub alone).

The picture doc/gyrator_layout.png is drawn from the GDS by scripts/layout_png.py (``make layout-png``).
