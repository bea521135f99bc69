"""Figures of the vga_ac bench: the VGA's own gain against code."""

import os
import sys

import numpy as np

from . import dblinear, front_ac, ngspice


def figures(tables):
    codes = np.array(list(tables))
    if codes[0] != 0 or codes[-1] != 255:
        raise front_ac.CornerError("the sweep must hold codes 0 and 255")
    gains = np.array([front_ac.midband(*table) for table in tables.values()])
    width, first, last = dblinear.span(codes, gains)
    return {"dblinear_span_db": width, "window_first_code": first, "window_last_code": last,
            "gain_code0_db": gains[0], "gain_code255_db": gains[-1]}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vga_ac: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = figures(front_ac.read(folder, "vga_ac"))
    except (front_ac.CornerError, dblinear.SpanError, ngspice.SimulationError) as error:
        print(f"vga_ac: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
