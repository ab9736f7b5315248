#!/usr/bin/env python3
"""Whole-filter benches with trim search"""

import argparse
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

SPICE_OPTIONS = ""
CODES = range(8)
START_CODE = 4
# mean step of the cutoff from one trim code to the next, in ln (the trim law of cells/bias.spice)
TRIM_STEP_LN = 0.092
RAMP_S = 100e-9
POWER_UP_S = 1.5e-6
PASSBAND_RUNNING_DB = -30.0
NGSPICE_TIMEOUT_S = {"search": 600, "kick": 900, "tran": 1800, "thd": 1800, "noise": 600, "wake": 1800}
WAKE_DECK = os.path.join(ROOT, "benches", "wake.sp")
COSIM_FILE = os.path.join(ROOT, "build", "logic", "ctrl_cosim.vvp")
COSIM_NAME = "ctrl_cosim.vvp"
POWER_LEVELS_MVPP = (0, 100, 200, 400)
# The wake band is 1% of the full-scale output either side of the final level. Full scale is the
# 200 mVpp of the THD row at the matched pin, 400 mVpp at the generator, times the passband gain.
FULL_SCALE_GENERATOR_VPP = 0.4
WAKE_BAND_FRACTION = 0.01
WAKE_FINAL_FROM_S = 2.8e-6
# resting offset of n6 from vmid after each code's power-up
RESTING = {}
# The ladder nodes must move less than SETTLE_SWING_V over the last SETTLE_WINDOW_S of the power-up.
LADDER_NODES = ("x1.n1", "x1.n3", "x1.n5", "x1.n6", "x1.c1", "x1.c2", "x1.c3", "x1.vc", "x1.vret", "x1.vmid")
SETTLE_WINDOW_S = 200e-9
SETTLE_SWING_V = 2e-3
# Each kick puts KICK_CHARGE_C into one node, and the ladder must return within KICK_BAND_V of its
# resting point. The record after each kick is a little longer than the 1 us allowed, so a filter
# that does not recover reads longer than that.
KICK_NODES = ("x1.c3", "x1.n6")
KICK_CHARGE_C = 1e-12
KICK_WIDTH_S = 1e-9
KICK_FIRST_S = 100e-9
KICK_SPAN_S = 1.1e-6
KICK_BAND_V = 2e-3
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"ladder: missing {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def level(value, ramp):
    return f"pwl(0 0 {RAMP_S} {value})" if ramp and value else f"{value}"


def nodeset_file(env, code):
    return os.path.join(env["SIGNOFF_DIR"], f"powerup_code{code}.nodeset")


def circuit(env, code, source, options, ramp=False):
    """Bench around the top level: supplies, sequencer levels, generator and ADC load."""
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"])
    bits = [(code >> k) & 1 for k in range(3)]
    lines = [
        f"* almgyr filter bench, code {code}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/almgyr.spice",
    ]
    if options:
        lines.append(f".options {options}")
    if not ramp:
        lines.append(f".include {nodeset_file(env, code)}")
    lines += [
        f"Vdd vdd 0 {level(vdd, ramp)}",
        f"Vddd vddd 0 {level(vddd, ramp)}",
        "",
        "* sequencer outputs at run, through the drive resistance of a logic cell",
    ]
    levels = {"bias_en": 1, "bias_en_n": 0, "hold": 0, "hold_n": 1}
    for k, bit in enumerate(bits):
        levels[f"t{k}"] = bit
        levels[f"t{k}n"] = 1 - bit
    for name, bit in levels.items():
        lines.append(f"Vl_{name} l_{name} 0 {level(bit * vddd, ramp)}")
        lines.append(f"Rl_{name} l_{name} {name} 2k")
    lines += [
        "",
        "* generator at mid-rail with its 50 ohm",
        *source(vdd),
        "Rg g in 50",
        "",
        "X1 vdd vddd 0 in out bias_en bias_en_n hold hold_n t0 t1 t2 t0n t1n t2n almgyr",
        "XCadc out 0 cap_cmim w=36.46u l=36.46u",
    ]
    return lines


def ac_source(vdd):
    return [f"Vg g 0 dc {vdd / 2} ac 1"]


