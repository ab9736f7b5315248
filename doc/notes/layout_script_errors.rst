Errors of the layout script
===========================

A change of device sizes made the track order of one channel impossible, and layout/gyrator.tcl stopped with "channel mida1: the drops of pua1 saa1 cross whatever the track order". Magic printed the error and still exited with status 0, so ``make layout`` went on to write the wiring table and the netlist from the previous run's GDS and extraction, and nothing looked wrong.

Fix: the layout target deletes the GDS and the extracted netlists before it runs Magic, and fails on any line of build/layout.log that starts with "Error". The crossing itself was removed by 0.4 um more space after the sink spd in the Wb row.
