import numpy as np
import pytest

from sabagc.negfit import (TABLE_II, NegFit, NegFitError, cell_gain, fit_neg, g, shape_error_db, widest_span,
                           worst_error_db)

NEPER_DB = 20 * np.log10(np.e)


def shifted(region, centre):
    """Table II's G_n moved to approximate exp(-x) about x = centre (exp(-centre) G_n(x - centre))."""
    a, b, c, d, e, f = TABLE_II[region]
    scale = np.exp(-centre)
    return np.array([scale * (a - b * centre), scale * b, c, scale ** 2 * (d - e * centre + f * centre ** 2),
                     scale ** 2 * (e - 2 * f * centre), scale ** 2 * f])


def in_volts(coefficients, level, centre, scale):
    """g of (Vctrl - centre) / scale times level, written as g of Vctrl."""
    a, b, c, d, e, f = coefficients
    return (level * (a - b * centre / scale), level * b / scale, c * np.sign(level),
            level ** 2 * (d - e * centre / scale + f * centre ** 2 / scale ** 2),
            level ** 2 * (e / scale - 2 * f * centre / scale ** 2), level ** 2 * f / scale ** 2)


FIRST = shifted(1, -0.5) * [1.02, 1, 1, 1, 1, 1]
SECOND = shifted(2, 0.6)
VCTRL = np.linspace(0.5, 1.2, 43)


def known_curve(vm):
    x = (VCTRL - 0.8) / 0.15
    return 0.1 * np.where(VCTRL < vm, g(FIRST, x), g(SECOND, x))


def exponential(vctrl, scale, level=0.5):
    return level * np.exp(-(vctrl - 0.3) / scale)


@pytest.fixture(scope="module")
def exponential_fit():
    vctrl = np.linspace(0.3, 0.75, 41)
    return vctrl, fit_neg(vctrl, exponential(vctrl, 0.15), grid_points=91)


def test_table_ii_approximates_exp_minus_x_about_zero():
    for region in (1, 2):
        assert g(TABLE_II[region], 0.0) == pytest.approx(1.0, abs=0.01)
        slope = (g(TABLE_II[region], 1e-4) - g(TABLE_II[region], -1e-4)) / 2e-4
        assert slope == pytest.approx(-1.0, abs=0.02)


# the transition early and late in the sweep, between the points that the coarse search tries
@pytest.mark.parametrize("vm", [0.64, 0.875])
def test_fit_recovers_known_coefficients(vm):
    found = fit_neg(VCTRL, known_curve(vm), grid_points=81)
    assert found.worst_error_db < 1e-3
    spacing = VCTRL[1] - VCTRL[0]
    assert abs(found.vm - vm) <= spacing
    volts = found.in_volts()
    assert np.allclose(volts[1], in_volts(FIRST, 0.1, 0.8, 0.15), rtol=1e-4, atol=1e-6)
    assert np.allclose(volts[2], in_volts(SECOND, 0.1, 0.8, 0.15), rtol=1e-4, atol=1e-6)
    assert np.allclose(found.evaluate(VCTRL), known_curve(vm), rtol=1e-4)


def test_exact_exponential_spans_its_decibels(exponential_fit):
    vctrl, found = exponential_fit
    # three nepers over the sweep
    assert found.span_db == pytest.approx(3 * NEPER_DB, abs=0.1)
    assert (found.span_first, found.span_last) == (pytest.approx(0.3), pytest.approx(0.75))
    assert found.worst_error_db < 0.05
    assert found.floored == 0


def test_normalisation_follows_the_exponential(exponential_fit):
    vctrl, found = exponential_fit
    # x counts nepers from the middle of the span, so both regions sit near exp(-x)
    assert found.scale == pytest.approx(0.15, rel=1e-3)
    assert found.centre == pytest.approx(0.525, abs=1e-3)
    assert found.level == pytest.approx(exponential(0.525, 0.15), rel=1e-3)
    for region in (1, 2):
        assert found.coefficients[region][2] == TABLE_II[region][2]


def test_twice_the_slope_gives_twice_the_span(exponential_fit):
    vctrl, found = exponential_fit
    steeper = fit_neg(vctrl, exponential(vctrl, 0.075), grid_points=91)
    assert steeper.span_db == pytest.approx(2 * found.span_db, rel=0.01)


