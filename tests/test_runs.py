import numpy as np
import pytest

from sabagc import runs
from sabagc.runs import RunError, integration, kelvin

VDD = 1.8
PERIOD = 1e-9
TIME = np.arange(0, 20e-9, 1e-12)


def clock(duty=0.5, first=0.5e-9, edge=20e-12):
    """Rises through vdd/2 at first + k PERIOD, linear edges."""
    phase = np.mod(TIME - first + edge / 2, PERIOD)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - duty * PERIOD) / edge, 0, 1))


def slicer(seconds=50e-12, gm_top=2e-3, duty=0.5, split=0.1):
    """x nodes precharged to vdd, falling 0.5 V in seconds after each rising crossing; gm rising from 0 to gm_top
    over that time, so its average there is gm_top / 2."""
    high = clock(duty) > VDD / 2
    since = np.mod(TIME - 0.5e-9, PERIOD)
    common = np.where(high, np.maximum(VDD - 0.5 * since / seconds, 0.2), VDD)
    gm = np.where(high, gm_top * np.minimum(since / seconds, 1.0), 0.0)
    return clock(duty), common + split / 2, common - split / 2, gm


def test_integration_time_and_mean_gm():
    seconds, siemens = integration(TIME, *slicer(), VDD)
    assert seconds == pytest.approx(50e-12, abs=0.5e-12)
    assert siemens == pytest.approx(1e-3, rel=0.01)


def test_integration_follows_its_own_time():
    assert integration(TIME, *slicer(seconds=100e-12), VDD)[0] == pytest.approx(100e-12, abs=0.5e-12)


def test_integration_reads_the_rising_edge():
    # with the clock inverted its rising edges start the reset, where the x nodes never fall
    wave, x1, x2, gm = slicer(duty=0.3)
    with pytest.raises(RunError, match="never fell"):
        integration(TIME, VDD - wave, x1, x2, gm, VDD)


def test_integration_needs_a_fall():
    wave, _, _, gm = slicer()
    flat = np.full_like(TIME, VDD)
    with pytest.raises(RunError, match="never fell"):
        integration(TIME, wave, flat, flat, gm, VDD)


def test_garbled_or_missing_slicer_waveforms_fail():
    wave, x1, x2, gm = slicer()
    x1 = x1.copy()
    x1[400] = np.nan
    with pytest.raises(RunError, match="garbled"):
        integration(TIME, wave, x1, x2, gm, VDD)
    with pytest.raises(RunError, match="one time axis"):
        integration(TIME, wave, x2[:-5], x2, gm, VDD)
    with pytest.raises(RunError, match="one time axis"):
        integration(TIME, wave, x2, x2, np.array([]), VDD)


def test_temperature_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert kelvin() == pytest.approx(378.15)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(RunError, match="SIGNOFF_TEMP"):
        kelvin()
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(RunError, match="SIGNOFF_TEMP"):
        kelvin()


def test_slicer_device_names():
    assert runs.SLICER_GM.startswith("@m.xslicea.xm1.") and runs.SLICER_GM.endswith("[gm]")


# hold node's step response

@pytest.mark.parametrize("tau, sign", [(20e-9, 1), (80e-9, 1), (40e-9, -1)])
def test_settle_time_of_a_first_order_step(tau, sign):
    time = np.arange(0, 400e-9, 50e-12)
    volts = 0.5 + sign * 0.03 * np.where(time < 50e-9, 0.0, 1 - np.exp(-(time - 50e-9) / tau))
    # the 4 ns moving average reads up to 2 ns late on a fast step
    assert runs.settle_time(time, volts, 50e-9, 400e-9) == pytest.approx(tau, abs=2.5e-9)


def test_settle_time_reads_from_the_step_it_is_given():
    time = np.arange(0, 400e-9, 50e-12)
    volts = 0.03 * np.where(time < 50e-9, 0.0, 1 - np.exp(-(time - 50e-9) / 20e-9))
    assert runs.settle_time(time, volts, 50e-9, 400e-9) < runs.settle_time(time, volts, 30e-9, 400e-9)


