"""Tests of the wiring table of the core"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import wiring  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "wiring.py")


def rows(path, stage="a1"):
    return {node: value for node, value, _ in wiring.table(wiring.node_capacitance(path), stage)}


def test_known_sums():
    table = rows(os.path.join(CASES, "wiring_known.spice"))
    assert table["taa1"] == pytest.approx(12.5)
    assert table["tba1"] == pytest.approx(3.5)
    # a node named by its well's text and by its own
    assert table["pua1"] == pytest.approx(5.0)
    assert table["a"] == pytest.approx(30.0)
    assert table["b"] == pytest.approx(30.0)
    assert table["c"] == pytest.approx(45.5)
    assert table["vr"] == pytest.approx(1.0)


def test_budget_marks_only_the_nodes_over():
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "wiring_known.spice"), "a1"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    over = [line.split()[1] for line in run.stdout.splitlines() if line.endswith("over")]
    assert over == ["taa1", "c"]


def test_other_stage_missing():
    with pytest.raises(wiring.InputError, match="not in the netlist"):
        rows(os.path.join(CASES, "wiring_known.spice"), "b2")


@pytest.mark.parametrize("name", ["wiring_garbled.spice", "no_such_file.spice", "tian_known.sp"])
def test_bad_input_fails(name):
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name), "a1"], capture_output=True, text=True)
    assert run.returncode == 2
    assert "wiring:" in run.stderr


def test_bad_stage_fails():
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "wiring_known.spice"), "c3"],
                         capture_output=True, text=True)
    assert run.returncode == 2
