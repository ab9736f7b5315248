#!/usr/bin/env python3
"""Real-number model bench and records"""

import argparse
import math
import os
import re
import subprocess
import struct
import sys
import time
import zlib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import ladder  # noqa: E402

MODEL_SOURCES = [os.path.join(ROOT, "model", "almgyr_model.sv"), os.path.join(ROOT, "model", "almgyr_model_tb.sv")]
TESTBENCH = "almgyr_model_tb"
NODES = ("n1", "n3", "n5", "n6", "c1", "c2", "c3")
PASSIVE_PARAMETER = {node: f"C_{node.upper()}" for node in NODES}
ZERO_PARAMETER = {node: f"R_{node.upper()}" for node in ("c1", "c2", "c3")}
GYRATORS = (("n1", "n3", "c1"), ("n3", "n5", "c2"), ("n5", "n6", "c3"))
BIAS_OUTPUTS = {"gyrator": ("ib_g1", "ib_g2", "ib_g3"), "termination": ("ib_s", "ib_l"), "follower": ("ib_out",)}
PHASE_HZ = 10e6
LOW_HZ = 100e3
STEP_S = 0.1e-9
RESPONSE_HZ = np.logspace(5, math.log10(40e6), 401)
AGREEMENT_PCT = 3.0
NGSPICE_TIMEOUT_S = 300
MODEL_TIMEOUT_S = 900
ADC_LOAD = "XCadc out_f 0 cap_cmim w=36.46u l=36.46u"
ZERO_GATE = "bn_zero"
ZERO_NODES = ("c1", "c2", "c3")
RECORD_COLUMNS = 5


class ModelError(Exception):
    pass


# netlist reading

