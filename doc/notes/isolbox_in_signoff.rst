The isolbox in signoff
======================

signoff's LVS of the drawn core stops on the schematic: "in the schematic, Xa/XDi1pd uses isolbox, which is neither a defined subcircuit nor a device of the kit", for every isolbox. Its pex check, which compares the project's extracted netlist with the same schematic, reads the isolboxes. It refused a bare ddnwpsub in the extracted netlist ("ddnwpsub is not defined"), and it refused an isolbox for each own n-well while the schematic carried those wells as cparasitic loads ("isolbox: 32 in the layout, 16 in the schematic").

Fix: the schematic of vdta_single carries the junction of each own n-well as an isolbox whose p-well terminal is tied to its n-well, which is the kit's ddnwpsub alone, at the drawn size (XDnw1pu and the like), and the extracted netlist carries the same. The pex check then passes. The LVS item stands in signoff/pending with a reason starting 'tool:', and ``make layout-check`` runs the own check in its place: netgen LVS against the schematic without its isolbox lines, and a comparison of each drawn well with its isolbox's w and l. The design keeps its bulk-at-source devices.
