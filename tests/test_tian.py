"""Tests of the Tian loop-gain arithmetic in benches/tian.inc"""

import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(os.path.dirname(__file__), "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Both loops cross unity 100 times above their first pole, which costs atan(100) = 89.43 degrees.
# The run loop crosses at its second pole, 45 degrees more, and the hold loop crosses at 1/sqrt(3)
# of its second pole, 30 degrees more. The decks set each gain so that the crossing falls there.
PM_RUN_DEG = 180 - math.degrees(math.atan(100)) - 45
PM_HOLD_DEG = 180 - math.degrees(math.atan(100)) - 30
UGF_RUN_MHZ = 10.0
UGF_HOLD_MHZ = 5.0


def run_case(name, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    with open(os.path.join(CASES, name)) as source:
        deck = source.read().replace("$ROOT", ROOT)
    path = tmp_path / name
    path.write_text(deck)
    print(f"test_tian: running {name}")
    result = subprocess.run(
        [ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"test_tian: {name} gave {figures}")
    return figures


# known answer
def test_known_margins(tmp_path):
    figures = run_case("tian_known.sp", tmp_path)
    assert figures["tian_ok"] == 1
    assert figures["pm_run_deg"] == pytest.approx(PM_RUN_DEG, abs=0.1)
    assert figures["ugf_run_mhz"] == pytest.approx(UGF_RUN_MHZ, rel=5e-3)
    assert figures["pm_hold_deg"] == pytest.approx(PM_HOLD_DEG, abs=0.1)
    assert figures["ugf_hold_mhz"] == pytest.approx(UGF_HOLD_MHZ, rel=5e-3)


# worst of both loads
def test_worse_loop_when_run_is_worse(tmp_path):
    figures = run_case("tian_known.sp", tmp_path)
    assert figures["pm_deg"] == figures["pm_run_deg"]
    assert figures["pm_deg"] == pytest.approx(PM_RUN_DEG, abs=0.1)


def test_worse_loop_when_hold_is_worse(tmp_path):
    figures = run_case("tian_swapped.sp", tmp_path)
    assert figures["pm_run_deg"] == pytest.approx(PM_HOLD_DEG, abs=0.1)
    assert figures["ugf_run_mhz"] == pytest.approx(UGF_HOLD_MHZ, rel=5e-3)
    assert figures["pm_deg"] == figures["pm_hold_deg"]
    assert figures["pm_deg"] == pytest.approx(PM_RUN_DEG, abs=0.1)


# probe sign
def test_reversed_current_probe_gives_no_margin(tmp_path):
    figures = run_case("tian_flipped.sp", tmp_path)
    assert figures["tian_ok"] == 0
    assert "pm_deg" not in figures
    assert "pm_run_deg" not in figures


# missing or garbled input
def test_missing_probe_current_fails(tmp_path):
    figures = run_case("tian_missing.sp", tmp_path)
    assert figures["tian_ok"] == 0
    assert "pm_deg" not in figures


def test_loop_below_unity_fails(tmp_path):
    figures = run_case("tian_no_crossing.sp", tmp_path)
    assert figures["tian_ok"] == 0
    assert "pm_deg" not in figures
