"""Tests of the real-number model and its bench measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# lossless ladder at 100 uS with the ideal capacitors and no parasitics
IDEAL = {
    "GM1": 100e-6, "GM2": 100e-6, "GM_T": 100e-6,
    "TAU1": 0.0, "TAU2": 0.0, "TAU_T": 0.0, "TAU_OUT": 0.0,
    "GO_Z": 0.0, "GO_X": 0.0, "GO_T": 0.0,
    "C_Z": 0.0, "C_X": 0.0, "C_P": 0.0, "C_ZT": 0.0, "C_NT": 0.0, "C_IN_OUT": 0.0,
    "C_N1": 0.82e-12, "C_C1": 2.25e-12, "C_N3": 3.07e-12, "C_C2": 3.07e-12, "C_N5": 2.25e-12, "C_C3": 0.82e-12,
    "C_N6": 0.0, "STEP": 0.1e-9,
}

# every transconductor with a 1 ns lag, and the zero that cancels it on each gyrator capacitor
# Two lags of tau in the gyrator loop leave L(1 - 2s tau), and R = 2 tau / C gives C(1 - sRC) back.
LAGGED = dict(IDEAL, TAU1=1e-9, TAU2=1e-9, TAU_T=1e-9, C_N6=1e-15)
ZERO = dict(LAGGED, R_C1=2e-9 / 2.25e-12, R_C2=2e-9 / 3.07e-12, R_C3=2e-9 / 0.82e-12)


def raised_cosine(time, start=10e-9, width=4e-9):
    inside = (time >= start) & (time <= start + width)
    return np.where(inside, 0.5 * (1 - np.cos(2 * math.pi * (time - start) / width)), 0.0)


def first_order(time, stimulus, fc, fine=20):
    """Exact response of a one-pole low pass, integrated on a step `fine` times shorter."""
    step = (time[1] - time[0]) / fine
    grid = time[0] + step * np.arange((time.size - 1) * fine + 1)
    drive = np.interp(grid, time, stimulus)
    decay = math.exp(-2 * math.pi * fc * step)
    output = np.zeros_like(grid)
    for k in range(1, grid.size):
        output[k] = decay * output[k - 1] + (1 - decay) * 0.5 * (drive[k] + drive[k - 1])
    return output[::fine]


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    directory = str(tmp_path_factory.mktemp("model"))
    print("\nrunning the ideal ladder in Icarus")
    record = model.run_model(IDEAL, directory, "ideal", mode="pulse", stop_us=3, every=5, width_ns=4, amplitude=1)
    return model.read_record(record)


# ideal ladder
def test_ideal_ladder_cutoff(ideal_run):
    time, vg, _, _, out = ideal_run
    gain = model.pulse_response(time, vg, out)
    fc = measure.f3db(model.RESPONSE_HZ, gain)
    print(f"ideal cutoff {fc / 1e6:.4f} MHz")
    assert fc == pytest.approx(10e6, rel=0.01)


def test_ideal_ladder_attenuation(ideal_run):
    time, vg, _, _, out = ideal_run
    gain = model.pulse_response(time, vg, out)
    attenuation = measure.attenuation_db(model.RESPONSE_HZ, gain)
    print(f"ideal attenuation at 20 MHz {attenuation:.2f} dB")
    assert attenuation == pytest.approx(10 * math.log10(1 + 2 ** 12), abs=0.3)


def test_ideal_ladder_shape(ideal_run):
    time, vg, _, _, out = ideal_run
    gain = model.pulse_response(time, vg, out)
    fc = measure.f3db(model.RESPONSE_HZ, gain)
    assert measure.deviation_db(model.RESPONSE_HZ, gain, fc) < 0.05


def test_ideal_passband_gain_to_n6(ideal_run):
    time, vg, _, n6, _ = ideal_run
    gain = model.pulse_response(time, vg, n6)
    print(f"ideal gain to n6 at 100 kHz {10 ** (gain[0] / 20):.4f}")
    assert 10 ** (gain[0] / 20) == pytest.approx(0.25, rel=1e-3)


# zero of the gyrator capacitors
def deviation_of(parameters, directory, name):
    record = model.run_model(parameters, directory, name, mode="pulse", stop_us=3, every=5, width_ns=4, amplitude=1)
    time, vg, _, _, out = model.read_record(record)
    gain = model.pulse_response(time, vg, out)
    fc = measure.f3db(model.RESPONSE_HZ, gain)
    return measure.deviation_db(model.RESPONSE_HZ, gain, fc)


def test_zero_cancels_a_known_lag(tmp_path):
    print("\nrunning the lagged ladder with and without its zero")
    lagged = deviation_of(LAGGED, str(tmp_path), "lagged")
    zero = deviation_of(ZERO, str(tmp_path), "zero")
    print(f"deviation {lagged:.3f} dB lagged, {zero:.3f} dB with the zero")
    assert lagged > 1.0
    assert zero < 0.25


def test_doubled_zero_overshoots(tmp_path):
    doubled = dict(LAGGED, **{name: 2 * ZERO[name] for name in ("R_C1", "R_C2", "R_C3")})
    assert deviation_of(doubled, str(tmp_path), "doubled") > 0.5


def test_negative_zero_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(dict(IDEAL, R_C2=-100.0), str(tmp_path), "negative", mode="pulse", stop_us=0.1)


# idle state
def test_idle_holds_every_state_at_zero(tmp_path):
    print("\nrunning two idle and wake cycles")
    record = model.run_model(IDEAL, str(tmp_path), "idle", mode="sine", stop_us=3.0, idle_us=0.5, active_us=1.0,
                             frequency=2e6, amplitude=0.2, every=2)
    time, _, en, n6, out = model.read_record(record)
    idle = en == 0
    assert idle.any() and (~idle).any()
    assert np.all(out[idle] == 0) and np.all(n6[idle] == 0)
    awake = (time > 1.2e-6) & (time < 1.5e-6)
    assert np.abs(out[awake]).max() > 0.02


# pulse response measurement
def test_pulse_response_of_a_known_echo():
    time = np.arange(6000) * 0.5e-9
    stimulus = raised_cosine(time)
    response = 0.25 * (stimulus + np.roll(stimulus, 10))
    gain = model.pulse_response(time, stimulus, response)
    expected = 20 * np.log10(0.25 * np.abs(2 * np.cos(math.pi * model.RESPONSE_HZ * 5e-9)))
    assert np.max(np.abs(gain - expected)) < 1e-6


def test_pulse_response_of_a_first_order_low_pass():
    time = np.arange(6000) * 0.5e-9
    stimulus = raised_cosine(time)
    response = first_order(time, stimulus, 10e6)
    gain = model.pulse_response(time, stimulus, response)
    expected = -10 * np.log10(1 + (model.RESPONSE_HZ / 10e6) ** 2)
    assert np.max(np.abs(gain - expected)) < 0.02
    low = gain - gain[0]
    crossing = model.RESPONSE_HZ[np.argmin(np.abs(low + 3.0103))]
    assert crossing == pytest.approx(10e6, rel=0.02)


def test_pulse_response_sees_a_factor_of_two():
    time = np.arange(6000) * 0.5e-9
    stimulus = raised_cosine(time)
    single = model.pulse_response(time, stimulus, first_order(time, stimulus, 10e6))
    double = model.pulse_response(time, stimulus, 2 * first_order(time, stimulus, 10e6))
    assert np.allclose(double - single, 20 * math.log10(2), atol=1e-9)


def test_pulse_response_needs_the_response_at_rest():
    time = np.arange(6000) * 0.5e-9
    stimulus = raised_cosine(time)
    with pytest.raises(measure.MeasureError):
        model.pulse_response(time, stimulus, first_order(time, stimulus, 10e6) + 1e-3)


def test_pulse_response_of_nothing_fails():
    time = np.arange(6000) * 0.5e-9
    with pytest.raises(measure.MeasureError):
        model.pulse_response(time, raised_cosine(time), np.zeros_like(time))


# agreement figure
def test_error_catches_a_factor_of_two_both_ways():
    assert model.error_pct(20e6, 10e6) == pytest.approx(100.0)
    assert model.error_pct(10e6, 20e6) == pytest.approx(50.0)
    assert model.error_pct(20e6, 10e6) > model.AGREEMENT_PCT
    assert model.error_pct(10.2e6, 10e6) == pytest.approx(2.0)


def test_error_of_a_missing_cutoff_fails():
    with pytest.raises(measure.MeasureError):
        model.error_pct(10e6, 0.0)


# model records
def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_record(str(tmp_path / "no_such_record.txt"))


def test_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        model.read_record(os.path.join(CASES, "model_record_garbled.txt"))


def test_record_with_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("".join(f"{k}e-10 0 1 {'nan' if k == 5 else 0} 0\n" for k in range(1, 12)))
    with pytest.raises(measure.MeasureError):
        model.read_record(str(path))


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        model.read_record(str(path))


def test_failed_model_run_fails(tmp_path):
    broken = dict(IDEAL, C_N1=0.0, C_Z=0.0, C_ZT=0.0, C_NT=0.0)
    with pytest.raises(model.ModelError):
        model.run_model(broken, str(tmp_path), "broken", mode="pulse", stop_us=0.1)


# block parameters
BLOCKS = {
    "GM1": 97e-6, "GM2": 96e-6, "GM_T": 95e-6, "TAU1": 0.6e-9, "TAU2": 0.5e-9, "TAU_T": 0.4e-9,
    "GO_Z": 2.7e-6, "GO_X": 2.5e-6, "GO_T": 2.6e-6, "C_Z": 11e-15, "C_X": 9.5e-15, "C_P": 1.6e-15,
    "C_ZT": 17e-15, "C_NT": 1.5e-15, "C_IN_OUT": 28e-15, "TAU_OUT": 2.1e-9,
    "C_N1": 0.78e-12, "C_N3": 3.05e-12, "C_N5": 2.23e-12, "C_N6": 17e-15,
    "C_C1": 2.23e-12, "C_C2": 3.05e-12, "C_C3": 0.80e-12,
    "R_C1": 440.0, "R_C2": 330.0, "R_C3": 1250.0,
}


def block_responses(values, schematic_tau=0.3e-9):
    """The vectors of the block runs for blocks with exactly the given parameters.

    The lags TAU1 and TAU2 are the drawn core's; the schematic vdta runs carry schematic_tau.
    """
    freq = np.array([1e5, 1e6, 1e7])
    s = 2j * math.pi * freq

    def pole(tau):
        return 1 / (1 + s * tau)

    zero = np.zeros_like(s)
    vectors = {
        "i(Vp_gp)": -s * values["C_P"], "i(Vz_gp)": values["GM1"] * pole(schematic_tau), "i(Vxp_gp)": zero,
        "i(Vn_gn)": -s * values["C_P"], "i(Vz_gn)": -values["GM1"] * pole(schematic_tau), "i(Vxp_gn)": zero,
        "i(Vz_gz)": -(values["GO_Z"] + s * values["C_Z"]), "i(Vxp_gz)": values["GM2"] * pole(schematic_tau),
        "i(Vxp_gx)": -(values["GO_X"] + s * values["C_X"]), "i(Vz_gx)": zero,
        "i(Vsn_gs)": -s * values["C_P"], "i(Vz_gs)": zero, "i(Vxp_gs)": -values["GM2"] * pole(schematic_tau),
        "i(Va_gc)": -values["GM1"] * pole(values["TAU1"]), "i(Vc_ga)": values["GM2"] * pole(values["TAU2"]),
        "i(Vp_tp)": -s * 1e-15, "i(Vz_tp)": values["GM_T"] * pole(values["TAU_T"]), "i(Vxp_tp)": zero,
        "i(Vn_tn)": -s * values["C_NT"], "i(Vz_tn)": -values["GM_T"] * pole(values["TAU_T"]), "i(Vxp_tn)": zero,
        "i(Vz_tz)": -(values["GO_T"] + s * values["C_ZT"]), "i(Vxp_tz)": zero,
        "i(Vin_f)": -s * values["C_IN_OUT"], "v(out_f)": 0.99 * pole(values["TAU_OUT"]),
    }
    for node in model.NODES:
        admittance = s * values[model.PASSIVE_PARAMETER[node]]
        if node in model.ZERO_PARAMETER:
            admittance = admittance / (1 + admittance * values[model.ZERO_PARAMETER[node]])
        vectors[f"i(Vnode_{node})"] = -admittance
    return freq, [vectors[name] for name in model.block_traces()]


def test_block_parameters_of_known_blocks():
    freq, values = block_responses(BLOCKS)
    parameters, notes = model.block_parameters(freq, values)
    assert parameters == pytest.approx(BLOCKS, rel=2e-3)
    assert notes["core_gm1_phase_deg"] == pytest.approx(math.degrees(math.atan(2 * math.pi * 1e7 * 0.6e-9)), rel=2e-3)
    assert notes["gm1_p_phase_deg"] == pytest.approx(math.degrees(math.atan(2 * math.pi * 1e7 * 0.3e-9)), rel=2e-3)


def test_block_parameters_see_a_doubled_pole():
    freq, values = block_responses(dict(BLOCKS, TAU1=1.2e-9))
    parameters, _ = model.block_parameters(freq, values)
    assert parameters["TAU1"] == pytest.approx(1.2e-9, rel=2e-3)


def test_block_lags_come_from_the_core():
    freq, values = block_responses(BLOCKS, schematic_tau=1.0e-9)
    parameters, _ = model.block_parameters(freq, values)
    assert parameters["TAU1"] == pytest.approx(0.6e-9, rel=2e-3)
    assert parameters["TAU2"] == pytest.approx(0.5e-9, rel=2e-3)
    freq, values = block_responses(dict(BLOCKS, TAU2=1.0e-9))
    parameters, _ = model.block_parameters(freq, values)
    assert parameters["TAU2"] == pytest.approx(1.0e-9, rel=2e-3)
    assert parameters["TAU1"] == pytest.approx(0.6e-9, rel=2e-3)


def test_port_capacitance_of_a_core():
    lines = [".subckt gyrator vdd vss a b c vr ib", "C0 a vss 10f", "C1 b c 2.5f", "C2 c x 0.5p",
             "C3 x vss 3f", "XM0 a g vss vss sg13_hv_nmos w=1u l=1u"]
    assert model.port_capacitance(lines) == pytest.approx({"a": 10.0, "b": 2.5, "c": 502.5})
    with pytest.raises(model.ModelError):
        model.port_capacitance(lines + ["C4 a vss 2q"])


def test_block_parameters_catch_a_sign():
    freq, values = block_responses(dict(BLOCKS, GM2=-96e-6))
    with pytest.raises(model.ModelError):
        model.block_parameters(freq, values)


def test_block_parameters_see_a_doubled_zero():
    freq, values = block_responses(dict(BLOCKS, R_C2=660.0))
    parameters, _ = model.block_parameters(freq, values)
    assert parameters["R_C2"] == pytest.approx(660.0, rel=2e-3)
    assert parameters["R_C1"] == pytest.approx(440.0, rel=2e-3)


def test_block_parameters_catch_a_negative_zero():
    freq, values = block_responses(dict(BLOCKS, R_C3=-1250.0))
    with pytest.raises(model.ModelError):
        model.block_parameters(freq, values)


def test_block_results_garbled_fail(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text("1e5 1 2 3\n1e6 1 2 x\n")
    with pytest.raises(model.ModelError):
        model.read_complex(str(path), 1)


# parameters and netlist
def test_parameters_round_trip(tmp_path):
    path = str(tmp_path / "parameters.txt")
    model.write_parameters(path, IDEAL, ["test parameters"])
    assert model.read_parameters(path) == pytest.approx(IDEAL)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("GM1 1e-4\nGM2 lots\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(str(path))


def test_netlist_with_swapped_gyrators_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* test top\n.subckt almgyr vdd vss in out\n"
                   "Xg1 vdd vss n1 n3 c1 vmid ib_g1 gyrator\n"
                   "Xg2 vdd vss n5 n6 c2 vmid ib_g2 gyrator\n"
                   "Xg3 vdd vss n3 n5 c3 vmid ib_g3 gyrator\n.ends almgyr\n")
    gyrator = tmp_path / "gyrator.spice"
    gyrator.write_text("* test gyrator\n.subckt gyrator vdd vss a b c vr ib\n.ends gyrator\n")
    with pytest.raises(model.ModelError):
        model.ladder_netlist(str(top), str(gyrator))


ZERO_TOP = ("* test top\n.subckt almgyr vdd vss in out\n"
            "Xbias vdd vss en en_n t0 t1 t2 t0n t1n t2n i1 i2 i3 i4 i5 i6 i7 i8 s s bias\n"
            "Xg1 vdd vss n1 n3 c1 vmid ib_g1 en en_n bn_g1 gyrator\n"
            "Xg2 vdd vss n3 n5 c2 vmid ib_g2 en en_n bn_g2 gyrator\n"
            "Xg3 vdd vss n5 n6 c3 vmid ib_g3 en en_n bn_g3 gyrator\n"
            "XCg1 c1 cb1 cap_cmim w=38u l=38u\n"
            "XMzero1 cb1 GATE vss vss sg13_hv_nmos w=68u l=1u ng=8\n"
            "XCw_cb1 cb1 vss cparasitic c=5f\n.ends almgyr\n")
ZERO_GYRATOR = "* test gyrator\n.subckt gyrator vdd vss a b c vr ib en en_n bn\n.ends gyrator\n"


def read_zero_netlist(tmp_path, gate):
    top = tmp_path / "top.spice"
    top.write_text(ZERO_TOP.replace("GATE", gate))
    gyrator = tmp_path / "gyrator.spice"
    gyrator.write_text(ZERO_GYRATOR)
    return model.ladder_netlist(str(top), str(gyrator))


def test_netlist_takes_a_zero_device(tmp_path):
    passives, _ = read_zero_netlist(tmp_path, "bn_g1")
    print(passives["c1"])
    assert passives["c1"] == ["XCg1 c1 cb1 cap_cmim w=38u l=38u",
                              f"XMzero1 cb1 {model.ZERO_GATE} 0 0 sg13_hv_nmos w=68u l=1u ng=8",
                              "XCw_cb1 cb1 0 cparasitic c=5f"]
    assert passives["n1"] == [] and passives["c2"] == []


def test_netlist_refuses_a_zero_device_on_another_gate(tmp_path):
    with pytest.raises(model.ModelError):
        read_zero_netlist(tmp_path, "vdd")


def test_netlist_refuses_a_zero_device_on_a_shunt_capacitor(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(ZERO_TOP.replace("GATE", "bn_g1").replace("XCg1 c1 cb1", "XCg1 n3 cb1"))
    gyrator = tmp_path / "gyrator.spice"
    gyrator.write_text(ZERO_GYRATOR)
    with pytest.raises(model.ModelError):
        model.ladder_netlist(str(top), str(gyrator))


ROOT = os.path.join(os.path.dirname(__file__), "..")
TOP = os.path.join(ROOT, "cells", "almgyr.spice")
CORE = os.path.join(ROOT, "cells", "gyrator.spice")


def test_damper_joins_its_ladder_node():
    passives, _ = model.ladder_netlist(TOP, CORE)
    n6 = " ".join(passives["n6"])
    assert "XRd6 n6 nd6 0 rppd" in n6
    assert "XCd6 nd6 0 cap_cmim" in n6
    assert not any("nd6" in line for node in ("n1", "n3", "n5", "c1", "c2", "c3") for line in passives[node])
    assert not any("XMcu" in line or "XMcl" in line for lines in passives.values() for line in lines)


def changed_top(tmp_path, old, new):
    text = open(TOP).read()
    assert old in text
    path = tmp_path / "almgyr.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def test_damper_capacitor_to_another_node_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.ladder_netlist(changed_top(tmp_path, "XCd6 nd6 vss", "XCd6 nd6 vdd"), CORE)


def test_resistor_to_vss_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.ladder_netlist(changed_top(tmp_path, "XRd6 n6 nd6 vss", "XRd6 n6 vss vss"), CORE)
