#!/usr/bin/env python3
"""Logic bench: the lane logic closed around the typical and the ss_low_rc plant in Icarus, every case checked here."""

import math
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sabagc import plant as plant_module                   # noqa: E402
from sabagc import training                                # noqa: E402
from sabagc.training import (CODE_OVERRIDE, COUNTER_CLEAR, FAULT_STEP, GAIN_RANGE, LOS, RANGE_FORCED_HIGH, RANGE_OVERRIDE,  # noqa: E402
                             RESTART, RETRAIN_SHIFT, RETRAINING, SHAPE_DONE, SHAPE_OVERRIDE, STEP_SHIFT,
                             TRIM_OVERRIDE, Case)

SS_LOW_RC_PLANT = ROOT / "tests/cases/plant_ss_low_rc.toml"
SS_LOW_RC = "_ss_low_rc"     # suffix of the cases run on the ss_low_rc plant

SETTLE_LIMIT = 4096          # words of training, the training row
SWING_SHARE = 0.10           # S within 10 % of where the plant's detector turns
KNEE_DB_PER_CODE = 0.14
STEP_UP, STEP_DOWN, STEP_END = 8000, 12000, 16000
# A step of 33 dB leaves S at a few mVppd until the code has walked down, and the data are lost while
# ready still stands, so the counters are cleared during the retrain, which the case checks it is.
STEP_CLEAR = STEP_UP + 3500
ERROR_WORDS = (8000, 8001, 8100, 8300, 8700)
GARBAGE_WORD = 8000
# 3.5 sigma of the VGA's offset current at code 0 (140 uA) through its 500 ohm loads and the PAs'
# 10 dB, which the DCOC must take out during the bias wait
RAW_OFFSET_MV = 220.0
RESTART_WORD = 3000
JOBS = 2
FORCED_SHAPE = 2
RESET_SHAPE = 0
# 10 cycles of wait, 16 of count and the decision: 27 cycles, 13 or 14 words a code
SHAPE_STEP_WORDS = (13, 14)
SWEEP = 40                   # log-spaced line swings from 60 to 800 mVppd
# half the 1970 words that the sweep's worst swing (315.7 mVppd) took while the first decision came
# inside the detector's attack; train_300 took 1026 then
TRAIN_300_LIMIT = 985

# register defaults that the checks lean on
START_CODE = 128
RANGE_WAIT = 1536
LOS_WAIT = 1024
AGC_LIMIT = 8192
RANGE_MARGIN = training.RANGE_MARGIN
COARSE_PERIOD, FINE_PERIOD = 32, 81
SETTLE_FIELDS = 4 << 8 | 12 << 12                 # window and run at their defaults
BLANK_WRITTEN = SETTLE_FIELDS | 255
BLANK_FINE = SETTLE_FIELDS | FINE_PERIOD - 1
BLANK_COARSE = SETTLE_FIELDS | COARSE_PERIOD - 1
NEAR_LIMIT_WAIT = 8000                            # RANGE_WAIT written near AGC_LIMIT
WINDOW_WRITTEN = 12 << 12 | 16                    # a settling window of 0 fine updates, run and blanking default

LOS_MARGIN = 8               # words from the code reaching its end to los, beyond LOS_WAIT
LOS_DROP, LOS_BACK, LOS_END = 8000, 15000, 17500
LOSS_WORD, LOSS_END = 8000, 22000
TRAIN_LOSS_WORD = 4700       # a little after mute is released, well before train_300 settles
FADE_WORD, FADE_END = 8000, 16000
FADE_ABOVE = 12              # codes above RANGE_MARGIN at which the fade case trains
MARGIN_BELOW = 14            # codes below RANGE_MARGIN at which the margin case's low range would settle
STEP_LOW = 60.0


@dataclass
class PlantInfo:
    """A plant file and the line swings that its cases are built from."""
    name: str
    suffix: str
    params: dict
    least: float = 0.0                       # least line swing that code 0 regulates, high range
    least_low: float = 0.0                   # the same in the low range
    range_line: float = 0.0                  # between the two, so the low range rails and the high range trains
    regulated: dict = field(default_factory=dict)

    def __post_init__(self):
        self.least = plant_module.least_regulated_swing(self.params)
        self.least_low = plant_module.least_regulated_swing(self.params, gain_range=0)
        self.range_line = math.sqrt(self.least * self.least_low)

    def regulated_swing(self, line_mvppd):
        """Where the plant's detector turns at a line swing. It depends on the line only through the envelope row."""
        lines = self.params["detector"]["envelope_line_mvppd"]
        row = 0 if line_mvppd <= lines[0] else min(range(len(lines)), key=lambda index: abs(math.log(lines[index] / line_mvppd)))
        if row not in self.regulated:
            self.regulated[row] = plant_module.regulated_swing(self.params, lines[row])
        return self.regulated[row]

    def flip_code(self, line_mvppd, gain_range=0):
        """The first code whose S falls below the regulated swing, where the loop settles."""
        table = plant_module.swing_table(self.params, line_mvppd, gain_range)
        target = self.regulated_swing(line_mvppd)
        return next((code for code in range(plant_module.CODES) if table[code] < target), plant_module.CODES - 1)

    def line_at_code(self, code, gain_range=0):
        """The least line swing whose loop settles at code or above."""
        low, high = self.least_low if not gain_range else self.least, self.params["swing"]["line_mvppd"][-1]
        if self.flip_code(high, gain_range) < code:
            raise plant_module.PlantError(f"no line swing of the {self.name} plant settles at code {code}")
        for _ in range(50):
            middle = math.sqrt(low * high)
            if self.flip_code(middle, gain_range) >= code:
                high = middle
            else:
                low = middle
        return high