def subckt_lines(path, name):
    """Element lines of one subcircuit, comments and continuation joined."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines.append(line)
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise ModelError(f"{path} has no subcircuit {name}")


def instance(line):
    """Name, nodes, cell and parameters of an X line."""
    words = line.split()
    cell_at = max(k for k, word in enumerate(words) if "=" not in word)
    return words[0], words[1:cell_at], words[cell_at], words[cell_at + 1:]


def port_capacitance(gyrator):
    """Capacitance of the core's wiring on ports a, b and c, each coupling counted as to ground.

    The extracted core holds its wiring as plain capacitors, which the vdta block runs of the
    schematic do not see. A schematic core has none, and reads zero.
    """
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3}
    totals = {"a": 0.0, "b": 0.0, "c": 0.0}
    for line in gyrator[1:]:
        fields = line.split()
        if not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ModelError(f"unreadable capacitor in the gyrator core: {line}")
        value = fields[3]
        try:
            femto = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e15
        except (KeyError, ValueError):
            raise ModelError(f"unreadable capacitor in the gyrator core: {line}")
        for port in totals:
            if port in fields[1:3]:
                totals[port] += femto
    return totals


def ladder_netlist(top_path, gyrator_path):
    """Passive elements on each ladder node, the gyrator wiring and the bias outputs of the top level.

    A gyrator capacitor may return to vss through a zero device: an nmos from its bottom plate to vss
    with its gate on the gyrator's bias line. The bottom plate then belongs to the passives of the
    capacitor node, and the gate is renamed to ZERO_GATE, which the block run biases.
    """
    top = subckt_lines(top_path, "almgyr")
    gyrator = subckt_lines(gyrator_path, "gyrator")
    ports = gyrator[0].split()[2:]
    passives = {node: [] for node in NODES}
    gyrators, bias, bias_lines = [], None, set()
    elements = []
    for line in top[1:]:
        if not line.upper().startswith("X"):
            continue
        name, nodes, cell, parameters = instance(line)
        if cell == "gyrator":
            mapping = dict(zip(ports, nodes))
            gyrators.append((mapping["a"], mapping["b"], mapping["c"]))
            for port, capacitance in port_capacitance(gyrator).items():
                if capacitance > 0:
                    passives[mapping[port]].append(
                        f"XCcore_{name}_{port} {mapping[port]} 0 cparasitic c={capacitance:.4g}f")
            if "bn" in mapping:
                bias_lines.add(mapping["bn"])
            for inner in gyrator[1:]:
                if not inner.upper().startswith("X"):
                    continue
                inner_name, inner_nodes, inner_cell, inner_parameters = instance(inner)
                if inner_cell in ("cap_cmim", "cparasitic") and "c" in inner_nodes:
                    renamed = [mapping.get(node, node) for node in inner_nodes]
                    if sorted(renamed) != sorted([mapping["c"], "vss"]):
                        raise ModelError(f"{name}.{inner_name}: unexpected capacitor in the gyrator")
                    passives[mapping["c"]].append(
                        " ".join([f"{name}_{inner_name}", mapping["c"], "0", inner_cell] + inner_parameters))
        elif cell == "bias":
            bias = nodes
        else:
            elements.append((name, nodes, cell, parameters))

    # find the bottom plates of capacitors that do not return to vss
    plates = {}
    for name, nodes, cell, parameters in elements:
        if cell == "cap_cmim":
            touched = [node for node in nodes if node in NODES]
            others = [node for node in nodes if node not in NODES]
            if touched and others and others[0] != "vss":
                if touched[0] not in ("c1", "c2", "c3") or others[0] in plates:
                    raise ModelError(f"{name}: the model takes a zero device only on a gyrator capacitor")
                plates[others[0]] = touched[0]

    # find the inner nodes of dampers: a resistor from a ladder node to a node of its own
    dampers = {}
    for name, nodes, cell, parameters in elements:
        if cell == "rppd":
            touched = [node for node in nodes[:2] if node in NODES]
            others = [node for node in nodes[:2] if node not in NODES]
            if len(touched) != 1 or others[0] == "vss" or others[0] in dampers or others[0] in plates:
                raise ModelError(f"{name}: the model takes a resistor only from a ladder node to a damper's own node")
            dampers[others[0]] = touched[0]

    def local(node):
        return {"vss": "0"}.get(node, node)

    for name, nodes, cell, parameters in elements:
        on_plate = [node for node in nodes if node in plates]
        on_damper = [node for node in nodes if node in dampers]
        if cell == "rppd":
            touched = [node for node in nodes[:2] if node in NODES]
            passives[touched[0]].append(" ".join([name] + [local(node) for node in nodes] + [cell] + parameters))
        elif cell in ("cap_cmim", "cparasitic") and on_damper:
            if sorted(nodes) != sorted([on_damper[0], "vss"]):
                raise ModelError(f"{name}: unexpected capacitor on the damper node {on_damper[0]}")
            passives[dampers[on_damper[0]]].append(" ".join([name, on_damper[0], "0", cell] + parameters))
        elif cell == "sg13_hv_nmos" and nodes[0] == nodes[1] and sorted({nodes[0], nodes[2]}) in (
                sorted([c, "vmid"]) for c in ("c1", "c2", "c3")):
            # a diode clamp of a gyrator capacitor node to vmid stays off in use, so the linear model leaves it out
            continue
        elif cell in ("cap_cmim", "cparasitic"):
            touched = [node for node in nodes if node in NODES]
            if touched and on_plate:
                passives[touched[0]].append(" ".join([name] + [local(node) for node in nodes] + [cell] + parameters))
            elif touched:
                if sorted(nodes) != sorted([touched[0], "vss"]):
                    raise ModelError(f"{name}: the model takes capacitors from a ladder node to vss only")
                passives[touched[0]].append(" ".join([name, touched[0], "0", cell] + parameters))
            elif on_plate:
                if sorted(nodes) != sorted([on_plate[0], "vss"]):
                    raise ModelError(f"{name}: unexpected capacitor on the bottom plate {on_plate[0]}")
                passives[plates[on_plate[0]]].append(" ".join([name, on_plate[0], "0", cell] + parameters))
        elif cell == "sg13_hv_nmos" and on_plate:
            drain, gate, source, body = nodes
            if drain not in plates or (source, body) != ("vss", "vss") or gate not in bias_lines:
                raise ModelError(f"{name}: a zero device must run from a bottom plate to vss, gated by a gyrator bias line")
            passives[plates[drain]].append(" ".join([name, drain, ZERO_GATE, "0", "0", cell] + parameters))
        elif on_plate:
            raise ModelError(f"{name}: unexpected {cell} on the bottom plate {on_plate[0]}")
        elif cell == "holdsw" and len(nodes) == 6 and nodes[2] in NODES:
            passives[nodes[2]].append(" ".join([name, "vdd", "0", nodes[2], "vret_p", "0", "vdd", cell]))
    if tuple(gyrators) != GYRATORS:
        raise ModelError(f"the ladder's gyrators {gyrators} differ from the model's {list(GYRATORS)}")
    if bias is None or len(bias) != 20:
        raise ModelError("the top level has no bias instance with eight outputs and its servo pair")
    return passives, bias


# ngspice runs

def spice_header(env, title):
    return [
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f"Vdd vdd 0 {float(env['SIGNOFF_VDD'])}",
    ]


def bias_deck(env, code, bias_nodes):
    """Bias cell at a trim code, each output into the pmos diode of a local mirror."""
    vdd = float(env["SIGNOFF_VDD"])
    outputs = bias_nodes[10:18]
    lines = spice_header(env, f"almgyr model bias run, code {code}")
    lines += [
        "",
        "* enable and trim at the level-shifter outputs, with real edges",
        f"Ven en_s 0 pwl(0 0 0.2u 0 0.203u {vdd})",
        f"Ven_n en_n_s 0 pwl(0 {vdd} 0.2u {vdd} 0.203u 0)",
        "Ren en_s en 1k",
        "Ren_n en_n_s en_n 1k",
    ]
    for bit in range(3):
        level = (code >> bit) & 1
        lines += [f"Vt{bit} t{bit}_s 0 {level * vdd}", f"Rt{bit} t{bit}_s t{bit} 1k",
                  f"Vt{bit}n t{bit}n_s 0 {(1 - level) * vdd}", f"Rt{bit}n t{bit}n_s t{bit}n 1k"]
    lines += ["", "Xbias vdd 0 en en_n t0 t1 t2 t0n t1n t2n " + " ".join(outputs) + " servo servo bias", ""]
    for net in outputs:
        lines += [f"Vm_{net} {net} m_{net} 0", f"Xload_{net} vdd 0 m_{net} bn_{net} bnc_{net} bpc_{net} biasmir"]
    # Start from zero with a shunt on every node, because at ss_cold the operating point stalls on
    # the isolbox diodes of the bias.
    lines += ["", ".options rshunt=1e12", ".control", "tran 2n 3u uic"]
    for net in outputs:
        lines += [f"let {net} = 1", f"meas tran {net} avg i(Vm_{net}) from=2.5u to=3u",
                  f"let {net}_ua = -{net} * 1e6", f'echo "{net}_ua = $&{net}_ua"']
    lines += [".endc"]
    return lines


def read_echoes(path, names):
    """name = value lines of an ngspice log, each finite."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"{path}: no value for {' '.join(missing)}")
    return {name: values[name] for name in names}


