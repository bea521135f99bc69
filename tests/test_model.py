import numpy as np
import pytest

from sabagc import model, plant, training
from sabagc.model import ModelError, row_limit, settle_clocks, slicer_noise
from sabagc.training import Result
from sabagc.runs import integration
from test_runs import TIME, VDD, slicer


# slicer noise

def test_slicer_noise_known_answer():
    assert slicer_noise(1e-3, 50e-12, 300) == pytest.approx(0.576e-3, abs=0.5e-6)


def test_slicer_noise_scales_as_the_root_of_kt_over_gm_t():
    base = slicer_noise(1e-3, 50e-12, 300)
    assert slicer_noise(2e-3, 50e-12, 300) == pytest.approx(base / np.sqrt(2))
    assert slicer_noise(1e-3, 25e-12, 300) == pytest.approx(base * np.sqrt(2))
    assert slicer_noise(1e-3, 50e-12, 600) == pytest.approx(base * np.sqrt(2))


def test_slicer_noise_from_a_threshold_run():
    # gm rises to 2 mS over a 50 ps integration, so its mean there is 1 mS
    seconds, siemens = integration(TIME, *slicer(seconds=50e-12, gm_top=2e-3), VDD)
    assert slicer_noise(siemens, seconds, 300) == pytest.approx(0.576e-3, rel=0.01)


@pytest.mark.parametrize("values", [(0.0, 50e-12, 300), (1e-3, -50e-12, 300), (1e-3, 50e-12, np.nan)])
def test_slicer_noise_needs_positive_figures(values):
    with pytest.raises(ModelError):
        slicer_noise(*values)


# sign-off limits

def config(tmp_path, main, limits=None):
    if limits is not None:
        (tmp_path / "limits.toml").write_text(limits)
    path = tmp_path / "lane.toml"
    path.write_text(main)
    return path


ROW = '[[spec]]\nname = "offset_trimmed"\nfigure = "slicer_offset.offset_trimmed_mv"\n'


def test_row_limit_through_include(tmp_path):
    path = config(tmp_path, 'include = "limits.toml"\n', ROW + 'max = 10\nunit = "mV"\n')
    assert row_limit("offset_trimmed", "mV", path, tmp_path) == 10.0
    path = config(tmp_path, 'include = ["limits.toml"]\n')
    assert row_limit("offset_trimmed", "mV", path, tmp_path) == 10.0


def test_project_limits():
    assert model.offset_limit_mv() == 2.0
    assert row_limit("offset_trimmed", "mV") == 10.0


@pytest.mark.parametrize("limits, message", [
    ('[[spec]]\nname = "offset_untrimmed"\nmax = 10\nunit = "mV"\n', "no offset_trimmed row"),
    (ROW + 'unit = "mV"\n', "must hold a max in mV"),
    (ROW + 'max = 10\nunit = "uV"\n', "must hold a max in mV"),
    (ROW + 'max = "ten"\nunit = "mV"\n', "must hold a max in mV"),
    (ROW + 'max = 10\nunit = "mV\n', "cannot read"),
])
def test_row_limit_failures(tmp_path, limits, message):
    path = config(tmp_path, 'include = "limits.toml"\n', limits)
    with pytest.raises(ModelError, match=message):
        row_limit("offset_trimmed", "mV", path, tmp_path)


def test_row_limit_with_a_missing_include_fails(tmp_path):
    path = config(tmp_path, 'include = "gone.toml"\n')
    with pytest.raises(ModelError, match="cannot read"):
        row_limit("offset_trimmed", "mV", path, tmp_path)


def test_row_given_twice_fails(tmp_path):
    path = config(tmp_path, 'include = "limits.toml"\n' + ROW + 'max = 12\nunit = "mV"\n', ROW + 'max = 10\nunit = "mV"\n')
    with pytest.raises(ModelError, match="2 offset_trimmed rows"):
        row_limit("offset_trimmed", "mV", path, tmp_path)


# training row

def case(settle_words, words=2000, settled=True, swing=300.0, line=60.0):
    return Result(name="train_60", ready=settled, agc_settled=settled, settle_words=settle_words, agc_timeout=False,
                  cal_fail=False, code=56, trim_a=34, trim_b=34, s_final_mvppd=swing, trace=[], prbs_lock=True,
                  errors=0, words=words, line_mvppd=line)


@pytest.mark.parametrize("order", [1, -1])
def test_settle_clocks_is_the_slowest_case_in_either_order(order):
    assert settle_clocks([case(706), case(994), case(310)][::order]) == 994


