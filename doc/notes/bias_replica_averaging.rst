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

That change was not kept. The notes on the crossover of the replica servo and on the start-up slew of the larger servo capacitor give the cause and the fix.

The replica as kept
-------------------

The loop runs four quad units in parallel, with every loop device in four times the fingers and r4 and the trim switches' resistance a quarter. The replica groups have their own counts, chosen where each microampere removes the most variance within the active power row. XMsink draws about two quad currents to move the pole at rta up, two more XM3 units make that current up, XCcomp is 60u by 60u and XMkick is four times as wide.

.. list-table::
   :header-rows: 1

   * - Group
     - Copies
     - Current at tt, code 4 (uA)
     - Variance of gm1 (%²), scaled from the split above
   * - replica biasmir
     - 3 (1 before)
     - 44
     - 0.63
   * - pmos followers and sources
     - 8 (2)
     - 30
     - 0.23
   * - nmos followers and sinks
     - 20 (2)
     - 74
     - 0.53
   * - quad branches with their XM3 units, and the two units for XMsink
     - 12 (2)
     - 85
     - 0.43
   * - loop
     - 4 units (1)
     - 49
     - 0.80
   * - mid-rail divider, common-gate stack, start-up sense
     -
     - 8
     -
   * - whole bias (vdtabias bench, ibias_ua)
     -
     - 291 (61 before)
     -

The replica's share falls from 10.61 to about 1.81 %² (5.9 times) and the loop's from 3.21 to about 0.80 %² (four times). Eight times on the replica would need about 40 uA more, which the active power row does not leave (see the note on the active power of the replica copies).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - untrimmed cutoff sigma over mean, ten fixed-seed samples at tt (ac bench, f3db_code4_mhz)
     - 4.33%
     - 3.32%
   * - gm1_us at code 4, tt (vdtabias bench)
     - 99.48
     - 99.52
   * - active power at tt (thd bench, p_mw)
     -
     - 6.457
   * - bias start-up at tt, ss_cold, ff_hot (us)
     - 0.47, 0.39, 0.34
     - 0.31, 0.30, 0.26
   * - servo phase margin at tt, ss_cold, ff_hot (deg)
     - 67.2 at tt
     - 67.8, 71.7, 64.7
   * - power-down current at ff_hot (pd bench, uA)
     -
     - 0.88

The untrimmed sigma is still above the 2% of its row. Ten samples give its sigma to about a quarter of its value, so the 30-sample record (``make mismatch``) is the figure to compare. What is left comes mostly from the vdta quads, output mirrors and biasmir copies, which every vdta has on its own.
