"""Behavioural plant of the lane around the logic, one step a clk250 cycle."""

import math
import tomllib
from pathlib import Path

import numpy as np

from .prbs import prbs

CYCLE_NS = 4.0
BITS = 8                     # demux bits a cycle
ENVELOPE_CYCLES = 127
CODES = 256
TRIMS = 64
CM_TAU_NS = 3000.0           # coupling network, charged from zero at rst_n release
ERROR_BIT = 3                # bit flipped in a word's first byte by an injected error
# The front-end offset at the slicers ahead of the DCOC, high range over low. The VGA's offset current rises
# 1.45 times with the range legs, and pa1's bypass takes its degeneration from 76 ohm to about 17 ohm a leg,
# which raises pa1's DC gain by (1 + 0.43) / (1 + 0.09) = 1.3 at its gm of 5.6 mS (tt). The DC gain counts
# here, not the 1.4 to 2.1 dB that the bypass gives at 100 MHz.
RANGE_OFFSET_RATIO = 1.9


class PlantError(ValueError):
    pass


def load(path):
    """Parameter dict from a plant file, checked."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"plant parameter file {path} is missing")
    try:
        params = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlantError(f"plant parameter file {path} is not valid TOML: {error}") from None
    check(params, str(path))
    return params


def _numbers(params, section, key, source, count=None, low=None, high=None):
    table = params.get(section)
    if not isinstance(table, dict):
        raise PlantError(f"{source}: section [{section}] is missing")
    if key not in table:
        raise PlantError(f"{source}: [{section}] {key} is missing")
    values = table[key]
    scalar = not isinstance(values, list)
    items = [values] if scalar else values
    if not items or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                            for v in items):
        raise PlantError(f"{source}: [{section}] {key} must be a finite number or a list of them")
    if count is not None and len(items) != count:
        raise PlantError(f"{source}: [{section}] {key} has {len(items)} values, expected {count}")
    if low is not None and min(items) <= low:
        raise PlantError(f"{source}: [{section}] {key} must be above {low}")
    if high is not None and max(items) > high:
        raise PlantError(f"{source}: [{section}] {key} must be {high} or less")
    return items[0] if scalar else [float(v) for v in items]


def _rising(values, name, source):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise PlantError(f"{source}: {name} must rise")


def _rows(params, section, key, rows, columns, source):
    table = params[section]
    if key not in table:
        raise PlantError(f"{source}: [{section}] {key} is missing")
    values = table[key]
    if not isinstance(values, list) or len(values) != rows:
        raise PlantError(f"{source}: [{section}] {key} must have {rows} rows")
    for index, row in enumerate(values):
        if (not isinstance(row, list) or len(row) != columns
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in row)):
            raise PlantError(f"{source}: [{section}] {key} row {index} must hold {columns} numbers")
    return [[float(v) for v in row] for row in values]


def check(params, source="plant parameters"):
    """Raises PlantError naming the first key that is missing or out of shape."""
    if not isinstance(params, dict):
        raise PlantError(f"{source}: not a table of parameters")
    codes = _numbers(params, "swing", "codes", source, low=-1, high=CODES - 1)
    _rising(codes, "[swing] codes", source)
    if codes[0] != 0 or codes[-1] != CODES - 1 or any(b - a > 8 for a, b in zip(codes, codes[1:])):
        raise PlantError(f"{source}: [swing] codes must run from 0 to 255 with no gap above 8")
    _numbers(params, "swing", "range_step_db", source, count=len(codes), low=0)
    lines = _numbers(params, "swing", "line_mvppd", source, low=0)
    _rising(lines, "[swing] line_mvppd", source)
    swings = _rows(params, "swing", "s_mvppd", len(lines), len(codes), source)
    if any(min(row) <= 0 or row[0] <= row[-1] for row in swings):
        raise PlantError(f"{source}: [swing] s_mvppd must be positive and fall from code 0 to 255")

    for key in ("flip_mvppd", "attack_ns", "droop_mvppd_per_ns", "small_signal_ns"):
        _numbers(params, "detector", key, source, low=0)
    envelope_lines = _numbers(params, "detector", "envelope_line_mvppd", source, low=0)
    _rising(envelope_lines, "[detector] envelope_line_mvppd", source)
    envelope = _rows(params, "detector", "envelope", len(envelope_lines), ENVELOPE_CYCLES, source)
    if any(min(row) < 0 or abs(max(row) - 1.0) > 1e-3 for row in envelope):
        raise PlantError(f"{source}: [detector] envelope rows must lie in 0..1 with 1 as their largest value")

    trim_codes = _numbers(params, "slicer", "trim_codes", source, count=2, low=-1, high=TRIMS - 1)
    if trim_codes[0] == trim_codes[1]:
        raise PlantError(f"{source}: [slicer] trim_codes must differ")
    _numbers(params, "slicer", "threshold_a_mv", source, count=2)
    _numbers(params, "slicer", "threshold_b_mv", source, count=2)
    _numbers(params, "slicer", "mute_offset_mv", source)
    _numbers(params, "slicer", "noise_mv_rms", source, low=-1e-12)
    _numbers(params, "dcoc", "loop_gain", source, low=0)
    _numbers(params, "dcoc", "corner_khz", source, low=0)
    _numbers(params, "front", "offset_limit_mv", source, low=0)


def swing_table(params, line_mvppd, gain_range=0):
    """S in mVppd at every code for one line swing and gain range, before the common-mode factor.

    Linear in code and in log(line swing) inside the table. Below its least line swing the lowest row
    scales with the swing (the front end is linear there), down to nothing at 0 mVppd, and above its
    largest there is no figure. The high range is the low range's table raised by range_step_db,
    interpolated in dB between codes.
    """
    codes = params["swing"]["codes"]
    lines = params["swing"]["line_mvppd"]
    scale = 10 ** (np.interp(np.arange(CODES), codes, params["swing"]["range_step_db"]) / 20) if gain_range else 1.0
    rows = [scale * np.interp(np.arange(CODES), codes, row) for row in params["swing"]["s_mvppd"]]
    if not line_mvppd >= 0:
        raise PlantError(f"line swing {line_mvppd} mVppd must be 0 or more")
    if line_mvppd > lines[-1] * (1 + 1e-9):
        raise PlantError(f"line swing {line_mvppd} mVppd is above the plant's table ({lines[-1]} mVppd)")
    if line_mvppd <= lines[0]:
        return rows[0] * (line_mvppd / lines[0])
    upper = int(np.searchsorted(lines, line_mvppd))
    upper = min(upper, len(lines) - 1)
    lower = upper - 1
    share = math.log(line_mvppd / lines[lower]) / math.log(lines[upper] / lines[lower])
    return rows[lower] + share * (rows[upper] - rows[lower])


def threshold_mv(params, slicer, trim, extra_mv=0.0):
    """Slicer threshold at the slicer input, linear through the two measured trim codes."""
    codes = params["slicer"]["trim_codes"]
    volts = params["slicer"][f"threshold_{slicer}_mv"]
    slope = (volts[1] - volts[0]) / (codes[1] - codes[0])
    return volts[0] + slope * (trim - codes[0]) + extra_mv


def expected_trim(params, slicer, extra_mv=0.0):
    """First code whose threshold reaches pa2's mute output, or None when there is no crossing.

    There is none when code 0 already reaches it or code 63 still does not, the two cases of cal_fail.
    """
    mute = params["slicer"]["mute_offset_mv"]
    for trim in range(TRIMS):
        if threshold_mv(params, slicer, trim, extra_mv) >= mute:
            return trim if trim > 0 else None
    return None


# shaping codes and the logic's search over them
SHAPES = 4
SHAPE_COUNT_CYCLES = 16
SHAPE_SLOW_HIGHS = 8


def replica_highs(params, source="plant parameters"):
    """The RC replica's rc_high at shape codes 0 to 3, from [rccal] high."""
    table = params.get("rccal") if isinstance(params, dict) else None
    if not isinstance(table, dict):
        raise PlantError(f"{source}: section [rccal] is missing")
    if "high" not in table:
        raise PlantError(f"{source}: [rccal] high is missing")
    values = table["high"]
    if (not isinstance(values, list) or len(values) != SHAPES
            or not all(isinstance(v, int) and not isinstance(v, bool) and v in (0, 1) for v in values)):
        raise PlantError(f"{source}: [rccal] high must hold {SHAPES} values of 0 or 1, codes 0 to 3")
    return list(values)