def test_an_unsettled_case_fails_the_row_however_early_it_stopped():
    # a failed case stops 256 words after its flag, so its own count is short
    results = [case(706), case(None, words=450, settled=False), case(994)]
    assert settle_clocks(results) == training.Case.max_words > 4096
    assert settle_clocks([case(706), case(None, words=20000, settled=False)]) == 20000


def test_settle_clocks_needs_a_case():
    with pytest.raises(ModelError):
        settle_clocks([])


# the training sweep and its regulated swing

def test_sweep_is_log_spaced_with_both_ends():
    swings = model.sweep_swings(40, 0.060, 0.800)
    assert len(swings) == 40
    assert swings[0] == pytest.approx(0.060) and swings[-1] == pytest.approx(0.800)
    ratios = np.diff(np.log(swings))
    assert np.allclose(ratios, np.log(0.800 / 0.060) / 39)


@pytest.mark.parametrize("count, least, largest", [(1, 0.06, 0.8), (40, 0.8, 0.06), (40, 0.0, 0.8)])
def test_a_sweep_without_two_rising_ends_fails(count, least, largest):
    with pytest.raises(ModelError):
        model.sweep_swings(count, least, largest)


@pytest.mark.parametrize("order", [1, -1])
def test_regulated_extremes_in_either_order(order):
    results = [case(700, swing=301.0, line=60.0), case(800, swing=244.0, line=749.0), case(900, swing=312.0, line=78.0)]
    (low, low_line), (high, high_line) = model.regulated_extremes(results[::order])
    assert (low, low_line) == (244.0, 749.0)
    assert (high, high_line) == (312.0, 78.0)


def test_an_unsettled_case_counts_where_it_stopped():
    results = [case(700, swing=301.0, line=60.0), case(None, settled=False, swing=120.0, line=700.0)]
    assert model.regulated_extremes(results) == ((120.0, 700.0), (301.0, 60.0))


@pytest.mark.parametrize("swing", [float("nan"), 0.0])
def test_a_garbled_final_swing_fails(swing):
    with pytest.raises(ModelError):
        model.regulated_extremes([case(700, swing=swing)])


def test_regulated_extremes_need_a_case():
    with pytest.raises(ModelError):
        model.regulated_extremes([])


def test_sweep_file_holds_every_case(tmp_path):
    path = tmp_path / "sweep.csv"
    model.write_sweep([case(700, swing=301.0, line=60.0), case(None, settled=False, line=800.0)], path)
    lines = path.read_text().splitlines()
    assert lines[0] == "line_mvppd,settle_words,code,s_final_mvppd,ready"
    assert lines[1] == "60,700,56,301,1"
    assert lines[2] == "800,,56,300,0"


# what one code costs the eye

class Budget:
    # V - I - X = 120 mV opening, of which O and N take 40
    s_mv, v_mv, i_mv, x_mv, eye_mv, eye_pct = 300.0, 200.0, 30.0, 50.0, 80.0, 80.0 / 300.0 * 100


def test_one_code_cost_known_answer():
    # 0.2 dB a code: V, I and X fall by that step and O + N = 40 mV stays
    gains = {0: 20.0, 8: 18.4, 255: -20.0}
    step, cost = model.one_code_cost(gains, 0, Budget())
    assert step == pytest.approx(0.2)
    ratio = 10 ** (-0.2 / 20)
    assert cost == pytest.approx(Budget.eye_pct - 100 * (120 * ratio - 40) / (300 * ratio))
    assert 0.3 < cost < 0.4


