import math

import pytest

from sabagc import plant as plant_module
from sabagc.plant import (Plant, PlantError, crosstalk_table, envelope_for, expected_shape, expected_trim,
                          hold_threshold, least_regulated_swing, load, regulated_swing, swing_table)

CODES = list(range(0, 256, 8)) + [255]


def params(noise=0.0, envelope=None, doubled=2.0):
    low = [600.0 - 2.0 * code for code in CODES]
    return {
        "corner": "tt",
        "swing": {"codes": CODES, "line_mvppd": [60.0, 120.0], "s_mvppd": [low, [doubled * v for v in low]],
                  "range_step_db": [6.0] * len(CODES)},
        "detector": {"flip_mvppd": 300.0, "attack_ns": 2.0, "droop_mvppd_per_ns": 1.5, "small_signal_ns": 20.0,
                     "envelope_line_mvppd": [60.0, 120.0], "envelope": [envelope or [1.0] * 127] * 2},
        "slicer": {"trim_codes": [32, 40], "threshold_a_mv": [-1.8, 8.8], "threshold_b_mv": [-1.5, 9.1],
                   "mute_offset_mv": 0.0, "noise_mv_rms": noise},
        "dcoc": {"loop_gain": 21.0, "corner_khz": 111.0},
        "front": {"offset_limit_mv": 10.0},
        "rccal": {"high": [0, 0, 1, 1]},
    }


def released(plant, code=100, cycles=1, mute=0, trims=(32, 32)):
    for _ in range(cycles):
        out = plant.step(code, trims[0], trims[1], mute, 1)
    return out


# swing table

def test_swing_at_a_table_point_and_between():
    table = swing_table(params(), 60.0)
    assert table[8] == pytest.approx(584.0)
    assert table[4] == pytest.approx(592.0)
    assert table[255] == pytest.approx(90.0)


def test_swing_between_rows_is_linear_in_log_swing():
    assert swing_table(params(), math.sqrt(60.0 * 120.0))[8] == pytest.approx(1.5 * 584.0)
    assert swing_table(params(), 120.0)[8] == pytest.approx(2 * 584.0)


def test_swing_below_the_table_scales_and_above_fails():
    assert swing_table(params(), 30.0)[8] == pytest.approx(292.0)
    with pytest.raises(PlantError, match="above"):
        swing_table(params(), 130.0)


def test_no_line_swing_leaves_nothing_and_a_negative_one_fails():
    assert list(swing_table(params(), 0.0)) == [0.0] * 256
    with pytest.raises(PlantError, match="0 or more"):
        swing_table(params(), -1.0)
    with pytest.raises(PlantError, match="0 or more"):
        swing_table(params(), math.nan)
    assert envelope_for(params(envelope=[0.5] * 126 + [1.0]), 0.0)[0] == 0.5


# crosstalk alone

def test_crosstalk_is_where_the_two_lowest_rows_meet_no_line_swing():
    # 120 mVppd gives 1.8 times the 60 mVppd row, so a fifth of that row is crosstalk
    assert crosstalk_table(params(doubled=1.8))[100] == pytest.approx(80.0)
    assert crosstalk_table(params(doubled=1.8), gain_range=1)[100] == pytest.approx(80.0 * 10 ** 0.3)
    assert max(crosstalk_table(params())) == pytest.approx(0.0)
    # a row that more than doubles would put the line below zero, which is taken as none
    assert max(crosstalk_table(params(doubled=2.5))) == 0.0


def test_crosstalk_alone_below_the_table_and_nothing_without_it():
    alone = Plant(params(doubled=1.8), line_mvppd=0.0, crosstalk=True, cm_tau_ns=1e-3)
    half = Plant(params(doubled=1.8), line_mvppd=30.0, crosstalk=True, cm_tau_ns=1e-3)
    dark = Plant(params(doubled=1.8), line_mvppd=0.0, cm_tau_ns=1e-3)
    for plant in (alone, half, dark):
        released(plant)
    assert alone.swing(100) == pytest.approx(80.0)
    assert half.swing(100) == pytest.approx(80.0 + 320.0 / 2)
    assert dark.swing(100) == 0.0
    # the table itself is untouched by crosstalk
    full = Plant(params(doubled=1.8), line_mvppd=60.0, crosstalk=True, cm_tau_ns=1e-3)
    released(full)
    assert full.swing(100) == pytest.approx(400.0)


