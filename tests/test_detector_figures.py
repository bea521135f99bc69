"""The model's reading of the peak detector's run: flip point, attack and the checks on its input."""

import numpy as np
import pytest

from sabagc.bench import TARGET
from sabagc.runs import CLK250, DETECTOR_PLAN, RunError, detector_figures, detector_profile

VDD = 1.8
GAIN = 0.9          # drive to slicer input
HOLD_SLOPE = 0.1    # hold volts a volt of S
TAU = 20e-9         # hold's time constant


def run(flip, tau=TAU, swap=False, invert_decision=False, drop=None, offset=0.0):
    """A detector run whose hold follows S with one time constant and whose gain stage crosses zero at
    S = flip; the comparator decides high above offset volts of pk - ref."""
    stop = sum(length for length, _ in DETECTOR_PLAN) * 1e-9
    time = np.arange(0, stop, 50e-12)
    share, _ = detector_profile(time)
    wave = np.where(np.sin(2 * np.pi * 1e9 * time) >= 0, 0.5, -0.5)
    drive = share * TARGET * wave
    swing = GAIN * TARGET * share
    hold = np.zeros_like(time)
    step = time[1] - time[0]
    for index in range(1, len(time)):
        hold[index] = hold[index - 1] + (HOLD_SLOPE * swing[index] - hold[index - 1]) * step / tau
    difference = 9.5 * (hold - HOLD_SLOPE * flip)
    if swap:
        difference = -difference
    clock = np.where((time % CLK250) < CLK250 / 2, VDD, 0.0)
    later = np.interp(time - CLK250 / 2, time, difference)
    high = later > offset
    if invert_decision:
        high = ~high
    data = {"time": time, "v(xpk.hp)": 0.5 + hold, "v(pk)": 1.37 + difference / 2, "v(ref)": 1.37 - difference / 2,
            "v(clk)": clock, "v(pd_high)": VDD * high,
            "v(sp_s)": 0.9 + drive / 2, "v(sn_s)": 0.9 - drive / 2,
            "v(sp)": 0.9 + GAIN * drive / 2, "v(sn)": 0.9 - GAIN * drive / 2}
    if drop:
        del data[drop]
    return data


@pytest.mark.parametrize("flip", [0.290, 0.310])
def test_flip_point_inside_a_step(flip):
    figures = detector_figures(run(flip), VDD)
    assert figures["flip_mvppd"] == pytest.approx(1e3 * flip, abs=1.0)
    assert figures["detector_input_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["hold_v_per_vppd"] == pytest.approx(HOLD_SLOPE, rel=0.02)


def test_attack_follows_the_hold_time_constant():
    assert detector_figures(run(0.300, tau=40e-9), VDD)["attack_ns"] == pytest.approx(40, rel=0.1)
    assert detector_figures(run(0.300, tau=20e-9), VDD)["attack_ns"] == pytest.approx(20, rel=0.1)


def test_swapped_comparator_input_fails():
    with pytest.raises(RunError, match="does not cross zero"):
        detector_figures(run(0.300, swap=True), VDD)


def test_decision_against_its_input_fails():
    with pytest.raises(RunError, match="duty"):
        detector_figures(run(0.300, invert_decision=True), VDD)


@pytest.mark.parametrize("offset", [-0.001, 0.001])
def test_comparator_offset_of_a_step_either_way_keeps_the_flip(offset):
    # the flip lies 0.3 mV of pk - ref above one level, so 1 mV either way moves the decision a step
    figures = detector_figures(run(0.300, offset=offset), VDD)
    assert figures["flip_mvppd"] == pytest.approx(300, abs=1.0)


@pytest.mark.parametrize("offset", [-0.030, 0.050])
def test_comparator_offset_beyond_a_step_fails(offset):
    # levels lie 20.5 mV of pk - ref apart, so these put the decision two steps away
    with pytest.raises(RunError, match="duty"):
        detector_figures(run(0.300, offset=offset), VDD)


def test_flip_outside_the_staircase_fails():
    with pytest.raises(RunError, match="does not cross zero"):
        detector_figures(run(0.500), VDD)


def test_missing_column_fails():
    with pytest.raises(RunError, match="v\\(pk\\)"):
        detector_figures(run(0.300, drop="v(pk)"), VDD)



def test_droop_of_the_last_step_down():
    data = run(0.300)
    _, starts = detector_profile(data["time"])
    after = data["time"] >= starts[-2]
    # the hold falls at 0.2 mV/ns from the step down, read on points that bunch at its start
    data["v(xpk.hp)"] = np.where(after, data["v(xpk.hp)"][after][0] - 0.2e6 * (data["time"] - starts[-2]),
                                 data["v(xpk.hp)"])
    keep = ~after | (data["time"] < starts[-2] + 0.5e-9) | (np.arange(len(after)) % 7 == 0)
    data = {name: values[keep] for name, values in data.items()}
    figures = detector_figures(data, VDD)
    assert figures["droop_mvppd_per_ns"] == pytest.approx(0.2 / figures["hold_v_per_vppd"], rel=0.01)


def test_run_that_stops_before_the_droop_is_read_fails():
    data = run(0.300)
    _, starts = detector_profile(data["time"])
    keep = data["time"] < starts[-2] + 1e-9
    with pytest.raises(RunError, match="droop"):
        detector_figures({name: values[keep] for name, values in data.items()}, VDD)
