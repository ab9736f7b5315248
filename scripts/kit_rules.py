"""Latch-up, wide-metal and well spacing check"""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS numbers from the SG13G2 Layout Rules layer table
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "IND": (27, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "Metal1")

# max space from N+Activ in PWell to a substrate tie (SG13G2 Layout Rules 7.2.2)
LU_B_REACH = 20.0

# rule, layer, width above, parallel run above, min space (SG13G2 Layout Rules 5.16, 5.17, 5.25)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# rule, layer, other layer, min space between different nets (SG13G2 Layout Rules 5.1, 5.3)
WELL_RULES = [
    ("NW.b1", "NWell", "NWell", 1.8),
    ("NBL.c", "nBuLay", "nBuLay", 3.2),
    ("NBL.d", "nBuLay", "NWell", 2.2),
]

# conduction path from nBuLay up to TopMetal2, each layer connected to the next as in the kit LVS
CONDUCTORS = ["nBuLay", "NWell", "ntap", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
              "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


class InputError(Exception):
    pass


def progress(text):
    print(f"kit_rules: {text}", file=sys.stderr, flush=True)


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError(f"{path} holds no cell")
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise InputError(f"{path} needs --top, its top cells are: {names}")
        top = tops[0]
    return layout, top


def flat_shapes(layout, top):
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return shapes


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)})"


# latch-up

def halo(region, reach, count=None):
    """Everything within `reach` (dbu) of `region`, by a Minkowski sum with a polygon inside the circle."""
    # Take enough vertices that the polygon stays within half a dbu of the circle.
    # The kit deck grows ties by octagons, which pass points up to 8 % further away on the diagonals.
    if count is None:
        count = math.ceil(math.pi / math.acos(1.0 - 0.5 / max(reach, 1)))
        count = min(8 * math.ceil(count / 8), 4096)
    points = [db.Point(round(reach * math.cos(2 * math.pi * k / count)), round(reach * math.sin(2 * math.pi * k / count)))
              for k in range(count)]
    return region.minkowski_sum(db.Polygon(points)).merged()


def farthest(piece, ties, low):
    """Smallest reach (dbu) from `ties` that covers all of `piece`, or None without a tie."""
    if ties.is_empty():
        return None
    target = db.Region(piece)
    frame = piece.bbox() + ties.bbox()
    high = math.ceil(math.hypot(frame.width(), frame.height())) + 1

    def covered(reach):
        window = db.Region(piece.bbox().enlarged(reach, reach))
        return (target - halo(ties.interacting(window), reach)).is_empty()

    # bracket by doubling steps, then bisect to one dbu
    step = max(high // 64, 1)
    while low + step < high and not covered(low + step):
        low += step
        step *= 2
    high = min(high, low + step)
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def uncovered(nplus, ties, reach):
    """Pieces of `nplus` beyond `reach` (dbu) of every tie, each with its farthest distance."""
    if nplus.is_empty():
        return []

    # Clear most N+ first by a coarse halo inside the circle, as the exact halo is slow.
    far = nplus - halo(ties, reach, 16)
    if not far.is_empty() and not ties.is_empty():
        near = ties.interacting(far.sized(reach))
        far = far - halo(near, reach)
    found = []
    for piece in far.each():
        distance = farthest(piece, ties, reach)
        # Drop slivers that only come from rounding the circle to the grid.
        if distance is not None and distance <= reach + 1:
            continue
        found.append((piece.bbox(), distance))
    return found


def n_active(shapes):
    activ = shapes["Activ"]
    return (activ - shapes["pSD"] - shapes["nSD:block"]) + (activ & shapes["nSD"])


def check_latchup(shapes, dbu):
    activ = shapes["Activ"]
    nwell = shapes["NWell"]

    # derive N+Activ, P+Activ and PWell as in SG13G2 Layout Rules 4.2
    nplus = n_active(shapes)
    pplus = activ & shapes["pSD"]
    extent = db.Region(activ.bbox().enlarged(1, 1))
    pwell = (extent - nwell - shapes["PWell:block"]) + shapes["PWell"]
    nplus = (nplus & pwell).merged()

    # A P+ area that holds no contact biases nothing, so only ties with a Cont count.
    # The kit deck takes every P+ area in PWell for LU.b, and its own LU.a asks for a contact on NWell ties.
    ties = (pplus & pwell).merged()
    ties = ties.interacting(shapes["Cont"] & ties)

    # A PWell over nBuLay inside an NWell ring is cut off from the substrate, so it needs its own tie.
    # The layout rules leave this open and the kit deck measures across it; the isolation follows the kit LVS.
    isolated = (shapes["nBuLay"] & (nwell.holes() - nwell)).merged()
    progress(f"LU.b: {nplus.count()} N+ areas in PWell, {ties.count()} substrate ties, "
             f"{isolated.count()} isolated PWells")

    # Report the part of an N+ area beyond reach, since the rule covers any portion of it.
    # The kit deck flags only N+ areas that lie wholly beyond reach.
    reach = round(LU_B_REACH / dbu)
    found = uncovered(nplus - isolated, ties - isolated, reach)
    for well in isolated.each():
        inside = db.Region(well)
        found += uncovered(nplus & inside, ties & inside, reach)

    violations = []
    for box, distance in found:
        value = "distance=none (no tie)" if distance is None else f"distance={um(distance, dbu)} um"
        violations.append(f"violation LU.b box={box_text(box, dbu)} um {value} limit={LU_B_REACH:.3f} um")
    return violations


# wide-metal spacing

def check_wide(metal, exempt, width, run, space, dbu):
    """Gaps under `space` between a part wider than `width` and any metal, over a run above `run`."""
    # An opening by half the width removes parts of exactly that width, so only wider parts remain.
    half = round(width / 2 / dbu)
    wide = (metal - exempt).sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    # Check without shielding because a wide neighbour's own edge would otherwise shield it.
    # Pairs with metal between their edges are then dropped by hand.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection, None,
                                   round(run / dbu) + 1, None, False)
    markers = []
    for pair in pairs.each():
        gap = db.Region(pair.polygon(0))
        if (gap & metal).is_empty():
            markers.append((gap, pair.distance()))

    # merge the mirrored pairs of a gap between two wide lines
    merged = db.Region()
    for gap, _ in markers:
        merged += gap
    found = []
    for cluster in merged.merged().each():
        area = db.Region(cluster)
        distance = min(d for gap, d in markers if not (gap & area).is_empty())
        found.append((cluster.bbox(), distance))
    return found