def test_crosstalk_alone_carries_no_data():
    sent = in_use_bits(Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3), 100, cycles=200)
    # at 30 mVppd the victim's bits lie 80 mV either side, and the crosstalk reaches 40 mV
    half = in_use_bits(Plant(params(doubled=1.8), line_mvppd=30.0, crosstalk=True, cm_tau_ns=1e-3), 100, cycles=200)
    assert half == sent
    alone = in_use_bits(Plant(params(doubled=1.8), line_mvppd=0.0, crosstalk=True, cm_tau_ns=1e-3), 100, cycles=200)
    wrong = sum(a != b for row, want in zip(alone, sent) for a, b in zip(row, want))
    ones = sum(map(sum, alone))
    assert 650 < wrong < 950 and 650 < ones < 950
    # nothing at all leaves every bit on the thresholds' high side, noise free
    assert in_use_bits(Plant(params(), line_mvppd=0.0, cm_tau_ns=1e-3), 100) == [[1] * 8] * 40


def test_detector_without_a_line_sees_the_offset_left_by_the_dcoc():
    plant = Plant(params(), line_mvppd=0.0, front_offset_raw_mv=220.0, cm_tau_ns=1e-3)
    tau_cycles = 1e6 / (2 * math.pi * 111.0) / 4.0
    released(plant, 100, cycles=round(30 * tau_cycles))
    assert plant.h == pytest.approx(20.0, rel=1e-3)
    assert plant.pd_high == 0


def test_least_regulated_swing():
    # S(0) is 600 mVppd at 60 mVppd and scales below it, and the high range adds 6 dB
    assert least_regulated_swing(params(), gain_range=0) == pytest.approx(30.0, rel=1e-6)
    assert least_regulated_swing(params()) == pytest.approx(30.0 / 10 ** 0.3, rel=1e-6)


# gain range

def test_high_range_scales_the_table_by_its_step():
    values = params()
    values["swing"]["range_step_db"] = [6.0, 2.0] + [0.5] * (len(CODES) - 2)
    high = swing_table(values, 60.0, gain_range=1)
    assert high[0] == pytest.approx(600.0 * 10 ** 0.3)
    assert high[4] == pytest.approx(592.0 * 10 ** 0.2)             # 4 dB, halfway in dB
    assert high[8] == pytest.approx(584.0 * 10 ** 0.1)
    assert high[255] == pytest.approx(90.0 * 10 ** 0.025)
    assert swing_table(values, 60.0, gain_range=0)[0] == pytest.approx(600.0)


def test_plant_follows_the_logic_range():
    plant = Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3)
    released(plant, 100, cycles=4)
    assert plant.swing(100) == pytest.approx(400.0)
    plant.step(100, 32, 32, 0, 1, gain_range=1)
    assert plant.swing(100) == pytest.approx(400.0 * 10 ** 0.3)
    plant.step(100, 32, 32, 0, 1, gain_range=0)
    assert plant.swing(100) == pytest.approx(400.0)


def test_range_steps_the_front_offset_and_the_dcoc_settles_it():
    tau_cycles = 1e6 / (2 * math.pi * 111.0) / 4.0
    plant = Plant(params(), line_mvppd=60.0, front_offset_raw_mv=220.0, range_offset_ratio=1.45)
    released(plant, cycles=round(30 * tau_cycles))
    assert plant.offset_mv == pytest.approx(10.0, rel=1e-4)
    # 319 mV raw in the high range against 210 mV of correction, then 319/22 once settled
    plant.step(100, 32, 32, 0, 1, gain_range=1)
    assert plant.offset_mv == pytest.approx(14.5 + 94.5 * math.exp(-1 / tau_cycles), rel=1e-3)
    for _ in range(round(tau_cycles) - 1):
        plant.step(100, 32, 32, 0, 1, gain_range=1)
    assert plant.offset_mv == pytest.approx(14.5 + 94.5 * math.exp(-1), rel=0.01)
    for _ in range(round(30 * tau_cycles)):
        plant.step(100, 32, 32, 0, 1, gain_range=1)
    assert plant.offset_mv == pytest.approx(14.5, rel=1e-4)

    plant = Plant(params(), line_mvppd=60.0, front_offset_raw_mv=220.0, range_offset_ratio=1.0)
    released(plant, cycles=round(30 * tau_cycles))
    plant.step(100, 32, 32, 0, 1, gain_range=1)
    assert plant.offset_mv == pytest.approx(10.0, rel=1e-4)


