"""Lane model at one corner: the plant from the block runs, training on the logic, and the eye.

The front end is taken as linear in the line's signal, so the slicer input for any stimulus is the
superposition of each line's bits through its measured response, scaled by the compression that a
transient shows at each swing. A plant built from these figures and the other block runs trains the
real logic, and the eye is read by peak distortion at the code that the logic finds.
"""

import math
from concurrent.futures import Future, ThreadPoolExecutor
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import bench, dblinear, front_ac, linear, negfit, ngspice, pda, plant, rccal, runs, stimulus, training
from .bench import TARGET, TRIM_MID, VICTIM, BenchError
from .runs import TRIM_STEP, RunError
from .stimulus import LANE, UI

ROOT = bench.ROOT
PLANT_CASE = ROOT / "tests/cases/plant_tt.toml"
CONFIG = ROOT / "signoff/lane.toml"

TABLE_CODES = list(range(0, 256, 8)) + [255]
# The high range's step moves slowly with the code, so it is measured at fewer codes and interpolated.
STEP_CODES = list(range(0, 256, 32)) + [255]
# The lane bench trains at 60 mVppd alone, and the logic walks down to that code from its start code
# (128), so the lane's plant takes its gain tables up to LANE_TOP only.
LANE_TOP = 160
# The model bench's transistor runs go side by side at a corner, each ngspice on one thread. The
# lane bench runs them one after another, because it starts while signoff fills every core. The gain
# table's operating points take the longest, so they are split in GAIN_PARTS.
WORKERS = 3
GAIN_PARTS = 3
SWINGS = (0.060, 0.120, 0.250, 0.500, 0.800)
# the training row's swings, log-spaced over the specified input range
SWEEP = 40
CYCLE_BITS = 8               # bits a clk250 cycle
BOLTZMANN = 1.380649e-23


class ModelError(RuntimeError):
    pass


# Gain against code

class InOrder:
    """Runs each call as it is submitted, in the calling thread."""

    def submit(self, function, *args):
        done = Future()
        try:
            done.set_result(function(*args))
        except Exception as error:
            done.set_exception(error)
        return done


def gain_table(pool, corner, range_hi=0, codes=TABLE_CODES, parts=GAIN_PARTS):
    """The front end's gain at the codes in one range, in interleaved parts that run side by side. Returns a
    call that collects the parts, so that both ranges can be submitted before either is waited for."""
    prefix = "gain_hi" if range_hi else "gain"
    pending = [pool.submit(runs.gain_table, corner, codes[index::parts], f"{prefix}{index}", range_hi)
               for index in range(parts)]
    return lambda: {code: gain for part in pending for code, gain in part.result().items()}


def range_step(low, high, codes=TABLE_CODES):
    """The high range's gain over the low range's (dB) at each of codes, interpolated between the codes that the
    high range was measured at. Each measured step must be a rise."""
    measured = sorted(high)
    if not set(measured) <= set(low):
        raise ModelError("the high range's gain table holds codes that the low range's does not")
    if measured[0] > min(codes) or measured[-1] < max(codes):
        raise ModelError(f"the high range's codes {measured[0]} to {measured[-1]} do not span the table")
    step = [high[code] - low[code] for code in measured]
    failing = [code for code, value in zip(measured, step) if not (math.isfinite(value) and value > 0)]
    if failing:
        worst = failing[0]
        raise ModelError(f"the high range does not raise the gain at code {worst} "
                         f"({high[worst]:.2f} dB against {low[worst]:.2f} dB)")
    return [float(value) for value in np.interp(codes, measured, step)]


def gain_at(table, code):
    codes = np.array(sorted(table))
    return float(np.interp(code, codes, [table[key] for key in codes]))