def idle_source(vdd):
    return [f"Vg g 0 {level(vdd / 2, True)}"]


def idle_source_running(vdd):
    return [f"Vg g 0 {vdd / 2}"]


def power_up(env, options, code):
    """Ramp the supplies from zero at a trim code and keep the running state as the nodeset of its analyses.

    The operating point alone can land in the off state of the bias loop or fail to converge, and a
    nodeset from another code is not always close enough, so each code starts from its own power-up.
    The ladder nodes must have stopped swinging over the end of the power-up, because one instant
    of an oscillation looks like a resting state. Returns n6's resting offset from vmid, the mean
    over that window.
    """
    directory = env["SIGNOFF_DIR"]
    lines = circuit(env, code, idle_source, options, ramp=True)
    traces = " ".join(f"v({node})" for node in LADDER_NODES)
    lines += [".control", f"tran 5n {POWER_UP_S} 0 5n uic", f"wrnodev powerup_code{code}.ic",
              f"wrdata powerup_code{code}.txt {traces}", ".endc"]
    run_ngspice(lines, f"powerup_code{code}", NGSPICE_TIMEOUT_S["search"])
    try:
        with open(os.path.join(directory, f"powerup_code{code}.ic")) as handle:
            states = [line for line in handle if line.startswith(".ic ")]
    except OSError as error:
        raise SystemExit(f"ladder: power-up left no node voltages ({error})")
    if len(states) < 50:
        raise SystemExit("ladder: power-up wrote too few node voltages")
    try:
        measure.read_node_voltages(states)
        time, values = measure.read_wrdata(os.path.join(directory, f"powerup_code{code}.txt"),
                                           len(LADDER_NODES))
        worst, swing = measure.end_swing(time, values, SETTLE_WINDOW_S)
    except measure.MeasureError as error:
        raise SystemExit(f"ladder: power-up {error}")
    print(f"ladder: code {code} power-up ends with {swing * 1e3:.3f} mV of swing on {LADDER_NODES[worst]}",
          flush=True)
    if swing > SETTLE_SWING_V:
        raise SystemExit(f"ladder: code {code} still swings at the end of the power-up: {LADDER_NODES[worst]} "
                         f"moves {swing * 1e3:.1f} mV over the last {SETTLE_WINDOW_S * 1e9:.0f} ns "
                         f"(at most {SETTLE_SWING_V * 1e3:.0f} mV), so the filter has no resting state")
    with open(nodeset_file(env, code), "w") as handle:
        handle.write("* running state after power-up\n")
        handle.writelines(".nodeset " + line[4:] for line in states)
    n6, vmid = values[LADDER_NODES.index("x1.n6")], values[LADDER_NODES.index("x1.vmid")]
    try:
        return measure.end_offset(time, n6, vmid, SETTLE_WINDOW_S)
    except measure.MeasureError as error:
        raise SystemExit(f"ladder: power-up {error}")


def run_ngspice(deck_lines, name, timeout):
    directory = os.environ["SIGNOFF_DIR"]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        for library in OSDI:
            handle.write(f"osdi {os.path.join(kit, library)}\n")
    deck = os.path.join(directory, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(deck_lines) + "\n.end\n")
    log = os.path.join(directory, f"{name}.log")
    print(f"ladder: running {name}", flush=True)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"ladder: {name} timed out after {timeout} s")
    text = open(log).read()
    if result.returncode != 0 or "simulation interrupted" in text.lower():
        raise SystemExit(f"ladder: {name} failed, see {log}")
    return directory


def check_running(freq, gain):
    """Fail when the operating point left the bias off, which shows as a dead passband."""
    passband = float(gain[0])
    if passband < PASSBAND_RUNNING_DB:
        raise SystemExit(f"ladder: passband gain {passband:.1f} dB, the bias did not start")


