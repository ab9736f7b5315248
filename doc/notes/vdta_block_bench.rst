VDTA block bench
================

``make vdta-bench`` runs benches/vdta.sp at the three corners. The vdta is biased through a biasmir from a fixed 10 uA bench sink, so the figures show the cell alone, without the bias cell's corner spread. Inputs and outputs are held at mid-rail. These are the figures of the run made with the cells as committed here (schematic, no mismatch).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Design rule
   * - gm1 (uS)
     - 97.5
     - 99.3
     - 91.0
     - 100 nominal
   * - gm2 (uS)
     - 97.5
     - 99.3
     - 90.9
     - 100 nominal
   * - excess phase of gm1 at 10 MHz (deg)
     - 2.74
     - 2.51
     - 3.08
     - at most 2 in the cell, or cancelled at the ladder
   * - excess phase of gm2, x+ and x- (deg)
     - 2.17, 3.31
     - 1.92, 3.09
     - 2.50, 3.65
     - as gm1
   * - output resistance at z and x (kohm)
     - 373
     - 355
     - 411
     - at least 300
   * - quad branch current (uA), reference 10 uA
     - 7.78
     - 6.83
     - 8.55
     -
   * - follower current (uA)
     - 5.07
     - 5.05
     - 5.09
     - 5
   * - least Vds - Vdsat of quad, output and follower source devices (V)
     - 0.67
     - 0.41
     - 0.94
     - positive
   * - z offset current at zero input (uA)
     - -1.68
     - -1.35
     - -1.88
     -
   * - capacitance at z, x and p (fF)
     - 11.1, 9.6, 1.6
     - 11.4, 9.9, 1.6
     - 10.8, 9.2, 1.6
     -
   * - supply current (uA)
     - 119
     - 112
     - 124
     - 110 budgeted

These figures include the isolboxes and n-well junctions at their drawn sizes. The excess phase is over the 2 degree rule in the cell, and the zero of each gyrator capacitor cancels it at the ladder (see the notes on VDTA excess phase and on the gyrator capacitor zero). The gyrator uses vdta_single, whose stage 1 and stage 2 are the devices of this cell, and the terminations use this cell with stage 2 off. The quad branches carry 68 to 85% of the 10 uA that matched densities would give. In the filter the bias servoes the quad current through a replica instead (see the note on transconductance tracking). The node capacitances set the corrections of the drawn ladder capacitors in cells/almgyr.spice.