def knee_swing(params, gain_range=1):
    """Line swing whose flip code lies in the NEG's high-gain knee, where a code moves the gain 0.14 dB or less.

    The low range's knee lies within RANGE_MARGIN of code 0, where training takes the high range, so the
    case looks for the knee of the high range.
    """
    flip = params["detector"]["flip_mvppd"]
    low_line = params["swing"]["line_mvppd"][0]
    table = plant_module.swing_table(params, low_line, gain_range)
    code = next(c for c in range(255, 0, -1) if table[c] >= flip)
    while code > 4:
        slope = 20 * (math.log10(table[code - 2]) - math.log10(table[code + 2])) / 4
        if slope <= KNEE_DB_PER_CODE:
            return low_line * flip / table[code], code, slope
        code -= 1
    raise plant_module.PlantError("the plant has no high-gain knee of 0.14 dB a code or less")


class Checks:
    def __init__(self):
        self.cases = {}
        self.figures = {}
        self.notes = []

    def case(self, name, conditions):
        failed = [reason for ok, reason in conditions if not ok]
        self.cases[name] = not failed
        for reason in failed:
            self.notes.append(f"miss: {name}: {reason}")

    def figure(self, name, value):
        self.figures[name] = value


def swing_ok(info, line_mvppd, value):
    return training.within(value, info.regulated_swing(line_mvppd), SWING_SHARE)


def trim_tolerance(params, slicer):
    """Codes by which a 64-decision count may stop from the plant's crossing: one, and one more per LSB of noise."""
    lsb = abs(plant_module.threshold_mv(params, slicer, 1) - plant_module.threshold_mv(params, slicer, 0))
    return 1 + math.ceil(params["slicer"]["noise_mv_rms"] / lsb)


def retrains(result):
    return result.registers.get("service", 0) >> RETRAIN_SHIFT


def step_of(result):
    return result.registers.get("status", 0) >> STEP_SHIFT & 7


def quiet(result):
    """A good line: los never rose and the logic never retrained."""
    rises = flag_words(result, "los")
    return [(not rises, f"los rose at {rises}"), (retrains(result) == 0, f"{retrains(result)} retrains")]


def trained(info, result, line_mvppd, offsets=(0.0, 0.0), limit=SETTLE_LIMIT):
    """Conditions of a case that must train: ready, settled in time, S where the plant's detector turns, trims where
    the plant says, and no loss of signal or retrain on the way."""
    params = info.params
    expected = [plant_module.expected_trim(params, name, extra) for name, extra in zip("ab", offsets)]
    found = (result.trim_a, result.trim_b)
    return [
        (result.ready, "not ready"),
        (not (result.cal_fail or result.cal_timeout or result.agc_timeout), "a step failed"),
        (result.settle_words is not None and result.settle_words <= limit,
         f"settled after {result.settle_words} words"),
        (swing_ok(info, line_mvppd, result.s_final_mvppd), f"S {result.s_final_mvppd:.1f} mVppd"),
    ] + [(want is not None and abs(got - want) <= trim_tolerance(params, name),
          f"trim_{name} {got}, plant crossing at {want}") for name, got, want in zip("ab", found, expected)] + quiet(result)


def loss_events(result, drop):
    """The flags of a loss from the word of the drop on: ready's falls and rises, the retrain's word, the range's
    rises, los's rises and later falls, los's first rise and the word from which the code sat pinned at 0."""
    falls = [word for word in flag_words(result, "ready", 0) if word >= drop]
    again = [word for word in flag_words(result, "ready") if word >= drop]
    retrain = falls[0] if falls else None
    rises = flag_words(result, "gain_range")
    los_rises, los_falls = flag_words(result, "los"), flag_words(result, "los", 0)[1:]
    los_rise = los_rises[0] if los_rises else None
    pinned = held_from(result, retrain, 0, los_rise) if retrain is not None and los_rise is not None else None
    return falls, again, retrain, rises, los_rises, los_falls, los_rise, pinned


def lock_at(result, word):
    """prbs_lock as it stood at a word."""
    changes = [value for at, flag, value in result.events if flag == "prbs_lock" and at <= word]
    return bool(changes and changes[-1])


def flag_words(result, name, value=1):
    return [word for word, flag, now in result.events if flag == name and now == value]


def held_from(result, word, code, until):
    """First word from word on at which the code settles at code and stays there up to until, or None."""
    start = None
    for at, now, _, _ in result.trace:
        if at < word or at >= until:
            continue
        if now != code:
            start = None
        elif start is None:
            start = at
    return start


def codes_between(result, first, last):
    """agc_code at every traced word from first up to last."""
    return [code for word, code, _, _ in result.trace if first <= word < last]


def shape_path(result, after=0):
    """The shape codes at the port, in order, from a word on."""
    return [value for word, flag, value in result.events if flag == "shape" and word >= after]


def searched(info, case, result):
    """Conditions of the shaping search: from reset it stepped down from code 3 to the plant's code and holds it."""
    expected = plant_module.expected_shape(training.with_replica(info.params, case.rc_high))
    path = shape_path(result)
    return [
        (result.shape == expected, f"shape {result.shape}, plant's code {expected}"),
        (path == [RESET_SHAPE] + list(range(3, expected - 1, -1)), f"shape went {path}"),
        (result.registers.get("rc_shape") == expected, f"RC_SHAPE reads {result.registers.get('rc_shape')}"),
        (bool(result.registers.get("status", 0) & SHAPE_DONE), "STATUS does not show the search finished"),
    ]


