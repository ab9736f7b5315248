Margin of the bias loop cascode
===============================

XMcas2 holds the drain of the loop's output device XMn2 at the drain voltage of XMn1. Its drain is pgate, one Vsg of the pmos diode XM3 below vdd. At ss_cold and code 7, where the loop current is largest and vdd is 2.97 V, the diode's Vsg left XMcas2 only 77 mV above saturation, and 13 mV once the mirror ratio raised the loop current.

The pmos devices on pgate (XM3, XM4, XM7 and the source copies) are now twice as wide at the same length and ratio, so XM3's Vsg falls and XMcas2 kept 125 mV at ss_cold, code 7 with r4 at 34.3 kohm, the loop's highest current. With r4 at 50.3 kohm the stab bench reads 0.27 V at ss_cold. The stab bench prints the margin as cas2_margin_v, and the project row bias_cascode_margin holds it at 0.1 V or more at every corner.