def bias_currents(env, code, bias_nodes):
    """Reference current of each class of vdta at the code, in amperes."""
    outputs = bias_nodes[10:18]
    ladder.run_ngspice(bias_deck(env, code, bias_nodes), "model_bias", NGSPICE_TIMEOUT_S)
    log = os.path.join(env["SIGNOFF_DIR"], "model_bias.log")
    currents = read_echoes(log, [f"{net}_ua" for net in outputs])
    result = {}
    for group, nets in BIAS_OUTPUTS.items():
        values = [currents[f"{net}_ua"] * 1e-6 for net in nets]
        if min(values) < 1e-6:
            raise ModelError(f"bias output {group} sinks {min(values) * 1e6:.2f} uA, the bias did not start")
        result[group] = float(np.mean(values))
    return result


VDTA_RUNS = {
    # name: (configuration, driven terminal)
    "gp": ("gyrator", "p"),
    "gn": ("gyrator", "n"),
    "gz": ("gyrator", "z"),
    "gx": ("gyrator", "xp"),
    "gs": ("gyrator", "sn"),
    "tp": ("termination", "p"),
    "tn": ("termination", "n"),
    "tz": ("termination", "z"),
}
VDTA_TERMINALS = {"gyrator": ("p", "n", "z", "xp"), "termination": ("p", "n", "z")}


def block_traces():
    """Vectors that the block runs write, each once."""
    traces = []
    for run, (configuration, driven) in VDTA_RUNS.items():
        outputs = ["z", "xp"] if configuration == "gyrator" else ["z"]
        traces += [f"i(V{terminal}_{run})" for terminal in dict.fromkeys([driven] + outputs)]
    traces += ["i(Va_gc)", "i(Vc_ga)"]
    traces += ["i(Vin_f)", "v(out_f)"] + [f"i(Vnode_{node})" for node in NODES]
    return traces


