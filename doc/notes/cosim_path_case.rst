Co-simulation path in a folder with capitals
============================================

The wake bench runs the sequencer in ngspice's d_cosim, whose Icarus file was named by an absolute path in benches/ctrl_cosim.inc. ngspice lowercases the text of sim_args, so in a clone whose path holds capital letters the file was looked for under the lower-case path and not found. d_cosim only warns, the sequencer's outputs stay undriven, the hold never opens, and wake_up read 2.699 us at every corner. CI had passed only because its clone path was lower case.

Fix: the deck names the file alone (``sim_args=["ctrl_cosim.vvp"]``), and the bench copies build/logic/ctrl_cosim.vvp into each run folder, where ngspice starts. tests/test_cosim_path.py runs the co-simulated sequencer from a folder whose name has capitals and fails when the hold never opens. A second case in that test keeps the old absolute path and shows that the hold then stays closed, so the test can tell the two apart. In some runs of that old form ngspice never returned once d_cosim had failed to open the file, so the test counts a run that does not return within 60 s as the same failure.
