"""Switching activity of the routed logic in service, from a gate-level run of the flow's netlist."""

import json
import os
import re
import shutil
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import training

ROOT = Path(__file__).resolve().parent.parent
DUMPER = ROOT / "bench/flow/service_dump.sv"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

# the dumper's $dumpvars target, as OpenSTA's read_vcd -scope names it
SCOPE = ("tb_logic", "lane_logic")

# service checks
WATCHED = ("clk250", "data", "pd_high", "agc_code", "ready")
# A data bit toggles when a PRBS7 bit differs from the one 8 bits on, in 64 of every 127.
PRBS7_TOGGLE = 64 / 127
TOGGLE_SHARE = 0.10
LEAST_PD_TOGGLES = 10
LEAST_CODE_STEPS = 4         # two up and two down of the one-code dither

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
TIMESCALE = re.compile(r"^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$")


class ActivityError(RuntimeError):
    pass


@dataclass
class Signal:
    width: int
    transitions: list                        # per bit, bit 0 first
    changes: int = 0                         # value changes of the whole vector
    unknown: bool = False                    # X or Z after the first value
    value: str = ""                          # the last value, bit 0 last


@dataclass
class Dump:
    span_s: float
    signals: dict = field(default_factory=dict)


def _cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise ActivityError(f"{path} is missing (PDK_ROOT)")
    return paths