def test_negative_rising_curve_gives_the_same_span(exponential_fit):
    vctrl, found = exponential_fit
    curve = -exponential(vctrl, 0.15)[::-1]
    mirrored = fit_neg(vctrl, curve, grid_points=91)
    assert mirrored.span_db == pytest.approx(found.span_db, abs=0.1)
    assert np.allclose(mirrored.evaluate(vctrl), curve, rtol=1e-3)
    assert mirrored.level == pytest.approx(-found.level, rel=1e-3)
    assert mirrored.scale == pytest.approx(-found.scale, rel=1e-3)


@pytest.mark.parametrize("at", [3, 11])
def test_worst_error_is_in_decibels_and_skips_the_floor(at):
    measured = np.linspace(1.0, 0.01, 15)
    fitted = measured.copy()
    fitted[at] *= 10 ** (1.0 / 20)
    fitted[7] *= 10 ** (0.5 / 20)
    assert worst_error_db(fitted, measured, 0.005) == pytest.approx(1.0)
    # a 6 dB miss under the floor does not count
    fitted[14] *= 2
    assert worst_error_db(fitted, measured, 0.02) == pytest.approx(1.0)
    with pytest.raises(NegFitError):
        worst_error_db(fitted, measured, 2.0)


def test_zero_crossing_is_left_out_of_the_span():
    vctrl = np.linspace(0.3, 0.75, 41)
    curve = exponential(vctrl, 0.15) - 0.03
    crossing = 0.3 + 0.15 * np.log(0.5 / 0.03)
    found = fit_neg(vctrl, curve, floor=0.003, grid_points=91)
    assert found.floored > 0
    assert found.span_last < crossing
    assert np.all(np.abs(found.evaluate(np.linspace(found.span_first, found.span_last, 50))) >= 0.003)


@pytest.mark.parametrize("longer", ["first", "second"])
def test_widest_stretch_wins_on_either_side_of_a_zero(longer):
    # a gap of zeros splits two exponentials; the longer one holds the span
    vctrl = np.linspace(0, 1, 201)
    gap = 0.35 if longer == "second" else 0.65
    curve = np.where(np.abs(vctrl - gap) < 0.0175, 0.0, np.exp(-8 * vctrl))
    (width, first, last), floored = widest_span(vctrl, curve, 1e-6, 1.5)
    assert floored == 7
    if longer == "first":
        assert (first, last) == (0.0, pytest.approx(gap - 0.02))
    else:
        assert (first, last) == (pytest.approx(gap + 0.02), 1.0)
    assert width == pytest.approx(8 * NEPER_DB * (last - first), rel=1e-6)


def test_table_reads_like_table_ii(exponential_fit):
    _, found = exponential_fit
    lines = found.table().splitlines()
    assert [line.split()[0] for line in lines[2:]] == ["A_n", "B_n", "C_n", "D_n", "E_n", "F_n"]
    assert set(found.figures()) >= {"neg_span_db", "neg_fit_error_db", "neg_vm_v"}


# Table II's form at each region's own expansion point

# G(0) = 1 and G'(0) = -1 exactly, G1 with the root subtracted as in Table II
NORMAL = {1: (2.0, -1.25, -1.0, 1.0, -0.5, -0.25), 2: (-1.0, -1.5, 1.0, 4.0, 2.0, 1.0)}
# C (D F - E^2 / 4) / (2 D^1.5)
ORDER2 = {1: 0.15625, 2: 0.1875}
# expansion point, level and scale (V) of each region
PLACES = {1: (0.6, 0.3, 0.12), 2: (1.0, 0.05, 0.2)}


def in_fit_units(normal, expansion, level, scale, centre=0.8, fit_scale=0.15, fit_level=0.1):
    """level G((Vctrl - expansion) / scale) as g of the fit's x = (Vctrl - centre) / fit_scale, over fit_level."""
    a, b, c, d, e, f = normal
    offset, stretch, ratio = (centre - expansion) / scale, fit_scale / scale, level / fit_level
    return (ratio * (a + b * offset), ratio * b * stretch, c * np.sign(ratio),
            ratio ** 2 * (d + e * offset + f * offset ** 2), ratio ** 2 * (e + 2 * f * offset) * stretch,
            ratio ** 2 * f * stretch ** 2)


def known_fit(coefficients=None, vm=0.75, first=0.45, last=1.25):
    if coefficients is None:
        coefficients = {region: in_fit_units(NORMAL[region], *PLACES[region]) for region in (1, 2)}
    return NegFit(coefficients, vm, 0.8, 0.15, 0.1, 0.0, 20.0, first, last, 0)


