"""Figures of the vga_ac bench: the VGA's own gain against code."""

import sys

from . import dblinear, front_ac


def figures(tables):
    codes, gains = front_ac.midband_gains(tables)
    width, first, last = dblinear.span(codes, gains)
    return {"dblinear_span_db": width, "window_first_code": first, "window_last_code": last,
            "gain_code0_db": gains[0], "gain_code255_db": gains[-1]}


def main():
    return front_ac.post("vga_ac", lambda folder: figures(front_ac.read(folder, "vga_ac")))


if __name__ == "__main__":
    sys.exit(main())
