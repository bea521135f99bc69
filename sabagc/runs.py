"""Transistor runs of the lane's blocks at one corner, and the figures read from them.

Each run builds its deck from the blocks that signoff gives the corner, runs it in its own folder and
reads what the model needs: the front end's gain and responses, its swing under the lane's stimulus,
the peak detector's flip point and time constants, the slicers' thresholds, the DCOC, the noise and
the NEG and idac curves. Nothing here decides how the figures are combined; sabagc/model.py does.
"""

import os
import re

import numpy as np

from . import bench, front_ac, ngspice, stimulus
from .bench import CODE_BITS, TARGET, TRIM_BITS, TRIM_MID
from .stimulus import IDLE, LANE, UI

GAIN_FREQUENCY = 100e6       # above the DCOC corner, below the roll-off
RESPONSE_POINTS = 100        # a decade, enough to follow the phase up to 16 GHz
RESPONSE_TOP = 16e9
PATTERN = 127                # PRBS7's period
# S is read from peaks that last a bit or more behind a 1.6 GHz roll-off, so 40 ps steps lose
# little of it against 10 ps, at about half the CPU time.
SEGMENT_STEP = "40p"
TRIM_STEP = 8
RAMP = 0.020                 # slicer threshold ramp, differential, +- volts
RAMP_CYCLES = 64
CLK250 = 4 * 2 * UI
PA2_LOAD = 212               # pa2's load a side, the detector's source impedance in the lane
NEG_SWEEP = (0.0, 1.6, 0.005)
# slicer A's integrating nodes and input device in the threshold run, by their flattened names
SLICER_NODES = ("v(xslicea.x1)", "v(xslicea.x2)")
SLICER_GM = "@m.xslicea.xm1.msky130_fd_pr__nfet_01v8[gm]"
INTEGRATION_DROP = 0.5       # V, about the latch NMOS's threshold with body effect
# The direct Newton try fails on the front end's operating point at every code and gmin stepping
# finds it, so the runs made of operating points skip the try. The gain tables took a fifth less CPU
# time at tt with the same gains to six digits. The NEG's dc sweep took twice as long and keeps it.
NO_DIRECT_TRY = ".option noopiter"


class RunError(RuntimeError):
    pass


def behavioural(points):
    """A B source's value that follows (time, volts) points.

    Every corner of a PWL source is a breakpoint, after which ngspice cuts its step to a tenth of the
    corner's spacing, so the detector's drive, with 4 corners a UI, held its run near 19 ps steps. A B
    source's pwl of time sets no breakpoints and the run steps at its print step or less. That took the
    detector and swing runs to about half their CPU time, for figures within 1 %.
    """
    return f"v = {stimulus.pwl_of_time(points)}"


# Front end's gain and responses

def gain_table(corner, codes, name, range_hi=0):
    """Gain from the line (matched level) to the slicer input at GAIN_FREQUENCY, in dB, at each code."""
    body = bench.line_sources(("dc 0.9 ac 0.5", "dc 0.9 ac -0.5")) + bench.front_with_loads(corner, 0, range_hi=range_hi) + [".control"]
    for code in codes:
        body += bench.set_code("c", code, CODE_BITS, corner.vdd)
        body += [f"ac lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY}",
                 "let gain = db(v(sp) - v(sn)) - db(0.5)",
                 f'echo "code{code} $&gain"', "destroy all"]
    body += [".endc"]
    log = corner.run(name, "front end gain against code", "\n".join(body), options=NO_DIRECT_TRY)
    found = {int(code): float(value) for code, value in re.findall(r"^code(\d+) (\S+)", log, re.M)}
    if sorted(found) != sorted(codes):
        raise RunError(f"{name}: gains read for {len(found)} of {len(codes)} codes")
    return found