def range_margin_db(table, margin=training.RANGE_MARGIN):
    """The low range's gain at code 0 over its gain at RANGE_MARGIN (dB), the margin that training keeps."""
    if not 0 < margin < 256:
        raise ModelError(f"a range margin of {margin} codes lies outside the code range")
    drop = gain_at(table, 0) - gain_at(table, margin)
    if not drop > 0:
        raise ModelError(f"the gain does not fall from code 0 to code {margin}")
    return drop


def code_for_gain(table, target_db):
    """The code, 0 to 255, whose interpolated gain is nearest the target (gain falls with code)."""
    codes = np.arange(256)
    gains = np.array([gain_at(table, code) for code in codes])
    return int(codes[np.argmin(np.abs(gains - target_db))])


# Responses

def above(found, lowest=1e6):
    """The responses from lowest up, where each stands in for DC in the pulses."""
    return {line: (frequency[frequency >= lowest], response[frequency >= lowest])
            for line, (frequency, response) in found.items()}


# Superposition of the lane's stimulus

def lane_streams(victim):
    """The lane's stimulus with the victim at the given swing, as pda.superpose takes it."""
    return LANE.superposed(victim)


def superposed(found, streams, grid):
    return pda.superpose(found, streams, UI, stimulus.EDGE, grid)


def detector_wave(found):
    """The slicer input for the lane's stimulus as a function of time from the victim's first bit."""
    return lambda time: superposed(found, lane_streams(VICTIM), np.asarray(time) + LANE.victim.first_edge)


def lane_pulses(found):
    """The victim's pulse and each aggressor's with its PRBS order, which bounds its runs, for peak distortion."""
    victim = pda.pulse(*found[LANE.victim.line], UI, stimulus.EDGE, LANE.victim.swing)
    return victim, [(pda.pulse(*found[stream.line], UI, stimulus.EDGE, stream.swing), stream.order)
                    for stream in LANE.aggressors]


def swing_stretch(found, victim):
    """Two victim periods of the lane's stimulus from its first bit, by superposition: times and volts."""
    first = LANE.victim.first_edge
    grid = np.arange(first, first + 2 * LANE.victim.period * UI, UI / 32)
    return grid, superposed(found, lane_streams(victim), grid)


def predicted_swing(found, victim):
    """S over the stretch, from superposition."""
    wave = swing_stretch(found, victim)[1]
    return wave.max() - wave.min()


def extremes(found, victim):
    """Times of the largest and the smallest value over the stretch (s)."""
    grid, wave = swing_stretch(found, victim)
    return grid[np.argmax(wave)], grid[np.argmin(wave)]


def envelope(found, victim, cycles=plant.ENVELOPE_CYCLES):
    """Each clk250 cycle's largest |v| as a share of the largest, over the plant's cycles of the lane's stimulus."""
    first = LANE.victim.first_edge
    grid = np.arange(first, first + cycles * CYCLE_BITS * UI, UI / 32)
    wave = np.abs(superposed(found, lane_streams(victim), grid)).reshape(cycles, -1)
    peaks = wave.max(axis=1)
    return peaks / peaks.max()


# S against code and swing

def swing_table(gains, reference_code, linear_swings, measured, codes):
    """S (mVppd) at each line swing and table code: the linear prediction at the reference code, scaled by the
    gain against code, times the compression that the transient showed at that swing."""
    rows = []
    for linear_swing, (code, transistor) in zip(linear_swings, measured):
        at_code = linear_swing * 10 ** ((gain_at(gains, code) - gain_at(gains, reference_code)) / 20)
        compression = transistor / at_code
        rows.append([1e3 * compression * linear_swing * 10 ** ((gain_at(gains, table_code)
                                                                    - gain_at(gains, reference_code)) / 20)
                     for table_code in codes])
    return rows


# Training

def settle_clocks(results, longest=training.Case.max_words):
    """The training row's figure: the most words that any case took to settle.

    A case that never settled counts as the longest run that a case may have, or the words that it ran
    if more. The harness stops a failed case 256 words after its flag, so its own count could pass.
    """
    if not results:
        raise ModelError("no training case to read")
    return max(result.settle_words if result.agc_settled and result.settle_words is not None
               else max(result.words, longest) for result in results)


