"""Corner, bench sources and deck text shared by the model and lane benches."""

import atexit
import os
import resource
import shutil
import sys
import threading
from pathlib import Path

from . import ngspice, stimulus
from .stimulus import LANE, UI

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice/top/front_end.spice", ROOT / "spice/top/lane.spice"]
CHANNEL = ROOT / "bench/channel/channel.spice"

SENT_BITS = 180
VICTIM = LANE.victim.swing   # Vppd into a matched load
TARGET = 0.300               # regulated swing at the slicer input
CODE_BITS, TRIM_BITS, SHAPE_BITS = 8, 6, 2
TRIM_MID = 32
# A print step of 2 ps also caps ngspice's time step at 2 ps, which cost 3.5 times the CPU
# time of 10 ps for the same figures.
STEP = "10p"


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner that signoff runs a command bench at. Unless cpu_figure is None, the bench prints its whole CPU
    seconds under that name as it exits, whether it passed or failed."""

    def __init__(self, cpu_figure="bench_cpu_s"):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"run under signoff: {', '.join(missing)} not set")
        # a behavioural block must never reach a sign-off figure
        if os.environ.get("LANE_STANDINS"):
            raise BenchError("LANE_STANDINS is set, but signoff runs every block as transistors")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.cells = self.folder / "lane_cells.spice"
        self.levels = list(LEVELS)
        # the shaping code that the benches' front ends take unless told otherwise
        self.shape = 0
        self.cells.write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        self.lock = threading.Lock()
        self.cpu = {}
        if cpu_figure:
            atexit.register(print_cpu, cpu_figure)

    def deck(self, title, body, channel=True, options=""):
        files = [self.header, self.cells, *self.levels] + [CHANNEL] * channel
        for path in files:
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        includes = "\n".join(f'.include "{path}"' for path in files)
        return f"* {title} at {self.name}\n{includes}\n{options}\nvdd vdd 0 {self.vdd}\n{body}\n.end\n"

    def run(self, name, title, body, channel=True, options=""):
        """Runs a deck in the folder of its name, which is emptied first, so that no table of an earlier run
        can be read as this one's."""
        folder = self.folder / name
        shutil.rmtree(folder, ignore_errors=True)
        log, seconds = ngspice.execute(self.deck(title, body, channel, options), folder, name)
        self.note_cpu(name, seconds)
        return log

    def note_cpu(self, name, seconds):
        """Adds a run's CPU seconds to cpu_seconds.txt in the corner's folder and to cpu."""
        with self.lock, open(self.folder / "cpu_seconds.txt", "a") as table:
            table.write(f"{name} {seconds:.1f}\n")
            self.cpu[name] = self.cpu.get(name, 0.0) + seconds


def cpu_seconds():
    """CPU seconds, user and system, of this process and of every child that it has waited for (ngspice,
    and Icarus under cocotb)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu(figure):
    print(f"{figure} = {cpu_seconds():.1f}")
    sys.stdout.flush()


def levels(prefix, value, width, vdd, resistance="1k"):
    """Static CMOS inputs through a source resistance."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0
        lines += [f"v{prefix}{bit} {prefix}{bit}_s 0 dc {level}", f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} {resistance}"]
    return lines


def code_steps(prefix, codes, width, vdd, edge=100e-12, resistance="1k"):
    """CMOS code inputs that step through (time, code) pairs, through a source resistance."""
    lines = []
    for bit in range(width):
        points, level = [], vdd * ((codes[0][1] >> bit) & 1)
        points.append((0.0, level))
        for time, code in codes[1:]:
            new = vdd * ((code >> bit) & 1)
            if new != level:
                points += [(time, level), (time + edge, new)]
                level = new
        text = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
        lines += [f"v{prefix}{bit} {prefix}{bit}_s 0 pwl({text})", f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} {resistance}"]
    return lines


