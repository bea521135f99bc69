"""dB-linear span of gain against code."""

import numpy as np
from scipy.optimize import linprog


class SpanError(ValueError):
    pass


def fit(codes, gains):
    """Minimax line through the points: its peak deviation and its slope."""
    codes, gains = np.asarray(codes, float), np.asarray(gains, float)
    if len(codes) == 2:
        return 0.0, (gains[1] - gains[0]) / (codes[1] - codes[0])
    return _minimax(codes, gains)


def _fits(codes, gains, tolerance):
    """Whether some line lies within tolerance of every point."""
    # A least-squares line that already fits saves the linear program.
    slope, intercept = np.polyfit(codes, gains, 1)
    if np.abs(gains - intercept - slope * codes).max() <= tolerance:
        return True
    return fit(codes, gains)[0] <= tolerance


def _minimax(codes, gains):
    scale = codes[-1] - codes[0]
    x = (codes - codes[0]) / scale
    ones = np.ones_like(x)
    # variables: intercept, slope, peak deviation t; |g - a - b x| <= t
    rows = np.vstack([np.column_stack([-ones, -x, -ones]), np.column_stack([ones, x, -ones])])
    result = linprog([0, 0, 1], A_ub=rows, b_ub=np.concatenate([-gains, gains]),
                     bounds=[(None, None), (None, None), (0, None)], method="highs")
    if not result.success:
        raise SpanError(f"the line fit failed: {result.message}")
    return result.x[2], result.x[1] / scale


def span(codes, gains, tolerance=1.5):
    """Widest run of codes whose gains stay within tolerance dB of one line.

    Returns the span in dB (the gain change along that line over the run,
    always positive) and the first and last code of the run. The span is
    read from the line, so a bump that the tolerance hides does not add to it.
    """
    codes, gains = np.asarray(codes, float), np.asarray(gains, float)
    if codes.ndim != 1 or codes.shape != gains.shape or len(codes) < 2:
        raise SpanError("codes and gains must be two equal 1-D arrays of two or more")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(gains)):
        raise SpanError("a code or a gain is not a number")
    if np.any(np.diff(codes) <= 0):
        raise SpanError("codes must rise")
    best = (0.0, codes[0], codes[0])
    last = 1
    for first in range(len(codes) - 1):
        last = max(last, first + 1)
        while last + 1 < len(codes) and _fits(codes[first:last + 2], gains[first:last + 2], tolerance):
            last += 1
        slope = fit(codes[first:last + 1], gains[first:last + 1])[1]
        width = abs(slope) * (codes[last] - codes[first])
        if width > best[0]:
            best = (width, codes[first], codes[last])
    return best


def margin(codes, gains, inside, tolerance=1.5):
    """Least distance in dB from the gain at each code of inside to either end of the widest window.

    A code outside the window gives a negative distance. Gains between table codes are interpolated.
    """
    codes, gains = np.asarray(codes, float), np.asarray(gains, float)
    inside = np.asarray(inside, float)
    if inside.ndim != 1 or len(inside) == 0 or not np.all(np.isfinite(inside)):
        raise SpanError("no codes to place in the window")
    width, first, last = span(codes, gains, tolerance)
    if width == 0:
        raise SpanError("the gain has no dB-linear window")
    top, bottom = np.interp([first, last], codes, gains)
    at = np.interp(inside, codes, gains)
    # distances along the gain, positive towards the inside of the window from either end
    sign = 1.0 if top > bottom else -1.0
    return float(min((sign * (top - at)).min(), (sign * (at - bottom)).min()))
