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
    "Via1": (19, 0),
    "IND": (27, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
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


def well(x1, y1, x2, y2, tied=True):
    """An NWell with a contacted N+ tap whose contact sits 1 um in from the lower left corner."""
    shapes = [("NWell", (x1, y1, x2, y2))]
    if tied:
        shapes += [("Activ", (x1 + 0.5, y1 + 0.5, x1 + 1.5, y1 + 1.5)),
                   ("Cont", (x1 + 0.92, y1 + 0.92, x1 + 1.08, y1 + 1.08))]
    return shapes


def isolated_well(x, y, size=20.0):
    """An nBuLay square with an NWell ring 2 um wide set 0.5 um inside its edge, tied like `well`."""
    left, bottom, right, top = x + 0.5, y + 0.5, x + size - 0.5, y + size - 0.5
    ring = [("NWell", (left, bottom, right, bottom + 2)), ("NWell", (left, top - 2, right, top)),
            ("NWell", (left, bottom + 2, left + 2, top - 2)), ("NWell", (right - 2, bottom + 2, right, top - 2))]
    tap = well(x, y, x + 2.5, y + 2.5)[1:]
    return [("nBuLay", (x, y, x + size, y + size))] + ring + tap


def strap(first, second, metals=("Metal1",)):
    """A line from the tap contact at `first` to the one at `second`, both lower left well corners at one height."""
    (x1, y), (x2, _) = first, second
    shapes = [(metals[-1], (x1 + 0.8, y + 0.8, x2 + 1.2, y + 1.2))]

    # stack pads and vias on both contacts up to the strap metal
    vias = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
    for x in (x1, x2):
        for metal in metals[:-1]:
            shapes.append((metal, (x + 0.82, y + 0.82, x + 1.18, y + 1.18)))
        for metal in metals[1:]:
            shapes.append((vias[metal], (x + 0.905, y + 0.905, x + 1.095, y + 1.095)))
    return shapes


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

    # NWell pairs with the named gap at x = 5, on different nets unless strapped
    "nw_b1_179": BASE + well(0, 200, 5, 210) + well(6.79, 200, 11.79, 210),
    "nw_b1_180": BASE + well(0, 200, 5, 210) + well(6.8, 200, 11.8, 210),
    "nw_b1_181": BASE + well(0, 200, 5, 210) + well(6.81, 200, 11.81, 210),
    "nw_b1_untied": BASE + well(0, 200, 5, 210, tied=False) + well(6, 200, 11, 210, tied=False),
    "nw_b1_corner": BASE + well(0, 200, 5, 210) + well(6.2, 211.2, 11.2, 221.2),
    "nw_b1_abutted": BASE + well(0, 200, 5, 210) + well(5, 200, 10, 210),
    "nw_b1_strapped": BASE + well(0, 200, 5, 210) + well(5.7, 200, 10.7, 210) + strap((0, 200), (5.7, 200)),
    "nw_b1_strapped_metal5": (BASE + well(0, 200, 5, 210) + well(5.7, 200, 10.7, 210)
                              + strap((0, 200), (5.7, 200), ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"))),

    # nBuLay pairs of 20 um with the named gap at x = 20
    "nbl_c_319": BASE + isolated_well(0, 300) + isolated_well(23.19, 300),
    "nbl_c_320": BASE + isolated_well(0, 300) + isolated_well(23.2, 300),
    "nbl_c_321": BASE + isolated_well(0, 300) + isolated_well(23.21, 300),
    "nbl_c_strapped": BASE + isolated_well(0, 300) + isolated_well(21.6, 300) + strap((0, 300), (21.6, 300)),

    # an nBuLay of 20 um and a foreign NWell the named gap to its right
    "nbl_d_21": BASE + isolated_well(0, 400) + well(22.1, 400, 27.1, 420),
    "nbl_d_22": BASE + isolated_well(0, 400) + well(22.2, 400, 27.2, 420),
    "nbl_d_23": BASE + isolated_well(0, 400) + well(22.3, 400, 27.3, 420),
    "nbl_d_strapped": BASE + isolated_well(0, 400) + well(21, 400, 26, 420) + strap((0, 400), (21, 400)),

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
