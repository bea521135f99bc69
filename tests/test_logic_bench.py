import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest

from sabagc import plant as plant_module
from sabagc import training
from test_plant import params
from test_training import result

# loaded by path, because bench/logic on sys.path would shadow this folder's test_training with the
# cocotb harness of the same name
SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "bench/logic/bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_held_from_takes_the_last_settling_before_the_limit():
    codes = [9, 0, 0, 3, 0, 0, 0, 0, 7, 7]
    found = result(trace=[(word, code, 0, 0.0) for word, code in enumerate(codes)])
    assert bench.held_from(found, 0, 0, 8) == 4
    assert bench.held_from(found, 5, 0, 8) == 5
    assert bench.held_from(found, 0, 0, 10) is None
    assert bench.held_from(found, 0, 7, 10) == 8
    assert bench.held_from(result(trace=[]), 0, 0, 10) is None


def test_lock_at_follows_the_last_change():
    found = result(events=[(0, "prbs_lock", 0), (100, "prbs_lock", 1), (300, "ready", 0), (500, "prbs_lock", 0)])
    assert not bench.lock_at(found, 99)
    assert bench.lock_at(found, 100) and bench.lock_at(found, 499)
    assert not bench.lock_at(found, 500)
    assert not bench.lock_at(result(events=[]), 1000)


def test_flag_words():
    found = result(events=[(0, "los", 0), (40, "los", 1), (90, "los", 0), (95, "ready", 1), (120, "los", 1)])
    assert bench.flag_words(found, "los") == [40, 120]
    assert bench.flag_words(found, "los", 0) == [0, 90]


def test_codes_between_and_service_fields():
    found = result(trace=[(word, 100 + word, 0, 0.0) for word in range(10)],
                   registers={"service": 3 << 8 | 1, "status": 4 << 11 | 1 << 6})
    assert bench.codes_between(found, 2, 5) == [102, 103, 104]
    assert bench.codes_between(found, 8, 20) == [108, 109]
    assert bench.retrains(found) == 3 and bench.step_of(found) == 4
    assert bench.retrains(result()) == 0


def test_quiet_names_a_los_rise_and_a_retrain():
    assert all(ok for ok, _ in bench.quiet(result(events=[(0, "los", 0)])))
    loud = bench.quiet(result(events=[(0, "los", 0), (50, "los", 1)], registers={"service": 1 << 8}))
    assert [ok for ok, _ in loud] == [False, False]
    assert "[50]" in loud[0][1] and "1 retrains" in loud[1][1]


def test_plant_info_finds_the_line_for_a_code():
    info = bench.PlantInfo("flat", "", params())
    # S = 600 - 2 code at 60 mVppd against a flip of 300 mVppd on a flat envelope, so S falls below the flip
    # from code 151 on, and the least line that keeps code 99 at the flip is 60 x 300 / 402 mVppd
    assert info.flip_code(60.0) == 151
    assert info.line_at_code(100) == pytest.approx(60.0 * 300 / 402, rel=1e-4)
    assert info.line_at_code(100, gain_range=1) == pytest.approx(60.0 * 300 / 402 / 10 ** 0.3, rel=1e-4)
    with pytest.raises(plant_module.PlantError, match="settles at code"):
        info.line_at_code(255)


def test_range_change_needs_its_wait(tmp_path):
    # Without RANGE_WAIT the offset step that the DCOC is still taking out steers the first decisions of
    # the high range's search toward less gain, against a line that needs more.
    info = bench.PlantInfo("typical", "", plant_module.load(training.TYPICAL_PLANT))
    waited = bench.range_change_case(info)
    hurried = replace(bench.range_change_case(info, {"range_wait": 0}), name="range_change_no_wait")
    results = training.run(info.params, [waited, hurried], tmp_path, jobs=2)
    misses = [[reason for ok, reason in bench.range_change_checks(info, case, found)[0] if not ok]
              for case, found in zip((waited, hurried), results)]
    assert misses[0] == []
    assert misses[1] and any("rose to" in reason for reason in misses[1])
