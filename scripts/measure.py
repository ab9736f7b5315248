"""Filter measurements"""

import math
import re

import numpy as np

PASSBAND_REF_HZ = 100e3
DEVIATION_TOP_HZ = 7e6
# The trim aims below the centre of the 9.2 to 10.8 MHz window, because a cutoff above 10 MHz
# costs attenuation at 20 MHz, about 0.5 dB a percent, while a low one costs no row. With steps
# of at most 9.7% every trimmed code still lands inside the window.
TARGET_FC_HZ = 9.8e6


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as x and the y of each of `columns` traces."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path} is empty")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    x = data[:, 0]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{path}: x does not rise")

    # check that every trace was written against the same x
    for k in range(1, columns):
        if not np.array_equal(data[:, 2 * k], x):
            raise MeasureError(f"{path}: x of trace {k + 1} differs from the first")
    return x, [data[:, 2 * k + 1] for k in range(columns)]


def read_node_voltages(lines):
    """Node voltages by name from the .ic lines that ngspice's wrnodev writes."""
    voltages = {}
    for line in lines:
        match = re.match(r"\.ic v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", line.strip())
        if not match:
            raise MeasureError(f"not a node voltage: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()}")
        if not math.isfinite(value):
            raise MeasureError(f"not finite: {line.strip()}")
        voltages[match.group(1)] = value
    if not voltages:
        raise MeasureError("no node voltages")
    return voltages


def _check_response(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape or freq.size < 3:
        raise MeasureError("response needs matching frequency and gain vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("response holds nan or inf")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise")
    if freq[0] > PASSBAND_REF_HZ * 1.001:
        raise MeasureError("response starts above 100 kHz")
    return freq, gain_db


def _at(freq, gain_db, target):
    if target < freq[0] or target > freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(target), np.log10(freq), gain_db))


def normalise(freq, gain_db):
    """Gain relative to its value at 100 kHz."""
    freq, gain_db = _check_response(freq, gain_db)
    return gain_db - _at(freq, gain_db, PASSBAND_REF_HZ)


def f3db(freq, gain_db):
    """First frequency above 100 kHz where the normalised gain falls through -3 dB."""
    freq, gain_db = _check_response(freq, gain_db)
    relative = normalise(freq, gain_db)
    start = int(np.searchsorted(freq, PASSBAND_REF_HZ))
    for k in range(max(start, 1), freq.size):
        if relative[k - 1] > -3.0 >= relative[k]:
            lower, upper = math.log10(freq[k - 1]), math.log10(freq[k])
            share = (relative[k - 1] + 3.0) / (relative[k - 1] - relative[k])
            return 10 ** (lower + share * (upper - lower))
    raise MeasureError("the response never falls through -3 dB")


def butterworth_db(freq, fc, order=6):
    freq = np.asarray(freq, dtype=float)
    return -10.0 * np.log10(1.0 + (freq / fc) ** (2 * order))


def deviation_db(freq, gain_db, fc):
    """Largest distance from the ideal response at fc, both normalised at 100 kHz, up to 7 MHz."""
    freq, gain_db = _check_response(freq, gain_db)
    if not fc > 0:
        raise MeasureError("cutoff must be positive")
    if freq[-1] < DEVIATION_TOP_HZ:
        raise MeasureError("sweep ends below 7 MHz")
    relative = normalise(freq, gain_db)
    ideal = butterworth_db(freq, fc) - butterworth_db([PASSBAND_REF_HZ], fc)[0]
    band = (freq >= PASSBAND_REF_HZ * 0.999) & (freq <= DEVIATION_TOP_HZ * 1.001)
    error = np.abs(relative[band] - ideal[band])
    edge = abs(_at(freq, relative - ideal, DEVIATION_TOP_HZ))
    return float(max(error.max(), edge))


def attenuation_db(freq, gain_db, at_hz=20e6):
    """Attenuation at at_hz relative to the 100 kHz gain, positive when the gain is lower."""
    freq, gain_db = _check_response(freq, gain_db)
    return -_at(freq, normalise(freq, gain_db), at_hz)


