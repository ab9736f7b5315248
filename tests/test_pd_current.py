"""Tests of the power-down current arithmetic in benches/pd_current.inc"""

import pytest

from spice_cases import run_case


# known answer, the generator's current included
def test_known_currents(tmp_path):
    figures = run_case("pd_known.sp", tmp_path, "test_pd_current")
    assert figures["pd_ok"] == 1
    assert figures["i_pd_vdd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["i_pd_vddd_ua"] == pytest.approx(0.1, rel=1e-3)
    assert figures["i_pd_in_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["i_pd_ua"] == pytest.approx(3.1, rel=1e-3)


# a current that leaves at in is counted once, at vdd
def test_current_leaving_at_in_counts_once(tmp_path):
    figures = run_case("pd_leaving.sp", tmp_path, "test_pd_current")
    assert figures["pd_ok"] == 1
    assert figures["i_pd_vdd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["i_pd_in_ua"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["i_pd_ua"] == pytest.approx(1.1, rel=1e-3)


# missing or garbled input
def test_missing_generator_current_fails(tmp_path):
    figures = run_case("pd_missing.sp", tmp_path, "test_pd_current")
    assert figures["pd_ok"] == 0
    assert "i_pd_ua" not in figures


def test_window_past_the_record_fails(tmp_path):
    figures = run_case("pd_short.sp", tmp_path, "test_pd_current")
    assert figures["pd_ok"] == 0
    assert "i_pd_ua" not in figures
