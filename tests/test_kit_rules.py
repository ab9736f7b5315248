"""Tests of the kit rule check"""

import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "scripts", "kit_rules.py")
GENERATOR = os.path.join(os.path.dirname(__file__), "kit_rules_layouts.py")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR", "NW.b1",
         "NBL.c", "NBL.d"]
VIOLATION = re.compile(r"^violation (\S+) box=\((\S+) (\S+) (\S+) (\S+)\) um (?:distance|space)=(\S+)")
SUMMARY = re.compile(r"^summary (\S+) count=(\d+)$")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    assert os.path.isfile(PYTHON_EXE), f"no Python with klayout at {PYTHON_EXE}"
    folder = tmp_path_factory.mktemp("kit_rules")
    print(f"test_kit_rules: drawing layouts in {folder}")
    result = subprocess.run([PYTHON_EXE, GENERATOR, str(folder)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder


def check(path, *options):
    print(f"test_kit_rules: checking {os.path.basename(str(path))} {' '.join(options)}")
    result = subprocess.run([PYTHON_EXE, SCRIPT, str(path), *options], capture_output=True, text=True, timeout=120)
    violations = []
    counts = {}
    for line in result.stdout.splitlines():
        match = VIOLATION.match(line)
        if match:
            box = tuple(float(value) for value in match.group(2, 3, 4, 5))
            value = None if match.group(6) == "none" else float(match.group(6))
            violations.append((match.group(1), box, value))
        match = SUMMARY.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    print(result.stdout + result.stderr)
    return result.returncode, violations, counts


# clean layout
def test_clean_layout_passes(layouts):
    code, violations, counts = check(layouts / "clean.gds")
    assert code == 0
    assert violations == []
    assert counts == {rule: 0 for rule in RULES}


METALS = [("metal1", "M1", 0.20), ("metal2", "M2", 0.22), ("metal3", "M3", 0.22), ("metal4", "M4", 0.22),
          ("metal5", "M5", 0.22)]
BROKEN = [
    ("lu_25", "LU.b", (26.0, 10.0, 27.0, 20.0), 25.0),
    ("lu_20_1", "LU.b", (22.0, 10.0, 22.1, 20.0), 20.1),
    ("lu_tie_without_contact", "LU.b", (26.0, 10.0, 27.0, 20.0), 25.0),
    ("m1_run_1_5", "M1.e", (0.5, 104.25, 0.7, 105.75), 0.20),
    ("m1_both_wide", "M1.e", (0.5, 100.0, 0.7, 110.0), 0.20),
    ("tm2_45", "TM2.bR", (6.0, 100.0, 10.5, 160.0), 4.50),
]
BROKEN += [
    ("nw_b1_179", "NW.b1", (5.0, 200.0, 6.79, 210.0), 1.79),
    ("nw_b1_untied", "NW.b1", (5.0, 200.0, 6.0, 210.0), 1.0),
    ("nbl_c_319", "NBL.c", (20.0, 300.0, 23.19, 320.0), 3.19),
    ("nbl_d_21", "NBL.d", (20.0, 400.0, 22.1, 420.0), 2.1),
]
BROKEN += [(f"{name}_e_under", f"{rule}.e", (0.5, 100.0, 0.5 + gap, 110.0), gap) for name, rule, gap in METALS]
BROKEN += [(f"{name}_f_under", f"{rule}.f", (12.0, 100.0, 12.5, 120.0), 0.5) for name, rule, _ in METALS]

CLEAN = ["lu_20", "lu_in_nwell", "lu_isolated_tied", "m1_width_030", "m1_run_1", "m2_width_039", "m2_wide_10_run_10",
         "tm2_50", "tm2_width_5", "tm2_run_50", "tm2_in_ind"]
CLEAN += [f"{name}_{case}" for name, _, _ in METALS for case in ("e_limit", "f_limit", "f_width_10")]
CLEAN += ["nw_b1_180", "nw_b1_181", "nw_b1_abutted", "nw_b1_strapped", "nw_b1_strapped_metal5", "nbl_c_320", "nbl_c_321",
          "nbl_c_strapped", "nbl_d_22", "nbl_d_23", "nbl_d_strapped"]


# each rule broken once, with the place and the measured value
@pytest.mark.parametrize("case, rule, box, value", BROKEN)
def test_broken_rule_is_named_once(layouts, case, rule, box, value):
    code, violations, counts = check(layouts / f"{case}.gds")
    assert code == 1
    assert counts == {name: int(name == rule) for name in RULES}
    assert len(violations) == 1
    found_rule, found_box, found_value = violations[0]
    assert found_rule == rule
    assert found_box == pytest.approx(box, abs=1e-3)
    assert found_value == pytest.approx(value, abs=2e-3)


# exact limits, and a width or run that only reaches the threshold
@pytest.mark.parametrize("case", CLEAN)
def test_limit_passes(layouts, case):
    code, violations, counts = check(layouts / f"{case}.gds")
    assert code == 0
    assert violations == []
    assert counts == {rule: 0 for rule in RULES}


# isolated PWell
def test_isolated_pwell_needs_its_own_tie(layouts):
    code, violations, counts = check(layouts / "lu_isolated.gds")
    assert code == 1
    assert counts["LU.b"] == 1 and sum(counts.values()) == 1
    assert violations == [("LU.b", (36.0, 10.0, 37.0, 20.0), None)]


# NWell corners are measured on the diagonal
def test_well_corners_are_euclidean(layouts):
    code, violations, counts = check(layouts / "nw_b1_corner.gds")
    assert code == 1
    assert counts == {name: int(name == "NW.b1") for name in RULES}
    assert [(rule, value) for rule, _, value in violations] == [("NW.b1", pytest.approx(1.697, abs=2e-3))]


# top cell
def test_two_top_cells_need_top(layouts):
    code, _, _ = check(layouts / "two_tops.gds")
    assert code == 2
    code, _, counts = check(layouts / "two_tops.gds", "--top", "TOP")
    assert code == 0
    assert counts == {rule: 0 for rule in RULES}


def test_missing_top_cell_fails(layouts):
    code, _, counts = check(layouts / "clean.gds", "--top", "NOPE")
    assert code == 2
    assert counts == {}


# inputs that cannot be judged
@pytest.mark.parametrize("case", ["no_metal1", "metal2_only"])
def test_layout_without_needed_layers_fails(layouts, case):
    code, _, counts = check(layouts / f"{case}.gds")
    assert code == 2
    assert counts == {}


def test_missing_file_fails(tmp_path):
    code, _, counts = check(tmp_path / "absent.gds")
    assert code == 2
    assert counts == {}


def test_garbled_file_fails(tmp_path):
    # write a GDS header followed by records with broken lengths
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes.fromhex("000600020258") + bytes(range(7, 250)) * 2)
    code, _, counts = check(garbled)
    assert code == 2
    assert counts == {}
