import numpy as np
import pytest

from sabagc.linear import ResponseError, periodic_at, periodic_output, response_at
from sabagc.prbs import prbs

UI, EDGE = 500e-12, 80e-12
FREQUENCY = np.linspace(10e6, 40e9, 4000)
BITS = prbs(7, 127)


def test_flat_response_gives_the_input_back():
    time, wave = periodic_output(BITS, UI, EDGE, 0.03, FREQUENCY, np.ones_like(FREQUENCY))
    # mid-bit samples are the levels themselves
    middle = wave[16::32]
    assert np.allclose(middle, 0.03 * (2 * np.array(BITS) - 1), atol=1e-4)


@pytest.mark.parametrize("gain", [2.0, -0.5])
def test_gain_and_sign_scale_the_wave(gain):
    _, plain = periodic_output(BITS, UI, EDGE, 0.03, FREQUENCY, np.ones_like(FREQUENCY))
    _, scaled = periodic_output(BITS, UI, EDGE, 0.03, FREQUENCY, gain * np.ones_like(FREQUENCY))
    assert np.allclose(scaled, gain * plain, atol=1e-5)


def test_pure_delay_shifts_the_wave():
    delay = 3 * UI / 32
    response = np.exp(-2j * np.pi * FREQUENCY * delay)
    time, plain = periodic_output(BITS, UI, EDGE, 0.03, FREQUENCY, np.ones_like(FREQUENCY))
    _, late = periodic_output(BITS, UI, EDGE, 0.03, FREQUENCY, response)
    assert np.allclose(late, periodic_at(time, plain, time - delay), atol=1e-3)


def test_periodic_at_wraps():
    time = np.arange(10) * 1.0
    wave = np.arange(10) * 1.0
    assert periodic_at(time, wave, [12.0, -1.0]) == pytest.approx([2.0, 9.0])


@pytest.mark.parametrize("frequency, response", [
    (np.array([1e9, 2e9]), np.array([1.0])),
    (np.array([2e9, 1e9, 3e9]), np.ones(3)),
    (np.array([1e9, 2e9, 3e9]), np.array([1.0, np.nan, 1.0])),
])
def test_garbled_response_fails(frequency, response):
    with pytest.raises(ResponseError):
        response_at(frequency, response, np.array([1.5e9]))


def test_response_that_ends_too_low_fails():
    with pytest.raises(ResponseError):
        response_at(np.array([1e6, 1e9]), np.ones(2), np.array([2e9]))
