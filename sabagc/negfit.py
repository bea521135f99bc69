"""Dual Taylor-series fit of the NEG's control curve and the dB-linear span that it gives."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from . import dblinear

# Normalised coefficients A to F of G1 and G2, Table II of "A Wideband Inductorless dB-Linear Automatic Gain
# Control Amplifier Using a Single-Branch Negative Exponential Generator for Wireline Applications", Section III.
TABLE_II = {1: (1.8, -1.15, -1.0, 0.64, -0.22, -0.37),
            2: (-1.95, -2.74, 1.0, 8.73, 10.2, 7.6)}
NAMES = "ABCDEF"
FLOOR = 1e-3                  # volts of Vyx below which the dB curve means nothing
TOLERANCE = 1.5
GRID_POINTS = 361
LEAST_POINTS = 8              # each region fits five coefficients
COARSE = 16
NORMALISING_POINTS = 121
# A nearly degenerate fit creeps along a flat valley, so the search caps each fit and
# only the chosen one runs on.
EVALUATIONS = 100
POLISH = 1000
CELLS = 2                     # Gilbert cells in the VGA, each with its gain linear in Vyx


class NegFitError(ValueError):
    pass


def g(coefficients, x):
    """a + b x + c sqrt(d + e x + f x^2).

    Where the root's argument q goes negative, the root becomes -sqrt(-q). That
    keeps g continuous and gives the fit a slope to follow back, where a root
    held at zero would leave it stuck.
    """
    a, b, c, d, e, f = coefficients
    inner = d + e * x + f * x * x
    return a + b * x + c * np.sign(inner) * np.sqrt(np.abs(inner))


def _shifted(region, centre):
    """Table II's G_n moved to approximate exp(-x) about x = centre instead of 0.

    exp(-centre) G_n(x - centre) is still of the form g, with C unchanged.
    """
    a, b, c, d, e, f = TABLE_II[region]
    scale = np.exp(-centre)
    return np.array([scale * (a - b * centre), scale * b, c, scale ** 2 * (d - e * centre + f * centre ** 2),
                     scale ** 2 * (e - 2 * f * centre), scale ** 2 * f])


def _fit_region(region, x, target, weight, start=None, evaluations=EVALUATIONS):
    """Least-squares g on one region, C held at Table II's +-1, from Table II moved to the region's centre.

    C, D, E and F scale together, so C is fixed to make the fit unique.
    """
    if start is None:
        start = _shifted(region, (x[0] + x[-1]) / 2)
    sign = start[2]

    def misfit(free):
        return (g(np.insert(free, 2, sign), x) - target) * weight

    def slopes(free):
        d, e, f = free[2:]
        root = np.sqrt(np.abs(d + e * x + f * x * x))
        inner = np.divide(sign / 2, root, where=root > 0, out=np.zeros_like(x))
        return np.column_stack([np.ones_like(x), x, inner, inner * x, inner * x * x]) * weight[:, None]

    found = least_squares(misfit, np.delete(start, 2), slopes, method="lm", x_scale="jac", max_nfev=evaluations)
    return np.insert(found.x, 2, sign), found.cost


def widest_span(vctrl, vyx, floor, tolerance):
    """Widest dB-linear span of 20 log10|vyx| and its ends, each window inside one stretch of |vyx| >= floor.

    Returns (span_db, first, last) and the count of points under floor.
    """
    best = (0.0, vctrl[0], vctrl[0])
    above = np.abs(vyx) >= floor
    edges = np.flatnonzero(np.diff(np.concatenate([[0], above.astype(int), [0]])))
    for first, last in zip(edges[::2], edges[1::2]):
        if last - first >= 2:
            found = dblinear.span(vctrl[first:last], 20 * np.log10(np.abs(vyx[first:last])), tolerance)
            if found[0] > best[0]:
                best = found
    return best, int(np.count_nonzero(~above))


def worst_error_db(fitted, measured, floor):
    """Largest difference of 20 log10|Vyx| between fit and data where the data's |Vyx| is at least floor."""
    fitted, measured = np.asarray(fitted, float), np.asarray(measured, float)
    kept = np.abs(measured) >= floor
    if not kept.any():
        raise NegFitError(f"every Vyx is under the floor of {floor} V")
    ratio = np.maximum(np.abs(fitted[kept]), 1e-12) / np.abs(measured[kept])
    return float(np.abs(20 * np.log10(ratio)).max())


