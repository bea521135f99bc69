import numpy as np
import pytest

from sabagc.eye import EyeError, eye_height, opening

UI = 500e-12


def nrz(bits, amplitude, delay, edge=80e-12, step=5e-12, idle=2e-9):
    """Differential NRZ of +-amplitude with linear edges, launched after idle."""
    times = np.arange(0, idle + (len(bits) + 4) * UI, step)
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    volts = np.full_like(times, -amplitude)
    for index, level in enumerate(levels):
        start = idle + index * UI + delay
        before = volts[np.searchsorted(times, start) - 1]
        ramp = np.clip((times - start) / edge, 0, 1)
        volts = np.where(times >= start, before + (level - before) * ramp, volts)
    return times, volts


BITS = [int(bit) for bit in np.random.default_rng(7).integers(0, 2, 60)]


def test_clean_eye_is_twice_the_amplitude():
    times, volts = nrz(BITS, 0.15, delay=230e-12)
    height, delay = eye_height(times, volts, 2e-9, UI, BITS, np.arange(0, 2 * UI, UI / 50))
    assert height == pytest.approx(0.30, rel=0.01)
    # the best sample lies in the flat part after the edge
    assert 230e-12 + 80e-12 <= delay <= 230e-12 + UI


def test_half_amplitude_gives_half_the_eye():
    times, volts = nrz(BITS, 0.075, delay=0.0)
    height, _ = eye_height(times, volts, 2e-9, UI, BITS, np.arange(0, UI, UI / 50))
    assert height == pytest.approx(0.15, rel=0.01)


def test_inverted_signal_has_a_closed_eye():
    times, volts = nrz(BITS, 0.15, delay=0.0)
    height, _ = eye_height(times, -volts, 2e-9, UI, BITS, np.arange(0, UI, UI / 50))
    assert height < 0


def test_delays_beyond_one_ui_find_the_latency():
    times, volts = nrz(BITS, 0.15, delay=3.4 * UI)
    height, delay = eye_height(times, volts, 2e-9, UI, BITS[:50], np.arange(0, 5 * UI, UI / 50))
    assert height == pytest.approx(0.30, rel=0.01)
    assert 3.4 * UI < delay < 4.4 * UI


@pytest.mark.parametrize("ones, zeros, expected", [
    ([0.30, 0.10], [-0.20, -0.05], 0.15),
    ([0.10, 0.30], [-0.05, -0.20], 0.15),
])
def test_worst_one_and_worst_zero_in_either_order(ones, zeros, expected):
    values = ones + zeros
    bits = [1] * len(ones) + [0] * len(zeros)
    assert opening(values, bits) == pytest.approx(expected)
    assert opening(values[::-1], bits[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("times, volts", [
    ([0.0], [0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 0.1]),
    ([0.0, 2e-9, 1e-9], [0.0, 0.1, 0.2]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 0.2]),
])
def test_garbled_waveform_fails(times, volts):
    with pytest.raises(EyeError):
        eye_height(times, volts, 0.0, UI, [0, 1], [0.0])


def test_samples_outside_the_waveform_fail():
    times, volts = nrz(BITS, 0.15, delay=0.0)
    with pytest.raises(EyeError):
        eye_height(times, volts, 2e-9, UI, BITS, [100 * UI])


def test_bits_of_one_kind_fail():
    times, volts = nrz(BITS, 0.15, delay=0.0)
    with pytest.raises(EyeError):
        eye_height(times, volts, 2e-9, UI, [1] * 10, [0.0])
