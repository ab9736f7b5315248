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
     - 2.16
     - 1.97
     - 2.44
     - at most 2
   * - excess phase of gm2, x+ and x- (deg)
     - 2.13, 2.18
     - 1.94, 2.00
     - 2.41, 2.46
     - at most 2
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

The excess phase misses the 2 degree rule by up to 0.46 degrees at tt and ff_hot, which stands open (see the note on VDTA excess phase). The quad branches carry 68 to 85% of the 10 uA that matched densities would give. In the filter the bias servoes the quad current through a replica instead (see the note on transconductance tracking). The node capacitances set the corrections of the drawn ladder capacitors in cells/almgyr.spice.
