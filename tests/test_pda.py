import numpy as np
import pytest
from scipy.special import log_ndtr, ndtr

from sabagc.pda import (PeakDistortionError, crosstalk, largest, peak_distortion, plot_eye_overlay, plot_margin,
                        pulse, stimulus_eye, worst_isi)
from sabagc.prbs import prbs

UI, EDGE = 500e-12, 80e-12
BITS = 32
STEP = UI / 32
LENGTH = 32 * BITS
# every harmonic of the period exactly, so that delays of whole samples are exact
FREQUENCY = np.concatenate([[1e6], np.arange(1, 16 * BITS + 1) / (BITS * UI)])


def delay(seconds, frequency=FREQUENCY):
    return np.exp(-2j * np.pi * frequency * seconds)


def low_pass(tau):
    return 1 / (1 + 2j * np.pi * FREQUENCY * tau)


def ramp_step(time, tau, edge):
    """First-order low-pass response to a step that ramps over edge."""
    time = np.asarray(time, float)
    out = np.zeros_like(time)
    rising = (time >= 0) & (time < edge)
    out[rising] = (time[rising] - tau * (1 - np.exp(-time[rising] / tau))) / edge
    after = time >= edge
    out[after] = 1 - tau / edge * (np.exp(edge / tau) - 1) * np.exp(-time[after] / tau)
    return out


def blip(gain, at):
    """Aggressor response that turns each edge into one sample of +-2 gain x amplitude at delay at."""
    return gain * (delay(at) - delay(at + STEP))


def margin(victim_response, aggressor_responses, victim_amplitude=0.1, aggressor_amplitude=0.8, corner=0.0,
           offset=0.005, noise=0.001, edge=EDGE, swing=0.3, slicer_offset=0.0, slicer_noise=0.0, run_limits=None):
    """Budget with aggressor edges of one sample, which keeps each blip whole."""
    victim = pulse(FREQUENCY, victim_response, UI, edge, victim_amplitude, bits=BITS)
    run_limits = run_limits or [7] * len(aggressor_responses)
    aggressors = [(pulse(FREQUENCY, response, UI, STEP, aggressor_amplitude, bits=BITS), limit)
                  for response, limit in zip(aggressor_responses, run_limits)]
    return peak_distortion(victim, aggressors, corner, offset, noise, swing, slicer_offset, slicer_noise)


# Pulse

def test_low_pass_pulse_matches_the_hand_formula():
    tau, amplitude = 250e-12, 0.1
    found = pulse(FREQUENCY, low_pass(tau), UI, EDGE, amplitude, bits=BITS)
    hand = amplitude * (ramp_step(found.time, tau, EDGE) - ramp_step(found.time - UI, tau, EDGE))
    assert np.abs(found.volts - hand).max() < 0.5e-3
    # post-cursors fall by exp(-UI / tau) a UI
    numbers, cursors = found.cursors(UI + EDGE, before=1, after=3)
    assert list(numbers) == [-1, 0, 1, 2, 3]
    assert cursors[2] / cursors[1] == pytest.approx(np.exp(-UI / tau), rel=1e-3)
    assert cursors[0] == pytest.approx(amplitude * ramp_step(EDGE, tau, EDGE), abs=0.5e-3)


def test_pulse_of_a_delay_is_a_rect_of_the_amplitude():
    found = pulse(FREQUENCY, delay(2 * UI), UI, EDGE, 0.03, bits=BITS)
    assert found.volts.max() == pytest.approx(0.03, abs=1e-6)
    assert np.argmax(found.volts) * STEP >= 2 * UI + EDGE - STEP
    # flat for a UI less the edge
    assert np.count_nonzero(found.volts > 0.03 - 1e-6) == pytest.approx((UI - EDGE) / STEP, abs=1)


def test_inverted_response_gives_an_inverted_pulse():
    plain = pulse(FREQUENCY, low_pass(250e-12), UI, EDGE, 0.1, bits=BITS)
    inverted = pulse(FREQUENCY, -low_pass(250e-12), UI, EDGE, 0.1, bits=BITS)
    assert np.allclose(inverted.volts, -plain.volts, atol=1e-9)


# Worst ISI under the run limit

