"""Differential transmission and pulse responses of the channel."""

import numpy as np

from sabagc import linear, ngspice


class ChannelError(ValueError):
    pass


def read_ac(path, names):
    """Frequency and one complex vector for each name, from a wrdata table of NAME_re and NAME_im."""
    wanted = [f"{name}_{part}" for name in names for part in ("re", "im")]
    columns = ngspice.table(path, wanted + ["frequency"])
    frequency = columns["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ChannelError(f"{path}: frequency does not rise")
    phasors = [columns[f"{name.lower()}_re"] + 1j * columns[f"{name.lower()}_im"] for name in names]
    for name, phasor in zip(names, phasors):
        if not np.all(np.isfinite(phasor)):
            raise ChannelError(f"{path}: {name} is not finite")
    return frequency, phasors


def sdd21(out_p, out_n, source=1.0):
    """Differential transmission from the far-end voltages, for a source of this open-circuit voltage.

    Every port has 50 ohm a side, so the wave that a source launches is half its open-circuit
    voltage, and a lossless matched line gives out_p - out_n = source / 2.
    """
    return 2 * (np.asarray(out_p) - np.asarray(out_n)) / source


def db(values):
    return 20 * np.log10(np.abs(values))


def at(frequency, values, target):
    """A complex response at one frequency, interpolated in its real and imaginary parts."""
    frequency = np.asarray(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise ChannelError(f"{target:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    values = np.asarray(values)
    return np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag)


def trapezoid(time, start, edge, width, amplitude=1.0):
    """A pulse with linear edges, `width` measured at half height."""
    time = np.asarray(time)
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def pulse(frequency, s21, time, source):
    """Far-end differential voltage for an open-circuit source waveform, by FFT through s21.

    time must be evenly spaced and long enough for the response to die out, because the
    FFT treats the waveform as periodic. s21 is held at its first value down to DC and is
    taken as zero above the sweep, so the sweep must cover the source's spectrum.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    step = np.diff(time)
    if len(time) < 16 or len(source) != len(time) or np.ptp(step) > 1e-6 * step.mean():
        raise ChannelError("the source must be sampled evenly, at 16 points or more")
    frequency = np.asarray(frequency)
    s21 = np.asarray(s21)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ChannelError("the sweep must rise in frequency")

    bins = np.fft.rfftfreq(len(time), step.mean())
    inside = bins <= frequency[-1]
    transfer = np.zeros(len(bins), dtype=complex)
    transfer[inside] = linear.response_at(frequency, s21, bins[inside])

    # S21 is real at DC
    transfer[0] = transfer[0].real
    spectrum = np.fft.rfft(source)
    return np.fft.irfft(transfer * spectrum / 2, len(time))