def expected_shape(params):
    """The code that the logic keeps: the first of 3, 2, 1, 0 with fewer than 8 of 16 counts high, else 0.

    The replica's decision is steady at a code, so a count is 0 or 16.
    """
    highs = replica_highs(params)
    for shape in reversed(range(SHAPES)):
        if highs[shape] * SHAPE_COUNT_CYCLES < SHAPE_SLOW_HIGHS:
            return shape
    return 0


def hold_step(hold, peak, attack, droop):
    """The detector's hold after one cycle whose peak is given: attack toward a higher peak, droop toward a lower."""
    if peak > hold:
        return hold + (peak - hold) * attack
    return max(peak, hold - droop)


def crosstalk_table(params, gain_range=0):
    """S in mVppd at every code that the aggressors alone leave at the slicer input.

    The table's two lowest rows are measured with both aggressors running, so the line through them meets
    0 mVppd of line swing at the crosstalk's share of S. That share is about a fifth of the 60 mVppd row
    at every code of the typical plant, as crosstalk through the same gain should be.
    """
    lines = params["swing"]["line_mvppd"]
    if len(lines) < 2:
        raise PlantError("the swing table needs two line swings to give the crosstalk alone")
    low, next_up = swing_table(params, lines[0], gain_range), swing_table(params, lines[1], gain_range)
    return np.maximum(low - lines[0] * (next_up - low) / (lines[1] - lines[0]), 0.0)


