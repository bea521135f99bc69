#!/usr/bin/env python3
"""Shaping probe: the worst-case eye before O and N at one corner, as built and through candidate filters.

We find the code for S of 300 mVppd at 60 mVppd as the model bench does, take the three lines'
responses to the slicer input there, and read V, I, X and S through every filter of the grid in
sabagc.shaping, once with its frequencies fixed and once scaled with the corner's poly resistance.
SHAPING_VARIANT (such as "pa1.wcl=30 pa2.ldeg=1.5 shape=2") sets post-amplifier parameters in the
front end that the runs include, without touching the SPICE files, and may set the shaping code.
Without a shape word the probe runs at the code that the RC calibration keeps at the corner.
SHAPING_GRID=0 leaves the grid out.
"""

import csv
import math
import os
import sys
from pathlib import Path

# one thread for numpy too
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sabagc import bench, model, ngspice, rccal, shaping  # noqa: E402
from sabagc.bench import CODE_BITS, TARGET, VICTIM  # noqa: E402

# pa2's load resistor at 0.128 V, half its drop
TEST_RESISTOR = "sky130_fd_pr__res_high_po_5p73 l=6.19"
TEST_VOLTS = 0.128
# The same resistor at tt, which the probe checks there. The scaled grid moves every frequency by
# this over the corner's own value, as an RC pole with a poly resistor and a fixed capacitor moves.
RESISTANCE_TT = 423.37
FRONT_SWEEP = "ac dec 20 10meg 20g"
COLUMNS = ("mode", "zero_ghz", "pole1_ghz", "pole2_ghz", "v_mv", "i_mv", "x_mv", "s_mv", "opening_pct",
           "bw_line_ghz", "bw_front_ghz")


def poly_resistance(corner):
    body = [f"vr top 0 dc {TEST_VOLTS}", f"xr top 0 0 {TEST_RESISTOR}", ".control", "op",
            "let current = -i(vr)", 'echo "current = $&current"', ".endc"]
    return shaping.resistance(corner.run("resistor", "poly load resistor", "\n".join(body), channel=False), TEST_VOLTS)


def front_tables(corner, codes):
    """Gain from the pads to the slicer input (dB) at each code, as front_ac reads it."""
    body = ["vinp linep 0 dc 1.2 ac 0.5", "vinn linen 0 dc 1.2 ac -0.5", "rinp linep inp 50", "rinn linen inn 50",
            *bench.front_with_loads(corner, codes[0]), ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        body += bench.set_code("c", code, CODE_BITS, corner.vdd)
        body += [FRONT_SWEEP, "let gain = db(v(sp) - v(sn)) - db(v(inp) - v(inn))", f"wrdata front{code}.txt gain",
                 "destroy all"]
    body.append(".endc")
    corner.run("front", "pads to slicer against code", "\n".join(body), channel=False)
    tables = {}
    for code in codes:
        data = ngspice.table(corner.folder / "front" / f"front{code}.txt", ["frequency", "gain"])
        tables[code] = (data["frequency"], data["gain"])
    return tables


def reference_code(corner):
    """The code for S = TARGET at 60 mVppd, with the model bench's one correction."""
    gains = model.gain_table(corner, model.TABLE_CODES, "gain")
    code = model.code_for_gain(gains, 20 * math.log10(TARGET / VICTIM))
    found = model.responses(corner, code)
    code = model.code_for_gain(gains, model.gain_at(gains, code)
                               + 20 * math.log10(TARGET / model.predicted_swing(found, VICTIM)))
    return code, model.responses(corner, code)


def run_grid(corner, found, lowest, tables, factor):
    """Every candidate, fixed and scaled, into grid.csv, and the best one's figures."""
    rows = []
    for candidate in shaping.grid():
        for mode, applied in (("fixed", candidate), ("scaled", candidate.scaled(factor))):
            # at tt the two are the same filter
            if mode == "scaled" and abs(factor - 1) < 1e-3:
                rows.append([mode, *rows[-1][1:]])
                continue
            result = shaping.shaped_budget(found, lowest, applied)
            rows.append([mode, *(value / 1e9 for value in (candidate.zero, *candidate.poles)), result.v_mv,
                         result.i_mv, result.x_mv, result.s_mv, result.opening_pct, result.bandwidth_ghz,
                         shaping.front_bandwidth(tables, applied)])
    with open(corner.folder / "grid.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)

    # a missing zero or pole prints as 0
    best = max(rows, key=lambda row: row[8])
    named = [value if math.isfinite(value) else 0.0 for value in best[1:4]]
    return {"best_opening_pct": best[8], "best_zero_ghz": named[0], "best_pole1_ghz": named[1],
            "best_pole2_ghz": named[2], "best_bw_line_ghz": best[9], "best_bw_front_ghz": best[10],
            "candidates": len(rows)}


def main():
    corner = bench.Corner()
    shape, words = shaping.split_shape(os.environ.get("SHAPING_VARIANT", ""))
    changes = shaping.parse_variant(words)
    if changes:
        path = corner.folder / "front_end.spice"
        path.write_text(shaping.variant_text(bench.LEVELS[0].read_text(), changes))
        corner.levels[0] = path

    corner.shape = rccal.calibrate(corner) if shape is None else shape
    resistance = poly_resistance(corner)
    if corner.name == "tt" and abs(resistance / RESISTANCE_TT - 1) > 1e-3:
        raise shaping.ShapingError(f"the test resistor reads {resistance:.2f} ohm at tt, not {RESISTANCE_TT}")
    factor = RESISTANCE_TT / resistance
    code, found = reference_code(corner)
    lowest = model.lower_corner(found)
    found = model.above(found)
    np.savez(corner.folder / "responses.npz", lowest=lowest,
             **{f"line{line}": np.stack([frequency, response]) for line, (frequency, response) in found.items()})
    tables = front_tables(corner, model.TABLE_CODES)

    # as built
    built = shaping.budget(found, lowest)
    identity = shaping.grid()[0]
    front = shaping.front_bandwidth(tables, identity)
    figures = {"shape_code": corner.shape, "code": code, "resistance_ohm": resistance,
               "resistance_ratio": resistance / RESISTANCE_TT, "lower_corner_khz": lowest / 1e3,
               "built_v_mv": built.v_mv, "built_i_mv": built.i_mv, "built_x_mv": built.x_mv, "built_s_mv": built.s_mv,
               "built_opening_pct": built.opening_pct, "built_bw_line_ghz": built.bandwidth_ghz,
               "built_bw_front_ghz": front}

    if os.environ.get("SHAPING_GRID", "1") != "0":
        figures |= run_grid(corner, found, lowest, tables, factor)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


ERRORS = model.ERRORS + (shaping.ShapingError, rccal.CalibrationError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"shaping probe failed: {error}", file=sys.stderr)
        sys.exit(1)