def test_range_step_back_and_the_default_ratio():
    # 418 mV raw in the high range at the default ratio of 1.9; back in the low range the correction of
    # 418/22 x 21 leaves 220 - 399 mV, the same step the other way
    tau_cycles = 1e6 / (2 * math.pi * 111.0) / 4.0
    plant = Plant(params(), line_mvppd=60.0, front_offset_raw_mv=220.0)
    released(plant, cycles=round(30 * tau_cycles))
    plant.step(100, 32, 32, 0, 1, gain_range=1)
    assert plant.raw_offset == pytest.approx(418.0)
    for _ in range(round(30 * tau_cycles)):
        plant.step(100, 32, 32, 0, 1, gain_range=1)
    plant.step(100, 32, 32, 0, 1, gain_range=0)
    assert plant.offset_mv == pytest.approx(10.0 - 189.0 * math.exp(-1 / tau_cycles), rel=1e-3)


@pytest.mark.parametrize("value, message", [
    (None, "range_step_db is missing"),
    ([7.0] * 32, "has 32 values, expected 33"),
    ([7.0] * 32 + ["7"], "finite number"),
    ([7.0] * 32 + [0.0], "must be above 0"),
])
def test_garbled_range_step(value, message):
    values = params()
    if value is None:
        del values["swing"]["range_step_db"]
    else:
        values["swing"]["range_step_db"] = value
    with pytest.raises(PlantError, match=message):
        Plant(values, line_mvppd=60.0)


# detector

def test_detector_attack():
    plant = Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3)
    code = 100                                    # S = 400 mVppd
    _, pd_high, _ = released(plant, code)
    assert plant.h == pytest.approx(400.0 * (1 - math.exp(-2.0)), rel=1e-3)
    assert pd_high == 1
    released(plant, code)
    assert plant.h == pytest.approx(400.0 * (1 - math.exp(-4.0)), rel=1e-3)


def test_detector_droop():
    plant = Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3)
    released(plant, 100, cycles=60)
    assert plant.h == pytest.approx(400.0, rel=1e-6)
    # S falls to 200 mVppd: 6 mVppd a cycle down to the new peak
    released(plant, 200, cycles=10)
    assert plant.h == pytest.approx(340.0, rel=1e-4)
    lows = 0
    for cycle in range(1, 40):
        _, pd_high, _ = released(plant, 200)
        if not pd_high and not lows:
            lows = cycle + 10
    assert lows == 17
    assert plant.h == pytest.approx(200.0)


def test_detector_sees_only_the_mute_offset_in_mute():
    values = params()
    values["slicer"]["mute_offset_mv"] = 2.0
    plant = Plant(values, line_mvppd=60.0, cm_tau_ns=1e-3)
    released(plant, 100, cycles=400, mute=1)
    assert plant.h == pytest.approx(4.0)


def test_hold_threshold_is_the_flip_point_on_a_flat_envelope():
    assert hold_threshold(params()) == pytest.approx(300.0, rel=1e-6)
    assert hold_threshold(params(envelope=[0.6] * 127)) == pytest.approx(180.0, rel=1e-6)


def test_hold_threshold_sits_between_the_holds_of_an_alternating_envelope():
    # Peaks of 300 and 180 mVppd in turn, attack a = 1 - exp(-2) a cycle, droop 6 mVppd a cycle. In steady
    # state h1 = h0 + (300 - h0) a and h0 = h1 - 6, so h1 = 306 - 6/a. The period holds one more trough
    # than peaks, so the median is a trough's hold, h0 = 300 - 6/a = 293.06.
    envelope = [1.0, 0.6] * 63 + [0.6]
    attack = 1 - math.exp(-2)
    expected = 300 - 6 / attack
    assert hold_threshold(params(envelope=envelope)) == pytest.approx(expected, abs=0.5)


def test_regulated_swing_follows_each_line_swing_envelope():
    # the flip is taken on the first row; a fuller envelope turns the detector at a lower S
    alternating, flat = [1.0, 0.6] * 63 + [0.6], [1.0] * 127
    attack = 1 - math.exp(-2)
    values = params()
    values["detector"]["envelope"] = [alternating, flat]
    assert regulated_swing(values, 60.0) == pytest.approx(300.0, abs=0.5)
    assert regulated_swing(values, 120.0) == pytest.approx(300 - 6 / attack, abs=0.5)
    values["detector"]["envelope"] = [flat, alternating]
    assert regulated_swing(values, 60.0) == pytest.approx(300.0, abs=0.5)
    assert regulated_swing(values, 120.0) == pytest.approx(300 + 6 / attack, abs=0.5)


