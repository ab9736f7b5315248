Mismatch sizing of the vdta
===========================

The untrimmed cutoff spread with a sigma of 3.51% at tt over the ac bench's ten samples on the compact core as first drawn (``signoff sim signoff/almgyr.toml ac --corner tt --samples 10``), and the cutoff at code 0 with fast passives at -40 C with 5.6% (endcode0 bench, ten samples), where the rows ask about 3%. A vdta's own gm spread by 3.7% (gm1) and 4.3% (gm2) over 30 samples of the vdta bench.

Cause
-----

Each group of devices was given mismatch alone, over 100 samples of the vdta bench at tt, with a study copy of the kit's mismatch library in which a device's spread can be scaled while its random draw is still taken. Setting the kit's mm_ok to 0 instead skips the draw, shifts every later device's draw and turns such runs into noise. The study's decks, scripts and library copy are not committed. Share of the variance of gm1 and gm2:

.. list-table::
   :header-rows: 1

   * - Group
     - gm1 (%)
     - gm2 (%)
   * - NMOS mirror diode XMb*b and its copy
     - 51
     - 44
   * - NMOS followers XMf*pd, XMf*nd
     - 14
     - 18
   * - quad NMOS, quad PMOS
     - 10, 3
     - 9, 2
   * - PMOS mirror diode and its copy
     - 10
     - 9
   * - biasmir XMdp, XMdn, XMcp
     - 4, 5, 1
     - 4, 4, 1
   * - follower sinks
     - 5
     - 5
   * - PMOS followers, cascodes, replicas
     - 4 or less
     - 4 or less

The mirrors were kept short for their poles (0.5 um NMOS, 0.45 um PMOS), and a mirror's current mismatch falls with its length but hardly with its width at a fixed current.

Fix
---

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - NMOS mirror diodes XMb*a, XMb*b and copies XMz1n, XMxn
     - l = 0.5 um
     - l = 1 um
   * - PMOS mirror diodes XMt*a, XMt*b and copies XMz1p, XMxp
     - 1.5 um fingers, l = 0.45 um
     - 1 um fingers, l = 0.6 um
   * - triode cascodes XMt*ac, XMb*bc
     - four fingers
     - two fingers, half the width
   * - biasmir XMdp, XMcp, XMdn, XMcn, XMcpn, the follower sinks and their replica copies in the bias cell
     - l = 1 um
     - l = 2 um, the NMOS sinks 2.3 um wide
   * - the same devices of vdta_z
     - as vdta_single
     - as vdta_single

The narrower PMOS mirror and the halved triode cascodes pay for most of the longer mirrors' pole, and the bias devices carry no signal. The copy ratios are kept (five copy fingers on four diode fingers, the sinks at half the diode). With 8 fF of wiring on each inner node the lag of gm1 and gm2 rose by 0.34, 0.26 and 0.44 degree at tt, ss_cold and ff_hot, and the vdta's gm spread fell to 2.43% and 3.13% over 30 samples (2.72 and 2.88% over 100). The biasmir diode at 2 um also lowers the resistance of every zero device, whose gate it drives, by about 1.4 times, so the zero devices were narrowed to 0.61 of their width (see the note on the lag of the drawn core).

On the filter the untrimmed cutoff's sigma fell to 2.12% at tt over ten samples (``signoff sim signoff/almgyr.toml ac --corner tt --samples 10``, r4 at 13.85 kohm), 2.25% on the cells of commit 14cc1f4 in the whole sign-off run, and the cutoff at code 0 at ff_hot with -40 C to 3.4% (0.33 MHz, endcode0 bench), with the deviation over the ten samples at tt 0.63 dB or less. The bias cell was studied the same way at code 0 at ff_hot with -40 C: with every vdta and biasmir matched the sigma there was 2.82%, and the bias cell's loop core, replica and remaining devices together gave about 2.4%, so a larger loop core (twice its length and width) cut the sigma only from 5.58 to 5.44%, moved the trim centre by 4.1% and left the fast corner's power-up unsettled. It was not kept.
