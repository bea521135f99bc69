import numpy as np
import pytest

from sabagc import bench, rccal
from sabagc.rccal import CODES, COUNT, CYCLE, PHASE, START, WAIT, CalibrationError

VDD = 1.8


class Corner:
    vdd = VDD
    shape = 2


def square(time, first, period=CYCLE):
    """A clk250-like square wave, rising at first + k * period."""
    return np.where(((time - first) % period) < period / 2, VDD, 0.0)


def decisions(time, first, slow_codes):
    """rc_high as the comparator gives it: high in the cycles where the code then set is slow."""
    levels = np.zeros_like(time)
    for index, code in enumerate(CODES):
        if code in slow_codes:
            inside = (time > START + index * PHASE + CYCLE) & (time <= START + (index + 1) * PHASE)
            levels[inside] = VDD
    return levels


# Rule

@pytest.mark.parametrize("highs, kept", [
    ({3: 16, 2: 16, 1: 0, 0: 0}, 1),
    ({3: 0, 2: 0, 1: 0, 0: 0}, 3),
    ({3: 16, 2: 16, 1: 16, 0: 16}, 0),
    ({3: 16, 2: 16, 1: 16, 0: 0}, 0),
    # fewer than half, not half
    ({3: 8, 2: 7, 1: 0, 0: 0}, 2),
    ({3: 16, 2: 8, 1: 8, 0: 8}, 0),
])
def test_rule_keeps_the_largest_code_with_fewer_than_half_highs(highs, kept):
    assert rccal.rule(highs) == kept


@pytest.mark.parametrize("highs", [{3: 0, 2: 0, 1: 0}, {3: 0, 2: 0, 1: 0, 0: 0, 4: 0}, {3: 17, 2: 0, 1: 0, 0: 0},
                                   {3: -1, 2: 0, 1: 0, 0: 0}])
def test_rule_refuses_missing_or_impossible_counts(highs):
    with pytest.raises(CalibrationError):
        rccal.rule(highs)


# Windows and reading a run

def test_windows_skip_the_wait_and_take_the_count():
    edges = 7.5e-9 + CYCLE * np.arange(100)
    found = rccal.windows(edges)
    assert list(found) == list(CODES)
    for index, code in enumerate(CODES):
        counted = found[code]
        assert len(counted) == COUNT
        first_after = edges[edges > START + index * PHASE][0]
        assert counted[0] == pytest.approx(first_after + WAIT * CYCLE)
        assert counted[-1] < START + (index + 1) * PHASE + CYCLE


def test_windows_refuse_a_run_that_stops_early():
    with pytest.raises(CalibrationError):
        rccal.windows(7.5e-9 + CYCLE * np.arange(80))


def test_read_counts_the_slow_codes_and_the_margins():
    time = np.arange(0, rccal.STOP, 10e-12)
    clk250 = square(time, 7.5e-9)
    rc_high = decisions(time, 7.5e-9, {3, 2})
    ref = np.full_like(time, 1.08)
    # rep 30 mV above ref while code 3 or 2 is set, 40 mV below it after
    rep = np.where(time < START + 2 * PHASE, 1.11, 1.04)
    highs, margins = rccal.read(time, clk250, rc_high, rep, ref, VDD)
    assert highs == {3: COUNT, 2: COUNT, 1: 0, 0: 0}
    assert rccal.rule(highs) == 1
    assert margins[3] == pytest.approx(0.030) and margins[0] == pytest.approx(-0.040)


def test_read_refuses_a_clock_that_never_runs():
    time = np.arange(0, rccal.STOP, 10e-12)
    flat = np.zeros_like(time)
    with pytest.raises(CalibrationError):
        rccal.read(time, flat, flat, flat, flat, VDD)


# Deck

def test_shape_sources_step_three_two_one_zero():
    lines = rccal.shape_sources(VDD)
    assert len(lines) == 4 and lines[1] == "rsh0 sh0_s sh0 1k"
    values = [float(word) for word in lines[0].split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    # sh0 at mid-phase of each code: 3, 2, 1, 0 give 1, 0, 1, 0
    middles = [START + (index + 0.5) * PHASE for index in range(len(CODES))]
    assert [np.interp(middle, times, levels) for middle in middles] == pytest.approx([VDD, 0, VDD, 0])
    values = [float(word) for word in lines[2].split("pwl(")[1].rstrip(")").split()]
    assert [np.interp(middle, values[0::2], values[1::2]) for middle in middles] == pytest.approx([VDD, VDD, 0, 0])


def test_deck_body_holds_the_lane_circuit():
    body = "\n".join(rccal.deck_body(Corner()))
    assert "xrccal clk500 clk250 sh0 sh1 rep ref vdd 0 rccal" in body
    assert "xcmp rep ref clk250 rc_high vdd 0 pdcomp" in body
    assert f"tran 50p {rccal.STOP:.6e}" in body


def test_front_end_takes_the_corner_shape_unless_told():
    lines = bench.front_with_loads(Corner(), 0)
    assert "vsh0 sh0_s 0 dc 0" in lines and f"vsh1 sh1_s 0 dc {VDD}" in lines
    assert any(line.startswith("xfront ") and " rst_n sh0 sh1 range_hi pk " in line for line in lines)
    lines = bench.quiet_inputs(Corner(), shape=1)
    assert f"vsh0 sh0_s 0 dc {VDD}" in lines and "vsh1 sh1_s 0 dc 0" in lines


def test_front_end_runs_the_low_range_unless_told():
    lines = bench.front_with_loads(Corner(), 0)
    assert "vrange range_s 0 dc 0" in lines and "rrange range_s range_hi 1k" in lines
    lines = bench.front_with_loads(Corner(), 0, range_hi=1)
    assert f"vrange range_s 0 dc {VDD}" in lines
