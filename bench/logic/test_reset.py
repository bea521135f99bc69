"""Reset test: no output of the logic may be unknown once rst_n is asserted, before or after its release."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from sabagc.training import logic_outputs

RESET_CYCLES = 16
RUN_CYCLES = 512


def unknown_bits(logic, ports, seen):
    for name, width in ports:
        bits = str(getattr(logic, name).value)
        if len(bits) != width:
            raise ValueError(f"{name} reads {len(bits)} bits, expected {width}")
        for index, bit in enumerate(reversed(bits)):
            if bit not in "01":
                seen.add(f"{name}[{index}]")


@cocotb.test()
async def reset_outputs(tb):
    ports = logic_outputs()
    logic = tb.lane_logic
    seen = set()

    # rst_n asserted with clk250 stopped, as in the lane
    tb.clk250.value = 0
    tb.rst_n.value = 0
    tb.first.value = 0
    tb.second.value = 0
    tb.write.value = 0
    tb.address.value = 0
    tb.write_data.value = 0
    await Timer(20, unit="ns")
    unknown_bits(logic, ports, seen)

    # clock under reset, then release
    cocotb.start_soon(Clock(tb.clk250, 4, unit="ns", impl="gpi").start())
    edge = FallingEdge(tb.clk250)
    for cycle in range(RESET_CYCLES + RUN_CYCLES):
        await edge
        if cycle == RESET_CYCLES:
            tb.rst_n.value = 1
        unknown_bits(logic, ports, seen)

    result = {"unknown_bits": len(seen), "unknown": sorted(seen), "ports": [name for name, _ in ports]}
    Path(json.loads(Path(os.environ["SABAGC_JOB"]).read_text())["result"]).write_text(json.dumps(result))