def measure_code(env, options, code):
    """One AC run of the whole filter at a trim code."""
    directory = env["SIGNOFF_DIR"]
    RESTING[code] = power_up(env, options, code)
    lines = circuit(env, code, ac_source, options)
    lines += [
        ".control",
        "ac dec 40 1e5 4e7",
        f"wrdata ac_code{code}.txt vdb(out)",
        ".endc",
    ]
    run_ngspice(lines, f"ac_code{code}", NGSPICE_TIMEOUT_S["search"])
    freq, (gain,) = measure.read_wrdata(os.path.join(directory, f"ac_code{code}.txt"), 1)
    check_running(freq, gain)
    try:
        cutoff = measure.f3db(freq, gain)
        print(f"ladder: code {code} cutoff {cutoff / 1e6:.3f} MHz", flush=True)
    except measure.MeasureError as error:
        print(f"ladder: code {code} has no cutoff ({error})", flush=True)
        cutoff = None
    return cutoff, (freq, gain)


def predicted_code(cutoff):
    """Trim code that the trim law puts nearest the target, from the cutoff at the start code."""
    steps = round(math.log(measure.TARGET_FC_HZ / cutoff) / TRIM_STEP_LN)
    return min(max(START_CODE + steps, min(CODES)), max(CODES))


def search(env, options):
    """Measure code 4, jump to the code that the trim law predicts, and walk on to the target.

    The cutoff rises with the code, so the walk stops at the first code past the target, and the
    closest of the visited codes is taken. A code without a cutoff, or a cutoff that does not rise,
    makes the search measure every code.
    """
    cutoffs, responses = {}, {}

    def visit(code):
        if code not in cutoffs:
            cutoffs[code], responses[code] = measure_code(env, options, code)
        return cutoffs[code]

    first = visit(START_CODE)
    if first is not None:
        code = predicted_code(first)
        previous = visit(code)
        if previous is not None:
            step = 1 if previous < measure.TARGET_FC_HZ else -1
            while 0 <= code + step <= max(CODES):
                now = visit(code + step)
                if now is None or (now - previous) * step <= 0:
                    break
                code += step
                previous = now
                if (now - measure.TARGET_FC_HZ) * step >= 0:
                    break
    ordered = [cutoffs[c] for c in sorted(cutoffs)]
    monotonic = all(a is not None and b is not None and b > a for a, b in zip(ordered, ordered[1:]))
    if first is None or not monotonic:
        print("ladder: cutoff is not monotonic in code, measuring every code", flush=True)
        for code in CODES:
            visit(code)
    code = measure.best_code(cutoffs)
    return code, cutoffs, responses


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def bench_ac(env, options):
    code, cutoffs, responses = search(env, options)
    freq, gain = responses[code]
    fc = cutoffs[code]
    report("f3db_mhz", fc / 1e6, 5)
    report("dev_db", measure.deviation_db(freq, gain, fc))
    report("atten20_db", measure.attenuation_db(freq, gain))
    report("gain_db", float(gain[0]))  # passband gain at 100 kHz, the sweep's first point
    report("n6_offset_mv", 1e3 * RESTING[code])
    report("recovery_us", kick(env, options, code) * 1e6)
    print(f"code = {code}")

    # report the untrimmed cutoff for the mismatch record
    if cutoffs.get(START_CODE) is not None:
        report(f"f3db_code{START_CODE}_mhz", cutoffs[START_CODE] / 1e6, 5)


def kick(env, options, code):
    """Kick c3 and then n6 with a charge each from the resting state and return the slower recovery.

    The kicks run in a transient of their own from the operating point, one after the other, and
    each must leave every ladder node back within its band of where it rested before that kick.
    """
    directory = env["SIGNOFF_DIR"]
    current = KICK_CHARGE_C / KICK_WIDTH_S
    times = [KICK_FIRST_S + k * KICK_SPAN_S for k in range(len(KICK_NODES))]
    stop = times[-1] + KICK_SPAN_S
    lines = circuit(env, code, idle_source_running, options)
    lines.append("* charge kicks into the ladder")
    for number, (node, start) in enumerate(zip(KICK_NODES, times)):
        lines.append(f"Ikick{number} 0 {node} pulse(0 {current:g} {start:g} 0.1n 0.1n {KICK_WIDTH_S:g} 1)")
    traces = " ".join(f"v({node})" for node in LADDER_NODES)
    lines += [f".save {traces}", ".control", f"tran 2n {stop:g} 0 2n", f"wrdata kick.txt {traces}", ".endc"]
    run_ngspice(lines, "kick", NGSPICE_TIMEOUT_S["kick"])
    time, values = measure.read_wrdata(os.path.join(directory, "kick.txt"), len(LADDER_NODES))
    recoveries = []
    for node, start in zip(KICK_NODES, times):
        recovery = measure.kick_recovery(time, values, start, start + KICK_SPAN_S, KICK_BAND_V)
        print(f"ladder: {KICK_CHARGE_C * 1e12:g} pC into {node} recovers in {recovery * 1e6:.3f} us", flush=True)
        recoveries.append(recovery)
    return max(recoveries)