def read_back(result, register, value):
    got = result.registers.get(register)
    return got == value, f"{register.upper()} reads {got}, written {value}"


# cases run on both plants

def both_cases(info):
    """The sweep, the step and the service and register cases, named with the plant's suffix."""
    suffix = info.suffix
    sweep = [60.0 * (800.0 / 60.0) ** (index / (SWEEP - 1)) for index in range(SWEEP)]
    fade_line = info.line_at_code(RANGE_MARGIN + FADE_ABOVE)
    margin_line = info.line_at_code(RANGE_MARGIN - MARGIN_BELOW)
    return [
        Case(name=f"swing_step{suffix}", schedule=[(0, 60.0), (STEP_UP, 800.0), (STEP_DOWN, 60.0)],
             max_words=STEP_END, after_ready_words=None),
        Case(name=f"true_loss{suffix}", schedule=[(0, 300.0), (LOSS_WORD, 0.0)], crosstalk=True,
             max_words=LOSS_END, after_ready_words=None),
        Case(name=f"fade{suffix}", schedule=[(0, fade_line), (FADE_WORD, info.range_line)], max_words=FADE_END,
             after_ready_words=None),
        Case(name=f"step_800_60{suffix}", schedule=[(0, 800.0), (STEP_UP, STEP_LOW)], max_words=STEP_END,
             after_ready_words=None),
        Case(name=f"step_800_below_low{suffix}", schedule=[(0, 800.0), (STEP_UP, info.range_line)],
             writes=[(STEP_CLEAR, "control", COUNTER_CLEAR)], max_words=STEP_END, after_ready_words=None),
        Case(name=f"loss_in_training{suffix}", schedule=[(0, 300.0), (TRAIN_LOSS_WORD, 0.0)]),
        Case(name=f"blanking_fine{suffix}", line_mvppd=300.0, registers={"agc_settle": BLANK_FINE}),
        Case(name=f"blanking_coarse{suffix}", line_mvppd=300.0, registers={"agc_settle": BLANK_COARSE}),
        Case(name=f"range_wait_near_limit{suffix}", line_mvppd=info.range_line,
             registers={"range_wait": NEAR_LIMIT_WAIT}),
        Case(name=f"margin_rise{suffix}", line_mvppd=margin_line),
    ] + [Case(name=f"sweep_{index}{suffix}", line_mvppd=line) for index, line in enumerate(sweep)]


