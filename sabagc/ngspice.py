"""Batch ngspice runs and the tables that they write."""

import contextlib
import fcntl
import functools
import hashlib
import os
import re
import shutil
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


def run(deck, folder, name="run", store=None):
    """Run a deck in its own folder and return the log. Any error in the log fails the run."""
    return execute(deck, folder, name, store)[0]


def execute(deck, folder, name="run", store=None):
    """Run a deck in its own folder: the log and the run's CPU seconds, which are 0 for a run read back
    from the store."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    if store is None:
        return simulate(folder, name)
    key = store.key(deck, folder, name)
    with store.held(key):
        if store.read_back(key, folder, name):
            log = (folder / f"{name}.log").read_text()
            check(log, 0, folder, name)
            return log, 0.0
        found = simulate(folder, name)
        store.keep(key, folder, name)
        return found


def simulate(folder, name):
    with open(folder / f"{name}.log", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text()
    check(log, process.returncode, folder, name)
    return log, usage.ru_utime


def check(log, code, folder, name):
    found = FAILED.search(log)
    if code != 0 or found:
        line = found.group(0).strip() if found else f"exit code {code}"
        raise SimulationError(f"ngspice failed in {folder / name}.sp: {line}")


# Runs kept by content

INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?(.*)$', re.IGNORECASE)


@functools.lru_cache(maxsize=None)
def _file_content(path, stamp):
    return _content(Path(path).read_text(errors="replace"), Path(path).parent)


def _content(text, folder):
    """The deck's text with comment lines left out and every included file's content in place of its path."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        found = INCLUDE.match(line)
        path = Path(found[2]) if found else None
        if path is not None and not path.is_absolute():
            path = folder / path
        if path is None or not path.is_file():
            lines.append(line)
            continue
        stat = path.stat()
        lines.append(f".{found[1]} {found[3].strip()} {{")
        lines.append(_file_content(str(path.resolve()), (stat.st_mtime_ns, stat.st_size)))
        lines.append("}")
    return "\n".join(lines)


@functools.lru_cache(maxsize=None)
def _version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    return done.stdout + done.stderr


class Store:
    """Finished runs, kept by what they simulate, so that a second identical run is read back.

    An ngspice run on one thread gives the same log and tables for the same deck, the same included
    files (comments aside), the same start-up file and the same ngspice. The lane and model benches at
    a corner run many such decks. A run that is going on holds a lock on its key, so an identical run
    waits for it rather than repeating it, and a run that fails is not kept.
    """

    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, deck, folder, name):
        digest = hashlib.sha256()
        startup = [Path(os.environ[variable]) / ".spiceinit" for variable in ("SPICE_USERINIT_DIR", "HOME")
                   if os.environ.get(variable)] + [Path(folder) / ".spiceinit"]
        for part in [_version(), name, _content(deck, Path(folder))] + [
                path.read_text() if path.is_file() else "" for path in startup]:
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    @contextlib.contextmanager
    def held(self, key):
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)

    def read_back(self, key, folder, name):
        kept = self.folder / key
        if not (kept / "complete").is_file():
            return False
        for path in kept.iterdir():
            if path.name != "complete":
                shutil.copyfile(path, Path(folder) / path.name)
        return True

    def keep(self, key, folder, name):
        partial = self.folder / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for path in Path(folder).iterdir():
            if path.is_file() and path.name != f"{name}.sp":
                shutil.copyfile(path, partial / path.name)
        (partial / "complete").write_text("")
        shutil.rmtree(self.folder / key, ignore_errors=True)
        partial.rename(self.folder / key)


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
