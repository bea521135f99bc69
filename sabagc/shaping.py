"""Candidate shaping filters on the lane's measured responses, and the eye before O and N through them.

A filter has one real zero and two real poles and is unity at low frequency. It is applied to the
victim's and both aggressors' responses at once, as a change to the shared post-amplifiers would be,
and the peak-distortion budget is read with no offset and next to no noise, so the figure is the
opening V - I - X as a share of S. V, I and X are rescaled to the regulated swing, which is what the
AGC does with a filter whose peaking or crosstalk moves S.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from . import bench, front_ac, model, pda
from .bench import TARGET, VICTIM

QUIET = 1e-9                  # volts rms; pda needs a positive noise, and 7 nV is nothing against the eye

# Candidate grid (GHz), inf for none. Each candidate costs about 0.45 s of peak distortion, so the
# steps are 12 to 17 % and the grid holds 550 filters.
ZEROS = (0.6, 0.7, 0.8, 0.9, 1.0, 1.15, 1.3, 1.5, 2.0, math.inf)
POLES = (1.2, 1.4, 1.6, 1.8, 2.0, 2.3, 2.7, 3.2, 4.0, math.inf)
NAME = re.compile(r"^(\w+)\.(\w+)$")
SHAPE = re.compile(r"^shape=(\d+)$")


class ShapingError(ValueError):
    pass


@dataclass(frozen=True)
class Filter:
    """A real zero and two real poles in Hz (inf for none), unity at DC."""
    zero: float
    poles: tuple

    def __post_init__(self):
        for value in (self.zero, *self.poles):
            if not value > 0:
                raise ShapingError(f"a filter's frequencies must be positive, not {value}")
        if len(self.poles) != 2:
            raise ShapingError(f"a filter has two poles, not {len(self.poles)}")

    def response(self, frequency):
        s = 1j * np.asarray(frequency, float)
        value = 1 + s / self.zero
        for pole in self.poles:
            value = value / (1 + s / pole)
        return value

    def scaled(self, factor):
        return Filter(self.zero * factor, tuple(pole * factor for pole in self.poles))

    def label(self):
        return " ".join(f"{value / 1e9:.3g}" if math.isfinite(value) else "-" for value in (self.zero, *self.poles))


def grid(zeros=ZEROS, poles=POLES):
    """Every filter of the grid, the identity first; poles in rising order."""
    found = [Filter(math.inf, (math.inf, math.inf))]
    for zero in zeros:
        for first, low in enumerate(poles):
            for high in poles[first:]:
                candidate = Filter(zero * 1e9, (low * 1e9, high * 1e9))
                if candidate != found[0]:
                    found.append(candidate)
    return found


@dataclass
class Budget:
    """Opening before O and N, in mV at S = TARGET unless it is the unscaled budget."""
    v_mv: float
    i_mv: float
    x_mv: float
    s_mv: float
    bandwidth_ghz: float

    @property
    def opening_pct(self):
        return 100 * (self.v_mv - self.i_mv - self.x_mv) / self.s_mv

    def scaled(self, swing_mv):
        factor = swing_mv / self.s_mv
        return Budget(self.v_mv * factor, self.i_mv * factor, self.x_mv * factor, swing_mv, self.bandwidth_ghz)


def budget(found, lowest):
    """V, I and X by peak distortion and S for the lane's stimulus (two periods of the victim's PRBS7), from the
    responses above the lower corner.

    found maps lines 1 to 3 to (frequency, response) from 1 V open circuit at the line's source to the
    slicer input. lowest is the lane's lower corner (Hz). The bandwidth is the victim's, line to slicer.
    """
    if sorted(found) != [1, 2, 3]:
        raise ShapingError(f"responses are needed for lines 1, 2 and 3, not {sorted(found)}")
    victim, aggressors = model.lane_pulses(found)
    swing = model.predicted_swing(found, VICTIM)
    margin = pda.peak_distortion(victim, aggressors, lowest, 0.0, QUIET, swing, 0.0, 0.0)
    frequency, response = found[2]
    bandwidth = front_ac.upper_corner(frequency, 20 * np.log10(np.abs(response)))
    return Budget(margin.v_mv, margin.i_mv, margin.x_mv, swing * 1e3, bandwidth / 1e9)


def shaped(found, candidate):
    return {line: (frequency, response * candidate.response(frequency)) for line, (frequency, response) in found.items()}


def shaped_budget(found, lowest, candidate):
    """The budget through the filter, rescaled to S = TARGET."""
    return budget(shaped(found, candidate), lowest).scaled(TARGET * 1e3)


def front_bandwidth(tables, candidate):
    """Least -3 dB bandwidth (GHz) over the codes of the front end's gain tables (frequency, dB) through the filter."""
    if not tables:
        raise ShapingError("no gain tables are given")
    return min(front_ac.upper_corner(frequency, gain + 20 * np.log10(np.abs(candidate.response(frequency))))
               for frequency, gain in tables.values()) / 1e9


# Variants of the post-amplifiers' sizes

def split_shape(text, bits=bench.SHAPE_BITS):
    """The shape code that a word 'shape=K' sets, None without one, and the other words."""
    shape, rest = None, []
    for word in (text or "").replace(",", " ").split():
        if not word.startswith("shape="):
            rest.append(word)
            continue
        found = SHAPE.match(word)
        if not found or int(found[1]) >= 1 << bits or shape is not None:
            raise ShapingError(f"a variant sets one shape code from 0 to {(1 << bits) - 1}, not {word!r}")
        shape = int(found[1])
    return shape, " ".join(rest)


def parse_variant(text):
    """{instance: {parameter: value}} from words such as 'pa1.wcl=30 pa2.ldeg=1.5'."""
    found = {}
    for word in (text or "").replace(",", " ").split():
        name, _, value = word.partition("=")
        matched = NAME.match(name)
        if not matched or not value:
            raise ShapingError(f"a variant is INSTANCE.PARAMETER=VALUE, not {word!r}")
        try:
            number = float(value)
        except ValueError:
            raise ShapingError(f"{word!r} does not give a number") from None
        if not number > 0:
            raise ShapingError(f"{word!r} must be positive")
        found.setdefault(matched[1], {})[matched[2]] = value
    return found


def variant_text(text, changes):
    """The front end's deck text with each instance's parameters set, replaced where the line already sets them."""
    for instance, parameters in changes.items():
        pattern = re.compile(rf"^x{re.escape(instance)}\s.*$", re.M | re.I)
        lines = pattern.findall(text)
        if len(lines) != 1:
            raise ShapingError(f"the front end holds {len(lines)} instances named x{instance}")
        line = lines[0]
        for key, value in parameters.items():
            line, count = re.subn(rf"(\s{re.escape(key)}=)\S+", rf"\g<1>{value}", line)
            if count == 0:
                line += f" {key}={value}"
        text = pattern.sub(line.replace("\\", "\\\\"), text)
    return text


def resistance(log, volts):
    """Ohms of the test resistor from the op deck's 'current' line, with volts across it."""
    found = re.search(r"^current\s*=\s*(\S+)", log, re.M)
    if not found:
        raise ShapingError("the resistor run printed no current")
    current = float(found[1])
    if not current > 0 or not volts > 0:
        raise ShapingError(f"the resistor drew {current} A with {volts} V across it")
    return volts / current