def check_both(info, cases, results, checks):
    suffix = info.suffix

    def result_of(name):
        return results[f"{name}{suffix}"], cases[f"{name}{suffix}"]

    # training over 40 swings
    swept = [result_of(f"sweep_{index}") for index in range(SWEEP)]
    sweep_checks = []
    for result, case in swept:
        line = case.line_mvppd
        sweep_checks += [(ok, f"{line:.1f} mVppd: {reason}") for ok, reason in trained(info, result, line)]
        sweep_checks.append((result.prbs_lock and result.errors == 0, f"{line:.1f} mVppd: lock {result.prbs_lock}, "
                                                                        f"{result.errors} errors"))
    checks.case(f"train_sweep{suffix}", sweep_checks)
    settles = [result.settle_words for result, _ in swept]
    known = [value for value in settles if value is not None]
    checks.figure(f"train_sweep{suffix}_worst_settle_words", max(known) if len(known) == SWEEP else None)
    if known:
        checks.figure(f"train_sweep{suffix}_worst_line_mvppd", swept[settles.index(max(known))][1].line_mvppd)
    checks.figure(f"train_sweep{suffix}_high_range_cases", sum(result.gain_range for result, _ in swept))

    # swing step in service: the range holds and nothing retrains
    step, case = result_of("swing_step")
    again_up = training.settle_after(step, STEP_UP)
    again_down = training.settle_after(step, STEP_DOWN)
    s_up, s_down = step.s_trace[STEP_DOWN - 1], step.s_final_mvppd
    moved = [word for word, flag, _ in step.events if flag == "gain_range" and step.ready_word is not None
             and word > step.ready_word]
    checks.case(f"swing_step{suffix}", [
        (step.ready_word is not None and step.ready_word < STEP_UP, "not ready before the step"),
        (lock_at(step, STEP_UP - 1) and lock_at(step, STEP_DOWN - 1) and step.prbs_lock,
         "lock lost by the end of a swing"),
        (not moved, f"the range moved in service at {moved}"),
        (again_up is not None and again_up < STEP_DOWN, "did not settle again at 800 mVppd"),
        (swing_ok(info, 800.0, s_up), f"S {s_up:.1f} mVppd at 800 mVppd"),
        (again_down is not None, "did not settle again at 60 mVppd"),
        (swing_ok(info, 60.0, s_down), f"S {s_down:.1f} mVppd back at 60 mVppd"),
        (step.ready, "ready dropped"),
        (step.errors == 0, f"{step.errors} errors"),
    ] + quiet(step) + searched(info, case, step))
    checks.figure(f"swing_step{suffix}_up_resettle_words", None if again_up is None else again_up - STEP_UP)
    checks.figure(f"swing_step{suffix}_down_resettle_words", None if again_down is None else again_down - STEP_DOWN)
    checks.figure(f"swing_step{suffix}_gain_range", step.gain_range)

    # true loss in service: one retrain into the high range, the code pins there, los rises and holds into FAULT
    lost, case = result_of("true_loss")
    falls, again, retrain, rises, los_rises, los_falls, los_rise, pinned = loss_events(lost, LOSS_WORD)
    timeouts = flag_words(lost, "agc_timeout")
    limit = AGC_LIMIT + RANGE_WAIT
    checks.case(f"true_loss{suffix}", [
        (lost.ready_word is not None and lost.ready_word < LOSS_WORD, "not ready before the loss"),
        (len(falls) == 1 and not again, f"ready fell at {falls} and rose at {again} after the loss"),
        (retrains(lost) == 1, f"{retrains(lost)} retrains"),
        (len(rises) == 1 and retrain is not None and abs(rises[0] - retrain) <= 1,
         f"the range rose at {rises}, the retrain began at {retrain}"),
        (len(los_rises) == 1 and pinned is not None and LOS_WAIT <= los_rise - pinned <= LOS_WAIT + LOS_MARGIN,
         f"los rose at {los_rises}, the code pinned at 0 in the high range from {pinned}"),
        (not los_falls and lost.los, f"los fell at {los_falls}"),
        (len(timeouts) == 1 and retrain is not None and abs(timeouts[0] - retrain - limit) <= LOS_MARGIN,
         f"agc_timeout at {timeouts}, {limit} words after the retrain began at {retrain} expected"),
        (step_of(lost) == FAULT_STEP, f"step {step_of(lost)} at the end"),
        (lost.registers.get("service", 0) & (LOS | RETRAINING) == LOS, f"SERVICE reads {lost.registers.get('service')}"),
        (lost.code == 0 and lost.gain_range == 1, f"code {lost.code} in range {lost.gain_range} at the end"),
    ] + searched(info, case, lost))
    checks.figure(f"true_loss{suffix}_words_to_retrain", None if retrain is None else retrain - LOSS_WORD)
    checks.figure(f"true_loss{suffix}_words_to_los", None if los_rise is None else los_rise - LOSS_WORD)

    # fade below the range boundary: one retrain, ready falls and rises, no los, data at the end
    faded, case = result_of("fade")
    line_before, line_after = case.schedule[0][1], case.schedule[1][1]
    falls = flag_words(faded, "ready", 0)
    again = [word for word in flag_words(faded, "ready") if word > FADE_WORD]
    rises = flag_words(faded, "gain_range")
    code_before = codes_between(faded, FADE_WORD - 1, FADE_WORD)
    settled_again = training.settle_after(faded, falls[0]) if falls else None
    checks.case(f"fade{suffix}", [
        (faded.ready_word is not None and faded.ready_word < FADE_WORD, "not ready before the fade"),
        (code_before and code_before[0] >= RANGE_MARGIN and not [word for word in rises if word < FADE_WORD],
         f"trained at code {code_before} with the range rising at {rises}, not in the low range above the margin"),
        (len(falls) == 1 and falls[0] > FADE_WORD and len(again) == 1 and again[0] > falls[0],
         f"ready fell at {falls} and rose at {again}"),
        (len(rises) == 1 and falls and abs(rises[0] - falls[0]) <= 1, f"the range rose at {rises}"),
        (retrains(faded) == 1, f"{retrains(faded)} retrains"),
        (not flag_words(faded, "los"), f"los rose at {flag_words(faded, 'los')}"),
        (faded.ready and settled_again is not None, "not settled again"),
        (swing_ok(info, line_after, faded.s_final_mvppd), f"S {faded.s_final_mvppd:.1f} mVppd at the end"),
        (faded.prbs_lock and faded.errors == 0, f"lock {faded.prbs_lock}, {faded.errors} errors"),
    ] + searched(info, case, faded))
    checks.figure(f"fade{suffix}_line_before_mvppd", line_before)
    checks.figure(f"fade{suffix}_line_after_mvppd", line_after)
    checks.figure(f"fade{suffix}_code_before", code_before[0] if code_before else None)
    checks.figure(f"fade{suffix}_retrain_words", None if not falls or not again else again[0] - falls[0])

    # 800 to 60 mVppd in service: a retrain wherever the low range cannot reach 60 mVppd, never los. The
    # second step goes below the low range's reach on every plant, so the retrain is always exercised.
    for name, low in (("step_800_60", STEP_LOW), ("step_800_below_low", info.range_line)):
        stepped, case = result_of(name)
        expected = int(info.least_low > low)
        falls = flag_words(stepped, "ready", 0)
        again = [word for word in flag_words(stepped, "ready") if word > STEP_UP]
        settled_again = training.settle_after(stepped, STEP_UP)
        cleared = [word for word, _, _ in case.writes]
        counted = 0 if cleared else expected
        checks.case(f"{name}{suffix}", [
            (stepped.ready_word is not None and stepped.ready_word < STEP_UP, "not ready before the step"),
            (retrains(stepped) == counted, f"{retrains(stepped)} retrains counted, {counted} expected (the low "
                                           f"range regulates down to {info.least_low:.1f} mVppd)"),
            (len(falls) == expected and len(again) == expected, f"ready fell at {falls} and rose at {again}"),
            (all(falls and again and falls[0] < word < again[0] for word in cleared),
             f"the counters were cleared at {cleared}, outside the retrain from {falls} to {again}"),
            (stepped.gain_range == expected, f"range {stepped.gain_range} at the end"),
            (not flag_words(stepped, "los"), f"los rose at {flag_words(stepped, 'los')}"),
            (stepped.ready and settled_again is not None, "not settled again"),
            (swing_ok(info, low, stepped.s_final_mvppd), f"S {stepped.s_final_mvppd:.1f} mVppd at the end"),
            (stepped.prbs_lock and stepped.errors == 0, f"lock {stepped.prbs_lock}, {stepped.errors} errors"),
        ] + searched(info, case, stepped))
        checks.figure(f"{name}{suffix}_retrains", len(falls))
        checks.figure(f"{name}{suffix}_resettle_words", None if settled_again is None else settled_again - STEP_UP)

    # loss during training: the time-out with the code at 0 ends in FAULT and raises los
    dropped, case = result_of("loss_in_training")
    timeouts = flag_words(dropped, "agc_timeout")
    los_rises = flag_words(dropped, "los")
    start = dropped.train_start_word
    checks.case(f"loss_in_training{suffix}", [
        (start is not None and start < TRAIN_LOSS_WORD and dropped.ready_word is None,
         f"training began at {start} and ready rose at {dropped.ready_word}, the loss came at {TRAIN_LOSS_WORD}"),
        (len(timeouts) == 1 and start is not None and abs(timeouts[0] - start - limit) <= LOS_MARGIN,
         f"agc_timeout at {timeouts}, {limit} words after training began at {start} expected"),
        (dropped.code == 0 and dropped.gain_range == 1, f"code {dropped.code} in range {dropped.gain_range}"),
        (len(los_rises) == 1 and timeouts and 0 <= los_rises[0] - timeouts[0] <= 2,
         f"los rose at {los_rises}, agc_timeout at {timeouts}"),
        (dropped.los and step_of(dropped) == FAULT_STEP, f"los {dropped.los}, step {step_of(dropped)} at the end"),
        (retrains(dropped) == 0, f"{retrains(dropped)} retrains"),
    ] + searched(info, case, dropped))

    # blanking written as each update period less one is held at half the period
    for name, written in (("blanking_fine", BLANK_FINE), ("blanking_coarse", BLANK_COARSE)):
        result, case = result_of(name)
        checks.case(f"{name}{suffix}", trained(info, result, 300.0) + searched(info, case, result)
                    + [read_back(result, "agc_settle", written),
                       read_back(result, "agc_period", FINE_PERIOD << 8 | COARSE_PERIOD)])
        checks.figure(f"{name}{suffix}_settle_words", result.settle_words)

    # RANGE_WAIT near AGC_LIMIT: the time-out grows by the wait, so a range rise still settles
    near, case = result_of("range_wait_near_limit")
    rises = flag_words(near, "gain_range")
    held = codes_between(near, rises[0] + 2, rises[0] + NEAR_LIMIT_WAIT) if rises else []
    checks.case(f"range_wait_near_limit{suffix}", trained(info, near, info.range_line, limit=AGC_LIMIT + NEAR_LIMIT_WAIT)
                + searched(info, case, near)
                + [(len(rises) == 1 and near.ready_word is not None and rises[0] < near.ready_word,
                    f"the range rose at {rises}"),
                   (held and set(held) == {START_CODE}, "the loop moved during the wait"),
                   read_back(near, "range_wait", NEAR_LIMIT_WAIT), read_back(near, "agc_limit", AGC_LIMIT)])
    checks.figure(f"range_wait_near_limit{suffix}_settle_words", near.settle_words)

    # the margin rule: the low range would settle within RANGE_MARGIN of code 0, so the range rises at the
    # coarse search's first reversal, before the code ever reaches 0
    margin, case = result_of("margin_rise")
    rises = flag_words(margin, "gain_range")
    before = codes_between(margin, margin.train_start_word or 0, rises[0]) if rises else []
    checks.case(f"margin_rise{suffix}", trained(info, margin, case.line_mvppd) + searched(info, case, margin)
                + [(len(rises) == 1 and margin.gain_range == 1 and margin.ready_word is not None
                    and rises[0] < margin.ready_word, f"the range rose at {rises}, ends at {margin.gain_range}"),
                   (before and 0 < before[-1] < RANGE_MARGIN and min(before) > 0,
                    f"codes from {max(before, default=None)} down to {min(before, default=None)} before the rise, "
                    f"the last {before[-1] if before else None}")])
    checks.figure(f"margin_rise{suffix}_line_mvppd", case.line_mvppd)
    checks.figure(f"margin_rise{suffix}_rise_code", before[-1] if before else None)
    checks.figure(f"margin_rise{suffix}_settle_words", margin.settle_words)


