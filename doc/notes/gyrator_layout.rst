Gyrator core layout
===================

The core of cells/gyrator.spice (two vdta_single and their biasmir, 113 devices) is drawn by layout/gyrator.tcl from the kit's Magic device generators. ``make layout`` runs it and writes build/gds/gyrator.gds, the Magic cells in build/mag, the extracted netlists in build/layout and the wiring table of one stage. The capacitor and the zero device stay outside, at port c.

Floorplan
---------

Each of the four vdta stages is a block of four rows, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Well
   * - N
     - ba, the bb diode and its output copy as one strip, the cascodes bbc and onc
     - substrate, one p-tap rail below the row
   * - Wb
     - clamps and sinks of the followers (NMOS), followers fpu and fnu, quad PMOS ap, bp, ap
     - an own n-well for each bulk-at-source PMOS, the NMOS with a guard ring to vss
   * - Wt
     - followers fpd and fnd, quad NMOS an, bn, an
     - a deep n-well for each isolated NMOS, its ring to vdd
   * - P
     - sinks and clamps (PMOS), the ta diode and its output copy as one strip, the cascodes tac and opc, tb
     - one n-well with an n-tap rail above the row

The ta diode (four 1 um fingers of 0.6 um) and its output copy (five) share one strip of nine fingers with a common gate and source, the drains interdigitated as ta, op, ta, op, op. The NMOS side repeats it with the bb diode and its copy. The quad is common-centroid in each device type: the branch a devices are drawn as two halves, one on each side of branch b, so an, bn, an lie in Wt and ap, bp, ap below them in Wb. Every isolated NMOS keeps its deep n-well ring at vdd, which keeps the deep n-well's junction off the quad source. A bulk-at-source PMOS keeps its own n-well, strapped to its source.

A channel lies between each pair of rows. It holds one Metal3 track a net, running only as far as that net's pins in the stage, and every pin drops to its track on Metal2. Where a drop from the row above and a drop from the row below share an x, the net from above takes the higher track. The tracks of the ports and the bias lines (a, b, c, vr, vdd, vss, ib, bn, bnc, bpc, en, en_n) run on to the Metal4 spine at the left, one line a net, where the ports are labelled. The bias mirror is a fifth block of two rows at the top.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 55.1 x 205.5 um (11,326 um2, gyrator.area_um2 of ``signoff run signoff/gyrator.toml``)
   * - Devices
     - 113, drawn as 249 fingers
   * - Deep n-wells
     - 16 of 5.0 x 6.28 um, 4 of 5.88 x 6.28 um
   * - Own n-wells
     - 8 of 3.44 x 6.72 um, 8 of 3.44 x 7.72 um, 4 of 4.32 x 7.72 um

The core is 46% of the channel-routed one (24,376 um2) but over the 8,000 um2 aimed at. The channels take about 40% of each stage's height, and the isolated wells with their rings set the width of the Wt and Wb rows.

Checks
------

signoff run signoff/gyrator.toml runs the kit's DRC (no error), compares the project's extracted netlist with the schematic (pex) and runs the core's own row on that netlist at tt, ss_cold and ff_hot. Its LVS stops on the isolboxes of the schematic (see the note on the isolbox in signoff), so ``make layout-check`` runs the own check that stands in: netgen LVS of the layout against the schematic without its isolbox lines, which matches uniquely with 113 devices on each side (netgen adds the parallel halves of the quad), and a comparison of every drawn deep n-well and own n-well with the w and l of its isolbox. It also runs scripts/kit_rules.py for LU.b, the wide-metal spacings and the well spacings NW.b1, NBL.c and NBL.d, with no violation.

The extracted netlist build/layout/gyrator.spice is Magic's flat extraction with capacitance, with the ports in the schematic's order, the parallel fingers of each device merged into one device, and the kit's junctions that Magic does not extract, added by scripts/core_netlist.py at the drawn sizes: an isolbox for each deep n-well and, for each own n-well, an isolbox whose p-well terminal is tied to its n-well (the kit's ddnwpsub alone). The two halves of a quad branch give two wells of one net, which the script numbers.

The picture doc/gyrator_layout.png is drawn from the GDS by scripts/layout_png.py (``make layout-png``).