def sweep_swings(count=SWEEP, least=SWINGS[0], largest=SWINGS[-1]):
    """count line swings (V) log-spaced from least to largest, both ends included."""
    if count < 2 or not 0 < least < largest:
        raise ModelError(f"a sweep needs two or more swings between two rising positive ends, not {count} "
                         f"from {least} to {largest}")
    return [float(swing) for swing in np.geomspace(least, largest, count)]


def regulated_extremes(results):
    """The least and largest final S (mVppd) over the cases, with the line swing of each.

    A case that did not settle counts at the S where it stopped, so it stays in the figures, and the
    training row fails it on its own.
    """
    if not results:
        raise ModelError("no training case to read")
    for result in results:
        if not math.isfinite(result.s_final_mvppd) or result.s_final_mvppd <= 0:
            raise ModelError(f"case {result.name} ended at S = {result.s_final_mvppd} mVppd")
    least = min(results, key=lambda result: result.s_final_mvppd)
    largest = max(results, key=lambda result: result.s_final_mvppd)
    return (least.s_final_mvppd, least.line_mvppd), (largest.s_final_mvppd, largest.line_mvppd)


def write_sweep(results, path):
    """The sweep's cases as CSV: line swing, words to settle (empty if none), final code and S."""
    lines = ["line_mvppd,settle_words,code,s_final_mvppd,ready"]
    lines += [f"{result.line_mvppd:.4g},{'' if result.settle_words is None else result.settle_words},"
              f"{result.code},{result.s_final_mvppd:.4g},{int(result.ready)}" for result in results]
    Path(path).write_text("\n".join(lines) + "\n")


# Slicer noise

def slicer_noise(gm, integration, kelvin, gamma=1.0):
    """Input-referred rms noise of a StrongARM slicer from its integration phase (V).

    While the tail integrates, the input device's drain noise 4 k T gamma gm charges the x node for
    T_int against the signal current gm v, so sigma^2 = 4 k T gamma / (gm T_int). gm is the input
    device's own transconductance averaged over T_int, and the latch's noise after T_int is left out.
    """
    for name, value in (("gm", gm), ("integration", integration), ("kelvin", kelvin), ("gamma", gamma)):
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"the slicer's {name} must be a positive number, not {value}")
    return math.sqrt(4 * BOLTZMANN * kelvin * gamma / (gm * integration))


# The settled dither

def one_code_cost(gains, code, margin):
    """What one code of lower gain costs the eye: the step (dB) and the eye's fall in % of S.

    The settled loop dithers between adjacent codes. V, I and X scale with the gain and O and N do not,
    so the step costs the eye in proportion to what O and N take from it.
    """
    if not 0 <= code < 255:
        raise ModelError(f"code {code} has no code of lower gain above it")
    step = gain_at(gains, code) - gain_at(gains, code + 1)
    if step < 0:
        raise ModelError(f"the gain rises from code {code} to {code + 1}")
    if margin.s_mv <= 0:
        raise ModelError(f"S is {margin.s_mv} mV")
    ratio = 10 ** (-step / 20)
    opening = margin.v_mv - margin.i_mv - margin.x_mv
    fixed = opening - margin.eye_mv
    stepped = 100 * (opening * ratio - fixed) / (margin.s_mv * ratio)
    return step, margin.eye_pct - stepped


# Limits of the sign-off rows

