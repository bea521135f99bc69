"""Training of the lane logic around the plant, in cocotb on Icarus."""

import json
import logging
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import plant as plant_module

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "bench/logic"
MODULES = ["sequencer", "offset_cal", "shape_cal", "range_ctl", "agc_loop", "los_detect", "gearbox", "prbs7_check",
           "regs", "sabagc_logic"]
TOPLEVEL = "tb_logic"

# the typical plant that the logic bench runs on
TYPICAL_PLANT = ROOT / "tests/cases/plant_tt.toml"

# RANGE_MARGIN's reset value in codes, which the model turns into dB at each corner
RANGE_MARGIN = 61

REGISTERS = {
    "control": 0x00, "code_override": 0x01, "trim_override": 0x02, "bias_wait": 0x03, "agc_start": 0x04,
    "agc_period": 0x05, "agc_step": 0x06, "agc_settle": 0x07, "cal_limit": 0x08, "agc_limit": 0x09,
    "shape_override": 0x0A, "range_wait": 0x0B, "los_wait": 0x0C, "range_margin": 0x0D, "status": 0x10,
    "agc_code": 0x11, "cal_trims": 0x12, "settle_words": 0x13, "errors": 0x14, "bits_low": 0x15, "bits_high": 0x16,
    "rc_shape": 0x17, "service": 0x18,
}
RESTART, COUNTER_CLEAR, CODE_OVERRIDE, TRIM_OVERRIDE, SHAPE_OVERRIDE, RANGE_OVERRIDE = 1, 2, 4, 8, 16, 32
RANGE_FORCED_HIGH = 1 << 8   # CODE_OVERRIDE bit
# STATUS bits and fields
BIAS_DONE = 1 << 6
STEP_SHIFT = 11
FAULT_STEP = 4
SHAPE_DONE = 1 << 14
GAIN_RANGE = 1 << 15
# SERVICE bits and fields
LOS = 1 << 0
RETRAINING = 1 << 1
RETRAIN_SHIFT = 8

# fields of the testbench's packed lane vector: (lowest bit, width)
LANE_FIELDS = {
    "agc_code": (0, 8), "trim_a": (8, 6), "trim_b": (14, 6), "pa_mute": (20, 1), "ready": (21, 1),
    "cal_fail": (22, 1), "cal_timeout": (23, 1), "agc_settled": (24, 1), "agc_timeout": (25, 1),
    "prbs_lock": (26, 1), "word": (27, 16), "shape": (43, 2), "gain_range": (45, 1), "los": (46, 1),
}


class TrainingError(RuntimeError):
    pass


def with_replica(params, rc_high):
    """The plant parameters with the replica's table replaced, when a case gives one."""
    return params if rc_high is None else params | {"rccal": {"high": list(rc_high)}}


@dataclass
class Case:
    name: str
    line_mvppd: float | None = None
    schedule: list | None = None             # [(word, line_mvppd), ...], words from rst_n release
    slicer_offset_mv: tuple = (0.0, 0.0)
    front_offset_raw_mv: float = 0.0
    errors_at_words: tuple = ()
    garbage: bool | int = False              # True, or the word from which the data is garbage
    max_words: int = 16384
    seed: int = 1
    cm_tau_ns: float = plant_module.CM_TAU_NS
    rc_high: list | None = None              # the replica's rc_high at shape codes 0 to 3, over the plant's table
    range_offset_ratio: float = plant_module.RANGE_OFFSET_RATIO
    crosstalk: bool = False                  # aggressors keep running below the table's least line swing
    # Register writes land in the first words of the bias wait, because the registers are held in
    # reset with the rest of the logic until rst_n is released.
    registers: dict = field(default_factory=dict)
    writes: list = field(default_factory=list)        # [(word, register, value), ...] in service
    after_ready_words: int | None = 256      # words run after ready or a failed step, None runs to max_words


@dataclass
class Result:
    name: str
    ready: bool
    agc_settled: bool
    settle_words: int | None
    agc_timeout: bool
    cal_fail: bool
    code: int
    trim_a: int
    trim_b: int
    s_final_mvppd: float
    trace: list                              # (word, agc_code, pd_high, h)
    prbs_lock: bool
    errors: int
    cal_timeout: bool = False
    bits: int = 0
    words: int = 0
    line_mvppd: float = 0.0
    train_start_word: int | None = None
    ready_word: int | None = None
    events: list = field(default_factory=list)        # (word, flag, value) at every change of a flag
    s_trace: list = field(default_factory=list)       # S in mVppd at each trace word
    gearbox_latency: int | None = None                # cycles, None when no word order matched
    gearbox_words: int = 0
    registers: dict = field(default_factory=dict)     # read back at the end
    shape: int | None = None
    gain_range: int = 0                               # at the end, 1 for the high range
    los: bool = False