# cases run on the typical plant alone

def range_change_case(info, registers=None):
    """The geometric mean of the least swings that the two ranges regulate, with 220 mV of front-end offset
    ahead of the DCOC, so the low range rails at code 0 and the range step moves the offset."""
    return Case(name="range_change", line_mvppd=info.range_line, front_offset_raw_mv=RAW_OFFSET_MV,
                registers=registers or {})


def range_change_checks(info, case, ranged):
    """The range rises once during training with the code at 0, the loop holds the start code through the wait,
    and no decision after it is steered the wrong way by the offset step that the DCOC is still taking out."""
    wait = case.registers.get("range_wait", RANGE_WAIT)
    rises = flag_words(ranged, "gain_range")
    rise = rises[0] if rises else None
    before, waited, moved, after = None, [], None, []
    if rise is not None:
        codes = {word: code for word, code, _, _ in ranged.trace}
        before = codes.get(rise - 1)
        waited = [codes.get(word) for word in range(rise + 2, rise + wait)]
        moved = next((word - rise for word in range(rise + 2, ranged.words) if codes.get(word) != START_CODE), None)
        after = codes_between(ranged, rise, ranged.ready_word or ranged.words)
    return (trained(info, ranged, case.line_mvppd) + [
        (len(rises) == 1 and ranged.gain_range == 1, f"range rose at {rises}, ends at {ranged.gain_range}"),
        (rise is not None and ranged.ready_word is not None and rise < ranged.ready_word,
         "range did not rise during training"),
        (before == 0, f"code {before} when the range rose"),
        (all(code == START_CODE for code in waited), "the loop moved during the wait"),
        (moved is not None and moved >= wait, f"the code moved {moved} words after the rise"),
        (after and max(after) <= START_CODE, f"the code rose to {max(after, default=None)} after the range change, "
                                             "against the start code of a line that needs more gain"),
        (ranged.prbs_lock and ranged.errors == 0, f"lock {ranged.prbs_lock}, {ranged.errors} errors"),
        (bool(ranged.registers.get("status", 0) & GAIN_RANGE), "STATUS does not show the high range"),
        (ranged.registers.get("agc_code", 0) >> 8 == 1, "AGC_CODE does not show the high range"),
    ]), rise


