Cells of the stab bench at the crossings
========================================

``make crossings`` on the compact core stopped the stab bench at every crossing with "unknown subckt: x1.xls_en ... lshift": since the stab bench powers up the whole filter for the loops of the terminations, it needs every cell of the filter, but signoff/crossings.toml still listed only the five cells of its first version (refbuf, term50, holdsw, bias and biasmir). The three corners of signoff/almgyr.toml list them all, so CI did not show it.

Fix: the stab bench of signoff/crossings.toml takes the same cells as in signoff/almgyr.toml.
