#!/usr/bin/env python3
"""Loop gains of the reference buffer and the bias servo"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ladder  # noqa: E402

DECKS = ("stab_refbuf", "stab_servo")
NGSPICE_TIMEOUT_S = 600
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def deck_lines(env, name):
    """A bench deck with the corner's header and cells in front of its body."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    return [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            body.replace("$ROOT", ROOT).replace(".end\n", "").rstrip()]


def main():
    env = ladder.environment()

    # run each loop in a deck of its own
    # At ss_cold the operating point of both loops in one deck does not converge, while each alone does.
    for name in DECKS:
        ladder.run_ngspice(deck_lines(env, name), name, NGSPICE_TIMEOUT_S)
        with open(os.path.join(env["SIGNOFF_DIR"], f"{name}.log")) as handle:
            text = handle.read()
        for match in FIGURE.finditer(text):
            print(f"{match.group(1)} = {match.group(2)}", flush=True)
        for line in text.splitlines():
            if line.startswith("stab:") or line.startswith("tian:"):
                print(line, flush=True)


if __name__ == "__main__":
    main()
