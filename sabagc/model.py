"""Lane model at one corner: the plant from the block runs, training on the logic, and the eye.

The front end is taken as linear in the line's signal, so the slicer input for any stimulus is the
superposition of each line's bits through its measured response, scaled by the compression that a
transient shows at each swing. A plant built from these figures and the other block runs trains the
real logic, and the eye is read by peak distortion at the code that the logic finds.
"""

import math
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import bench, dblinear, front_ac, linear, negfit, ngspice, pda, plant, runs, stimulus, training
from .bench import AGGRESSOR, IDLE, TARGET, TRIM_MID, UI, VICTIM, BenchError
from .prbs import prbs
from .runs import PATTERN, TRIM_STEP, RunError

ROOT = bench.ROOT
PLANT_CASE = ROOT / "tests/cases/plant_tt.toml"
CONFIG = ROOT / "signoff/lane.toml"

TABLE_CODES = list(range(0, 256, 8)) + [255]
SWINGS = (0.060, 0.120, 0.250, 0.500, 0.800)
CYCLE_BITS = 8               # bits a clk250 cycle


class ModelError(RuntimeError):
    pass


# Gain against code

def gain_at(table, code):
    codes = np.array(sorted(table))
    return float(np.interp(code, codes, [table[key] for key in codes]))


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

def lane_streams(victim, victim_start=IDLE):
    """The victim's PRBS7 and both aggressors, as (line, one period of bits, amplitude, start)."""
    streams = [(2, prbs(7, PATTERN), victim, victim_start)]
    for line, (order, state) in bench.AGGRESSOR_PATTERNS.items():
        streams.append((line, prbs(order, 2 ** order - 1, state), AGGRESSOR, UI / 2))
    return streams


def superposed(found, streams, grid):
    return pda.superpose(found, streams, UI, stimulus.EDGE, grid)


def predicted_swing(found, victim):
    """S over one victim period of the lane's stimulus, from superposition."""
    grid = np.arange(IDLE, IDLE + 2 * PATTERN * UI, UI / 32)
    wave = superposed(found, lane_streams(victim), grid)
    return wave.max() - wave.min()


def envelope(found, victim, cycles=PATTERN):
    """Each clk250 cycle's largest |v| as a share of the largest, over PATTERN cycles of the lane's stimulus."""
    grid = np.arange(IDLE, IDLE + cycles * CYCLE_BITS * UI, UI / 32)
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


# Limits of the sign-off rows

