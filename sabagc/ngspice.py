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


def _included(line, folder):
    found = INCLUDE.match(line)
    if not found:
        return None, None
    path = Path(found[2])
    path = path if path.is_absolute() else Path(folder) / path
    return (found, path.resolve()) if path.is_file() else (None, None)


@functools.lru_cache(maxsize=None)
def _parsed_file(path, stamp):
    return _parse(Path(path).read_text(errors="replace"), Path(path).parent)


def _parse(text, folder):
    """A text with its includes in place: the statements outside subcircuits, and each subcircuit's
    statements by its name (a name may be defined more than once)."""
    outside, blocks, block, depth = [], {}, None, 0
    for line in _statements(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
            if depth == 1:
                block, name = [line], line.split()[1].lower()
                continue
        found, path = _included(line, folder)
        if block is not None:
            if found:
                inner, inner_blocks = _parsed_file(str(path), _stamp(path))
                block += inner + [text for texts in inner_blocks.values() for text in texts]
            else:
                block.append(line)
            if word == ".ends":
                depth -= 1
                if depth == 0:
                    blocks.setdefault(name, []).append("\n".join(block))
                    block = None
            continue
        if found:
            inner, inner_blocks = _parsed_file(str(path), _stamp(path))
            outside += [f".{found[1]} {found[3].strip()} {{", *inner, "}"]
            for key, texts in inner_blocks.items():
                blocks.setdefault(key, []).extend(texts)
        else:
            outside.append(line)
    return outside, blocks


def _stamp(path):
    stat = Path(path).stat()
    return stat.st_mtime_ns, stat.st_size


def _words(lines):
    """Every word of the instance lines that is not a parameter: their nodes and subcircuit names."""
    return {word.lower() for line in lines if line[:1] in "xX" for word in line.split()[1:] if "=" not in word}


def _content(text, folder):
    """What a deck simulates: its statements and its includes' outside subcircuits, and the subcircuits
    that its instances reach. A subcircuit that nothing instantiates is left out, so that a change to it
    does not change the key."""
    outside, blocks = _parse(text, folder)
    wanted, reached = _words(outside), set()
    while wanted & blocks.keys() - reached:
        name = min(wanted & blocks.keys() - reached)
        reached.add(name)
        for block in blocks[name]:
            wanted |= _words(block.split("\n"))
    return "\n".join(outside + [block for name in sorted(reached) for block in blocks[name]])


def _startup(path):
    """A start-up file's commands, less the source path, which names the project's own folder (a planted
    fault runs in a copy) and which no deck here uses, because every include is absolute."""
    if not path.is_file():
        return ""
    return "\n".join(line for line in path.read_text().splitlines() if not line.startswith("setcs sourcepath"))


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
                _startup(path) for path in startup]:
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