@pytest.mark.parametrize("region", [1, 2])
def test_published_form_gives_back_known_coefficients(region):
    expansion, level, scale = PLACES[region]
    normal, found_level, found_scale, order2 = known_fit().published(region, expansion)
    assert np.allclose(normal, NORMAL[region], rtol=1e-9, atol=1e-12)
    assert (found_level, found_scale) == (pytest.approx(level), pytest.approx(scale))
    assert order2 == pytest.approx(ORDER2[region])


def test_published_form_is_g_normalised_at_its_point():
    fit = known_fit()
    for region, (expansion, level, scale) in PLACES.items():
        normal, found_level, found_scale, _ = fit.published(region, expansion)
        vctrl = expansion + scale * np.linspace(-0.3, 0.3, 7)
        x = (vctrl - fit.centre) / fit.scale
        assert np.allclose(found_level * g(normal, (vctrl - expansion) / found_scale),
                           fit.level * g(fit.coefficients[region], x), rtol=1e-9)


def test_published_figures_name_region_and_coefficient():
    figures = known_fit().figures()
    # each region's part of the span, 0.45 to 0.75 V and 0.75 to 1.25 V, has its middle at its point
    for region, (expansion, level, scale) in PLACES.items():
        prefix = f"neg_region{region}"
        assert [figures[f"{prefix}_{name}"] for name in "abcdef"] == pytest.approx(NORMAL[region])
        assert figures[f"{prefix}_order2"] == pytest.approx(ORDER2[region])
        assert figures[f"{prefix}_expansion_v"] == pytest.approx(expansion)
        assert figures[f"{prefix}_level_v"] == pytest.approx(level)
        assert figures[f"{prefix}_scale_v"] == pytest.approx(scale)


def test_root_taken_with_the_other_sign_reads_the_same():
    coefficients = {}
    for region in (1, 2):
        a, b, c, d, e, f = in_fit_units(NORMAL[region], *PLACES[region])
        coefficients[region] = (a, b, -c, -d, -e, -f)
    fit = known_fit(coefficients)
    for region in (1, 2):
        assert np.allclose(fit.published(region, PLACES[region][0])[0], NORMAL[region], rtol=1e-9)


def test_exponential_reads_as_exp_minus_x(exponential_fit):
    _, found = exponential_fit
    figures = found.figures()
    for region in (1, 2):
        prefix = f"neg_region{region}"
        assert figures[f"{prefix}_scale_v"] == pytest.approx(0.15, rel=0.02)
        assert figures[f"{prefix}_level_v"] == pytest.approx(exponential(figures[f"{prefix}_expansion_v"], 0.15),
                                                            rel=0.01)
        assert figures[f"{prefix}_order2"] == pytest.approx(0.5, abs=0.05)
    assert figures["neg_region1_expansion_v"] < found.vm < figures["neg_region2_expansion_v"]