def test_detector_turns_at_the_flip_point():
    envelope = [1.0, 0.6] * 63 + [0.6]
    duty = {}
    for code in (147, 153):                           # S of 306 and 294 mVppd
        plant = Plant(params(envelope=envelope), line_mvppd=60.0, cm_tau_ns=1e-3)
        released(plant, code, cycles=127 * 4)
        duty[code] = sum(released(plant, code)[1] for _ in range(127 * 4)) / (127 * 4)
    assert duty[147] > 0.45 and duty[153] == 0.0


# DCOC

def test_dcoc_residual_after_settling_and_held_in_mute():
    plant = Plant(params(), line_mvppd=60.0, front_offset_raw_mv=220.0)
    tau_cycles = 1e6 / (2 * math.pi * 111.0) / 4.0
    released(plant, cycles=round(tau_cycles))
    assert plant.offset_mv == pytest.approx(10.0 + 210.0 * math.exp(-1), rel=0.01)
    released(plant, cycles=round(20 * tau_cycles))
    assert plant.offset_mv == pytest.approx(220.0 / 22.0, rel=1e-4)

    plant = Plant(params(), line_mvppd=60.0, front_offset_raw_mv=220.0)
    released(plant, cycles=round(tau_cycles))
    held = plant.offset_mv
    released(plant, cycles=1000, mute=1)
    assert plant.offset_mv == pytest.approx(held)
    plant.step(100, 32, 32, 0, 0)
    assert plant.offset_mv == pytest.approx(220.0)


def test_coupling_network_charges_from_release():
    plant = Plant(params(), line_mvppd=60.0)
    released(plant, 100, cycles=750)                  # 3 us
    assert plant.swing(100) == pytest.approx(400.0 * (1 - math.exp(-1)), rel=1e-3)


# slicers

def mute_bits(plant, trims):
    data, _, _ = released(plant, trims=trims, mute=1)
    return [data >> bit & 1 for bit in range(0, 8, 2)], [data >> bit & 1 for bit in range(1, 8, 2)]


def test_slicers_flip_at_their_own_trims():
    plant = Plant(params(), line_mvppd=60.0, slicer_offset_mv=(12.0, -9.0))
    assert mute_bits(plant, (24, 39)) == ([1] * 4, [1] * 4)
    assert mute_bits(plant, (25, 40)) == ([0] * 4, [0] * 4)
    assert mute_bits(plant, (25, 39)) == ([0] * 4, [1] * 4)
    assert (expected_trim(params(), "a", 12.0), expected_trim(params(), "b", -9.0)) == (25, 40)


def test_slicers_swap_with_swapped_offsets():
    plant = Plant(params(), line_mvppd=60.0, slicer_offset_mv=(-9.0, 12.0))
    assert mute_bits(plant, (40, 24)) == ([1] * 4, [1] * 4)
    assert mute_bits(plant, (41, 25)) == ([0] * 4, [0] * 4)
    assert (expected_trim(params(), "a", -9.0), expected_trim(params(), "b", 12.0)) == (41, 25)


def test_trim_out_of_range_has_no_crossing():
    assert expected_trim(params(), "a", 50.0) is None
    assert expected_trim(params(), "a", -50.0) is None


def in_use_bits(plant, code, cycles=40):
    bits = []
    for _ in range(cycles):
        data, _, _ = released(plant, code)
        bits.append([data >> bit & 1 for bit in range(8)])
    return bits


def test_in_use_decisions_against_the_offset_and_the_thresholds():
    # 6 mVppd of line swing gives S = 9 mVppd at code 255, so each bit lies 4.5 mV either side of the offset
    sent = in_use_bits(Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3), 0)
    clean = in_use_bits(Plant(params(), line_mvppd=6.0, cm_tau_ns=1e-3), 255)
    assert clean == sent
    # 10 mV left by the DCOC of 220 mV puts every bit above both thresholds (-1.8 and -1.5 mV at trim 32)
    settled = Plant(params(), line_mvppd=6.0, front_offset_raw_mv=220.0, cm_tau_ns=1e-3)
    released(settled, 255, cycles=20000)
    assert in_use_bits(settled, 255) == [[1] * 8] * 40
    # +12 mV on slicer A alone raises its threshold to 10.2 mV, so the even bits read 0 and the odd bits are clean
    tilted = in_use_bits(Plant(params(), line_mvppd=6.0, slicer_offset_mv=(12.0, 0.0), cm_tau_ns=1e-3), 255)
    assert all(row[0::2] == [0] * 4 for row in tilted)
    assert [row[1::2] for row in tilted] == [row[1::2] for row in sent]
    # a larger S clears the same slicer offset
    assert in_use_bits(Plant(params(), line_mvppd=60.0, slicer_offset_mv=(12.0, 0.0), cm_tau_ns=1e-3), 255) == sent


