"""Tests of the co-simulated sequencer from a folder whose name has capitals"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ladder  # noqa: E402
import measure  # noqa: E402

VDDD = 1.2
ENABLE_S = 101e-9
# two synchroniser flops and 16 hold cycles of 40 ns after the enable's rising edge
RELEASE_S = ENABLE_S + 18 * 40e-9


def run_sequencer(folder, absolute=False, timeout=300):
    """Run the sequencer deck in `folder` and return the times where hold and ready cross half vddd."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    assert os.path.isfile(ladder.COSIM_FILE), f"{ladder.COSIM_FILE} is missing, run make cosim first"
    folder.mkdir(parents=True)
    with open(os.path.join(CASES, "cosim_sequencer.sp")) as source:
        deck = source.read().replace("$PDK_ROOT", pdk_root)
    lines = [line for line in deck.replace("$ROOT", ROOT).splitlines()]
    deck = "\n".join(ladder.expand_lines(lines)) + "\n"
    if absolute:
        copy = folder / "Build" / ladder.COSIM_NAME
        copy.parent.mkdir()
        shutil.copyfile(ladder.COSIM_FILE, copy)
        deck = deck.replace(f'sim_args=["{ladder.COSIM_NAME}"]', f'sim_args=["{copy}"]')
    else:
        ladder.place_cosim(str(folder))
    (folder / "cosim_sequencer.sp").write_text(deck)
    print(f"test_cosim_path: running the sequencer in {folder}")
    result = subprocess.run([ngspice, "-b", "cosim_sequencer.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    time, (_, hold, ready) = measure.read_wrdata(str(folder / "cosim_sequencer.txt"), 3)
    return first_fall(time, hold), first_rise(time, ready)


def first_fall(time, trace):
    """First time after the enable that a trace, once high, falls below half vddd."""
    high = np.nonzero((trace > VDDD / 2) & (time < ENABLE_S))[0]
    if not high.size:
        return None
    low = np.nonzero((trace < VDDD / 2) & (time > time[high[0]]))[0]
    return float(time[low[0]]) if low.size else None


def first_rise(time, trace):
    high = np.nonzero(trace > VDDD / 2)[0]
    return float(time[high[0]]) if high.size else None


def test_hold_opens_from_folder_with_capitals(tmp_path):
    release, ready = run_sequencer(tmp_path / "Almgyr-Clone" / "Wake")
    print(f"test_cosim_path: hold opens at {release}, ready at {ready}")
    assert release is not None, "the hold never opened"
    assert release == pytest.approx(RELEASE_S, abs=60e-9)
    assert ready is not None and ready > release


# The old form of the deck, an absolute path with capitals, must show the failure this guards.
# ngspice either runs with the sequencer's outputs undriven or, in some runs, never returns once
# d_cosim has failed to open the file, so a time-out counts as that failure too.
def test_absolute_path_with_capitals_leaves_hold_closed(tmp_path):
    try:
        release, ready = run_sequencer(tmp_path / "Almgyr-Clone" / "Wake", absolute=True, timeout=60)
    except subprocess.TimeoutExpired:
        print("test_cosim_path: with an absolute path ngspice did not return within 60 s")
        return
    print(f"test_cosim_path: with an absolute path the hold opens at {release}")
    assert release is None and ready is None
