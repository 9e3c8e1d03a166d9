import numpy as np
import pytest

from measure.prbs import (PERIOD, gearbox, gray_bits_of_level, levels, prbs13, rail_bits, segment_controls,
                          word_bits, words)


def test_known_answer_after_thirteen_ones():
    # the customary generator continues 0110110110111100, its time reverse 0101010101000110
    assert prbs13(29)[13:].tolist() == [int(c) for c in "0110110110111100"]


def test_recurrence_runs_forwards():
    bits = prbs13(200, seed=0x0A5C).astype(int)
    n = np.arange(13, 200)
    assert np.array_equal(bits[n], bits[n - 1] ^ bits[n - 2] ^ bits[n - 12] ^ bits[n - 13])


def test_period_is_8191():
    bits = prbs13(2 * PERIOD + 50)
    assert np.array_equal(bits[:PERIOD + 50], bits[PERIOD:])
    assert bits[:PERIOD].sum() == 4096
    # 8191 is prime, so any shorter period would be 1
    assert bits[:PERIOD].min() == 0


def test_other_seed_is_a_shift_of_the_same_sequence():
    reference = prbs13(2 * PERIOD)
    other = prbs13(100, seed=0x0A5C)
    shifts = [k for k in range(PERIOD) if np.array_equal(reference[k:k + 100], other)]
    assert len(shifts) == 1


def test_gray_map():
    bits = [0, 0, 0, 1, 1, 1, 1, 0]
    assert levels(bits).tolist() == [-3, -1, 1, 3]
    msb, lsb = segment_controls(bits)
    assert msb.tolist() == [0, 0, 1, 1]
    assert lsb.tolist() == [0, 1, 0, 1]
    g1, g0 = gray_bits_of_level([-3, -1, 1, 3])
    assert g1.tolist() == [0, 0, 1, 1]
    assert g0.tolist() == [0, 1, 1, 0]


def test_word_bit_zero_goes_first():
    bits = prbs13(64)
    packed = words(bits)
    assert int(packed[0]) & 1 == bits[0]
    assert (int(packed[0]) >> 31) & 1 == bits[31]
    assert np.array_equal(word_bits(packed), bits)


def test_gearbox_of_lowest_bit():
    # bit 0 alone is symbol 0 = Gray 10, level +3
    rail_msb, rail_lsb = gearbox([0x00000001])
    assert rail_msb.tolist() == [0x01, 0x00]
    assert rail_lsb.tolist() == [0x01, 0x00]


def test_gearbox_of_highest_bit():
    # bit 31 alone is symbol 15 = Gray 01, level -1, the last slot of the second cycle
    rail_msb, rail_lsb = gearbox([0x80000000])
    assert rail_msb.tolist() == [0x00, 0x00]
    assert rail_lsb.tolist() == [0x00, 0x80]
    assert rail_bits(rail_lsb)[1].tolist() == [0, 0, 0, 0, 0, 0, 0, 1]


def test_gearbox_matches_symbol_order():
    bits = prbs13(256)
    rail_msb, rail_lsb = gearbox(words(bits))
    msb, lsb = segment_controls(bits)
    assert np.array_equal(rail_bits(rail_msb).ravel(), msb)
    assert np.array_equal(rail_bits(rail_lsb).ravel(), lsb)


@pytest.mark.parametrize("bad", [[0, 1, 1], [0, 2], [], [[0, 1], [1, 0]]])
def test_bad_bits_fail(bad):
    with pytest.raises(ValueError):
        levels(bad)


def test_bad_seed_and_words_fail():
    with pytest.raises(ValueError, match="seed"):
        prbs13(10, seed=0)
    with pytest.raises(ValueError, match="32 bits"):
        word_bits([1 << 32])
    with pytest.raises(ValueError, match="whole number"):
        words([1] * 30)
