"""Lane bench: the AGC code, the slicer trims and the whole transistor lane at one corner.

It runs under signoff, which gives the corner's models in $SIGNOFF_HEADER and
the leaf cells in $SIGNOFF_NETLIST, and prints the lane's figures. The first
runs stand in for the logic's calibration and training, which take the code
and the trims over once the logic is built.
"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import bits as bitcompare
from . import eye, linear, ngspice, stimulus
from .prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice/top/front_end.spice", ROOT / "spice/top/lane.spice"]
CHANNEL = ROOT / "bench/channel/channel.spice"
STANDINS = ROOT / "bench/behavioural"

UI = 500e-12
IDLE = 20e-9                 # idle input with rst_n asserted
SENT_BITS = 180
LEAST_BITS = 127
VICTIM = 0.060               # Vppd into a matched load
AGGRESSOR = 0.800
# aggressor lines: PRBS order and start state, edges half a UI from the victim's
AGGRESSOR_PATTERNS = {1: (9, 0x1A5), 3: (11, 0x5C3)}
TARGET = 0.300               # regulated swing at the slicer input
SWING_STEPS = 2              # corrections of the code for the swing that the responses predict
RESPONSE_POINTS = 100        # a decade, enough to follow the phase up to 16 GHz
RESPONSE_TOP = 16e9
GAIN_FREQUENCY = 100e6       # above the DCOC corner, below the roll-off
TRIM_MID, TRIM_STEP = 32, 8
RAMP = 0.020                 # slicer threshold ramp, differential, +- volts
RAMP_CYCLES = 64
# A print step of 2 ps also caps ngspice's time step at 2 ps, which cost 3.5 times the CPU
# time of 10 ps for the same figures.
STEP = "10p"
CODE_BITS, TRIM_BITS = 8, 6

LANE_PORTS = ("inp inn clkp clkn rst_n " + " ".join(f"c{bit}" for bit in range(CODE_BITS)) + " "
              + " ".join(f"ta{bit}" for bit in range(TRIM_BITS)) + " " + " ".join(f"tb{bit}" for bit in range(TRIM_BITS))
              + " pa_mute " + " ".join(f"d{bit}" for bit in range(8)) + " clk250 pd_high vdd 0")


class LaneError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise LaneError(f"run under signoff: {', '.join(missing)} not set")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.cells = self.folder / "lane_cells.spice"
        self.cells.write_text(with_standins(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                            os.environ.get("LANE_STANDINS", "")))

    def deck(self, title, body, channel=True):
        files = [self.header, self.cells, *LEVELS] + [CHANNEL] * channel
        for path in files:
            if not path.is_file():
                raise LaneError(f"{path} is missing")
        includes = "\n".join(f'.include "{path}"' for path in files)
        return f"* {title} at {self.name}\n{includes}\nvdd vdd 0 {self.vdd}\n{body}\n.end\n"

    def run(self, name, title, body, channel=True):
        return ngspice.run(self.deck(title, body, channel), self.folder / name, name)


def with_standins(netlist, names):
    """Swap listed leaf cells for their behavioural stand-ins (design use only)."""
    for name in filter(None, (word.strip() for word in names.split(","))):
        path = STANDINS / f"{name}.spice"
        if not path.is_file():
            raise LaneError(f"no stand-in for {name}")
        netlist, count = re.subn(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", netlist)
        if count > 1:
            raise LaneError(f"the netlist holds {count} definitions of {name}")
        netlist += "\n" + path.read_text()
    return netlist


def levels(prefix, value, width, vdd, resistance="1k"):
    """Static CMOS inputs through a source resistance."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0
        lines += [f"v{prefix}{bit} {prefix}{bit}_s 0 dc {level}", f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} {resistance}"]
    return lines


def quiet_inputs(corner, code=0, trims=(TRIM_MID, TRIM_MID), mute=0):
    return (levels("c", code, CODE_BITS, corner.vdd) + levels("ta", trims[0], TRIM_BITS, corner.vdd)
            + levels("tb", trims[1], TRIM_BITS, corner.vdd)
            + [f"vmute mute_s 0 dc {corner.vdd * mute}", "rmute mute_s pa_mute 1k"])


def line_sources(victim, aggressors=None):
    """Victim on line 2 and aggressors on lines 1 and 3, each 50 ohm a side and AC-coupled."""
    lines, sources = [], {2: victim}
    if aggressors:
        sources[1], sources[3] = aggressors
    for line in (1, 2, 3):
        positive, negative = sources.get(line, ("dc 0.9", "dc 0.9"))
        lines += [f"vl{line}p l{line}p_s 0 {positive}", f"vl{line}n l{line}n_s 0 {negative}",
                  f"rl{line}p l{line}p_s l{line}p_r 50", f"rl{line}n l{line}n_s l{line}n_r 50",
                  f"cl{line}p l{line}p_r ch{line}p 10n", f"cl{line}n l{line}n_r ch{line}n 10n"]
    lines += ["xchannel ch1p ch1n ch2p ch2n ch3p ch3n f1p f1n inp inn f3p f3n 0 channel",
              "* neighbour lanes' terminations",
              "vaux vaux 0 dc {vdd}", "vcmx vcmx_s 0 dc 1.2", "rcmx vcmx_s vcmx 50",
              "xterm1 f1p f1n vcmx vaux 0 term", "xterm3 f3p f3n vcmx vaux 0 term"]
    return lines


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


