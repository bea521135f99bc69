"""The lane's stimulus, the bench sources that play it and the timing reads of the lane bench."""

from dataclasses import dataclass

import numpy as np

from .prbs import prbs

UI = 500e-12
EDGE = 80e-12       # data edges of the bench sources
MIDDLE = 0.9        # each line's common mode at its source
LOAD = "10f"        # a logic input and its wire on each lane output
IDLE = 20e-9        # idle victim with rst_n asserted, ahead of its first bit
HOLD = 1e-3         # s, beyond any transient here


class TimingError(ValueError):
    pass


# The lane's stimulus

@dataclass(frozen=True)
class Stream:
    """NRZ on one line: a PRBS from its start state, bit k launched at first_edge + k UI, repeating with its
    period. swing is the line's Vppd into a matched load. An idle stream sits at its middle before its
    first edge, the others start at their first bit's level."""
    line: int
    order: int
    state: int | None
    swing: float
    first_edge: float
    idle: bool = False

    @property
    def period(self):
        return 2 ** self.order - 1

    def bits(self, indices):
        """The stream's bits at the given indices, which may run past its period or below 0."""
        pattern = prbs(self.order, self.period, self.state)
        return [pattern[index % self.period] for index in indices]

    def launch(self, index):
        return self.first_edge + index * UI

    def sources(self, count):
        """PWL text of the line's positive and negative sources over its first count bits."""
        bits = self.bits(range(count))
        return tuple(nrz(bits, self.first_edge, UI, EDGE, MIDDLE, sign * self.swing / 2, self.idle)
                     for sign in (1, -1))


@dataclass(frozen=True)
class Stimulus:
    """A victim and its aggressors, each on its own line."""
    victim: Stream
    aggressors: tuple

    @property
    def streams(self):
        return (self.victim, *self.aggressors)

    def superposed(self, victim_swing=None):
        """(line, one period of bits, swing, first edge) of each stream, the victim first, for superposition."""
        swing = self.victim.swing if victim_swing is None else victim_swing
        return [(stream.line, stream.bits(range(stream.period)), swing if stream is self.victim else stream.swing,
                 stream.first_edge) for stream in self.streams]

    def lag(self, stream):
        """Time from each victim edge to the next edge of the stream, 0 to one UI."""
        return (stream.first_edge - self.victim.first_edge) % UI

    def paired(self, stream, victim_index):
        """Index of the stream's bit that launches lag(stream) after the victim's bit victim_index."""
        return victim_index + int(round((self.victim.first_edge + self.lag(stream) - stream.first_edge) / UI))


# The lane's victim on line 2 between two aggressors, which run from time 0 with their edges half a UI
# after the victim's. IDLE is a whole number of UI, so that holds from the victim's first bit on.
LANE = Stimulus(
    victim=Stream(line=2, order=7, state=None, swing=0.060, first_edge=IDLE, idle=True),
    aggressors=(Stream(line=1, order=9, state=0x1A5, swing=0.800, first_edge=UI / 2),
                Stream(line=3, order=11, state=0x5C3, swing=0.800, first_edge=UI / 2)))


def nrz(bits, first_edge, ui, edge, middle, amplitude, idle=True):
    """PWL source text for NRZ bits at middle +- amplitude, idle at middle before the first edge.

    amplitude is one value or one for each bit.
    """
    return pwl(nrz_points(bits, first_edge, ui, edge, middle, amplitude, idle))


def nrz_points(bits, first_edge, ui, edge, middle, amplitude, idle=True):
    """The (time, volts) corners of nrz's waveform."""
    amplitudes = np.broadcast_to(np.asarray(amplitude, float), (len(bits),))
    level = middle if idle else middle + amplitudes[0] * (2 * bits[0] - 1)
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        new = middle + amplitudes[index] * (2 * bit - 1)
        if new != level:
            start = first_edge + index * ui
            points += [(start, level), (start + edge, new)]
            level = new
    return points


