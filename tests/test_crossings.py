import importlib.util
from pathlib import Path

import pytest

REPORT = Path(__file__).resolve().parents[1] / "bench" / "crossings" / "report.py"
spec = importlib.util.spec_from_file_location("crossings_report", REPORT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

LIMITS = """
[[spec]]
name = "bandwidth"
figure = "front.bw_ghz"
min = 1.2
unit = "GHz"

[[spec]]
name = "span"
figure = "front.span_db"
min = 26
unit = "dB"

[[spec]]
name = "span_36"
figure = "front.span_db"
min = 36
unit = "dB"
stretch = true

[[spec]]
name = "energy"
figure = "front.energy_pj"
max = 28
unit = "pJ"
corners = ["tt"]
reason = "typical only"
"""

CONFIG = """
kind = "models"
kit = "sky130"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.71
temp = 105

[[corner]]
name = "cold"
process = "ss"
vdd = 1.89
temp = -20
res = "high"
cap = "high"

[[bench]]
name = "front"
deck = "bench/front.sp"
"""

OWN = """
include = "signoff/limits.toml"

[[spec]]
name = "swing_low"
figure = "front.swing_mvppd"
min = 270
unit = "mVppd"

[[spec]]
name = "swing_high"
figure = "front.swing_mvppd"
max = 330
unit = "mVppd"

[[spec]]
name = "spread"
figure = "front.spread"
max = 0.1
samples = 20
"""


def project(tmp_path, logs, statuses=None):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "own.toml").write_text(OWN)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    for corner, text in logs.items():
        folder = tmp_path / "runs" / "front" / corner
        (folder / "signoff" / "spec" / "front" / corner).mkdir(parents=True)
        (folder / "signoff" / "spec" / "front" / corner / "run.log").write_text(text)
        (folder / "status").write_text((statuses or {}).get(corner, "0") + "\n")
        (folder / "sim.log").write_text(f"front {corner}: the measure bw found nothing\n")
    return tmp_path


def run(tmp_path):
    config = report._read_toml(tmp_path / "crossings.toml")
    rows = report.read_rows(tmp_path / "signoff" / "own.toml", tmp_path)
    return report.build(config, tmp_path / "runs", rows)


