"""Peak-distortion analysis of the eye at the slicer input, and the eye for the lane's own stimulus."""

from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

from . import eye, linear

POINTS_PER_UI = 32
PERIOD_BITS = 128
RUN_LIMIT = 7                 # longest run in PRBS7
# N is seven sigma peak to peak, +-3.5 sigma, which a Gaussian exceeds on one side at a rate of 2.3e-4
NOISE_SIGMAS = 7
# No jitter is simulated. The eye width takes 7 sigma at each edge of an assumed 2 ps rms.
RANDOM_JITTER = 2e-12
JITTER_SIGMAS = 14
DECAYED = 0.01                # share of the pulse's peak allowed in its quietest UI
FLAT = 1e-9                   # volts; eye values this close count as one flat top


class PeakDistortionError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise PeakDistortionError(f"{name} must be a positive number, not {value}")


def _table(frequency, response):
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise PeakDistortionError("frequency and response must be two equal 1-D arrays of two or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise PeakDistortionError("the response table holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PeakDistortionError("frequencies must be positive and rise")
    return frequency, response


# Single-bit pulse

@dataclass(frozen=True)
class Pulse:
    """One period of the response to a single bit, sampled at UI/points from the bit's launch edge.

    quiet is the sample at which the periodic pulse is cut open: the middle of
    its quietest UI. lowest is the lowest frequency of the response table,
    which stands in for DC.
    """
    volts: np.ndarray
    ui: float
    points: int
    quiet: int
    lowest: float

    @property
    def step(self):
        return self.ui / self.points

    @property
    def time(self):
        return np.arange(len(self.volts)) * self.step

    def cursors(self, phase, before=2, after=10):
        """Cursor numbers -before to after and the pulse at phase + n UI (n > 0 post-cursors)."""
        numbers = np.arange(-before, after + 1)
        return numbers, linear.periodic_at(self.time, self.volts, phase + numbers * self.ui)


def pulse(frequency, response, ui, edge, amplitude, bits=PERIOD_BITS, points=POINTS_PER_UI):
    """Slicer-input response to one bit of +amplitude against a stream of zeros, over a period of bits.

    The response is the transfer from 1 V open-circuit differential at the
    line's source, and amplitude is the source level (+-amplitude open circuit),
    which is also the line's swing into a matched load (as in
    linear.periodic_output). The pulse is half the difference between a single
    one in zeros and all zeros. Each harmonic takes the response interpolated
    from the table and DC takes its lowest point, so the table must start above
    the DCOC's corner, whose droop is counted apart.
    """
    _positive(ui=ui, edge=edge, amplitude=amplitude)
    if edge >= ui:
        raise PeakDistortionError(f"an edge of {edge:.3g} s does not fit in a UI of {ui:.3g} s")
    if int(bits) != bits or bits < 8:
        raise PeakDistortionError(f"a period of {bits} bits is too short")
    frequency, response = _table(frequency, response)

    single = np.zeros(int(bits), int)
    single[0] = 1
    _, high = linear.periodic_output(single, ui, edge, amplitude, frequency, response, points)
    _, low = linear.periodic_output(np.zeros(int(bits), int), ui, edge, amplitude, frequency, response, points)
    volts = (high - low) / 2

    # cut the period open in its quietest UI, which must be quiet indeed
    size = np.abs(volts)
    if size.max() == 0:
        raise PeakDistortionError("the pulse is zero everywhere")
    window = np.convolve(np.concatenate([size, size[:points - 1]]), np.ones(points), "valid")
    start = int(np.argmin(window))
    rest = size[np.arange(start, start + points) % len(volts)].max()
    if rest > DECAYED * size.max():
        raise PeakDistortionError(f"the pulse keeps {rest / size.max():.1%} of its peak {bits} bits on; "
                                  "give it a longer period")
    return Pulse(volts, ui, points, (start + points // 2) % len(volts), frequency[0])


# Worst sums under the run limit

def _sequence(single, index):
    """Weights of every bit of a period, earliest bit first, for samples at pulse index, and the sampled bit's place.

    The bit launched n UI after the sampled one weighs the pulse at index - n UI.
    The period is cut open at the pulse's quiet point, so the first and last
    bits weigh next to nothing and the run limit at the cut costs nothing.
    """
    length, points = len(single.volts), single.points
    count = length // points
    since_quiet = (np.asarray(index) - single.quiet) % length
    residue = since_quiet % points
    delays = residue[:, None] + points * np.arange(count)[::-1][None, :]
    return single.volts[(single.quiet + delays) % length], count - 1 - since_quiet // points


def largest(weights, run_limit, held=None, bit=1):
    """Largest sum of b_k w_k over bits b_k = +-1 with no run longer than run_limit.

    weights has one row for each case. held, if given, is for each case the
    place of a bit held at bit (+1 or -1), such as the sampled bit, whose own
    run is then bounded too. Dynamic programming over (last bit, run length).
    """
    weights = np.atleast_2d(np.asarray(weights, float))
    if not np.all(np.isfinite(weights)):
        raise PeakDistortionError("a cursor is not a number")
    if int(run_limit) != run_limit or run_limit < 1:
        raise PeakDistortionError(f"the run limit must be a whole number of bits, not {run_limit}")
    run_limit = int(run_limit)
    cases, count = weights.shape
    signs = np.array([1.0, -1.0])
    other = 1 if bit > 0 else 0

    best = np.full((cases, 2, run_limit), -np.inf)
    for place in range(count):
        gain = signs[None, :] * weights[:, place, None]
        new = np.full_like(best, -np.inf)
        if place == 0:
            new[:, :, 0] = gain
        else:
            new[:, :, 0] = best[:, ::-1, :].max(axis=2) + gain
            new[:, :, 1:] = best[:, :, :-1] + gain[:, :, None]
        if held is not None:
            new[np.asarray(held) == place, other, :] = -np.inf
        best = new
    return best.max(axis=(1, 2))


def worst_isi(single, index, run_limit=RUN_LIMIT):
    """Worst one (lowest) and worst zero (highest) sampled at the pulse's sample index, over runs up to run_limit."""
    weights, place = _sequence(single, np.atleast_1d(index))
    worst_one = -largest(-weights, run_limit, place, 1)
    worst_zero = largest(weights, run_limit, place, -1)
    return worst_one, worst_zero


def crosstalk(single, index, run_limit=RUN_LIMIT):
    """Peak-to-peak of an aggressor's sum at the pulse's sample index, over its runs up to run_limit."""
    weights, _ = _sequence(single, np.atleast_1d(index))
    return largest(weights, run_limit) + largest(-weights, run_limit)


# Voltage margin

@dataclass
class Margin:
    """Eye budget at the best sampling phase. Voltages in mV peak-to-peak, times in ps.

    phase_ps is the sampling delay after the victim bit's launch edge at the
    line source. aggressor_phases_ps holds each aggressor's worst edge offset
    after the victim's, and x_each_mv its share of X there. The arrays give the
    eye and the opening before O and N against phase, for the margin plot.
    """
    v_mv: float
    i_mv: float
    x_mv: float
    o_mv: float
    n_mv: float
    s_mv: float
    vix_mv: float
    eye_mv: float
    eye_pct: float
    eye_14sigma_pct: float
    slicer_offset_mv: float
    slicer_noise_mv_rms: float
    decision_mv: float
    phase_ps: float
    eye_width_ps_rj2ps: float
    ber_estimate: float
    ber_estimate_log10: float
    droop_mv: float
    worst_one_mv: float
    worst_zero_mv: float
    x_each_mv: tuple
    aggressor_phases_ps: tuple
    phases_ps: np.ndarray
    eye_against_phase_mv: np.ndarray
    opening_against_phase_mv: np.ndarray

    def figures(self):
        found = {name: value for name, value in vars(self).items() if np.ndim(value) == 0}
        for number, (cross, phase) in enumerate(zip(self.x_each_mv, self.aggressor_phases_ps), 1):
            found[f"x{number}_mv"] = cross
            found[f"aggressor{number}_phase_ps"] = phase
        return found


def _flat_top(values, best):
    """Middle of the flat top that holds best, so that a tie is broken at its centre."""
    first = last = best
    while first > 0 and values[first - 1] >= values[best] - FLAT:
        first -= 1
    while last < len(values) - 1 and values[last + 1] >= values[best] - FLAT:
        last += 1
    return (first + last) // 2


def _open_width(values, best):
    """Samples over which values stay above zero around best, edges interpolated (scan ends bound it)."""
    if values[best] <= 0:
        return 0.0
    first = best
    while first > 0 and values[first - 1] > 0:
        first -= 1
    left = first - values[first] / (values[first] - values[first - 1]) if first > 0 else 0.0
    last = best
    while last < len(values) - 1 and values[last + 1] > 0:
        last += 1
    right = last + values[last] / (values[last] - values[last + 1]) if last < len(values) - 1 else len(values) - 1.0
    return right - left


def peak_distortion(victim, aggressors, corner, offset, noise, swing, slicer_offset, slicer_noise,
                    run_limit=RUN_LIMIT):
    """Eye by peak-distortion analysis over the sampling phase, each aggressor at its own worst phase.

    victim is the victim's pulse and aggressors holds (pulse, run limit) for
    each neighbour, each pulse at its own line's amplitude and on the victim's
    grid. corner is the lane's lower corner (Hz), whose droop over a run of
    run_limit bits is counted in I. offset is the limit |o| of the front end's
    offset at the slicer (V), so O = 2|o|, and noise is the front end's rms
    noise at the slicer (V), so N = 7 sigma. swing is S, the regulated swing at
    the slicer input (V). At each phase, sampled every UI/32 over one UI either
    side of the pulse's peak,

        V = 2 p0, I = V - (worst one - worst zero) + droop,
        X = sum over the aggressors of each one's peak-to-peak at its own worst edge offset,
        eye = V - I - X - O - N, eye_pct = 100 eye / S

    with each aggressor summed over runs up to its own limit and its edge
    offset scanned from 0 to 1 UI in UI/32 steps. The best phase has the
    largest eye. V + I + X is reported beside S.

    The decision margin is the eye as the slicers see it: the slicers' trimmed
    residual slicer_offset (V) costs 2|o_s| as the front end's offset does,
    and their rms input-referred noise slicer_noise adds to the front end's in
    power, so decision = V - I - X - O - 2|o_s| - 7 sqrt(noise^2 +
    slicer_noise^2). The BER estimate takes Q = ((V - I - X - O - 2|o_s|)/2) /
    sigma, sigma^2 = noise^2 + slicer_noise^2 + (slope x 2 ps)^2, slope being
    the steeper one-sided slope of half the opening at the best phase, for an
    assumed 2 ps rms random jitter. A closed eye gives 0.5. The eye width is
    the open stretch of the eye less 14 x 2 ps of that jitter.
    """
    if not isinstance(victim, Pulse) or not aggressors:
        raise PeakDistortionError("give the victim's pulse and at least one aggressor's")
    for entry in aggressors:
        if not (isinstance(entry, tuple) and len(entry) == 2 and isinstance(entry[0], Pulse)):
            raise PeakDistortionError(f"an aggressor is (pulse, run limit), not {entry!r}")
        line = entry[0]
        if line.ui != victim.ui or line.points != victim.points or len(line.volts) != len(victim.volts):
            raise PeakDistortionError("every pulse must share the victim's UI, grid and period")
    for name, value in (("corner", corner), ("offset", offset), ("noise", noise), ("slicer_offset", slicer_offset),
                        ("slicer_noise", slicer_noise)):
        if not np.isfinite(value):
            raise PeakDistortionError(f"{name} is not a number")
    if corner < 0:
        raise PeakDistortionError(f"the DCOC corner must not be negative, not {corner}")
    if corner >= victim.lowest:
        raise PeakDistortionError(f"the response table starts at {victim.lowest:.3g} Hz, "
                                  f"not above the DCOC corner of {corner:.3g} Hz")
    if slicer_noise < 0:
        raise PeakDistortionError(f"the slicers' noise must not be negative, not {slicer_noise}")
    _positive(noise=noise, swing=swing)

    # victim
    if victim.volts.max() < np.abs(victim.volts).max() / 2:
        raise PeakDistortionError("the victim's pulse is inverted")
    length, points = len(victim.volts), victim.points
    phases = int(np.argmax(victim.volts)) + np.arange(-points, points + 1)
    height = 2 * victim.volts[phases % length]
    worst_one, worst_zero = worst_isi(victim, phases % length, run_limit)
    droop = height * (1 - np.exp(-2 * np.pi * corner * run_limit * victim.ui))
    isi = height - (worst_one - worst_zero) + droop

    # each aggressor at its own worst edge offset, over its own runs
    offsets = np.arange(points)
    index = (phases[:, None] - offsets[None, :]) % length
    each, worst_offsets = [], []
    for line, limit in aggressors:
        table = crosstalk(line, index.ravel(), limit).reshape(index.shape)
        each.append(table.max(axis=1))
        worst_offsets.append(np.argmax(table, axis=1))
    cross = np.sum(each, axis=0)

    # budget
    o, n, r = 2 * abs(offset), NOISE_SIGMAS * noise, 2 * abs(slicer_offset)
    opening = height - isi - cross
    eye_against_phase = opening - o - n
    best = _flat_top(eye_against_phase, int(np.argmax(eye_against_phase)))
    v, i, x = height[best], isi[best], cross[best]
    width = _open_width(eye_against_phase, best) * victim.step - JITTER_SIGMAS * RANDOM_JITTER
    both = np.hypot(noise, slicer_noise)
    decision = opening[best] - o - r - NOISE_SIGMAS * both

    half = opening / 2
    slopes = [abs(half[best] - half[neighbour]) for neighbour in (best - 1, best + 1) if 0 <= neighbour < len(half)]
    sigma = np.hypot(both, max(slopes) / victim.step * RANDOM_JITTER)
    q = (opening[best] - o - r) / 2 / sigma
    # a closed eye guesses no worse than a coin
    log_ber = min(log_ndtr(-q) / np.log(10), np.log10(0.5))

    return Margin(
        v_mv=v * 1e3, i_mv=i * 1e3, x_mv=x * 1e3, o_mv=o * 1e3, n_mv=n * 1e3, s_mv=swing * 1e3,
        vix_mv=(v + i + x) * 1e3, eye_mv=eye_against_phase[best] * 1e3, eye_pct=100 * eye_against_phase[best] / swing,
        eye_14sigma_pct=100 * (opening[best] - o - 2 * NOISE_SIGMAS * noise) / swing,
        slicer_offset_mv=abs(slicer_offset) * 1e3, slicer_noise_mv_rms=slicer_noise * 1e3, decision_mv=decision * 1e3,
        phase_ps=phases[best] * victim.step * 1e12, eye_width_ps_rj2ps=width * 1e12,
        ber_estimate=float(10 ** log_ber), ber_estimate_log10=float(log_ber),
        droop_mv=droop[best] * 1e3, worst_one_mv=worst_one[best] * 1e3, worst_zero_mv=worst_zero[best] * 1e3,
        x_each_mv=tuple(float(values[best]) * 1e3 for values in each),
        aggressor_phases_ps=tuple(float(offsets[chosen[best]] * victim.step * 1e12) for chosen in worst_offsets),
        phases_ps=phases * victim.step * 1e12, eye_against_phase_mv=eye_against_phase * 1e3,
        opening_against_phase_mv=opening * 1e3)


def plot_margin(result, path):
    """Eye against sampling phase, with and without O and N."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=80)
    axes.plot(result.phases_ps, result.opening_against_phase_mv, color="tab:gray", lw=1, label="V - I - X")
    axes.plot(result.phases_ps, result.eye_against_phase_mv, color="tab:blue", lw=1.5, label="eye")
    axes.axhline(0, color="black", lw=0.6)
    axes.axvline(result.phase_ps, color="tab:red", lw=0.6, ls="--")
    axes.set_xlabel("sampling delay after launch (ps)")
    axes.set_ylabel("opening (mV)")
    axes.set_title(f"PDA eye {result.eye_mv:.1f} mV, {result.eye_pct:.1f} % of S", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)


# Eye for the lane's own stimulus

@dataclass
class StimulusEye:
    """Eye of the superposed lines for the lane's stimulus, in volts and seconds.

    eye is the opening without offset or noise, swing the largest less the
    smallest value, delay the best sampling delay after each bit's launch edge,
    and time, wave and first_edge the waveform for an eye plot.
    """
    eye: float
    swing: float
    delay: float
    time: np.ndarray
    wave: np.ndarray
    first_edge: float

    def trace(self):
        return self.time, self.wave, self.first_edge, self.delay


def superpose(responses, streams, ui, edge, grid):
    """The slicer input on the grid: each stream, repeating its period of bits, through its line's response."""
    total = np.zeros_like(np.asarray(grid, float))
    for line, bits, amplitude, start in streams:
        time, wave = linear.periodic_output(bits, ui, edge, amplitude, *responses[line])
        total += linear.periodic_at(time, wave, grid - start)
    return total


def stimulus_eye(responses, streams, ui, edge, sent_bits, skip=10, drop=8, delays=None, points=POINTS_PER_UI):
    """The slicer input for the lane's exact stimulus, by superposition of steady periodic streams.

    responses maps each line to (frequency, response). streams holds
    (line, bits, amplitude, start) for each line, the victim first: bits is one
    period of its pattern, amplitude its swing and start its first launch edge
    (the victim's idle time). The first skip bits and the last drop bits are
    left out of the eye, as in the lane.
    """
    if not streams:
        raise PeakDistortionError("no streams are given")
    for stream in streams:
        if len(stream) != 4:
            raise PeakDistortionError(f"a stream is (line, bits, amplitude, start), not {stream}")
        if stream[0] not in responses:
            raise PeakDistortionError(f"no response is given for line {stream[0]}")
        _table(*responses[stream[0]])
        _positive(amplitude=stream[2])
    if not 0 <= skip < sent_bits - drop:
        raise PeakDistortionError(f"{sent_bits} bits leave none to compare after skipping {skip} and dropping {drop}")

    _, pattern, _, begin = streams[0]
    first = begin + skip * ui
    grid = np.arange(first, begin + sent_bits * ui, ui / points)
    total = superpose(responses, streams, ui, edge, grid)

    sent = [pattern[bit % len(pattern)] for bit in range(skip, sent_bits - drop)]
    delays = np.arange(0, 8 * ui, ui / points) if delays is None else delays
    height, delay = eye.eye_height(grid, total, first, ui, sent, delays)
    return StimulusEye(height, total.max() - total.min(), delay, grid, total, first)


def plot_eye_overlay(path, model, transistor, ui, swing, corner):
    """Two UI of the model's and the transistor lane's slicer input, each folded around its own sampling delay.

    model and transistor are each (time, volts, first_edge, delay).
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=80)
    grid = np.linspace(0, 2 * ui, 161)
    keys = []
    for (time, volts, first_edge, centre), colour, label in ((transistor, "tab:blue", "transistors, VGA extracted"),
                                                             (model, "tab:orange", "model")):
        time, volts = np.asarray(time, float), np.asarray(volts, float)
        start = first_edge + centre - ui
        count = int((time[-1] - start) / ui) - 2
        for index in range(count):
            axes.plot(grid * 1e12, np.interp(start + index * ui + grid, time, volts) * 1e3, color=colour, lw=0.4,
                      alpha=0.35)
        keys.append(matplotlib.lines.Line2D([], [], color=colour, label=label))
    axes.set_xlabel("time in two UI, centred on each sampling delay (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(f"slicer input at {swing * 1e3:.0f} mVppd with crosstalk, {corner}\n"
                   "transistors (VGA extracted) and model", fontsize=8)
    axes.legend(handles=keys, fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)