def typical_cases(info):
    params = info.params
    mute = params["slicer"]["mute_offset_mv"]
    noise = params["slicer"]["noise_mv_rms"]
    knee_line, _, _ = knee_swing(params)
    # slicer offsets just beyond each end of the trim range
    beyond_low = mute - plant_module.threshold_mv(params, "a", 0) + 8 * noise + 2.0
    beyond_high = mute - plant_module.threshold_mv(params, "b", plant_module.TRIMS - 1) - 8 * noise - 2.0
    overrides = {"shape_override": FORCED_SHAPE,
                 "control": CODE_OVERRIDE | TRIM_OVERRIDE | SHAPE_OVERRIDE | RANGE_OVERRIDE,
                 "code_override": 200 | RANGE_FORCED_HIGH, "trim_override": 10 | 50 << 8, "bias_wait": 256}
    return [Case(name=f"train_{line}", line_mvppd=float(line)) for line in (60, 120, 300, 800)] + [
        Case(name="train_knee", line_mvppd=knee_line),
        Case(name="below_range", line_mvppd=info.least / 2, max_words=16384),
        range_change_case(info),
        Case(name="loss_of_signal", schedule=[(0, 300.0), (LOS_DROP, info.least / 2), (LOS_BACK, 300.0)],
             writes=[(LOS_BACK, "control", COUNTER_CLEAR)], max_words=LOS_END, after_ready_words=None),
        Case(name="blanking_held", line_mvppd=300.0, registers={"agc_settle": BLANK_WRITTEN}),
        Case(name="periods_held", line_mvppd=300.0, registers={"agc_period": 0}),
        Case(name="window_held", line_mvppd=300.0, registers={"agc_settle": WINDOW_WRITTEN}),
        Case(name="cal_fail_low", line_mvppd=300.0, slicer_offset_mv=(beyond_low, 0.0)),
        Case(name="cal_fail_high", line_mvppd=300.0, slicer_offset_mv=(0.0, beyond_high)),
        Case(name="unequal_offsets", line_mvppd=60.0, slicer_offset_mv=(12.0, -9.0)),
        Case(name="front_offset", line_mvppd=60.0, front_offset_raw_mv=RAW_OFFSET_MV),
        Case(name="shape_all_high", line_mvppd=300.0, rc_high=[1, 1, 1, 1]),
        Case(name="shape_all_low", line_mvppd=300.0, rc_high=[0, 0, 0, 0]),
        Case(name="prbs_errors", line_mvppd=300.0, errors_at_words=ERROR_WORDS, max_words=9000,
             after_ready_words=None),
        Case(name="prbs_garbage", line_mvppd=300.0, garbage=GARBAGE_WORD, max_words=GARBAGE_WORD + 500,
             after_ready_words=None),
        Case(name="overrides", line_mvppd=300.0, registers=overrides, max_words=2000, after_ready_words=None),
        Case(name="cal_timeout", line_mvppd=300.0, registers={"cal_limit": 64, "bias_wait": 256}),
        Case(name="restart", line_mvppd=300.0, registers={"bias_wait": 256},
             writes=[(RESTART_WORD, "control", RESTART)], max_words=RESTART_WORD + 3000, after_ready_words=None),
    ]


