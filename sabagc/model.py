"""Lane model at one corner: block runs on transistors, the plant, training on the logic, and the eye."""

import math
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import bench, dblinear, front_ac, linear, negfit, ngspice, pda, plant, stimulus, training
from .bench import AGGRESSOR, CODE_BITS, IDLE, TARGET, TRIM_BITS, TRIM_MID, UI, VICTIM, BenchError
from .prbs import prbs

ROOT = bench.ROOT
PLANT_CASE = ROOT / "tests/cases/plant_tt.toml"
CONFIG = ROOT / "signoff/lane.toml"

GAIN_FREQUENCY = 100e6       # above the DCOC corner, below the roll-off
RESPONSE_POINTS = 100        # a decade, enough to follow the phase up to 16 GHz
RESPONSE_TOP = 16e9
TABLE_CODES = list(range(0, 256, 8)) + [255]
SWINGS = (0.060, 0.120, 0.250, 0.500, 0.800)
SEGMENT_SETTLE = 10          # bits after a swing or code change before S is read
PATTERN = 127                # PRBS7's period
# S is read from peaks that last a bit or more behind a 1.6 GHz roll-off, so 40 ps steps lose
# little of it against 10 ps, at about half the CPU time.
SEGMENT_STEP = "40p"
TRIM_STEP = 8
RAMP = 0.020                 # slicer threshold ramp, differential, +- volts
RAMP_CYCLES = 64
CLK250 = 4 * 2 * UI
CYCLE_BITS = 8               # bits a clk250 cycle
PA2_LOAD = 212               # pa2's load a side, the detector's source impedance in the lane
NEG_SWEEP = (0.0, 1.6, 0.005)


class ModelError(RuntimeError):
    pass


# Front end's gain and responses

def gain_table(corner, codes, name):
    """Gain from the line (matched level) to the slicer input at GAIN_FREQUENCY, in dB, at each code."""
    body = bench.line_sources(("dc 0.9 ac 0.5", "dc 0.9 ac -0.5")) + bench.front_with_loads(corner, 0) + [".control"]
    for code in codes:
        body += bench.set_code("c", code, CODE_BITS, corner.vdd)
        body += [f"ac lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY}",
                 "let gain = db(v(sp) - v(sn)) - db(0.5)",
                 f'echo "code{code} $&gain"', "destroy all"]
    body += [".endc"]
    log = corner.run(name, "front end gain against code", "\n".join(body))
    found = {int(code): float(value) for code, value in re.findall(r"^code(\d+) (\S+)", log, re.M)}
    if sorted(found) != sorted(codes):
        raise ModelError(f"{name}: gains read for {len(found)} of {len(codes)} codes")
    return found


def gain_at(table, code):
    codes = np.array(sorted(table))
    return float(np.interp(code, codes, [table[key] for key in codes]))


def code_for_gain(table, target_db):
    """The code, 0 to 255, whose interpolated gain is nearest the target (gain falls with code)."""
    codes = np.arange(256)
    gains = np.array([gain_at(table, code) for code in codes])
    return int(codes[np.argmin(np.abs(gains - target_db))])


