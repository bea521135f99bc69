import numpy as np
import pytest

from sabagc.bench import UI, BenchError, line_sources
from sabagc.lane import agreement, energy_per_bit, regulated_swing

TIME = np.arange(0, 100e-9, 10e-12)


# energy

def test_known_supply_current_gives_its_energy():
    # 10 mA from 1.8 V for 500 ps is 9 pJ; the supply source's current is negative while it delivers
    current = np.where(TIME < 20e-9, -50e-3, -10e-3)
    energy, supply = energy_per_bit(TIME, current, 1.8, 20e-9, 90e-9)
    assert supply == pytest.approx(10e-3, rel=1e-3)
    assert energy == pytest.approx(10e-3 * 1.8 * UI / 1e-12, rel=1e-3) and energy == pytest.approx(9.0, rel=1e-3)


def test_energy_follows_the_supply():
    current = np.full_like(TIME, -10e-3)
    assert energy_per_bit(TIME, current, 0.9, 20e-9, 90e-9)[0] == pytest.approx(4.5, rel=1e-3)
    assert energy_per_bit(TIME, -current, 1.8, 20e-9, 90e-9)[0] == pytest.approx(-9.0, rel=1e-3)


def test_energy_without_a_current_fails():
    current = np.full_like(TIME, -10e-3)
    current[300] = np.nan
    with pytest.raises(BenchError, match="garbled"):
        energy_per_bit(TIME, current, 1.8, 20e-9, 90e-9)
    with pytest.raises(BenchError, match="missing"):
        energy_per_bit(TIME, np.array([]), 1.8, 20e-9, 90e-9)
    with pytest.raises(BenchError, match="no supply current"):
        energy_per_bit(TIME, np.full_like(TIME, -10e-3), 1.8, 200e-9, 300e-9)


# regulated swing

def test_swing_is_read_after_its_start():
    slicer = 0.150 * np.sign(np.sin(2 * np.pi * TIME / (4 * UI)))
    slicer[TIME < 5e-9] = 0.6           # the start-up is not read
    assert regulated_swing(TIME, slicer, 10e-9) == pytest.approx(0.300)
    assert regulated_swing(TIME, slicer - 0.05, 10e-9) == pytest.approx(0.300)
    assert regulated_swing(TIME, slicer, 0.0) == pytest.approx(0.750)


def test_swing_of_a_garbled_or_short_run_fails():
    slicer = 0.150 * np.sign(np.sin(2 * np.pi * TIME / (4 * UI)))
    with pytest.raises(BenchError, match="ends before"):
        regulated_swing(TIME, slicer, 200e-9)
    with pytest.raises(BenchError, match="time axis"):
        regulated_swing(TIME, slicer[:-1], 10e-9)
    slicer[-3] = np.inf
    with pytest.raises(BenchError, match="garbled"):
        regulated_swing(TIME, slicer, 10e-9)


# agreement

@pytest.mark.parametrize("predicted, measured, expected", [(0.110, 0.100, 10.0), (0.090, 0.100, 10.0),
                                                           (0.100, 0.110, 100 / 11), (0.200, 0.100, 100.0)])
def test_agreement_is_a_share_of_the_transistor_eye(predicted, measured, expected):
    assert agreement(predicted, measured) == pytest.approx(expected)


@pytest.mark.parametrize("predicted, measured", [(0.1, 0.0), (0.1, -0.02), (0.1, np.nan), (np.nan, 0.1)])
def test_agreement_with_a_closed_or_missing_eye_fails(predicted, measured):
    with pytest.raises(BenchError):
        agreement(predicted, measured)


def test_line_sources_take_an_expression_as_a_behavioural_source():
    lines = line_sources(("v = pwl(time, 0, 0.9, 1e-9, 0.93)", "dc 0.9"))
    assert "bl2p l2p_s 0 v = pwl(time, 0, 0.9, 1e-9, 0.93)" in lines
    assert "vl2n l2n_s 0 dc 0.9" in lines and "vl1p l1p_s 0 dc 0.9" in lines