def bench_sweep(env, options):
    """Cutoff at every trim code, for the trim table of the datasheet.

    A code that gives no cutoff or no resting state is reported and the sweep goes on to the
    next code, so the table shows every code that works, and the bench fails at the end.
    """
    cutoffs, failures = {}, []
    for code in CODES:
        try:
            cutoffs[code], _ = measure_code(env, options, code)
        except SystemExit as error:
            print(f"ladder: code {code} failed: {error}", flush=True)
            failures.append(code)
            continue
        if cutoffs[code] is None:
            failures.append(code)
    for code in CODES:
        if cutoffs.get(code) is not None:
            report(f"f3db_code{code}_mhz", cutoffs[code] / 1e6, 5)
    if failures:
        raise SystemExit(f"ladder: codes {' '.join(str(code) for code in failures)} gave no cutoff")
    print(f"code = {measure.best_code(cutoffs)}")


def bench_tran(env, options):
    code, _, _ = search(env, options)

    # two tones of 100 mVpp each at the matched pin
    def source(vdd):
        return [f"Vg1 g1 0 sin({vdd / 2} 0.1 1e6)", "Vg2 g g1 sin(0 0.1 20e6)"]

    lines = circuit(env, code, source, options)
    lines += [".save v(out)", ".control", "tran 0.5n 4u 0 0.5n", "wrdata tran.txt v(out)", ".endc"]
    directory = run_ngspice(lines, "tran", NGSPICE_TIMEOUT_S["tran"])
    time, (out,) = measure.read_wrdata(os.path.join(directory, "tran.txt"), 1)
    report("reject_db", measure.rejection_db(time, out, 1e6, 20e6, periods=2))
    print(f"code = {code}")


def run_thd(env, options, code, amplitude, name):
    """THD and mean supply power with a 1 MHz sine of the given peak at the generator."""

    def source(vdd):
        return [f"Vg g 0 sin({vdd / 2} {amplitude} 1e6)"]

    lines = circuit(env, code, source, options)
    lines += [
        ".save v(out) i(Vdd) i(Vddd)",
        ".control",
        "tran 1n 6u 0 1n",
        f"wrdata {name}.txt v(out) i(Vdd) i(Vddd)",
        ".endc",
    ]
    directory = run_ngspice(lines, name, NGSPICE_TIMEOUT_S["thd"])
    time, (out, supply, logic) = measure.read_wrdata(os.path.join(directory, f"{name}.txt"), 3)
    power = -(float(env["SIGNOFF_VDD"]) * supply + float(env["SIGNOFF_VDDD"]) * logic)
    thd = measure.thd_dbc(time, out, 1e6, periods=4) if amplitude > 0 else None
    return thd, measure.mean_power(time, power, 1e-6, 4)


def bench_thd(env, options):
    code, _, _ = search(env, options)

    # 200 mVpp at the matched pin
    thd, power = run_thd(env, options, code, 0.2, "thd")
    report("thd_dbc", thd)
    report("p_mw", power * 1e3)
    print(f"code = {code}")


def bench_power(env, options):
    """Active power against the input level at the matched pin, 1 MHz."""
    code, _, _ = search(env, options)

    # the pin sees half the generator's swing, so a peak of A at the generator gives A Vpp there
    for millivolts in POWER_LEVELS_MVPP:
        thd, power = run_thd(env, options, code, millivolts / 1000, f"power_{millivolts}")
        report(f"p_mw_{millivolts}", power * 1e3)
        if millivolts:
            report(f"thd_dbc_{millivolts}", thd)
    print(f"code = {code}")


