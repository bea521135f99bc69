"""Vertical eye opening of a waveform whose bits are known."""

import numpy as np


class EyeError(ValueError):
    pass


def _check(times, volts):
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    if times.ndim != 1 or times.shape != volts.shape or len(times) < 2:
        raise EyeError("times and volts must be two equal 1-D arrays")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)):
        raise EyeError("the waveform holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise EyeError("times must rise")
    return times, volts


def samples(times, volts, first_edge, ui, count, delay):
    """The waveform at delay after each bit's launch edge."""
    times, volts = _check(times, volts)
    at = first_edge + ui * np.arange(count) + delay
    if at[0] < times[0] or at[-1] > times[-1]:
        raise EyeError(f"samples from {at[0]:.4g} s to {at[-1]:.4g} s fall outside the waveform")
    return np.interp(at, times, volts)


def opening(values, bits):
    """Lowest one less highest zero."""
    values, bits = np.asarray(values, float), np.asarray(bits)
    if values.shape != bits.shape or not np.all(np.isin(bits, (0, 1))):
        raise EyeError("bits must be 0 or 1, one for each sample")
    if bits.all() or not bits.any():
        raise EyeError("the bits hold only ones or only zeros")
    return values[bits == 1].min() - values[bits == 0].max()


def eye_height(times, volts, first_edge, ui, bits, delays):
    """Best opening over the candidate delays, and the delay that gives it.

    Each delay places every bit's sample at delay after its launch edge, so
    the search covers both the path's latency and the phase in the UI.
    """
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or len(delays) == 0:
        raise EyeError("give at least one candidate delay")
    heights = [opening(samples(times, volts, first_edge, ui, len(bits), delay), bits) for delay in delays]
    best = int(np.argmax(heights))
    return heights[best], delays[best]
