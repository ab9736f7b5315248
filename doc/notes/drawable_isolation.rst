Drawable isolation
==================

The first schematic gave every isolbox a size that cannot hold its device (for example w=4u l=3u round a 2u/0.5u follower) and left the n-well of every bulk-at-source PMOS out of the netlist. Both parasitics load the follower outputs and the quad sources, so the schematic read less excess phase than the drawn core will have.

Each isolated device was drawn once with the kit's Magic generators (guard ring, source strapped to the ring) and checked with the kit's KLayout DRC, main and full rule sets, with no error. The smallest clean boxes follow one rule, with W, L and ng of the device in um:

.. list-table::
   :header-rows: 1

   * - Box
     - Across the fingers
     - Along the fingers
   * - isolbox (deep n-well)
     - ng(L + 0.38) + 4.12
     - W/ng + 4.28
   * - n-well of a PMOS
     - ng(L + 0.38) + 2.56
     - W/ng + 2.72

The isolbox keeps 1.4 um between the guard ring and the deep n-well edge (1.365 um was the least clean margin, rule NW.f1). A 2u/0.5u follower gets w=5u l=6.28u and a 4u/0.5u quad device w=5u l=8.28u.

signoff does not accept the kit's ddnwpsub diode in a schematic ("the schematic of vdta has no .subckt ddnwpsub"), so each n-well junction is a cparasitic of the value that the kit's ddnwpsub model gives for the drawn well at its operating voltage at tt (10.6 fF for a follower well at 2.65 V, 15.8 fF for a quad well at 1.65 V, 24.4 fF for the output follower's well at 2.45 V). The model moves by under 5% over the three corners.

With these loads the vdta bench read 2.74 degrees of excess phase for gm1 at tt (2.16 before), 2.17 degrees for gm2 at x+ and 3.31 degrees at x-. Without compensation a run of the ac deck at ff_hot, code 0, then read dev_db 1.27 dB. The note on the gyrator capacitor zero describes the compensation that lands with these loads.

Since the gyrator core was drawn, each n-well junction of vdta_single is an isolbox at the drawn well size with its p-well terminal tied to the well, as the extracted core carries it (see the note on the isolbox in signoff).
