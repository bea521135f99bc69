import pytest

from sabagc.bits import CompareError, bytes_to_bits, compare
from sabagc.prbs import prbs


def test_prbs7_repeats_every_127_bits_and_is_balanced():
    bits = prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs7_known_start():
    # x^7 + x^6 + 1 from all ones: six ones then the first zeros come in
    assert prbs(7, 10) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]


def test_word_bit_zero_is_oldest():
    assert bytes_to_bits([0b00000001, 0b10000000]) == [1, 0, 0, 0, 0, 0, 0, 0] + [0] * 7 + [1]


def test_clean_stream_found_at_its_latency():
    sent = prbs(7, 170)
    received = [1, 0, 1] * 5 + sent[:160]
    found = compare(received, sent, 127)
    assert (found.offset, found.errors, found.bits) == (15, 0, 160)
    assert found.locked


@pytest.mark.parametrize("flips", [[20], [20, 90], [150]])
def test_each_flipped_bit_is_one_error(flips):
    sent = prbs(7, 170)
    received = [0] * 9 + sent
    for index in flips:
        received[9 + index] ^= 1
    found = compare(received, sent, 127)
    assert found.offset == 9 and found.errors == len(flips)


def test_inverted_stream_is_no_match():
    sent = prbs(7, 170)
    found = compare([1 - bit for bit in sent], sent, 127)
    assert not found.locked


def test_swapped_bit_pairs_are_errors():
    # two streams swapped in the demux show up as errors, not as a shift
    sent = prbs(7, 168)
    received = [bit for pair in zip(sent[1::2], sent[0::2]) for bit in pair]
    found = compare(received, sent, 127)
    assert found.errors > 0


def test_too_short_a_stream_fails():
    with pytest.raises(CompareError):
        compare(prbs(7, 100), prbs(7, 100), 127)


@pytest.mark.parametrize("received", [[0, 1, 2] * 60, [0.5] * 170, [None] * 170])
def test_garbled_stream_fails(received):
    with pytest.raises(CompareError):
        compare(received, prbs(7, 170), 127)


def test_word_out_of_range_fails():
    with pytest.raises(CompareError):
        bytes_to_bits([256])
