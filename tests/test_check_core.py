"""Tests of the core LVS and ring check"""

import os
import shutil
import subprocess
import textwrap

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "scripts", "check_core.py")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# The n-well ring overlaps the deep n-well edge, and the isolated label sits inside both.
DRAW = textwrap.dedent('''
    import sys
    import klayout.db as db

    RING = [(31, 0, -1.0, -1.0, 6.0, 0.5), (31, 0, -1.0, 5.78, 6.0, 7.28),
            (31, 0, -1.0, 0.5, 0.5, 5.78), (31, 0, 4.5, 0.5, 6.0, 5.78)]
    ISOLATED_LABEL = [("well_pd", 10, 25, 2.5, 3.0)]
    OWN_LABEL = [("well_pu", 8, 25, 21.72, 13.36)]
    DEEP = (32, 0, 0.0, 0.0, 5.0, 6.28)
    OWN = (31, 0, 20.0, 10.0, 23.44, 16.72)

    CASES = {
        "match": [DEEP, OWN] + RING,
        "deep_wide": [(32, 0, 0.0, 0.0, 5.5, 6.28), OWN] + RING,
        "deep_missing": [OWN] + RING,
        "deep_swapped": [(32, 0, 0.0, 0.0, 6.28, 5.0), OWN] + RING,
        "deep_notched": [DEEP, (32, 0, 5.0, 0.0, 6.0, 1.0), OWN] + RING,
        "own_small": [DEEP, (31, 0, 20.0, 10.0, 23.44, 16.22)] + RING,
        "own_unlabelled": [DEEP, (31, 0, 30.0, 10.0, 33.44, 16.72)] + RING,
    }
    LABELS = {"own_unlabelled": ISOLATED_LABEL}

    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("gyrator")
        for layer, datatype, x1, y1, x2, y2 in shapes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
        for text, layer, datatype, x, y in LABELS.get(name, ISOLATED_LABEL + OWN_LABEL):
            top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, db.DTrans(x, y)))
        layout.write(f"{sys.argv[1]}/{name}.gds")
''')

# The comment on XMp would read as L=2u and break the match if it stayed in.
BIASMIR = """\
* tiny bias
.subckt biasmir vdd vss a b
XMp b a vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ; L=2u for a longer copy
.ends biasmir
"""
VDTA_SINGLE = """\
* tiny vdta
.subckt vdta_single vdd vss a b
XMn a b vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; follower
XDi a vdd vss isolbox w=5u l=6.28u ; deep n-well
XDnw b b vss isolbox w=3.44u l=6.72u
.ends vdta_single
"""
GYRATOR = """\
* tiny core
.subckt gyrator vdd vss a b
Xmirror vdd vss a b biasmir
Xv vdd vss a b vdta_single
.ends gyrator
"""
LAYOUT = """\
* tiny extraction
.subckt gyrator_flat a vss b vdd
X0 a b vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l={length}
X1 b a vdd vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u
X2 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u
.ends
"""


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    assert os.path.isfile(PYTHON_EXE), f"no Python with klayout at {PYTHON_EXE}"
    assert shutil.which("netgen"), "netgen is not on PATH"
    folder = tmp_path_factory.mktemp("check_core")
    print(f"test_check_core: writing cases in {folder}")

    # write the schematic cells
    cells = folder / "cells"
    cells.mkdir()
    for name, text in (("biasmir.spice", BIASMIR), ("vdta_single.spice", VDTA_SINGLE), ("gyrator.spice", GYRATOR)):
        (cells / name).write_text(text)

    # write the layout netlists
    (folder / "layout_match.spice").write_text(LAYOUT.format(length="0.5u"))
    (folder / "layout_long.spice").write_text(LAYOUT.format(length="1u"))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file\n" * 4)

    # draw the layouts
    (folder / "draw.py").write_text(DRAW)
    result = subprocess.run([PYTHON_EXE, str(folder / "draw.py"), str(folder)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    return folder


def check(folder, gds="match.gds", netlist="layout_match.spice"):
    print(f"test_check_core: checking {gds} against {netlist}")
    result = subprocess.run([PYTHON_EXE, SCRIPT, "--gds", str(folder / gds), "--layout-netlist",
                             str(folder / netlist), "--cells", str(folder / "cells")],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout


# matching core
def test_matching_core_passes(cases):
    code, output = check(cases)
    assert code == 0
    assert "lvs: devices layout=2 schematic=2" in output
    assert "lvs: pass" in output
    assert "ring: deep n-well 5.000 x 6.280 um drawn=1 expected=1" in output
    assert "ring: labelled n-well 3.440 x 6.720 um drawn=1 expected=1" in output
    assert "ring: pass" in output


# lvs with a device of another length
def test_other_length_fails_lvs(cases):
    code, output = check(cases, netlist="layout_long.spice")
    assert code == 1
    assert "lvs: fail" in output
    assert "property errors" in output
    assert "ring: pass" in output


# rings that differ from the schematic
@pytest.mark.parametrize("case, message", [
    ("deep_wide", "ring: deep n-well extra 5.500 x 6.280 um"),
    ("deep_missing", "ring: deep n-well missing 5.000 x 6.280 um"),
    ("deep_swapped", "ring: deep n-well extra 6.280 x 5.000 um"),
    ("deep_notched", "is not a rectangle"),
    ("own_small", "ring: labelled n-well extra 3.440 x 6.220 um"),
    ("own_unlabelled", "ring: labelled n-well missing 3.440 x 6.720 um"),
])
def test_ring_difference_fails(cases, case, message):
    code, output = check(cases, gds=f"{case}.gds")
    assert code == 1
    assert "lvs: pass" in output
    assert "ring: fail" in output
    assert message in output


# inputs that cannot be read
@pytest.mark.parametrize("gds, netlist", [
    ("absent.gds", "layout_match.spice"),
    ("garbled.gds", "layout_match.spice"),
    ("match.gds", "absent.spice"),
])
def test_unreadable_input_exits_2(cases, gds, netlist):
    code, output = check(cases, gds=gds, netlist=netlist)
    assert code == 2
    assert "cannot run" in output