def envelope_for(params, line_mvppd):
    """The envelope row of the line swing nearest in log, the lowest row for no line swing."""
    lines = params["detector"]["envelope_line_mvppd"]
    if line_mvppd <= lines[0]:
        return params["detector"]["envelope"][0]
    nearest = min(range(len(lines)), key=lambda index: abs(math.log(lines[index] / line_mvppd)))
    return params["detector"]["envelope"][nearest]


def median_hold(params, swing, envelope):
    """The detector's median hold in steady state at a constant S and envelope."""
    detector = params["detector"]
    attack = 1.0 - math.exp(-CYCLE_NS / detector["attack_ns"])
    droop = detector["droop_mvppd_per_ns"] * CYCLE_NS
    settle = max(20, int(10 * max(detector["attack_ns"], swing / max(droop, 1e-12) * CYCLE_NS) / CYCLE_NS))
    hold, held = 0.0, []
    for cycle in range(settle + 8 * ENVELOPE_CYCLES):
        hold = hold_step(hold, swing * envelope[cycle % ENVELOPE_CYCLES], attack, droop)
        if cycle >= settle:
            held.append(hold)
    return float(np.median(held))


def hold_threshold(params):
    """The hold at which pd_high turns.

    The flip point is the S at which the transistor detector, driven by the lowest line swing's stimulus, is
    high half the time. Here the hold follows each cycle's peak, which the envelope keeps below S, so the
    threshold is the median hold at S = flip_mvppd in steady state.
    """
    return median_hold(params, params["detector"]["flip_mvppd"], params["detector"]["envelope"][0])


