import math

import numpy as np
import pytest

from sabagc import bench, shaping
from sabagc.pda import PeakDistortionError
from sabagc.shaping import Budget, Filter, ShapingError

FREQUENCY = np.concatenate([np.logspace(6, 8, 40, endpoint=False), np.linspace(1e8, 32e9, 3200)])
FRONT = (bench.ROOT / "spice/top/front_end.spice").read_text()


def delay(seconds):
    return np.exp(-2j * np.pi * FREQUENCY * seconds)


def flat_lines(gain=2.5, coupling=1e-4):
    """A victim with a flat gain and a delay, and two neighbours that barely couple.

    Each delay is a whole number of the pulse's UI/32 samples, so no ringing comes from the delay.
    """
    return {1: (FREQUENCY, coupling * delay(0.1875e-9)), 2: (FREQUENCY, gain * delay(0.3125e-9)),
            3: (FREQUENCY, -coupling * delay(0.25e-9))}


# Filters

def test_filter_is_unity_at_dc_and_a_lone_pole_is_3_db_down_at_its_frequency():
    single = Filter(math.inf, (1e9, math.inf))
    assert abs(single.response([1.0])[0]) == pytest.approx(1, abs=1e-9)
    assert abs(single.response([1e9])[0]) == pytest.approx(2 ** -0.5, rel=1e-9)
    # a pole lags by 45 degrees at its frequency
    assert np.angle(single.response([1e9])[0], deg=True) == pytest.approx(-45)


def test_zero_on_a_pole_cancels_it_and_a_zero_alone_peaks():
    assert np.abs(Filter(2e9, (2e9, math.inf)).response(FREQUENCY)) == pytest.approx(np.ones(len(FREQUENCY)))
    peaking = Filter(1e9, (math.inf, math.inf))
    assert abs(peaking.response([1e9])[0]) == pytest.approx(2 ** 0.5)
    assert np.angle(peaking.response([1e9])[0], deg=True) == pytest.approx(45)


def test_scaled_filter_moves_every_frequency():
    moved = Filter(1e9, (2e9, 3e9)).scaled(0.5)
    assert moved == Filter(0.5e9, (1e9, 1.5e9))


@pytest.mark.parametrize("zero, poles", [(0.0, (1e9, 2e9)), (-1e9, (1e9, 2e9)), (1e9, (1e9,)), (1e9, (1e9, math.nan))])
def test_bad_filters_are_refused(zero, poles):
    with pytest.raises(ShapingError):
        Filter(zero, poles)


def test_grid_starts_with_the_identity_and_holds_each_pole_pair_once():
    found = shaping.grid(zeros=(1.0, math.inf), poles=(1.5, 2.0, math.inf))
    assert found[0] == Filter(math.inf, (math.inf, math.inf))
    assert len(found) == len(set(found)) == 2 * 6
    assert all(candidate.poles[0] <= candidate.poles[1] for candidate in found)


# Budget

def test_budget_arithmetic():
    found = Budget(200.0, 20.0, 80.0, 300.0, 1.5)
    assert found.opening_pct == pytest.approx(100 / 3)
    half = Budget(100.0, 10.0, 40.0, 150.0, 1.5).scaled(300.0)
    assert (half.v_mv, half.i_mv, half.x_mv, half.s_mv) == pytest.approx((200.0, 20.0, 80.0, 300.0))
    assert half.opening_pct == pytest.approx(found.opening_pct)


def test_flat_victim_opens_to_its_whole_swing():
    found = shaping.budget(flat_lines(), 0.0)
    # V is the victim's peak to peak, twice its gain times the 60 mV source level
    assert found.v_mv == pytest.approx(2 * 2.5 * 60, rel=0.01)
    assert found.i_mv == pytest.approx(0, abs=1.5)
    assert 0 < found.x_mv < 0.5
    assert found.s_mv == pytest.approx(found.v_mv, rel=0.01)
    assert found.opening_pct == pytest.approx(100, abs=1.5)
    assert found.bandwidth_ghz == pytest.approx(FREQUENCY[-1] / 1e9)