def front_with_loads(corner, code):
    """Front end with both slicers as loads, held in reset so that no clock is needed."""
    return quiet_inputs(corner, code) + [
        "xfront inp inn sp sn " + " ".join(f"c{bit}" for bit in range(CODE_BITS)) + " pa_mute rst_n pk ref vbn vdd 0 front_end",
        "vrst rst_s 0 dc {vdd}", "rrst rst_s rst_n 1k",
        "xslicea sp sn 0 0 ta0 ta1 ta2 ta3 ta4 ta5 da vbn vdd 0 slicer",
        "xsliceb sp sn 0 0 tb0 tb1 tb2 tb3 tb4 tb5 db vbn vdd 0 slicer",
        "cda da 0 10f", "cdb db 0 10f"]


# Front end's gain against code

def gain_against_code(corner, codes, name):
    """Low-frequency gain from the line (matched level) to the slicer input, in dB, at each code."""
    body = line_sources(("dc 0.9 ac 0.5", "dc 0.9 ac -0.5")) + front_with_loads(corner, 0) + [".control"]
    for code in codes:
        for bit in range(CODE_BITS):
            body.append(f"alter vc{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}")
        body += [f"ac lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY}",
                 "let gain = db(v(sp) - v(sn)) - db(0.5)",
                 f'echo "code{code} $&gain"', "destroy all"]
    body += [".endc"]
    log = corner.run(name, "front end gain against code", "\n".join(body))
    found = {int(code): float(value) for code, value in re.findall(r"^code(\d+) (\S+)", log, re.M)}
    if sorted(found) != sorted(codes):
        raise LaneError(f"{name}: gains read for {len(found)} of {len(codes)} codes")
    return found


def pick_code(corner, target_db, coarse):
    """The code whose low-frequency gain is nearest target_db, refined around the coarse table's pick."""
    near = min(coarse, key=lambda code: abs(coarse[code] - target_db))
    fine = gain_against_code(corner, list(range(max(0, near - 8), min(255, near + 8) + 1)), f"gain_near{near}")
    code = min(fine, key=lambda code: abs(fine[code] - target_db))
    return code, fine[code]


# Slicer offsets and trims

def common_mode(corner, code):
    body = line_sources(("dc 0.9", "dc 0.9")) + front_with_loads(corner, code) + [
        ".control", "op", "let positive = v(sp)", "let negative = v(sn)",
        'echo "cm $&positive $&negative"', ".endc"]
    log = corner.run("op", "operating point", "\n".join(body))
    found = re.search(r"^cm (\S+) (\S+)", log, re.M)
    if not found:
        raise LaneError("the operating point gave no slicer input levels")
    return (float(found[1]) + float(found[2])) / 2


def slicer_thresholds(corner, level):
    """Input threshold of slicers A and B at two trim codes, from slow differential ramps."""
    period = 2 * UI
    stop = (RAMP_CYCLES + 3) * period
    ramp = f"pwl(0 {-RAMP / 2} {period} {-RAMP / 2} {(RAMP_CYCLES + 1) * period} {RAMP / 2} {stop} {RAMP / 2})"
    found = {}
    for code in (TRIM_MID, TRIM_MID + TRIM_STEP):
        body = [f"vcm cm 0 dc {level}", f"vramp ramp 0 {ramp}",
                "bsp sp_s 0 v = v(cm) + v(ramp)", "bsn sn_s 0 v = v(cm) - v(ramp)",
                "rsp sp_s sp 100", "rsn sn_s sn 100",
                *clock_sources(corner, 0.5e-9), *bias_unit(),
                *levels("ta", code, TRIM_BITS, corner.vdd), *levels("tb", code, TRIM_BITS, corner.vdd),
                "xclkbuf clkp clkn cka ckb ckd vdd 0 clkbuf",
                "xslicea sp sn cka cka ta0 ta1 ta2 ta3 ta4 ta5 da vbn vdd 0 slicer",
                "xsliceb sp sn ckb 0 tb0 tb1 tb2 tb3 tb4 tb5 db vbn vdd 0 slicer",
                "cda da 0 10f", "cdb db 0 10f", "cckd ckd 0 10f",
                control(f"tran {STEP} {stop:.6e}", ["v(ramp)", "v(clkp)", "v(cka)", "v(ckb)", "v(da)", "v(db)"], "trim.txt")]
        name = f"trim{code}"
        corner.run(name, f"slicer thresholds at trim {code}", "\n".join(body), channel=False)
        data = ngspice.table(corner.folder / name / "trim.txt")
        for slicer, clock in (("a", "v(cka)"), ("b", "v(ckb)")):
            found[slicer, code] = stimulus.threshold(data["time"], data["v(ramp)"] * 2, data[clock], data[f"v(d{slicer})"],
                                                     corner.vdd, period)
    delay = stimulus.delay(data["time"], data["v(clkp)"], data["v(cka)"], corner.vdd)
    return found, delay