def test_slow_low_pass_worst_one_by_hand_with_and_without_the_run_limit():
    found = pulse(FREQUENCY, low_pass(1e-9), UI, EDGE, 0.1, bits=BITS)
    index = int(np.argmax(found.volts))
    cursor = [found.volts[(index + 32 * number) % LENGTH] for number in range(-1, BITS - 2)]
    precursor, main, post = cursor[0], cursor[1], np.array(cursor[2:])
    # every eighth earlier bit must be a one to end a run of seven zeros (the main bit is a one)
    held = np.where(np.arange(1, len(post) + 1) % 8 == 0, -1, 1)
    limited = main - precursor - np.sum(held * post)
    free = main - precursor - post.sum()
    assert limited - free > 1e-3
    one, zero = worst_isi(found, index, 7)
    assert one[0] == pytest.approx(limited, abs=1e-5) and zero[0] == pytest.approx(-limited, abs=1e-5)
    one, zero = worst_isi(found, index, 64)
    assert one[0] == pytest.approx(free, abs=1e-5) and zero[0] == pytest.approx(-free, abs=1e-5)


@pytest.mark.parametrize("run_limit, expected", [(7, 1 - 6 * 0.05), (9, 1 - 8 * 0.05), (1, 1.0)])
def test_equal_negative_taps_under_the_run_limit(run_limit, expected):
    # main tap and eight equal negative post-cursor taps; ones before a one hurt it, in runs of
    # seven at most with the main bit, so one earlier bit of the eight must be a zero
    response = delay(2 * UI) - 0.05 * sum(delay((2 + tap) * UI) for tap in range(1, 9))
    found = pulse(FREQUENCY, response, UI, EDGE, 0.1, bits=BITS)
    one, zero = worst_isi(found, 2 * 32 + 16, run_limit)
    assert one[0] == pytest.approx(0.1 * expected, abs=1e-5)
    assert zero[0] == pytest.approx(-0.1 * expected, abs=1e-5)


@pytest.mark.parametrize("weights, held, bit, expected", [
    ([1.0, -2.0, 3.0], None, 1, 6.0),
    ([3.0, -2.0, 1.0], None, 1, 6.0),
    ([1.0, -2.0, 3.0], 1, 1, 0.0),
    ([3.0, -2.0, 1.0], 1, 1, 0.0),
    ([1.0, -2.0, 3.0], 1, -1, 6.0),
    ([2.0, -1.0, 5.0], 0, -1, 4.0),
    ([5.0, -1.0, 2.0], 2, -1, 4.0),
    ([1.0, 1.0, 1.0], None, 1, 1.0),
])
def test_largest_sum_small_cases_in_both_orders(weights, held, bit, expected):
    # run limit 2: three equal weights cannot all take +1
    place = None if held is None else np.array([held])
    assert largest([weights], 2, place, bit)[0] == pytest.approx(expected)


# Crosstalk

def test_aggressor_blip_peaks_at_its_own_delay():
    gain, at = 0.01, 3 * UI + 5 * STEP
    found = pulse(FREQUENCY, blip(gain, at), UI, STEP, 0.8, bits=BITS)
    residues = np.arange(32)
    swing = crosstalk(found, 4 * 32 + residues)
    # a rising and a falling edge give +-2 gain x amplitude one sample after the delay
    assert swing[6] == pytest.approx(4 * gain * 0.8, rel=1e-4)
    assert np.abs(np.delete(swing, 6)).max() < 1e-4


@pytest.mark.parametrize("gains", [(0.01, 0.004), (0.004, 0.01)])
@pytest.mark.parametrize("order", [1, -1])
def test_two_unequal_aggressors_add_each_at_its_own_phase(gains, order):
    # blips at different delays never line up on a common edge offset, so only a sum of each
    # aggressor at its own offset reaches both peaks
    delays = (3 * UI + 5 * STEP, 3 * UI + 20 * STEP)
    pairs = list(zip(gains, delays))[::order]
    found = margin(delay(2 * UI), [blip(gain, at) for gain, at in pairs], edge=STEP)
    assert found.x_mv == pytest.approx(4 * sum(gains) * 800, rel=1e-3)
    assert found.x_mv > 4 * max(gains) * 800 * 1.3
    for (gain, at), cross, phase in zip(pairs, found.x_each_mv, found.aggressor_phases_ps):
        assert cross == pytest.approx(4 * gain * 800, rel=1e-3)
        apart = (found.phase_ps - phase - (at + STEP) * 1e12) % (UI * 1e12)
        assert min(apart, UI * 1e12 - apart) < 0.1
    assert set(found.figures()) >= {"x1_mv", "x2_mv", "aggressor1_phase_ps", "aggressor2_phase_ps"}


