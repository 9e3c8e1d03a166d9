import math

import pytest

from model import loops

TARGETS = {-3: -300.0, -1: -100.0, 1: 100.0, 3: 300.0}


def threshold(code):
    return 6.25 * (code - 64)


def trim_step(mv_per_code):
    return lambda code: mv_per_code * code


def segments(msb_mv=200.0, lsb_mv=100.0, msb_step=0.01, lsb_step=0.01, shift_mv=0.0):
    """Sent levels of a driver whose segments scale by their step a trim code."""
    def levels(trim_msb, trim_lsb):
        msb = msb_mv * (1 + msb_step * (trim_msb - 16))
        lsb = lsb_mv * (1 + lsb_step * (trim_lsb - 16))
        return (-msb - lsb + shift_mv, -msb + lsb + shift_mv, msb - lsb + shift_mv, msb + lsb + shift_mv)
    return levels


def placed(levels, result, shift_mv=0.0):
    table = dict(zip(loops.LEVELS, levels(result.trim_msb, result.trim_lsb)))
    return {level: table[level] - shift_mv - TARGETS[level] for level in loops.LEVELS}


# offset loop

def test_offset_known_answer():
    # decisions are 1 while 0 > 10 + 2 c, so c = -6 is the last code above
    result = loops.run_offset_loop(threshold, trim_step(2.0), offset_mv=10.0)
    assert result.ofs_trim == -6
    assert not result.range_flag


def test_offset_sign_both_orders():
    up = loops.run_offset_loop(threshold, trim_step(2.0), offset_mv=-10.0)
    down = loops.run_offset_loop(threshold, trim_step(2.0), offset_mv=10.0)
    assert up.ofs_trim == 4
    assert down.ofs_trim == -6


def test_offset_steps_and_words():
    result = loops.run_offset_loop(threshold, trim_step(2.0), offset_mv=0.0)
    assert [entry[3] for entry in result.trace] == [0, -16, -8, -4, -2, -1]
    assert result.trace[-1][0] == 192 + 128 + 4 * 144
    assert loops.OFFSET_WORDS == 1040


def test_offset_out_of_range_both_ends():
    high = loops.run_offset_loop(threshold, trim_step(2.0), offset_mv=-100.0)
    low = loops.run_offset_loop(threshold, trim_step(2.0), offset_mv=100.0)
    assert high.range_flag and high.ofs_trim == 31
    assert low.range_flag and low.ofs_trim == -32


# level loop

def test_level_nominal_driver_stays_near_start():
    result = loops.run_level_loop(segments(), threshold, trim_step(2.0))
    assert abs(result.trim_msb - 16) <= 1 and abs(result.trim_lsb - 16) <= 1
    assert not result.range_flag and not result.level_flag


def test_levels_placed_within_one_code():
    levels = segments(msb_mv=186.0, lsb_mv=108.0, msb_step=0.0105, lsb_step=0.0095)
    before = placed(levels, loops.LevelResult(16, 16, False, False, {}, 16, 0))
    assert max(abs(error) for error in before.values()) > 10.0
    result = loops.run_level_loop(levels, threshold, trim_step(2.0))
    errors = placed(levels, result)
    assert max(abs(error) for error in errors.values()) <= 6.25, errors
    assert not result.range_flag and not result.level_flag


def test_level_offset_cancels():
    levels = segments(msb_mv=186.0, lsb_mv=108.0)
    clean = loops.run_level_loop(levels, threshold, trim_step(2.0))
    shifted = loops.run_level_loop(levels, threshold, trim_step(2.0), offset_mv=15.0)
    assert abs(shifted.trim_msb - clean.trim_msb) <= 1
    assert abs(shifted.trim_lsb - clean.trim_lsb) <= 2
    assert max(abs(error) for error in placed(levels, shifted).values()) <= 6.25
    # the flips themselves move by the offset, about 7 codes
    assert clean.flips[3] - shifted.flips[3] in (7, 8)


def test_level_direction_both_orders():
    small = loops.run_level_loop(segments(msb_mv=180.0, lsb_mv=90.0), threshold, trim_step(2.0))
    large = loops.run_level_loop(segments(msb_mv=220.0, lsb_mv=110.0), threshold, trim_step(2.0))
    assert small.trim_msb > 16 and small.trim_lsb > 16
    assert large.trim_msb < 16 and large.trim_lsb < 16


def test_split_direction_both_orders():
    weak_msb = loops.run_level_loop(segments(msb_mv=190.0, lsb_mv=110.0), threshold, trim_step(2.0))
    weak_lsb = loops.run_level_loop(segments(msb_mv=210.0, lsb_mv=90.0), threshold, trim_step(2.0))
    assert weak_msb.split > 0 and weak_msb.trim_msb > weak_msb.trim_lsb
    assert weak_lsb.split < 0 and weak_lsb.trim_msb < weak_lsb.trim_lsb


def test_level_out_of_range_raises_flag():
    result = loops.run_level_loop(segments(msb_mv=150.0, lsb_mv=75.0), threshold, trim_step(2.0))
    assert result.trim_msb == 31
    assert result.range_flag and not result.level_flag


def test_collapsed_levels_flagged():
    def stuck_lsb(trim_msb, trim_lsb):
        msb = 200.0 * (1 + 0.01 * (trim_msb - 16))
        return (-msb - 100.0, -msb - 100.0, msb + 100.0, msb + 100.0)
    result = loops.run_level_loop(stuck_lsb, threshold, trim_step(2.0))
    assert result.level_flag


def test_out_of_order_levels_flagged():
    def swapped(trim_msb, trim_lsb):
        return (-100.0, -300.0, 300.0, 100.0)
    result = loops.run_level_loop(swapped, threshold, trim_step(2.0))
    assert result.level_flag


def test_level_steps_and_words():
    result = loops.run_level_loop(segments(), threshold, trim_step(2.0))
    assert len(result.trace) == 8 * 2 * 5 * 2 * 6
    assert result.trace[-1][0] + 80 == loops.LEVEL_WORDS == 104960
    # every search waits 192 word clocks for the threshold before its first step
    assert result.trace[6][0] - result.trace[5][0] == 80
    assert result.trace[1][0] - result.trace[0][0] == 192 + 64
    # first search step: common code 16, no split, ofs_trim 0
    assert result.trace[0] == (0, 16, 16, 0)


def test_trims_clamped_to_range():
    assert loops.trims_of(30, 5) == (31, 20)
    assert loops.trims_of(2, -3) == (0, 8)


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        loops.run_level_loop(lambda m, l: (-300.0, 300.0, 100.0), threshold, trim_step(2.0))
    with pytest.raises(ValueError):
        loops.run_level_loop(lambda m, l: (-300.0, math.nan, 100.0, 300.0), threshold, trim_step(2.0))
