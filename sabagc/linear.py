"""Periodic NRZ waveforms through a measured frequency response."""

import numpy as np


class ResponseError(ValueError):
    pass


def nrz_spectrum(bits, ui, edge, amplitude, points_per_ui):
    """One period of +-amplitude NRZ with linear edges, sampled, and its FFT."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or not np.all(np.isin(bits, (0, 1))):
        raise ResponseError("bits must be a list of 0 and 1")
    step = ui / points_per_ui
    time = np.arange(len(bits) * points_per_ui) * step
    levels = amplitude * (2 * bits - 1)
    # each bit ramps from the level before it over one edge time
    position = time / ui
    index = np.floor(position).astype(int)
    ramp = np.clip((position - index) * ui / edge, 0, 1)
    wave = levels[index - 1] + (levels[index] - levels[index - 1]) * ramp
    return time, np.fft.rfft(wave)


def response_at(frequency, response, wanted):
    """Complex response interpolated in magnitude and unwrapped phase; DC takes the lowest point."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise ResponseError("frequency and response must be two equal 1-D arrays")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(response)):
        raise ResponseError("the response table is garbled")
    if wanted.max() > frequency[-1] * 1.0001:
        raise ResponseError(f"the response ends at {frequency[-1]:.3g} Hz, below {wanted.max():.3g} Hz")
    magnitude = np.interp(wanted, frequency, np.abs(response))
    phase = np.interp(wanted, frequency, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def periodic_output(bits, ui, edge, amplitude, frequency, response, points_per_ui=32):
    """Steady-state output over one period of the bits, and its time axis."""
    time, spectrum = nrz_spectrum(bits, ui, edge, amplitude, points_per_ui)
    harmonics = np.fft.rfftfreq(len(time), time[1] - time[0])
    usable = harmonics <= frequency[-1]
    gain = np.zeros(len(harmonics), complex)
    gain[usable] = response_at(frequency, response, harmonics[usable])
    return time, np.fft.irfft(spectrum * gain, len(time))


def periodic_at(time, wave, at):
    """The periodic wave at the given times, its period starting at 0."""
    period = time[-1] + (time[1] - time[0])
    return np.interp(np.mod(np.asarray(at, float), period), time, wave, period=period)
