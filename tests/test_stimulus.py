import numpy as np
import pytest

from sabagc.stimulus import (TimingError, capture_margins, change_window, crossings, delay, nrz, pwl_of_time, threshold,
                             words)

VDD = 1.8


def square(time, period, rise_at, vdd=VDD, edge=20e-12):
    """A clock that rises at rise_at + k period, with linear edges."""
    phase = np.mod(time - rise_at, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (up - down)


TIME = np.arange(0, 20e-9, 1e-12)


def test_crossings_find_both_edges_by_direction():
    clock = square(TIME, 2e-9, 0.5e-9)
    rising = crossings(TIME, clock, VDD / 2, direction=1)
    falling = crossings(TIME, clock, VDD / 2, direction=-1)
    assert rising[0] == pytest.approx(0.51e-9, abs=1e-12)
    assert falling[0] == pytest.approx(1.51e-9, abs=1e-12)
    assert len(crossings(TIME, clock, VDD / 2)) == len(rising) + len(falling)


def test_capture_margins_are_setup_and_hold():
    edges = np.arange(1e-9, 10e-9, 1e-9)
    transitions = edges[:-1] + 0.3e-9          # 300 ps after each edge, 700 ps before the next
    setup, hold = capture_margins(transitions, edges)
    assert setup == pytest.approx(0.7e-9) and hold == pytest.approx(0.3e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_capture_margins_take_the_worst_transition_in_either_order(order):
    edges = np.arange(1e-9, 10e-9, 1e-9)
    transitions = np.array([1.3e-9, 2.9e-9, 4.1e-9, 6.5e-9])[::order]
    setup, hold = capture_margins(transitions, edges)
    assert setup == pytest.approx(0.1e-9) and hold == pytest.approx(0.1e-9)


def test_capture_margins_need_edges_and_transitions():
    with pytest.raises(TimingError):
        capture_margins([], [1e-9, 2e-9])
    with pytest.raises(TimingError):
        capture_margins([5e-9], [1e-9, 2e-9])


def test_change_window_after_the_rising_edge():
    launches = np.arange(0, 40e-9, 4e-9)
    changes = np.concatenate([launches[1:] + 2.3e-9, launches[1:] + 2.6e-9])
    earliest, latest = change_window(changes, launches)
    assert earliest == pytest.approx(2.3e-9) and latest == pytest.approx(2.6e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_change_window_picks_the_earliest_and_latest_in_either_order(order):
    launches = np.arange(0, 40e-9, 4e-9)
    changes = np.array([4e-9 + 2.3e-9, 8e-9 + 1.1e-9, 12e-9 + 2.9e-9, 16e-9 + 2.0e-9])[::order]
    earliest, latest = change_window(changes, launches[::order])
    assert earliest == pytest.approx(1.1e-9) and latest == pytest.approx(2.9e-9)


def test_change_window_reads_from_the_edge_before_each_change():
    # a change 0.5 ns before an edge belongs to the edge before it, 3.5 ns late
    launches = np.arange(0, 40e-9, 4e-9)
    earliest, latest = change_window([8e-9 + 2.0e-9, 16e-9 - 0.5e-9], launches)
    assert earliest == pytest.approx(2.0e-9) and latest == pytest.approx(3.5e-9)


def test_change_window_without_changes_fails():
    with pytest.raises(TimingError):
        change_window([], [0.0, 4e-9])
    with pytest.raises(TimingError):
        change_window([1e-9, 2e-9], [])
    with pytest.raises(TimingError):
        change_window([1e-9], [4e-9, 8e-9])


def test_words_read_bit_zero_first():
    clock = square(TIME, 4e-9, 1e-9)
    low = np.zeros_like(TIME)
    high = np.full_like(TIME, VDD)
    found = words(TIME, [high, low, low, low, low, low, low, high], clock, VDD)
    assert set(found) == {0b10000001}


def test_delay_between_two_clocks():
    first = square(TIME, 2e-9, 0.5e-9)
    second = square(TIME, 2e-9, 0.62e-9)
    assert delay(TIME, first, second, VDD) == pytest.approx(120e-12, abs=1e-12)


def test_threshold_of_an_ideal_sampler():
    period = 1e-9
    time = np.arange(0, 60e-9, 2e-12)
    ramp = np.interp(time, [0, 60e-9], [-0.03, 0.03])
    clock = square(time, period, 0.5e-9)
    sampled = np.interp(crossings(time, clock, VDD / 2, direction=1), time, ramp)
    edges = crossings(time, clock, VDD / 2, direction=1)
    # the decision of each sample holds from its edge to the next
    out = np.zeros_like(time)
    for edge, value in zip(edges, sampled):
        out[time >= edge + 0.1e-9] = VDD * (value > 0.004)
    assert threshold(time, ramp, clock, out, VDD, period) == pytest.approx(0.004, abs=0.0006)


def test_threshold_outside_the_ramp_fails():
    time = np.arange(0, 20e-9, 2e-12)
    clock = square(time, 1e-9, 0.5e-9)
    with pytest.raises(TimingError):
        threshold(time, np.zeros_like(time), clock, np.zeros_like(time), VDD, 1e-9)


def test_nrz_idles_at_the_middle_and_keeps_cards_short():
    text = nrz([1, 0, 1, 1] * 20, 2e-9, 0.5e-9, 80e-12, 0.9, 0.03)
    assert text.startswith("pwl(0.000000e+00 0.9 2.000000e-09 0.9 2.080000e-09 0.93")
    assert max(len(line) for line in text.split("\n")) < 300


def test_pwl_of_time_lists_every_point_in_order():
    text = pwl_of_time([(0.0, 0.9), (1e-9, 1.05), (2e-9, 0.75)] * 10)
    assert text.startswith("pwl(time,\n+ 0.000000e+00, 0.9, 1.000000e-09, 1.05, 2.000000e-09, 0.75")
    numbers = [float(word) for word in text[len("pwl(time,"):-1].replace("\n+", " ").replace(",", " ").split()]
    assert numbers[:6] == [0.0, 0.9, 1e-9, 1.05, 2e-9, 0.75] and len(numbers) == 62
    assert max(len(line) for line in text.split("\n")) < 300


def test_pwl_of_time_holds_its_last_value():
    # ngspice would carry the last segment's slope on past the last point
    numbers = [float(word) for word in pwl_of_time([(0.0, 0.9), (1e-9, 0.9), (1.08e-9, 0.93)])[len("pwl(time,"):-1]
               .replace("\n+", " ").replace(",", " ").split()]
    assert numbers[-4:] == [1.08e-9, 0.93, pytest.approx(1.08e-9 + 1e-3), 0.93]


# One stimulus: the lane deck, the model's superposition, the detector's drive and the swing run

from sabagc import bench, model, runs  # noqa: E402
from sabagc.stimulus import IDLE, LANE, UI  # noqa: E402

STOP = IDLE + (bench.SENT_BITS + 12) * UI
# a flat response from each line, unequal so that a swapped line shows
FLAT = {line: (np.array([1.0, 1e12]), np.full(2, gain, complex)) for line, gain in ((1, 1.0), (2, 3.0), (3, -2.0))}


def pwl_points(text):
    """(times, volts) of a PWL source or of a B source's pwl of time."""
    body = text[text.index("pwl(") + 4:text.rindex(")")].replace("time,", " ").replace("\n+", " ").replace(",", " ")
    numbers = [float(word) for word in body.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def source_values(lines, prefix):
    """Each line's differential source (p - n) as a function of time, from deck lines named prefix + line."""
    found = {}
    for line in (1, 2, 3):
        waves = [pwl_points(next(text for text in lines if text.split()[0] in (f"v{prefix}{line}{side}",
                                                                              f"b{prefix}{line}{side}")))
                 for side in "pn"]
        found[line] = lambda time, waves=waves: (np.interp(time, *waves[0]) - np.interp(time, *waves[1]))
    return found


def flat_sum(waves, time):
    return sum(FLAT[line][1][0].real * wave(time) for line, wave in waves.items())


def quiet_times(first, count):
    """Two times in each UI from first on where no line's edge is ramping."""
    return np.sort(np.concatenate([first + np.arange(count) * UI + offset for offset in (165e-12, 415e-12)]))


def test_the_lane_runs_its_victim_between_aggressors_half_a_ui_late():
    assert [stream.line for stream in LANE.streams] == [2, 1, 3]
    assert [(stream.order, stream.state) for stream in LANE.aggressors] == [(9, 0x1A5), (11, 0x5C3)]
    assert [LANE.lag(stream) for stream in LANE.aggressors] == [pytest.approx(UI / 2)] * 2
    assert IDLE / UI == pytest.approx(round(IDLE / UI))


def test_the_model_superposes_the_lane_deck_stimulus():
    deck = source_values(bench.lane_sources(STOP), "l")
    times = quiet_times(IDLE, bench.SENT_BITS - 1)
    modelled = model.superposed(FLAT, model.lane_streams(bench.VICTIM), times)
    assert modelled == pytest.approx(flat_sum(deck, times), abs=1e-9)
    # an aggressor a UI late, or its lines swapped, no longer agrees
    late = [(line, bits, swing, start + UI * (line == 1)) for line, bits, swing, start in model.lane_streams(bench.VICTIM)]
    assert np.abs(model.superposed(FLAT, late, times) - flat_sum(deck, times)).max() > 0.5
    swapped = {1: FLAT[3], 2: FLAT[2], 3: FLAT[1]}
    assert np.abs(model.superposed(swapped, model.lane_streams(bench.VICTIM), times) - flat_sum(deck, times)).max() > 0.5


def test_the_detector_drive_is_the_lane_stimulus_from_the_victim_first_bit():
    deck = source_values(bench.lane_sources(STOP), "l")
    times = quiet_times(0.0, bench.SENT_BITS - 1)
    assert model.detector_wave(FLAT)(times) == pytest.approx(flat_sum(deck, times + IDLE), abs=1e-9)


def test_the_swing_run_plays_the_lane_bits_around_each_extreme():
    deck = source_values(bench.lane_sources(STOP), "l")
    extremes = [(IDLE + 60.25 * UI, IDLE + 120.5 * UI), (IDLE + 130.5 * UI, IDLE + 150.25 * UI)]
    start = runs.SEGMENT_LEAD * UI
    pieces, _ = runs.swing_pieces(extremes, start)
    victim, aggressors, stop = runs.segment_sources(pieces, (bench.VICTIM, bench.VICTIM), start)
    played = source_values(bench.line_sources(victim, aggressors), "l")
    # a piece's first half UI still holds the aggressor bits paired with the bit played before it
    slot = 0
    for _, first, count in pieces:
        transient = quiet_times(start + slot * UI, count)[1:]
        lane = quiet_times(IDLE + first * UI, count)[1:]
        assert flat_sum(played, transient) == pytest.approx(flat_sum(deck, lane), abs=1e-9)
        slot += count
    assert stop == pytest.approx(start + slot * UI)


def test_a_behavioural_source_holds_its_last_value_in_ngspice(tmp_path):
    from sabagc import ngspice
    expression = pwl_of_time([(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.0)])
    deck = (f"* hold\nb1 a 0 v = {expression}\nr1 a 0 1k\n.control\ntran 10p 3n\n"
            "let late = v(a)[length(v(a)) - 1]\necho \"late = $&late\"\n.endc\n.end\n")
    assert ngspice.values(ngspice.run(deck, tmp_path, "hold"))["late"] == pytest.approx(1.0)
