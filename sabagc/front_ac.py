"""Figures of the front_ac bench from its gain tables, one per code."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import dblinear, ngspice

REFERENCE = 100e6       # midband: above the DCOC corner, below the roll-off


class CornerError(ValueError):
    pass


def _check(frequency, gain):
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise CornerError("frequency and gain must be two equal 1-D arrays of three or more")
    if not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise CornerError("the gain table is garbled")
    if not frequency[0] < REFERENCE < frequency[-1]:
        raise CornerError(f"the sweep does not hold {REFERENCE:.3g} Hz")
    return frequency, gain


def midband(frequency, gain):
    frequency, gain = _check(frequency, gain)
    return float(np.interp(np.log(REFERENCE), np.log(frequency), gain))


def upper_corner(frequency, gain):
    """First frequency above the midband where the gain is 3 dB below it; the sweep's end if none."""
    frequency, gain = _check(frequency, gain)
    level = midband(frequency, gain) - 3
    above = np.nonzero((frequency > REFERENCE) & (gain < level))[0]
    if len(above) == 0:
        return float(frequency[-1])
    index = above[0]
    return float(np.exp(np.interp(level, [gain[index], gain[index - 1]], np.log(frequency[[index, index - 1]]))))


def lower_corner(frequency, gain):
    """Highest frequency below the midband where the gain is 3 dB below it; the sweep's start if none."""
    frequency, gain = _check(frequency, gain)
    level = midband(frequency, gain) - 3
    below = np.nonzero((frequency < REFERENCE) & (gain < level))[0]
    if len(below) == 0:
        return float(frequency[0])
    index = below[-1]
    return float(np.exp(np.interp(level, [gain[index], gain[index + 1]], np.log(frequency[[index, index + 1]]))))


def read(folder, prefix="front_ac"):
    """Gain tables PREFIX_CODE.txt in the folder, by code."""
    tables = {}
    for path in Path(folder).glob(f"{prefix}_*.txt"):
        code = int(re.fullmatch(rf"{prefix}_(\d+)\.txt", path.name)[1])
        data = ngspice.table(path, ["frequency", "gain"])
        tables[code] = (data["frequency"], data["gain"])
    if len(tables) < 3:
        raise CornerError(f"{folder} holds {len(tables)} gain tables")
    return dict(sorted(tables.items()))


def midband_gains(tables):
    """The codes of a sweep from 0 to 255 and the midband gain at each."""
    codes = np.array(list(tables))
    if codes[0] != 0 or codes[-1] != 255:
        raise CornerError("the sweep must hold codes 0 and 255")
    return codes, np.array([midband(*table) for table in tables.values()])


def figures(tables):
    codes, gains = midband_gains(tables)
    bandwidths = np.array([upper_corner(*table) for table in tables.values()])
    lowers = np.array([lower_corner(*table) for table in tables.values()])
    width, first, last = dblinear.span(codes, gains)
    worst = int(np.argmin(bandwidths))
    return {
        "dblinear_span_db": width, "window_first_code": first, "window_last_code": last,
        "gain_code0_db": gains[0], "gain_code255_db": gains[-1],
        "gain_max_db": gains.max(), "gain_min_db": gains.min(),
        "bw_min_ghz": bandwidths[worst] / 1e9, "bw_min_code": codes[worst],
        "dcoc_corner_khz": lowers.max() / 1e3,
    }


def high_name(name):
    """A figure's name for the high range: gain_code0_db becomes gain_code0_hi_db."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_hi_{unit}"


def both_ranges(folder):
    """The low range's figures under their own names and the high range's (tables front_hi_CODE.txt)
    under high_name."""
    results = figures(read(folder, "front_ac"))
    high = figures(read(folder, "front_hi"))
    return results | {high_name(name): value for name, value in high.items()}


def post(name, reading):
    """A bench's post script: the figures that reading gives from the run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = reading(folder)
    except (CornerError, dblinear.SpanError, ngspice.SimulationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in results.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main():
    return post("front_ac", both_ranges)


if __name__ == "__main__":
    sys.exit(main())
