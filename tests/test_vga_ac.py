import numpy as np
import pytest

from sabagc import dblinear, front_ac, vga_ac

FREQUENCY = np.array([90e6, 100e6, 110e6])
CODES = list(range(0, 256, 4)) + [255]


def tables(gains):
    return {code: (FREQUENCY, np.full(3, gain)) for code, gain in zip(CODES, gains)}


def write(folder, gains, prefix="vga_ac"):
    for code, gain in zip(CODES, gains):
        rows = "\n".join(f"{frequency:.6e} {gain:.6f}" for frequency in FREQUENCY)
        (folder / f"{prefix}_{code}.txt").write_text(f"frequency gain\n{rows}\n")


def test_span_of_a_straight_gain_against_code():
    found = vga_ac.figures(tables([10 - 0.2 * code for code in CODES]))
    assert found["dblinear_span_db"] == pytest.approx(51, abs=0.05)
    assert found["gain_code0_db"] == pytest.approx(10) and found["gain_code255_db"] == pytest.approx(-41)


def test_flat_top_is_left_out_of_the_window():
    found = vga_ac.figures(tables([10 - 0.2 * max(code, 100) for code in CODES]))
    assert 28 <= found["dblinear_span_db"] <= 34 and found["window_first_code"] >= 80


def test_tables_are_read_from_the_bench_folder(tmp_path):
    write(tmp_path, [5 - 0.1 * code for code in CODES])
    found = vga_ac.figures(front_ac.read(tmp_path, "vga_ac"))
    assert found["dblinear_span_db"] == pytest.approx(25.5, abs=0.05)


def test_front_end_tables_are_not_taken_for_the_vga(tmp_path):
    write(tmp_path, [5 - 0.1 * code for code in CODES], prefix="front_ac")
    with pytest.raises(front_ac.CornerError):
        front_ac.read(tmp_path, "vga_ac")


def test_sweep_without_code_255_fails():
    partial = {code: table for code, table in tables([-0.2 * code for code in CODES]).items() if code != 255}
    with pytest.raises(front_ac.CornerError):
        vga_ac.figures(partial)


def test_garbled_gain_fails():
    gains = [-0.2 * code for code in CODES]
    gains[10] = float("nan")
    with pytest.raises((front_ac.CornerError, dblinear.SpanError)):
        vga_ac.figures(tables(gains))


def test_bench_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vga_ac.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_with_a_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, [5 - 0.1 * code for code in CODES])
    (tmp_path / "vga_ac_128.txt").write_text("frequency gain\n1e8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vga_ac.main() == 1
    assert "vga_ac:" in capsys.readouterr().err


def test_bench_prints_its_span(tmp_path, monkeypatch, capsys):
    write(tmp_path, [5 - 0.1 * code for code in CODES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vga_ac.main() == 0
    assert "dblinear_span_db = 25.5" in capsys.readouterr().out