@pytest.mark.parametrize("limits", [(7, 11), (11, 7)])
def test_each_aggressor_takes_its_own_run_limit(limits):
    # eight equal negative taps after a positive one: a run of n ones gains min(n, 8) - 1 of them,
    # so PRBS11's runs reach a larger peak-to-peak than PRBS7's
    taps = delay(3 * UI) - 0.25 * sum(delay((3 + tap) * UI) for tap in range(1, 9))
    alone = {limit: margin(delay(2 * UI), [0.01 * taps], run_limits=[limit]).x_mv for limit in (7, 11)}
    assert alone[11] > alone[7] * 1.05
    both = margin(delay(2 * UI), [0.01 * taps, 0.01 * taps], run_limits=list(limits))
    assert both.x_mv == pytest.approx(alone[7] + alone[11], rel=1e-6)


def test_aggressors_at_one_delay_add():
    at = 3 * UI + 5 * STEP
    found = margin(delay(2 * UI), [blip(0.01, at), blip(0.004, at)], edge=STEP)
    assert found.x_mv == pytest.approx(4 * 0.014 * 800, rel=1e-3)


# Whole budget

def test_budget_of_a_clean_victim_with_one_aggressor():
    found = margin(delay(2 * UI), [blip(0.01, 3 * UI)], corner=200e3, offset=0.005, noise=0.001, swing=0.25)
    droop = 200 * (1 - np.exp(-2 * np.pi * 200e3 * 7 * UI))
    assert found.v_mv == pytest.approx(200, rel=1e-5)
    assert found.i_mv == pytest.approx(droop, abs=1e-2) and found.droop_mv == pytest.approx(droop, rel=1e-4)
    assert found.x_mv == pytest.approx(32, rel=1e-4)
    assert found.o_mv == pytest.approx(10) and found.n_mv == pytest.approx(7)
    assert found.eye_mv == pytest.approx(200 - droop - 32 - 10 - 7, abs=1e-2)
    # S is the regulated swing given, and V + I + X is printed beside it
    assert found.s_mv == pytest.approx(250)
    assert found.vix_mv == pytest.approx(200 + droop + 32, abs=1e-2)
    assert found.eye_pct == pytest.approx(100 * found.eye_mv / 250)
    assert found.eye_14sigma_pct == pytest.approx(100 * (200 - droop - 32 - 10 - 14) / 250, abs=1e-2)
    assert found.worst_one_mv == pytest.approx(100, abs=1e-2) and found.worst_zero_mv == pytest.approx(-100, abs=1e-2)


def test_decision_margin_takes_the_slicers_offset_and_noise():
    found = margin(delay(2 * UI), [blip(0.01, 3 * UI)], offset=0.005, noise=0.003, slicer_offset=-0.002,
                   slicer_noise=0.004)
    # 2 |o_s| off, and the noises add in power: 7 x 5 mV
    assert found.decision_mv == pytest.approx(200 - 32 - 10 - 4 - 35, abs=1e-2)
    assert found.eye_mv == pytest.approx(200 - 32 - 10 - 21, abs=1e-2)
    assert found.slicer_offset_mv == pytest.approx(2) and found.slicer_noise_mv_rms == pytest.approx(4)
    q = (found.v_mv - found.i_mv - found.x_mv - found.o_mv - 4) / 2 / 5
    assert q == pytest.approx((200 - 32 - 10 - 4) / 2 / 5, abs=1e-2)
    assert found.ber_estimate_log10 == pytest.approx(log_ndtr(-q) / np.log(10), rel=1e-6)


def test_eye_width_and_ber_by_hand():
    # a rect with 80 ps ramps: the eye opens where the ramp passes 1/2 + C / 4A and closes
    # symmetrically after the next edge, so the width is UI - edge C / 2A
    amplitude, closure = 0.1, 0.032 + 0.010 + 0.007
    found = margin(delay(2 * UI), [blip(0.01, 3 * UI)], victim_amplitude=amplitude, offset=0.005, noise=0.001)
    width = UI - EDGE * closure / (2 * amplitude) - 14 * 2e-12
    assert found.eye_width_ps_rj2ps == pytest.approx(width * 1e12, abs=0.5)
    # flat top: its middle is the best phase and its slope is zero, so sigma is the noise alone
    first_flat = 2 * UI + np.ceil(EDGE / STEP) * STEP
    assert found.phase_ps == pytest.approx((first_flat + 2 * UI + UI) / 2 * 1e12, abs=STEP * 1e12)
    q = (found.v_mv - found.i_mv - found.x_mv - found.o_mv) / 2 / 1.0
    assert q == pytest.approx((200 - 32 - 10) / 2, abs=1e-2)
    assert found.ber_estimate_log10 == pytest.approx(log_ndtr(-q) / np.log(10), rel=1e-6)