def logic_outputs():
    """(name, width) of every output of the logic's top, read from its source."""
    text = (RTL / "sabagc_logic.sv").read_text()
    ports = [(name, int(high) - int(low) + 1 if high else 1)
             for high, low, name in re.findall(r"output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text)]
    if not ports:
        raise TrainingError("no outputs found in rtl/sabagc_logic.sv")
    return ports


def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise TrainingError(f"cocotb is not installed: {error}") from None
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise TrainingError("Icarus Verilog (iverilog, vvp) is not installed")
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.log.setLevel(logging.ERROR)
    return runner


def build(folder):
    """Compiles the logic and its testbench into folder/sim_build, once per folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [RTL / f"{name}.sv" for name in MODULES] + [BENCH / f"{TOPLEVEL}.sv"]
    for source in sources:
        if not source.is_file():
            raise TrainingError(f"{source} is missing")
    runner = _runner()
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"the logic does not build ({error}), see {folder / 'build.log'}") from None
    return runner


def _simulate(folder, module, job, name):
    runner = _runner()
    job_file = folder / f"{name}.json"
    job_file.write_text(json.dumps(job))
    try:
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(folder / f"{name}.xml"),
                    log_file=folder / f"{name}.log",
                    extra_env={"SABAGC_JOB": str(job_file), "COCOTB_LOG_LEVEL": "WARNING"})
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"the simulator failed ({error}), see {folder / f'{name}.log'}") from None


def _case_dict(case):
    values = asdict(case)
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", case.name):
        raise TrainingError(f"case name {case.name!r} must be a plain file name")
    unknown = (set(case.registers) | {name for _, name, _ in case.writes}) - set(REGISTERS)
    if unknown:
        raise TrainingError(f"case {case.name}: unknown registers {sorted(unknown)}")
    if case.rc_high is not None:
        try:
            plant_module.replica_highs(with_replica({}, case.rc_high), f"case {case.name}")
        except plant_module.PlantError as error:
            raise TrainingError(str(error)) from None
    return values


def run(params, cases, folder, jobs=1):
    """Trains the logic on the plant for every case. Results in the order of the cases."""
    plant_module.check(params)
    folder = Path(folder)
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise TrainingError("case names must differ")
    dicts = [_case_dict(case) for case in cases]
    build(folder)
    results = folder / "results"
    results.mkdir(exist_ok=True)
    for name in names:
        (results / f"{name}.json").unlink(missing_ok=True)

    groups = [dicts[index::jobs] for index in range(min(jobs, len(dicts)))]
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        runs = [pool.submit(_simulate, folder, "test_training",
                            {"params": params, "cases": group, "results": str(results)}, f"train{index}")
                for index, group in enumerate(groups)]
        for future in runs:
            future.result()

    return [read_result(results / f"{name}.json", name) for name in names]


def read_result(path, name):
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TrainingError(f"case {name}: no readable result ({error})") from None
    if not isinstance(values, dict):
        raise TrainingError(f"case {name}: result file {path} is garbled")
    if "error" in values:
        raise TrainingError(f"case {name} failed in the harness:\n{values['error']}")
    try:
        return Result(**values)
    except TypeError as error:
        raise TrainingError(f"case {name}: result file {path} is garbled ({error})") from None


def reset_test(folder):
    """Output bits of the logic seen unknown (X or Z) from reset on, in Icarus."""
    folder = Path(folder)
    build(folder)
    path = folder / "reset_result.json"
    path.unlink(missing_ok=True)
    _simulate(folder, "test_reset", {"result": str(path)}, "reset")
    try:
        values = json.loads(path.read_text())
        return int(values["unknown_bits"]), values["unknown"]
    except (OSError, json.JSONDecodeError, KeyError, ValueError) as error:
        raise TrainingError(f"the reset test left no readable result ({error})") from None


def gearbox_latency(words, sent, least=64):
    """Cycles from a word's older byte to its read, when one latency holds for every word.

    words holds (cycle read, word) and sent maps each plant cycle to its byte. The word must carry the
    older byte in word[7:0] and data[0] oldest, so a reversed or byte-swapped word matches no latency.
    Returns (latency, words checked), or (None, 0) when no latency fits at least `least` words.
    """
    for latency in range(2, 16):
        checked = 0
        for cycle, word in words:
            older, newer = sent.get(cycle - latency), sent.get(cycle - latency + 1)
            if older is None or newer is None:
                continue
            if word != older | newer << 8:
                break
            checked += 1
        else:
            if checked >= least:
                return latency, checked
    return None, 0


def settle_after(result, word):
    """First word at or after word at which agc_settled rises, None if it does not."""
    rises = [at for at, flag, value in result.events if flag == "agc_settled" and value and at >= word]
    return rises[0] if rises else None


def plot_trace(result, path):
    """agc_code and S against word clocks, a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not result.trace:
        raise TrainingError(f"case {result.name} has no trace to plot")
    words = [point[0] for point in result.trace]
    fig, code_axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    code_axis.step(words, [point[1] for point in result.trace], where="post", color="tab:blue", lw=1)
    code_axis.set_xlabel("word clocks from rst_n release")
    code_axis.set_ylabel("agc_code", color="tab:blue")
    swing_axis = code_axis.twinx()
    swing_axis.plot(words, result.s_trace, color="tab:red", lw=1)
    swing_axis.set_ylabel("S (mVppd)", color="tab:red")
    for word, label, side in ((result.train_start_word, "training ", "right"), (result.ready_word, " ready", "left")):
        if word is not None:
            code_axis.axvline(word, color="grey", ls=":", lw=1)
            code_axis.text(word, code_axis.get_ylim()[1], label, fontsize=7, va="bottom", ha=side)
    code_axis.set_title(result.name, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def within(value, target, share):
    return value is not None and math.isfinite(value) and abs(value - target) <= share * target