def set_code(source, code, width, vdd):
    """Control lines that alter static code sources."""
    return [f"alter v{source}{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(width)]


def quiet_inputs(corner, code=0, trims=(TRIM_MID, TRIM_MID), mute=0, shape=None, range_hi=0):
    shape = corner.shape if shape is None else shape
    return (levels("c", code, CODE_BITS, corner.vdd) + levels("ta", trims[0], TRIM_BITS, corner.vdd)
            + levels("tb", trims[1], TRIM_BITS, corner.vdd) + levels("sh", shape, SHAPE_BITS, corner.vdd)
            + [f"vmute mute_s 0 dc {corner.vdd * mute}", "rmute mute_s pa_mute 1k",
               f"vrange range_s 0 dc {corner.vdd if range_hi else 0}", "rrange range_s range_hi 1k"])


def line_sources(victim, aggressors=None):
    """The victim's sources on its line and the aggressors' ({line: (positive, negative)}) on theirs, each 50 ohm
    a side and AC-coupled. A line without a source is quiet at its middle. A source given as an expression
    (v = ...) is behavioural, and is not named vl... for alter."""
    sources = {LANE.victim.line: victim} | dict(aggressors or {})
    quiet = f"dc {stimulus.MIDDLE}"
    lines = []
    for line in (1, 2, 3):
        positive, negative = sources.get(line, (quiet, quiet))
        lines += [source(f"l{line}p", f"l{line}p_s", positive), source(f"l{line}n", f"l{line}n_s", negative),
                  f"rl{line}p l{line}p_s l{line}p_r 50", f"rl{line}n l{line}n_s l{line}n_r 50",
                  f"cl{line}p l{line}p_r ch{line}p 10n", f"cl{line}n l{line}n_r ch{line}n 10n"]
    lines += ["xchannel ch1p ch1n ch2p ch2n ch3p ch3n f1p f1n inp inn f3p f3n 0 channel",
              "* neighbour lanes' terminations",
              "vaux vaux 0 dc {vdd}", "vcmx vcmx_s 0 dc 1.2", "rcmx vcmx_s vcmx 50",
              "xterm1 f1p f1n vcmx vaux 0 term", "xterm3 f3p f3n vcmx vaux 0 term"]
    return lines


def lane_sources(stop):
    """The lane's stimulus on all three lines up to stop: the victim's SENT_BITS after its idle time, and the
    aggressors from time 0."""
    count = int(stop / UI) + 2
    return line_sources(LANE.victim.sources(SENT_BITS),
                        {stream.line: stream.sources(count) for stream in LANE.aggressors})


def source(name, node, value):
    """A voltage source from node to ground, behavioural where its value is an expression (v = ...)."""
    return f"{'b' if value.startswith('v =') else 'v'}{name} {node} 0 {value}"


def clock_sources(corner, rising):
    """Complementary bench phases, 50 ohm, 50 ps edges; clkp crosses half the supply at rising + k ns."""
    period, edge = 2 * UI, 50e-12
    delay = (rising - edge / 2) % period
    return [f"vclkp clkp_s 0 pulse(0 {corner.vdd} {delay:.6e} {edge} {edge} {period / 2 - edge:.6e} {period})",
            f"vclkn clkn_s 0 pulse({corner.vdd} 0 {delay:.6e} {edge} {edge} {period / 2 - edge:.6e} {period})",
            "rclkp clkp_s clkp 50", "rclkn clkn_s clkn 50"]


def control(run_line, saves, table):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", run_line,
                      f"wrdata {table} " + " ".join(saves), ".endc"])


def front_with_loads(corner, code, shape=None, range_hi=0):
    """Front end with both slicers as loads, held in reset so that no clock is needed."""
    return quiet_inputs(corner, code, shape=shape, range_hi=range_hi) + [
        "xfront inp inn sp sn " + " ".join(f"c{bit}" for bit in range(CODE_BITS))
        + " pa_mute rst_n sh0 sh1 range_hi pk ref vbn vdd 0 front_end",
        "vrst rst_s 0 dc {vdd}", "rrst rst_s rst_n 1k",
        "xslicea sp sn 0 0 ta0 ta1 ta2 ta3 ta4 ta5 da vbn vdd 0 slicer",
        "xsliceb sp sn 0 0 tb0 tb1 tb2 tb3 tb4 tb5 db vbn vdd 0 slicer",
        "cda da 0 10f", "cdb db 0 10f", "cwsp sp 0 20f", "cwsn sn 0 20f"]