@dataclass
class NegFit:
    """Vyx = level G1(x) below vm and level G2(x) from vm on, with x = (Vctrl - centre) / scale.

    centre and scale come from the best exponential line through the data's own
    dB-linear stretch, so G1 and G2 approximate exp(-x) as in Table II.
    coefficients maps 1 and 2 to (A, B, C, D, E, F). worst_error_db is the
    largest difference of 20 log10|Vyx| between fit and data at the data
    points with |Vyx| at least floor. span_db runs from span_first to
    span_last (V). floored counts the grid points left out of the span because
    the fitted |Vyx| is under floor there.
    """
    coefficients: dict
    vm: float
    centre: float
    scale: float
    level: float
    worst_error_db: float
    span_db: float
    span_first: float
    span_last: float
    floored: int

    def evaluate(self, vctrl):
        vctrl = np.asarray(vctrl, float)
        x = (vctrl - self.centre) / self.scale
        return self.level * np.where(vctrl < self.vm, g(self.coefficients[1], x), g(self.coefficients[2], x))

    def in_volts(self):
        """Each region's (a, b, c, d, e, f) of g on Vctrl itself, |c| = 1, whatever the normalisation."""
        found = {}
        for region, (a, b, c, d, e, f) in self.coefficients.items():
            shift, scale, level = self.centre, self.scale, self.level
            found[region] = (level * (a - b * shift / scale), level * b / scale, c * np.sign(level),
                             level ** 2 * (d - e * shift / scale + f * shift ** 2 / scale ** 2),
                             level ** 2 * (e / scale - 2 * f * shift / scale ** 2), level ** 2 * f / scale ** 2)
        return found

    def expansion_points(self):
        """Each region's expansion point (V), the middle of its part of the dB-linear span."""
        parts = {1: (self.span_first, min(self.vm, self.span_last)), 2: (max(self.vm, self.span_first), self.span_last)}
        points = {}
        for region, (first, last) in parts.items():
            if not np.isfinite(first) or not np.isfinite(last) or last <= first:
                raise NegFitError(f"region {region} has no part in the dB-linear span "
                                  f"({self.span_first:.4g} to {self.span_last:.4g} V, vm {self.vm:.4g} V)")
            points[region] = (first + last) / 2
        return points

    def published(self, region, expansion):
        """The region's curve in Table II's form, normalised at its own expansion point (V).

        Vyx = level G((Vctrl - expansion) / scale) with G(u) = A + B u + C sqrt(D + E u + F u^2), G(0) = 1
        and G'(0) = -1, as equation 5 of the paper. The root's argument is made positive at the expansion
        point, which flips C, D, E and F together and leaves G unchanged. Returns (A, B, C, D, E, F), level
        (V) and scale (V of Vctrl a neper), and order2, the second-order Taylor coefficient of G at 0
        (exp(-u) gives 0.5).
        """
        if region not in self.coefficients:
            raise NegFitError(f"the fit has no region {region}")
        coefficients = np.asarray(self.coefficients[region], float)
        values = [*coefficients, expansion, self.centre, self.scale, self.level]
        if coefficients.shape != (6,) or not np.all(np.isfinite(values)) or self.scale == 0:
            raise NegFitError(f"region {region} of the fit is not a set of six finite coefficients")
        a, b, c, d, e, f = coefficients
        point = (expansion - self.centre) / self.scale
        inner = d + e * point + f * point ** 2
        if inner == 0:
            raise NegFitError(f"region {region}'s root has no slope at {expansion:.4g} V")
        value = g(coefficients, point)
        slope = b + c * (e + 2 * f * point) / (2 * np.sqrt(abs(inner)))
        if value == 0 or not np.isfinite(slope) or slope / value >= 0:
            raise NegFitError(f"region {region} does not fall like exp(-x) at {expansion:.4g} V "
                              f"(g {value:.4g}, slope {slope:.4g})")
        rate = -slope / value
        side = np.sign(inner)
        normal = (float((a + b * point) / value), float(b / (rate * value)), float(c * side * np.sign(value)),
                  float(side * inner / value ** 2), float(side * (e + 2 * f * point) / (rate * value ** 2)),
                  float(side * f / (rate * value) ** 2))
        _, _, C, D, E, F = normal
        order2 = C * (D * F - E ** 2 / 4) / (2 * D ** 1.5)
        return normal, float(self.level * value), float(self.scale / rate), float(order2)

    def published_figures(self):
        """Table II's coefficients of each region at its own expansion point, with that point, level and scale."""
        found = {}
        for region, expansion in self.expansion_points().items():
            normal, level, scale, order2 = self.published(region, expansion)
            prefix = f"neg_region{region}"
            found |= {f"{prefix}_{name.lower()}": value for name, value in zip(NAMES, normal)}
            found |= {f"{prefix}_order2": order2, f"{prefix}_expansion_v": expansion,
                      f"{prefix}_level_v": level, f"{prefix}_scale_v": scale}
        return found

    def table(self):
        """The coefficients at each region's expansion point, laid out as Table II."""
        points = self.expansion_points()
        columns = {region: self.published(region, point)[0] for region, point in points.items()}
        lines = [f"{'':4}{'G1(x)':>10}{'G2(x)':>10}",
                 f"{'at':4}{points[1]:9.4g}V{points[2]:9.4g}V"]
        for place, name in enumerate(NAMES):
            lines.append(f"{name}_n {columns[1][place]:10.4g}{columns[2][place]:10.4g}")
        return "\n".join(lines)

    def figures(self):
        return {"neg_span_db": self.span_db, "neg_fit_error_db": self.worst_error_db, "neg_vm_v": self.vm,
                "neg_span_first_v": self.span_first, "neg_span_last_v": self.span_last} | self.published_figures()


