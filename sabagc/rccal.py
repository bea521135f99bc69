"""Shaping calibration: the RC replica, its pdcomp and the divider in a transient, and the logic's rule on rc_high.

After reset the logic sets each shape code from 3 down to 0, waits WAIT clk250 cycles and counts rc_high
over the next COUNT. It keeps the first code with fewer than HALF highs, or 0 if none. The deck steps the
code the same way and samples rc_high at each clk250 rising edge, where the logic captures it.
"""

import numpy as np

from . import ngspice, stimulus
from .bench import SHAPE_BITS

CODES = tuple(range((1 << SHAPE_BITS) - 1, -1, -1))
WAIT, COUNT = 8, 16
HALF = COUNT // 2
CYCLE = 4e-9                 # clk250
START = 10e-9                # first code set, after the divider leaves reset
PHASE = (WAIT + COUNT) * CYCLE
EDGE = 100e-12
STOP = START + len(CODES) * PHASE + CYCLE
# Decisions are read just ahead of clk250's rising edge, before the comparator's kickback.
AHEAD = 20e-12


class CalibrationError(ValueError):
    pass


def shape_sources(vdd, resistance="1k"):
    """sh0 and sh1 through a source resistance, stepping through CODES from 0, each for PHASE after START."""
    lines = []
    for bit in range(SHAPE_BITS):
        level = vdd * ((CODES[0] >> bit) & 1)
        points = [(0.0, level)]
        for index, code in enumerate(CODES[1:], start=1):
            new = vdd * ((code >> bit) & 1)
            if new != level:
                time = START + index * PHASE
                points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
                level = new
        text = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
        lines += [f"vsh{bit} sh{bit}_s 0 pwl({text})", f"rsh{bit} sh{bit}_s sh{bit} {resistance}"]
    return lines


def deck_body(corner):
    """The calibration circuit as in the lane, a 1 GHz ckd stand-in and the stepped code."""
    vdd = corner.vdd
    return [
        f"vck ck_s 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)", "rck ck_s ck 50",
        f"vrst rst_s 0 pwl(0 0 5.3n 0 5.5n {vdd})", "rrst rst_s rst_n 1k",
        "xdivider ck rst_n clk500 clk250 vdd 0 divider", "cl5 clk500 0 15f", "cl2 clk250 0 25f",
        *shape_sources(vdd),
        "xrccal clk500 clk250 sh0 sh1 rep ref vdd 0 rccal",
        "xcmp rep ref clk250 rc_high vdd 0 pdcomp", "crc rc_high 0 10f",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran 50p {STOP:.6e}",
        "wrdata rccal.txt v(clk250) v(rc_high) v(rep) v(ref)", ".endc"]


def windows(edges):
    """For each code, the clk250 rising edges at which the logic counts rc_high."""
    edges = np.asarray(edges, float)
    found = {}
    for index, code in enumerate(CODES):
        after = edges[edges > START + index * PHASE]
        if len(after) < WAIT + COUNT:
            raise CalibrationError(f"{len(after)} clk250 edges follow code {code}, not {WAIT + COUNT}")
        found[code] = after[WAIT:WAIT + COUNT]
    return found


def rule(highs):
    """The code kept from each code's count of rc_high: the first of CODES with fewer than HALF, else 0."""
    if sorted(highs) != sorted(CODES):
        raise CalibrationError(f"counts are needed for codes {sorted(CODES)}, not {sorted(highs)}")
    for code in CODES:
        if not 0 <= highs[code] <= COUNT:
            raise CalibrationError(f"code {code} counts {highs[code]} highs in {COUNT} cycles")
        if highs[code] < HALF:
            return code
    return 0


def read(time, clk250, rc_high, rep, ref, vdd):
    """Each code's count of rc_high and the replica less the reference (V) at its last decision."""
    edges = stimulus.crossings(time, clk250, vdd / 2, direction=1)
    highs, margins = {}, {}
    for code, counted in windows(edges).items():
        levels = np.interp(counted, time, rc_high)
        highs[code] = int(np.sum(levels > vdd / 2))
        last = counted[-1] - AHEAD
        margins[code] = float(np.interp(last, time, rep) - np.interp(last, time, ref))
    return highs, margins


def counts(corner):
    """Each code's count of rc_high at the corner, from one transient of the calibration circuit."""
    corner.run("rccal", "shaping calibration", "\n".join(deck_body(corner)), channel=False)
    data = ngspice.table(corner.folder / "rccal" / "rccal.txt", ["time", "v(clk250)", "v(rc_high)", "v(rep)", "v(ref)"])
    highs, _ = read(data["time"], data["v(clk250)"], data["v(rc_high)"], data["v(rep)"], data["v(ref)"], corner.vdd)
    return highs


def calibrate(corner):
    """The shape code that the rule keeps at the corner."""
    return rule(counts(corner))
