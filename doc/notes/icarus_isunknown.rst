Unknown-value check in Icarus
=============================

Icarus 13 reports ``$isunknown({a, b, ...})`` as unknown even when every bit of the concatenation is known, which made the sequencer testbench fail on clean outputs. The testbench uses ``^vector === 1'bx`` instead.
