import numpy as np
import pytest

from sabagc import front_ac
from sabagc.front_ac import CornerError, both_ranges, figures, high_name, lower_corner, read, upper_corner

FREQUENCY = np.logspace(3, np.log10(20e9), 200)


def band(low, high, midband_db=6.0):
    """A first-order band pass: high-pass corner low, low-pass corner high."""
    ratio = 1j * FREQUENCY / low
    return midband_db + 20 * np.log10(np.abs(ratio / (1 + ratio) / (1 + 1j * FREQUENCY / high)))


@pytest.mark.parametrize("high", [1.2e9, 2.4e9, 5e9])
def test_upper_corner_of_a_single_pole(high):
    assert upper_corner(FREQUENCY, band(100e3, high)) == pytest.approx(high, rel=0.03)


@pytest.mark.parametrize("low", [50e3, 100e3, 200e3])
def test_lower_corner_of_a_single_zero(low):
    assert lower_corner(FREQUENCY, band(low, 3e9)) == pytest.approx(low, rel=0.03)


def test_gain_that_never_falls_reads_as_the_sweep_end():
    assert upper_corner(FREQUENCY, np.full_like(FREQUENCY, 3.0)) == pytest.approx(FREQUENCY[-1])


def test_worst_bandwidth_is_picked_in_either_order():
    codes = [0, 64, 128, 255]
    highs = [3e9, 1.5e9, 2.5e9, 4e9]
    tables = {code: (FREQUENCY, band(100e3, high, 8 - 0.2 * code)) for code, high in zip(codes, highs)}
    found = figures(tables)
    assert found["bw_min_ghz"] == pytest.approx(1.5, rel=0.03) and found["bw_min_code"] == 64
    swapped = {code: (FREQUENCY, band(100e3, high, 8 - 0.2 * code)) for code, high in zip(codes, highs[::-1])}
    found = figures(swapped)
    assert found["bw_min_ghz"] == pytest.approx(1.5, rel=0.03) and found["bw_min_code"] == 128
    assert found["gain_code0_db"] == pytest.approx(8, abs=0.05)
    assert found["gain_code255_db"] == pytest.approx(8 - 51, abs=0.05)


def test_garbled_table_fails():
    with pytest.raises(CornerError):
        upper_corner(FREQUENCY[::-1], band(100e3, 2e9)[::-1])
    with pytest.raises(CornerError):
        upper_corner(FREQUENCY[:5], band(100e3, 2e9)[:5])


def test_missing_tables_fail(tmp_path):
    with pytest.raises(CornerError):
        read(tmp_path)


def test_table_without_its_column_fails(tmp_path):
    for code in (0, 128, 255):
        (tmp_path / f"front_ac_{code}.txt").write_text(" frequency other\n 1e3 1\n 1e4 2\n")
    with pytest.raises(Exception, match="no column gain"):
        read(tmp_path)


def test_dcoc_corner_is_the_highest_lower_corner_in_either_order():
    codes = [0, 64, 128, 255]
    lows = [80e3, 150e3, 100e3, 60e3]
    for order in (lows, lows[::-1]):
        tables = {code: (FREQUENCY, band(low, 3e9, 8 - 0.2 * code)) for code, low in zip(codes, order)}
        assert figures(tables)["dcoc_corner_khz"] == pytest.approx(150, rel=0.03)


def test_lower_corner_is_not_the_upper_one():
    gain = band(100e3, 2e9)
    assert lower_corner(FREQUENCY, gain) == pytest.approx(100e3, rel=0.03)
    assert upper_corner(FREQUENCY, gain) == pytest.approx(2e9, rel=0.03)
    assert lower_corner(FREQUENCY, gain + 20) == pytest.approx(100e3, rel=0.03)


def test_lower_corner_of_a_garbled_table_fails():
    gain = band(100e3, 2e9)
    gain[10] = np.nan
    with pytest.raises(CornerError):
        lower_corner(FREQUENCY, gain)
    with pytest.raises(CornerError):
        lower_corner(FREQUENCY[FREQUENCY > 1e9], band(100e3, 2e9)[FREQUENCY > 1e9])


SWEEP = list(range(0, 256, 16)) + [255]


def write_range(folder, prefix, top_db, high=2e9):
    """Gain tables that fall 0.2 dB a code from top_db, each with one pole at high."""
    for code in SWEEP:
        gain = band(100e3, high, top_db - 0.2 * code)
        rows = "\n".join(f" {frequency:.6e} {value:.6e}" for frequency, value in zip(FREQUENCY, gain))
        (folder / f"{prefix}_{code}.txt").write_text(" frequency gain\n" + rows + "\n")


def test_high_range_names_carry_hi_before_the_unit():
    assert high_name("gain_code0_db") == "gain_code0_hi_db"
    assert high_name("dblinear_span_db") == "dblinear_span_hi_db"
    assert high_name("bw_min_ghz") == "bw_min_hi_ghz"
    assert high_name("window_first_code") == "window_first_hi_code"


def test_both_ranges_keep_their_own_tables(tmp_path):
    write_range(tmp_path, "front_ac", 8, high=2e9)
    write_range(tmp_path, "front_hi", 14, high=1.5e9)
    found = both_ranges(tmp_path)
    assert found["gain_code0_db"] == pytest.approx(8, abs=0.05)
    assert found["gain_code0_hi_db"] == pytest.approx(14, abs=0.05)
    assert found["bw_min_ghz"] == pytest.approx(2, rel=0.03)
    assert found["bw_min_hi_ghz"] == pytest.approx(1.5, rel=0.03)
    assert found["dblinear_span_hi_db"] == pytest.approx(found["dblinear_span_db"], abs=0.05)


def test_missing_high_range_fails(tmp_path, monkeypatch, capsys):
    write_range(tmp_path, "front_ac", 8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert front_ac.main() == 1
    assert "front_ac:" in capsys.readouterr().err


def test_bench_prints_both_ranges(tmp_path, monkeypatch, capsys):
    write_range(tmp_path, "front_ac", 8)
    write_range(tmp_path, "front_hi", 14)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert front_ac.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_code0_db"]) == pytest.approx(8, abs=0.05)
    assert float(printed["gain_code0_hi_db"]) == pytest.approx(14, abs=0.05)
