Well texts of the compact core
==============================

scripts/core_netlist.py stopped with "net well_saa1 of a drawn well is not in build/layout/gyrator_pex.spice". The layout log showed "Moving label well_saa1 from metal1 to space": the text that names a well's net was placed on the guard ring's Metal1, which lies in the generated cell and not in the top cell. In the channel-routed core a pin pad of the top cell happened to lie under every such text, but in the compact core a ring that is routed to the channel below has no pad at its top.

Fix: the script draws a Metal1 pad of the top cell under each well text before it places the text. Every own well and deep n-well is then found by its net, and the two halves of a quad branch give two wells of one net, which the script numbers (XDiso_well_saa1 and XDiso_well_saa1_1).