def best_code(cutoffs, target=TARGET_FC_HZ):
    """Trim code whose cutoff lies closest to the target; the lower code wins a tie."""
    if not cutoffs:
        raise MeasureError("no trim code was measured")
    usable = {code: fc for code, fc in cutoffs.items() if fc is not None and math.isfinite(fc)}
    if not usable:
        raise MeasureError("no trim code gave a cutoff")
    return min(sorted(usable), key=lambda code: abs(usable[code] - target))


def _uniform(time, value, start, stop, points):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasureError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("analysis window lies outside the waveform")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def tone_amplitudes(time, value, fundamental, frequencies, periods, samples_per_period=256):
    """Peak amplitude of each frequency over the last whole periods of the fundamental."""
    if not fundamental > 0 or periods < 1:
        raise MeasureError("need a positive fundamental and at least one period")
    stop = float(np.asarray(time)[-1])
    start = stop - periods / fundamental
    points = int(periods * samples_per_period)
    window = _uniform(time, value, start, stop, points)
    window = window - window.mean()
    spectrum = np.fft.rfft(window) * 2.0 / points
    amplitudes = []
    for frequency in frequencies:
        bin_float = frequency * periods / fundamental
        index = int(round(bin_float))
        if abs(bin_float - index) > 1e-6 or index <= 0 or index >= spectrum.size:
            raise MeasureError(f"{frequency:g} Hz is not a whole harmonic of the window")
        amplitudes.append(float(abs(spectrum[index])))
    return amplitudes


def thd_dbc(time, value, fundamental, periods, harmonics=(2, 3, 4, 5)):
    amplitudes = tone_amplitudes(time, value, fundamental,
                                 [fundamental] + [h * fundamental for h in harmonics], periods)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if distortion == 0:
        return -400.0
    return 20.0 * math.log10(distortion / amplitudes[0])


def rejection_db(time, value, pass_hz, stop_hz, periods):
    """How far the stop tone lies below the pass tone at the output."""
    low, high = tone_amplitudes(time, value, pass_hz, [pass_hz, stop_hz], periods)
    if low <= 0 or high <= 0:
        raise MeasureError("a tone is missing from the output")
    return 20.0 * math.log10(low / high)


def mean_power(time, power, period, periods):
    stop = float(np.asarray(time)[-1])
    start = stop - periods * period
    window = _uniform(time, power, start, stop, int(periods * 512))
    return float(window.mean())


def integrated_noise(freq, density, low=10e3, high=10e6):
    """RMS of a spectral density in V/sqrt(Hz) between low and high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 3:
        raise MeasureError("noise needs matching frequency and density vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("noise holds nan or inf")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if freq[0] > low * 1.001 or freq[-1] < high * 0.999:
        raise MeasureError("noise sweep does not span the band")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


def crossing(time, value, level, rising, after=0.0):
    """First time after `after` where value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    for k in range(1, time.size):
        if time[k] < after:
            continue
        before, now = value[k - 1] - level, value[k] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            share = before / (before - now)
            return float(time[k - 1] + share * (time[k] - time[k - 1]))
    raise MeasureError("the signal never crosses its threshold")


