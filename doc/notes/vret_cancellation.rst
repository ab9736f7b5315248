vret cancellation
=================

The input termination returns to vret, and the reference buffer's output impedance lets vret carry part of the input signal. Without vdta_c the pin rises toward the band edge and the response referred to the generator is no longer the ladder's.

These runs were made with the ac bench's deck at tt and code 4, before the fix described in the note on vmid ripple:

.. list-table::
   :header-rows: 1

   * - Variant
     - f3db (MHz)
     - dev_db (dB)
     - atten20_db (dB)
   * - vdta_c in place
     - 10.36
     - 1.25
     - 34.5
   * - vdta_c removed
     - 11.36
     - 3.94
     - 30.2
   * - vret replaced by a copy of vmid (bench probe only)
     - 10.13
     - 0.47
     - 35.2

vdta_c is kept. With the fix for vmid ripple in place, the ac bench at tt reads 10.16 MHz, 0.56 dB and 35.1 dB at code 4.
