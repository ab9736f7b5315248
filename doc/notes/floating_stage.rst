Floating second stage of the terminations
=========================================

The five vdtas that use only their z output (vdta_s, vdta_m1, vdta_m2, vdta_c and vdta_l) were the two-stage vdta with stage 2 unwired. Its follower bias lines were connected, but its quad inputs and outputs were not, so the follower outputs and the quad nodes of stage 2 sat wherever leakage and the benches' rshunt put them. The wake bench stopped with 'timestep too small' on such a node (nd2 of vdta_l and of vdta_m1) at ss MOS, 3.63 V, -40 C and at ss MOS with bcs passives, 3.3 V, 27 C, with rshunt, the trapezoidal method and a smaller step alike.

The terminations now use vdta_z, a vdta with stage 1 only, so no node is left without a path that the design sets. The benches no longer carry rshunt. The wake bench shows wake-up at all six crossings (see the note on the crossings), and the two crossings where it stopped are kept as the row wake_up_crossings of signoff/crossings.toml.