def test_settle_time_of_a_flat_hold_fails():
    time = np.arange(0, 400e-9, 50e-12)
    with pytest.raises(RunError, match="63 %"):
        runs.settle_time(time, np.full_like(time, 0.5), 50e-9, 400e-9)


# swing pieces

def test_swing_pieces_play_each_extreme_with_its_history():
    high, low = runs.IDLE + 60.25 * runs.UI, runs.IDLE + 120.5 * runs.UI
    pieces, reads = runs.swing_pieces([(high, low)])
    # the swing's first piece follows its code step and starts further ahead
    settle, history, after = runs.SEGMENT_CODE_SETTLE, runs.SEGMENT_HISTORY, runs.SEGMENT_AFTER
    assert pieces == [(0, 60 - settle, settle + after + 1), (0, 120 - history, history + after + 1)]
    assert reads[0] == (0, pytest.approx(runs.IDLE + (settle + 0.25) * runs.UI), 1)
    assert reads[1] == (0, pytest.approx(runs.IDLE + (settle + after + 1 + history + 0.5) * runs.UI), -1)
    # a transient whose first bit launches at 2 ns reads 18 ns earlier
    early = runs.swing_pieces([(high, low)], 2e-9)[1]
    assert early[0][1] == pytest.approx(reads[0][1] - runs.IDLE + 2e-9)


def test_swing_pieces_merge_when_the_extremes_are_close_and_keep_the_order():
    low, high = runs.IDLE + 60.5 * runs.UI, runs.IDLE + 65.5 * runs.UI
    pieces, reads = runs.swing_pieces([(high, low), (high, low)])
    length = 5 + runs.SEGMENT_CODE_SETTLE + runs.SEGMENT_AFTER + 1
    assert [(index, count) for index, _, count in pieces] == [(0, length), (1, length)]
    assert [sign for _, _, sign in reads] == [-1, 1, -1, 1]
    assert reads[2][1] - reads[0][1] == pytest.approx(length * runs.UI)


def test_swing_pieces_reach_back_into_the_periodic_stimulus():
    pieces, _ = runs.swing_pieces([(runs.IDLE + 3.5 * runs.UI, runs.IDLE + 100.5 * runs.UI)])
    assert pieces[0][1] == 3 - runs.SEGMENT_CODE_SETTLE


@pytest.mark.parametrize("extremes", [[(1e-9, 30e-9)], [(30e-9,)], [(30e-9, np.nan)]])
def test_swing_pieces_need_two_times_in_the_stimulus(extremes):
    with pytest.raises(RunError):
        runs.swing_pieces(extremes)


def test_read_swings_takes_each_extreme_near_its_time():
    time = np.arange(0, 40e-9, 40e-12)
    slicer = np.zeros_like(time)
    slicer[(time > 10e-9) & (time < 10.3e-9)] = 0.16
    slicer[(time > 20e-9) & (time < 20.3e-9)] = -0.14
    slicer[(time > 30e-9) & (time < 30.3e-9)] = 0.5         # no read here
    reads = [(0, 10.1e-9, 1), (0, 20.1e-9, -1)]
    assert runs.read_swings(time, slicer, reads, 1) == [pytest.approx(0.300)]
    # a read with the wrong sign finds the other side of the wave
    assert runs.read_swings(time, slicer, [(0, 10.1e-9, -1), (0, 20.1e-9, 1)], 1) == [pytest.approx(0.0)]


def test_read_swings_of_a_missing_read_or_garbled_run_fails():
    time = np.arange(0, 40e-9, 40e-12)
    slicer = np.sin(time * 1e9)
    with pytest.raises(RunError, match="each of its 2"):
        runs.read_swings(time, slicer, [(0, 10e-9, 1), (0, 20e-9, -1), (1, 25e-9, 1)], 2)
    with pytest.raises(RunError, match="too few points"):
        runs.read_swings(time, slicer, [(0, 50e-9, 1), (0, 20e-9, -1)], 1)
    slicer[5] = np.nan
    with pytest.raises(RunError, match="garbled"):
        runs.read_swings(time, slicer, [(0, 10e-9, 1), (0, 20e-9, -1)], 1)