def block_deck(env, currents, passives):
    """Every small-signal block run in one AC analysis, each block in its own copy."""
    vm = float(env["SIGNOFF_VDD"]) / 2
    lines = spice_header(env, "almgyr model block runs")
    for run, (configuration, driven) in VDTA_RUNS.items():
        ib = currents[configuration]
        lines += ["", f"* vdta, {configuration}, {driven} driven",
                  f"Ib_{run} bp_{run} 0 {ib:.6e}",
                  f"Xmir_{run} vdd 0 bp_{run} bn_{run} bnc_{run} bpc_{run} biasmir"]
        terminals = VDTA_TERMINALS[configuration]
        if driven == "sn":
            terminals = terminals + ("sn",)
        for terminal in terminals:
            ac = " ac 1" if terminal == driven else ""
            lines.append(f"V{terminal}_{run} {terminal}_{run} 0 dc {vm}{ac}")
        if configuration == "gyrator":
            lines.append(f"Vr_{run} r_{run} 0 {vm}")

        # Stage 2 of a gyrator vdta senses its own z against the reference, as in vdta a, or the
        # reference against sn, as vdta b does with its z.
        if configuration == "gyrator":
            stage2 = f"r_{run} sn_{run}" if driven == "sn" else f"z_{run} r_{run}"
            lines.append(f"X_{run} vdd 0 p_{run} n_{run} z_{run} {stage2} xp_{run} "
                         f"bn_{run} bp_{run} bn_{run} bp_{run} bnc_{run} bpc_{run} vdd 0 vdta_single")
        else:
            nodes = " ".join(f"{terminal}_{run}" for terminal in terminals)
            lines.append(f"X_{run} vdd 0 {nodes} bn_{run} bp_{run} bnc_{run} bpc_{run} vdd 0 vdta_z")

    # The drawn core adds lag on its inner nodes that a vdta of the schematic does not have, so
    # the lags come from the core itself: c driven with a held, then a driven with c held.
    for run, driven in (("gc", "c"), ("ga", "a")):
        lines += ["", f"* gyrator core, {driven} driven",
                  f"Ib_{run} ib_{run} 0 {currents['gyrator']:.6e}",
                  f"Vr_{run} r_{run} 0 {vm}"]
        for terminal in ("a", "b", "c"):
            ac = " ac 1" if terminal == driven else ""
            lines.append(f"V{terminal}_{run} {terminal}_{run} 0 dc {vm}{ac}")
        lines.append(f"Xcore_{run} vdd 0 a_{run} b_{run} c_{run} r_{run} ib_{run} vdd 0 bn_{run} gyrator")

    lines += ["", "* output follower into the ADC load",
              f"Ib_f ib_f 0 {currents['follower']:.6e}",
              f"Vin_f in_f 0 dc {vm} ac 1",
              "X_f vdd 0 in_f out_f ib_f outbuf",
              ADC_LOAD,
              "XCw_f out_f 0 cparasitic c=20f"]

    lines += ["", "* ladder node passives, hold switches open, zero devices on a gyrator's bias line",
              f"Vret_p vret_p 0 {vm}",
              f"Ib_zero bp_zero 0 {currents['gyrator']:.6e}",
              f"Xmir_zero vdd 0 bp_zero {ZERO_GATE} bnc_zero bpc_zero biasmir"]
    for node in NODES:
        lines.append(f"Vnode_{node} {node} 0 dc {vm} ac 1")
        lines += passives[node]

    lines += ["", ".control", f"ac dec 1 {LOW_HZ:g} {PHASE_HZ:g}",
              "wrdata model_blocks.txt " + " ".join(block_traces()), ".endc"]
    return lines