def test_shaped_budget_is_rescaled_to_the_target_and_reads_the_filter_bandwidth():
    found = shaping.shaped_budget(flat_lines(), 0.0, Filter(math.inf, (1e9, math.inf)))
    assert found.s_mv == pytest.approx(bench.TARGET * 1e3)
    assert found.bandwidth_ghz == pytest.approx(1.0, rel=0.02)
    # a 1 GHz pole leaves ISI at 2 Gb/s
    assert 5 < found.i_mv < found.v_mv / 2
    assert found.opening_pct < 95


def test_budget_refuses_missing_lines_and_an_inverted_victim():
    lines = flat_lines()
    with pytest.raises(ShapingError):
        shaping.budget({2: lines[2], 3: lines[3]}, 0.0)
    with pytest.raises(PeakDistortionError):
        shaping.budget(flat_lines(gain=-2.5), 0.0)


def test_front_bandwidth_of_two_equal_poles():
    frequency = np.logspace(7, np.log10(20e9), 400)
    gain = 12 - 10 * np.log10(1 + (frequency / 2e9) ** 2)
    tables = {0: (frequency, gain), 64: (frequency, gain - 6)}
    assert shaping.front_bandwidth(tables, Filter(math.inf, (math.inf, math.inf))) == pytest.approx(2.0, rel=0.01)
    # two equal poles meet -3 dB at sqrt(sqrt(2) - 1) of their frequency
    both = shaping.front_bandwidth(tables, Filter(math.inf, (2e9, math.inf)))
    assert both == pytest.approx(2.0 * math.sqrt(math.sqrt(2) - 1), rel=0.01)
    with pytest.raises(ShapingError):
        shaping.front_bandwidth({}, Filter(math.inf, (2e9, math.inf)))


# Variants

def test_variant_replaces_pa1_parameters_and_adds_pa2_parameters():
    changes = shaping.parse_variant("pa1.wcl=30, pa1.ldeg=3.5 pa2.wcs=30")
    assert changes == {"pa1": {"wcl": "30", "ldeg": "3.5"}, "pa2": {"wcs": "30"}}
    text = shaping.variant_text(FRONT, changes)
    pa1 = next(line for line in text.splitlines() if line.startswith("xpa1 "))
    pa2 = next(line for line in text.splitlines() if line.startswith("xpa2 "))
    assert " wcl=30 " in pa1 and " ldeg=3.5 " in pa1 and "wcl=33" not in pa1 and "wi=16" in pa1
    assert pa2.endswith(" pa wcs=30")
    assert len(text.splitlines()) == len(FRONT.splitlines())


@pytest.mark.parametrize("words", ["wcl=30", "pa1.wcl", "pa1.wcl=", "pa1.wcl=big", "pa1.wcl=-3", "pa1-wcl=3"])
def test_garbled_variants_are_refused(words):
    with pytest.raises(ShapingError):
        shaping.parse_variant(words)


def test_variant_on_a_missing_instance_is_refused():
    with pytest.raises(ShapingError):
        shaping.variant_text(FRONT, {"pa3": {"wcl": "30"}})


def test_shape_word_is_taken_out_of_a_variant():
    assert shaping.split_shape("pa1.wcl=30 shape=2, pa2.wcs=30") == (2, "pa1.wcl=30 pa2.wcs=30")
    assert shaping.split_shape("shape=0") == (0, "")
    assert shaping.split_shape("pa1.wcl=30") == (None, "pa1.wcl=30")
    assert shaping.split_shape("") == (None, "")


@pytest.mark.parametrize("words", ["shape=4", "shape=-1", "shape=", "shape=1.5", "shape=1 shape=2"])
def test_bad_shape_words_are_refused(words):
    with pytest.raises(ShapingError):
        shaping.split_shape(words)


def test_no_variant_changes_nothing():
    assert shaping.parse_variant("") == {}
    assert shaping.variant_text(FRONT, {}) == FRONT


# Resistor

def test_resistance_from_the_op_run():
    assert shaping.resistance("Circuit: x\ncurrent = 3.0e-04\n", 0.128) == pytest.approx(426.67, rel=1e-4)


@pytest.mark.parametrize("log", ["current = -3e-4\n", "no figures\n", "current = 0\n"])
def test_resistance_without_a_current_is_refused(log):
    with pytest.raises(ShapingError):
        shaping.resistance(log, 0.128)