def fit_neg(vctrl, vyx, floor=FLOOR, tolerance=TOLERANCE, grid_points=GRID_POINTS):
    """Fit G1 and G2 and the transition vm to a dc sweep of Vyx = Vy - Vx against Vctrl (V).

    Each region is fitted on its own by least squares on the relative error,
    which is the dB error in small. Points under floor weigh as if they were at
    floor. vm is searched over the data points, coarsely first and then point by
    point around the best, and is placed where G1 and G2 cross between the two
    points, or halfway. The span is that of 20 log10|Vyx_fit| on grid_points
    across the sweep within tolerance dB of a line, because the Gilbert cells'
    gain follows Vyx. Where the fitted |Vyx| falls under floor (Vyx crossing
    zero) the grid points are left out and no window spans them.
    """
    vctrl, vyx = np.asarray(vctrl, float), np.asarray(vyx, float)
    if vctrl.ndim != 1 or vctrl.shape != vyx.shape:
        raise NegFitError("vctrl and vyx must be two equal 1-D arrays")
    if len(vctrl) < 2 * LEAST_POINTS:
        raise NegFitError(f"{len(vctrl)} points are too few, give {2 * LEAST_POINTS} or more")
    if not np.all(np.isfinite(vctrl)) or not np.all(np.isfinite(vyx)):
        raise NegFitError("a control voltage or a Vyx is not a number")
    if np.any(np.diff(vctrl) <= 0):
        raise NegFitError("vctrl must rise")
    if not np.isfinite(floor) or floor <= 0:
        raise NegFitError(f"the floor must be a positive voltage, not {floor}")

    # normalisation from the data's own exponential line
    even = np.linspace(vctrl[0], vctrl[-1], min(NORMALISING_POINTS, len(vctrl)))
    (width, first, last), _ = widest_span(even, np.interp(even, vctrl, vyx), floor, tolerance)
    inside = (vctrl >= first) & (vctrl <= last) & (np.abs(vyx) >= floor)
    if width <= 0 or np.count_nonzero(inside) < 2:
        raise NegFitError("the curve has no dB-linear stretch to normalise on")
    slope, intercept = np.polyfit(vctrl[inside], np.log(np.abs(vyx[inside])), 1)
    centre = (first + last) / 2
    scale = -1 / slope
    level = np.sign(np.interp(centre, vctrl, vyx)) * np.exp(intercept + slope * centre)
    x, target = (vctrl - centre) / scale, vyx / level
    weight = 1 / np.maximum(np.abs(target), floor / abs(level))

    # transition: coarse search, then point by point around the best
    fits = {}

    def cost(split, starts=(None, None)):
        if split not in fits:
            below = _fit_region(1, x[:split], target[:split], weight[:split], starts[0])
            above = _fit_region(2, x[split:], target[split:], weight[split:], starts[1])
            fits[split] = (below[1] + above[1], below[0], above[0])
        return fits[split][0]

    splits = np.unique(np.linspace(LEAST_POINTS, len(x) - LEAST_POINTS, COARSE).round().astype(int))
    coarse = min(splits, key=cost)
    # the fine search starts from the best coarse fit
    step = int(np.max(np.diff(splits))) if len(splits) > 1 else 0
    fine = range(max(LEAST_POINTS, coarse - step), min(len(x) - LEAST_POINTS, coarse + step) + 1)
    best = min(fine, key=lambda split: cost(split, fits[coarse][1:]))
    first_region = _fit_region(1, x[:best], target[:best], weight[:best], fits[best][1], POLISH)[0]
    second_region = _fit_region(2, x[best:], target[best:], weight[best:], fits[best][2], POLISH)[0]

    def gap(point):
        return g(first_region, point) - g(second_region, point)

    if gap(x[best - 1]) * gap(x[best]) < 0:
        vm = centre + scale * brentq(gap, *sorted((x[best - 1], x[best])))
    else:
        vm = (vctrl[best - 1] + vctrl[best]) / 2

    result = NegFit({1: tuple(first_region), 2: tuple(second_region)}, vm, centre, scale, level,
                    0.0, 0.0, vctrl[0], vctrl[0], 0)

    # fit error and span
    result.worst_error_db = worst_error_db(result.evaluate(vctrl), vyx, floor)
    grid = np.linspace(vctrl[0], vctrl[-1], grid_points)
    (result.span_db, result.span_first, result.span_last), result.floored = widest_span(
        grid, result.evaluate(grid), floor, tolerance)
    return result