def read_complex(path, count):
    """ngspice wrdata of complex traces: frequency, real and imaginary part of each."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    if not rows:
        raise ModelError(f"{path} is empty")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: not a number")
    if data.ndim != 2 or data.shape[1] != 3 * count or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {3 * count} finite columns")
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def lag(response, freq):
    """Excess phase in degrees at PHASE_HZ, and the time constant of the one pole that matches it."""
    low, high = int(np.argmin(abs(freq - LOW_HZ))), int(np.argmin(abs(freq - PHASE_HZ)))
    phase = -float(np.angle(response[high] * np.sign(response[low].real)))
    if not -0.2 < phase < 0.5:
        raise ModelError(f"excess phase of {math.degrees(phase):.1f} deg at {PHASE_HZ / 1e6:g} MHz")
    return math.degrees(phase), max(math.tan(phase), 0.0) / (2 * math.pi * freq[high])


def block_parameters(freq, values):
    """Model parameters from the block responses, each with its sign checked."""
    vectors = dict(zip(block_traces(), values))
    low, high = int(np.argmin(abs(freq - LOW_HZ))), int(np.argmin(abs(freq - PHASE_HZ)))
    omega = 2 * math.pi * freq[high]
    parameters, notes = {}, {}

    def positive(name, value):
        if not value > 0:
            raise ModelError(f"{name} is {value:.4g}, expected a positive value")
        return float(value)

    def admittance(run, terminal):
        return -vectors[f"i(V{terminal}_{run})"]

    # gyrator vdta
    # The schematic vdta gives the transconductances, terminal loads and its own lags (printed);
    # the lags that the model takes are the drawn core's.
    gm1 = vectors["i(Vz_gp)"]
    gm2 = vectors["i(Vxp_gz)"]
    parameters["GM1"] = positive("gm1", gm1[low].real)
    parameters["GM2"] = positive("gm2", gm2[low].real)
    positive("gm1 from n", -vectors["i(Vz_gn)"][low].real)
    positive("gm2 from sn", -vectors["i(Vxp_gs)"][low].real)
    notes["gm1_p_phase_deg"], _ = lag(gm1, freq)
    notes["gm1_n_phase_deg"], _ = lag(vectors["i(Vz_gn)"], freq)
    notes["gm2_sp_phase_deg"], _ = lag(gm2, freq)
    notes["gm2_sn_phase_deg"], _ = lag(vectors["i(Vxp_gs)"], freq)
    notes["core_gm1_phase_deg"], parameters["TAU1"] = lag(vectors["i(Va_gc)"], freq)
    notes["core_gm2_phase_deg"], parameters["TAU2"] = lag(vectors["i(Vc_ga)"], freq)
    positive("core gm1", abs(vectors["i(Va_gc)"][low].real))
    positive("core gm2", abs(vectors["i(Vc_ga)"][low].real))
    parameters["GO_Z"] = positive("go_z", admittance("gz", "z")[low].real)
    parameters["GO_X"] = positive("go_x", admittance("gx", "xp")[low].real)
    parameters["C_Z"] = positive("c_z", admittance("gz", "z")[high].imag / omega)
    parameters["C_X"] = positive("c_x", admittance("gx", "xp")[high].imag / omega)
    c_p = positive("c_p", admittance("gp", "p")[high].imag / omega)
    c_n = positive("c_n", admittance("gn", "n")[high].imag / omega)
    parameters["C_P"] = (c_p + c_n) / 2

    # termination vdta
    gmt = vectors["i(Vz_tp)"]
    parameters["GM_T"] = positive("gm_t", gmt[low].real)
    positive("gm_t from n", -vectors["i(Vz_tn)"][low].real)
    notes["gmt_p_phase_deg"], taut_p = lag(gmt, freq)
    notes["gmt_n_phase_deg"], taut_n = lag(vectors["i(Vz_tn)"], freq)
    parameters["TAU_T"] = (taut_p + taut_n) / 2
    parameters["GO_T"] = positive("go_t", admittance("tz", "z")[low].real)
    parameters["C_ZT"] = positive("c_zt", admittance("tz", "z")[high].imag / omega)
    parameters["C_NT"] = positive("c_nt", admittance("tn", "n")[high].imag / omega)

    # output follower
    gain = vectors["v(out_f)"]
    droop = abs(gain[low]) / abs(gain[high])
    if not 0.999 < droop < 2.0:
        raise ModelError(f"follower response at {PHASE_HZ / 1e6:g} MHz is {1 / droop:.3f} of its low-frequency value")
    parameters["TAU_OUT"] = math.sqrt(max(droop ** 2 - 1, 0.0)) / omega
    parameters["C_IN_OUT"] = positive("c_in_out", -vectors["i(Vin_f)"][high].imag / omega)
    notes["follower_gain"] = abs(gain[low])

    # ladder node passives
    # A gyrator capacitor node is taken as a series resistance and capacitance that match its
    # admittance at PHASE_HZ, which folds the parallel wire and switch loads into the zero.
    for node in NODES:
        admittance_node = -vectors[f"i(Vnode_{node})"][high]
        if node in ZERO_NODES:
            impedance = 1 / admittance_node
            parameters[PASSIVE_PARAMETER[node]] = positive(f"passives on {node}", -1 / (omega * impedance.imag))
            resistance = float(impedance.real)
            if resistance < 0:
                raise ModelError(f"zero resistance on {node} is {resistance:.4g}, expected zero or more")
            parameters[ZERO_PARAMETER[node]] = resistance
        else:
            parameters[PASSIVE_PARAMETER[node]] = positive(f"passives on {node}", admittance_node.imag / omega)
    return parameters, notes


def block_runs(env, code):
    """Bias at the code, then the vdta, follower and node passives at its currents."""
    passives, bias_nodes = ladder_netlist(os.path.join(ROOT, "cells", "almgyr.spice"),
                                          os.path.join(ROOT, "build", "layout", "gyrator.spice"))
    currents = bias_currents(env, code, bias_nodes)
    ladder.run_ngspice(block_deck(env, currents, passives), "model_blocks", NGSPICE_TIMEOUT_S)
    freq, values = read_complex(os.path.join(env["SIGNOFF_DIR"], "model_blocks.txt"), len(block_traces()))
    parameters, notes = block_parameters(freq, values)
    for group, current in currents.items():
        notes[f"ib_{group}_ua"] = current * 1e6
    return parameters, notes


# model runs

def write_parameters(path, parameters, heading):
    with open(path, "w") as handle:
        for line in heading:
            handle.write(f"# {line}\n")
        for name in sorted(parameters):
            handle.write(f"{name} {parameters[name]:.9e}\n")


def read_parameters(path):
    parameters = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: expected a name and a number")
    return parameters


def compile_model(parameters, directory, name):
    """Elaborate the testbench with the parameters as module parameters."""
    binary = os.path.join(directory, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", TESTBENCH, "-o", binary]
    for key, value in sorted(parameters.items()):
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", key) or not math.isfinite(value):
            raise ModelError(f"bad model parameter {key} {value}")
        command.append(f"-P{TESTBENCH}.{key}={value:.9e}")
    result = subprocess.run(command + MODEL_SOURCES, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(parameters, directory, name, **stimulus):
    """One model run; returns the path of its record."""
    binary = compile_model(parameters, directory, name)
    record = os.path.join(directory, f"{name}.txt")
    if os.path.exists(record):
        os.remove(record)
    arguments = [f"+out={record}"] + [f"+{key}={value}" for key, value in stimulus.items()]
    try:
        result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True,
                                timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run {name} timed out")
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stdout.upper():
        raise ModelError(f"model run {name} failed: {(result.stdout + result.stderr).strip()}")
    return record


def read_record(path):
    """Time, generator voltage, en, n6 and out of a model record."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    if len(rows) < 8:
        raise measure.MeasureError(f"{path} holds {len(rows)} samples")
    for number, row in enumerate(rows, 1):
        if len(row) != RECORD_COLUMNS:
            raise measure.MeasureError(f"{path}:{number}: expected {RECORD_COLUMNS} fields, got {len(row)}")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise measure.MeasureError(f"{path}: not a number")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: time does not rise")
    return tuple(data[:, k] for k in range(RECORD_COLUMNS))


