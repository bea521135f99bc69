from pathlib import Path

import pytest

from sabagc import ngspice


def divider(include):
    return (f"* divider\n.include \"{include}\"\nv1 in 0 dc 1\nx1 in out 0 half\n.control\n"
            "set wr_singlescale\nset wr_vecnames\nop\nlet ratio = v(out)/v(in)\necho \"ratio $&ratio\"\n"
            "dc v1 1 2 1\nlet ratio = v(out)/v(in)\nwrdata ratio.txt ratio\n.endc\n.end\n")


@pytest.fixture
def simulated(monkeypatch):
    """The runs that reached ngspice, by folder name."""
    folders, simulate = [], ngspice.simulate

    def counted(folder, name):
        folders.append(Path(folder).name)
        return simulate(folder, name)

    monkeypatch.setattr(ngspice, "simulate", counted)
    return folders


def cell(folder, top=1000, comment="* half"):
    path = Path(folder) / "cell.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{comment}\n.subckt half a b g\nr1 a b {top}\nr2 b g 1000\n.ends\n")
    return path


def ratio(log):
    return float(next(line.split()[1] for line in log.splitlines() if line.startswith("ratio ")))


def test_a_run_gives_its_answer_and_its_cpu(tmp_path):
    log, seconds = ngspice.execute(divider(cell(tmp_path / "a")), tmp_path / "run", "divider")
    assert ratio(log) == pytest.approx(0.5)
    assert seconds >= 0
    assert ngspice.table(tmp_path / "run" / "ratio.txt", ["ratio"])["ratio"][0] == pytest.approx(0.5)


def test_an_identical_run_is_read_back(tmp_path, simulated):
    store = ngspice.Store(tmp_path / "store")
    first, seconds = ngspice.execute(divider(cell(tmp_path / "a")), tmp_path / "one", "divider", store)
    # the same cell in another folder, its comment changed: the same simulation
    again, reused = ngspice.execute(divider(cell(tmp_path / "b", comment="* half, copied")), tmp_path / "two",
                                    "divider", store)
    assert simulated == ["one"] and reused == 0
    assert again == first
    assert (tmp_path / "two" / "ratio.txt").read_text() == (tmp_path / "one" / "ratio.txt").read_text()


def test_a_changed_include_runs_again(tmp_path, simulated):
    store = ngspice.Store(tmp_path / "store")
    ngspice.execute(divider(cell(tmp_path / "a")), tmp_path / "one", "divider", store)
    log, _ = ngspice.execute(divider(cell(tmp_path / "b", top=3000)), tmp_path / "two", "divider", store)
    assert simulated == ["one", "two"]
    assert ratio(log) == pytest.approx(0.25)


def test_another_name_runs_again(tmp_path, simulated):
    store = ngspice.Store(tmp_path / "store")
    include = cell(tmp_path / "a")
    ngspice.execute(divider(include), tmp_path / "one", "divider", store)
    ngspice.execute(divider(include), tmp_path / "two", "other", store)
    assert simulated == ["one", "two"]


def test_an_unfinished_entry_is_not_read(tmp_path, simulated):
    store = ngspice.Store(tmp_path / "store")
    include = cell(tmp_path / "a")
    ngspice.execute(divider(include), tmp_path / "one", "divider", store)
    for complete in (tmp_path / "store").glob("*/complete"):
        complete.unlink()
        (complete.parent / "ratio.txt").write_text("garbled\n")
    ngspice.execute(divider(include), tmp_path / "two", "divider", store)
    assert simulated == ["one", "two"]
    assert ngspice.table(tmp_path / "two" / "ratio.txt", ["ratio"])["ratio"][0] == pytest.approx(0.5)


def test_a_failed_run_fails_and_is_not_kept(tmp_path):
    store = ngspice.Store(tmp_path / "store")
    broken = divider(cell(tmp_path / "a")).replace("x1 in out 0 half", "x1 in out 0 missing")
    for folder in ("one", "two"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.execute(broken, tmp_path / folder, "divider", store)
    assert not list((tmp_path / "store").glob("*/complete"))


def library(folder, spare="1000", inner="1000"):
    """half instantiates leg, and spare is in the file but in no deck."""
    path = Path(folder) / "library.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".subckt leg a b\nr1 a b {inner}\n.ends\n.subckt half a b g\nx1 a b leg\n"
                    f"+ \nr2 b g 1000\n.ends\n.subckt spare a b\nr1 a b {spare}\n.ends\n")
    return path


def test_a_change_that_no_instance_reaches_is_read_back(tmp_path, simulated):
    store = ngspice.Store(tmp_path / "store")
    ngspice.execute(divider(library(tmp_path / "a")), tmp_path / "one", "divider", store)
    log, _ = ngspice.execute(divider(library(tmp_path / "b", spare="5000")), tmp_path / "two", "divider", store)
    assert simulated == ["one"]
    assert ratio(log) == pytest.approx(0.5)


def test_a_change_inside_a_reached_subcircuit_runs_again(tmp_path, simulated):
    store = ngspice.Store(tmp_path / "store")
    ngspice.execute(divider(library(tmp_path / "a")), tmp_path / "one", "divider", store)
    log, _ = ngspice.execute(divider(library(tmp_path / "b", inner="3000")), tmp_path / "two", "divider", store)
    assert simulated == ["one", "two"]
    assert ratio(log) == pytest.approx(0.25)


def test_the_source_path_alone_leaves_the_key(tmp_path, monkeypatch):
    store, deck = ngspice.Store(tmp_path / "store"), divider(cell(tmp_path / "a"))
    keys = []
    for name, lines in (("one", "set num_threads=1\nsetcs sourcepath = ( $sourcepath '/project' )\n"),
                        ("two", "set num_threads=1\nsetcs sourcepath = ( $sourcepath '/copy' )\n"),
                        ("three", "set num_threads=2\nsetcs sourcepath = ( $sourcepath '/project' )\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / ".spiceinit").write_text(lines)
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / name))
        keys.append(store.key(deck, tmp_path / "run", "divider"))
    assert keys[0] == keys[1] != keys[2]