def regulated_swing(params, line_mvppd):
    """The S at which the detector is high half the time with this line swing's stimulus, where the loop settles."""
    threshold, envelope = hold_threshold(params), envelope_for(params, line_mvppd)
    low, high = 0.2 * params["detector"]["flip_mvppd"], 5.0 * params["detector"]["flip_mvppd"]
    if not median_hold(params, low, envelope) < threshold < median_hold(params, high, envelope):
        raise PlantError(f"the detector never turns at {line_mvppd} mVppd between {low:.0f} and {high:.0f} mVppd of S")
    for _ in range(40):
        middle = (low + high) / 2
        if median_hold(params, middle, envelope) < threshold:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def least_regulated_swing(params, gain_range=1):
    """Least line swing that code 0 brings up to the flip point, by default in the high range, the least
    that the lane can train at."""
    flip = params["detector"]["flip_mvppd"]
    top = params["swing"]["line_mvppd"][-1]
    if swing_table(params, top, gain_range)[0] < flip:
        raise PlantError("code 0 does not reach the flip point at the largest line swing")
    low, high = 1e-3, top
    for _ in range(60):
        middle = math.sqrt(low * high)
        if swing_table(params, middle, gain_range)[0] >= flip:
            high = middle
        else:
            low = middle
    return high


