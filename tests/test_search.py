"""Tests of the trim search of the filter benches"""

import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ladder  # noqa: E402


def law(cutoff4, step_ln=0.092):
    """A fake filter whose cutoff moves by step_ln a code, and the list of codes that it ran."""
    visited = []

    def measure_code(env, options, code):
        visited.append(code)
        return cutoff4 * math.exp(step_ln * (code - 4)), None

    return measure_code, visited


@pytest.mark.parametrize("cutoff4, expected", [(9.8e6, 4), (15.28e6, 0), (13.04e6, 1), (8.14e6, 6), (30e6, 0), (3e6, 7)])
def test_predicted_code(cutoff4, expected):
    assert ladder.predicted_code(cutoff4) == expected


@pytest.mark.parametrize("cutoff4", [15.28e6, 13.04e6, 10.62e6, 9.68e6, 8.7e6, 8.14e6])
def test_search_finds_the_closest_code(monkeypatch, cutoff4):
    measure_code, visited = law(cutoff4)
    monkeypatch.setattr(ladder, "measure_code", measure_code)
    code, cutoffs, _ = ladder.search({}, "")
    closest = min(range(8), key=lambda c: abs(cutoff4 * math.exp(0.092 * (c - 4)) - ladder.measure.TARGET_FC_HZ))
    print(f"test_search: {cutoff4 / 1e6:.2f} MHz at code 4 visits {visited} and picks {code}")
    assert code == closest
    assert 4 in cutoffs
    assert len(visited) <= 4


# a law steeper or shallower than the predicted step still ends on the closest code
@pytest.mark.parametrize("step_ln", [0.06, 0.10])
def test_search_survives_another_step(monkeypatch, step_ln):
    measure_code, visited = law(13.0e6, step_ln)
    monkeypatch.setattr(ladder, "measure_code", measure_code)
    code, _, _ = ladder.search({}, "")
    closest = min(range(8), key=lambda c: abs(13.0e6 * math.exp(step_ln * (c - 4)) - ladder.measure.TARGET_FC_HZ))
    assert code == closest


def test_search_measures_every_code_when_a_code_has_no_cutoff(monkeypatch):
    visited = []

    def measure_code(env, options, code):
        visited.append(code)
        return (None if code == 4 else 9.8e6 * math.exp(0.092 * (code - 3))), None

    monkeypatch.setattr(ladder, "measure_code", measure_code)
    code, _, _ = ladder.search({}, "")
    assert sorted(visited) == list(range(8))
    assert code == 3
