#!/usr/bin/env python3
"""Logic bench: the lane logic closed around the typical plant in Icarus, every case checked here."""

import math
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sabagc import plant as plant_module                   # noqa: E402
from sabagc import training                                # noqa: E402
from sabagc.training import (CODE_OVERRIDE, GAIN_RANGE, LOS, RANGE_FORCED_HIGH, RANGE_OVERRIDE, RESTART,  # noqa: E402
                             SHAPE_DONE, SHAPE_OVERRIDE, TRIM_OVERRIDE, Case)

SETTLE_LIMIT = 4096          # words of training, the training row
SWING_SHARE = 0.10           # S within 10 % of where the plant's detector turns
KNEE_DB_PER_CODE = 0.14
STEP_UP, STEP_DOWN, STEP_END = 8000, 12000, 16000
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
START_CODE = 128
RANGE_WAIT = 1536
LOS_WAIT = 1024
LOS_MARGIN = 8               # words from the code reaching its end to los, beyond LOS_WAIT
LOS_DROP, LOS_BACK, LOS_END = 8000, 12000, 13000
LOS_LINE = 15.0
BLANK_WRITTEN = 0xC4FF       # blanking of 255 words, window and run at their defaults


def knee_swing(params):
    """Line swing whose flip code lies in the NEG's high-gain knee, where a code moves the gain 0.14 dB or less."""
    flip = params["detector"]["flip_mvppd"]
    low_line = params["swing"]["line_mvppd"][0]
    table = plant_module.swing_table(params, low_line)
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


def swing_ok(params, line_mvppd, value):
    return training.within(value, plant_module.regulated_swing(params, line_mvppd), SWING_SHARE)


def trim_tolerance(params, slicer):
    """Codes by which a 64-decision count may stop from the plant's crossing: one, and one more per LSB of noise."""
    lsb = abs(plant_module.threshold_mv(params, slicer, 1) - plant_module.threshold_mv(params, slicer, 0))
    return 1 + math.ceil(params["slicer"]["noise_mv_rms"] / lsb)


def trained(params, result, line_mvppd, offsets=(0.0, 0.0)):
    """Conditions of a case that must train: ready, settled in time, S where the plant's detector turns, trims where
    the plant says."""
    expected = [plant_module.expected_trim(params, name, extra) for name, extra in zip("ab", offsets)]
    found = (result.trim_a, result.trim_b)
    return [
        (result.ready, "not ready"),
        (not (result.cal_fail or result.cal_timeout or result.agc_timeout), "a step failed"),
        (result.settle_words is not None and result.settle_words <= SETTLE_LIMIT,
         f"settled after {result.settle_words} words"),
        (swing_ok(params, line_mvppd, result.s_final_mvppd), f"S {result.s_final_mvppd:.1f} mVppd"),
    ] + [(want is not None and abs(got - want) <= trim_tolerance(params, name),
          f"trim_{name} {got}, plant crossing at {want}") for name, got, want in zip("ab", found, expected)]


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


def shape_path(result, after=0):
    """The shape codes at the port, in order, from a word on."""
    return [value for word, flag, value in result.events if flag == "shape" and word >= after]


def searched(params, case, result):
    """Conditions of the shaping search: from reset it stepped down from code 3 to the plant's code and holds it."""
    expected = plant_module.expected_shape(training.with_replica(params, case.rc_high))
    path = shape_path(result)
    return [
        (result.shape == expected, f"shape {result.shape}, plant's code {expected}"),
        (path == [RESET_SHAPE] + list(range(3, expected - 1, -1)), f"shape went {path}"),
        (result.registers.get("rc_shape") == expected, f"RC_SHAPE reads {result.registers.get('rc_shape')}"),
        (bool(result.registers.get("status", 0) & SHAPE_DONE), "STATUS does not show the search finished"),
    ]


