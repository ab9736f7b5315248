"""Planted well space slip of the gyrator core"""

import os
import re
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PATCH = os.path.join(ROOT, "tests", "faults", "layout_well_space.patch")
RULES = os.path.join(ROOT, "scripts", "kit_rules.py")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def draw(folder):
    """Draw the core from the layout script in folder, as make layout does."""
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "layout/gyrator.tcl"]
    run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    gds = os.path.join(folder, "build", "gds", "gyrator.gds")
    assert os.path.isfile(gds), run.stdout[-2000:] + run.stderr[-2000:]
    return gds


def test_well_space_slip_breaks_nw_b1(tmp_path):
    # apply the deliberate test bug to a copy of the layout script
    shutil.copytree(os.path.join(ROOT, "layout"), tmp_path / "layout")
    with open(PATCH) as handle:
        applied = subprocess.run(["patch", "-p1"], cwd=tmp_path, stdin=handle, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    print("layout fault: patched copy in", tmp_path, flush=True)

    gds = draw(tmp_path)
    print("layout fault: drawn, running the rule script", flush=True)
    rules = subprocess.run([PYTHON_EXE, RULES, gds], capture_output=True, text=True, timeout=600)
    report = rules.stdout + rules.stderr

    # one slip in each of the four stages, at the patched space
    assert rules.returncode == 1, report
    slips = re.findall(r"violation NW\.b1 .* space=([\d.]+) um limit=1\.800 um", report)
    assert len(slips) == 4, report
    assert all(abs(float(space) - 0.9) < 0.01 for space in slips), report
    assert "summary NBL.c count=0" in report and "summary NBL.d count=0" in report, report
