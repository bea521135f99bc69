import importlib.util
from pathlib import Path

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