def test_ber_estimate_of_a_noisy_eye():
    found = margin(delay(2 * UI), [blip(0.01, 3 * UI)], noise=0.02)
    q = (200 - 32 - 10) / 2 / 20
    assert found.ber_estimate == pytest.approx(ndtr(-q), rel=1e-3)
    assert 1e-5 < found.ber_estimate < 1e-4


def test_closed_eye_estimates_half():
    found = margin(delay(2 * UI), [blip(0.2, 3 * UI)])
    assert found.eye_mv < 0 and found.ber_estimate == pytest.approx(0.5)


@pytest.mark.parametrize("echo_at, late", [(0, True), (16, False)])
def test_best_phase_avoids_a_half_ui_echo_on_either_side(echo_at, late):
    # an echo a UI later covering half the bit spoils that half of the eye
    echo = 0.2 * (delay((3 * UI) + echo_at * STEP) - delay(3 * UI + (echo_at + 16) * STEP))
    found = margin(delay(2 * UI) + echo, [blip(0.001, 3 * UI)], edge=STEP)
    assert found.v_mv - found.i_mv == pytest.approx(200, abs=1e-2)
    middle = (found.phase_ps * 1e-12 - 2 * UI) / UI
    assert (middle > 0.5) == late


def test_margin_reports_the_eye_against_phase():
    found = margin(low_pass(200e-12), [0.01 * low_pass(100e-12)])
    assert len(found.phases_ps) == len(found.eye_against_phase_mv) == 65
    assert found.eye_mv == pytest.approx(found.eye_against_phase_mv.max())
    assert np.all(found.opening_against_phase_mv - found.eye_against_phase_mv == pytest.approx(found.o_mv + found.n_mv))
    assert set(found.figures()) >= {"v_mv", "i_mv", "x_mv", "o_mv", "n_mv", "s_mv", "vix_mv", "eye_pct", "eye_mv",
                                    "eye_14sigma_pct", "decision_mv", "phase_ps", "eye_width_ps_rj2ps",
                                    "ber_estimate", "ber_estimate_log10"}


def test_plots_are_written(tmp_path):
    found = margin(low_pass(200e-12), [0.01 * low_pass(100e-12)])
    plot_margin(found, tmp_path / "margin.png")
    time = np.arange(0, 40e-9, 10e-12)
    wave = 0.1 * np.sign(np.sin(2 * np.pi * time / (4 * UI)))
    plot_eye_overlay(tmp_path / "overlay.png", (time, wave, 2e-9, 250e-12), (time, 0.9 * wave, 2e-9, 260e-12),
                     UI, 0.060, "tt")
    for name in ("margin.png", "overlay.png"):
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 200_000


# Eye for the lane's stimulus

STIMULUS_FREQUENCY = np.linspace(1e6, 40e9, 4001)


@pytest.mark.parametrize("gains", [(0.05, 0.02), (0.02, 0.05)])
def test_stimulus_eye_of_flat_lines(gains):
    # flat lines: each aggressor adds +-gain x 0.8 to the victim's +-0.06 at every sample
    flat = delay(1e-9, STIMULUS_FREQUENCY)
    responses = {2: (STIMULUS_FREQUENCY, flat)} | {line: (STIMULUS_FREQUENCY, gain * flat)
                                                   for line, gain in zip((1, 3), gains)}
    streams = [(2, prbs(7, 127), 0.06, 20e-9), (1, prbs(9, 511, 0x1A5), 0.8, UI / 2),
               (3, prbs(11, 2047, 0x5C3), 0.8, UI / 2)]
    found = stimulus_eye(responses, streams, UI, EDGE, 180)
    crossed = 0.8 * sum(gains)
    assert found.eye == pytest.approx(2 * (0.06 - crossed), abs=1e-4)
    assert found.swing == pytest.approx(2 * (0.06 + crossed), abs=1e-4)
    assert 1e-9 + EDGE <= found.delay <= 1e-9 + UI
    assert found.first_edge == pytest.approx(20e-9 + 10 * UI)


def test_stimulus_eye_of_the_victim_alone_is_its_swing():
    responses = {2: (STIMULUS_FREQUENCY, delay(1e-9, STIMULUS_FREQUENCY))}
    found = stimulus_eye(responses, [(2, prbs(7, 127), 0.06, 20e-9)], UI, EDGE, 180)
    assert found.eye == pytest.approx(0.12, abs=1e-5) and found.swing == pytest.approx(0.12, abs=1e-5)


