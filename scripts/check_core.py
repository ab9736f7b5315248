"""Gyrator core LVS and ring check"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELL_FILES = ("biasmir.spice", "vdta_single.spice", "gyrator.spice")
TOP = "gyrator"
LAYOUT_TOP = "gyrator_flat"
HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

NWELL = (31, 0)
NBULAY = (32, 0)
WELL_LABEL = "well_"
TOLERANCE = 0.005

PASS, FAIL, BROKEN = 0, 1, 2
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class InputError(Exception):
    pass


def say(text):
    print(f"check_core: {text}", flush=True)


# netlist reading

def logical_lines(path):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        raw = handle.read().splitlines()
    lines = []
    for line in raw:
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_model(line):
    """Subcircuit or model name and node list of an X line, or None."""
    if not line[:1].lower() == "x":
        return None
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2:
        return None
    return words[-1].lower(), words[1:-1]


def parameters(line):
    values = {}
    for word in line.split():
        if "=" in word:
            name, _, value = word.partition("=")
            values[name.lower()] = value
    return values


def to_um(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise InputError(f"{where}: cannot read the value {text!r}")
    scale = SCALE.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale * 1e6


def read_cells(folder):
    """Subcircuits of the cell files in order: name -> list of (kind, data, where)."""
    subcircuits = {}
    order = []
    for name in CELL_FILES:
        path = os.path.join(folder, name)
        current = None
        for number, line in enumerate(logical_lines(path), 1):
            where = f"{name}:{number}"
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise InputError(f"{where}: .subckt without a name")
                current = words[1].lower()
                subcircuits[current] = []
                order.append(current)
            elif keyword == ".ends":
                current = None
            elif current is not None:
                instance = instance_model(line)
                if instance is None:
                    continue
                model, nodes = instance
                if model == "isolbox":
                    values = parameters(line)
                    if len(nodes) < 2 or "w" not in values or "l" not in values:
                        raise InputError(f"{where}: isolbox needs two nodes and w, l: {line.strip()}")
                    size = (to_um(values["w"], where), to_um(values["l"], where))
                    subcircuits[current].append(("isolbox", (nodes[0] == nodes[1], size), where))
                else:
                    subcircuits[current].append(("instance", model, where))
    if TOP not in subcircuits:
        raise InputError(f"no subcircuit {TOP} in {folder}")
    return subcircuits


def isolboxes(subcircuits, name=TOP, depth=0):
    """Flat list of (tied, (w, l)), one entry per placed isolbox."""
    if depth > 50:
        raise InputError(f"subcircuit {name} instantiates itself")
    found = []
    for kind, data, _ in subcircuits[name]:
        if kind == "isolbox":
            found.append(data)
        elif data in subcircuits:
            found.extend(isolboxes(subcircuits, data, depth + 1))
    return found


# schematic copy for netgen

def write_schematic(folder, path):
    removed = 0
    with open(path, "w", encoding="utf-8") as output:
        for name in CELL_FILES:
            output.write(f"* from {name}\n")
            for line in logical_lines(os.path.join(folder, name)):
                instance = instance_model(line)
                if instance is not None and instance[0] == "isolbox":
                    removed += 1
                    continue
                output.write(line + "\n")
    return removed


def write_setup(path, kit_setup):
    with open(path, "w", encoding="utf-8") as output:
        output.write(f"source {{{kit_setup}}}\n")
        for device in HV_DEVICES:
            output.write(f'ignore shorted "-circuit1 {device}"\n')


def read_report(path):
    """Outcome of a netgen report: status, device counts and the reasons for a failure."""
    if not os.path.isfile(path):
        return BROKEN, None, ["netgen wrote no report"]
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    counts = re.findall(r"Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", text)
    devices = tuple(int(value) for value in counts[-1]) if counts else None
    summary = text[text.rfind("Subcircuit summary:"):]
    classes = re.findall(r"^(\S+) \(([\d>-]+)\)\s*\|(\S+) \(([\d>-]+)\)", summary, re.MULTILINE)
    for device, layout_count, _, schematic_count in classes:
        say(f"lvs: {device} layout={layout_count} schematic={schematic_count}")
    marker = text.rfind("Final result:")
    if marker < 0:
        return BROKEN, devices, ["the report has no final result"]
    final = " ".join(text[marker + len("Final result:"):].split())
    reasons = []
    if not final.startswith("Circuits match uniquely."):
        reasons.append(f"final result: {final[:200]}")
    for pattern in (r"property errors", r"pin errors", r"pin matching", r"pin lists? (?:are|is) not", r"mismatch"):
        for match in re.finditer(pattern, final, re.IGNORECASE):
            reasons.append(f"report says: ...{final[max(0, match.start() - 40):match.end() + 40]}...")
            break
    if re.search(r"property errors were found", text, re.IGNORECASE) and not any("property" in r for r in reasons):
        reasons.append("report says: property errors were found")
    return (FAIL if reasons else PASS), devices, reasons


def run_lvs(layout_netlist, cells, scratch):
    say(f"lvs: layout {layout_netlist}, schematic from {cells}")
    if not os.path.isfile(layout_netlist):
        raise InputError(f"no such file: {layout_netlist}")
    with open(layout_netlist, encoding="utf-8", errors="replace") as handle:
        if not re.search(rf"^\s*\.subckt\s+{LAYOUT_TOP}\b", handle.read(), re.IGNORECASE | re.MULTILINE):
            raise InputError(f"{layout_netlist} holds no subckt {LAYOUT_TOP}")

    # build the schematic copy
    schematic = os.path.join(scratch, "schematic.spice")
    removed = write_schematic(cells, schematic)
    say(f"lvs: wrote {schematic} without {removed} isolbox lines and in-line comments")

    # write the netgen setup
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    kit_setup = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "netgen", "ihp-sg13g2_setup.tcl")
    if not os.path.isfile(kit_setup):
        raise InputError(f"no such file: {kit_setup}")
    setup = os.path.join(scratch, "setup.tcl")
    write_setup(setup, kit_setup)

    # run netgen
    netgen = shutil.which("netgen")
    if netgen is None:
        raise InputError("netgen is not on PATH")
    report = os.path.join(scratch, "lvs.report")
    command = [netgen, "-batch", "lvs", f"{os.path.abspath(layout_netlist)} {LAYOUT_TOP}",
               f"{schematic} {TOP}", setup, report]
    say("lvs: running " + " ".join(command))
    try:
        result = subprocess.run(command, cwd=scratch, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise InputError(f"netgen did not run: {error}")
    with open(os.path.join(scratch, "netgen.log"), "w", encoding="utf-8") as log:
        log.write(result.stdout + result.stderr)

    # judge the report
    status, devices, reasons = read_report(report)
    if devices:
        say(f"lvs: devices layout={devices[0]} schematic={devices[1]}")
    else:
        say("lvs: the report gives no device counts")
    for reason in reasons:
        say(f"lvs: {reason}")
    if status == BROKEN:
        tail = (result.stdout + result.stderr).strip().splitlines()[-15:]
        for line in tail:
            say(f"lvs: netgen: {line}")
        raise InputError(f"netgen gave no usable report (exit {result.returncode})")
    say(f"lvs: {'pass' if status == PASS else 'fail'}")
    return status


# ring check

def load_top(path):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    return db.Region(top.begin_shapes_rec(index)).merged()


def size_of(polygon, dbu):
    box = polygon.bbox()
    return (box.width() * dbu, box.height() * dbu)


def compare(kind, drawn, expected):
    """Say both multisets and every difference; True when they match within the tolerance."""
    say(f"ring: {kind} drawn={len(drawn)} expected={len(expected)}")
    for width, length in sorted(set((round(x, 3), round(y, 3)) for x, y in expected + drawn)):
        count_drawn = sum(1 for x, y in drawn if abs(x - width) <= TOLERANCE and abs(y - length) <= TOLERANCE)
        count_expected = sum(1 for x, y in expected if abs(x - width) <= TOLERANCE and abs(y - length) <= TOLERANCE)
        say(f"ring: {kind} {width:.3f} x {length:.3f} um drawn={count_drawn} expected={count_expected}")

    # pair each expected size with a drawn one
    left = list(drawn)
    missing = []
    for width, length in sorted(expected):
        for index, (x, y) in enumerate(left):
            if abs(x - width) <= TOLERANCE and abs(y - length) <= TOLERANCE:
                del left[index]
                break
        else:
            missing.append((width, length))
    for width, length in missing:
        say(f"ring: {kind} missing {width:.3f} x {length:.3f} um")
    for width, length in sorted(left):
        say(f"ring: {kind} extra {width:.3f} x {length:.3f} um")
    return not missing and not left


def labels(layout, top):
    found = []
    for index in layout.layer_indexes():
        iterator = top.begin_shapes_rec(index)
        iterator.shape_flags = db.Shapes.STexts
        while not iterator.at_end():
            text = iterator.shape().text.transformed(iterator.trans())
            if text.string.startswith(WELL_LABEL):
                found.append((text.string, text.position(), layout.get_info(index)))
            iterator.next()
    return found


def run_ring(gds, cells):
    say(f"ring: reading {gds}")
    layout, top = load_top(gds)
    dbu = layout.dbu
    boxes = isolboxes(read_cells(cells))
    isolated = [size for tied, size in boxes if not tied]
    tied = [size for tied, size in boxes if tied]
    say(f"ring: schematic isolboxes isolated={len(isolated)} tied={len(tied)}")

    ok = True
    deep = region(layout, top, NBULAY)
    nwell = region(layout, top, NWELL)
    for name, layer, shapes in (("nBuLay", NBULAY, deep), ("NWell", NWELL, nwell)):
        if shapes is None:
            say(f"ring: no {name} layer {layer[0]}/{layer[1]} in {gds}")
            ok = False
    deep = deep if deep is not None else db.Region()
    nwell = nwell if nwell is not None else db.Region()

    # check the deep n-wells
    deep_polygons = list(deep.each())
    drawn_deep = []
    for polygon in deep_polygons:
        if not polygon.is_box():
            box = polygon.bbox()
            say(f"ring: deep n-well at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) is not a rectangle")
            ok = False
        drawn_deep.append(size_of(polygon, dbu))
    ok = compare("deep n-well", drawn_deep, isolated) and ok

    # check the labelled n-wells
    nwell_polygons = list(nwell.each())
    owned = {}
    for string, point, info in labels(layout, top):
        if any(polygon.inside(point) for polygon in deep_polygons):
            continue
        holders = [index for index, polygon in enumerate(nwell_polygons) if polygon.inside(point)]
        if not holders:
            say(f"ring: label {string} on {info} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) lies on no n-well")
            ok = False
            continue
        owned.setdefault(holders[0], string)
    drawn_wells = []
    for index, string in sorted(owned.items()):
        polygon = nwell_polygons[index]
        if not polygon.is_box():
            box = polygon.bbox()
            say(f"ring: n-well of {string} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) is not a rectangle")
            ok = False
        drawn_wells.append(size_of(polygon, dbu))
    ok = compare("labelled n-well", drawn_wells, tied) and ok

    say(f"ring: {'pass' if ok else 'fail'}")
    return PASS if ok else FAIL


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "gyrator.gds"))
    parser.add_argument("--layout-netlist", default=os.path.join(ROOT, "build", "layout", "gyrator_lvs.spice"))
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"))
    options = parser.parse_args()

    results = {}
    scratch = tempfile.mkdtemp(prefix="check_core_")
    for step, run in (("lvs", lambda: run_lvs(options.layout_netlist, options.cells, scratch)),
                      ("ring", lambda: run_ring(options.gds, options.cells))):
        say(f"{step}: start")
        try:
            results[step] = run()
        except InputError as error:
            say(f"{step}: cannot run: {error}")
            results[step] = BROKEN

    # keep the netgen files of a failed run
    status = max(results.values())
    if status == PASS:
        shutil.rmtree(scratch, ignore_errors=True)
    else:
        say(f"netgen files kept in {scratch}")
    names = {PASS: "pass", FAIL: "fail", BROKEN: "broken input"}
    say("result: " + ", ".join(f"{step} {names[code]}" for step, code in results.items()) +
        f", exit {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
