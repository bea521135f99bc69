import pytest

from sabagc import training
from sabagc.model import ModelError, range_margin_db


def test_margin_between_table_codes():
    # 0.1 dB a code from 20 dB at code 0, so code 58 lies 5.8 dB down, between the table's codes 56 and 64
    table = {code: 20.0 - 0.1 * code for code in list(range(0, 256, 8)) + [255]}
    assert range_margin_db(table, 58) == pytest.approx(5.8)
    assert range_margin_db(table) == pytest.approx(0.1 * training.RANGE_MARGIN)


def test_margin_needs_a_falling_gain_and_a_code_inside_the_range():
    rising = {0: 10.0, 64: 12.0, 255: 20.0}
    with pytest.raises(ModelError, match="does not fall"):
        range_margin_db(rising, 58)
    with pytest.raises(ModelError, match="outside"):
        range_margin_db({0: 20.0, 255: 0.0}, 0)
    with pytest.raises(ModelError, match="outside"):
        range_margin_db({0: 20.0, 255: 0.0}, 300)
