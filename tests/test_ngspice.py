import subprocess
import sys
import time
from pathlib import Path

import pytest

from sabagc import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent


def divider(include, table="ratio.txt"):
    return (f"* divider\n.include \"{include}\"\nv1 in 0 dc 1\nx1 in out 0 half\n.control\n"
            "set wr_singlescale\nset wr_vecnames\nop\nlet ratio = v(out)/v(in)\necho \"ratio $&ratio\"\n"
            f"dc v1 1 2 1\nlet ratio = v(out)/v(in)\nwrdata {table} ratio\n.endc\n.end\n")


def cell(folder, top=1000):
    path = Path(folder) / "cell.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* half\n.subckt half a b g\nr1 a b {top}\nr2 b g 1000\n.ends\n")
    return path


def ratio(log):
    return float(next(line.split()[1] for line in log.splitlines() if line.startswith("ratio ")))


def test_a_run_gives_its_answer_and_its_cpu(tmp_path):
    log, seconds = ngspice.execute(divider(cell(tmp_path / "a")), tmp_path / "run", "divider")
    assert ratio(log) == pytest.approx(0.5)
    assert 0 < seconds < 10
    assert ngspice.table(tmp_path / "run" / "ratio.txt", ["ratio"])["ratio"][0] == pytest.approx(0.5)


def test_every_run_simulates_its_own_deck(tmp_path):
    include = cell(tmp_path / "a")
    ngspice.execute(divider(include), tmp_path / "run", "divider")
    include.write_text(include.read_text().replace("r1 a b 1000", "r1 a b 3000"))
    log, _ = ngspice.execute(divider(include), tmp_path / "run", "divider")
    assert ratio(log) == pytest.approx(0.25)
    assert ngspice.table(tmp_path / "run" / "ratio.txt", ["ratio"])["ratio"][0] == pytest.approx(0.25)


def test_a_failed_run_fails(tmp_path):
    broken = divider(cell(tmp_path / "a")).replace("x1 in out 0 half", "x1 in out 0 missing")
    with pytest.raises(ngspice.SimulationError):
        ngspice.execute(broken, tmp_path / "run", "divider")


# the corner's runs and the bench's CPU seconds

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text(cell(tmp_path / "cells").read_text())
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path / "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("LANE_STANDINS", raising=False)
    (tmp_path / "tt").mkdir()
    found = bench.Corner(cpu_figure=None)
    found.levels = []
    return found


BODY = ("x1 vdd out 0 half\n.control\nset wr_singlescale\nset wr_vecnames\ndc vdd 1 2 1\nlet ratio = v(out)/v(vdd)\n"
        "wrdata {table} ratio\n.endc")


def test_a_corner_run_never_reads_an_earlier_table(corner):
    corner.run("divider", "divider", BODY.format(table="ratio.txt"), channel=False)
    assert ngspice.table(corner.folder / "divider" / "ratio.txt", ["ratio"])["ratio"][0] == pytest.approx(0.5)
    corner.run("divider", "divider", BODY.format(table="other.txt"), channel=False)
    with pytest.raises(ngspice.SimulationError, match="not written"):
        ngspice.table(corner.folder / "divider" / "ratio.txt", ["ratio"])


def test_a_corner_counts_each_run_cpu(corner):
    corner.run("divider", "divider", BODY.format(table="ratio.txt"), channel=False)
    corner.run("divider", "divider", BODY.format(table="ratio.txt"), channel=False)
    rows = (corner.folder / "cpu_seconds.txt").read_text().split("\n")
    assert [row.split()[0] for row in rows if row] == ["divider", "divider"]
    assert corner.cpu["divider"] == pytest.approx(sum(float(row.split()[1]) for row in rows if row), abs=0.1)


def burn(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass


def test_cpu_seconds_count_this_process_and_its_children():
    before = bench.cpu_seconds()
    burn(0.3)
    own = bench.cpu_seconds() - before
    assert 0.3 <= own < 0.5
    before = bench.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nstart = time.process_time()\n"
                    "while time.process_time() - start < 0.4:\n    pass\n"], check=True)
    child = bench.cpu_seconds() - before
    assert 0.4 <= child < 0.7


def test_a_bench_prints_its_cpu_as_it_exits(tmp_path):
    script = ("import os, time\nfrom sabagc import bench\ncorner = bench.Corner(cpu_figure='model_cpu_s')\n"
              "print('eye_pct = 27')\nstart = time.process_time()\n"
              "while time.process_time() - start < 0.3:\n    pass\nraise SystemExit(1)\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    lines = done.stdout.strip().split("\n")
    assert lines[0] == "eye_pct = 27"
    name, value = lines[-1].split(" = ")
    assert name == "model_cpu_s" and 0.3 <= float(value) < 1.5


def test_a_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.Corner()