# Gain through the Gilbert cells

@dataclass
class CellGain:
    """Gain against code that a fitted NEG predicts through the VGA's cells, in dB about an unknown G0.

    span_db is its widest dB-linear span, from span_first to span_last (codes).
    """
    codes: np.ndarray
    gains_db: np.ndarray
    span_db: float
    span_first: float
    span_last: float


def cell_gain(neg, vctrl_by_code, cells=CELLS, floor=FLOOR, tolerance=TOLERANCE):
    """Gain against code, G0 + cells x 20 log10|Vyx(Vctrl(code))|, from the fitted NEG and the idac's map.

    In the paper's Section IV-A the level shifter gives Vcpn = sqrt(K45/K67) Vyx (equation 20) and a
    Gilbert cell's gain is linear in Vcpn (equation 24), so each cell adds 20 log10|Vyx| and two cells
    in cascade are twice as steep in dB as the NEG. G0 holds the cells' device constants and the fixed
    gain of the term, pa1 and pa2. The NEG alone cannot give it, so it is left at 0 and only the shape
    is compared with the transistor gain.

    The transistor gain departs from this shape in three ways. Near the ends of the code range a tail
    reaches its knee (its device leaves saturation, or its gate drive is set by a PMOS at the rail rather
    than by Vcpn), so the gain flattens where Vyx still moves. Equations 18 to 24 are square law, while
    the short input devices run near moderate inversion and velocity saturation, so gm grows more slowly
    than the root of the tail current and the gain is not exactly linear in Vcpn. And the pa's gain is
    fixed only while its input common mode is, and the VGA's output common mode moves a little with the
    tail currents, which tilts the measured curve.

    vctrl_by_code maps codes to Vctrl (V). Codes whose |Vyx| is under floor get no gain and are left out
    of the span as in fit_neg, so no window spans a zero of Vyx.
    """
    if not isinstance(vctrl_by_code, dict) or len(vctrl_by_code) < 2:
        raise NegFitError("give Vctrl at two codes or more")
    try:
        codes = np.array(sorted(vctrl_by_code), float)
        vctrl = np.array([vctrl_by_code[code] for code in sorted(vctrl_by_code)], float)
    except (TypeError, ValueError):
        raise NegFitError("the idac's map must hold numbers") from None
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(vctrl)):
        raise NegFitError("a code or a Vctrl of the idac's map is not a number")
    if int(cells) != cells or cells < 1:
        raise NegFitError(f"the VGA must have a whole number of cells, not {cells}")
    vyx = np.asarray(neg.evaluate(vctrl), float)
    if vyx.shape != vctrl.shape or not np.all(np.isfinite(vyx)):
        raise NegFitError("the fitted NEG gives no Vyx at some Vctrl of the idac's map")
    gains = cells * 20 * np.log10(np.maximum(np.abs(vyx), 1e-300))

    # each window inside one stretch of |Vyx| >= floor
    best = (0.0, codes[0], codes[0])
    above = np.abs(vyx) >= floor
    edges = np.flatnonzero(np.diff(np.concatenate([[0], above.astype(int), [0]])))
    for first, last in zip(edges[::2], edges[1::2]):
        if last - first >= 2:
            found = dblinear.span(codes[first:last], gains[first:last], tolerance)
            if found[0] > best[0]:
                best = found
    gains[~above] = np.nan
    return CellGain(codes, gains, *best)


def shape_error_db(predicted, measured):
    """Largest difference between two gain curves on the same codes after the best constant offset (dB).

    The best offset for the largest difference is the middle of the differences' range. Codes where
    the prediction has no gain are left out.
    """
    predicted, measured = np.asarray(predicted, float), np.asarray(measured, float)
    if predicted.ndim != 1 or predicted.shape != measured.shape:
        raise NegFitError("the predicted and measured gains must be two equal 1-D arrays")
    if not np.all(np.isfinite(measured)):
        raise NegFitError("a measured gain is not a number")
    difference = predicted - measured
    difference = difference[np.isfinite(difference)]
    if len(difference) < 2:
        raise NegFitError("fewer than two codes carry a predicted gain")
    return float((difference.max() - difference.min()) / 2)