def check_metals(shapes, dbu):
    violations = {}
    for rule, layer, width, run, space in WIDE_RULES:
        # exempt IND from TopMetal2 (SG13G2 Layout Rules 5.25, note 1)
        exempt = shapes["IND"] if layer == "TopMetal2" else db.Region()
        found = check_wide(shapes[layer], exempt, width, run, space, dbu)
        progress(f"{rule}: {shapes[layer].count()} {layer} shapes, {len(found)} violations")
        violations[rule] = [f"violation {rule} box={box_text(box, dbu)} um space={um(distance, dbu)} um "
                            f"limit={space:.3f} um" for box, distance in found]
    return violations


# well spacing

def well_nets(shapes, dbu):
    """Every merged NWell and nBuLay polygon with the number of its net."""
    # take N+ taps as the kit LVS derives them
    conductors = {name: shapes[name] for name in CONDUCTORS if name != "ntap"}
    conductors["ntap"] = ((n_active(shapes) & shapes["NWell"]) - shapes["GatPoly"]).merged()

    # copy the conductors into a flat cell and extract its nets
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("WELLS")
    indexes = {}
    for name in CONDUCTORS:
        indexes[name] = layout.layer(name)
        cell.shapes(indexes[name]).insert(conductors[name])
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(indexes[name], name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    # The extractor can split long polygons, so the shapes of a net are merged again.
    wells = {"NWell": [], "nBuLay": []}
    number = 0
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            number += 1
            for name, found in wells.items():
                region = extractor.shapes_of_net(net, layers[name], True).merged()
                found += [(polygon, number) for polygon in region.each()]

    # A well that the extractor left out is taken as a net of its own.
    for name, found in wells.items():
        assigned = db.Region([polygon for polygon, _ in found])
        for polygon in (shapes[name] - assigned).merged().each():
            number += 1
            found.append((polygon, number))
    return wells


def box_gap(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def check_well_space(wells, others, space, same):
    """Gaps under `space` between polygons of `wells` and `others` on different nets, one per pair."""
    found = []
    for index, (polygon, net) in enumerate(wells):
        start = index + 1 if same else 0
        for other, other_net in others[start:]:
            if net == other_net or box_gap(polygon.bbox(), other.bbox()) >= space:
                continue
            pairs = db.Region(polygon).separation_check(db.Region(other), space)
            if pairs.is_empty():
                continue
            found.append((pairs.bbox(), min(pair.distance() for pair in pairs.each())))
    return sorted(found, key=lambda item: (item[0].left, item[0].bottom))


def check_wells(shapes, dbu):
    wells = well_nets(shapes, dbu)
    nets = {number for found in wells.values() for _, number in found}
    progress(f"wells: {len(wells['NWell'])} NWell and {len(wells['nBuLay'])} nBuLay regions on {len(nets)} nets")

    violations = {}
    for rule, layer, other, space in WELL_RULES:
        found = check_well_space(wells[layer], wells[other], round(space / dbu), layer == other)
        progress(f"{rule}: {len(found)} violations")
        violations[rule] = [f"violation {rule} box={box_text(box, dbu)} um space={um(distance, dbu)} um "
                            f"limit={space:.3f} um" for box, distance in found]
    return violations


def main():
    parser = argparse.ArgumentParser(description="Check LU.b, the wide-metal and the well spacing rules of SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    args = parser.parse_args()

    try:
        progress(f"reading {args.gds}")
        layout, top = load(args.gds, args.top)
        dbu = layout.dbu
        shapes = flat_shapes(layout, top)
        missing = [name for name in REQUIRED if shapes[name].is_empty()]
        if missing:
            raise InputError(f"{args.gds} cell {top.name} holds no {' and no '.join(missing)}, so it is no layout to judge")
    except InputError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2
    progress(f"top cell {top.name}, dbu {dbu} um, "
             + ", ".join(f"{name} {shapes[name].count()}" for name in LAYERS if not shapes[name].is_empty()))

    results = {"LU.b": check_latchup(shapes, dbu)}
    results.update(check_metals(shapes, dbu))
    results.update(check_wells(shapes, dbu))

    # print violations, then a summary per rule
    total = 0
    for lines in results.values():
        for line in lines:
            print(line)
    for rule, lines in results.items():
        print(f"summary {rule} count={len(lines)}")
        total += len(lines)
    print(f"result {'FAIL' if total else 'PASS'} violations={total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
