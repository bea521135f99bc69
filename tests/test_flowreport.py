import pytest

from sabagc import flowreport
from sabagc.flowreport import FlowReportError

CORNERS = """slow setup 0.1234
slow hold 0.2500
typ setup 1.5000
typ hold 0.0800
fast setup 2.0000
fast hold -0.0310
"""

POWER = """==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.60e-03   4.34e-04   7.53e-06   4.04e-03  26.8%
Total                  9.39e-03   5.66e-03   2.37e-05   1.51e-02 100.0%
                          62.3%      37.6%       0.2%
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.67e-03   5.49e-04   1.09e-06   5.22e-03  27.3%
Total                  1.19e-02   7.16e-03   1.10e-06   1.91e-02 100.0%
                          62.5%      37.5%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.35e-02   8.41e-03   1.12e-06   2.19e-02 100.0%

==========================================================================
finish report_design_area
"""

ACTIVITY = """==========================================================================
default report_power
--------------------------------------------------------------------------
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           4.6700e-03 5.4900e-04 1.0900e-06 5.2200e-03  27.4%
Total                1.1900e-02 7.1600e-03 1.1000e-06 1.9061e-02 100.0%
                          62.4%      37.6%       0.0%
Annotated 12464 pin activities.
vcd         12464
unannotated     1
Unannotated pins:
 ANTENNA_1/DIODE
==========================================================================
vcd report_power
--------------------------------------------------------------------------
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           4.2000e-03 1.2000e-04 8.0000e-09 4.3200e-03  36.3%
Total                9.5000e-03 2.4000e-03 1.2000e-08 1.1900e-02 100.0%
                          79.8%      20.2%       0.0%
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_TWO = """violation type: Metal Spacing
	srcs: net:clk250
	bbox = (118.0550, 124.0800) - (118.1400, 124.4450) on Layer met3
violation type: Short
	srcs: net:a net:b
	bbox = (1.0, 2.0) - (1.5, 2.5) on Layer met1
