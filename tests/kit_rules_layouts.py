"""Layouts with a known answer for the kit rule check"""

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def tie(x1, y1, x2, y2, contact=True):
    shapes = [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3))]
    if contact:
        shapes.append(("Cont", (x1 + 0.5, y1 + 0.5, x1 + 0.66, y1 + 0.66)))
    return shapes


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def pair(layer, width, gap, length=10.0, neighbour_width=0.2, run=None, y=100.0):
    """A wide line at x = 0 and a neighbour `gap` to its right, with `run` of it alongside."""
    run = length if run is None else run
    start = y + (length - run) / 2
    return [(layer, (0.0, y, width, y + length)),
            (layer, (width + gap, start, width + gap + neighbour_width, start + run))]


# A contacted substrate tie at x = 0 to 2 and an N+ area 10 um from it, with two narrow Metal1 lines.
BASE = tie(0, 0, 2, 30) + nplus(10, 10, 12, 20) + [("Metal1", (0, 40, 0.2, 50)), ("Metal1", (1, 40, 1.2, 50))]

# NWell ring around an nBuLay, which isolates the PWell within, and a substrate tie 9 um from its N+
ISOLATED = ([("NWell", (30, 0, 50, 2)), ("NWell", (30, 28, 50, 30)), ("NWell", (30, 2, 32, 28)),
             ("NWell", (48, 2, 50, 28)), ("nBuLay", (31, 1, 49, 29))]
            + nplus(36, 10, 37, 20) + tie(26, 10, 27, 20))

CASES = {
    "clean": BASE,

    # latch-up, N+ 1 um wide with its far edge the named distance from the tie edge at x = 2
    "lu_25": BASE + nplus(26, 10, 27, 20),
    "lu_20": BASE + nplus(21, 10, 22, 20),
    "lu_20_1": BASE + nplus(21.1, 10, 22.1, 20),
    "lu_tie_without_contact": BASE + nplus(26, 10, 27, 20) + tie(28, 10, 29, 20, contact=False),
    "lu_in_nwell": BASE + nplus(26, 10, 27, 20) + [("NWell", (25, 9, 28, 21))],
    "lu_isolated": BASE + ISOLATED,
    "lu_isolated_tied": BASE + ISOLATED + tie(44, 10, 45, 20),

    # Metal1 corner cases
    "m1_width_030": BASE + pair("Metal1", 0.3, 0.20),
    "m1_run_1": BASE + pair("Metal1", 0.5, 0.20, run=1.0),
    "m1_run_1_5": BASE + pair("Metal1", 0.5, 0.20, run=1.5),
    "m1_both_wide": BASE + pair("Metal1", 0.5, 0.20, neighbour_width=0.5),

    # Metal2 corner cases
    "m2_width_039": BASE + pair("Metal2", 0.39, 0.22),
    "m2_wide_10_run_10": BASE + pair("Metal2", 12.0, 0.5, length=20.0, neighbour_width=0.3, run=10.0),

    # TopMetal2
    "tm2_45": BASE + pair("TopMetal2", 6.0, 4.5, length=60.0, neighbour_width=2.0),
    "tm2_50": BASE + pair("TopMetal2", 6.0, 5.0, length=60.0, neighbour_width=2.0),
    "tm2_width_5": BASE + pair("TopMetal2", 5.0, 4.5, length=60.0, neighbour_width=2.0),
    "tm2_run_50": BASE + pair("TopMetal2", 6.0, 4.5, length=60.0, neighbour_width=2.0, run=50.0),
    "tm2_in_ind": BASE + pair("TopMetal2", 6.0, 4.5, length=60.0, neighbour_width=2.0) + [("IND", (-1, 99, 7, 161))],

    # inputs that are no layout to judge
    "no_metal1": tie(0, 0, 2, 30) + nplus(10, 10, 12, 20),
    "metal2_only": [("Metal2", (0, 0, 1, 1))],
}


# Each metal gets a gap just under and exactly at both of its limits, and a line of exactly 10 um.
for metal, limit in [("Metal1", 0.22), ("Metal2", 0.24), ("Metal3", 0.24), ("Metal4", 0.24), ("Metal5", 0.24)]:
    name = metal.lower()
    CASES[f"{name}_e_under"] = BASE + pair(metal, 0.5, limit - 0.02)
    CASES[f"{name}_e_limit"] = BASE + pair(metal, 0.5, limit)
    CASES[f"{name}_f_under"] = BASE + pair(metal, 12.0, 0.5, length=20.0, neighbour_width=0.3)
    CASES[f"{name}_f_limit"] = BASE + pair(metal, 12.0, 0.6, length=20.0, neighbour_width=0.3)
    CASES[f"{name}_f_width_10"] = BASE + pair(metal, 10.0, 0.5, length=20.0, neighbour_width=0.3)


def write(path, shapes, second_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*LAYERS[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    if second_top:
        layout.create_cell("SPARE").shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(path)


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    # write every case, and the clean one again with a second top cell
    for name, shapes in CASES.items():
        write(os.path.join(folder, f"{name}.gds"), shapes)
    write(os.path.join(folder, "two_tops.gds"), BASE, second_top=True)
    print(f"kit_rules_layouts: wrote {len(CASES) + 1} layouts to {folder}")


if __name__ == "__main__":
    main()