def bench_noise(env, options):
    code, _, _ = search(env, options)
    lines = circuit(env, code, ac_source, options)
    lines += [
        ".control",
        "noise v(out) Vg dec 20 1e4 1e7",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
    ]
    directory = run_ngspice(lines, "noise", NGSPICE_TIMEOUT_S["noise"])
    freq, (density,) = measure.read_wrdata(os.path.join(directory, "noise.txt"), 1)
    report("vn_uvrms", measure.integrated_noise(freq, density) * 1e6)
    print(f"code = {code}")


def expand(path):
    """A deck's lines with $ROOT set and the project's own includes written inline."""
    return expand_lines(open(path).read().replace("$ROOT", ROOT).splitlines())


def expand_lines(body):
    lines = []
    for line in body:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(ROOT):
            lines += expand(fields[1])
        else:
            lines.append(line)
    return lines


def place_cosim(directory):
    """Copy the sequencer's Icarus file into a run folder, where the d_cosim deck names it.

    ngspice lowercases d_cosim's sim_args, so the deck gives the file's name alone, which the
    run folder resolves whatever the case of the project's path.
    """
    # d_cosim only warns on a missing file and runs with the sequencer's outputs undriven
    if not os.path.isfile(COSIM_FILE):
        raise SystemExit(f"ladder: {COSIM_FILE} is missing, run make cosim first")
    shutil.copyfile(COSIM_FILE, os.path.join(directory, COSIM_NAME))


def bench_wake(env, options):
    """Wake-up from power-down through the sequencer, at the corner's trimmed code."""
    place_cosim(env["SIGNOFF_DIR"])
    code, _, responses = search(env, options)
    _, gain = responses[code]
    band = WAKE_BAND_FRACTION * FULL_SCALE_GENERATOR_VPP * 10 ** (float(gain[0]) / 20)
    body = expand(WAKE_DECK)
    if ".param code=4" not in body:
        raise SystemExit("ladder: the wake deck sets no code")
    body = [f".param code={code}" if line == ".param code=4" else line for line in body]
    lines = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if options:
        lines.append(f".options {options}")
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    directory = run_ngspice(lines, "wake", NGSPICE_TIMEOUT_S["wake"])
    time, (enable, hold, ready, output) = measure.read_wrdata(os.path.join(directory, "wake.txt"), 4)
    vddd = float(env["SIGNOFF_VDDD"])
    figures = measure.wake_times(time, enable, hold, ready, output, vddd / 2, band, WAKE_FINAL_FROM_S)
    for name in ("t_wake_us", "t_release_us", "t_ready_us"):
        report(name, figures[name])
    report("band_mv", band * 1e3)
    print(f"code = {code}")


def bench_endcode(env, options, code):
    """Cutoff at one end code, for the rows that hold the trim range over mismatch."""
    cutoff, _ = measure_code(env, options, code)
    if cutoff is None:
        raise SystemExit(f"ladder: code {code} gave no cutoff")
    report(f"f3db_code{code}_mhz", cutoff / 1e6, 5)
    print(f"code = {code}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["ac", "tran", "thd", "noise", "sweep", "wake", "power", "endcode"])
    parser.add_argument("--options", default=SPICE_OPTIONS)
    parser.add_argument("--code", type=int, choices=list(CODES), help="trim code of the endcode bench")
    arguments = parser.parse_args()
    if (arguments.bench == "endcode") != (arguments.code is not None):
        parser.error("--code goes with the endcode bench, and only with it")
    env = environment()
    benches = {"ac": bench_ac, "tran": bench_tran, "thd": bench_thd, "noise": bench_noise, "sweep": bench_sweep,
               "wake": bench_wake, "power": bench_power,
               "endcode": lambda env, options: bench_endcode(env, options, arguments.code)}
    bench = benches[arguments.bench]
    try:
        bench(env, arguments.options)
    except measure.MeasureError as error:
        raise SystemExit(f"ladder: {error}")


if __name__ == "__main__":
    main()