"""


def test_corner_slacks_read_each_corner_and_sign():
    slacks = flowreport.corner_slacks(CORNERS)
    assert slacks["slow", "setup"] == 0.1234
    assert slacks["slow", "hold"] == 0.25
    assert slacks["fast", "setup"] == 2.0
    assert slacks["fast", "hold"] == -0.031


def test_corner_slacks_do_not_depend_on_order():
    swapped = "\n".join(reversed(CORNERS.splitlines()))
    assert flowreport.corner_slacks(swapped) == flowreport.corner_slacks(CORNERS)


def test_corner_slacks_missing_corner_fails():
    text = "\n".join(line for line in CORNERS.splitlines() if not line.startswith("fast hold"))
    with pytest.raises(FlowReportError, match="fast hold"):
        flowreport.corner_slacks(text)


def test_corner_slacks_garbled_line_fails():
    with pytest.raises(FlowReportError, match="not understood"):
        flowreport.corner_slacks(CORNERS + "slow setup n/a\n")
    with pytest.raises(FlowReportError, match="twice"):
        flowreport.corner_slacks(CORNERS + "slow setup 0.5\n")


def test_power_reads_the_typical_corner_in_milliwatts():
    assert flowreport.power_mw(POWER) == pytest.approx(19.1)
    assert flowreport.power_mw(POWER, "slow") == pytest.approx(15.1)
    assert flowreport.power_mw(POWER, "fast") == pytest.approx(21.9)


def test_power_missing_section_or_corner_fails():
    with pytest.raises(FlowReportError, match="report_power"):
        flowreport.power_mw(POWER.replace("finish report_power", "finish report_area"))
    with pytest.raises(FlowReportError, match="corner typ"):
        flowreport.power_mw(POWER.replace("Corner: typ", "Corner: tt"))
    without_total = POWER.replace("Total                  1.19e-02   7.16e-03   1.10e-06   1.91e-02 100.0%", "")
    with pytest.raises(FlowReportError, match="no total"):
        flowreport.power_mw(without_total)


def test_power_total_must_match_its_parts():
    garbled = POWER.replace("1.10e-06   1.91e-02", "1.10e-06   3.82e-02")
    with pytest.raises(FlowReportError, match="sum"):
        flowreport.power_mw(garbled)


def test_power_reads_the_named_section():
    assert flowreport.power_mw(ACTIVITY, section="default") == pytest.approx(19.061)
    assert flowreport.power_mw(ACTIVITY, section="vcd") == pytest.approx(11.9)
    with pytest.raises(FlowReportError, match="finish report_power"):
        flowreport.power_mw(ACTIVITY)
    # a section without its own table never reads the next one's
    without_table = ACTIVITY.replace("Corner: typ", "Corner: tt", 1)
    with pytest.raises(FlowReportError, match="default report_power section has no power at corner typ"):
        flowreport.power_mw(without_table, section="default")
    assert flowreport.power_mw(without_table, section="vcd") == pytest.approx(11.9)


def test_annotation_counts_pins():
    assert flowreport.annotation(ACTIVITY) == (12464, 1)


def test_annotation_missing_or_garbled_fails():
    with pytest.raises(FlowReportError, match="0 read_vcd counts"):
        flowreport.annotation(ACTIVITY.replace("Annotated 12464 pin activities.", ""))
    with pytest.raises(FlowReportError, match="2 read_vcd counts"):
        flowreport.annotation(ACTIVITY + "Annotated 12464 pin activities.\n")
    with pytest.raises(FlowReportError, match="summary"):
        flowreport.annotation(ACTIVITY.replace("unannotated     1", "unannotated     n/a"))
    with pytest.raises(FlowReportError, match="twice"):
        flowreport.annotation(ACTIVITY + "vcd         12464\n")
    with pytest.raises(FlowReportError, match="summary counts 12000"):
        flowreport.annotation(ACTIVITY.replace("vcd         12464", "vcd         12000"))
    with pytest.raises(FlowReportError, match="summary counts 0"):
        flowreport.annotation(ACTIVITY.replace("vcd         12464\n", ""))
    with pytest.raises(FlowReportError, match="input"):
        flowreport.annotation(ACTIVITY.replace("unannotated     1", "input          40\nunannotated     1"))


def test_activity_power_takes_the_vcd_section():
    values = flowreport.activity_power(ACTIVITY, 19.1)
    assert values == {"power_mw": pytest.approx(11.9), "power_annotated_pins": 12464, "power_unannotated_pins": 1}


def test_activity_power_fails_on_too_few_annotated_pins():
    few = ACTIVITY.replace("12464", "12300").replace("unannotated     1", "unannotated   165")
    with pytest.raises(FlowReportError, match="only 12300 of 12465"):
        flowreport.activity_power(few, 19.1)
    none = ACTIVITY.replace("Annotated 12464", "Annotated 0").replace("vcd         12464\n", "").replace(
        "unannotated     1", "unannotated 12465")
    with pytest.raises(FlowReportError, match="only 0 of 12465"):
        flowreport.activity_power(none, 19.1)
    assert flowreport.activity_power(ACTIVITY.replace("unannotated     1", "unannotated   125"),
                                     19.1)["power_unannotated_pins"] == 125


def test_activity_power_fails_when_the_default_differs_from_the_flow():
    with pytest.raises(FlowReportError, match="did not load"):
        flowreport.activity_power(ACTIVITY, 9.55)
    with pytest.raises(FlowReportError, match="did not load"):
        flowreport.activity_power(ACTIVITY, 38.2)


def test_route_violations_take_the_last_checks():
    assert flowreport.route_violations("", ROUTE_LOG) == 0
    last_bad = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 2.\n[INFO ANT-0002] Found 3 net violations.\n"
    assert flowreport.route_violations(DRC_TWO, last_bad) == 5


def test_route_violations_report_and_log_must_agree():
    with pytest.raises(FlowReportError, match="lists 2"):
        flowreport.route_violations(DRC_TWO, ROUTE_LOG)


def test_route_violations_missing_checks_fail():
    with pytest.raises(FlowReportError, match="DRT-0199"):
        flowreport.route_violations("", "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(FlowReportError, match="ANT-0002"):
        flowreport.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_figures_read_a_run_and_fail_on_a_missing_file(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corners.rpt").write_text(CORNERS)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_finish.rpt").write_text(POWER)
    (reports / "6_activity.rpt").write_text(ACTIVITY)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    values = flowreport.figures(reports, logs)
    assert values == {
        "setup_slack_slow_ns": 0.1234, "hold_slack_slow_ns": 0.25,
        "setup_slack_fast_ns": 2.0, "hold_slack_fast_ns": -0.031,
        "route_violations": 0, "power_default_mw": pytest.approx(19.1), "power_mw": pytest.approx(11.9),
        "power_annotated_pins": 12464, "power_unannotated_pins": 1,
    }
    for name in ("6_activity.rpt", "5_route_drc.rpt"):
        (reports / name).unlink()
        with pytest.raises(FlowReportError, match="missing"):
            flowreport.figures(reports, logs)
