"""Lane bench: the model and the logic's training at one corner, then the whole transistor lane at the
logic's code and trims."""

import sys

import numpy as np

from . import bench, eye, model, ngspice, pda, stimulus
from . import bits as bitcompare
from .bench import CODE_BITS, SENT_BITS, TRIM_BITS
from .stimulus import IDLE, LANE, UI

LEAST_BITS = 127
SKIP = 10                    # bits before the eye is read

LANE_PORTS = ("inp inn clkp clkn rst_n " + " ".join(f"c{bit}" for bit in range(CODE_BITS)) + " "
              + " ".join(f"ta{bit}" for bit in range(TRIM_BITS)) + " " + " ".join(f"tb{bit}" for bit in range(TRIM_BITS))
              + " sh0 sh1 range_hi pa_mute " + " ".join(f"d{bit}" for bit in range(8)) + " clk250 pd_high rc_high vdd 0")


def run_lane(corner, code, trim, sample_delay, clock_delay, range_hi=0):
    victim_bits = LANE.victim.bits(range(SENT_BITS))
    stop = IDLE + (SENT_BITS + 12) * UI
    sample = IDLE + sample_delay - clock_delay
    saves = ["v(clk250)", "v(pd_high)", "v(rc_high)", "v(rst_n)", "v(xlane.sp)", "v(xlane.sn)", "v(xlane.da)", "v(xlane.db)",
             "v(xlane.clk500)", "i(vdd)"] + [f"v(d{bit})" for bit in range(8)]
    body = bench.lane_sources(stop) + bench.quiet_inputs(
        corner, code, trim, range_hi=range_hi) + [
        "xlane " + LANE_PORTS + " lane", *stimulus.output_loads(), f"cloadrc_high rc_high 0 {stimulus.LOAD}",
        *bench.clock_sources(corner, sample),
        f"vrst rst_s 0 pwl(0 0 {IDLE - 100e-12:.6e} 0 {IDLE:.6e} {corner.vdd})", "rrst rst_s rst_n 1k",
        bench.control(f"tran {bench.STEP} {stop:.6e}", saves, "lane.txt")]
    # KLU takes this transient in seven eighths of the sparse solver's time, with the same time points
    # (tt). The operating points of the block runs went the other way, so they keep the sparse solver.
    corner.run("lane", "lane", "\n".join(body), options=".option klu")
    return ngspice.table(corner.folder / "lane" / "lane.txt"), victim_bits, corner.cpu["lane"]


def figures(corner, data, victim_bits):
    time, vdd = data["time"], corner.vdd
    words = stimulus.words(time, [data[f"v(d{bit})"] for bit in range(8)], data["v(clk250)"], vdd, after=IDLE)
    found = bitcompare.compare(bitcompare.bytes_to_bits(words), victim_bits, LEAST_BITS)

    energy, supply = energy_per_bit(time, data["i(vdd)"], vdd, IDLE, IDLE + SENT_BITS * UI)

    slicer = data["v(xlane.sp)"] - data["v(xlane.sn)"]
    height, eye_delay = eye.eye_height(time, slicer, IDLE + SKIP * UI, UI, victim_bits[SKIP:SENT_BITS - 8],
                                       np.arange(0, 8e-9, UI / 32))
    swing = regulated_swing(time, slicer, IDLE + SKIP * UI)

    streams = [stimulus.crossings(time, data[name], vdd / 2, after=IDLE) for name in ("v(xlane.da)", "v(xlane.db)")]
    edges = stimulus.crossings(time, data["v(xlane.clk500)"], vdd / 2, after=IDLE)
    setup, hold = stimulus.capture_margins(np.sort(np.concatenate(streams)), edges)
    launches = stimulus.crossings(time, data["v(clk250)"], vdd / 2, after=IDLE, direction=1)
    outputs = [f"v(d{bit})" for bit in range(8)] + ["v(pd_high)", "v(rc_high)"]
    changes = np.sort(np.concatenate([stimulus.crossings(time, data[name], vdd / 2, after=IDLE + 4e-9) for name in outputs]))
    earliest, latest = stimulus.change_window(changes, launches)
    return {
        "errors": found.errors, "bits": found.bits, "locked": int(found.locked),
        "energy_pj_per_bit": energy, "supply_ma": supply * 1e3,
        "eye_height_mv": height * 1e3, "eye_delay_ps": eye_delay * 1e12, "swing_mvppd": swing * 1e3,
        "capture_margin_ps": setup * 1e12, "capture_hold_ps": hold * 1e12,
        "data_change_min_ns": earliest * 1e9, "data_change_max_ns": latest * 1e9,
    }, slicer, eye_delay


def _waveform(time, volts, name):
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise bench.BenchError(f"the lane's {name} is missing or not on the run's time axis")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise bench.BenchError(f"the lane's {name} is garbled")
    return time, volts


def energy_per_bit(time, supply_current, vdd, first, last):
    """Energy a bit (pJ) and the mean supply current (A) from first to last, from the current in the
    supply source, which is negative while it delivers."""
    time, current = _waveform(time, supply_current, "supply current")
    window = (time >= first) & (time <= last)
    if window.sum() < 2:
        raise bench.BenchError(f"the run holds no supply current from {first * 1e9:.3g} to {last * 1e9:.3g} ns")
    supply = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return supply * vdd * UI / 1e-12, supply


def regulated_swing(time, slicer, start):
    """S at the slicer input: its largest less its smallest value from start on."""
    time, slicer = _waveform(time, slicer, "slicer input")
    settled = time >= start
    if settled.sum() < 2:
        raise bench.BenchError(f"the run ends before {start * 1e9:.3g} ns, where S is read")
    return float(slicer[settled].max() - slicer[settled].min())


def agreement(predicted, measured):
    """Model against transistor eye height, in per cent of the transistors'."""
    if not np.isfinite(predicted):
        raise bench.BenchError(f"the model's eye is not a number ({predicted})")
    if not measured > 0:
        raise bench.BenchError(f"the transistor lane's eye is closed ({measured * 1e3:.3g} mV), so nothing agrees")
    return 100 * abs(predicted - measured) / measured


def main():
    corner = bench.Corner(cpu_figure="lane_bench_cpu_s")
    lane_model = model.run_for_lane(corner)
    prediction = lane_model.prediction
    data, victim_bits, seconds = run_lane(corner, lane_model.code, lane_model.trims, prediction.delay,
                                          lane_model.clock_delay, lane_model.range)
    results, slicer, eye_delay = figures(corner, data, victim_bits)
    results |= {"eye_agreement_pct": agreement(prediction.eye, results["eye_height_mv"] / 1e3),
                "predicted_eye_mv": prediction.eye * 1e3, "predicted_swing_mvppd": prediction.swing * 1e3,
                "agc_code": lane_model.code, "gain_range": lane_model.range, "trim_a": lane_model.trims[0],
                "trim_b": lane_model.trims[1],
                "sample_delay_ps": prediction.delay * 1e12, "clock_delay_ps": lane_model.clock_delay * 1e12,
                "flip_mvppd": lane_model.params["detector"]["flip_mvppd"], "lane_cpu_s": seconds,
                "lane_cpu_s_per_ui": seconds / ((SENT_BITS + 12) * UI + IDLE) * UI}
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    pda.plot_eye_overlay(corner.folder / "eye.png", prediction.trace(), (data["time"], slicer, IDLE + SKIP * UI, eye_delay),
                         UI, bench.VICTIM, f"{corner.name}, code {lane_model.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.ERRORS + (bitcompare.CompareError, eye.EyeError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