class Plant:
    """The lane around the logic: step() takes the logic's outputs of one cycle and gives the next data and pd_high.

    With crosstalk set, the aggressors keep running below the table's least line swing: S runs from that
    row down to the crosstalk alone at 0 mVppd, and the crosstalk's part of each bit at the slicers is
    drawn at random within its own half swing, so it carries none of the victim's data.
    """

    def __init__(self, params, line_mvppd=None, schedule=None, slicer_offset_mv=(0.0, 0.0),
                 front_offset_raw_mv=0.0, errors_at_words=(), garbage=False, seed=1, cm_tau_ns=CM_TAU_NS,
                 range_offset_ratio=RANGE_OFFSET_RATIO, crosstalk=False):
        check(params)
        if (line_mvppd is None) == (schedule is None):
            raise PlantError("give either a line swing or a schedule")
        self.params = params
        self.schedule = sorted((int(word), float(line)) for word, line in (schedule or [(0, line_mvppd)]))
        if self.schedule[0][0] != 0:
            raise PlantError("a schedule starts at word 0")
        self.crosstalk = bool(crosstalk)
        least = params["swing"]["line_mvppd"][0]
        self._tables, self._crosstalk = {}, {}
        for _, line in self.schedule:
            tables = [swing_table(params, line, gain_range) for gain_range in (0, 1)]
            alone = [np.zeros(CODES)] * 2
            if self.crosstalk and line < least:
                alone = [crosstalk_table(params, gain_range) for gain_range in (0, 1)]
                tables = [share + (swing_table(params, least, gain_range) - share) * line / least
                          for share, gain_range in zip(alone, (0, 1))]
            self._tables[line] = [table.tolist() for table in tables]
            self._crosstalk[line] = [share.tolist() for share in alone]

        detector = params["detector"]
        self.flip = hold_threshold(params)
        self.attack = 1.0 - math.exp(-CYCLE_NS / detector["attack_ns"])
        self.droop = detector["droop_mvppd_per_ns"] * CYCLE_NS

        slicer = params["slicer"]
        self.mute_offset = slicer["mute_offset_mv"]
        self.noise = slicer["noise_mv_rms"]
        self.slicer_offset = tuple(float(v) for v in slicer_offset_mv)
        self._thresholds = [[threshold_mv(params, name, trim, extra) for trim in range(TRIMS)]
                            for name, extra in zip("ab", self.slicer_offset)]

        # the DCOC's settled correction in each range; the VGA's offset current rises in the high range
        gain = params["dcoc"]["loop_gain"]
        self.raw_offsets = (float(front_offset_raw_mv), float(front_offset_raw_mv) * float(range_offset_ratio))
        self.settled_corrections = tuple(raw * gain / (1.0 + gain) for raw in self.raw_offsets)
        tau_ns = 1e6 / (2 * math.pi * params["dcoc"]["corner_khz"])
        self.dcoc = 1.0 - math.exp(-CYCLE_NS / tau_ns)
        self.cm_tau = float(cm_tau_ns)

        bits = prbs(7, BITS * ENVELOPE_CYCLES)
        self._bits = [bits[BITS * k:BITS * (k + 1)] for k in range(ENVELOPE_CYCLES)]
        self.errors_at_words = set(int(word) for word in errors_at_words)
        self.garbage_from = None if garbage is False else (0 if garbage is True else int(garbage))
        self._rng = np.random.default_rng(seed)
        self._normals = []
        self._uniforms = []
        self._random_bytes = []

        self.cycle = -1
        self.gain_range = 0
        self.released = None
        self.correction = 0.0
        self.h = 0.0
        self.pd_high = 0
        self._segment = 0
        self._use_segment(0)

    def _use_segment(self, index):
        self._segment = index
        self.line_mvppd = self.schedule[index][1]
        self._table = self._tables[self.line_mvppd]
        self._alone = self._crosstalk[self.line_mvppd]
        self._envelope = envelope_for(self.params, self.line_mvppd)

    def _normal(self):
        if not self._normals:
            self._normals = self._rng.standard_normal(4096).tolist()
        return self._normals.pop()

    def _uniform(self):
        if not self._uniforms:
            self._uniforms = self._rng.uniform(-0.5, 0.5, 4096).tolist()
        return self._uniforms.pop()

    def _random_byte(self):
        if not self._random_bytes:
            self._random_bytes = self._rng.integers(0, 256, 4096).tolist()
        return self._random_bytes.pop()

    @property
    def word(self):
        """Words since rst_n release, None before it."""
        return None if self.released is None else (self.cycle - self.released) >> 1

    def cm_factor(self):
        if self.released is None:
            return 0.0
        time_ns = (self.cycle - self.released + 1) * CYCLE_NS
        return 1.0 - math.exp(-time_ns / self.cm_tau) if time_ns < 40 * self.cm_tau else 1.0

    def swing(self, code):
        """Regulated swing S now at a code in the present range, common-mode factor included."""
        return self._table[self.gain_range][code] * self.cm_factor()

    @property
    def raw_offset(self):
        """Front-end offset at the slicer input ahead of the DCOC, in the present range."""
        return self.raw_offsets[self.gain_range]

    @property
    def offset_mv(self):
        """Front-end offset at the slicer input after the DCOC."""
        return self.raw_offset - self.correction

    def step(self, agc_code, trim_a, trim_b, pa_mute, rst_n, shape=0, gain_range=0):
        """One clk250 cycle: the logic's outputs in, (data, pd_high, rc_high) for the next rising edge out."""
        self.cycle += 1
        self.gain_range = 1 if gain_range else 0
        if not rst_n:
            self.released = None
            self.correction = 0.0
            self.h = 0.0
            self.pd_high = 0
            return 0, 0, 0
        if self.released is None:
            self.released = self.cycle
            # The model's own plant has no [rccal] table until it measures the replica, so its
            # training reads rc_high low at every code. A table that is there must be whole.
            self.replica = replica_highs(self.params) if "rccal" in self.params else [0] * SHAPES
        age = self.cycle - self.released
        word = age >> 1
        if self._segment + 1 < len(self.schedule) and word >= self.schedule[self._segment + 1][0]:
            self._use_segment(self._segment + 1)

        # DCOC, held in mute
        if not pa_mute:
            self.correction += (self.settled_corrections[self.gain_range] - self.correction) * self.dcoc
        offset = self.raw_offset - self.correction

        # peak detector and pdcomp
        index = self.cycle % ENVELOPE_CYCLES
        if pa_mute:
            peak = 2.0 * abs(self.mute_offset)
        else:
            peak = (self.swing(agc_code) + 2.0 * abs(offset)) * self._envelope[index]
        self.h = hold_step(self.h, peak, self.attack, self.droop)
        self.pd_high = 1 if self.h > self.flip else 0

        # slicer decisions: pa2's mute output in mute, and in use each bit at +S/2 or -S/2 on the offset
        # left by the DCOC, against each slicer's trimmed threshold. Crosstalk alone below the table
        # takes its share of S out of the victim's bits and adds it at random.
        threshold_a = self._thresholds[0][trim_a]
        threshold_b = self._thresholds[1][trim_b]
        if pa_mute:
            data = 0
            for bit in range(BITS):
                level = self.mute_offset + self.noise * self._normal()
                if level > (threshold_b if bit & 1 else threshold_a):
                    data |= 1 << bit
        elif self.garbage_from is not None and word >= self.garbage_from:
            data = self._random_byte()
        else:
            alone = self._alone[self.gain_range][agc_code] * self.cm_factor()
            half = (self.swing(agc_code) - alone) / 2
            data = 0
            for bit, value in enumerate(self._bits[index]):
                level = offset + (half if value else -half) + self.noise * self._normal()
                if alone:
                    level += alone * self._uniform()
                if level > (threshold_b if bit & 1 else threshold_a):
                    data |= 1 << bit
            if not age & 1 and word in self.errors_at_words:
                data ^= 1 << ERROR_BIT
        return data, self.pd_high, self.replica[shape]