def test_in_use_noise_makes_errors_only_on_a_small_swing():
    small = in_use_bits(Plant(params(noise=3.0), line_mvppd=6.0, cm_tau_ns=1e-3), 255, cycles=400)
    large = in_use_bits(Plant(params(noise=3.0), line_mvppd=60.0, cm_tau_ns=1e-3), 255, cycles=400)
    sent = in_use_bits(Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3), 255, cycles=400)
    wrong = sum(a != b for row, want in zip(small, sent) for a, b in zip(row, want))
    # bits 4.5 mV either side of thresholds near -1.7 mV with 3 mV rms expect about 307 of 3200 wrong,
    # and 45 mV none
    assert 230 < wrong < 390
    assert large == sent


def test_noise_is_seeded():
    runs = []
    for _ in range(2):
        plant = Plant(params(noise=0.8), line_mvppd=60.0, seed=5)
        runs.append([released(plant, trims=(33, 33), mute=1)[0] for _ in range(50)])
    assert runs[0] == runs[1]
    assert len(set(runs[0])) > 10


# data in use

def stream(plant, cycles):
    bits = []
    for _ in range(cycles):
        data, _, _ = released(plant)
        bits += [data >> bit & 1 for bit in range(8)]
    return bits


def test_data_is_prbs7_oldest_bit_first():
    bits = stream(Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3), 40)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert bits[:7] != [1] * 7 or bits[7] == 0


def test_injected_errors_flip_one_bit_each():
    clean = stream(Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3), 40)
    hit = stream(Plant(params(), line_mvppd=60.0, errors_at_words=(3, 10), cm_tau_ns=1e-3), 40)
    assert [n for n, (a, b) in enumerate(zip(clean, hit)) if a != b] == [6 * 8 + 3, 20 * 8 + 3]


def test_garbage_from_a_word():
    clean = stream(Plant(params(), line_mvppd=60.0, cm_tau_ns=1e-3), 40)
    garbage = stream(Plant(params(), line_mvppd=60.0, garbage=10, cm_tau_ns=1e-3), 40)
    assert clean[:160] == garbage[:160]
    assert sum(a != b for a, b in zip(clean[160:], garbage[160:])) > 40


def test_reset_holds_outputs_low():
    plant = Plant(params(), line_mvppd=60.0)
    assert plant.step(100, 32, 32, 0, 0) == (0, 0, 0)


def test_schedule_changes_the_swing():
    plant = Plant(params(), schedule=[(0, 60.0), (5, 120.0)], cm_tau_ns=1e-3)
    released(plant, cycles=10)
    assert plant.swing(100) == pytest.approx(400.0)
    released(plant, cycles=2)
    assert plant.swing(100) == pytest.approx(800.0)


# RC replica and the shaping search

@pytest.mark.parametrize("highs, shape", [
    ([0, 0, 1, 1], 1),
    ([1, 1, 1, 1], 0),
    ([0, 0, 0, 0], 3),
    ([1, 1, 0, 1], 2),
    ([0, 1, 0, 1], 2),
    ([1, 0, 1, 1], 1),
])
def test_expected_shape(highs, shape):
    values = params()
    values["rccal"]["high"] = highs
    assert expected_shape(values) == shape


@pytest.mark.parametrize("table, message", [
    (None, r"\[rccal\] is missing"),
    ({}, "high is missing"),
    ({"high": [0, 0, 1]}, "4 values"),
    ({"high": [0, 0, 1, 2]}, "4 values"),
    ({"high": [0, 0, 1, 0.5]}, "4 values"),
    ({"high": [False, False, True, True]}, "4 values"),
    ({"high": "0011"}, "4 values"),
])
def test_garbled_or_missing_replica_table_fails(table, message):
    values = params()
    if table is None:
        del values["rccal"]
    else:
        values["rccal"] = table
    with pytest.raises(PlantError, match=message):
        expected_shape(values)


def released_shape(plant, shape):
    return plant.step(100, 32, 32, 0, 1, shape)[2]


def test_replica_follows_the_shape_code():
    plant = Plant(params(), line_mvppd=60.0)
    assert [released_shape(plant, shape) for shape in (3, 2, 1, 0, 3)] == [1, 1, 0, 0, 1]


