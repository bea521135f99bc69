import pytest

from sabagc import activity
from sabagc.activity import ActivityError
from sabagc.prbs import prbs

PERIOD_PS = 4000
CYCLES = 1270
START_PS = 1_000_000

HEADER = """$date
	today
$end
$timescale
	1ps
$end
$scope module tb_logic $end
$var wire 1 z ready $end
$scope module lane_logic $end
$var wire 1 ! clk250 $end
$var wire 8 " data [7:0] $end
$var wire 1 # pd_high $end
$var wire 8 $ agc_code [7:0] $end
$var wire 1 % ready $end
$scope module _1234_ $end
$var wire 1 & data $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
"""


def service_vcd(pd_every=10, code_every=40, data=None, ready_drop=None, unknown_at=None):
    """A dump of CYCLES cycles in service: PRBS7 bytes, pd_high toggling and agc_code dithering."""
    bits = prbs(7, 8 * CYCLES) if data is None else data

    def byte(cycle):
        return sum(bit << index for index, bit in enumerate(bits[8 * cycle:8 * cycle + 8]))

    lines = HEADER.splitlines() + [f"#{START_PS}", "$dumpvars", "1!", f"b{byte(0):b} \"", "0#", "b10000010 $",
                                   "1%", "0&", "1z", "$end"]
    for cycle in range(CYCLES):
        time = START_PS + cycle * PERIOD_PS
        if cycle:
            lines += [f"#{time}", "1!", f"b{byte(cycle):b} \"", f"{cycle // 7 % 2}&"]
            if cycle % pd_every == 0:
                lines.append(f"{cycle // pd_every % 2}#")
            if cycle % code_every == 0:
                lines.append(f"b{130 + cycle // code_every % 2:b} $")
        if cycle == ready_drop:
            lines.append("0%")
        if cycle == unknown_at:
            lines.append("x#")
        lines += [f"#{time + PERIOD_PS // 2}", "0!"]
    return lines


def test_dump_counts_transitions_in_the_scope_alone():
    dump = activity.read_dump(service_vcd(), activity.WATCHED)
    assert dump.span_s == pytest.approx((CYCLES - 0.5) * PERIOD_PS * 1e-12)
    clock = dump.signals["clk250"]
    assert clock.transitions == [2 * CYCLES - 1]
    assert dump.signals["pd_high"].transitions == [(CYCLES - 1) // 10]
    code = dump.signals["agc_code"]
    assert code.transitions == [(CYCLES - 1) // 40] + [0] * 7
    assert code.changes == (CYCLES - 1) // 40 and code.value == "10000011"
    assert dump.signals["ready"].value == "1"
    assert not any(signal.unknown for signal in dump.signals.values())


def test_dump_counts_each_bit_of_a_vector():
    bytes_sent = [0x01, 0x03, 0x02, 0x80]
    lines = HEADER.splitlines() + ["#0"] + [f"b{byte:b} \"\n#{10 * (at + 1)}" for at, byte in enumerate(bytes_sent)]
    text = "\n".join(lines).splitlines()
    data = activity.read_dump(text, ["data"]).signals["data"]
    # 01 -> 03 -> 02 -> 80: bit 1 rises, bit 0 falls, bits 1 and 7 move
    assert data.transitions == [1, 2, 0, 0, 0, 0, 0, 1]
    assert data.changes == 3


def test_dump_in_nanoseconds_scales_the_span():
    text = "\n".join(service_vcd()).replace("\t1ps", "\t10ns").splitlines()
    dump = activity.read_dump(text, ["clk250"])
    assert dump.span_s == pytest.approx((CYCLES - 0.5) * PERIOD_PS * 10e-9)


def test_dump_missing_or_garbled_fails():
    lines = service_vcd()
    with pytest.raises(ActivityError, match="no los"):
        activity.read_dump(lines, ["clk250", "los"])
    with pytest.raises(ActivityError, match="timescale"):
        activity.read_dump("\n".join(lines).replace("\t1ps", "\tone ps").splitlines(), ["clk250"])
    with pytest.raises(ActivityError, match="header"):
        activity.read_dump(HEADER.splitlines()[:-1], ["clk250"])
    with pytest.raises(ActivityError, match="spans no time"):
        activity.read_dump(HEADER.splitlines() + ["#5", "1!"], ["clk250"])
    with pytest.raises(ActivityError, match="missing"):
        activity.read_dump_file("/nonexistent/service.vcd", ["clk250"])


def test_service_figures_known_answer():
    dump = activity.read_dump(service_vcd(), activity.WATCHED)
    figures = activity.service_figures(dump, PERIOD_PS * 1e-12)
    cycles = CYCLES - 0.5
    assert figures["activity_cycles"] == int(cycles)
    assert figures["activity_window_us"] == pytest.approx(cycles * PERIOD_PS * 1e-6)
    # PRBS7 over whole periods: 64 of every 127 bits differ from the bit 8 later
    assert figures["activity_data_toggle"] == pytest.approx(64 / 127, rel=0.01)
    assert figures["activity_pd_high_toggle"] == pytest.approx(((CYCLES - 1) // 10) / cycles)
    assert figures["activity_code_steps"] == (CYCLES - 1) // 40


def test_service_figures_fail_out_of_service():
    period = PERIOD_PS * 1e-12

    def figures(**changes):
        return activity.service_figures(activity.read_dump(service_vcd(**changes), activity.WATCHED), period)

    with pytest.raises(ActivityError, match="ready"):
        figures(ready_drop=600)
    with pytest.raises(ActivityError, match="pd_high toggled"):
        figures(pd_every=200)
    with pytest.raises(ActivityError, match="agc_code changed"):
        figures(code_every=400)
    with pytest.raises(ActivityError, match="PRBS7"):
        figures(data=[0] * 8 * CYCLES)
    with pytest.raises(ActivityError, match="PRBS7"):
        figures(data=[bit % 2 for bit in range(8 * CYCLES)])
    with pytest.raises(ActivityError, match="X or Z"):
        figures(unknown_at=300)
    with pytest.raises(ActivityError, match="cycles"):
        activity.service_figures(activity.read_dump(service_vcd(), activity.WATCHED), period / 2)