def check_typical(info, cases, results, checks):
    params = info.params
    shape = plant_module.expected_shape(params)

    # training over the range, in the knee and with a large front-end offset ahead of the DCOC
    for name in ("train_60", "train_120", "train_300", "train_800", "train_knee", "front_offset"):
        checks.case(name, trained(info, results[name], cases[name].line_mvppd)
                    + searched(info, cases[name], results[name]))
        checks.figure(f"{name}_settle_words", results[name].settle_words)
        checks.figure(f"{name}_code", results[name].code)
        checks.figure(f"{name}_gain_range", results[name].gain_range)
        checks.figure(f"{name}_s_mvppd", results[name].s_final_mvppd)
    first = results["train_300"].settle_words
    if first is None or first > TRAIN_300_LIMIT:
        checks.cases["train_300"] = False
        checks.notes.append(f"miss: train_300: settled after {first} words, more than {TRAIN_300_LIMIT}")
    checks.case("unequal_offsets", trained(info, results["unequal_offsets"], 60.0, (12.0, -9.0))
                + searched(info, cases["unequal_offsets"], results["unequal_offsets"]))
    checks.figure("unequal_offsets_trim_a", results["unequal_offsets"].trim_a)
    checks.figure("unequal_offsets_trim_b", results["unequal_offsets"].trim_b)

    # shaping search with the replica slow at every code, which also times each code, and fast at every code
    slow = results["shape_all_high"]
    steps = [word for word, flag, _ in slow.events if flag == "shape"]
    spans = [b - a for a, b in zip(steps[1:], steps[2:])]
    checks.case("shape_all_high", trained(info, slow, 300.0) + searched(info, cases["shape_all_high"], slow)
                + [(len(spans) == 3 and all(span in SHAPE_STEP_WORDS for span in spans), f"codes held {spans} words")])
    checks.figure("shape_all_high_last_code_word", steps[-1] if steps else None)
    fast = results["shape_all_low"]
    checks.case("shape_all_low", trained(info, fast, 300.0) + searched(info, cases["shape_all_low"], fast))

    # range change during training: the code rails at 0 in the low range, the range rises, the loop holds at
    # the start code through the wait while the DCOC takes out the offset step, then trains in the high range
    ranged = results["range_change"]
    conditions, rise = range_change_checks(info, cases["range_change"], ranged)
    checks.case("range_change", conditions + searched(info, cases["range_change"], ranged))
    checks.figure("range_change_line_mvppd", info.range_line)
    checks.figure("range_change_rise_words", None if rise is None else rise - ranged.train_start_word)
    checks.figure("range_change_settle_words", ranged.settle_words)
    checks.figure("range_change_code", ranged.code)

    # loss of signal: a swing below both ranges retrains once into the high range, pins there and raises los,
    # then comes back inside the retrain's time, so los falls and the retrain settles. The data are lost
    # while ready still stands, so the counters are cleared as the swing returns and must stay clean after.
    lost = results["loss_of_signal"]
    falls, again, retrain, rises, los_rises, los_falls, los_rise, pinned = loss_events(lost, LOS_DROP)
    checks.case("loss_of_signal", [
        (lost.ready_word is not None and lost.ready_word < LOS_DROP, "not ready before the drop"),
        (len(falls) == 1 and falls[0] < LOS_BACK, f"ready fell at {falls}"),
        (len(again) == 1 and retrain is not None and again[0] > LOS_BACK, f"ready rose again at {again}"),
        (retrains(lost) == 0, f"{retrains(lost)} retrains after the counter clear"),
        (len(rises) == 1 and retrain is not None and abs(rises[0] - retrain) <= 1,
         f"the range rose at {rises}, the retrain began at {retrain}"),
        (len(los_rises) == 1 and pinned is not None and los_rise < LOS_BACK
         and LOS_WAIT <= los_rise - pinned <= LOS_WAIT + LOS_MARGIN,
         f"los rose at {los_rises}, the code pinned at 0 in the high range from {pinned}"),
        (len(los_falls) == 1 and LOS_BACK <= los_falls[0] <= LOS_END and not lost.los, f"los fell at {los_falls}"),
        (lost.ready and lost.gain_range == 1, f"ready {lost.ready} in range {lost.gain_range} at the end"),
        (swing_ok(info, 300.0, lost.s_final_mvppd), f"S {lost.s_final_mvppd:.1f} mVppd at the end"),
        (lock_at(lost, LOS_DROP - 1) and lost.prbs_lock and lost.errors == 0,
         f"lock {lock_at(lost, LOS_DROP - 1)} before the drop and {lost.prbs_lock} at the end, {lost.errors} errors"),
    ] + searched(info, cases["loss_of_signal"], lost))
    checks.figure("loss_of_signal_words_to_retrain", None if retrain is None else retrain - LOS_DROP)
    checks.figure("loss_of_signal_words_to_los", None if los_rise is None else los_rise - LOS_DROP)
    checks.figure("loss_of_signal_pinned_to_los", None if los_rise is None or pinned is None else los_rise - pinned)

    # a blanking written above both update periods is held below them
    held = results["blanking_held"]
    checks.case("blanking_held", trained(info, held, 300.0) + searched(info, cases["blanking_held"], held)
                + [(held.registers.get("agc_code") not in (None, 0), "the code ran to 0"),
                   read_back(held, "agc_settle", BLANK_WRITTEN)])
    checks.figure("blanking_held_settle_words", held.settle_words)

    # update periods written as 0 run at 4 words, and a settling window of 0 runs as 2 updates
    for name, register, written in (("periods_held", "agc_period", 0), ("window_held", "agc_settle", WINDOW_WRITTEN)):
        result = results[name]
        checks.case(name, trained(info, result, 300.0, limit=AGC_LIMIT) + searched(info, cases[name], result)
                    + [read_back(result, register, written)])
        checks.figure(f"{name}_settle_words", result.settle_words)

    # steps that cannot succeed; a time-out with the code pinned raises los
    below = results["below_range"]
    timeouts, los_rises = flag_words(below, "agc_timeout"), flag_words(below, "los")
    checks.case("below_range", [(below.agc_timeout, "no agc_timeout"), (not below.ready, "ready"),
                                (below.code == 0, f"code {below.code}, not pinned at 0"),
                                (below.gain_range == 1, "the range did not rise"),
                                (len(los_rises) == 1 and timeouts and 0 <= los_rises[0] - timeouts[0] <= 2
                                 and below.los, f"los rose at {los_rises}, agc_timeout at {timeouts}")]
                + searched(info, cases["below_range"], below))
    for name in ("cal_fail_low", "cal_fail_high"):
        result = results[name]
        checks.case(name, [(result.cal_fail, "no cal_fail"), (not result.ready, "ready"),
                           (not result.los, "los after a calibration failure")]
                    + searched(info, cases[name], result))
    timeout = results["cal_timeout"]
    checks.case("cal_timeout", [(timeout.cal_timeout, "no cal_timeout"), (not timeout.ready, "ready")]
                + searched(info, cases["cal_timeout"], timeout))

    # PRBS7 checker, gearbox and register overrides
    clean = results["train_60"]
    checks.case("prbs_lock_clean", [(clean.prbs_lock, "no lock"), (clean.errors == 0, f"{clean.errors} errors"),
                                    (clean.bits > 0, "no bits counted")])
    hit = results["prbs_errors"]
    drops = [word for word, flag, value in hit.events if flag == "prbs_lock" and not value]
    checks.case("prbs_errors", [(hit.prbs_lock and not drops, "lost lock"),
                                (hit.errors == len(ERROR_WORDS), f"{hit.errors} errors counted")]
                + quiet(hit) + searched(info, cases["prbs_errors"], hit))
    checks.figure("prbs_errors_counted", hit.errors)
    garbage = results["prbs_garbage"]
    locked = [word for word, flag, value in garbage.events if flag == "prbs_lock" and value]
    checks.case("prbs_garbage", [(bool(locked) and locked[0] < GARBAGE_WORD, "no lock before the garbage"),
                                 (not garbage.prbs_lock, "still locked on garbage")]
                + quiet(garbage) + searched(info, cases["prbs_garbage"], garbage))
    checks.case("gearbox_order", [(clean.gearbox_latency is not None and clean.gearbox_words >= 64,
                                   "words do not hold the bytes in order, oldest bit in word[0]")])
    forced = results["overrides"]
    checks.case("overrides", [
        ((forced.code, forced.trim_a, forced.trim_b, forced.gain_range) == (200, 10, 50, 1),
         f"outputs {forced.code}, {forced.trim_a}, {forced.trim_b}, range {forced.gain_range}"),
        (not any(flag == "pa_mute" for _, flag, _ in forced.events), "calibrated over forced trims"),
        (shape_path(forced) == [RESET_SHAPE, 3, FORCED_SHAPE], f"shape went {shape_path(forced)}, the search reached the port"),
    ])

    again = results["restart"]
    readies = [word for word, flag, value in again.events if flag == "ready"]
    mutes = [word for word, flag, value in again.events if flag == "pa_mute" and value]
    # a search that keeps code 3 leaves the port still
    search = list(range(3, shape - 1, -1)) if shape < 3 else []
    checks.case("restart", [
        (len(readies) == 3 and readies[0] < RESTART_WORD < readies[1], "ready did not drop at the restart"),
        (len(mutes) == 2 and mutes[1] > RESTART_WORD, "no second calibration"),
        (again.ready, "not ready again"),
        (shape_path(again, RESTART_WORD) == search, f"shape went {shape_path(again, RESTART_WORD)} after the restart"),
        (again.shape == shape and again.registers.get("rc_shape") == shape, f"shape {again.shape} after the restart"),
        (bool(again.registers.get("status", 0) & training.BIAS_DONE), "STATUS[6] does not show the bias wait over"),
    ] + quiet(again))
    return clean


