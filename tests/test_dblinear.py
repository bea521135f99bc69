import numpy as np
import pytest

from sabagc.dblinear import SpanError, margin, span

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


# window placement: dB-linear from code 50 (0 dB) to 200 (-30 dB), flat outside
KNEE = -0.2 * (np.clip(CODES, 50, 200) - 50)


def window_ends():
    _, first, last = span(CODES, KNEE)
    return np.interp([first, last], CODES, KNEE)


def test_margin_of_a_code_inside_is_its_distance_to_the_nearer_end():
    top, bottom = window_ends()
    # code 100 sits at -10 dB, code 150 at -20 dB
    assert margin(CODES, KNEE, [100]) == pytest.approx(min(top + 10, -10 - bottom), abs=0.01)
    assert margin(CODES, KNEE, [150]) == pytest.approx(min(top + 20, -20 - bottom), abs=0.01)


def test_margin_takes_the_worse_code_in_either_order():
    near_top, middle = 60, 125
    expected = margin(CODES, KNEE, [near_top])
    assert expected < margin(CODES, KNEE, [middle])
    assert margin(CODES, KNEE, [near_top, middle]) == pytest.approx(expected)
    assert margin(CODES, KNEE, [middle, near_top]) == pytest.approx(expected)


def test_margin_is_negative_outside_the_window_at_either_end():
    # a quarter of the slope beyond the knee, so the gain still moves outside the window
    low_knee = -0.2 * np.minimum(CODES, 150) - 0.05 * np.maximum(CODES - 150, 0)
    high_knee = -0.2 * np.maximum(CODES, 100) - 0.05 * np.minimum(CODES - 100, 0)
    assert margin(CODES, low_knee, [100]) > 0 > margin(CODES, low_knee, [230])
    assert margin(CODES, high_knee, [150]) > 0 > margin(CODES, high_knee, [20])


def test_margin_does_not_depend_on_the_sign_of_the_slope():
    falling = margin(CODES, KNEE, [100, 160])
    rising = margin(CODES, -KNEE, [100, 160])
    assert falling == pytest.approx(rising) and falling > 0


def test_margin_follows_the_slope():
    # twice the dB a code, twice the distance of a code from the window's ends
    assert margin(CODES, 2 * KNEE, [100]) == pytest.approx(2 * margin(CODES, KNEE, [100]), rel=0.05)


@pytest.mark.parametrize("inside", [[], [float("nan")], [[100, 120]]])
def test_margin_without_codes_fails(inside):
    with pytest.raises(SpanError):
        margin(CODES, KNEE, inside)


def test_margin_of_a_flat_gain_fails():
    with pytest.raises(SpanError):
        margin(CODES, np.zeros(256), [100])
