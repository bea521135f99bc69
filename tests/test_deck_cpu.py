from pathlib import Path

import pytest

from sabagc import ngspice
from sabagc.deck_cpu import DeckCpuError, ngspice_cpu

HELPER = Path(__file__).resolve().parent.parent / "sabagc/deck_cpu.py"


def process(proc, pid, name, parent, user=0, system=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    fields = ["S", parent, pid, pid, 0, -1, 4194304, 10, 0, 0, 0, user, system] + [0] * 10
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(str(field) for field in fields) + "\n")


def test_the_nearest_ngspice_above_is_read(tmp_path):
    process(tmp_path, 40, "signoff", 1, user=900, system=100)
    process(tmp_path, 200, "ngspice", 40, user=250, system=50)
    process(tmp_path, 300, "sh", 200, user=1, system=1)
    process(tmp_path, 301, "python3", 300, user=3, system=1)
    assert ngspice_cpu(301, tmp_path, ticks=100) == pytest.approx(3.0)
    assert ngspice_cpu(200, tmp_path, ticks=100) == pytest.approx(3.0)
    assert ngspice_cpu(301, tmp_path, ticks=250) == pytest.approx(1.2)


def test_a_name_with_spaces_and_brackets_is_read_whole(tmp_path):
    process(tmp_path, 200, "ngspice", 1, user=120, system=30)
    process(tmp_path, 300, "odd (name) x", 200)
    assert ngspice_cpu(300, tmp_path, ticks=100) == pytest.approx(1.5)


def test_no_ngspice_above_fails(tmp_path):
    process(tmp_path, 300, "sh", 1)
    with pytest.raises(DeckCpuError, match="no ngspice"):
        ngspice_cpu(300, tmp_path, ticks=100)


def test_a_missing_or_garbled_state_fails(tmp_path):
    with pytest.raises(DeckCpuError, match="process 300"):
        ngspice_cpu(300, tmp_path, ticks=100)
    (tmp_path / "301").mkdir()
    (tmp_path / "301" / "stat").write_text("301 (sh) S two\n")
    with pytest.raises(DeckCpuError, match="process 301"):
        ngspice_cpu(301, tmp_path, ticks=100)


def test_a_deck_prints_its_own_cpu(tmp_path):
    deck = ("* rc\nv1 in 0 pulse(0 1 0 10p 10p 0.5n 1n)\nr1 in out 1k\nc1 out 0 100f\n.control\ntran 1p 400n\n"
            f"shell python3 {HELPER}\n.endc\n.end\n")
    log, seconds = ngspice.execute(deck, tmp_path, "rc")
    printed = ngspice.values(log)["deck_cpu_s"]
    assert seconds > 0.2
    assert 0.5 * seconds <= printed <= seconds + 0.02