def responses(corner, code, range_hi=0):
    """Slicer-input response to 1 V (open circuit, differential) on each line, and the victim's down to 1 kHz."""
    quiet = ("dc 0.9 ac 0", "dc 0.9 ac 0")
    body = bench.line_sources(quiet, {stream.line: quiet for stream in LANE.aggressors}) + bench.front_with_loads(
        corner, code, range_hi=range_hi) + [
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for line in (stream.line for stream in LANE.streams):
        start = "1k" if line == LANE.victim.line else "1meg"
        body += [f"alter vl{line}p acmag = 0.5", f"alter vl{line}n acmag = 0.5", f"alter vl{line}n acphase = 180",
                 f"ac dec {RESPONSE_POINTS} {start} {RESPONSE_TOP:.6e}",
                 "let hr = real(v(sp) - v(sn))", "let hi = imag(v(sp) - v(sn))",
                 f"wrdata line{line}.txt hr hi", "destroy all",
                 f"alter vl{line}p acmag = 0", f"alter vl{line}n acmag = 0"]
    body.append(".endc")
    name = f"response{code}" + ("_hi" if range_hi else "")
    corner.run(name, "line to slicer responses", "\n".join(body), options=NO_DIRECT_TRY)
    found = {}
    for line in (stream.line for stream in LANE.streams):
        data = ngspice.table(corner.folder / name / f"line{line}.txt", ["frequency", "hr", "hi"])
        found[line] = (data["frequency"], data["hr"] + 1j * data["hi"])
    return found


def dcoc_loop(corner, code, range_hi=0):
    """Closed-loop lower corner (Hz) and loop gain of the DCOC, from the pads with no coupling capacitors."""
    body = ["vinp linep 0 dc 1.2 ac 0.5", "vinn linen 0 dc 1.2 ac -0.5", "rinp linep inp 50", "rinn linen inn 50",
            *bench.front_with_loads(corner, code, range_hi=range_hi), ".control", "set wr_singlescale", "set wr_vecnames",
            "ac dec 20 100 1g", "let gain = db(v(sp) - v(sn))", "wrdata dcoc.txt gain", ".endc"]
    corner.run("dcoc", "DCOC loop from the pads", "\n".join(body), channel=False, options=NO_DIRECT_TRY)
    data = ngspice.table(corner.folder / "dcoc" / "dcoc.txt", ["frequency", "gain"])
    lower = front_ac.lower_corner(data["frequency"], data["gain"])
    midband = front_ac.midband(data["frequency"], data["gain"])
    if data["frequency"][0] > lower / 20:
        raise RunError(f"the DCOC run starts at {data['frequency'][0]:.3g} Hz, too close to its corner")
    return lower, 10 ** ((midband - data["gain"][0]) / 20) - 1


def lower_corner(found):
    """The lane's lower corner, coupling capacitors and DCOC together, from the victim's response."""
    frequency, response = found[LANE.victim.line]
    return front_ac.lower_corner(frequency, 20 * np.log10(np.abs(response)))



# S on transistors

# The transient plays only the pieces of the lane's stimulus where superposition puts each swing's
# largest and smallest values, so that S on transistors and S from superposition are read on the same
# bits. Each piece starts SEGMENT_HISTORY bits ahead of its extreme, for the lane's delay and its ISI,
# and a swing's first piece starts SEGMENT_CODE_SETTLE bits ahead, because the front end takes about
# 15 ns to settle after a step of 25 codes (32 bits read within 0.3 % of 56 at ss_hot).
SEGMENT_HISTORY = 12
SEGMENT_CODE_SETTLE = 32
SEGMENT_AFTER = 2            # bits played after an extreme's own bit
SEGMENT_LEAD = 4             # bits of idle victim before the first piece, with the aggressors running


def swing_pieces(extremes, start=IDLE):
    """The transient's plan: its pieces, each (swing index, first bit of the stimulus, bits), and its reads,
    each (swing index, time in the transient, +1 for a largest value or -1 for a smallest). The
    transient's first bit launches at start.

    extremes holds each swing's (time of the largest value, time of the smallest) in the lane's stimulus.
    Victim bit n of the stimulus launches at IDLE + n UI, and pieces of one swing that overlap are merged.
    A piece may start before bit 0, where the stimulus is the periodic one that superposition assumes.
    """
    pieces, reads, slot = [], [], 0
    for index, times in enumerate(extremes):
        if len(times) != 2 or not all(np.isfinite(times)) or min(times) < IDLE:
            raise RunError(f"swing {index} needs the times of its largest and smallest values, not {times}")
        spans = sorted((int((moment - IDLE) // UI), moment, sign) for moment, sign in zip(times, (1, -1)))
        merged = []
        for bit, moment, sign in spans:
            first = bit - (SEGMENT_HISTORY if merged else SEGMENT_CODE_SETTLE)
            last = bit + SEGMENT_AFTER
            if merged and first <= merged[-1][1] + 1:
                merged[-1][1] = max(merged[-1][1], last)
                merged[-1][2].append((moment, sign))
            else:
                merged.append([first, last, [(moment, sign)]])
        for first, last, marks in merged:
            pieces.append((index, first, last - first + 1))
            reads += [(index, moment - IDLE + start + (slot - first) * UI, sign) for moment, sign in marks]
            slot += last - first + 1
    return pieces, reads


def read_swings(time, slicer, reads, count):
    """S of each swing: its largest read less its smallest, each within a UI of its predicted time."""
    time, slicer = np.asarray(time, float), np.asarray(slicer, float)
    if time.shape != slicer.shape or len(time) < 2 or not np.all(np.isfinite(slicer)):
        raise RunError("the swing run's slicer input is missing or garbled")
    highs, lows = {}, {}
    for index, moment, sign in reads:
        window = (time >= moment - UI) & (time <= moment + UI)
        if window.sum() < 4:
            raise RunError(f"the swing run holds too few points around {moment * 1e9:.3f} ns")
        if sign > 0:
            highs[index] = max(highs.get(index, -np.inf), slicer[window].max())
        else:
            lows[index] = min(lows.get(index, np.inf), slicer[window].min())
    if sorted(highs) != list(range(count)) or sorted(lows) != list(range(count)):
        raise RunError(f"the swing run's reads do not give a largest and a smallest value for each of its {count} "
                       "swings")
    return [float(highs[index] - lows[index]) for index in range(count)]


def segment_sources(pieces, swings, start):
    """The swing run's line sources, which play the pieces of the lane's stimulus one after another: the
    victim's (positive, negative) B-source values and each aggressor's by its line, and the transient's stop.

    Victim bit n of a piece launches at start + (its place in the transient) UI, and each aggressor plays the
    bit that the lane pairs with it, LANE.lag after it. The aggressors run SEGMENT_LEAD bits ahead of the first
    piece and two bits past the last.
    """
    played = [first + bit for _, first, count in pieces for bit in range(count)]
    amplitudes = np.concatenate([np.full(count, swings[index]) for index, _, count in pieces])
    victim = tuple(behavioural(stimulus.nrz_points(LANE.victim.bits(played), start, UI, stimulus.EDGE,
                                                   stimulus.MIDDLE, sign * amplitudes / 2))
                   for sign in (1, -1))
    lead = start - SEGMENT_LEAD * UI
    paired = [*range(played[0] - SEGMENT_LEAD, played[0]), *played, played[-1] + 1, played[-1] + 2]
    aggressors = {}
    for stream in LANE.aggressors:
        sequence = stream.bits([LANE.paired(stream, bit) for bit in paired])
        aggressors[stream.line] = tuple(
            behavioural(stimulus.nrz_points(sequence, lead + LANE.lag(stream), UI, stimulus.EDGE, stimulus.MIDDLE,
                                            sign * stream.swing / 2, idle=False))
            for sign in (1, -1))
    return victim, aggressors, start + len(played) * UI


def swing_segments(corner, swings, codes, extremes, range_hi=0):
    """S at the slicer input at each line swing, each at its own code, in one transient of the front end
    that plays the pieces of the lane's stimulus around each swing's extremes (swing_pieces)."""
    start = SEGMENT_LEAD * UI
    pieces, reads = swing_pieces(extremes, start)
    victim, aggressors, stop = segment_sources(pieces, swings, start)

    starts = np.cumsum([0] + [count for _, _, count in pieces])
    steps = [(0.0, codes[pieces[0][0]])] + [(start + first * UI - UI / 2, codes[index])
                                            for (index, _, _), first in zip(pieces[1:], starts[1:])]
    body = bench.line_sources(victim, aggressors) + [
        line for line in bench.front_with_loads(corner, codes[0], range_hi=range_hi) if not line.startswith(("vc", "rc"))]
    body += bench.code_steps("c", steps, CODE_BITS, corner.vdd)
    body.append(bench.control(f"tran {SEGMENT_STEP} {stop:.6e}", ["v(sp)", "v(sn)"], "swing.txt"))
    corner.run("swing", "regulated swing against line swing", "\n".join(body))
    data = ngspice.table(corner.folder / "swing" / "swing.txt", ["time", "v(sp)", "v(sn)"])
    return read_swings(data["time"], data["v(sp)"] - data["v(sn)"], reads, len(swings))


# The hold node follows S with a time constant of 50 to 200 ns, slowest when it droops, so the flip
# point is read on a rising staircase, where each step is short and the hold follows it in its
# faster direction. The comparator's input pk - ref, averaged over each level's end, crosses zero
# between two levels, and the flip is interpolated there. pd_high's duty steps from 0 to 1 across
# one level, because the hold's ripple is small against a step, so it cannot place the flip inside
# a step; it must cross a half at the same step as pk - ref or the next, or the run fails. The
# first level, from no signal, gives the large-signal attack, the step across the flip the
# small-signal time constant, and a last step down the droop. Each level keeps its 200 ns, because
# a shorter one reads more of the step before it and moves the flip. The top level gives about
# 330 mVppd at the slicer input, above the highest flip seen at any corner (311 mVppd).
# Each entry: (ns, share of the target swing)
DETECTOR_LEVELS = tuple(round(0.78 + 0.08 * index, 2) for index in range(6))
DETECTOR_DROOP = 4e-9        # read after the last step down
DETECTOR_PLAN = tuple((200, share) for share in DETECTOR_LEVELS) + ((10, DETECTOR_LEVELS[0]),)
DETECTOR_READ = 100e-9       # the end of each level that is read
DETECTOR_STEP = "100p"
DETECTOR_GRID = 10e-12       # even grid on which the run is read
DETECTOR_POINTS = 4          # drive points a UI; the slicer input has little above 4 GHz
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


def detector(corner, lane_wave, level):
    """pkdet and pdcomp on the lane's slicer-input waveform (lane_wave of time), its swing following DETECTOR_PLAN."""
    stop = sum(length for length, _ in DETECTOR_PLAN) * 1e-9
    time = np.arange(0, stop, UI / DETECTOR_POINTS)
    wave = lane_wave(time)
    wave /= wave.max() - wave.min()
    drive = detector_profile(time)[0] * TARGET * wave
    points_p = list(zip(time, level + drive / 2))
    points_n = list(zip(time, level - drive / 2))
    body = [f"bsp sp_s 0 {behavioural(points_p)}", f"bsn sn_s 0 {behavioural(points_n)}",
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
        raise RunError(f"the detector run wrote no {', '.join(missing)}")
    # The run's own time points bunch where its step shrinks, at the clock's edges among others, and
    # would weigh every mean and fit, so each column is read on an even grid.
    even = np.arange(data["time"][0], data["time"][-1], DETECTOR_GRID)
    data = {name: np.interp(even, data["time"], data[name]) for name in DETECTOR_COLUMNS}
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
        raise RunError(f"pkdet's output pk - ref does not cross zero between {swings[0] * 1e3:.0f} and "
                       f"{swings[-1] * 1e3:.0f} mVppd of S ({np.round(1e3 * inputs, 1).tolist()} mV)")
    cross = above[0]
    # pdcomp's own offset may move its flip to the step on either side of pk - ref's zero, no further
    decided_high = np.nonzero(duties >= 0.5)[0]
    if len(decided_high) == 0 or abs(decided_high[0] - cross) > 1:
        raise RunError(f"pd_high's duty ({np.round(duties, 2).tolist()}) does not cross a half at the step where "
                       f"pk - ref crosses zero ({np.round(1e3 * inputs, 1).tolist()} mV)")
    flip = float(np.interp(0.0, inputs[cross - 1:cross + 1], swings[cross - 1:cross + 1]))

    # hold against S over the levels around the flip
    near = slice(max(0, cross - 2), min(len(swings), cross + 2))
    sensitivity = np.polyfit(swings[near], holds[near], 1)[0]
    attack = settle_time(time, hold, starts[0], starts[1])
    # the step across the flip is small, so the pattern's ripple is averaged over four clk250 cycles
    small = settle_time(time, hold, starts[cross], starts[cross + 1], window=4 * CLK250)
    last = len(DETECTOR_LEVELS)
    if time[-1] < starts[last] + DETECTOR_DROOP - DETECTOR_GRID:
        raise RunError(f"the detector run ends before its droop is read, {DETECTOR_DROOP * 1e9:.3g} ns after the "
                       "last step down")
    after = (time >= starts[last]) & (time < starts[last] + DETECTOR_DROOP)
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
        raise RunError("the hold node never covered 63 % of a step")
    return float(grid[reached[0]] - first)


# NEG, idac, slicers, noise

def neg_curve(corner):
    """Vyx = vy - vx of the NEG against vctrl, from a dc sweep of the vga with its bias."""
    low, high, step = NEG_SWEEP
    body = ["xbias vbn vbp vneg vdd 0 bias", "vcm cm 0 dc 1.2", "rcmp cm inp 50", "rcmn cm inn 50",
            "vctrl ctrl_s 0 dc 0", "rctrl ctrl_s vctrl 1k",
            "xvga inp inn vgap vgan vctrl vneg 0 vdd 0 vga",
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
            "xvga inp inn vgap vgan vctrl vneg 0 vdd 0 vga", "cwctrl vctrl 0 15f", ".control"]
    for code in codes:
        body += bench.set_code("c", code, CODE_BITS, corner.vdd) + ["op", f'echo "code{code} $&v(vctrl)"']
    body.append(".endc")
    log = corner.run("idac", "idac code to vctrl", "\n".join(body), channel=False, options=NO_DIRECT_TRY)
    found = {int(code): float(value) for code, value in re.findall(r"^code(\d+) (\S+)", log, re.M)}
    if sorted(found) != sorted(codes):
        raise RunError(f"idac: vctrl read for {len(found)} of {len(codes)} codes")
    return found


def common_mode(corner, code, range_hi=0):
    """pa2's output common mode in use, and its differential output in mute (both slicers' calibration input)."""
    body = bench.line_sources(("dc 0.9", "dc 0.9")) + bench.front_with_loads(corner, code, range_hi=range_hi) + [
        ".control", "op", "let level = (v(sp) + v(sn))/2", 'echo "level $&level"',
        f"alter vmute dc = {corner.vdd}", "op", "let muted = v(sp) - v(sn)", 'echo "muted $&muted"', ".endc"]
    log = corner.run("op", "operating point", "\n".join(body))
    level, muted = re.search(r"^level (\S+)", log, re.M), re.search(r"^muted (\S+)", log, re.M)
    if not level or not muted:
        raise RunError("the operating points gave no slicer input levels")
    return float(level[1]), float(muted[1])


def slicer_thresholds(corner, level):
    """Input threshold of slicers A and B at two trim codes, from slow differential ramps, the clock buffer's
    delay, and slicer A's integration time and input gm at the middle trim."""
    period = 2 * UI
    stop = (RAMP_CYCLES + 3) * period
    ramp = f"pwl(0 {-RAMP / 2} {period} {-RAMP / 2} {(RAMP_CYCLES + 1) * period} {RAMP / 2} {stop} {RAMP / 2})"
    columns = ["v(ramp)", "v(clkp)", "v(cka)", "v(ckb)", "v(da)", "v(db)", *SLICER_NODES, SLICER_GM]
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
                ".control", "set wr_singlescale", "set wr_vecnames",
                # a device's gm is kept in a transient only when it is saved by name
                f"save all {SLICER_GM}",
                f"tran {bench.STEP} {stop:.6e}", "wrdata trim.txt " + " ".join(columns), ".endc"]
        name = f"trim{code}"
        corner.run(name, f"slicer thresholds at trim {code}", "\n".join(body), channel=False)
        data = ngspice.table(corner.folder / name / "trim.txt", columns)
        for slicer, clock in (("a", "v(cka)"), ("b", "v(ckb)")):
            found[slicer, code] = stimulus.threshold(data["time"], data["v(ramp)"] * 2, data[clock],
                                                     data[f"v(d{slicer})"], corner.vdd, period)
        if code == TRIM_MID:
            integrating = integration(data["time"], data["v(cka)"], *(data[node] for node in SLICER_NODES),
                                      data[SLICER_GM], corner.vdd)
    delay = stimulus.delay(data["time"], data["v(clkp)"], data["v(cka)"], corner.vdd)
    return found, delay, integrating


def integration(time, clock, x1, x2, gm, vdd, drop=INTEGRATION_DROP):
    """The StrongARM's integration time and its input device's gm averaged over it, medians over the clock's
    rising edges.

    Each integration runs from the clock crossing vdd/2 rising to the x nodes' common mode falling drop
    volts below its level at that crossing, where the latch NMOS turns on and regeneration takes over.
    A fall that comes after the clock has fallen again belongs to no integration.
    """
    time = np.asarray(time, float)
    waves = [np.asarray(wave, float) for wave in (clock, x1, x2, gm)]
    if any(wave.shape != time.shape for wave in waves) or len(time) < 2:
        raise RunError("the slicer's clock, x nodes and gm must be waveforms on one time axis")
    if not all(np.all(np.isfinite(wave)) for wave in [time, *waves]) or np.any(np.diff(time) <= 0):
        raise RunError("a slicer waveform is garbled")
    clock, x1, x2, gm = waves
    common = (x1 + x2) / 2
    falling = stimulus.crossings(time, clock, vdd / 2, direction=-1)
    seconds, siemens = [], []
    for edge in stimulus.crossings(time, clock, vdd / 2, direction=1):
        start = np.interp(edge, time, common)
        fallen = stimulus.crossings(time, common, start - drop, after=edge, direction=-1)
        reset = falling[falling > edge]
        if len(fallen) == 0 or (len(reset) and fallen[0] > reset[0]):
            continue
        end = fallen[0]
        inside = (time > edge) & (time < end)
        span = np.concatenate([[edge], time[inside], [end]])
        seconds.append(end - edge)
        siemens.append(np.trapezoid(np.interp(span, time, gm), span) / (end - edge))
    if not seconds:
        raise RunError(f"the slicer's x nodes never fell {drop} V after a rising clock edge")
    return float(np.median(seconds)), float(np.median(siemens))


def kelvin():
    """The corner's temperature, from SIGNOFF_TEMP in Celsius."""
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise RunError(f"SIGNOFF_TEMP must hold the corner's temperature, not {os.environ.get('SIGNOFF_TEMP')!r}") from None


def noise(corner, code, range_hi=0):
    """rms differential noise at the slicer input, 1 MHz to 10 GHz, from a .noise run of the front end."""
    body = bench.line_sources(("dc 0.9 ac 0.5", "dc 0.9")) + bench.front_with_loads(corner, code, range_hi=range_hi) + [
        ".control", "noise v(sp,sn) vl2p dec 20 1meg 10g", "setplot noise2",
        'echo "total $&onoise_total"', ".endc"]
    # KLU gives wrong .noise results, so this run takes the sparse solver
    log = corner.run("noise_hi" if range_hi else "noise", "noise at the slicer input", "\n".join(body),
                     options=".options sparse\n" + NO_DIRECT_TRY)
    found = re.search(r"^total (\S+)", log, re.M)
    if not found:
        raise RunError("the noise run gave no total")
    return float(found[1])
