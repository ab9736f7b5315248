Averaging the bias replica
==========================

The replica path and the loop of the bias are common to every vdta, so their mismatch moves the whole cutoff. A gate-offset run of the vdtabias bench at tt on code 4 (one bias device at a time offset by its kit sigma, every other device nominal) splits the bias's share of gm1 as follows.

.. list-table::
   :header-rows: 1

   * - Group
     - Variance of gm1 (%²), two replica copies
     - Current a copy at tt, code 4 (uA)
   * - nmos followers and sinks (XMrfn, XMrsn)
     - 5.25
     - 3.7
   * - quad branches (XMrqn, XMrqp, XMrb)
     - 2.56
     - 6.1
   * - pmos followers and sources (XMrfp, XMrsp)
     - 0.90
     - 3.7
   * - replica biasmir (XMrout, XMrdp, XMrcp, XMrdn)
     - 1.90
     - 14.8
   * - loop (XMn1, XMp1, XMn2, XMp2, XM3, XM4, XM7)
     - 3.21
     -

XMn1 alone gives 2.13 %² of the loop's share, and XMrfn 4.35 %² of the replica's. Because the followers, the quad branches and the replica biasmir only drive gates, each group can take its own number of copies. The cheapest split for a replica share cut by eight needs about 250 uA more at tt, and a loop cut by four (every loop device in four fingers of its unit, r4 a quarter) about 37 uA more.

Failure
-------

A replica of 12 quad branches, 24 nmos followers, 12 pmos followers and five biasmir copies, with XMsink and XMcg grown with the branches, drew 295 uA in the vdtabias bench against 61 uA (0.77 mW more at tt) and cut the spread of gm1 over ten fixed-seed samples at tt from 8.61% to 6.10% (vdtabias bench, ``--samples 10``). The servo's loop gain grows with the number of quad branches, so XCcomp must grow with it. With seven times the area of XCcomp the stab bench read 61.9, 65.5 and 58.8 degrees at tt, ss_cold and ff_hot (pm_servo_deg), and with ten times it read 65.8, 68.6 and 63.4 degrees, but the startup bench then read 1.11, 1.18 and 0.86 us against the 1 us limit (0.47, 0.39 and 0.34 us on the cell as committed). The power-down current of the bias also rose from 23 to 138 nA at ff_hot with the added clamps and followers.

The change is not committed. It needs a servo whose start-up slew grows with XCcomp, for example XMsink and the start-up current sized with the cap, or a pole at rpu and rnd moved up so that less capacitance holds 60 degrees, before the untrimmed sigma of the whole filter is measured.
