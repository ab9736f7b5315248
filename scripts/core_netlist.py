#!/usr/bin/env python3
"""Extracted netlist of the gyrator core

Magic extracts neither an isolbox nor the junction of an n-well to the substrate. This script
takes Magic's netlist with its capacitances and adds, for every own well of the drawn core, the
kit's junction at its drawn size: an isolbox for each deep n-well, and for the n-well of each
bulk-at-source PMOS the kit's ddnwpsub junction, written as an isolbox whose p-well terminal is
tied to its n-well because signoff does not read a bare ddnwpsub. Each well is found by the text well_NET that the layout script puts on
its guard ring, and its net is NET. Run it with $PYTHON_EXE (it needs the klayout module).

usage: core_netlist.py PEX GDS SCHEMATIC OUT
"""

import re
import sys

NWELL = (31, 0)
NBULAY = (32, 0)


def fail(message):
    print(f"core_netlist: {message}", file=sys.stderr)
    sys.exit(2)


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        fail(f"no .subckt {name}")
    return match.group(1).split()


def well_texts(layout, top):
    texts = []
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if shape.is_text() and shape.text.string.startswith("well_"):
                texts.append((shape.text.string, shape.text.x, shape.text.y))
    return texts


def wells(gds):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    deep = list(region(NBULAY).each())
    nwell = list(region(NWELL).each())
    dbu = layout.dbu
    found = []
    for text, x, y in well_texts(layout, top):
        point = db.Point(x, y)
        net = text
        box = [p for p in deep if p.inside(point)]
        if box:
            kind, shape = "isolbox", box[0]
        else:
            well = [p for p in nwell if p.inside(point)]
            if not well:
                fail(f"{text} at ({x * dbu:.3f}, {y * dbu:.3f}) lies in no well")
            kind, shape = "ddnwpsub", well[0]
        if not shape.is_box():
            fail(f"the well of {text} is not a rectangle")
        bbox = shape.bbox()
        found.append((kind, net, round(bbox.width() * dbu, 3), round(bbox.height() * dbu, 3),
                      (bbox.left, bbox.bottom)))
    # one line a well, however many texts it holds
    unique = {}
    for kind, net, width, height, corner in found:
        unique[(kind, corner)] = (kind, net, width, height, corner)
    return [item[:4] for item in sorted(unique.values(), key=lambda item: (item[0], item[1], item[4]))]


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge_fingers(body):
    """One device for each set of parallel fingers, and no device whose terminals are all one net.

    Magic extracts every finger as a device of its own, which more than doubles the devices that
    ngspice must solve. Fingers with the same gate, bulk, length and pair of source and drain nets
    become one device of their summed width with ng fingers; each junction's area and perimeter
    go to the net that it lies on.
    """
    groups = {}
    order = []
    others = []
    dropped = 0
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X") or len(fields) < 6 or "=" in fields[5]:
            others.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        values = dict(item.split("=", 1) for item in fields[6:])
        if not {"w", "l", "ad", "as", "pd", "ps"} <= set(values):
            fail(f"device line without its sizes: {line}")
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (model, gate, bulk, values["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"nets": (drain, source), "w": 0.0, "ng": 0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            order.append(key)
        group = groups[key]
        group["w"] += si(values["w"])
        group["ng"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += si(values[area]) / (2 if drain == source else 1)
            group["perimeter"][net] += si(values[perimeter]) / (2 if drain == source else 1)
    devices = []
    for index, key in enumerate(order):
        model, gate, bulk, length, _ = key
        group = groups[key]
        drain, source = group["nets"]
        devices.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.4g}u l={length} "
            f"ng={group['ng']} ad={group['area'][drain] * 1e12:.4g}p as={group['area'][source] * 1e12:.4g}p "
            f"pd={group['perimeter'][drain] * 1e6:.4g}u ps={group['perimeter'][source] * 1e6:.4g}u")
    print(f"core_netlist: {sum(group['ng'] for group in groups.values())} fingers into {len(devices)} devices, "
          f"{dropped} shorted dummies left out")
    return "\n".join(devices + others) + "\n"


def main(argv):
    if len(argv) != 5:
        fail("usage: core_netlist.py PEX GDS SCHEMATIC OUT")
    pex_path, gds, schematic_path, out = argv[1:]
    try:
        pex = open(pex_path).read()
        schematic = open(schematic_path).read()
    except OSError as error:
        fail(str(error))

    # schematic port order
    ports = subckt_ports(schematic, "gyrator")
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", pex, re.M | re.I)
    if not header:
        fail(f"{pex_path} holds no .subckt")
    extracted_ports = header.group(2).split()
    if sorted(extracted_ports) != sorted(ports):
        fail(f"ports differ: extracted {extracted_ports}, schematic {ports}")
    if not re.search(r"^C\d+\s", pex, re.M):
        fail(f"{pex_path} holds no capacitance")

    nets = set()
    for line in pex.splitlines():
        if line[:1] in "XCMR":
            nets.update(line.split()[1:5])

    lines = []
    names = {}
    print("core_netlist: reading wells from", gds)
    for kind, net, width, height in wells(gds):
        if net not in nets:
            fail(f"net {net} of a drawn well is not in {pex_path}")
        # number the wells of one net, as a quad branch drawn in two halves has two
        prefix = "XDiso" if kind == "isolbox" else "XDnw"
        count = names.get((prefix, net), 0)
        names[(prefix, net)] = count + 1
        name = f"{prefix}_{net}" + (f"_{count}" if count else "")
        if kind == "isolbox":
            lines.append(f"{name} {net} vdd vss isolbox w={width}u l={height}u")
        else:
            # an isolbox with its p-well shorted to its n-well is the kit's ddnwpsub alone
            lines.append(f"{name} {net} {net} vss isolbox w={width}u l={height}u")
    isolboxes = sum(1 for line in lines if line.startswith("XDiso_"))
    print(f"core_netlist: {isolboxes} isolboxes, {len(lines) - isolboxes} n-well junctions")
    if not lines:
        fail("no drawn well found")

    body = pex[header.end():]
    end = re.search(r"^\.ends", body, re.M | re.I)
    if not end:
        fail(f"{pex_path} has no .ends")
    with open(out, "w") as handle:
        handle.write("* gyrator core, extracted: generated by scripts/core_netlist.py from Magic's\n")
        handle.write("* extraction of layout/gyrator.tcl and the wells of build/gds/gyrator.gds\n")
        handle.write(f".subckt gyrator {' '.join(ports)}\n")
        handle.write(merge_fingers(body[:end.start()]))
        handle.write("* own wells at their drawn sizes\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(".ends gyrator\n")
    print("core_netlist: wrote", out)


if __name__ == "__main__":
    main(sys.argv)