# measurements

def transform(time, value, freq):
    """Fourier transform of a sampled transient that starts and ends at rest."""
    step = np.diff(time)
    weights = np.concatenate([[step[0]], (step[:-1] + step[1:]), [step[-1]]]) / 2
    return np.exp(-2j * np.pi * np.outer(freq, time)) @ (value * weights)


def pulse_response(time, stimulus, response, freq=RESPONSE_HZ, settle=1e-6):
    """Gain in dB from a pulse and the response to it, the response at rest at both ends."""
    time = np.asarray(time, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != stimulus.shape or time.shape != response.shape or time.size < 8:
        raise measure.MeasureError("pulse response needs matching time, stimulus and response vectors")
    peak = np.abs(response).max()
    if not peak > 0:
        raise measure.MeasureError("the response is zero")
    tail = time > time[-1] - settle
    if np.abs(response[tail]).max() > 1e-6 * peak or np.abs(stimulus[tail]).max() > 0:
        raise measure.MeasureError("the pulse response has not died out by the end of the record")
    ratio = transform(time, response, freq) / transform(time, stimulus, freq)
    return 20 * np.log10(np.abs(ratio))


def error_pct(model, transistor):
    if not transistor > 0 or not model > 0:
        raise measure.MeasureError("cutoffs must be positive")
    return 100.0 * abs(model - transistor) / transistor


def model_response(parameters, directory, name, node="out"):
    """Gain from the generator to out or n6 over RESPONSE_HZ, from a pulse response."""
    record = run_model(parameters, directory, name, mode="pulse", stop_us=3, every=5, width_ns=4, amplitude=1)
    time, vg, _, n6, out = read_record(record)
    return RESPONSE_HZ, pulse_response(time, vg, out if node == "out" else n6)


# bench

def bench(options):
    env = ladder.environment()
    directory = env["SIGNOFF_DIR"]
    start = time.process_time()
    children = os.times()

    code, cutoffs, _ = ladder.search(env, options)
    transistor = cutoffs[code]
    parameters, notes = block_runs(env, code)
    parameters["STEP"] = STEP_S
    corner = env.get("SIGNOFF_CORNER", os.environ.get("SIGNOFF_CORNER", "unknown corner"))
    write_parameters(os.path.join(directory, "model_parameters.txt"), parameters,
                     [f"generated by benches/model.py from its block runs at {corner}, code {code}; do not edit"])
    for name in sorted(parameters):
        print(f"model: {name} {parameters[name]:.5g}")
    for name in sorted(notes):
        print(f"model: {name} {notes[name]:.5g}")

    freq, gain = model_response(parameters, directory, "model_pulse")
    model = measure.f3db(freq, gain)
    print(f"model: dev_db {measure.deviation_db(freq, gain, model):.3f}")
    print(f"model: atten20_db {measure.attenuation_db(freq, gain):.2f}")

    ended = os.times()
    cpu = time.process_time() - start + (ended.children_user - children.children_user) + \
        (ended.children_system - children.children_system)
    print(f"model: cpu_s {cpu:.1f}")
    print(f"f3db_model_mhz = {model / 1e6:.5g}")
    print(f"f3db_transistor_mhz = {transistor / 1e6:.5g}")
    print(f"code = {code}")
    print(f"f3db_err_pct = {error_pct(model, transistor):.4g}", flush=True)


# records

def idle_wake(parameters, directory, cycles=20, idle_us=2.0, active_us=5.0, frequency=1e6, amplitude=0.2):
    """Duty-cycled idle and wake with a tone: recovery time of each wake to 1% of the tone."""
    period_us = idle_us + active_us
    record = run_model(parameters, directory, "model_idle_wake", mode="sine", stop_us=cycles * period_us,
                       idle_us=idle_us, active_us=active_us, frequency=frequency, amplitude=amplitude, every=10)
    time_s, _, en, _, out = read_record(record)
    recoveries, amplitudes = [], []
    tone = 1.0 / frequency
    for cycle in range(cycles):
        wake = (cycle * period_us + idle_us) * 1e-6
        end = wake + active_us * 1e-6
        inside = (time_s >= wake) & (time_s < end - 1e-12)
        if inside.sum() < 16:
            raise measure.MeasureError(f"wake {cycle + 1} has no samples")
        # Take the last whole tone period of the active window as the settled waveform.
        reference = (time_s >= end - tone) & (time_s < end - 1e-12)
        settled = np.interp((time_s[inside] - wake) % tone, (time_s[reference] - wake) % tone, out[reference],
                            period=tone)
        swing = 0.5 * (out[reference].max() - out[reference].min())
        if not swing > 0:
            raise measure.MeasureError(f"wake {cycle + 1}: the output carries no tone")
        outside = np.abs(out[inside] - settled) > 0.01 * swing
        last = int(np.nonzero(outside)[0][-1]) if outside.any() else 0
        recoveries.append(time_s[inside][last] - wake)
        amplitudes.append(swing)
    return time_s, en, out, np.array(recoveries), np.array(amplitudes)


def stopband(parameters, directory, frequencies, amplitude=0.2, window_us=1.0, settle_us=1.5, reference_hz=100e3):
    """Attenuation of stepped tones against the tone at reference_hz."""

    def tone(frequency, name, settle, periods, every=1):
        stop_us = settle + periods / frequency * 1e6
        record = run_model(parameters, directory, name, mode="sine", stop_us=stop_us, frequency=frequency,
                           amplitude=amplitude, every=every)
        time_s, _, _, _, out = read_record(record)
        return measure.tone_amplitudes(time_s, out, frequency, [frequency], periods)[0]

    reference = tone(reference_hz, "model_tone_ref", 2.0, 1, every=4)
    rows = []
    for frequency in frequencies:
        periods = int(round(frequency * window_us * 1e-6))
        level = tone(frequency, f"model_tone_{frequency / 1e6:g}mhz", settle_us, periods)
        rows.append((frequency, level, 20 * math.log10(reference / level) if level > 0 else math.inf))
        print(f"model: {frequency / 1e6:6.1f} MHz {rows[-1][2]:8.2f} dB", flush=True)
    return reference, rows


# plot

FONT = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", " ": "000000000000000",
    "-": "000000111000000", "u": "000000101101111", "s": "000111100001111", "m": "000000111111101",
    "V": "101101101101010", "e": "000111111100111", "n": "000000110101101", "o": "000000111101111",
    "t": "010111010010011", "w": "000000101111111", "a": "000011101101011", "k": "100101110101101",
    "i": "010000010010010", "d": "001001111101111", "l": "010010010010011",
}


