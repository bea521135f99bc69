import importlib.util
import math
from pathlib import Path

import pytest

REPORT = Path(__file__).resolve().parents[1] / "bench" / "shaping" / "report.py"
spec = importlib.util.spec_from_file_location("shaping_report", REPORT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

COLUMNS = "mode,zero_ghz,pole1_ghz,pole2_ghz,v_mv,i_mv,x_mv,s_mv,opening_pct,bw_line_ghz,bw_front_ghz"


def row(mode, zero, opening, bandwidth=1.5, poles=(1.6, 2.0)):
    return {"mode": mode, "zero_ghz": zero, "pole1_ghz": poles[0], "pole2_ghz": poles[1], "v_mv": 200.0,
            "i_mv": 20.0, "x_mv": 80.0, "s_mv": 300.0, "opening_pct": opening, "bw_line_ghz": 1.0,
            "bw_front_ghz": bandwidth}


def test_best_fixed_takes_the_largest_worst_corner():
    grids = {"tt": [row("fixed", 1.0, 36.0), row("fixed", 0.8, 34.0)],
             "ss_hot": [row("fixed", 1.0, 29.0), row("fixed", 0.8, 31.0)]}
    chosen, rows = report.best_fixed(grids, "fixed", {"tt", "ss_hot"}, 1.2)
    assert chosen == (0.8, 1.6, 2.0)
    assert rows["ss_hot"]["opening_pct"] == 31.0


def test_best_fixed_leaves_out_a_candidate_under_the_bandwidth_floor_at_a_locked_corner():
    grids = {"tt": [row("fixed", 1.0, 36.0), row("fixed", 0.8, 34.0)],
             "ss_hot": [row("fixed", 1.0, 29.0), row("fixed", 0.8, 31.0, bandwidth=1.1)]}
    chosen, _ = report.best_fixed(grids, "fixed", {"tt", "ss_hot"}, 1.2)
    assert chosen == (1.0, 1.6, 2.0)
    # a corner outside the locked ones does not bar it
    chosen, _ = report.best_fixed(grids, "fixed", {"tt"}, 1.2)
    assert chosen == (0.8, 1.6, 2.0)
    with pytest.raises(report.ReportError):
        report.best_fixed(grids, "fixed", {"tt", "ss_hot"}, 2.0)


def test_best_each_and_the_grid_edge():
    rows = [row("fixed", 0.6, 33.0), row("scaled", 1.0, 35.0, poles=(1.8, 2.0)), row("fixed", 0.8, 37.0, bandwidth=1.0)]
    chosen = report.best_each(rows, "tt", {"tt"}, 1.2)
    assert chosen["opening_pct"] == 35.0
    assert not report.on_edge(chosen, rows)
    assert report.on_edge(rows[0], rows)


def test_label_names_missing_poles():
    assert report.label((0.8, 1.2, 1.8)) == "zero 0.80, poles 1.20 and 1.80 GHz"
    assert report.label((math.inf, 1.2, math.inf)) == "zero none, poles 1.20 GHz"
    assert report.label((1.0, 2.0, 2.0), 0.5) == "zero 0.50, poles 1.00 and 1.00 GHz"


def test_read_run(tmp_path):
    (tmp_path / "command.log").write_text("code = 57\nbuilt_opening_pct = 32.5\n")
    (tmp_path / "grid.csv").write_text(f"{COLUMNS}\nfixed,inf,inf,inf,200,20,80,300,33.3,1.0,1.5\n"
                                       "scaled,inf,inf,inf,200,20,80,300,33.3,1.0,1.5\n")
    figures, rows = report.read_run(tmp_path)
    assert figures["code"] == 57
    assert rows[1]["mode"] == "scaled" and rows[0]["opening_pct"] == pytest.approx(33.3)


def test_unfinished_or_garbled_runs(tmp_path):
    assert report.read_run(tmp_path) is None
    (tmp_path / "command.log").write_text("code = 57\n")
    (tmp_path / "grid.csv").write_text(f"{COLUMNS}\n")
    assert report.read_run(tmp_path) is None
    (tmp_path / "command.log").write_text("built_opening_pct = 32.5\n")
    (tmp_path / "grid.csv").write_text(f"{COLUMNS}\nfixed,inf,inf,inf,200,20,80,300,lots,1.0,1.5\n")
    with pytest.raises(report.ReportError):
        report.read_run(tmp_path)
    (tmp_path / "grid.csv").write_text(f"{COLUMNS}\nfixed,inf,inf,inf,200,20,80,300,33.3,1.0,1.5\n")
    with pytest.raises(report.ReportError):
        report.read_run(tmp_path)