def test_mirrored_curve_reads_with_its_signs(exponential_fit):
    vctrl, found = exponential_fit
    mirrored = fit_neg(vctrl, -exponential(vctrl, 0.15)[::-1], grid_points=91).figures()
    # a pure exponential leaves A to F free along a valley, so only what the curve fixes is compared
    for region in (1, 2):
        prefix = f"neg_region{region}"
        assert mirrored[f"{prefix}_scale_v"] == pytest.approx(-0.15, rel=0.02)
        assert mirrored[f"{prefix}_level_v"] < 0
        assert mirrored[f"{prefix}_order2"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("garbled", ["rising", "flat", "not_a_number", "five", "below", "above", "no_region"])
def test_garbled_fit_has_no_published_form(garbled):
    coefficients = {region: in_fit_units(NORMAL[region], *PLACES[region]) for region in (1, 2)}
    vm = 0.75
    if garbled == "rising":
        a, b, c, d, e, f = coefficients[2]
        coefficients[2] = (a, -b, c, d, -e, f)
    elif garbled == "flat":
        coefficients[2] = (0.5, 0.0, 1.0, 0.25, 0.0, 0.0)
    elif garbled == "not_a_number":
        coefficients[1] = (*coefficients[1][:5], np.nan)
    elif garbled == "five":
        coefficients[1] = coefficients[1][:5]
    elif garbled == "below":
        vm = 0.4
    elif garbled == "above":
        vm = 1.3
    elif garbled == "no_region":
        del coefficients[2]
    fit = known_fit(coefficients, vm)
    with pytest.raises(NegFitError):
        fit.figures()


@pytest.mark.parametrize("vctrl, vyx", [
    ([], []),
    (np.linspace(0, 1, 30), np.ones(29)),
    (np.linspace(0, 1, 30), np.where(np.arange(30) == 7, np.nan, 1.0)),
    (np.linspace(0, 1, 30)[::-1], np.exp(-np.linspace(0, 1, 30))),
    (np.linspace(0, 1, 10), np.exp(-np.linspace(0, 1, 10))),
    (np.linspace(0, 1, 30), np.zeros(30)),
])
def test_garbled_curve_fails(vctrl, vyx):
    with pytest.raises(NegFitError):
        fit_neg(vctrl, vyx)


def test_bad_floor_fails():
    vctrl = np.linspace(0.3, 0.75, 41)
    with pytest.raises(NegFitError):
        fit_neg(vctrl, exponential(vctrl, 0.15), floor=0.0)


# gain through the Gilbert cells

class Exponential:
    """A NEG whose Vyx is exactly level exp(-(Vctrl - 0.3) / scale)."""

    def __init__(self, scale, level=0.5):
        self.scale, self.level = scale, level

    def evaluate(self, vctrl):
        return exponential(np.asarray(vctrl, float), self.scale, self.level)


CODES = list(range(0, 256, 8)) + [255]
LINEAR_IDAC = {code: 0.3 + 0.45 * code / 255 for code in CODES}


def test_two_cells_are_twice_as_steep_as_the_neg():
    found = cell_gain(Exponential(0.15), LINEAR_IDAC)
    # Vyx falls by 0.45 / 0.15 nepers over the codes, so two cells fall 2 x 3 x 8.69 dB
    assert found.span_db == pytest.approx(2 * 3 * NEPER_DB, rel=1e-6)
    assert (found.span_first, found.span_last) == (0, 255)
    slope = np.polyfit(found.codes, found.gains_db, 1)[0]
    assert slope == pytest.approx(-2 * NEPER_DB * 0.45 / 0.15 / 255, rel=1e-6)
    assert cell_gain(Exponential(0.15), LINEAR_IDAC, cells=1).span_db == pytest.approx(3 * NEPER_DB, rel=1e-6)


def test_cell_gain_from_a_fitted_neg(exponential_fit):
    vctrl, fitted = exponential_fit
    idac = {code: vctrl[0] + (vctrl[-1] - vctrl[0]) * code / 255 for code in CODES}
    found = cell_gain(fitted, idac)
    assert found.span_db == pytest.approx(2 * fitted.span_db, rel=0.02)


def test_gain_under_the_floor_is_left_out():
    idac = {code: 0.3 + 1.6 * code / 255 for code in CODES}
    found = cell_gain(Exponential(0.15), idac)
    assert np.isnan(found.gains_db[-1]) and not np.isnan(found.gains_db[0])
    assert found.span_last < 255


@pytest.mark.parametrize("idac", [{}, {0: 0.3}, {0: 0.3, 8: np.nan, 16: 0.4}, [0.3, 0.4], {0: 0.3, 8: "high"}])
def test_garbled_idac_map_fails(idac):
    with pytest.raises(NegFitError):
        cell_gain(Exponential(0.15), idac)


def test_shape_error_after_the_best_offset():
    measured = np.array([40.0, 30.0, 20.0, 10.0])
    assert shape_error_db(measured + 7.0, measured) == pytest.approx(0.0)
    assert shape_error_db(measured + [7.0, 7.0, 7.0, 8.0], measured) == pytest.approx(0.5)
    assert shape_error_db(measured + [8.0, 7.0, 7.0, 7.0], measured) == pytest.approx(0.5)
    assert shape_error_db(measured + [7.0, np.nan, 7.0, 9.0], measured) == pytest.approx(1.0)


def test_shape_error_of_garbled_gains_fails():
    with pytest.raises(NegFitError):
        shape_error_db([1.0, 2.0], [1.0, np.nan])
    with pytest.raises(NegFitError):
        shape_error_db([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(NegFitError):
        shape_error_db([np.nan, np.nan, 3.0], [1.0, 2.0, 3.0])
