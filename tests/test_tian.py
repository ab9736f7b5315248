"""Tests of the Tian loop-gain arithmetic in benches/tian.inc"""

import math

import pytest

from spice_cases import run_case

# Both loops cross unity 100 times above their first pole, which costs atan(100) = 89.43 degrees.
# The run loop crosses at its second pole, 45 degrees more, and the hold loop crosses at 1/sqrt(3)
# of its second pole, 30 degrees more. The decks set each gain so that the crossing falls there.
PM_RUN_DEG = 180 - math.degrees(math.atan(100)) - 45
PM_HOLD_DEG = 180 - math.degrees(math.atan(100)) - 30
UGF_RUN_MHZ = 10.0
UGF_HOLD_MHZ = 5.0


# known answer
def test_known_margins(tmp_path):
    figures = run_case("tian_known.sp", tmp_path, "test_tian")
    assert figures["tian_ok"] == 1
    assert figures["pm_run_deg"] == pytest.approx(PM_RUN_DEG, abs=0.1)
    assert figures["ugf_run_mhz"] == pytest.approx(UGF_RUN_MHZ, rel=5e-3)
    assert figures["pm_hold_deg"] == pytest.approx(PM_HOLD_DEG, abs=0.1)
    assert figures["ugf_hold_mhz"] == pytest.approx(UGF_HOLD_MHZ, rel=5e-3)


# worst of both loads
def test_worse_loop_when_run_is_worse(tmp_path):
    figures = run_case("tian_known.sp", tmp_path, "test_tian")
    assert figures["pm_deg"] == figures["pm_run_deg"]
    assert figures["pm_deg"] == pytest.approx(PM_RUN_DEG, abs=0.1)


def test_worse_loop_when_hold_is_worse(tmp_path):
    figures = run_case("tian_swapped.sp", tmp_path, "test_tian")
    assert figures["pm_run_deg"] == pytest.approx(PM_HOLD_DEG, abs=0.1)
    assert figures["ugf_run_mhz"] == pytest.approx(UGF_HOLD_MHZ, rel=5e-3)
    assert figures["pm_deg"] == figures["pm_hold_deg"]
    assert figures["pm_deg"] == pytest.approx(PM_RUN_DEG, abs=0.1)


# probe sign
def test_reversed_current_probe_gives_no_margin(tmp_path):
    figures = run_case("tian_flipped.sp", tmp_path, "test_tian")
    assert figures["tian_ok"] == 0
    assert "pm_deg" not in figures
    assert "pm_run_deg" not in figures


# missing or garbled input
def test_missing_probe_current_fails(tmp_path):
    figures = run_case("tian_missing.sp", tmp_path, "test_tian")
    assert figures["tian_ok"] == 0
    assert "pm_deg" not in figures


def test_loop_below_unity_fails(tmp_path):
    figures = run_case("tian_no_crossing.sp", tmp_path, "test_tian")
    assert figures["tian_ok"] == 0
    assert "pm_deg" not in figures
