"""cocotb harness: the plant in the loop around the lane logic, one case after another."""

import json
import os
import traceback
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

from sabagc.plant import Plant
from sabagc.training import LANE_FIELDS, REGISTERS, gearbox_latency, with_replica

RESET_WORDS = 8
FIRST_WRITE_WORD = 4         # the logic leaves reset two cycles after rst_n
KEPT_WORDS = 256             # words kept for the gearbox check
READ_BACK = ("status", "service", "agc_code", "cal_trims", "settle_words", "errors", "bits_low", "bits_high", "rc_shape",
             "agc_period", "agc_settle", "agc_limit", "range_wait", "los_wait", "range_margin")
FLAGS = ("pa_mute", "ready", "cal_fail", "cal_timeout", "agc_settled", "agc_timeout", "prbs_lock")
FAILED = ("cal_fail", "cal_timeout", "agc_timeout")
FLAG_SHIFT = LANE_FIELDS["pa_mute"][0]
FLAG_MASK = (1 << len(FLAGS)) - 1


def field(value, name):
    low, width = LANE_FIELDS[name]
    return value >> low & ((1 << width) - 1)


async def run_case(tb, params, case):
    plant = Plant(with_replica(params, case["rc_high"]), line_mvppd=case["line_mvppd"], schedule=case["schedule"],
                  slicer_offset_mv=case["slicer_offset_mv"], front_offset_raw_mv=case["front_offset_raw_mv"],
                  errors_at_words=case["errors_at_words"], garbage=case["garbage"], seed=case["seed"],
                  cm_tau_ns=case["cm_tau_ns"], range_offset_ratio=case["range_offset_ratio"],
                  crosstalk=case["crosstalk"])
    wake = RisingEdge(tb.phase)
    lane, first, second = tb.lane, tb.first, tb.second

    # reset
    tb.rst_n.value = 0
    tb.write.value = 0
    for _ in range(RESET_WORDS):
        await wake
        plant.step(0, 32, 32, 0, 0)
        plant.step(0, 32, 32, 0, 0)
        first.value = 0
        second.value = 0
    tb.rst_n.value = 1

    bus = deque(("write", REGISTERS[name], value) for name, value in case["registers"].items())
    later = deque(sorted((at, REGISTERS[name], value) for at, name, value in case["writes"]))
    reading = None
    read_back = {}
    writing = False
    trace, s_trace, events = [], [], []
    words, sent = deque(maxlen=KEPT_WORDS), deque(maxlen=2 * KEPT_WORDS + 32)
    flags = dict.fromkeys(FLAGS, 0)
    flag_bits = 0
    shape = gain_range = los = None
    stop_at = case["max_words"]
    train_start = ready_word = first_settled = None
    word = 0

    while True:
        await wake
        value = lane.value.to_unsigned()
        code, trim_a, trim_b = field(value, "agc_code"), field(value, "trim_a"), field(value, "trim_b")
        mute = field(value, "pa_mute")
        if field(value, "shape") != shape:
            shape = field(value, "shape")
            events.append((word, "shape", shape))
        if field(value, "gain_range") != gain_range:
            gain_range = field(value, "gain_range")
            events.append((word, "gain_range", gain_range))
        if field(value, "los") != los:
            los = field(value, "los")
            events.append((word, "los", los))

        # register bus, one access a word
        while later and later[0][0] <= word:
            _, address, data = later.popleft()
            bus.append(("write", address, data))
        if reading is not None:
            read_back[reading] = tb.read_data.value.to_unsigned()
            reading = None
        if word >= FIRST_WRITE_WORD and bus:
            kind, address, data = bus.popleft()
            tb.address.value = address
            if kind == "write":
                tb.write_data.value = data
                tb.write.value = 1
                writing = True
            else:
                reading = data
                if writing:
                    tb.write.value = 0
                    writing = False
        elif writing:
            tb.write.value = 0
            writing = False

        # flags, decoded only when one changed
        changed = value >> FLAG_SHIFT & FLAG_MASK
        if changed != flag_bits:
            flag_bits = changed
            for name in FLAGS:
                now = field(value, name)
                if now == flags[name]:
                    continue
                events.append((word, name, now))
                if name == "pa_mute" and not now and train_start is None:
                    train_start = word
                if name == "ready" and now and ready_word is None:
                    ready_word = word
                if name == "agc_settled" and now and first_settled is None:
                    first_settled = word
                flags[name] = now
        if stop_at == case["max_words"] and case["after_ready_words"] is not None:
            if flags["ready"] or any(flags[name] for name in FAILED):
                stop_at = min(stop_at, word + case["after_ready_words"])

        # two plant cycles
        words.append((plant.cycle, field(value, "word")))
        data_a, pd_a, rc_a = plant.step(code, trim_a, trim_b, mute, 1, shape, gain_range)
        data_b, pd_b, rc_b = plant.step(code, trim_a, trim_b, mute, 1, shape, gain_range)
        first.value = rc_a << 9 | pd_a << 8 | data_a
        second.value = rc_b << 9 | pd_b << 8 | data_b
        sent.append((plant.cycle - 1, data_a))
        sent.append((plant.cycle, data_b))
        trace.append((word, code, pd_a | pd_b, round(plant.h, 2)))
        s_trace.append(round(plant.swing(code), 2))

        word += 1
        if word == stop_at:
            bus.extend(("read", REGISTERS[name], name) for name in READ_BACK)
        if word >= stop_at and not bus and reading is None:
            break

    latency, checked = gearbox_latency(words, dict(sent))
    settle_words = None
    if train_start is not None and first_settled is not None and first_settled >= train_start:
        settle_words = first_settled - train_start
    return {
        "name": case["name"], "ready": bool(flags["ready"]), "agc_settled": bool(flags["agc_settled"]),
        "settle_words": settle_words, "agc_timeout": bool(flags["agc_timeout"]),
        "cal_fail": bool(flags["cal_fail"]), "code": code, "trim_a": trim_a, "trim_b": trim_b,
        "s_final_mvppd": plant.swing(code), "trace": trace, "prbs_lock": bool(flags["prbs_lock"]),
        "errors": read_back["errors"], "cal_timeout": bool(flags["cal_timeout"]),
        "bits": read_back["bits_high"] << 16 | read_back["bits_low"], "words": word,
        "line_mvppd": plant.line_mvppd, "train_start_word": train_start, "ready_word": ready_word,
        "events": events, "s_trace": s_trace, "gearbox_latency": latency, "gearbox_words": checked,
        "registers": read_back, "shape": shape, "gain_range": gain_range, "los": bool(los),
    }


@cocotb.test()
async def train(tb):
    job = json.loads(Path(os.environ["SABAGC_JOB"]).read_text())
    results = Path(job["results"])
    cocotb.start_soon(Clock(tb.clk250, 4, unit="ns", impl="gpi").start())
    tb.first.value = 0
    tb.second.value = 0
    tb.address.value = 0
    tb.write_data.value = 0
    for case in job["cases"]:
        try:
            result = await run_case(tb, job["params"], case)
        except Exception:
            result = {"name": case["name"], "error": traceback.format_exc()}
        (results / f"{case['name']}.json").write_text(json.dumps(result))