# Garbled input

@pytest.mark.parametrize("frequency, response", [
    ([], []),
    ([1e6, 2e6, 3e6], [1.0, 1.0]),
    ([1e6, np.nan, 3e6], [1.0, 1.0, 1.0]),
    ([1e6, 2e6, 3e6], [1.0, np.nan, 1.0]),
    ([3e6, 2e6, 1e6], [1.0, 1.0, 1.0]),
])
def test_garbled_response_fails(frequency, response):
    with pytest.raises(PeakDistortionError):
        pulse(frequency, response, UI, EDGE, 0.1, bits=BITS)


@pytest.mark.parametrize("ui, edge, amplitude", [(UI, UI, 0.1), (UI, EDGE, 0.0), (UI, EDGE, np.nan), (-UI, EDGE, 0.1)])
def test_garbled_timing_or_amplitude_fails(ui, edge, amplitude):
    with pytest.raises(PeakDistortionError):
        pulse(FREQUENCY, delay(2 * UI), ui, edge, amplitude, bits=BITS)


def test_pulse_that_outlasts_its_period_fails():
    with pytest.raises(PeakDistortionError, match="longer period"):
        pulse(FREQUENCY, low_pass(5e-9), UI, EDGE, 0.1, bits=BITS)


def test_zero_response_fails():
    with pytest.raises(PeakDistortionError):
        pulse(FREQUENCY, 0 * FREQUENCY, UI, EDGE, 0.1, bits=BITS)


def test_budget_without_aggressors_or_with_bad_figures_fails():
    victim = pulse(FREQUENCY, delay(2 * UI), UI, EDGE, 0.1, bits=BITS)
    aggressor = (pulse(FREQUENCY, blip(0.01, 3 * UI), UI, EDGE, 0.8, bits=BITS), 7)
    other_grid = (pulse(FREQUENCY, blip(0.01, 3 * UI), UI, EDGE, 0.8, bits=BITS // 2), 7)
    good = dict(corner=0, offset=0.005, noise=0.001, swing=0.3, slicer_offset=0.001, slicer_noise=0.0005)
    cases = [([], {}), ([other_grid], {}), ([aggressor[0]], {}), ([(aggressor[0], 0)], {}),
             ([aggressor], {"offset": np.nan}), ([aggressor], {"noise": 0.0}), ([aggressor], {"corner": 2e6}),
             ([aggressor], {"corner": -1}), ([aggressor], {"swing": 0.0}), ([aggressor], {"swing": np.nan}),
             ([aggressor], {"slicer_offset": np.nan}), ([aggressor], {"slicer_noise": -1e-3})]
    for aggressors, changed in cases:
        with pytest.raises(PeakDistortionError):
            peak_distortion(victim, aggressors, **(good | changed))


def test_inverted_victim_fails():
    victim = pulse(FREQUENCY, -delay(2 * UI), UI, EDGE, 0.1, bits=BITS)
    aggressor = pulse(FREQUENCY, blip(0.01, 3 * UI), UI, EDGE, 0.8, bits=BITS)
    with pytest.raises(PeakDistortionError, match="inverted"):
        peak_distortion(victim, [(aggressor, 7)], 0, 0.005, 0.001, 0.3, 0.0, 0.0)


def test_garbled_cursors_or_run_limit_fail():
    with pytest.raises(PeakDistortionError):
        largest([[1.0, np.nan]], 7)
    with pytest.raises(PeakDistortionError):
        largest([[1.0, 2.0]], 0)


def test_garbled_streams_fail():
    responses = {2: (STIMULUS_FREQUENCY, delay(1e-9, STIMULUS_FREQUENCY))}
    for streams in ([], [(2, prbs(7, 127), 0.06)], [(1, prbs(7, 127), 0.06, 20e-9)], [(2, prbs(7, 127), 0.0, 20e-9)]):
        with pytest.raises(PeakDistortionError):
            stimulus_eye(responses, streams, UI, EDGE, 180)
    with pytest.raises(PeakDistortionError):
        stimulus_eye({2: ([], [])}, [(2, prbs(7, 127), 0.06, 20e-9)], UI, EDGE, 180)
    # a victim of ones only has no eye
    with pytest.raises(ValueError):
        stimulus_eye(responses, [(2, [1] * 127, 0.06, 20e-9)], UI, EDGE, 180)