def write_png(path, pixels):
    """Write an RGB array as a PNG."""
    height, width, _ = pixels.shape
    raw = b"".join(b"\x00" + pixels[row].astype(np.uint8).tobytes() for row in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    with open(path, "wb") as handle:
        handle.write(b"\x89PNG\r\n\x1a\n")
        handle.write(chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)))
        handle.write(chunk(b"IDAT", zlib.compress(raw, 9)))
        handle.write(chunk(b"IEND", b""))


def text(pixels, x, y, label, color, scale=2):
    for index, character in enumerate(label):
        glyph = FONT.get(character, FONT[" "])
        for bit, on in enumerate(glyph):
            if on == "1":
                row, column = divmod(bit, 3)
                top, left = y + row * scale, x + (index * 4 + column) * scale
                pixels[top:top + scale, left:left + scale] = color


def trace(pixels, box, time_s, value, span, limits, color):
    """Draw value against time into box (left, top, width, height) as a min-max envelope per column."""
    left, top, width, height = box
    low, high = limits
    columns = ((time_s - span[0]) / (span[1] - span[0]) * (width - 1)).astype(int)
    keep = (columns >= 0) & (columns < width)
    rows = (top + height - 1 - (value - low) / (high - low) * (height - 1)).clip(top, top + height - 1).astype(int)
    lowest = np.full(width, top + height, dtype=int)
    highest = np.full(width, -1, dtype=int)
    np.minimum.at(lowest, columns[keep], rows[keep])
    np.maximum.at(highest, columns[keep], rows[keep])
    for column in np.nonzero(highest >= 0)[0]:
        pixels[lowest[column]:highest[column] + 1, left + column] = color