def pwl(points):
    """PWL source text for (time, volts) points."""
    text = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
    # continuation lines keep every card short
    words = text.split(" ")
    lines = [" ".join(words[index:index + 16]) for index in range(0, len(words), 16)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def pwl_of_time(points):
    """B-source expression that follows (time, volts) points, linear between them and held after the last.

    ngspice carries a pwl of time past its last point along the last segment, which after an edge runs
    away, so the last value is given again HOLD later.
    """
    points = list(points)
    points.append((points[-1][0] + HOLD, points[-1][1]))
    values = [f"{number:.6e}" if index % 2 == 0 else f"{number:.6g}"
              for point in points for index, number in enumerate(point)]
    lines = [", ".join(values[index:index + 16]) for index in range(0, len(values), 16)]
    return "pwl(time,\n+ " + ",\n+ ".join(lines) + ")"


def output_loads():
    return [f"cload{name} {name} 0 {LOAD}" for name in [f"d{bit}" for bit in range(8)] + ["clk250", "pd_high"]]


def crossings(time, volts, level, after=0.0, direction=0):
    """Times at which volts crosses level (direction 1 rising, -1 falling, 0 both), by interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or len(time) < 2 or not np.all(np.isfinite(volts)):
        raise TimingError("a waveform is missing or garbled")
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[times >= after]


def capture_margins(transitions, edges):
    """Least time from a stream transition to the next capturing edge, and from the last edge to a transition."""
    transitions, edges = np.sort(np.asarray(transitions, float)), np.sort(np.asarray(edges, float))
    if len(edges) < 2 or len(transitions) < 1:
        raise TimingError(f"{len(transitions)} transitions and {len(edges)} edges are too few to time")
    inside = transitions[(transitions > edges[0]) & (transitions < edges[-1])]
    if len(inside) < 1:
        raise TimingError("no transition falls between two capturing edges")
    after = np.searchsorted(edges, inside)
    return (edges[after] - inside).min(), (inside - edges[after - 1]).min()


def change_window(changes, launches):
    """Earliest and latest change of the outputs after the clock's rising edge before it."""
    changes, launches = np.asarray(changes, float), np.sort(np.asarray(launches, float))
    changes = changes[changes > launches[0]] if len(launches) else changes[:0]
    if len(changes) < 1:
        raise TimingError("no output change follows a clock edge")
    since = changes - launches[np.searchsorted(launches, changes) - 1]
    return since.min(), since.max()


def words(time, bits, clock, vdd, after=0.0):
    """Words read on each rising clock edge, bit 0 first in the list of waveforms."""
    edges = crossings(time, clock, vdd / 2, after, direction=1)
    if len(edges) < 2:
        raise TimingError("the word clock never toggles")
    found = []
    for edge in edges:
        found.append(sum(int(np.interp(edge, time, volts) > vdd / 2) << index for index, volts in enumerate(bits)))
    return found


def threshold(time, ramp, clock, out, vdd, period):
    """Input at which a slicer's decisions turn from 0 to 1 under a slow rising ramp."""
    samples = crossings(time, clock, vdd / 2, direction=1)
    samples = samples[samples + 0.95 * period < time[-1]]
    if len(samples) < 2:
        raise TimingError("the slicer's clock never toggles")
    inputs = np.interp(samples, time, ramp)
    decisions = np.interp(samples + 0.95 * period, time, out) > vdd / 2
    if decisions.all() or not decisions.any():
        raise TimingError(f"the slicer decided {int(decisions[0])} over the whole ramp "
                          f"({inputs.min() * 1e3:.3g} to {inputs.max() * 1e3:.3g} mV)")
    # the level that the fewest decisions disagree with
    candidates = np.sort(inputs)
    wrong = [np.sum(decisions & (inputs < level)) + np.sum(~decisions & (inputs >= level)) for level in candidates]
    best = int(np.argmin(wrong))
    below = candidates[best - 1] if best > 0 else candidates[best]
    return (below + candidates[best]) / 2


def delay(time, reference, delayed, vdd):
    """Median time from each rising crossing of reference to the next of delayed."""
    first = crossings(time, reference, vdd / 2, direction=1)
    second = crossings(time, delayed, vdd / 2, direction=1)
    spans = [second[np.searchsorted(second, edge)] - edge for edge in first if edge < second[-1]]
    if not spans:
        raise TimingError("the clock never reached the slicer")
    return float(np.median(spans))


def plot_eye(path, time, volts, first_edge, ui, centre, title):
    """Two UI of the waveform folded around the sampling point."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=80)
    start = first_edge + centre - ui
    grid = np.linspace(0, 2 * ui, 161)
    count = int((time[-1] - start) / ui) - 2
    for index in range(count):
        axes.plot(grid * 1e12, np.interp(start + index * ui + grid, time, volts) * 1e3, color="tab:blue", lw=0.4, alpha=0.4)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)
