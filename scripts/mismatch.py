#!/usr/bin/env python3
"""Mismatch record of the ac bench"""

import argparse
import math
import os
import re
import sys

FIGURES = ("f3db_mhz", "dev_db", "atten20_db", "gain_db", "code", "f3db_code4_mhz", "recovery_us")
SAMPLE_FOLDER = re.compile(r"^([\w.\-]+)_sample_(\d+)$")
TARGET_MHZ = 10.0


class RecordError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of a bench log, each name once."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    figures = {}
    for match in re.finditer(r"^(\w+) = (.*)$", text, re.MULTILINE):
        name, value = match.group(1), match.group(2).strip()
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{path}: {name} is not a number: {value}")
        if not math.isfinite(number):
            raise RecordError(f"{path}: {name} is {value}")
        if name in figures:
            raise RecordError(f"{path}: {name} is printed twice")
        figures[name] = number
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {' '.join(missing)}")
    return figures


def read_samples(folder):
    """Figures of each mismatch sample under a bench's run folder, by sample number."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise RecordError(f"cannot read {folder}: {error}")
    found = [(match.group(1), int(match.group(2)), name)
             for name in names for match in [SAMPLE_FOLDER.match(name)] if match]

    # a run at one corner may also hold samples at a temperature extreme, which must not be pooled
    conditions = sorted({condition for condition, _, _ in found})
    if len(conditions) > 1:
        raise RecordError(f"{folder} holds samples of {len(conditions)} conditions ({', '.join(conditions)}); "
                          "run the bench at one, with --at")
    samples = {number: read_figures(os.path.join(folder, name, "command.log")) for _, number, name in found}
    if len(samples) < 2:
        raise RecordError(f"{folder} holds {len(samples)} mismatch samples, at least 2 are needed")
    return samples


def spread(values):
    """Mean and sample standard deviation."""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def worst(samples, name, key):
    """Sample number whose figure is largest by key, the lowest number on a tie."""
    return max(sorted(samples), key=lambda number: key(samples[number][name]))


def summary(samples):
    """The spread of each figure, the untrimmed cutoff's relative sigma and the worst samples.

    The worst passband gain is the one farthest from the samples' mean gain, on either side.
    """
    result = {"count": len(samples)}
    for name in FIGURES:
        values = [samples[number][name] for number in sorted(samples)]
        mean, sigma = spread(values)
        result[name] = {"mean": mean, "sigma": sigma, "min": min(values), "max": max(values)}
    untrimmed = result["f3db_code4_mhz"]
    result["untrimmed_sigma_pct"] = 100 * untrimmed["sigma"] / untrimmed["mean"]
    gain_mean = result["gain_db"]["mean"]
    result["worst"] = {
        "f3db_mhz": worst(samples, "f3db_mhz", lambda value: abs(value - TARGET_MHZ)),
        "dev_db": worst(samples, "dev_db", lambda value: value),
        "atten20_db": worst(samples, "atten20_db", lambda value: -value),
        "gain_db": worst(samples, "gain_db", lambda value: abs(value - gain_mean)),
        "recovery_us": worst(samples, "recovery_us", lambda value: value),
    }
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the ac bench's run folder, holding CONDITION_sample_N/command.log")
    arguments = parser.parse_args()
    print(f"mismatch: reading {arguments.folder}", flush=True)
    try:
        samples = read_samples(arguments.folder)
        result = summary(samples)
    except RecordError as error:
        raise SystemExit(f"mismatch: {error}")
    print(f"mismatch: {result['count']} samples")
    print(f"{'figure':16s} {'mean':>9s} {'sigma':>9s} {'min':>9s} {'max':>9s}")
    for name in FIGURES:
        row = result[name]
        print(f"{name:16s} {row['mean']:9.4g} {row['sigma']:9.3g} {row['min']:9.4g} {row['max']:9.4g}")
    print(f"untrimmed cutoff sigma = {result['untrimmed_sigma_pct']:.3g} %")
    for name, number in result["worst"].items():
        print(f"worst {name}: sample {number} at {samples[number][name]:.4g}")


if __name__ == "__main__":
    sys.exit(main())