def spec_rows(config=CONFIG, root=ROOT, seen=()):
    """Every [[spec]] row of a sign-off configuration and the files that it includes, paths from root."""
    path = Path(config)
    if path.resolve() in seen:
        raise ModelError(f"{path} includes itself")
    try:
        text = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    included = text.get("include", [])
    rows = list(text.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(Path(root) / name, root, (*seen, path.resolve()))
    return rows


def row_limit(name, unit, config=CONFIG, root=ROOT):
    """The max of the named row, which must be given in unit."""
    found = [row for row in spec_rows(config, root) if row.get("name") == name]
    if not found:
        raise ModelError(f"{config} and its includes have no {name} row")
    if len(found) > 1:
        raise ModelError(f"{config} and its includes hold {len(found)} {name} rows")
    row = found[0]
    if not isinstance(row.get("max"), (int, float)) or row.get("unit") != unit:
        raise ModelError(f"the {name} row must hold a max in {unit}")
    return float(row["max"])


def offset_limit_mv(config=CONFIG, root=ROOT):
    """|o|, the front_offset row's limit in mV."""
    return row_limit("front_offset", "mV", config, root)


# The model at one corner

class Model:
    """Every figure of the model at a corner, and what the lane bench takes from it."""

    def __init__(self, corner):
        self.corner = corner
        self.figures = {}

    def measure(self, pool, swings=SWINGS, top=TABLE_CODES[-1], parts=GAIN_PARTS):
        """The transistor runs and the plant parameters, with S at the given line swings and the gain tables up
        to code top, each in parts. Runs that need nothing of each other go to pool."""
        corner, figures = self.corner, self.figures
        # every front-end run below takes the shaping code that the logic's rule keeps at this corner
        highs = rccal.counts(corner)
        corner.shape = rccal.rule(highs)
        self.measure_gains(pool, top, parts)
        gains = self.gains
        reference = code_for_gain(gains, 20 * math.log10(TARGET / VICTIM))
        found = runs.responses(corner, reference)
        # one correction for the peaking and crosstalk that the gain at one frequency misses
        reference = code_for_gain(gains, gain_at(gains, reference) + 20 * math.log10(TARGET / predicted_swing(found, VICTIM)))
        found = runs.responses(corner, reference)
        self.at_reference = {"responses": found}
        linear_swings = [predicted_swing(found, swing) for swing in swings]
        codes = [code_for_gain(gains, gain_at(gains, reference) + 20 * math.log10(TARGET / swing))
                 for swing in linear_swings]
        if self.top < TABLE_CODES[-1] and max(reference, *codes) >= self.top:
            raise ModelError(f"code {max(reference, *codes)} reaches the top of the gain table, cut at {self.top}")
        peaks = [extremes(found, swing) for swing in swings]
        segments = pool.submit(runs.swing_segments, corner, swings, codes, peaks)
        dcoc = pool.submit(runs.dcoc_loop, corner, reference)
        noise = pool.submit(runs.noise, corner, reference)
        level, mute = runs.common_mode(corner, reference)
        detector = pool.submit(runs.detector, corner, detector_wave(found), level)
        thresholds, self.clock_delay, self.integration = runs.slicer_thresholds(corner, level)
        transistor = segments.result()
        detected = detector.result()
        dcoc_corner, loop_gain = dcoc.result()
        self.reference, self.swings = reference, (swings, linear_swings, list(zip(codes, transistor)))
        self.at_reference["noise"] = noise.result()
        self.params = {
            "corner": corner.name,
            "swing": self.swing_params(),
            "detector": {key: detected[key] for key in ("flip_mvppd", "attack_ns", "droop_mvppd_per_ns",
                                                        "small_signal_ns")}
            | {"envelope_line_mvppd": [1e3 * swing for swing in swings],
               "envelope": [envelope(found, swing).tolist() for swing in swings]},
            "slicer": {"trim_codes": [TRIM_MID, TRIM_MID + TRIM_STEP],
                       "threshold_a_mv": [1e3 * thresholds["a", code] for code in (TRIM_MID, TRIM_MID + TRIM_STEP)],
                       "threshold_b_mv": [1e3 * thresholds["b", code] for code in (TRIM_MID, TRIM_MID + TRIM_STEP)],
                       "mute_offset_mv": 1e3 * mute, "noise_mv_rms": 1e3 * self.at_reference["noise"]},
            "dcoc": {"loop_gain": loop_gain, "corner_khz": dcoc_corner / 1e3},
            "front": {"offset_limit_mv": offset_limit_mv()},
            "rccal": {"high": [int(highs[code] >= rccal.HALF) for code in sorted(highs)]},
        }
        figures |= {"shape_code": corner.shape, "reference_code": reference,
                    "hold_v_per_vppd": detected["hold_v_per_vppd"],
                    "clock_delay_ps": self.clock_delay * 1e12, "dcoc_loop_gain": loop_gain,
                    "dcoc_corner_khz": dcoc_corner / 1e3, "slicer_integration_ps": self.integration[0] * 1e12,
                    "slicer_gm_ms": self.integration[1] * 1e3}
        figures |= {"flip_mvppd": detected["flip_mvppd"], "detector_attack_ns": detected["attack_ns"],
                    "detector_droop_mvppd_per_ns": detected["droop_mvppd_per_ns"],
                    "detector_small_signal_ns": detected["small_signal_ns"]}
        for swing, code, measured, predicted in zip(swings, codes, transistor, linear_swings):
            name = f"{1e3 * swing:.0f}"
            figures[f"compression_{name}"] = measured / (predicted * 10 ** ((gain_at(gains, code)
                                                                             - gain_at(gains, reference)) / 20))

    def measure_gains(self, pool, top=TABLE_CODES[-1], parts=GAIN_PARTS):
        """The gain tables of both ranges at the table's codes up to top.

        Above the top of a cut table, gain_at holds the top's gain, so the plant's S and range step are flat
        there. run_for_lane trains again on the whole table if the logic goes above it.
        """
        codes = [code for code in TABLE_CODES if code <= top]
        steps = [code for code in STEP_CODES if code <= top]
        if codes[-1] != top or steps[-1] != top:
            raise ModelError(f"a gain table cut at code {top} must end on a code of both of its grids")
        collect_low = gain_table(pool, self.corner, codes=codes, parts=parts)
        collect_high = gain_table(pool, self.corner, range_hi=1, codes=steps, parts=parts)
        gains, measured_hi = collect_low(), collect_high()
        step = range_step(gains, measured_hi, codes)
        gains_hi = {code: gains[code] + rise for code, rise in zip(codes, step)}
        self.top, self.gains, self.tables = top, gains, {0: gains, 1: gains_hi}
        self.step = [float(value) for value in np.interp(TABLE_CODES, codes, step)]
        self.figures |= {"gain_code0_db": gains[0], "gain_code0_hi_db": gains_hi[0], "range_margin_db": range_margin_db(gains),
                         "range_step_code0_db": step[0],
                         f"range_step_code{top}_db": step[-1]}

    def swing_params(self):
        """The plant's swing table: S at every table code for each measured swing, and the range step."""
        swings, linear_swings, measured = self.swings
        table = swing_table(self.gains, self.reference, linear_swings, measured, TABLE_CODES)
        return {"codes": TABLE_CODES, "line_mvppd": [1e3 * swing for swing in swings], "s_mvppd": table,
                "range_step_db": self.step}

    def control_curves(self, neg, idac):
        """The NEG's refit from its (vctrl, vyx) curve, and the gain that it predicts through both cells at
        the idac's vctrl against the measured table."""
        figures, gains = self.figures, self.gains
        self.neg = negfit.fit_neg(*neg)
        figures |= self.neg.figures()
        figures |= {"vctrl_code0_v": idac[0], "vctrl_code255_v": idac[255]}
        predicted = negfit.cell_gain(self.neg, idac)
        figures |= {"neg_gain_span_db": predicted.span_db,
                    "gain_table_span_db": dblinear.span(TABLE_CODES, [gains[code] for code in TABLE_CODES])[0],
                    "neg_gain_error_db": negfit.shape_error_db(predicted.gains_db,
                                                               [gains[code] for code in predicted.codes])}

    def train(self, lane_only=False):
        """The real logic trained on the plant over the sweep and below the range, or at 60 mVppd alone."""
        swings = SWINGS[:1] if lane_only else sweep_swings()
        cases = [training.Case(name=f"train_{index:02d}", line_mvppd=1e3 * swing) for index, swing in enumerate(swings)]
        if not lane_only:
            least = plant.least_regulated_swing(self.params)
            cases.append(training.Case(name="below_range", line_mvppd=least / 2))
        before = bench.cpu_seconds()
        self.results = training.run(self.params, cases, self.corner.folder / "training", jobs=1 if lane_only else 2)
        self.corner.note_cpu("training", bench.cpu_seconds() - before)
        figures = self.figures
        swept = self.results[:len(swings)]
        write_sweep(swept, self.corner.folder / "training_sweep.csv")
        figures["unsettled_cases"] = sum(not result.agc_settled for result in swept)
        figures["settle_clocks"] = settle_clocks(swept)
        slowest = max(swept, key=lambda result: result.settle_words if result.agc_settled else math.inf)
        figures["slowest_swing_mvppd"] = slowest.line_mvppd
        ends = [("60", swept[0])] + ([] if lane_only else [("800", swept[-1])])
        for label, result in ends:
            figures[f"code_{label}"] = result.code
            figures[f"gain_range_{label}"] = result.gain_range
            figures[f"swing_mvppd_{label}"] = result.s_final_mvppd
            if result.agc_settled:
                figures[f"settle_words_{label}"] = result.settle_words
        if not lane_only:
            (low, low_line), (high, high_line) = regulated_extremes(swept)
            figures |= {"regulated_min_mvppd": low, "regulated_min_line_mvppd": low_line,
                        "regulated_max_mvppd": high, "regulated_max_line_mvppd": high_line}
            figures["input_floor_mvppd"] = least
            figures["below_range_mvppd"] = least / 2
            figures["below_range_timeout"] = int(self.results[-1].agc_timeout)
            figures["below_range_gain_range"] = self.results[-1].gain_range
            figures["high_range_cases"] = sum(result.gain_range for result in swept)
            # the weakest and strongest swings' codes against the ends of the dB-linear window of the range in use
            figures["window_margin_db"] = min(
                dblinear.margin(TABLE_CODES, [self.tables[result.gain_range][code] for code in TABLE_CODES], [result.code])
                for result in (swept[0], swept[-1]))
        lane_case = self.results[0]
        if not lane_case.ready or lane_case.cal_fail:
            raise ModelError(f"the logic did not reach ready at 60 mVppd (cal_fail {lane_case.cal_fail})")
        if lane_case.shape != self.corner.shape:
            raise ModelError(f"the logic kept shaping code {lane_case.shape}, and the runs took {self.corner.shape}")
        self.code, self.trims, self.range = lane_case.code, (lane_case.trim_a, lane_case.trim_b), lane_case.gain_range
        figures |= {"agc_code": self.code, "trim_a": self.trims[0], "trim_b": self.trims[1], "gain_range": self.range}
        training.plot_trace(lane_case, self.corner.folder / "training.png")

    def predict(self):
        """The slicer input for the lane's own stimulus at the logic's code, by superposition."""
        # at the reference code in the low range, measure() ran this very deck
        if (self.code, self.range) == (self.reference, 0):
            found = self.at_reference["responses"]
        else:
            found = runs.responses(self.corner, self.code, range_hi=self.range)
        self.lowest = runs.lower_corner(found)
        self.found = above(found)
        self.prediction = pda.stimulus_eye(self.found, lane_streams(VICTIM), UI, stimulus.EDGE, bench.SENT_BITS)
        self.figures |= {"predicted_eye_mv": self.prediction.eye * 1e3,
                         "predicted_swing_mvppd": self.prediction.swing * 1e3,
                         "sample_delay_ps": self.prediction.delay * 1e12}

    def eye(self):
        """Peak-distortion eye at the logic's code over the regulated swing that predict() found there.

        Each aggressor's runs are bounded by its own PRBS order. O is twice the front_offset row's limit
        and the slicers' residual is the offset_trimmed row's limit. The slicers' noise is the StrongARM's
        integration-phase estimate (slicer_noise) at the corner's temperature, from slicer A's gm and
        integration time in the threshold run.
        """
        corner, figures, found = self.corner, self.figures, self.found
        # as in predict()
        if (self.code, self.range) == (self.reference, 0):
            sigma = self.at_reference["noise"]
        else:
            sigma = runs.noise(corner, self.code, range_hi=self.range)
        victim, aggressors = lane_pulses(found)
        slicer_offset = row_limit("offset_trimmed", "mV") * 1e-3
        slicer_sigma = slicer_noise(self.integration[1], self.integration[0], runs.kelvin())
        self.margin = pda.peak_distortion(victim, aggressors, self.lowest, self.params["front"]["offset_limit_mv"] * 1e-3,
                                          sigma, self.prediction.swing, slicer_offset, slicer_sigma)
        figures |= self.margin.figures()
        figures |= {"noise_mv_rms": sigma * 1e3, "lower_corner_khz": self.lowest / 1e3}
        step, cost = one_code_cost(self.tables[self.range], self.code, self.margin)
        figures |= {"one_code_step_db": step, "one_code_eye_cost_pct": cost}
        pda.plot_margin(self.margin, corner.folder / "margin.png")

    def check_typical(self):
        """At tt, the fresh plant against the kept typical plant that the logic bench runs on."""
        header = ["Typical plant of the logic bench. Generated by `make plant` (sabagc/model.py at tt); do not edit."]
        (self.corner.folder / "plant.toml").write_text(plant.toml_text(self.params, header))
        if self.corner.name != "tt":
            return None
        return plant.differences(self.params, plant.load(PLANT_CASE))


def run(corner):
    """The whole model at the corner."""
    model = Model(corner)
    with ThreadPoolExecutor(WORKERS) as pool:
        neg = pool.submit(runs.neg_curve, corner)
        idac = pool.submit(runs.idac_curve, corner, TABLE_CODES)
        model.measure(pool)
        model.control_curves(neg.result(), idac.result())
    model.train()
    model.predict()
    model.eye()
    return model


def run_for_lane(corner):
    """What the lane bench's deck and its agreement need: the plant, the logic's code and trims at
    60 mVppd, the clock buffer's delay and the prediction at the code."""
    model = Model(corner)
    model.measure(InOrder(), swings=SWINGS[:1], top=LANE_TOP, parts=1)
    model.train(lane_only=True)
    trace = model.results[0].trace
    if not trace:
        raise ModelError("the lane's training case left no trace of its codes")
    if max(point[1] for point in trace) > model.top:
        # the plant held the top's figures above the cut table, so the logic trains again on the whole one
        model.measure_gains(InOrder(), parts=1)
        model.params["swing"] = model.swing_params()
        model.train(lane_only=True)
    model.predict()
    return model


def main():
    corner = bench.Corner(cpu_figure="model_cpu_s")
    model = run(corner)
    stale = model.check_typical()
    if stale is not None:
        model.figures["typical_plant_differences"] = len(stale)
    for name, value in model.figures.items():
        print(f"{name} = {value:.6g}")
    for line in stale or []:
        print(f"model: the typical plant in {PLANT_CASE.relative_to(ROOT)} is stale: {line}", file=sys.stderr)
    if stale:
        print("model: run `make plant` after a circuit change and commit the file", file=sys.stderr)
    return 0


ERRORS = (BenchError, ModelError, RunError, ngspice.SimulationError, stimulus.TimingError, linear.ResponseError,
          front_ac.CornerError, dblinear.SpanError, pda.PeakDistortionError, negfit.NegFitError, plant.PlantError,
          training.TrainingError, rccal.CalibrationError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