def settle_time(time, value, band, after, final_from):
    """Last time after `after` that value leaves a band of +-band around its final level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasureError("waveform needs matching time and value vectors")
    if not band > 0:
        raise MeasureError("band must be positive")
    tail = time >= final_from
    if tail.sum() < 2:
        raise MeasureError("no samples for the final level")
    final = float(value[tail].mean())
    if np.any(np.abs(value[tail] - final) > band):
        raise MeasureError("the output has not settled by the end of the run")
    outside = (np.abs(value - final) > band) & (time >= after)
    if not outside.any():
        return after
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= time.size:
        raise MeasureError("the output leaves its band at the last sample")
    return float(time[last + 1])


def wake_times(time, enable, hold, ready, output, threshold, band, final_from):
    """Release, ready and wake-up time, each from the rising edge of enable.

    An event that does not happen within the record reads as the end of the record, a lower bound
    that fails any limit shorter than the record, so a hold that never opens cannot read as fast.
    """
    start = crossing(time, enable, threshold, rising=True)
    end = float(np.asarray(time)[-1])

    def event(find):
        try:
            return find()
        except MeasureError:
            return end

    release = event(lambda: crossing(time, hold, threshold, rising=False, after=start))
    ready_at = event(lambda: crossing(time, ready, threshold, rising=True, after=start))
    settled = event(lambda: settle_time(time, output, band, start, final_from))
    return {
        "t_release_us": (release - start) * 1e6,
        "t_ready_us": (ready_at - start) * 1e6,
        "t_wake_us": (max(release, settled) - start) * 1e6,
    }


def _traces(time, traces):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise MeasureError("waveform needs a time vector")
    if not traces:
        raise MeasureError("no traces")
    arrays = [np.asarray(trace, dtype=float) for trace in traces]
    if any(array.shape != time.shape for array in arrays):
        raise MeasureError("waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(array)) for array in arrays)):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, arrays


def end_swing(time, traces, window, points=20):
    """Largest peak-to-peak of the traces over the last `window` seconds, less each one's straight drift.

    Returns the index of the trace that swings most and its swing. A settling drift is taken off, so
    only what still oscillates counts.
    """
    time, arrays = _traces(time, traces)
    if not window > 0:
        raise MeasureError("window must be positive")
    tail = time >= time[-1] - window
    if tail.sum() < points or time[-1] - window < time[0]:
        raise MeasureError("too few samples in the end window")
    swings = []
    for array in arrays:
        slope, offset = np.polyfit(time[tail] - time[-1], array[tail], 1)
        residue = array[tail] - (offset + slope * (time[tail] - time[-1]))
        swings.append(float(residue.max() - residue.min()))
    worst = int(np.argmax(swings))
    return worst, swings[worst]


def kick_recovery(time, traces, kick, stop, band, rest_window=100e-9):
    """Time from a kick until every trace stays within band of its resting value before the kick.

    The resting value is each trace's mean over rest_window before the kick. A trace still outside
    its band at `stop` gives stop - kick, which a limit below that span fails. A kick that moves no
    trace out of its band cannot be told from a kick that missed its node, so it is an error.
    """
    time, arrays = _traces(time, traces)
    if not band > 0:
        raise MeasureError("band must be positive")
    if not time[0] <= kick - rest_window or not kick < stop <= time[-1]:
        raise MeasureError("kick window lies outside the waveform")
    before = (time >= kick - rest_window) & (time < kick)
    after = (time > kick) & (time <= stop)
    if before.sum() < 2 or after.sum() < 2:
        raise MeasureError("too few samples around the kick")
    last = kick
    moved = False
    for array in arrays:
        rest = float(array[before].mean())
        outside = after & (np.abs(array - rest) > band)
        if outside.any():
            moved = True
            index = int(np.nonzero(outside)[0][-1])
            last = max(last, float(time[index + 1]) if time[index] < stop else stop)
    if not moved:
        raise MeasureError("the kick moved no trace out of its band")
    return min(last, stop) - kick


def end_offset(time, trace, reference, window):
    """Magnitude of a trace's mean distance from a reference over the last `window` seconds."""
    time, (trace, reference) = _traces(time, [trace, reference])
    tail = time >= time[-1] - window
    if not window > 0 or tail.sum() < 2 or time[-1] - window < time[0]:
        raise MeasureError("too few samples in the end window")
    return abs(float(np.mean(trace[tail] - reference[tail])))


def loop_margin(freq, gain):
    """Least phase margin over every unity crossing of a loop gain, the last crossing, and any problem.

    Each margin is the angle between the gain and -1 at the crossing, so it needs no phase followed
    up from DC. The loop must start as negative feedback (a gain of positive real part at the
    lowest frequency) and cross unity at least once, or there is no margin to read.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("loop gain needs matching frequency and gain vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain holds nan or inf")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise")
    if gain[0].real <= 0:
        return None, None, "starts as positive feedback"
    magnitude = np.abs(gain)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if not len(crossings):
        return None, None, "has no unity crossing"
    margins, frequencies = [], []
    for k in crossings:
        x0, x1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        share = -x0 / (x1 - x0)
        frequencies.append(freq[k] * (freq[k + 1] / freq[k]) ** share)
        angle = np.angle(gain[k]) + share * np.angle(gain[k + 1] / gain[k])
        margins.append(180 - abs(np.degrees(np.angle(np.exp(1j * angle)))))
    return float(min(margins)), float(frequencies[-1]), None