def test_one_code_cost_is_zero_when_o_and_n_are_zero():
    class Clean(Budget):
        eye_mv, eye_pct = 120.0, 40.0
    assert model.one_code_cost({0: 20.0, 8: 18.4, 255: -20.0}, 0, Clean())[1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("code", [255, -1])
def test_one_code_cost_needs_a_code_below_the_last(code):
    with pytest.raises(ModelError):
        model.one_code_cost({0: 20.0, 255: -20.0}, code, Budget())


def test_one_code_cost_fails_on_a_rising_gain():
    with pytest.raises(ModelError, match="rises"):
        model.one_code_cost({0: 18.0, 8: 20.0, 255: -20.0}, 0, Budget())


# the gain range's step

LOW = {0: 11.5, 8: 11.0, 16: 10.0, 255: -20.0}


def test_range_step_known_answer():
    assert model.range_step(LOW, {0: 18.5, 8: 17.5, 16: 16.0, 255: -18.0}, [0, 8, 16, 255]) == [7.0, 6.5, 6.0, 2.0]


def test_range_step_interpolates_between_measured_codes():
    # steps of 7 dB at code 0 and 2 dB at code 255, so 6.843 dB at code 8
    step = model.range_step(LOW, {0: 18.5, 255: -18.0}, [0, 8, 255])
    assert step == pytest.approx([7.0, 7.0 - 5.0 * 8 / 255, 2.0])


@pytest.mark.parametrize("high", [{0: 18.5, 8: 10.0, 255: -18.0}, {0: 18.5, 8: float("nan"), 255: -18.0}])
def test_a_range_that_does_not_raise_the_gain_fails(high):
    with pytest.raises(ModelError, match="code 8"):
        model.range_step(LOW, high, [0, 8, 255])


def test_high_range_codes_must_be_in_the_low_table():
    with pytest.raises(ModelError, match="does not"):
        model.range_step({0: 11.5, 255: -20.0}, {0: 18.5, 8: 17.5, 255: -18.0}, [0, 255])


def test_high_range_codes_must_span_the_table():
    with pytest.raises(ModelError, match="do not span"):
        model.range_step(LOW, {0: 18.5, 16: 16.0}, [0, 8, 16, 255])


# the lane bench's cut plant

def synthetic_gains(corner, codes, name, range_hi):
    return {code: 16.4 - 0.17 * code + range_hi * (4.0 - 0.005 * code) for code in codes}


def measured(monkeypatch, top=model.TABLE_CODES[-1]):
    monkeypatch.setattr(model.runs, "gain_table", synthetic_gains)
    found = model.Model(corner=None)
    found.measure_gains(model.InOrder(), top, parts=1)
    found.reference = 58
    found.swings = ((0.060, 0.800), [0.062, 0.790], [(58, 0.3), (158, 0.29)])
    return found


def test_a_cut_gain_table_holds_its_top_above_it(monkeypatch):
    whole, cut = measured(monkeypatch), measured(monkeypatch, model.LANE_TOP)
    assert max(cut.gains) == model.LANE_TOP == cut.top and max(whole.gains) == 255
    below = [index for index, code in enumerate(model.TABLE_CODES) if code <= model.LANE_TOP]
    above = [index for index, code in enumerate(model.TABLE_CODES) if code > model.LANE_TOP]
    assert [cut.step[index] for index in below] == pytest.approx([whole.step[index] for index in below])
    assert [cut.step[index] for index in above] == pytest.approx([cut.step[below[-1]]] * len(above))
    assert cut.step[0] == pytest.approx(4.0) and whole.step[-1] == pytest.approx(4.0 - 0.005 * 255)
    rows, kept = whole.swing_params()["s_mvppd"], cut.swing_params()["s_mvppd"]
    for row, row_kept in zip(rows, kept):
        assert [row_kept[index] for index in below] == pytest.approx([row[index] for index in below])
        assert [row_kept[index] for index in above] == pytest.approx([row_kept[below[-1]]] * len(above))


def test_a_gain_table_cut_off_its_grids_fails(monkeypatch):
    monkeypatch.setattr(model.runs, "gain_table", synthetic_gains)
    with pytest.raises(ModelError, match="code 150"):
        model.Model(corner=None).measure_gains(model.InOrder(), 150, parts=1)


def plant_swing(lines, rows):
    return {"swing": {"codes": model.TABLE_CODES, "line_mvppd": lines, "s_mvppd": rows,
                      "range_step_db": [4.0] * len(model.TABLE_CODES)},
            "detector": {"envelope_line_mvppd": lines, "envelope": [[1.0 - 0.1 * index] * 127 for index in range(len(lines))]}}


@pytest.mark.parametrize("gain_range", [0, 1])
def test_the_plant_at_60_mvppd_reads_the_first_swing_row_alone(gain_range):
    rows = [[600.0 * (1 + index) - 2 * code for code in model.TABLE_CODES] for index in range(5)]
    whole = plant_swing([60, 120, 250, 500, 800], rows)
    lane = plant_swing([60], rows[:1])
    assert plant.swing_table(lane, 60.0, gain_range) == pytest.approx(plant.swing_table(whole, 60.0, gain_range))
    assert plant.envelope_for(lane, 60.0) == plant.envelope_for(whole, 60.0)
    # any other swing does read the other rows
    assert plant.swing_table(whole, 90.0, gain_range)[0] > plant.swing_table(whole, 60.0, gain_range)[0] * 1.5