def run_plant(info, cases, folder):
    return {result.name: result for result in training.run(info.params, cases, folder, jobs=JOBS)}


def main():
    start = time.process_time()
    # SABAGC_PLANT names another typical plant file, to try the logic on it
    typical = PlantInfo("typical", "", plant_module.load(Path(os.environ.get("SABAGC_PLANT", training.TYPICAL_PLANT))))
    slow = PlantInfo("ss_low_rc", SS_LOW_RC, plant_module.load(SS_LOW_RC_PLANT))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")) / "logic"
    for info in (typical, slow):
        print(f"{info.name} plant: flip {info.params['detector']['flip_mvppd']} mVppd, least regulated swing "
              f"{info.least_low:.1f} mVppd in the low range and {info.least:.1f} mVppd in the high range, "
              f"shape code {plant_module.expected_shape(info.params)}")
    knee_line, knee_code, knee_slope = knee_swing(typical.params)
    print(f"knee case {knee_line:.1f} mVppd near code {knee_code} at {knee_slope:.3f} dB a code")

    typical_list = typical_cases(typical) + both_cases(typical)
    slow_list = both_cases(slow)
    typical_by_name = {case.name: case for case in typical_list}
    slow_by_name = {case.name: case for case in slow_list}
    results = run_plant(typical, typical_list, folder / "typical")
    slow_results = run_plant(slow, slow_list, folder / "ss_low_rc")
    unknown_bits, unknown = training.reset_test(folder / "typical")

    checks = Checks()
    clean = check_typical(typical, typical_by_name, results, checks)
    check_both(typical, typical_by_name, results, checks)
    check_both(slow, slow_by_name, slow_results, checks)

    if os.environ.get("SIGNOFF_DIR"):
        training.plot_trace(clean, Path(os.environ["SIGNOFF_DIR"]) / "training_60.png")
        training.plot_trace(results["swing_step"], Path(os.environ["SIGNOFF_DIR"]) / "swing_step.png")
        training.plot_trace(results["fade"], Path(os.environ["SIGNOFF_DIR"]) / "fade.png")

    for note in checks.notes:
        print(note)
    if unknown:
        print("unknown after reset: " + " ".join(unknown))
    for name, ok in checks.cases.items():
        print(f"case_{name}_pass = {int(ok)}")
    for name, value in checks.figures.items():
        if value is not None:
            print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"reset_unknown_bits = {unknown_bits}")
    print(f"failures = {sum(not ok for ok in checks.cases.values())}")


if __name__ == "__main__":
    try:
        main()
    except (plant_module.PlantError, training.TrainingError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