def main():
    start = time.process_time()
    # SABAGC_PLANT names another plant file, to try the logic on it
    params = plant_module.load(Path(os.environ.get("SABAGC_PLANT", training.TYPICAL_PLANT)))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")) / "logic"
    flip = params["detector"]["flip_mvppd"]
    noise = params["slicer"]["noise_mv_rms"]
    mute = params["slicer"]["mute_offset_mv"]
    least = plant_module.least_regulated_swing(params)
    least_low = plant_module.least_regulated_swing(params, gain_range=0)
    range_line = math.sqrt(least * least_low)
    knee_line, knee_code, knee_slope = knee_swing(params)
    shape = plant_module.expected_shape(params)
    sweep = [60.0 * (800.0 / 60.0) ** (index / (SWEEP - 1)) for index in range(SWEEP)]
    print(f"plant: flip {flip} mVppd, least regulated swing {least_low:.1f} mVppd in the low range and "
          f"{least:.1f} mVppd in the high range, knee case {knee_line:.1f} mVppd near code {knee_code} at "
          f"{knee_slope:.3f} dB a code, shape code {shape}")

    # slicer offsets just beyond each end of the trim range
    beyond_low = mute - plant_module.threshold_mv(params, "a", 0) + 8 * noise + 2.0
    beyond_high = mute - plant_module.threshold_mv(params, "b", plant_module.TRIMS - 1) - 8 * noise - 2.0
    overrides = {"shape_override": FORCED_SHAPE,
                 "control": CODE_OVERRIDE | TRIM_OVERRIDE | SHAPE_OVERRIDE | RANGE_OVERRIDE,
                 "code_override": 200 | RANGE_FORCED_HIGH, "trim_override": 10 | 50 << 8, "bias_wait": 256}

    cases = [Case(name=f"train_{line}", line_mvppd=float(line)) for line in (60, 120, 300, 800)] + [
        Case(name="train_knee", line_mvppd=knee_line),
        Case(name="swing_step", schedule=[(0, 60.0), (STEP_UP, 800.0), (STEP_DOWN, 60.0)],
             max_words=STEP_END, after_ready_words=None),
        Case(name="below_range", line_mvppd=least / 2, max_words=16384),
        Case(name="range_change", line_mvppd=range_line, front_offset_raw_mv=RAW_OFFSET_MV),
        Case(name="loss_of_signal", schedule=[(0, 300.0), (LOS_DROP, LOS_LINE), (LOS_BACK, 300.0)],
             max_words=LOS_END, after_ready_words=None),
        Case(name="blanking_held", line_mvppd=300.0, registers={"agc_settle": BLANK_WRITTEN}),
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
    ] + [Case(name=f"sweep_{index}", line_mvppd=line) for index, line in enumerate(sweep)]
    cases_by_name = {case.name: case for case in cases}
    results = {result.name: result for result in training.run(params, cases, folder, jobs=JOBS)}
    unknown_bits, unknown = training.reset_test(folder)
    checks = Checks()

    # training over the range, in the knee and with a large front-end offset ahead of the DCOC
    for name in ("train_60", "train_120", "train_300", "train_800", "train_knee", "front_offset"):
        checks.case(name, trained(params, results[name], cases_by_name[name].line_mvppd)
                    + searched(params, cases_by_name[name], results[name]))
        checks.figure(f"{name}_settle_words", results[name].settle_words)
        checks.figure(f"{name}_code", results[name].code)
        checks.figure(f"{name}_s_mvppd", results[name].s_final_mvppd)
    first = results["train_300"].settle_words
    if first is None or first > TRAIN_300_LIMIT:
        checks.cases["train_300"] = False
        checks.notes.append(f"miss: train_300: settled after {first} words, more than {TRAIN_300_LIMIT}")
    checks.case("unequal_offsets", trained(params, results["unequal_offsets"], 60.0, (12.0, -9.0))
                + searched(params, cases_by_name["unequal_offsets"], results["unequal_offsets"]))
    checks.figure("unequal_offsets_trim_a", results["unequal_offsets"].trim_a)
    checks.figure("unequal_offsets_trim_b", results["unequal_offsets"].trim_b)

    # shaping search with the replica slow at every code, which also times each code, and fast at every code
    slow = results["shape_all_high"]
    steps = [word for word, flag, _ in slow.events if flag == "shape"]
    spans = [b - a for a, b in zip(steps[1:], steps[2:])]
    checks.case("shape_all_high", trained(params, slow, 300.0) + searched(params, cases_by_name["shape_all_high"], slow)
                + [(len(spans) == 3 and all(span in SHAPE_STEP_WORDS for span in spans), f"codes held {spans} words")])
    checks.figure("shape_all_high_last_code_word", steps[-1] if steps else None)
    fast = results["shape_all_low"]
    checks.case("shape_all_low", trained(params, fast, 300.0) + searched(params, cases_by_name["shape_all_low"], fast))

    # swing step in service
    step = results["swing_step"]
    again_up = training.settle_after(step, STEP_UP)
    again_down = training.settle_after(step, STEP_DOWN)
    s_up, s_down = step.s_trace[STEP_DOWN - 1], step.s_final_mvppd
    checks.case("swing_step", [
        (step.ready_word is not None and step.ready_word < STEP_UP, "not ready before the step"),
        (lock_at(step, STEP_UP - 1) and lock_at(step, STEP_DOWN - 1) and step.prbs_lock,
         "lock lost by the end of a swing"),
        (step.gain_range == 0, "the range moved in service"),
        (again_up is not None and again_up < STEP_DOWN, "did not settle again at 800 mVppd"),
        (swing_ok(params, 800.0, s_up), f"S {s_up:.1f} mVppd at 800 mVppd"),
        (again_down is not None, "did not settle again at 60 mVppd"),
        (swing_ok(params, 60.0, s_down), f"S {s_down:.1f} mVppd back at 60 mVppd"),
        (step.ready, "ready dropped"),
    ] + searched(params, cases_by_name["swing_step"], step))
    checks.figure("swing_step_up_resettle_words", None if again_up is None else again_up - STEP_UP)
    checks.figure("swing_step_down_resettle_words", None if again_down is None else again_down - STEP_DOWN)
    checks.figure("swing_step_errors", step.errors)

    # training over 40 swings
    swept = [results[f"sweep_{index}"] for index in range(SWEEP)]
    sweep_checks = []
    for line, result in zip(sweep, swept):
        sweep_checks += [(ok, f"{line:.1f} mVppd: {reason}") for ok, reason in trained(params, result, line)]
        sweep_checks.append((result.prbs_lock and result.errors == 0, f"{line:.1f} mVppd: lock {result.prbs_lock}, "
                                                                        f"{result.errors} errors"))
    checks.case("train_sweep", sweep_checks)
    settles = [result.settle_words for result in swept if result.settle_words is not None]
    checks.figure("train_sweep_worst_settle_words", max(settles) if len(settles) == SWEEP else None)
    checks.figure("train_sweep_worst_line_mvppd",
                  sweep[[result.settle_words for result in swept].index(max(settles))] if settles else None)

    # range change during training: the code rails at 0 in the low range, the range rises, the loop holds at
    # the start code through the wait while the DCOC takes out the offset step, then trains in the high range
    ranged = results["range_change"]
    rises = flag_words(ranged, "gain_range")
    rise = rises[0] if rises else None
    before, waited, moved = None, [], None
    if rise is not None:
        codes = {word: code for word, code, _, _ in ranged.trace}
        before = codes.get(rise - 1)
        waited = [codes.get(word) for word in range(rise + 2, rise + RANGE_WAIT)]
        moved = next((word - rise for word in range(rise + 2, ranged.words) if codes.get(word) != START_CODE), None)
    checks.case("range_change", trained(params, ranged, range_line) + searched(params, cases_by_name["range_change"], ranged)
                + [(len(rises) == 1 and ranged.gain_range == 1, f"range rose at {rises}, ends at {ranged.gain_range}"),
                   (rise is not None and ranged.ready_word is not None and rise < ranged.ready_word,
                    "range did not rise during training"),
                   (before == 0, f"code {before} when the range rose"),
                   (waited and all(code == START_CODE for code in waited), "the loop moved during the wait"),
                   (moved is not None and moved >= RANGE_WAIT, f"the code moved {moved} words after the rise"),
                   (ranged.prbs_lock and ranged.errors == 0, f"lock {ranged.prbs_lock}, {ranged.errors} errors"),
                   (bool(ranged.registers.get("status", 0) & GAIN_RANGE), "STATUS does not show the high range"),
                   (ranged.registers.get("agc_code", 0) >> 8 == 1, "AGC_CODE does not show the high range")])
    checks.figure("range_change_line_mvppd", range_line)
    checks.figure("range_change_rise_words", None if rise is None else rise - ranged.train_start_word)
    checks.figure("range_change_settle_words", ranged.settle_words)
    checks.figure("range_change_code", ranged.code)

    # loss of signal in service: ready and lock hold, because S at code 0 still opens the slicers, and los
    # follows the code's time at its end
    lost = results["loss_of_signal"]
    pinned = held_from(lost, LOS_DROP, 0, LOS_BACK)
    los_rises, los_falls = flag_words(lost, "los"), flag_words(lost, "los", 0)
    los_rise = los_rises[0] if los_rises else None
    checks.case("loss_of_signal", [
        (lost.ready_word is not None and lost.ready_word < LOS_DROP, "not ready before the drop"),
        (pinned is not None and pinned < LOS_BACK - LOS_WAIT, f"the code pinned at 0 from word {pinned}"),
        (len(los_rises) == 1 and pinned is not None and los_rise is not None
         and LOS_WAIT <= los_rise - pinned <= LOS_WAIT + LOS_MARGIN,
         f"los rose at {los_rises}, the code pinned at {pinned}"),
        (los_rise is not None and any(LOS_BACK <= word <= LOS_END for word in los_falls) and not lost.los,
         f"los fell at {los_falls[1:]}"),
        (not any(flag == "ready" and not value for _, flag, value in lost.events), "ready dropped"),
        (lock_at(lost, LOS_BACK - 1) and lost.prbs_lock and lost.errors == 0,
         f"lock {lock_at(lost, LOS_BACK - 1)} at 15 mVppd, {lost.errors} errors"),
        (lost.gain_range == 0 and len(flag_words(lost, "gain_range")) == 0, "the range moved in service"),
    ] + searched(params, cases_by_name["loss_of_signal"], lost))
    checks.figure("loss_of_signal_words_to_los", None if los_rise is None else los_rise - LOS_DROP)
    checks.figure("loss_of_signal_pinned_to_los", None if los_rise is None or pinned is None else los_rise - pinned)

    # a blanking written above both update periods is held below them
    held = results["blanking_held"]
    checks.case("blanking_held", trained(params, held, 300.0) + searched(params, cases_by_name["blanking_held"], held)
                + [(held.registers.get("agc_code") not in (None, 0), "the code ran to 0")])
    checks.figure("blanking_held_settle_words", held.settle_words)

    # steps that cannot succeed
    below = results["below_range"]
    checks.case("below_range", [(below.agc_timeout, "no agc_timeout"), (not below.ready, "ready"),
                                (below.code == 0, f"code {below.code}, not pinned at 0"),
                                (below.gain_range == 1, "the range did not rise")]
                + searched(params, cases_by_name["below_range"], below))
    for name in ("cal_fail_low", "cal_fail_high"):
        result = results[name]
        checks.case(name, [(result.cal_fail, "no cal_fail"), (not result.ready, "ready")]
                    + searched(params, cases_by_name[name], result))
    timeout = results["cal_timeout"]
    checks.case("cal_timeout", [(timeout.cal_timeout, "no cal_timeout"), (not timeout.ready, "ready")]
                + searched(params, cases_by_name["cal_timeout"], timeout))

    # PRBS7 checker, gearbox and register overrides
    clean = results["train_60"]
    checks.case("prbs_lock_clean", [(clean.prbs_lock, "no lock"), (clean.errors == 0, f"{clean.errors} errors"),
                                    (clean.bits > 0, "no bits counted")])
    hit = results["prbs_errors"]
    drops = [word for word, flag, value in hit.events if flag == "prbs_lock" and not value]
    checks.case("prbs_errors", [(hit.prbs_lock and not drops, "lost lock"),
                                (hit.errors == len(ERROR_WORDS), f"{hit.errors} errors counted")]
                + searched(params, cases_by_name["prbs_errors"], hit))
    checks.figure("prbs_errors_counted", hit.errors)
    garbage = results["prbs_garbage"]
    locked = [word for word, flag, value in garbage.events if flag == "prbs_lock" and value]
    checks.case("prbs_garbage", [(bool(locked) and locked[0] < GARBAGE_WORD, "no lock before the garbage"),
                                 (not garbage.prbs_lock, "still locked on garbage")]
                + searched(params, cases_by_name["prbs_garbage"], garbage))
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
    ])

    if os.environ.get("SIGNOFF_DIR"):
        training.plot_trace(clean, Path(os.environ["SIGNOFF_DIR"]) / "training_60.png")
        training.plot_trace(step, Path(os.environ["SIGNOFF_DIR"]) / "swing_step.png")

    for note in checks.notes:
        print(note)
    if unknown:
        print("unknown after reset: " + " ".join(unknown))
    for name, passed in checks.cases.items():
        print(f"case_{name}_pass = {int(passed)}")
    for name, value in checks.figures.items():
        if value is not None:
            print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"reset_unknown_bits = {unknown_bits}")
    print(f"failures = {sum(not passed for passed in checks.cases.values())}")


if __name__ == "__main__":
    try:
        main()
    except (plant_module.PlantError, training.TrainingError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