def responses(corner, code):
    """Slicer-input response to 1 V (open circuit, differential) on each line, and the victim's down to 1 kHz."""
    quiet = ("dc 0.9 ac 0", "dc 0.9 ac 0")
    body = bench.line_sources(quiet, [quiet, quiet]) + bench.front_with_loads(corner, code) + [
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for line in (2, 1, 3):
        start = "1k" if line == 2 else "1meg"
        body += [f"alter vl{line}p acmag = 0.5", f"alter vl{line}n acmag = 0.5", f"alter vl{line}n acphase = 180",
                 f"ac dec {RESPONSE_POINTS} {start} {RESPONSE_TOP:.6e}",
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


def dcoc_loop(corner, code):
    """Closed-loop lower corner (Hz) and loop gain of the DCOC, from the pads with no coupling capacitors."""
    body = ["vinp linep 0 dc 1.2 ac 0.5", "vinn linen 0 dc 1.2 ac -0.5", "rinp linep inp 50", "rinn linen inn 50",
            *bench.front_with_loads(corner, code), ".control", "set wr_singlescale", "set wr_vecnames",
            "ac dec 20 100 1g", "let gain = db(v(sp) - v(sn))", "wrdata dcoc.txt gain", ".endc"]
    corner.run("dcoc", "DCOC loop from the pads", "\n".join(body), channel=False)
    data = ngspice.table(corner.folder / "dcoc" / "dcoc.txt", ["frequency", "gain"])
    lower = front_ac.lower_corner(data["frequency"], data["gain"])
    midband = front_ac.midband(data["frequency"], data["gain"])
    if data["frequency"][0] > lower / 20:
        raise ModelError(f"the DCOC run starts at {data['frequency'][0]:.3g} Hz, too close to its corner")
    return lower, 10 ** ((midband - data["gain"][0]) / 20) - 1


def above(found, lowest=1e6):
    """The responses from lowest up, where each stands in for DC in the pulses."""
    return {line: (frequency[frequency >= lowest], response[frequency >= lowest])
            for line, (frequency, response) in found.items()}


def lower_corner(found):
    """The lane's lower corner, coupling capacitors and DCOC together, from the victim's response."""
    frequency, response = found[2]
    return front_ac.lower_corner(frequency, 20 * np.log10(np.abs(response)))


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


# S against code and swing on transistors

def swing_segments(corner, codes):
    """S at the slicer input at each line swing, each at its own code, in one transient of the front end."""
    length = SEGMENT_SETTLE + PATTERN
    count = len(SWINGS) * length
    amplitudes = np.repeat(SWINGS, length)
    bits = prbs(7, count)
    stop = IDLE + count * UI
    steps = [(0.0, codes[0])] + [(IDLE + index * length * UI - UI / 2, code) for index, code in enumerate(codes)][1:]
    victim = tuple(stimulus.nrz(bits, IDLE, UI, stimulus.EDGE, 0.9, sign * amplitudes / 2) for sign in (1, -1))
    body = bench.line_sources(victim, bench.aggressor_lines(stop)) + [
        line for line in bench.front_with_loads(corner, codes[0]) if not line.startswith(("vc", "rc"))]
    body += bench.code_steps("c", steps, CODE_BITS, corner.vdd)
    body.append(bench.control(f"tran {SEGMENT_STEP} {stop:.6e}", ["v(sp)", "v(sn)"], "swing.txt"))
    corner.run("swing", "regulated swing against line swing", "\n".join(body))
    data = ngspice.table(corner.folder / "swing" / "swing.txt", ["time", "v(sp)", "v(sn)"])
    slicer = data["v(sp)"] - data["v(sn)"]
    found = []
    for index in range(len(SWINGS)):
        start = IDLE + (index * length + SEGMENT_SETTLE) * UI
        window = (data["time"] >= start) & (data["time"] <= start + PATTERN * UI)
        if window.sum() < PATTERN:
            raise ModelError(f"the swing run holds too few points in segment {index}")
        found.append(float(slicer[window].max() - slicer[window].min()))
    return found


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


# Peak detector and its comparator, driven by the lane's own stimulus

# The hold node follows S with a time constant of 50 to 200 ns, slowest when it droops, so the flip
# point is read on a rising staircase, where each step is short and the hold follows it in its
# faster direction. The comparator's input pk - ref, averaged over each level's end, crosses zero
# between two levels, and the flip is interpolated there. pd_high's duty steps from 0 to 1 across
# one level, because the hold's ripple is small against a step, so it cannot place the flip inside
# a step; it must cross a half at the same step as pk - ref or the next, or the run fails. The
# first level, from no signal, gives the large-signal attack, the step across the flip the
# small-signal time constant, and a last step down the droop.
# Each entry: (ns, share of the target swing)
DETECTOR_LEVELS = tuple(round(0.78 + 0.08 * index, 2) for index in range(7))
DETECTOR_PLAN = tuple((200, share) for share in DETECTOR_LEVELS) + ((200, DETECTOR_LEVELS[0]),)
DETECTOR_READ = 100e-9       # the end of each level that is read
DETECTOR_STEP = "100p"
DETECTOR_POINTS = 4          # PWL points a UI; the slicer input has little above 4 GHz
DETECTOR_COLUMNS = ("time", "v(xpk.hp)", "v(pk)", "v(ref)", "v(clk)", "v(pd_high)", "v(sp_s)", "v(sn_s)", "v(sp)", "v(sn)")


def detector_profile(time):
    """Share of the target swing at each time, and the start of each level of DETECTOR_PLAN."""
    share = np.zeros_like(time)
    begin, starts = 0.0, []
    for length, level in DETECTOR_PLAN:
        starts.append(begin)
        share[time >= begin] = level
        begin += length * 1e-9
    return share, starts + [begin]


def detector(corner, found, level):
    """pkdet and pdcomp on the lane's slicer-input waveform, its swing following DETECTOR_PLAN."""
    stop = sum(length for length, _ in DETECTOR_PLAN) * 1e-9
    time = np.arange(0, stop, UI / DETECTOR_POINTS)
    wave = superposed(found, lane_streams(VICTIM, victim_start=0.0), time)
    wave /= wave.max() - wave.min()
    drive = detector_profile(time)[0] * TARGET * wave
    points_p = list(zip(time, level + drive / 2))
    points_n = list(zip(time, level - drive / 2))
    body = [f"vsp sp_s 0 {stimulus.pwl(points_p)}", f"vsn sn_s 0 {stimulus.pwl(points_n)}",
            f"rsp sp_s sp {PA2_LOAD}", f"rsn sn_s sn {PA2_LOAD}",
            "xbias vbn vbp vneg vdd 0 bias",
            "xpk sp sn pk ref vbn vdd 0 pkdet",
            *bench.levels("ta", TRIM_MID, TRIM_BITS, corner.vdd), *bench.levels("tb", TRIM_MID, TRIM_BITS, corner.vdd),
            "xslicea sp sn 0 0 ta0 ta1 ta2 ta3 ta4 ta5 da vbn vdd 0 slicer",
            "xsliceb sp sn 0 0 tb0 tb1 tb2 tb3 tb4 tb5 db vbn vdd 0 slicer",
            "cda da 0 10f", "cdb db 0 10f", "cwsp sp 0 20f", "cwsn sn 0 20f",
            f"vclk clk_s 0 pulse(0 {corner.vdd} 1n 100p 100p {CLK250 / 2 - 100e-12:.6e} {CLK250:.6e})",
            "rclk clk_s clk 50", "cwclk clk 0 15f",
            "xcmp pk ref clk pd_high vdd 0 pdcomp", "cwpd pd_high 0 10f",
            bench.control(f"tran {DETECTOR_STEP} {stop:.6e}",
                          list(DETECTOR_COLUMNS[1:]), "detector.txt")]
    corner.run("detector", "peak detector and comparator on the lane's stimulus", "\n".join(body), channel=False)
    return detector_figures(ngspice.table(corner.folder / "detector" / "detector.txt"), corner.vdd)


def detector_figures(data, vdd):
    missing = [name for name in DETECTOR_COLUMNS if name not in data]
    if missing:
        raise ModelError(f"the detector run wrote no {', '.join(missing)}")
    time = data["time"]
    hold = data["v(xpk.hp)"]
    share, starts = detector_profile(time)
    edges = stimulus.crossings(time, data["v(clk)"], vdd / 2, direction=1)
    # pd_high moves half a cycle after the edge that decides, so each edge reads the cycle before it
    decided = edges - CLK250
    decisions = np.interp(edges, time, data["v(pd_high)"]) > vdd / 2

    # The drive's own S is the target times its share, because its waveform spans exactly 1 V over the
    # run. The slicer input follows the drive through pa2's load and the detector's input divider, so
    # S there is the drive's S times their gain, fitted over the whole run.
    drive = data["v(sp_s)"] - data["v(sn_s)"]
    slicer = data["v(sp)"] - data["v(sn)"]
    gain = float(np.dot(slicer, drive) / np.dot(drive, drive))
    swings = gain * TARGET * np.array(DETECTOR_LEVELS)

    duties, holds, inputs = [], [], []
    for index in range(len(DETECTOR_LEVELS)):
        end = starts[index + 1]
        chosen = (decided >= end - DETECTOR_READ) & (decided < end)
        read = (time >= end - DETECTOR_READ) & (time < end)
        duties.append(decisions[chosen].mean())
        holds.append(hold[read].mean())
        inputs.append((data["v(pk)"] - data["v(ref)"])[read].mean())
    duties, holds, inputs = np.array(duties), np.array(holds), np.array(inputs)
    above = np.nonzero(inputs >= 0)[0]
    if len(above) == 0 or above[0] == 0:
        raise ModelError(f"pkdet's output pk - ref does not cross zero between {swings[0] * 1e3:.0f} and "
                         f"{swings[-1] * 1e3:.0f} mVppd of S ({np.round(1e3 * inputs, 1).tolist()} mV)")
    cross = above[0]
    # pdcomp's own offset may move its flip to the step on either side of pk - ref's zero, no further
    decided_high = np.nonzero(duties >= 0.5)[0]
    if len(decided_high) == 0 or abs(decided_high[0] - cross) > 1:
        raise ModelError(f"pd_high's duty ({np.round(duties, 2).tolist()}) does not cross a half at the step where "
                         f"pk - ref crosses zero ({np.round(1e3 * inputs, 1).tolist()} mV)")
    flip = float(np.interp(0.0, inputs[cross - 1:cross + 1], swings[cross - 1:cross + 1]))

    # hold against S over the levels around the flip
    near = slice(max(0, cross - 2), min(len(swings), cross + 2))
    sensitivity = np.polyfit(swings[near], holds[near], 1)[0]
    attack = settle_time(time, hold, starts[0], starts[1])
    # the step across the flip is small, so the pattern's ripple is averaged over four clk250 cycles
    small = settle_time(time, hold, starts[cross], starts[cross + 1], window=4 * CLK250)
    last = len(DETECTOR_LEVELS)
    after = (time >= starts[last]) & (time < starts[last] + 4e-9)
    droop = -np.polyfit(time[after], hold[after], 1)[0] / sensitivity
    return {"flip_mvppd": flip * 1e3, "attack_ns": attack * 1e9, "droop_mvppd_per_ns": droop * 1e3 / 1e9,
            "small_signal_ns": small * 1e9, "hold_v_per_vppd": sensitivity, "detector_input_gain": gain}


def settle_time(time, volts, first, last, window=4e-9):
    """Time for a step's response to cover 63 % of its change, after a moving average over the window."""
    step = 10e-12
    grid = np.arange(first, last, step)
    points = int(round(window / step))
    smooth = np.convolve(np.interp(grid, time, volts), np.ones(points) / points, mode="valid")
    grid = grid[points // 2:points // 2 + len(smooth)]
    before = smooth[0]
    final = smooth[-points:].mean()
    reached = np.nonzero(np.abs(smooth - before) >= 0.63 * abs(final - before))[0]
    if len(reached) == 0 or abs(final - before) < 1e-4:
        raise ModelError("the hold node never covered 63 % of a step")
    return float(grid[reached[0]] - first)


# NEG, idac, slicers, noise

def neg_curve(corner):
    """Vyx = vy - vx of the NEG against vctrl, from a dc sweep of the vga with its bias."""
    low, high, step = NEG_SWEEP
    body = ["xbias vbn vbp vneg vdd 0 bias", "vcm cm 0 dc 1.2", "rcmp cm inp 50", "rcmn cm inn 50",
            "vctrl ctrl_s 0 dc 0", "rctrl ctrl_s vctrl 1k",
            "xvga inp inn vgap vgan vctrl vneg vdd 0 vga",
            "rlp vgap 0 1meg", "rln vgan 0 1meg",
            bench.control(f"dc vctrl {low} {high} {step}", ["v(vctrl)", "v(xvga.vy)", "v(xvga.vx)"], "neg.txt")]
    corner.run("neg", "NEG control curve", "\n".join(body), channel=False)
    data = ngspice.table(corner.folder / "neg" / "neg.txt", ["v(vctrl)", "v(xvga.vy)", "v(xvga.vx)"])
    return data["v(vctrl)"], data["v(xvga.vy)"] - data["v(xvga.vx)"]


def idac_curve(corner, codes):
    """vctrl at each code, the idac loaded by the vga's NEG."""
    body = ["xbias vbn vbp vneg vdd 0 bias", *bench.levels("c", 0, CODE_BITS, corner.vdd),
            "xidac c0 c1 c2 c3 c4 c5 c6 c7 vctrl vneg vdd 0 idac",
            "vcm cm 0 dc 1.2", "rcmp cm inp 50", "rcmn cm inn 50",
            "xvga inp inn vgap vgan vctrl vneg vdd 0 vga", "cwctrl vctrl 0 15f", ".control"]
    for code in codes:
        body += bench.set_code("c", code, CODE_BITS, corner.vdd) + ["op", f'echo "code{code} $&v(vctrl)"']
    body.append(".endc")
    log = corner.run("idac", "idac code to vctrl", "\n".join(body), channel=False)
    found = {int(code): float(value) for code, value in re.findall(r"^code(\d+) (\S+)", log, re.M)}
    if sorted(found) != sorted(codes):
        raise ModelError(f"idac: vctrl read for {len(found)} of {len(codes)} codes")
    return found


def common_mode(corner, code):
    """pa2's output common mode in use, and its differential output in mute (both slicers' calibration input)."""
    body = bench.line_sources(("dc 0.9", "dc 0.9")) + bench.front_with_loads(corner, code) + [
        ".control", "op", "let level = (v(sp) + v(sn))/2", 'echo "level $&level"',
        f"alter vmute dc = {corner.vdd}", "op", "let muted = v(sp) - v(sn)", 'echo "muted $&muted"', ".endc"]
    log = corner.run("op", "operating point", "\n".join(body))
    level, muted = re.search(r"^level (\S+)", log, re.M), re.search(r"^muted (\S+)", log, re.M)
    if not level or not muted:
        raise ModelError("the operating points gave no slicer input levels")
    return float(level[1]), float(muted[1])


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
                *bench.clock_sources(corner, 0.5e-9), "xbias vbn vbp vneg vdd 0 bias",
                *bench.levels("ta", code, TRIM_BITS, corner.vdd), *bench.levels("tb", code, TRIM_BITS, corner.vdd),
                "xclkbuf clkp clkn cka ckb ckd vdd 0 clkbuf",
                "xslicea sp sn cka cka ta0 ta1 ta2 ta3 ta4 ta5 da vbn vdd 0 slicer",
                "xsliceb sp sn ckb 0 tb0 tb1 tb2 tb3 tb4 tb5 db vbn vdd 0 slicer",
                "cda da 0 10f", "cdb db 0 10f", "cckd ckd 0 10f",
                bench.control(f"tran {bench.STEP} {stop:.6e}",
                              ["v(ramp)", "v(clkp)", "v(cka)", "v(ckb)", "v(da)", "v(db)"], "trim.txt")]
        name = f"trim{code}"
        corner.run(name, f"slicer thresholds at trim {code}", "\n".join(body), channel=False)
        data = ngspice.table(corner.folder / name / "trim.txt")
        for slicer, clock in (("a", "v(cka)"), ("b", "v(ckb)")):
            found[slicer, code] = stimulus.threshold(data["time"], data["v(ramp)"] * 2, data[clock],
                                                     data[f"v(d{slicer})"], corner.vdd, period)
    delay = stimulus.delay(data["time"], data["v(clkp)"], data["v(cka)"], corner.vdd)
    return found, delay


def noise(corner, code):
    """rms differential noise at the slicer input, 1 MHz to 10 GHz, from a .noise run of the front end."""
    body = bench.line_sources(("dc 0.9 ac 0.5", "dc 0.9")) + bench.front_with_loads(corner, code) + [
        ".control", "noise v(sp,sn) vl2p dec 20 1meg 10g", "setplot noise2",
        'echo "total $&onoise_total"', ".endc"]
    # KLU gives wrong .noise results, so this run takes the sparse solver
    log = corner.run("noise", "noise at the slicer input", "\n".join(body), options=".options sparse")
    found = re.search(r"^total (\S+)", log, re.M)
    if not found:
        raise ModelError("the noise run gave no total")
    return float(found[1])


# Plant parameters

# tolerances of the model bench's check at tt against the committed typical plant:
# (relative, absolute) for each figure; either one passes
TOLERANCES = {
    "swing.s_mvppd": (0.05, 0.0), "detector.flip_mvppd": (0.03, 0.0), "detector.attack_ns": (0.3, 0.2),
    "detector.droop_mvppd_per_ns": (0.2, 0.0), "detector.small_signal_ns": (0.3, 0.5),
    "detector.envelope": (0.0, 0.05), "slicer.threshold_a_mv": (0.0, 1.0), "slicer.threshold_b_mv": (0.0, 1.0),
    "slicer.mute_offset_mv": (0.0, 0.5), "slicer.noise_mv_rms": (0.1, 0.0), "dcoc.loop_gain": (0.1, 0.0),
    "dcoc.corner_khz": (0.1, 0.0), "front.offset_limit_mv": (0.0, 1e-9),
}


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


# The model at one corner

class Model:
    """Every figure of the model at a corner, and what the lane bench takes from it."""

    def __init__(self, corner):
        self.corner = corner
        self.figures = {}

    def measure(self):
        """The transistor runs and the plant parameters."""
        corner, figures = self.corner, self.figures
        gains = gain_table(corner, TABLE_CODES, "gain")
        reference = code_for_gain(gains, 20 * math.log10(TARGET / VICTIM))
        found = responses(corner, reference)
        # one correction for the peaking and crosstalk that the gain at one frequency misses
        reference = code_for_gain(gains, gain_at(gains, reference) + 20 * math.log10(TARGET / predicted_swing(found, VICTIM)))
        found = responses(corner, reference)
        linear_swings = [predicted_swing(found, swing) for swing in SWINGS]
        codes = [code_for_gain(gains, gain_at(gains, reference) + 20 * math.log10(TARGET / swing))
                 for swing in linear_swings]
        transistor = swing_segments(corner, codes)
        table = swing_table(gains, reference, linear_swings, list(zip(codes, transistor)), TABLE_CODES)
        level, mute = common_mode(corner, reference)
        detected = detector(corner, found, level)
        thresholds, self.clock_delay = slicer_thresholds(corner, level)
        dcoc_corner, loop_gain = dcoc_loop(corner, reference)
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
                       "mute_offset_mv": 1e3 * mute, "noise_mv_rms": 1e3 * noise(corner, reference)},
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
        vctrl, vyx = neg_curve(corner)
        self.neg = negfit.fit_neg(vctrl, vyx)
        figures |= self.neg.figures()
        idac = idac_curve(corner, TABLE_CODES)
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
        found = responses(corner, self.code)
        sigma = noise(corner, self.code)
        lowest = lower_corner(found)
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
        (self.corner.folder / "plant.toml").write_text(toml_text(self.params, header))
        if self.corner.name != "tt":
            return None
        return differences(self.params, plant.load(PLANT_CASE))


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


ERRORS = (BenchError, ModelError, ngspice.SimulationError, stimulus.TimingError, linear.ResponseError,
          front_ac.CornerError, dblinear.SpanError, pda.PeakDistortionError, negfit.NegFitError, plant.PlantError,
          training.TrainingError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
