"""Tests of the filter measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal(fc, gain_db=-12.0, points=400):
    freq = np.logspace(5, math.log10(40e6), points)
    return freq, measure.butterworth_db(freq, fc) + gain_db


# cutoff
def test_f3db_of_ideal_response():
    freq, gain = ideal(10e6)
    assert measure.f3db(freq, gain) == pytest.approx(10e6, rel=2e-3)


def test_f3db_tells_half_the_cutoff():
    freq, gain = ideal(5e6)
    assert measure.f3db(freq, gain) == pytest.approx(5e6, rel=2e-3)


def test_f3db_fails_without_crossing():
    freq = np.logspace(5, 7, 50)
    with pytest.raises(measure.MeasureError):
        measure.f3db(freq, np.zeros_like(freq))


# deviation
def test_deviation_of_ideal_is_zero():
    freq, gain = ideal(10e6)
    assert measure.deviation_db(freq, gain, 10e6) < 1e-3


def test_deviation_sees_a_peak():
    freq, gain = ideal(10e6)
    bump = 1.5 * np.exp(-((np.log10(freq) - math.log10(5e6)) / 0.05) ** 2)
    assert measure.deviation_db(freq, gain + bump, 10e6) == pytest.approx(1.5, abs=0.05)


def test_deviation_sees_a_dip_as_positive():
    freq, gain = ideal(10e6)
    dip = -0.8 * np.exp(-((np.log10(freq) - math.log10(3e6)) / 0.05) ** 2)
    assert measure.deviation_db(freq, gain + dip, 10e6) == pytest.approx(0.8, abs=0.05)


def test_deviation_against_wrong_cutoff():
    freq, gain = ideal(10e6)
    assert measure.deviation_db(freq, gain, 5e6) > 10


# attenuation
def test_attenuation_of_ideal_at_20mhz():
    freq, gain = ideal(10e6)
    assert measure.attenuation_db(freq, gain) == pytest.approx(10 * math.log10(1 + 2 ** 12), abs=0.05)


def test_attenuation_sign_of_a_rising_response():
    freq = np.logspace(5, math.log10(40e6), 100)
    assert measure.attenuation_db(freq, 20 * np.log10(freq / 1e5)) < 0


# best code
def test_best_code_both_orders():
    assert measure.best_code({0: 8.0e6, 1: 9.9e6, 2: 10.4e6}) == 1
    assert measure.best_code({2: 8.0e6, 1: 10.4e6, 0: 9.9e6}) == 0


def test_best_code_skips_a_failed_code():
    assert measure.best_code({3: None, 4: 10.6e6, 5: 11.5e6}) == 4


def test_best_code_fails_when_empty():
    with pytest.raises(measure.MeasureError):
        measure.best_code({})


# spectra
def sine_record(amplitudes, fundamental, cycles=4, points_per_cycle=400):
    time = np.linspace(0, cycles / fundamental, cycles * points_per_cycle + 1)
    value = 1.65 + sum(a * np.sin(2 * math.pi * (k + 1) * fundamental * time + 0.3 * k)
                       for k, a in enumerate(amplitudes))
    return time, value


def test_thd_of_known_third_harmonic():
    time, value = sine_record([0.05, 0.0, 0.0005], 1e6)
    assert measure.thd_dbc(time, value, 1e6, periods=2) == pytest.approx(-40.0, abs=0.1)


def test_thd_of_second_and_fifth():
    time, value = sine_record([0.1, 0.002, 0, 0, 0.002], 1e6)
    expected = 20 * math.log10(math.sqrt(2) * 0.002 / 0.1)
    assert measure.thd_dbc(time, value, 1e6, periods=3) == pytest.approx(expected, abs=0.1)


def test_tone_amplitude_is_peak():
    time, value = sine_record([0.025], 1e6)
    assert measure.tone_amplitudes(time, value, 1e6, [1e6], periods=2)[0] == pytest.approx(0.025, rel=1e-3)


def test_rejection_both_ways():
    time = np.linspace(0, 2e-6, 40001)
    value = 0.05 * np.sin(2 * math.pi * 1e6 * time) + 0.0005 * np.sin(2 * math.pi * 20e6 * time)
    assert measure.rejection_db(time, value, 1e6, 20e6, periods=1) == pytest.approx(40.0, abs=0.1)
    swapped = 0.0005 * np.sin(2 * math.pi * 1e6 * time) + 0.05 * np.sin(2 * math.pi * 20e6 * time)
    assert measure.rejection_db(time, swapped, 1e6, 20e6, periods=1) == pytest.approx(-40.0, abs=0.1)


def test_tone_off_the_grid_fails():
    time, value = sine_record([0.05], 1e6)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, value, 1e6, [1.5e6], periods=1)


def test_window_longer_than_record_fails():
    time, value = sine_record([0.05], 1e6, cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, value, 1e6, periods=3)


# power and noise
def test_mean_power_over_whole_periods():
    time = np.linspace(0, 3e-6, 30001)
    power = 6e-3 + 2e-3 * np.sin(2 * math.pi * 1e6 * time)
    assert measure.mean_power(time, power, 1e-6, 2) == pytest.approx(6e-3, rel=1e-3)


def test_integrated_white_noise():
    freq = np.logspace(3, 8, 200)
    density = np.full_like(freq, 100e-9)
    assert measure.integrated_noise(freq, density) == pytest.approx(100e-9 * math.sqrt(10e6 - 10e3), rel=1e-3)


def test_noise_band_not_covered_fails():
    freq = np.logspace(5, 8, 50)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq))


# wake-up
def wake_record(release, settle, ready):
    time = np.linspace(0, 3e-6, 3001)
    enable = np.where(time > 0.2e-6, 1.2, 0.0)
    hold = np.where(time > release, 0.0, 1.2)
    ready_wave = np.where(time > ready, 1.2, 0.0)
    output = 2.6 + 0.005 * ((time > 0.2e-6) & (time < settle))
    return time, enable, hold, ready_wave, output


def test_wake_from_late_output():
    time, enable, hold, ready, output = wake_record(0.9e-6, 1.3e-6, 1.4e-6)
    result = measure.wake_times(time, enable, hold, ready, output, 0.6, 1e-3, 2.5e-6)
    assert result["t_release_us"] == pytest.approx(0.7, abs=2e-3)
    assert result["t_ready_us"] == pytest.approx(1.2, abs=2e-3)
    assert result["t_wake_us"] == pytest.approx(1.1, abs=2e-3)


def test_wake_from_late_release():
    time, enable, hold, ready, output = wake_record(1.6e-6, 0.5e-6, 1.8e-6)
    result = measure.wake_times(time, enable, hold, ready, output, 0.6, 1e-3, 2.5e-6)
    assert result["t_wake_us"] == pytest.approx(1.4, abs=2e-3)


def test_wake_reads_record_end_when_hold_never_opens():
    time, enable, hold, ready, output = wake_record(5e-6, 0.5e-6, 1.0e-6)
    result = measure.wake_times(time, enable, hold, ready, output, 0.6, 1e-3, 2.5e-6)
    assert result["t_release_us"] == pytest.approx(2.8, abs=2e-3)
    assert result["t_wake_us"] == pytest.approx(2.8, abs=2e-3)


def test_wake_reads_record_end_when_output_still_moves():
    time, enable, hold, ready, output = wake_record(0.9e-6, 0.5e-6, 1.0e-6)
    output = output + 0.05 * time / 3e-6
    result = measure.wake_times(time, enable, hold, ready, output, 0.6, 1e-3, 2.5e-6)
    assert result["t_wake_us"] == pytest.approx(2.8, abs=2e-3)


def test_wake_fails_without_enable_edge():
    time, enable, hold, ready, output = wake_record(0.9e-6, 0.5e-6, 1.0e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_times(time, np.zeros_like(time), hold, ready, output, 0.6, 1e-3, 2.5e-6)


def test_settle_fails_when_still_moving():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1.0 + 0.1 * time / 1e-6, 1e-3, 0.0, 0.8e-6)


# files
def test_read_wrdata_case():
    freq, (gain,) = measure.read_wrdata(os.path.join(CASES, "wrdata_two_columns.txt"), 1)
    assert freq.tolist() == [1e5, 1e6, 1e7]
    assert gain.tolist() == [-12.0, -12.1, -15.0]


def test_read_wrdata_three_traces():
    time, traces = measure.read_wrdata(os.path.join(CASES, "wrdata_three_traces.txt"), 3)
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert [trace.tolist() for trace in traces] == [[1.0, 2.0, 3.0], [-1.0, -2.0, -3.0], [0.5, 0.25, 0.125]]


def test_read_wrdata_differing_x_fails():
    with pytest.raises(measure.MeasureError, match="trace 3"):
        measure.read_wrdata(os.path.join(CASES, "wrdata_differing_x.txt"), 3)


def test_read_wrdata_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), 1)


def test_read_wrdata_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"), 1)


def test_read_wrdata_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_empty.txt"), 1)


# node voltages of the power-up
def read_ic(name):
    with open(os.path.join(CASES, name)) as handle:
        return [line for line in handle if line.startswith(".ic ")]


def test_node_voltages_of_known_state():
    voltages = measure.read_node_voltages(read_ic("resting_known.ic"))
    assert voltages["x1.n6"] - voltages["x1.vmid"] == pytest.approx(0.0062, abs=1e-9)


def test_node_voltages_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_node_voltages(read_ic("resting_garbled.ic"))


def test_node_voltages_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_node_voltages([])


# end of the power-up
def settling(points=4000, stop=1.5e-6, swing=0.0, drift=0.0):
    time = np.linspace(0, stop, points)
    ring = 0.5 * swing * np.sin(2 * math.pi * 47e6 * time)
    return time, 1.65 + drift * time / stop + ring


def test_end_swing_of_an_oscillation():
    time, trace = settling(swing=4e-3)
    worst, swing = measure.end_swing(time, [trace], 200e-9)
    assert worst == 0
    assert swing == pytest.approx(4e-3, rel=0.05)


def test_end_swing_leaves_out_a_drift():
    time, trace = settling(drift=20e-3)
    _, swing = measure.end_swing(time, [trace], 200e-9)
    assert swing < 1e-4


def test_end_swing_picks_the_larger_either_order():
    time, small = settling(swing=1e-3)
    _, large = settling(swing=5e-3)
    assert measure.end_swing(time, [small, large], 200e-9) == (1, pytest.approx(5e-3, rel=0.05))
    assert measure.end_swing(time, [large, small], 200e-9) == (0, pytest.approx(5e-3, rel=0.05))


def test_end_swing_fails_on_a_short_record():
    time, trace = settling(points=10)
    with pytest.raises(measure.MeasureError):
        measure.end_swing(time, [trace], 200e-9)


def test_end_swing_fails_on_nan():
    time, trace = settling()
    trace[-5] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.end_swing(time, [trace], 200e-9)


# kick and recovery
KICK_S = 200e-9
TAU_S = 50e-9


def kicked(amplitude=1.0, tau=TAU_S, kick=KICK_S, stop=1.4e-6, points=14001, offset=0.0):
    time = np.linspace(0, stop, points)
    trace = np.full_like(time, 1.65)
    late = time > kick
    trace[late] += amplitude * np.exp(-(time[late] - kick) / tau) + offset
    return time, trace


def test_kick_recovery_of_a_decay():
    time, trace = kicked()
    recovery = measure.kick_recovery(time, [trace], KICK_S, 1.2e-6, 2e-3)
    assert recovery == pytest.approx(TAU_S * math.log(1.0 / 2e-3), rel=0.01)


def test_kick_recovery_tells_twice_the_time_constant():
    time, trace = kicked(tau=2 * TAU_S)
    recovery = measure.kick_recovery(time, [trace], KICK_S, 1.2e-6, 2e-3)
    assert recovery == pytest.approx(2 * TAU_S * math.log(1.0 / 2e-3), rel=0.01)


def test_kick_recovery_sees_a_new_resting_point():
    time, trace = kicked(offset=0.1)
    recovery = measure.kick_recovery(time, [trace], KICK_S, 1.2e-6, 2e-3)
    assert recovery == pytest.approx(1.0e-6, rel=1e-6)


def test_kick_recovery_takes_the_slower_either_order():
    time, fast = kicked()
    _, slow = kicked(tau=2 * TAU_S)
    expected = 2 * TAU_S * math.log(1.0 / 2e-3)
    assert measure.kick_recovery(time, [fast, slow], KICK_S, 1.2e-6, 2e-3) == pytest.approx(expected, rel=0.01)
    assert measure.kick_recovery(time, [slow, fast], KICK_S, 1.2e-6, 2e-3) == pytest.approx(expected, rel=0.01)


def test_kick_recovery_fails_when_nothing_moved():
    time, trace = kicked(amplitude=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.kick_recovery(time, [trace], KICK_S, 1.2e-6, 2e-3)


def test_kick_recovery_fails_without_rest_before_the_kick():
    time, trace = kicked()
    with pytest.raises(measure.MeasureError):
        measure.kick_recovery(time, [trace], 50e-9, 1.2e-6, 2e-3)


def test_kick_recovery_fails_on_mismatched_vectors():
    time, trace = kicked()
    with pytest.raises(measure.MeasureError):
        measure.kick_recovery(time, [trace[:-3]], KICK_S, 1.2e-6, 2e-3)


# resting offset over the end of the power-up
def test_end_offset_of_known_state():
    time, trace = settling(swing=4e-3)
    reference = np.full_like(time, 1.6438)
    assert measure.end_offset(time, trace, reference, 200e-9) == pytest.approx(6.2e-3, abs=1e-4)


def test_end_offset_is_a_magnitude_both_ways():
    time, high = settling()
    low = high - 0.05
    assert measure.end_offset(time, high, low, 200e-9) == pytest.approx(0.05)
    assert measure.end_offset(time, low, high, 200e-9) == pytest.approx(0.05)


def test_end_offset_fails_on_a_window_past_the_record():
    time, trace = settling()
    with pytest.raises(measure.MeasureError):
        measure.end_offset(time, trace, trace, 2e-6)


# loop margins
def two_pole_loop(dc_gain, first_hz, second_hz, points=2000):
    freq = np.logspace(3, 10, points)
    return freq, dc_gain / ((1 + 1j * freq / first_hz) * (1 + 1j * freq / second_hz))


def test_loop_margin_of_a_known_loop():
    # crossing at the second pole: 45 degrees plus what the first pole leaves
    freq, gain = two_pole_loop(1000 * math.sqrt(2), 100e3, 100e6)
    margin, crossing, problem = measure.loop_margin(freq, gain)
    assert problem is None
    assert crossing == pytest.approx(100e6, rel=0.01)
    assert margin == pytest.approx(180 - 90 - 45 + math.degrees(math.atan(100e3 / 100e6)), abs=0.3)


def test_loop_margin_tells_a_lower_second_pole():
    freq, gain = two_pole_loop(1000 * math.sqrt(2), 100e3, 100e6)
    slow = measure.loop_margin(freq, gain)[0]
    freq, gain = two_pole_loop(1000 * math.sqrt(2), 100e3, 50e6)
    slower = measure.loop_margin(freq, gain)[0]
    assert slower < slow - 10


def shaped_loop(points):
    """A loop gain through the given (Hz, magnitude, phase in degrees) points, log-interpolated."""
    freq = np.logspace(3, 9, 3000)
    hz, magnitude, phase = (np.array(column, dtype=float) for column in zip(*points))
    level = np.interp(np.log10(freq), np.log10(hz), np.log10(magnitude))
    angle = np.interp(np.log10(freq), np.log10(hz), phase)
    return freq, 10 ** level * np.exp(1j * np.radians(angle))


def test_loop_margin_takes_the_least_crossing_either_order():
    # down through one at 1 MHz with 90 degrees left, up again at 10 MHz, down at 20 MHz with 30
    late = shaped_loop([(1e3, 100, -5), (1e6, 1, -90), (5e6, 0.5, -95), (10e6, 1, -100),
                        (14e6, 2, -120), (20e6, 1, -150), (1e9, 1e-3, -170)])
    early = shaped_loop([(1e3, 100, -5), (1e6, 1, -150), (5e6, 0.5, -95), (10e6, 1, -100),
                         (14e6, 2, -90), (20e6, 1, -90), (1e9, 1e-3, -170)])
    margin, crossing, problem = measure.loop_margin(*late)
    assert problem is None
    assert crossing == pytest.approx(20e6, rel=0.01)
    assert margin == pytest.approx(30, abs=0.5)
    margin, crossing, problem = measure.loop_margin(*early)
    assert crossing == pytest.approx(20e6, rel=0.01)
    assert margin == pytest.approx(30, abs=0.5)


def test_loop_margin_of_positive_feedback():
    freq, gain = two_pole_loop(-100, 1e6, 100e6)
    assert measure.loop_margin(freq, gain)[2] == "starts as positive feedback"


def test_loop_margin_without_a_crossing():
    freq, gain = two_pole_loop(0.5, 1e6, 100e6)
    assert measure.loop_margin(freq, gain)[2] == "has no unity crossing"


def test_loop_margin_fails_on_nan():
    freq, gain = two_pole_loop(100, 1e6, 100e6)
    gain[10] = complex("nan")
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(freq, gain)
