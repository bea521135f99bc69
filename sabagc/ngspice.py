"""Batch ngspice runs and the tables that they write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

# ngspice goes on after these, so the log has to be read
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|could not find|no such vector|is not a valid .* line|too (few|many) parameters",
                    re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="run"):
    """Run a deck in its own folder and return the log. Any error in the log fails the run."""
    return execute(deck, folder, name)[0]


def execute(deck, folder, name="run"):
    """Run a deck in its own folder: the log and the CPU seconds (user and system) that ngspice took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text()
    check(log, process.returncode, folder, name)
    return log, usage.ru_utime + usage.ru_stime


def check(log, code, folder, name):
    found = FAILED.search(log)
    if code != 0 or found:
        line = found.group(0).strip() if found else f"exit code {code}"
        raise SimulationError(f"ngspice failed in {folder / name}.sp: {line}")


def _statements(text):
    """A text's SPICE statements, comment lines left out and continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def values(log):
    """Every 'name = number' line of a log, the last one of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def table(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by their names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().strip().split("\n")
    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header) or len(data) < 2:
        raise SimulationError(f"{path} holds {data.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise SimulationError(f"{path} has no column {name}")
    return columns
