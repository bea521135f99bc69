import json
import re

import pytest

from sabagc import training
from sabagc.training import Case, Result, TrainingError
from test_plant import params


def result(**values):
    base = dict(name="case", ready=True, agc_settled=True, settle_words=10, agc_timeout=False, cal_fail=False,
                code=74, trim_a=34, trim_b=34, s_final_mvppd=300.0, trace=[], prbs_lock=True, errors=0)
    return Result(**(base | values))


def test_lane_fields_tile_the_testbench_vector():
    width = int(re.search(r"output logic\s*\[(\d+):0\] lane", (training.BENCH / "tb_logic.sv").read_text())[1]) + 1
    flat = sorted(bit for low, size in training.LANE_FIELDS.values() for bit in range(low, low + size))
    assert flat == list(range(width))
    outputs = dict(training.logic_outputs())
    assert all(outputs[name] == size for name, (_, size) in training.LANE_FIELDS.items())


def test_range_margin_is_the_register_reset_value():
    text = (training.RTL / "regs.sv").read_text()
    assert int(re.search(r"range_margin\s*<=\s*8'd(\d+);", text)[1]) == training.RANGE_MARGIN


def test_register_addresses_match_the_map():
    text = (training.RTL / "regs.sv").read_text()
    found = {name.lower(): int(address, 16)
             for name, address in re.findall(r"localparam logic \[4:0\] (\w+)\s*= 5'h([0-9A-F]+);", text)}
    assert found == training.REGISTERS


def test_logic_outputs_are_read_from_the_top():
    ports = dict(training.logic_outputs())
    assert ports["agc_code"] == 8 and ports["word"] == 16 and ports["trim_b"] == 6 and ports["ready"] == 1
    assert ports["shape"] == 2 and ports["gain_range"] == 1 and ports["los"] == 1
    assert {"pa_mute", "word_valid", "reg_rdata", "cal_fail", "agc_timeout", "prbs_lock"} <= set(ports)
    assert "data" not in ports and "pd_high" not in ports and "rc_high" not in ports


@pytest.mark.parametrize("cases, message", [
    ([Case(name="a", line_mvppd=60.0), Case(name="a", line_mvppd=120.0)], "differ"),
    ([Case(name="a", line_mvppd=60.0, registers={"gain": 3})], "unknown registers"),
    ([Case(name="a/b", line_mvppd=60.0)], "plain file name"),
    ([Case(name="a", line_mvppd=60.0, rc_high=[0, 1, 1])], "4 values"),
    ([Case(name="a", line_mvppd=60.0, rc_high=[0, 1, 1, 3])], "4 values"),
])
def test_bad_cases_fail_before_the_build(tmp_path, cases, message):
    with pytest.raises(TrainingError, match=message):
        training.run(params(), cases, tmp_path)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "RTL", tmp_path)
    with pytest.raises(TrainingError, match="missing"):
        training.build(tmp_path / "build")


def test_garbled_or_missing_result_fails(tmp_path):
    with pytest.raises(TrainingError, match="no readable result"):
        training.read_result(tmp_path / "none.json", "none")
    path = tmp_path / "half.json"
    path.write_text(json.dumps({"name": "half", "ready": True}))
    with pytest.raises(TrainingError, match="garbled"):
        training.read_result(path, "half")
    path.write_text(json.dumps({"name": "half", "error": "Traceback: boom"}))
    with pytest.raises(TrainingError, match="boom"):
        training.read_result(path, "half")


def test_gearbox_order_oldest_bit_first():
    sent = {cycle: (cycle * 37 + 11) & 0xFF for cycle in range(400)}
    words = [(cycle, sent[cycle - 5] | sent[cycle - 4] << 8) for cycle in range(20, 400, 2)]
    assert training.gearbox_latency(words, sent) == (5, len(words))
    swapped = [(cycle, (word >> 8) | (word & 0xFF) << 8) for cycle, word in words]
    assert training.gearbox_latency(swapped, sent) == (None, 0)
    reversed_bits = [(cycle, int(f"{word:016b}"[::-1], 2)) for cycle, word in words]
    assert training.gearbox_latency(reversed_bits, sent) == (None, 0)


def test_settle_after():
    events = [(10, "agc_settled", 1), (50, "agc_settled", 0), (80, "prbs_lock", 1), (90, "agc_settled", 1)]
    found = result(events=events)
    assert training.settle_after(found, 0) == 10
    assert training.settle_after(found, 40) == 90
    assert training.settle_after(found, 91) is None


def test_within():
    assert training.within(330.0, 300.0, 0.1) and training.within(270.0, 300.0, 0.1)
    assert not training.within(331.0, 300.0, 0.1) and not training.within(None, 300.0, 0.1)


def test_plot_trace(tmp_path):
    trace = [(word, 128 - word // 10, word % 2, 250.0) for word in range(200)]
    found = result(trace=trace, s_trace=[250.0 + word / 4 for word in range(200)], train_start_word=20)
    training.plot_trace(found, tmp_path / "trace.png")
    assert (tmp_path / "trace.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(TrainingError, match="no trace"):
        training.plot_trace(result(), tmp_path / "empty.png")


def test_short_training_on_a_known_plant(tmp_path):
    # S = 600 - 2 code at 60 mVppd, so the flip point of 300 mVppd lies at code 150, with no noise the
    # slicers cross at trims 25 (A, +12 mV) and 40 (B, -9 mV), and the replica is fast from shape code 1 down
    short = {"bias_wait": 64}
    forcing = training.CODE_OVERRIDE | training.SHAPE_OVERRIDE
    cases = [Case(name="train", line_mvppd=60.0, slicer_offset_mv=(12.0, -9.0), registers=short, max_words=4000),
             Case(name="forced", line_mvppd=60.0, max_words=300, after_ready_words=None, rc_high=[1, 1, 1, 0],
                  registers=short | {"control": forcing, "code_override": 200, "shape_override": 2})]
    train, forced = training.run(params(), cases, tmp_path)
    assert train.ready and train.agc_settled and not train.cal_fail
    assert abs(train.code - 150) <= 1
    assert training.within(train.s_final_mvppd, 300.0, 0.02)
    assert (train.trim_a, train.trim_b) == (25, 40)
    assert 0 < train.settle_words < 4096
    assert train.trace[-1][1] == train.code and len(train.s_trace) == len(train.trace)
    assert train.shape == 1 and train.registers["rc_shape"] == 1 and train.registers["status"] & training.SHAPE_DONE
    assert [value for _, flag, value in train.events if flag == "shape"] == [0, 3, 2, 1]
    assert train.gain_range == 0 and not train.los
    assert forced.code == 200 and forced.shape == 2
    assert training.reset_test(tmp_path) == (0, [])
