#!/usr/bin/env python3
"""Crossed-corner figures, judged against the lane's own limits, as doc/crossings.rst."""

import argparse
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR = "bench/crossings/report.py"
LOGS = ("run.log", "post.log", "command.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the same lines that signoff reads as figures
VALUE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


class ReportError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    def meets(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None:
            if value > self.high:
                return False
            # A lone max met only because the value is negative is a broken measure.
            if self.low is None and value < 0 and -value > self.high:
                return False
        return True

    def worst(self, values):
        if self.low is not None and self.high is None:
            return min(values)
        if self.high is not None and self.low is None:
            return max(values)
        return max(values, key=lambda value: max(self.low - value, value - self.high))

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


@dataclass
class Run:
    bench: str
    corner: str
    state: str                     # done, failed or not run
    reason: str = ""
    values: dict = field(default_factory=dict)    # name: [float or the garbled text]


# Limits

def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} is not valid TOML: {error}") from None


def _bound(entry, key, path):
    if key not in entry:
        return None
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: row {entry.get('name')} has a {key} that is not a number")
    return float(value)


def read_rows(path, root):
    """Rows of a configuration and of every file that it includes, held at every corner without mismatch."""
    rows, queue, seen = [], [Path(path)], set()
    while queue:
        current = queue.pop(0)
        if current in seen:
            continue
        seen.add(current)
        data = _read_toml(current)
        includes = data.get("include", [])
        queue += [root / name for name in ([includes] if isinstance(includes, str) else includes)]
        for entry in data.get("spec", []):
            figure = entry.get("figure", "")
            if "." not in figure:
                raise ReportError(f"{current}: row {entry.get('name')} has no BENCH.NAME figure")
            # Rows held at named corners or over mismatch samples do not bind a nominal crossing run.
            if "corners" in entry or "samples" in entry:
                continue
            low, high = _bound(entry, "min", current), _bound(entry, "max", current)
            stretch = bool(entry.get("stretch", False))
            if low is None and high is None:
                continue
            bench, name = figure.split(".", 1)
            rows.append(Row(entry["name"], bench, name.lower(), low, high, entry.get("unit", ""), stretch))
    return rows


# Figures

def parse_log(text):
    """{name: [values]}, a value being a float or, where the line is garbled, its text."""
    found = {}
    for line in text.split("\n"):
        failed = FAILED_MEASURE.match(line)
        if failed:
            found.setdefault((failed[1] or failed[2]).lower(), []).append("failed measure")
            continue
        match = VALUE_LINE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        number = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        value = float(number[1]) if number else (match[2] or "nothing")
        if isinstance(value, float) and not math.isfinite(value):
            value = match[2]
        found.setdefault(match[1].lower(), []).append(value)
    return found


def read_run(runs, bench, corner):
    folder = Path(runs) / bench / corner
    status_file = folder / "status"
    if not status_file.exists():
        return Run(bench, corner, "not run", "no run was made")
    status = status_file.read_text().strip()
    if not re.fullmatch(r"\d+", status):
        raise ReportError(f"{status_file} holds {status!r}, not an exit status")
    summary = (folder / "sim.log").read_text(errors="replace") if (folder / "sim.log").exists() else ""
    if status != "0":
        lines = [line for line in summary.split("\n") if line.strip() and not line.startswith("Not a sign-off")]
        reason = lines[0].removeprefix(f"{bench} {corner}: ") if lines else "signoff printed nothing"
        return Run(bench, corner, "failed", f"exit status {status}: {reason}")
    logs = [path for name in LOGS for path in (folder / "signoff" / "spec" / bench / corner).glob(name)]
    if not logs:
        return Run(bench, corner, "failed", "the run left no log")
    values = {}
    for path in logs:
        for name, found in parse_log(path.read_text(errors="replace")).items():
            values.setdefault(name, []).extend(found)
    return Run(bench, corner, "done", values=values)


# Judging

def show(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def judge(values, rows):
    """Cell text and failures for one figure at one corner. values is None where the figure is absent."""
    if values is None:
        return "missing", ["missing"]
    garbled = [value for value in values if not isinstance(value, float)]
    if garbled:
        return f"garbled ({garbled[0]})", [f"garbled ({garbled[0]})"]
    low, high = min(values), max(values)
    text = show(low) if low == high else f"{show(low)} .. {show(high)}"
    verdict = []
    binding = [row for row in rows if not row.stretch]
    missed = [row for row in binding if not row.meets(row.worst(values))]
    if binding:
        verdict.append("missed" if missed else "met")
    verdict += [f"stretch {'met' if row.meets(row.worst(values)) else 'missed'}" for row in rows if row.stretch]
    failures = [f"{show(row.worst(values))} against {row.text()} ({row.name})" for row in missed]
    return " ".join([text] + [", ".join(verdict)] * bool(verdict)), failures


def limit_text(rows):
    binding = [row.text() for row in rows if not row.stretch]
    stretch = [f"stretch {row.text()}" for row in rows if row.stretch]
    return ", ".join(binding + stretch)


@dataclass
class Table:
    bench: str
    source: str
    header: list
    lines: list


def build(config, runs, rows):
    """Tables per bench, failures and the runs that did not complete."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = config.get("bench", [])
    if not corners or not benches:
        raise ReportError("the crossings configuration names no corner or no bench")
    tables, failures, incomplete = [], [], []
    for bench in benches:
        name = bench["name"]
        found = {corner: read_run(runs, name, corner) for corner in corners}
        incomplete += [f"{name} at {run.corner}: {run.reason}" for run in found.values() if run.state != "done"]
        own_rows = [row for row in rows if row.bench == name]
        figures = list(dict.fromkeys([figure for run in found.values() for figure in run.values] +
                                     [row.figure for row in own_rows]))
        lines = []
        for figure in figures:
            limited = [row for row in own_rows if row.figure == figure]
            cells = []
            for corner in corners:
                run = found[corner]
                if run.state != "done":
                    cells.append("void" if run.state == "failed" else "not run")
                    continue
                text, missed = judge(run.values.get(figure), limited)
                cells.append(text)
                failures += [f"{name}.{figure} at {corner}: {reason}" for reason in missed]
            lines.append([figure, limit_text(limited)] + cells)
        source = bench.get("deck") or bench.get("command", "")
        tables.append(Table(name, source, ["Figure", "Limit"] + corners, lines))
    return tables, failures, incomplete


# Page

def simple_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def passives(corner):
    if "res" in corner or "cap" in corner:
        return f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return "typical"


def drawn_cells(config):
    """The cells that the configuration simulates from their layouts, each by its own layout key."""
    library, cells = config.get("library", {}), config.get("cell", [])
    for key in ("layout", "parasitics", "extracted", "netlist"):
        if key in library:
            raise ReportError(f"the configuration sets {key} for every cell, which the page cannot describe")
    for key in ("parasitics", "extracted", "netlist"):
        if any(key in cell for cell in cells):
            raise ReportError(f"the configuration sets {key} for a cell, which the page cannot describe")
    return [cell["name"] for cell in cells if cell.get("layout")]


def render(config, drawn, tables, failures, incomplete):
    corners = config["corner"]
    blocks = "every block is simulated as its schematic with estimated wire loads"
    if drawn:
        blocks = (f"{', '.join(drawn)} is simulated as extracted from its layout (capacitance only), every "
                  "other block as its schematic with estimated wire loads")
    intro = ("The locked corners pair a slow process with a low supply and high passives, and a fast process "
             "with a high supply and low passives. The specification's ranges (1.8 V +-5 %, -20 to 105 C) allow "
             "the crossings below as well, and each bench is run once at each of them. The runs are nominal (no "
             f"mismatch samples), and {blocks}.")
    rules = ("A figure is judged where the lane's configuration (signoff/lane.toml with the locked limits that "
             "it includes) holds it at every corner. Rows held at named corners only, or over mismatch samples, "
             "are not judged here. A repeated figure shows its range and is judged by its worst value. A void run "
             "failed in signoff, so none of its figures is shown.")
    text = [f".. Generated by `make crossings` ({GENERATOR}); edit that script, not this page.", "",
            "Crossed corners", "===============", "", textwrap.fill(intro, 100), "",
            simple_table(["Corner", "Process", "Supply", "Temperature", "Passives"],
                         [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                           passives(corner)] for corner in corners]), "",
            textwrap.fill(rules, 100), ""]
    for table in tables:
        title = f"{table.bench} ({table.source})"
        body = simple_table(table.header, table.lines) if table.lines else "No run of this bench left a figure."
        text += [title, "-" * len(title), "", body, ""]
    text += ["Failures", "--------", ""]
    text += [f"- {line}" for line in failures] or ["None among the runs that completed."]
    text += ["", "Runs that did not complete", "--------------------------", ""]
    text += [f"- {line}" for line in incomplete] or ["None."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="bench/crossings/crossings.toml")
    parser.add_argument("--limits", default="signoff/lane.toml")
    parser.add_argument("--runs", default="build/crossings/runs")
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        config = _read_toml(args.config)
        if config.get("spec"):
            raise ReportError(f"{args.config} holds rows, so a missed row would read as a failed run; "
                              "the limits belong in the lane's own configuration")
        drawn = drawn_cells(config)
        tables, failures, incomplete = build(config, args.runs, read_rows(args.limits, Path(args.root)))
    except ReportError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(render(config, drawn, tables, failures, incomplete))
    for line in failures + incomplete:
        print(f"crossings: {line}", file=sys.stderr)
    print(f"crossings: {len(failures)} failures, {len(incomplete)} runs not complete; see {args.out}")
    return 1 if failures or incomplete else 0


if __name__ == "__main__":
    sys.exit(main())