# The typical plant kept for the logic bench

# tolerances of the model bench's check at tt against the committed typical plant:
# (relative, absolute) for each figure; either one passes
TOLERANCES = {
    "swing.s_mvppd": (0.05, 0.0), "swing.range_step_db": (0.0, 0.5), "detector.flip_mvppd": (0.03, 0.0), "detector.attack_ns": (0.3, 0.2),
    "detector.droop_mvppd_per_ns": (0.2, 0.0), "detector.small_signal_ns": (0.3, 0.5),
    "detector.envelope": (0.0, 0.05), "slicer.threshold_a_mv": (0.0, 1.0), "slicer.threshold_b_mv": (0.0, 1.0),
    "slicer.mute_offset_mv": (0.0, 0.5), "slicer.noise_mv_rms": (0.1, 0.0), "dcoc.loop_gain": (0.1, 0.0),
    "dcoc.corner_khz": (0.1, 0.0), "front.offset_limit_mv": (0.0, 1e-9), "rccal.high": (0.0, 0.0),
}


def flatten(params, prefix=""):
    found = {}
    for key, value in params.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            found |= flatten(value, name + ".")
        else:
            found[name] = value
    return found


def differences(fresh, kept):
    """Each toleranced figure of the fresh plant that differs from the kept one by more than its tolerance."""
    fresh, kept = flatten(fresh), flatten(kept)
    found = []
    for name, (relative, absolute) in TOLERANCES.items():
        if name not in kept or name not in fresh:
            found.append(f"{name} is missing from the {'kept' if name not in kept else 'fresh'} plant")
            continue
        new, old = np.asarray(fresh[name], float), np.asarray(kept[name], float)
        if new.shape != old.shape:
            found.append(f"{name} has shape {new.shape} against {old.shape}")
            continue
        allowed = np.maximum(relative * np.abs(old), absolute)
        worst = np.argmax(np.abs(new - old) - allowed, axis=None)
        if (np.abs(new - old) > allowed).any():
            found.append(f"{name} moved from {old.flat[worst]:.4g} to {new.flat[worst]:.4g}")
    if fresh.get("swing.codes") != kept.get("swing.codes") or fresh.get("swing.line_mvppd") != kept.get("swing.line_mvppd"):
        found.append("the swing table's codes or line swings differ")
    return found


def toml_text(params, header):
    """The plant as TOML: tables of numbers and lists of numbers only."""
    lines = [f"# {line}" for line in header] + [f'corner = "{params["corner"]}"']
    for table, values in params.items():
        if not isinstance(values, dict):
            continue
        lines += ["", f"[{table}]"]
        for key, value in values.items():
            lines.append(f"{key} = {toml_value(value)}")
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, (list, tuple, np.ndarray)):
        items = [toml_value(item) for item in value]
        if value and isinstance(value[0], (list, tuple, np.ndarray)):
            return "[\n  " + ",\n  ".join(items) + ",\n]"
        return "[" + ", ".join(items) + "]"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"
