"""Run an ngspice case deck of tests/cases and read its figures"""

import os
import re
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(os.path.dirname(__file__), "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_case(name, tmp_path, label):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    with open(os.path.join(CASES, name)) as source:
        deck = source.read().replace("$ROOT", ROOT)
    path = tmp_path / name
    path.write_text(deck)
    print(f"{label}: running {name}")
    result = subprocess.run(
        [ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"{label}: {name} gave {figures}")
    return figures
