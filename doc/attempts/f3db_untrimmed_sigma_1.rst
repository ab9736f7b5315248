Untrimmed cutoff sigma, attempt 1: replica comparison without an nmos mirror
============================================================================

Change: the bias's replica servo compares the replica quad current with copies of the loop current through a pmos common-gate device instead of an nmos mirror, and its follower and quad copies are two, sharing their nodes (cells/bias.spice, the replica section).

Runs: the vdtabias bench over 30 fixed-seed samples at tt, with every vdta and biasmir device free of mismatch, gave a gm spread from the bias of 7.8% before and 3.7% after the change. The ac deck at code 4 over 30 samples at tt with the vdta and biasmir devices free of mismatch gave a cutoff spread of 4.4% after it (see the note on bias mismatch). The whole filter with every device's mismatch was not run at this stage on its own.

Result: kept. The limit of 2% is not reached.