def offset_limit_mv(config=CONFIG):
    """|o|, the front_offset row's limit in mV, from the sign-off configuration."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {config}: {error}") from error
    for row in rows:
        if row.get("name") == "front_offset":
            if "max" not in row or row.get("unit") != "mV":
                raise ModelError("the front_offset row must hold a max in mV")
            return float(row["max"])
    raise ModelError(f"{config} has no front_offset row")


# The model at one corner

class Model:
    """Every figure of the model at a corner, and what the lane bench takes from it."""

    def __init__(self, corner):
        self.corner = corner
        self.figures = {}

    def measure(self):
        """The transistor runs and the plant parameters."""
        corner, figures = self.corner, self.figures
        gains = runs.gain_table(corner, TABLE_CODES, "gain")
        reference = code_for_gain(gains, 20 * math.log10(TARGET / VICTIM))
        found = runs.responses(corner, reference)
        # one correction for the peaking and crosstalk that the gain at one frequency misses
        reference = code_for_gain(gains, gain_at(gains, reference) + 20 * math.log10(TARGET / predicted_swing(found, VICTIM)))
        found = runs.responses(corner, reference)
        linear_swings = [predicted_swing(found, swing) for swing in SWINGS]
        codes = [code_for_gain(gains, gain_at(gains, reference) + 20 * math.log10(TARGET / swing))
                 for swing in linear_swings]
        transistor = runs.swing_segments(corner, SWINGS, codes)
        table = swing_table(gains, reference, linear_swings, list(zip(codes, transistor)), TABLE_CODES)
        level, mute = runs.common_mode(corner, reference)
        detected = runs.detector(corner, lambda time: superposed(found, lane_streams(VICTIM, 0.0), time), level)
        thresholds, self.clock_delay = runs.slicer_thresholds(corner, level)
        dcoc_corner, loop_gain = runs.dcoc_loop(corner, reference)
        self.reference, self.gains = reference, gains
        self.params = {
            "corner": corner.name,
            "swing": {"codes": TABLE_CODES, "line_mvppd": [1e3 * swing for swing in SWINGS], "s_mvppd": table},
            "detector": {key: detected[key] for key in ("flip_mvppd", "attack_ns", "droop_mvppd_per_ns",
                                                        "small_signal_ns")}
            | {"envelope_line_mvppd": [1e3 * swing for swing in SWINGS],
               "envelope": [envelope(found, swing).tolist() for swing in SWINGS]},
            "slicer": {"trim_codes": [TRIM_MID, TRIM_MID + TRIM_STEP],
                       "threshold_a_mv": [1e3 * thresholds["a", code] for code in (TRIM_MID, TRIM_MID + TRIM_STEP)],
                       "threshold_b_mv": [1e3 * thresholds["b", code] for code in (TRIM_MID, TRIM_MID + TRIM_STEP)],
                       "mute_offset_mv": 1e3 * mute, "noise_mv_rms": 1e3 * runs.noise(corner, reference)},
            "dcoc": {"loop_gain": loop_gain, "corner_khz": dcoc_corner / 1e3},
            "front": {"offset_limit_mv": offset_limit_mv()},
        }
        figures |= {"reference_code": reference, "hold_v_per_vppd": detected["hold_v_per_vppd"],
                    "clock_delay_ps": self.clock_delay * 1e12, "dcoc_loop_gain": loop_gain,
                    "dcoc_corner_khz": dcoc_corner / 1e3}
        figures |= {"flip_mvppd": detected["flip_mvppd"], "detector_attack_ns": detected["attack_ns"],
                    "detector_droop_mvppd_per_ns": detected["droop_mvppd_per_ns"],
                    "detector_small_signal_ns": detected["small_signal_ns"]}
        for swing, code, measured, predicted in zip(SWINGS, codes, transistor, linear_swings):
            name = f"{1e3 * swing:.0f}"
            figures[f"compression_{name}"] = measured / (predicted * 10 ** ((gain_at(gains, code)
                                                                             - gain_at(gains, reference)) / 20))
        vctrl, vyx = runs.neg_curve(corner)
        self.neg = negfit.fit_neg(vctrl, vyx)
        figures |= self.neg.figures()
        idac = runs.idac_curve(corner, TABLE_CODES)
        figures |= {"vctrl_code0_v": idac[0], "vctrl_code255_v": idac[255]}

    def train(self):
        """The real logic trained on the plant, at every swing and below the range."""
        least = plant.least_regulated_swing(self.params)
        cases = [training.Case(name=f"train_{1e3 * swing:.0f}", line_mvppd=1e3 * swing) for swing in SWINGS]
        cases.append(training.Case(name="below_range", line_mvppd=least / 2))
        self.results = training.run(self.params, cases, self.corner.folder / "training")
        figures = self.figures
        settled = [result for result in self.results[:-1] if result.agc_settled]
        worst = max(self.results[:-1], key=lambda result: result.settle_words if result.agc_settled else math.inf)
        for result in self.results[:-1]:
            if result.agc_settled:
                figures[f"settle_words_{result.name[6:]}"] = result.settle_words
            figures[f"code_{result.name[6:]}"] = result.code
            figures[f"swing_mvppd_{result.name[6:]}"] = result.s_final_mvppd
        figures["unsettled_cases"] = len(self.results) - 1 - len(settled)
        # a case that never settled counts with every word it ran
        figures["settle_clocks"] = worst.settle_words if worst.agc_settled else worst.words
        figures["below_range_mvppd"] = least / 2
        figures["below_range_timeout"] = int(self.results[-1].agc_timeout)
        # the weakest and strongest swings' codes against the ends of the gain's dB-linear window
        ends = [figures[f"code_{1e3 * swing:.0f}"] for swing in (SWINGS[0], SWINGS[-1])]
        figures["window_margin_db"] = dblinear.margin(TABLE_CODES, [self.gains[code] for code in TABLE_CODES], ends)
        lane_case = self.results[0]
        if not lane_case.ready or lane_case.cal_fail:
            raise ModelError(f"the logic did not reach ready at 60 mVppd (cal_fail {lane_case.cal_fail})")
        self.code, self.trims = lane_case.code, (lane_case.trim_a, lane_case.trim_b)
        figures |= {"agc_code": self.code, "trim_a": self.trims[0], "trim_b": self.trims[1]}
        training.plot_trace(lane_case, self.corner.folder / "training.png")

    def eye(self):
        """Peak-distortion eye at the logic's code, and the eye for the lane's own stimulus."""
        corner, figures = self.corner, self.figures
        found = runs.responses(corner, self.code)
        sigma = runs.noise(corner, self.code)
        lowest = runs.lower_corner(found)
        found = above(found)
        victim = pda.pulse(*found[2], UI, stimulus.EDGE, VICTIM)
        aggressors = [pda.pulse(*found[line], UI, stimulus.EDGE, AGGRESSOR) for line in (1, 3)]
        self.margin = pda.peak_distortion(victim, aggressors, lowest, self.params["front"]["offset_limit_mv"] * 1e-3,
                                          sigma)
        figures |= self.margin.figures()
        figures |= {"noise_mv_rms": sigma * 1e3, "lower_corner_khz": lowest / 1e3}
        self.prediction = pda.stimulus_eye(found, lane_streams(VICTIM), UI, stimulus.EDGE, bench.SENT_BITS)
        figures |= {"predicted_eye_mv": self.prediction.eye * 1e3, "predicted_swing_mvppd": self.prediction.swing * 1e3,
                    "sample_delay_ps": self.prediction.delay * 1e12}
        pda.plot_margin(self.margin, corner.folder / "margin.png")

    def check_typical(self):
        """At tt, the fresh plant against the kept typical plant that the logic bench runs on."""
        header = ["Typical plant of the logic bench. Generated by `make plant` (sabagc/model.py at tt); do not edit."]
        (self.corner.folder / "plant.toml").write_text(plant.toml_text(self.params, header))
        if self.corner.name != "tt":
            return None
        return plant.differences(self.params, plant.load(PLANT_CASE))


def run(corner):
    """The whole model at the corner: measure, train, eye."""
    model = Model(corner)
    model.measure()
    model.train()
    model.eye()
    return model


def main():
    corner = bench.Corner()
    model = run(corner)
    stale = model.check_typical()
    if stale is not None:
        model.figures["typical_plant_differences"] = len(stale)
    model.figures["model_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in model.figures.items():
        print(f"{name} = {value:.6g}")
    for line in stale or []:
        print(f"model: the typical plant in {PLANT_CASE.relative_to(ROOT)} is stale: {line}", file=sys.stderr)
    if stale:
        print("model: run `make plant` after a circuit change and commit the file", file=sys.stderr)
    return 0


ERRORS = (BenchError, ModelError, RunError, ngspice.SimulationError, stimulus.TimingError, linear.ResponseError,
          front_ac.CornerError, dblinear.SpanError, pda.PeakDistortionError, negfit.NegFitError, plant.PlantError,
          training.TrainingError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
