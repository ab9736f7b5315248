Power-down current through the input pin
========================================

Failure
-------

With the input driven as the pin table asks (a 50 ohm source at mid-rail), the macro drew 30.0 uA in power-down at ff_hot against the specification's 1 uA, 29.1 uA of it from the generator into in and out at vss. The pd bench had summed only the vdd and vddd currents, so it read 0.868 uA and passed. The figures come from ``signoff sim signoff/almgyr.toml pd --corner ff_hot`` once the bench counted the generator's current, on the cells before the fix.

Cause
-----

In power-down refbuf is off, so vret follows the pin through term50. The seven hold switches put vret on c1 to c3, and the clamps XMcu1 to XMcu3 (diodes from each gyrator capacitor node to vmid) conducted from there into vmid. Only the top of the vmid divider opened in power-down, so XRbot returned vmid to vss and carried most of the current. The clamps came after the pd bench was written.

Fix
---

The pd bench counts what each of vdd, vddd and the generator drives into the macro (benches/pd_current.inc, with tests of known answer). An nmos switch on en, 10u/0.45u with about 140 ohm taken off XRbot, opens the bottom of the vmid divider with its top, so no path is left from the pin or vret to vss. vmid floats on leakage in power-down, 0.57 V below the pin at ss_cold and 0.47 V above it at ff_hot at the pd bench's operating point, and settles from there when en rises. The clamps are unchanged.

On the fixed cells of commit 0f24013 (``signoff sim`` of each bench, extracted core):

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
   * - pd at tt, ss_cold and ff_hot
     - 0.020, 0.010 and 0.868 uA, with 0.012 uA flowing back into the generator at ff_hot
   * - pd over ten mismatch samples at ff_hot
     - 0.855 to 0.896 uA
   * - pd at the six crossings of signoff/crossings.toml
     - 0.013 to 0.719 uA, the most at ff_low_hot, where the old path drew 21.7 uA
   * - wake at tt, ss_cold and ff_hot
     - 0.778, 0.771 and 0.780 us
   * - wake deck started from an operating point with vmid at 2.79 V (ff_hot) and 2.57 V (ss_cold), outside CI
     - 0.780 and 0.781 us

ac (with both temperature extremes), tran, thd, stab, startup and model at the three corners, and noise at tt, read the same figures as before the fix. signoff/crossings.toml keeps a power-down row at ff_low_hot.

The switch takes its own mismatch draw, and ngspice draws in device order, so every device after it draws anew and the fixed-seed samples of every mismatch row changed. In CI's whole sign-off run of commit 0b6b99f every row still holds, with the untrimmed cutoff's sigma at 2.43% over the ten samples at tt (2.25% before), the end codes at 10.72 and 9.30 MHz (10.68 and 9.35 before) and the worst deviation over the samples at 0.71 dB.