def plot_idle_wake(path, time_s, en, out, recoveries):
    width, height = 960, 420
    pixels = np.full((height, width, 3), 255, dtype=np.uint8)
    panels = [(60, 30, 880, 150, (time_s[0], time_s[-1])), (60, 240, 880, 150, (0.0, 9e-6))]
    swing = max(np.abs(out).max(), 1e-9) * 1.1
    for left, top, panel_width, panel_height, span in panels:
        pixels[top:top + panel_height, left] = 0
        pixels[top + panel_height - 1, left:left + panel_width] = 0
        pixels[top + panel_height // 2, left:left + panel_width] = 200
        trace(pixels, (left, top, panel_width, panel_height), time_s, en * 0.9 - 0.45, span, (-0.5, 0.5),
              (150, 200, 150))
        trace(pixels, (left, top, panel_width, panel_height), time_s, out, span, (-swing, swing), (20, 60, 200))
        text(pixels, left, top + panel_height + 6, f"0 us", (0, 0, 0))
        text(pixels, left + panel_width - 60, top + panel_height + 6, f"{span[1] * 1e6:.0f} us", (0, 0, 0))
    text(pixels, 60, 8, f"out and en  {len(recoveries)} wakes", (0, 0, 0))
    text(pixels, 60, 218, f"wake 1 settled {recoveries[0] * 1e6:.3f} us", (0, 0, 0))
    text(pixels, 4, 30, f"{swing * 1e3:.0f}", (0, 0, 0))
    text(pixels, 4, 44, "mV", (0, 0, 0))
    write_png(path, pixels)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?", choices=["bench", "idle-wake", "stopband"], default="bench")
    parser.add_argument("--parameters", default=os.path.join(ROOT, "model", "almgyr_tt.params"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model"))
    # Gmin stepping cannot find the running state of the bias loop, so go straight to source stepping
    # and the transient operating point.
    parser.add_argument("--options", default=ladder.SPICE_OPTIONS)
    arguments = parser.parse_args()
    try:
        if arguments.record == "bench":
            bench(arguments.options)
            return
        os.makedirs(arguments.out, exist_ok=True)
        parameters = read_parameters(arguments.parameters)
        if arguments.record == "idle-wake":
            time_s, en, out, recoveries, amplitudes = idle_wake(parameters, arguments.out)
            picture = os.path.join(arguments.out, "idle_wake.png")
            plot_idle_wake(picture, time_s, en, out, recoveries)
            print(f"model: idle-wake plot {picture}")
            print(f"model-idle-wake: {len(recoveries)} wakes, output within 1% of its settled tone "
                  f"{recoveries.max() * 1e6:.3f} us after en rises at worst "
                  f"({recoveries.min() * 1e6:.3f} us at best), tone {amplitudes.mean() * 1e3:.1f} mV")
        else:
            frequencies = np.arange(10e6, 100e6 + 1, 5e6)
            reference, rows = stopband(parameters, arguments.out, frequencies)
            print(f"model-stopband: out against a 100 kHz tone of {reference * 1e3:.2f} mV")
            print("| Frequency (MHz) | Output (uV) | Attenuation (dB) |")
            print("|---|---|---|")
            for frequency, level, attenuation in rows:
                print(f"| {frequency / 1e6:.0f} | {level * 1e6:.4g} | {attenuation:.2f} |")
    except (ModelError, measure.MeasureError) as error:
        raise SystemExit(f"model: {error}")


if __name__ == "__main__":
    main()
