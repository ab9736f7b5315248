#!/usr/bin/env python3
"""Loop gains of the reference buffer, the bias servo and the terminations"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ladder  # noqa: E402
import measure  # noqa: E402

DECKS = ("stab_refbuf", "stab_servo")
NGSPICE_TIMEOUT_S = 600
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
TERMINATION_CODES = (0, 4, 7)
SWEEP = "dec 100 1e4 3e9"
RESTING_LIMIT_MV = 50

# Each termination loop by the vdta lines whose n input is opened, the node that they close on,
# the node that it must rest near, and the capacitor node of the gyrator at that node.
LOOPS = {
    "n1": (("Xvdta_s",), "n1", "vmid", "c1"),
    "n6": (("Xvdta_l",), "n6", "vmid", "c3"),
    "vc": (("Xvdta_m1", "Xvdta_m2"), "vc", "vmid", None),
}
# The loop of a termination is its vdta with the capacitance of its node. The gyrator at that node
# would add its inductance, so its capacitor node is held at ac ground by a bench capacitor, which
# leaves the operating point and the core's devices and wiring at the port as they are. The tank
# of the last inductor with n6 is judged by the kick of the ac bench instead.
AC_GROUND_F = 1e-6


def deck_lines(env, name):
    """A bench deck with the corner's header and cells in front of its body."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    return [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            body.replace("$ROOT", ROOT).replace(".end\n", "").rstrip()]


def probed_filter(env):
    """A copy of the top level with a Tian probe in front of the n input of every termination loop.

    Each probe is a 0 V source from the gates (fb_LOOP) to the node and a 0 A source into the node,
    so with both at ac 0 the operating point is exactly the one that the other benches simulate.
    """
    with open(os.path.join(ROOT, "cells", "almgyr.spice")) as handle:
        lines = handle.read().splitlines()
    opened = {}
    for loop, (instances, node, _, _) in LOOPS.items():
        for instance in instances:
            opened[instance.lower()] = (loop, node)
    probed = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in opened:
            loop, node = opened.pop(fields[0].lower())
            if fields[4] != node:
                raise SystemExit(f"stab: {fields[0]} has its n input on {fields[4]}, not {node}")
            fields[4] = f"fb_{loop}"
            line = " ".join(fields)
        if line.lower().startswith(".ends"):
            for loop, (_, node, _, capacitor) in LOOPS.items():
                probed += [f"Vprobe_{loop} fb_{loop} {node} dc 0 ac 0", f"Iprobe_{loop} 0 {node} dc 0 ac 0"]
                if capacitor:
                    probed.append(f"Cground_{loop} {capacitor} vss {AC_GROUND_F:g}")
        probed.append(line)
    if opened:
        raise SystemExit(f"stab: no line for {' '.join(opened)} in the top level")
    path = os.path.join(env["SIGNOFF_DIR"], "almgyr_probed.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(probed) + "\n")
    return path


def quiet_source(vdd):
    return [f"Vg g 0 dc {vdd / 2}"]


def termination_deck(env, options, code, probed):
    """The filter bench at a trim code with each loop's voltage and current injection run in turn."""
    lines = [f".include {probed}" if line.endswith("/cells/almgyr.spice") else line
             for line in ladder.circuit(env, code, quiet_source, options)]
    lines += [".control", "op"]
    for loop, (_, node, reference, _) in LOOPS.items():
        lines.append(f"let rest_{loop}_mv = 1000*(v(x1.{node}) - v(x1.{reference}))")
    lines.append("echo \"resting_mv = " + " ".join(f"$&rest_{loop}_mv" for loop in LOOPS) + "\"")
    for loop in LOOPS:
        probe = f"v.x1.vprobe_{loop}"
        current = f"i.x1.iprobe_{loop}"
        lines += [
            f"alter @{probe}[acmag] = 1",
            f"ac {SWEEP}",
            f"let tv = -v(x1.{LOOPS[loop][1]})/v(x1.fb_{loop})",
            "set voltage_plot = $curplot",
            f"alter @{probe}[acmag] = 0",
            f"alter @{current}[acmag] = 1",
            f"ac {SWEEP}",
            f"let ti = -(i({probe}) + 1)/i({probe})",
            "let tv = {$voltage_plot}.tv",
            "let gain = (tv*ti - 1)/(tv + ti + 2)",
            "let gain_re = real(gain)",
            "let gain_im = imag(gain)",
            f"wrdata term_{loop}_code{code}.txt gain_re gain_im",
            f"alter @{current}[acmag] = 0",
        ]
    lines.append(".endc")
    return lines


def read_gain(env, name):
    freq, (real, imag) = measure.read_wrdata(os.path.join(env["SIGNOFF_DIR"], name), 2)
    return freq, real + 1j * imag


def termination_loops(env, options):
    """Worst margin of each termination loop over the trim codes, on the filter as signoff gives it."""
    probed = probed_filter(env)
    worst = {loop: None for loop in LOOPS}
    failed = []
    for code in TERMINATION_CODES:
        ladder.power_up(env, options, code)
        name = f"term_code{code}"
        ladder.run_ngspice(termination_deck(env, options, code, probed), name, NGSPICE_TIMEOUT_S)
        with open(os.path.join(env["SIGNOFF_DIR"], f"{name}.log")) as handle:
            text = handle.read()
        resting = re.search(r"^resting_mv = (.*)$", text, re.MULTILINE)
        offsets = [float(value) for value in resting.group(1).split()] if resting else []
        if len(offsets) != len(LOOPS) or any(abs(value) > RESTING_LIMIT_MV for value in offsets):
            print(f"stab: code {code} operating point off its rest, offsets {offsets} mV", flush=True)
            failed.append(code)
            continue
        for loop in LOOPS:
            try:
                freq, gain = read_gain(env, f"term_{loop}_code{code}.txt")
            except measure.MeasureError as error:
                raise SystemExit(f"stab: {error}")
            pm, crossover, problem = measure.loop_margin(freq, gain)
            if problem:
                print(f"stab: the {loop} loop at code {code} {problem}", flush=True)
                failed.append(code)
                continue
            print(f"stab: {loop} loop, code {code}: {pm:.1f} deg, last crossing {crossover / 1e6:.1f} MHz",
                  flush=True)
            if worst[loop] is None or pm < worst[loop][0]:
                worst[loop] = (pm, crossover)
    if failed:
        print("stab: no termination margin printed", flush=True)
        return
    for loop, (pm, crossover) in worst.items():
        print(f"pm_{loop}_deg = {pm:.4g}", flush=True)
        print(f"ugf_{loop}_mhz = {crossover / 1e6:.4g}", flush=True)
    print(f"pm_term_deg = {min(pm for pm, _ in worst.values()):.4g}", flush=True)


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

    # open the termination loops one at a time in the whole filter
    termination_loops(env, ladder.SPICE_OPTIONS)


if __name__ == "__main__":
    main()
