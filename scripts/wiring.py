#!/usr/bin/env python3
"""Wiring capacitance of the gyrator core's nodes

usage: wiring.py NETLIST STAGE

Sums every capacitor of the extracted netlist on each inner node of one vdta stage (a1, a2, b1
or b2) and on each port, coupling capacitors included, and prints a table against the budgets of
the core: 12 fF an inner node, 40 fF a port. A node may be named by its well's text (well_pua1).
"""

import re
import sys

INNER = ("ta", "tb", "ba", "bb", "pu", "pd", "nu", "nd", "sa", "sb", "tac", "bbc", "op", "on")
PORTS = ("a", "b", "c", "vr")
INNER_BUDGET = 12.0
PORT_BUDGET = 40.0
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?$", re.IGNORECASE)


class InputError(Exception):
    pass


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise InputError(f"{where}: unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def node_capacitance(path):
    """Total capacitance on each net, in fF, from the C lines of a netlist."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")
    total = {}
    count = 0
    for number, line in enumerate(lines, 1):
        if not line or line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise InputError(f"{path}:{number}: capacitor without two nodes and a value: {line}")
        value = farads(fields[3], f"{path}:{number}") * 1e15
        for net in fields[1:3]:
            total[net] = total.get(net, 0.0) + value
        count += 1
    if count == 0:
        raise InputError(f"{path} holds no capacitor")
    return total


def lookup(total, net):
    names = [name for name in (net, f"well_{net}") if name in total]
    if not names:
        raise InputError(f"net {net} is not in the netlist")
    return sum(total[name] for name in names)


def table(total, stage):
    rows = []
    for node in INNER:
        rows.append((node + stage, lookup(total, node + stage), INNER_BUDGET))
    for port in PORTS:
        rows.append((port, lookup(total, port), PORT_BUDGET))
    return rows


def main(argv):
    if len(argv) != 3 or argv[2] not in ("a1", "a2", "b1", "b2"):
        print("usage: wiring.py NETLIST STAGE   (STAGE: a1, a2, b1 or b2)", file=sys.stderr)
        return 2
    try:
        rows = table(node_capacitance(argv[1]), argv[2])
    except InputError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print(f"wiring: stage {argv[2]} of {argv[1]}")
    print(f"wiring: {'node':<8} {'fF':>7} {'budget':>7}")
    over = 0
    for node, value, budget in rows:
        mark = "" if value <= budget else "  over"
        over += value > budget
        print(f"wiring: {node:<8} {value:7.1f} {budget:7.0f}{mark}")
    print(f"wiring: {over} of {len(rows)} nodes over their budget")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
