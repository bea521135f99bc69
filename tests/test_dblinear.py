import numpy as np
import pytest

from sabagc.dblinear import SpanError, span

CODES = np.arange(256)


def test_straight_line_spans_its_whole_range():
    width, first, last = span(CODES, 10 - 0.2 * CODES)
    assert width == pytest.approx(51.0, abs=0.01)
    assert (first, last) == (0, 255)


def test_rising_and_falling_lines_give_the_same_positive_span():
    falling = span(CODES, 10 - 0.2 * CODES)[0]
    rising = span(CODES, -41 + 0.2 * CODES)[0]
    assert falling == pytest.approx(rising) and falling > 0


def test_flat_ends_are_cut_off():
    # dB-linear from code 50 to 200 at 0.2 dB a code, flat outside
    gains = 10 - 0.2 * np.clip(CODES, 50, 200)
    width, first, last = span(CODES, gains)
    assert 30 <= width <= 36
    # the line may lean into the flat ends by up to 2 x 1.5 dB / 0.2 dB a code
    assert 20 <= first <= 55 and 195 <= last <= 230


@pytest.mark.parametrize("step_at, longer", [(80, "right"), (176, "left")])
def test_step_splits_the_window_and_the_longer_side_wins(step_at, longer):
    # a 4 dB step breaks the line; 176 codes lie on the longer side
    gains = -0.2 * CODES - 4.0 * (CODES >= step_at)
    width, first, last = span(CODES, gains)
    assert width == pytest.approx(0.2 * 175, abs=2.5)
    if longer == "right":
        assert first >= step_at - 10 and last == 255
    else:
        assert first == 0 and last <= step_at + 10


def test_tolerance_decides_the_window():
    # a parabola bends away from any line; a tighter bound gives a shorter span
    gains = -0.2 * CODES + 0.0004 * (CODES - 128) ** 2
    loose, tight = span(CODES, gains, 1.5)[0], span(CODES, gains, 0.75)[0]
    assert tight < loose


def test_twice_the_slope_gives_twice_the_span():
    assert span(CODES, -0.4 * CODES)[0] == pytest.approx(2 * span(CODES, -0.2 * CODES)[0])


@pytest.mark.parametrize("codes, gains", [
    ([], []),
    ([1, 2, 3], [1.0, 2.0]),
    ([3, 2, 1], [1.0, 2.0, 3.0]),
    ([1, 2, 3], [1.0, float("nan"), 3.0]),
])
def test_garbled_input_fails(codes, gains):
    with pytest.raises(SpanError):
        span(codes, gains)
