#!/usr/bin/env python3
"""The shaping probe's figures at each corner as doc/shaping.rst: as built, best fixed shaping, best at each corner."""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

GENERATOR = "bench/shaping/report.py"
FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$", re.M)
MODES = ("fixed", "scaled")
NUMBERS = ("zero_ghz", "pole1_ghz", "pole2_ghz", "v_mv", "i_mv", "x_mv", "s_mv", "opening_pct", "bw_line_ghz",
           "bw_front_ghz")


class ReportError(Exception):
    pass


# Reading

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} is not valid TOML: {error}") from None


def bandwidth_floor(limits):
    for row in limits.get("spec", []):
        if row.get("name") == "bandwidth" and "min" in row:
            return float(row["min"])
    raise ReportError("the limits hold no bandwidth row with a min")


def read_run(folder):
    """The probe's figures and its grid rows at one corner, or None where it did not run to its end."""
    folder = Path(folder)
    log, table = folder / "command.log", folder / "grid.csv"
    if not log.is_file() or not table.is_file():
        return None
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if "built_opening_pct" not in figures:
        return None
    rows = []
    with open(table, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                rows.append({"mode": entry["mode"]} | {name: float(entry[name]) for name in NUMBERS})
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{table} holds a garbled row: {entry}") from None
    if not rows or {row["mode"] for row in rows} != set(MODES):
        raise ReportError(f"{table} holds no rows of both modes")
    return figures, rows


# Choosing

def key(row):
    return row["zero_ghz"], row["pole1_ghz"], row["pole2_ghz"]


def allowed(row, corner, locked, floor):
    return corner not in locked or row["bw_front_ghz"] >= floor


def best_fixed(grids, mode, locked, floor):
    """The candidate of the mode whose worst opening over the corners is largest, and its row at each corner.

    A candidate is left out where its estimated front-end bandwidth misses the floor at a locked corner.
    """
    tables = {corner: {key(row): row for row in rows if row["mode"] == mode} for corner, rows in grids.items()}
    if not tables:
        raise ReportError("no corner ran")
    common = set.intersection(*(set(table) for table in tables.values()))
    fit = [candidate for candidate in common
           if all(allowed(table[candidate], corner, locked, floor) for corner, table in tables.items())]
    if not fit:
        raise ReportError(f"no {mode} candidate meets the bandwidth floor at every locked corner")
    chosen = max(fit, key=lambda candidate: min(table[candidate]["opening_pct"] for table in tables.values()))
    return chosen, {corner: table[chosen] for corner, table in tables.items()}


def best_each(rows, corner, locked, floor):
    fit = [row for row in rows if allowed(row, corner, locked, floor)]
    if not fit:
        raise ReportError(f"no candidate meets the bandwidth floor at {corner}")
    return max(fit, key=lambda row: row["opening_pct"])


def on_edge(row, rows):
    """Whether the row's zero or first pole is the lowest of the grid."""
    return any(row[name] == min(other[name] for other in rows) for name in ("zero_ghz", "pole1_ghz"))


# Writing

def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def label(candidate, factor=1.0):
    zero, first, second = (f"{value * factor:.2f}" if math.isfinite(value) else "none" for value in candidate)
    poles = "none" if first == second == "none" else first if second == "none" else f"{first} and {second}"
    return f"zero {zero}, poles {poles} GHz"


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


BUDGET_HEADER = ("Corner", "V (mV)", "I (mV)", "X (mV)", "S (mV)", "(V-I-X)/S", "bw line (GHz)", "bw front (GHz)")


def budget_cells(corner, row):
    return [corner, f"{row['v_mv']:.1f}", f"{row['i_mv']:.1f}", f"{row['x_mv']:.1f}", f"{row['s_mv']:.0f}",
            f"{row['opening_pct']:.1f} %", f"{row['bw_line_ghz']:.2f}", f"{row['bw_front_ghz']:.2f}"]


def page(config, limits, runs):
    corners = [entry["name"] for entry in config.get("corner", [])]
    locked = {entry["name"] for entry in limits.get("corner", [])}
    floor = bandwidth_floor(limits)
    found = {corner: runs[corner] for corner in corners if runs.get(corner)}
    missing = [corner for corner in corners if corner not in found]
    grids = {corner: rows for corner, (_, rows) in found.items()}

    lines = [f".. Generated by `make shaping` ({GENERATOR}); edit that script, not this page.", "",
             "Shaping probe", "=============", "",
             "With O at 4 mV and N at 7 sigma of the front end's noise, the eye row needs about 30 % of S",
             "before O and N, (V - I - X) / S, at tt, ss_cold and ff_cold and 31 % at ss_hot. At each corner",
             "the probe (bench/shaping/probe.py) first runs the shaping calibration as the lane does (rccal,",
             "its pdcomp and the divider, with the logic's rule, sabagc/rccal.py) and sets the shape code that",
             "it keeps. It then finds the code for S of 300 mVppd at 60 mVppd as the model bench does, takes",
             "the three lines' responses to the slicer input there, and reads V, I, X and S by peak distortion",
             "with no offset and no noise, each aggressor over its own run limit at its own worst phase. The",
             "runs are nominal, with the VGA extracted from its layout and every other block a schematic.", "",
             "Each candidate filter has one real zero and two real poles and is unity at DC. It is applied,",
             "on top of the trim, to all three responses, and V, I, X and S are rescaled to S = 300 mVppd, as",
             "the AGC would. A fixed filter keeps its frequencies at every corner. A scaled one moves them",
             "with the poly resistance (res_high_po_5p73 as pa2's loads), as the pole of a poly load on a",
             "fixed capacitor does, and is named by its frequencies at tt. bw line is the shaped victim's",
             "-3 dB bandwidth from the line to the slicer input at that code. bw front estimates the bandwidth",
             "row: the least -3 dB bandwidth from the pads to the slicer input over codes 0 to 255 in steps of",
             f"8, through the filter. A candidate is chosen only where bw front is {floor:g} GHz or more at",
             "every locked corner.", ""]

    # corners
    rows = []
    for entry in config.get("corner", []):
        name = entry["name"]
        passives = f"res {entry['res']}, cap {entry['cap']}" if "res" in entry else "typical"
        figures = found[name][0] if name in found else {}
        rows.append([name, entry["process"], f"{entry['vdd']:.2f} V", f"{entry['temp']} C", passives,
                     f"{figures['shape_code']:.0f}" if "shape_code" in figures else "not run",
                     f"{figures['code']:.0f}" if figures else "not run",
                     f"{figures['resistance_ratio']:.3f}" if figures else "not run"])
    lines += table(("Corner", "Process", "Supply", "Temperature", "Passives", "Shape", "Code", "Poly R / tt"), rows)

    # as built
    lines += ["At the calibrated shape code", "----------------------------", "",
              "S is the swing at the code found, and nothing is rescaled.", ""]
    built = []
    for corner, (figures, _) in found.items():
        row = {name: figures[f"built_{name}"] for name in NUMBERS[3:]}
        built.append(budget_cells(corner, row))
    lines += table(BUDGET_HEADER, built)

    # best fixed shaping, each mode
    titles = {"fixed": "Best fixed shaping, frequencies fixed",
              "scaled": "Best fixed shaping, frequencies following the poly resistance"}
    for mode in MODES:
        lines += [titles[mode], "-" * len(titles[mode]), ""]
        try:
            chosen, chosen_rows = best_fixed(grids, mode, locked, floor)
        except ReportError as error:
            lines += [f"None: {error}.", ""]
            continue
        worst = min(row["opening_pct"] for row in chosen_rows.values())
        lines += [f"The filter is {label(chosen)}{' at tt' if mode == 'scaled' else ''}, and the worst corner "
                  f"gives {worst:.1f} %.", ""]
        lines += table(BUDGET_HEADER, [budget_cells(corner, row) for corner, row in chosen_rows.items()])

    # ceiling
    title = "Best shaping at each corner"
    lines += [title, "-" * len(title), "",
              "The ceiling that further shaping, set at each corner on top of the trim, would reach over both",
              "kinds of candidate. The filter is given at its frequencies at that corner.", ""]
    rows = []
    for corner, corner_rows in grids.items():
        row = best_each(corner_rows, corner, locked, floor)
        factor = 1 / found[corner][0]["resistance_ratio"] if row["mode"] == "scaled" else 1.0
        rows.append(budget_cells(corner, row) + [label(key(row), factor)])
    lines += table(BUDGET_HEADER + ("Filter",), rows)
    edge = [corner for corner, corner_rows in grids.items() if on_edge(best_each(corner_rows, corner, locked, floor),
                                                                         corner_rows)]
    if edge:
        lines += textwrap.wrap(f"At {spoken(edge)} the best candidate sits on the lowest zero or pole of the grid, "
                               "so the ceiling there may be a little higher.", 100) + [""]

    count = len(next(iter(grids.values()))) // len(MODES) if grids else 0
    lines += [f"The grid holds {count} filters of each kind (sabagc/shaping.py)."]
    if missing:
        lines += ["", f"Not run, or stopped before its figures: {spoken(missing)}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="bench/shaping/shaping.toml")
    parser.add_argument("--limits", default="signoff/lane.limits.toml")
    parser.add_argument("--runs", default="build/shaping/spec/shaping_probe")
    parser.add_argument("--out", default="doc/shaping.rst")
    arguments = parser.parse_args(argv)
    try:
        config, limits = read_toml(arguments.config), read_toml(arguments.limits)
        runs = {entry["name"]: read_run(Path(arguments.runs) / entry["name"]) for entry in config.get("corner", [])}
        text = page(config, limits, runs)
    except ReportError as error:
        print(f"shaping report: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