def bias_unit():
    """vbn for the slicer bench from the bias block, as in the lane."""
    return ["xbias vbn vbp vneg vdd 0 bias"]


def trims(thresholds):
    chosen, offsets, steps = [], [], []
    for slicer in ("a", "b"):
        middle = thresholds[slicer, TRIM_MID]
        step = (thresholds[slicer, TRIM_MID + TRIM_STEP] - thresholds[slicer, TRIM_MID]) / TRIM_STEP
        if abs(step) < 1e-5:
            raise LaneError(f"slicer {slicer}'s trim moves its threshold by {step * 1e3:.3g} mV a code")
        chosen.append(int(np.clip(round(TRIM_MID - middle / step), 0, 63)))
        offsets.append(middle)
        steps.append(step)
    return chosen, offsets, steps


# Swing and sampling phase

def responses(corner, code):
    """Slicer-input response to 1 V (open circuit, differential) on each line, from ac runs."""
    quiet = ("dc 0.9 ac 0", "dc 0.9 ac 0")
    body = line_sources(quiet, [quiet, quiet]) + front_with_loads(corner, code) + [
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for line in (2, 1, 3):
        body += [f"alter vl{line}p acmag = 0.5", f"alter vl{line}n acmag = 0.5", f"alter vl{line}n acphase = 180",
                 f"ac dec {RESPONSE_POINTS} 1meg {RESPONSE_TOP:.6e}",
                 "let hr = real(v(sp) - v(sn))", "let hi = imag(v(sp) - v(sn))",
                 f"wrdata line{line}.txt hr hi", "destroy all",
                 f"alter vl{line}p acmag = 0", f"alter vl{line}n acmag = 0"]
    body.append(".endc")
    name = f"response{code}"
    corner.run(name, "line to slicer responses", "\n".join(body))
    found = {}
    for line in (2, 1, 3):
        data = ngspice.table(corner.folder / name / f"line{line}.txt", ["frequency", "hr", "hi"])
        found[line] = (data["frequency"], data["hr"] + 1j * data["hi"])
    return found


def predicted_swing(found):
    """Swing and best sampling delay at the slicer input for the lane's stimulus, by superposition."""
    skip = 10
    first = IDLE + skip * UI
    grid = np.arange(first, IDLE + SENT_BITS * UI, UI / 32)
    total = np.zeros_like(grid)
    streams = [(2, prbs(7, 127), VICTIM, IDLE)] + [
        (line, prbs(order, 2 ** order - 1, state), AGGRESSOR, UI / 2) for line, (order, state) in AGGRESSOR_PATTERNS.items()]
    for line, bits, amplitude, start in streams:
        time, wave = linear.periodic_output(bits, UI, stimulus.EDGE, amplitude, *found[line])
        total += linear.periodic_at(time, wave, grid - start)
    sent = prbs(7, SENT_BITS)[skip:SENT_BITS - 8]
    height, delay = eye.eye_height(grid, total, first, UI, sent, np.arange(0, 4e-9, UI / 32))
    return total.max() - total.min(), delay, height


def victim_lines(victim_bits, idle):
    return tuple(stimulus.nrz(victim_bits, idle, UI, stimulus.EDGE, 0.9, sign * VICTIM / 2) for sign in (1, -1))


def aggressor_lines(stop):
    count = int(stop / UI) + 2
    lines = []
    for order, state in AGGRESSOR_PATTERNS.values():
        pattern = prbs(order, count, state)
        lines.append(tuple(stimulus.nrz(pattern, UI / 2, UI, stimulus.EDGE, 0.9, sign * AGGRESSOR / 2, idle=False)
                           for sign in (1, -1)))
    return lines


# Whole lane

def run_lane(corner, code, trim, sample_delay, clock_delay):
    victim_bits = prbs(7, SENT_BITS)
    stop = IDLE + (SENT_BITS + 12) * UI
    sample = IDLE + sample_delay - clock_delay
    saves = ["v(clk250)", "v(pd_high)", "v(rst_n)", "v(xlane.sp)", "v(xlane.sn)", "v(xlane.da)", "v(xlane.db)",
             "v(xlane.clk500)", "i(vdd)"] + [f"v(d{bit})" for bit in range(8)]
    body = line_sources(victim_lines(victim_bits, IDLE), aggressor_lines(stop)) + quiet_inputs(corner, code, trim) + [
        "xlane " + LANE_PORTS + " lane", *stimulus.output_loads(), *clock_sources(corner, sample),
        f"vrst rst_s 0 pwl(0 0 {IDLE - 100e-12:.6e} 0 {IDLE:.6e} {corner.vdd})", "rrst rst_s rst_n 1k",
        control(f"tran {STEP} {stop:.6e}", saves, "lane.txt")]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    corner.run("lane", "lane", "\n".join(body))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return ngspice.table(corner.folder / "lane" / "lane.txt"), victim_bits, seconds


def figures(corner, data, victim_bits):
    time, vdd = data["time"], corner.vdd
    words = stimulus.words(time, [data[f"v(d{bit})"] for bit in range(8)], data["v(clk250)"], vdd, after=IDLE)
    found = bitcompare.compare(bitcompare.bytes_to_bits(words), victim_bits, LEAST_BITS)

    window = (time >= IDLE) & (time <= IDLE + SENT_BITS * UI)
    supply = -np.trapezoid(data["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    energy = supply * vdd * UI / 1e-12

    skip = 10
    slicer = data["v(xlane.sp)"] - data["v(xlane.sn)"]
    height, eye_delay = eye.eye_height(time, slicer, IDLE + skip * UI, UI, victim_bits[skip:SENT_BITS - 8],
                                       np.arange(0, 8e-9, UI / 32))
    settled = time >= IDLE + skip * UI
    swing = slicer[settled].max() - slicer[settled].min()

    streams = [stimulus.crossings(time, data[name], vdd / 2, after=IDLE) for name in ("v(xlane.da)", "v(xlane.db)")]
    edges = stimulus.crossings(time, data["v(xlane.clk500)"], vdd / 2, after=IDLE)
    setup, hold = stimulus.capture_margins(np.sort(np.concatenate(streams)), edges)
    launches = stimulus.crossings(time, data["v(clk250)"], vdd / 2, after=IDLE, direction=1)
    outputs = [f"v(d{bit})" for bit in range(8)] + ["v(pd_high)"]
    changes = np.sort(np.concatenate([stimulus.crossings(time, data[name], vdd / 2, after=IDLE + 4e-9) for name in outputs]))
    earliest, latest = stimulus.change_window(changes, launches)
    return {
        "errors": found.errors, "bits": found.bits, "locked": int(found.locked),
        "energy_pj_per_bit": energy, "supply_ma": supply * 1e3,
        "eye_height_mv": height * 1e3, "eye_delay_ps": eye_delay * 1e12, "swing_mvppd": swing * 1e3,
        "capture_margin_ps": setup * 1e12, "capture_hold_ps": hold * 1e12,
        "data_change_min_ns": earliest * 1e9, "data_change_max_ns": latest * 1e9,
    }, slicer, eye_delay


def main():
    corner = Corner()
    coarse = gain_against_code(corner, list(range(0, 256, 8)) + [255], "gain_coarse")
    first, first_gain = pick_code(corner, 20 * np.log10(TARGET / VICTIM), coarse)
    code, gain = first, first_gain
    for _ in range(SWING_STEPS):
        swing, sample_delay, predicted_eye = predicted_swing(responses(corner, code))
        code, gain = pick_code(corner, gain + 20 * np.log10(TARGET / swing), coarse)
    thresholds, clock_delay = slicer_thresholds(corner, common_mode(corner, code))
    trim, offsets, steps = trims(thresholds)
    data, victim_bits, seconds = run_lane(corner, code, trim, sample_delay, clock_delay)
    results, slicer, eye_delay = figures(corner, data, victim_bits)
    results |= {"agc_code": code, "front_gain_db": gain, "first_code": first, "predicted_swing_mvppd": swing * 1e3,
                "predicted_eye_mv": predicted_eye * 1e3,
                "trim_a": trim[0], "trim_b": trim[1], "offset_a_mv": offsets[0] * 1e3, "offset_b_mv": offsets[1] * 1e3,
                "trim_step_a_mv": steps[0] * 1e3, "trim_step_b_mv": steps[1] * 1e3,
                "sample_delay_ps": sample_delay * 1e12, "clock_delay_ps": clock_delay * 1e12, "lane_cpu_s": seconds}
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    stimulus.plot_eye(corner.folder / "eye.png", data["time"], slicer, IDLE + 10 * UI, UI, eye_delay,
                      f"slicer input, {corner.name}, code {code}, schematic transistors")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, ngspice.SimulationError, bitcompare.CompareError, eye.EyeError, stimulus.TimingError,
            linear.ResponseError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