def arguments(tmp_path):
    return ["--config", str(tmp_path / "crossings.toml"), "--limits", str(tmp_path / "signoff" / "own.toml"),
            "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "page.rst"), "--root", str(tmp_path)]


HOT = "bw_ghz = 1.35\nspan_db = 30.2\nswing_mvppd = 300\nenergy_pj = 31\n"
COLD = "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\nbw_ghz         =  1.050000e+00 at=  2e+09\n" \
       "span_db = 40\nswing_mvppd = 340\nenergy_pj = 12\n"


def test_known_figures_give_the_known_table(tmp_path):
    tables, failures, incomplete = run(project(tmp_path, {"hot": HOT, "cold": COLD}))
    assert tables[0].header == ["Figure", "Limit", "hot", "cold"]
    assert tables[0].lines == [
        ["bw_ghz", "at least 1.2 GHz", "1.35 met", "1.05 missed"],
        ["span_db", "at least 26 dB, stretch at least 36 dB", "30.2 met, stretch missed", "40 met, stretch met"],
        ["swing_mvppd", "at least 270 mVppd, at most 330 mVppd", "300 met", "340 missed"],
        ["energy_pj", "", "31", "12"],
    ]
    assert failures == ["front.bw_ghz at cold: 1.05 against at least 1.2 GHz (bandwidth)",
                        "front.swing_mvppd at cold: 340 against at most 330 mVppd (swing_high)"]
    assert incomplete == []


@pytest.mark.parametrize("values", [[1.3, 1.1], [1.1, 1.3]])
def test_worst_value_is_picked_in_either_order(values):
    low = report.Row("low", "front", "x", 1.2, None, "GHz", False)
    high = report.Row("high", "front", "x", None, 1.2, "GHz", False)
    assert low.worst(values) == 1.1
    assert high.worst(values) == 1.3
    text, failures = report.judge(values, [low])
    assert text == "1.1 .. 1.3 missed"
    assert failures == ["1.1 against at least 1.2 GHz (low)"]


@pytest.mark.parametrize("lines", [["x = 1.3", "x = 1.1"], ["x = 1.1", "x = 1.3"]])
def test_repeated_figure_keeps_every_value(lines):
    assert sorted(report.parse_log("\n".join(lines))["x"]) == [1.1, 1.3]


def test_lone_max_met_only_by_a_negative_value_is_missed():
    row = report.Row("errors", "lane", "errors", None, 0, "errors", False)
    assert report.judge([-1.0], [row])[0] == "-1 missed"
    assert report.judge([0.0], [row])[0] == "0 met"


def test_missing_and_garbled_figures_fail(tmp_path, capsys):
    garbled = "bw_ghz = nan\nspan_db = 30\nenergy_pj = 20\n"
    project(tmp_path, {"hot": garbled, "cold": COLD})
    assert report.main(arguments(tmp_path)) == 1
    page = (tmp_path / "page.rst").read_text()
    assert "garbled (nan)" in page
    assert "front.swing_mvppd at hot: missing" in page
    assert "front.bw_ghz at hot: garbled (nan)" in capsys.readouterr().err


def test_failed_measure_reads_as_garbled():
    found = report.parse_log("Error: measure  bw_ghz  when(WHEN) : out of interval\n")
    assert report.judge(found["bw_ghz"], [])[1] == ["garbled (failed measure)"]


def test_failed_and_absent_runs_are_listed(tmp_path):
    project(tmp_path, {"hot": HOT, "cold": COLD}, {"cold": "1"})
    tables, failures, incomplete = run(tmp_path)
    assert tables[0].lines[0] == ["bw_ghz", "at least 1.2 GHz", "1.35 met", "void"]
    assert incomplete == ["front at cold: exit status 1: the measure bw found nothing"]
    (tmp_path / "runs" / "front" / "hot" / "status").unlink()
    assert run(tmp_path)[2][0] == "front at hot: no run was made"


def test_garbled_status_stops_the_report(tmp_path):
    project(tmp_path, {"hot": HOT, "cold": COLD}, {"hot": "done"})
    assert report.main(arguments(tmp_path)) == 2
    assert not (tmp_path / "page.rst").exists()


def test_page_names_its_generator(tmp_path):
    project(tmp_path, {"hot": HOT, "cold": HOT})
    assert report.main(arguments(tmp_path)) == 0
    first = (tmp_path / "page.rst").read_text().split("\n")[0]
    assert "make crossings" in first and "bench/crossings/report.py" in first


def test_page_says_which_block_is_extracted(tmp_path):
    project(tmp_path, {"hot": HOT, "cold": HOT})
    assert report.main(arguments(tmp_path)) == 0
    assert "every block is simulated as its schematic" in (tmp_path / "page.rst").read_text()
    config = tmp_path / "crossings.toml"
    config.write_text(config.read_text() + '\n[[cell]]\nname = "vga"\nlayout = "build/gds/vga.gds"\n')
    assert report.main(arguments(tmp_path)) == 0
    page = " ".join((tmp_path / "page.rst").read_text().split())
    assert "vga is simulated as extracted from its layout" in page


@pytest.mark.parametrize("entry", ['[library]\nlayout = "gds/{cell}.gds"\n',
                                   '[[cell]]\nname = "vga"\nextracted = "vga.spice"\n'])
def test_layout_keys_the_page_cannot_describe_stop_it(tmp_path, entry):
    project(tmp_path, {"hot": HOT, "cold": HOT})
    config = tmp_path / "crossings.toml"
    config.write_text(config.read_text() + "\n" + entry)
    assert report.main(arguments(tmp_path)) == 2
    assert not (tmp_path / "page.rst").exists()