def test_replica_table_is_checked_at_release_and_absent_reads_low():
    values = params()
    values["rccal"]["high"] = [0, 1]
    plant = Plant(values, line_mvppd=60.0)
    assert plant.step(100, 32, 32, 0, 0, 3) == (0, 0, 0)
    with pytest.raises(PlantError, match="4 values"):
        plant.step(100, 32, 32, 0, 1, 3)
    del values["rccal"]
    plant = Plant(values, line_mvppd=60.0)
    assert [released_shape(plant, shape) for shape in range(4)] == [0] * 4


# parameter file

def test_missing_file(tmp_path):
    with pytest.raises(PlantError, match="missing"):
        load(tmp_path / "plant_tt.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "plant_tt.toml"
    path.write_text("corner = \"tt\"\n[swing\ncodes = [0, 8\n")
    with pytest.raises(PlantError, match="not valid TOML"):
        load(path)


def test_file_with_a_missing_key(tmp_path):
    path = tmp_path / "plant_tt.toml"
    path.write_text('corner = "tt"\n[swing]\ncodes = [0, 255]\n')
    with pytest.raises(PlantError, match="no gap above 8"):
        load(path)


@pytest.mark.parametrize("section, key, value, message", [
    ("detector", "flip_mvppd", None, "flip_mvppd is missing"),
    ("swing", "s_mvppd", [[1.0] * 33], "2 rows"),
    ("detector", "envelope", [[0.5] * 127] * 2, "largest"),
    ("slicer", "trim_codes", [32, 32], "must differ"),
    ("dcoc", "loop_gain", "21", "finite number"),
])
def test_garbled_parameters(section, key, value, message):
    values = params()
    if value is None:
        del values[section][key]
    else:
        values[section][key] = value
    with pytest.raises(PlantError, match=message):
        Plant(values, line_mvppd=60.0)


def test_round_trip_through_a_file(tmp_path):
    values = params()
    lines = ['corner = "tt"']
    for section, table in values.items():
        if isinstance(table, dict):
            lines.append(f"[{section}]")
            lines += [f"{key} = {value!r}" for key, value in table.items()]
    path = tmp_path / "plant_tt.toml"
    path.write_text("\n".join(lines) + "\n")
    assert load(path)["swing"]["s_mvppd"][1][0] == pytest.approx(1200.0)
    assert plant_module.CYCLE_NS == 4.0


# the kept typical plant against a fresh one

def moved(key, value):
    values = params()
    section, name = key.split(".")
    values[section] = dict(values[section]) | {name: value}
    return values


@pytest.mark.parametrize("key, kept, within, past", [
    ("detector.flip_mvppd", 300.0, 309.0, 309.1),                  # 3 %
    ("detector.flip_mvppd", 300.0, 291.0, 290.9),
    ("detector.attack_ns", 0.5, 0.7, 0.71),                        # 0.2 ns beats 30 % of a small figure
    ("detector.attack_ns", 20.0, 26.0, 26.1),                      # and 30 % a large one
    ("slicer.threshold_a_mv", [-1.5, 9.0], [-0.5, 9.0], [-1.5, 10.01]),
    ("swing.range_step_db", [7.0] * 33, [7.5] + [7.0] * 32, [7.0] * 32 + [6.49]),
])
def test_plant_differences_at_and_past_a_tolerance(key, kept, within, past):
    assert plant_module.differences(moved(key, within), moved(key, kept)) == []
    found = plant_module.differences(moved(key, past), moved(key, kept))
    assert len(found) == 1 and found[0].startswith(f"{key} moved")


def test_plant_differences_name_a_missing_figure_and_a_changed_table():
    fresh = params()
    del fresh["dcoc"]["loop_gain"]
    assert plant_module.differences(fresh, params()) == ["dcoc.loop_gain is missing from the fresh plant"]
    fresh = moved("swing.line_mvppd", [60.0, 125.0])
    assert plant_module.differences(fresh, params()) == ["the swing table's codes or line swings differ"]
    fresh = moved("detector.envelope", [[1.0] * 126] * 2)
    assert "detector.envelope has shape" in plant_module.differences(fresh, params())[0]


def test_plant_text_reads_back(tmp_path):
    path = tmp_path / "plant.toml"
    path.write_text(plant_module.toml_text(params(), ["kept for a test"]))
    assert plant_module.differences(load(path), params()) == []