def _runner():
    # The stock runner hands vvp -none or -fst after the plusargs, so neither a VCD nor the
    # format can be asked for from outside. This one swaps -none for -vcd.
    try:
        from cocotb_tools.runner import Icarus
    except ImportError as error:
        raise ActivityError(f"cocotb is not installed: {error}") from None
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ActivityError("Icarus Verilog (iverilog, vvp) is not installed")

    class VcdIcarus(Icarus):
        def _test_command(self):
            return [["-vcd" if part == "-none" else part for part in command]
                    for command in super()._test_command()]

    for path in (str(ROOT), str(training.BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return VcdIcarus()


def service_run(netlist, folder, params, case, skip_words):
    """Runs one case on the routed netlist and dumps the logic's activity from skip_words after ready.

    The cells are Icarus's functional models with a unit delay on the flops alone, so every clock
    edge reaches every flop before any output moves and glitches are not seen. Returns the case's
    Result and the VCD's path.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ActivityError(f"{netlist} is missing")
    runner = _runner()
    sources = _cell_models() + [netlist, training.BENCH / f"{training.TOPLEVEL}.sv", DUMPER]
    try:
        runner.build(sources=sources, hdl_toplevel=training.TOPLEVEL, build_dir=folder / "sim_build",
                     defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}, build_args=["-s", DUMPER.stem],
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise ActivityError(f"the netlist does not build ({error}), see {folder / 'build.log'}") from None

    vcd = folder / "service.vcd"
    vcd.unlink(missing_ok=True)
    result_path = folder / f"{case.name}.json"
    result_path.unlink(missing_ok=True)
    job = folder / "service_job.json"
    job.write_text(json.dumps({"params": params, "cases": [asdict(case)], "results": str(folder)}))
    try:
        runner.test(test_module="test_training", hdl_toplevel=training.TOPLEVEL, hdl_toplevel_lang="verilog",
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(folder / "service.xml"),
                    log_file=folder / "service.log",
                    plusargs=[f"+vcd={vcd}", f"+skip_cycles={2 * skip_words}"],
                    extra_env={"SABAGC_JOB": str(job), "COCOTB_LOG_LEVEL": "WARNING"})
    except (RuntimeError, SystemExit) as error:
        raise ActivityError(f"the simulator failed ({error}), see {folder / 'service.log'}") from None
    try:
        result = training.read_result(result_path, case.name)
    except training.TrainingError as error:
        raise ActivityError(str(error)) from None
    if not vcd.is_file():
        raise ActivityError(f"the run left no {vcd.name}, so the dump never started (ready never rose)")
    return result, vcd


def _bits(value, width):
    value = value.lower()
    pad = value[0] if value[0] in "xz" else "0"
    return (pad * (width - len(value)) + value)[-width:]


def read_dump(lines, names, scope=SCOPE):
    """Transitions of named signals in one scope of a VCD, and the time that the dump spans.

    A value from X or Z, as at the start of a dump, is no transition. A watched signal that turns X
    or Z later is marked unknown.
    """
    scope, names = tuple(scope), set(names)
    path, ids, values, signals = [], {}, {}, {}
    timescale = None
    first = last = None
    header = True
    pending = ""
    for line in lines:
        if header:
            pending += " " + line.strip()
            if "$end" not in pending:
                continue
            words, pending = pending.split(), ""
            keyword = words[0]
            if keyword == "$timescale":
                match = TIMESCALE.match(" ".join(words[1:-1]))
                if not match:
                    raise ActivityError(f"timescale {' '.join(words[1:-1])!r} not understood")
                timescale = int(match.group(1)) * TIME_UNITS[match.group(2)]
            elif keyword == "$scope":
                path.append(words[2])
            elif keyword == "$upscope":
                if not path:
                    raise ActivityError("$upscope outside any scope")
                path.pop()
            elif keyword == "$var":
                width, code, name = int(words[2]), words[3], words[4]
                if tuple(path) == scope and name in names:
                    if name in signals:
                        raise ActivityError(f"{name} is declared twice in {'.'.join(scope)}")
                    signals[name] = Signal(width, [0] * width)
                    ids.setdefault(code, []).append(name)
            elif keyword == "$enddefinitions":
                header = False
            continue

        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:])
            first = time if first is None else first
            last = time
            continue
        if line[0] in "bBrR":
            value, code = line[1:].split()
            if line[0] in "rR":
                continue
        else:
            value, code = line[0], line[1:]
        for name in ids.get(code, ()):
            signal = signals[name]
            now = _bits(value, signal.width)
            before = values.get(name)
            values[name] = now
            signal.value = now
            if before is None:
                continue
            if now != before:
                signal.changes += 1
            for index in range(signal.width):
                old, new = before[-1 - index], now[-1 - index]
                if new in "xz":
                    signal.unknown = True
                elif old != new and old in "01":
                    signal.transitions[index] += 1

    if header:
        raise ActivityError("the VCD ends inside its header")
    if timescale is None:
        raise ActivityError("the VCD gives no timescale")
    missing = sorted(names - set(signals))
    if missing:
        raise ActivityError(f"the VCD has no {', '.join(missing)} in {'.'.join(scope)}")
    if first is None or last <= first:
        raise ActivityError("the VCD spans no time")
    return Dump((last - first) * timescale, signals)


def read_dump_file(path, names, scope=SCOPE):
    path = Path(path)
    if not path.is_file():
        raise ActivityError(f"{path} is missing")
    with path.open() as lines:
        return read_dump(lines, names, scope)


def service_figures(dump, period_s):
    """Checks that a dump holds the logic in service and returns its figures.

    In service ready stays high, the data bits toggle as PRBS7 does and the AGC dithers, so pd_high
    toggles and agc_code steps. A dump that shows anything else fails.
    """
    signals = dump.signals
    unknown = [name for name in WATCHED if signals[name].unknown]
    if unknown:
        raise ActivityError(f"{', '.join(unknown)} went X or Z in the dump")
    cycles = signals["clk250"].transitions[0] / 2
    expected = dump.span_s / period_s
    if abs(cycles - expected) > 0.01 * expected + 1:
        raise ActivityError(f"clk250 gives {cycles:.0f} cycles in a dump of {expected:.0f} periods")

    ready = signals["ready"]
    if ready.changes or ready.value != "1":
        raise ActivityError("ready was not held high through the dump")
    data = signals["data"]
    data_toggle = sum(data.transitions) / (data.width * cycles)
    if abs(data_toggle - PRBS7_TOGGLE) > TOGGLE_SHARE * PRBS7_TOGGLE:
        raise ActivityError(f"the data bits toggle {data_toggle:.3f} a cycle, PRBS7 gives {PRBS7_TOGGLE:.3f}")
    pd_toggles = signals["pd_high"].transitions[0]
    if pd_toggles < LEAST_PD_TOGGLES:
        raise ActivityError(f"pd_high toggled {pd_toggles} times, so the AGC was not tracking")
    code_steps = signals["agc_code"].changes
    if code_steps < LEAST_CODE_STEPS:
        raise ActivityError(f"agc_code changed {code_steps} times, so the AGC was not dithering")

    return {
        "activity_window_us": dump.span_s * 1e6,
        "activity_cycles": int(cycles),
        "activity_data_toggle": data_toggle,
        "activity_pd_high_toggle": pd_toggles / cycles,
        "activity_code_steps": code_steps,
    }
