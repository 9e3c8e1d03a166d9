from dataclasses import dataclass, field

SETTLE_WORDS = 16
THR_SETTLE_WORDS = 192
HUNT_WORDS = 240
EYE_CHECK_WORDS = 112
OFFSET_MEASURE_WORDS = 128
FLIP_MEASURE_WORDS = 64
OFFSET_STEPS = 6
TRIM_STEPS = 5
PASSES = 8

MID_CODE = 64
OFS_MIN = -32
OFS_MAX = 31
TRIM_MIN = 0
TRIM_MAX = 31
TRIM_START = 16

# level -> threshold code of its flip
FLIP_CODES = {3: 112, -3: 16, 1: 80, -1: 48}
LEVELS = (-3, -1, 1, 3)

# the first step of each search waits for the threshold dac after a code move
OFFSET_WORDS = THR_SETTLE_WORDS + OFFSET_MEASURE_WORDS + (OFFSET_STEPS - 1) * (SETTLE_WORDS + OFFSET_MEASURE_WORDS)
LOCK_WORDS = 4 * (THR_SETTLE_WORDS + HUNT_WORDS + 2 * (THR_SETTLE_WORDS + EYE_CHECK_WORDS))
FLIP_WORDS = THR_SETTLE_WORDS + FLIP_MEASURE_WORDS + (OFFSET_STEPS - 1) * (SETTLE_WORDS + FLIP_MEASURE_WORDS)
LEVEL_WORDS = PASSES * 2 * TRIM_STEPS * 2 * FLIP_WORDS


@dataclass
class OffsetResult:
    ofs_trim: int
    range_flag: bool
    trace: list = field(default_factory=list)


@dataclass
class LevelResult:
    trim_msb: int
    trim_lsb: int
    range_flag: bool
    level_flag: bool
    flips: dict
    common: int
    split: int
    trace: list = field(default_factory=list)


def clamp_trim(code):
    return min(max(code, TRIM_MIN), TRIM_MAX)


def trims_of(common, split):
    """Segment codes for a common code and a split, two LSB codes against each MSB code."""
    return clamp_trim(common + split), clamp_trim(common - 2 * split)


def flip_search(above, on_step=None):
    """Six-step binary search of ofs_trim, offset binary from code -32.

    The sampler decides 1 when its input exceeds threshold_mv(thr_code) +
    offset_mv + offset_trim_mv(ofs_trim), so a higher code raises the flip.
    above(ofs_trim) is True when more than half of the counted decisions
    are 1. The result is the largest code at which that holds, or -32.
    """
    code = 0
    for bit in reversed(range(OFFSET_STEPS)):
        trial = code | (1 << bit)
        if on_step is not None:
            on_step(trial + OFS_MIN)
        if above(trial + OFS_MIN):
            code = trial
    return code + OFS_MIN


def at_range_end(ofs_trim):
    return ofs_trim in (OFS_MIN, OFS_MAX)


def _check_levels(levels):
    if len(levels) != 4:
        raise ValueError(f"levels_mv must return four levels (-3, -1, +1, +3), got {len(levels)}")
    values = [float(v) for v in levels]
    if any(v != v or v in (float("inf"), float("-inf")) for v in values):
        raise ValueError("levels_mv returned a level that is not finite")
    return dict(zip(LEVELS, values))


class _Clock:
    def __init__(self, start, trace):
        self.words = start
        self.trace = trace
        self.first = False

    def new_search(self):
        self.first = True

    def step(self, trim_msb, trim_lsb, ofs_trim, measure_words):
        self.trace.append((self.words, trim_msb, trim_lsb, ofs_trim))
        self.words += (THR_SETTLE_WORDS if self.first else SETTLE_WORDS) + measure_words
        self.first = False


def run_offset_loop(threshold_mv, offset_trim_mv, offset_mv=0.0, trim_msb=TRIM_START,
                    trim_lsb=TRIM_START, start_word=0):
    """Offset calibration with cal_en set and the threshold at code 64.

    The sampler inputs are shorted, so a decision is 1 when
    0 > threshold_mv(64) + offset_mv + offset_trim_mv(code).
    """
    trace = []
    clock = _Clock(start_word, trace)
    flip = threshold_mv(MID_CODE) + offset_mv

    def above(code):
        return 0.0 > flip + offset_trim_mv(code)

    clock.new_search()
    code = flip_search(above, lambda c: clock.step(trim_msb, trim_lsb, c, OFFSET_MEASURE_WORDS))
    return OffsetResult(code, at_range_end(code), trace)


def run_level_loop(levels_mv, threshold_mv, offset_trim_mv, offset_mv=0.0, start_word=0):
    """Level trim on the sent levels, eight passes of an outer and an inner search.

    levels_mv(trim_msb, trim_lsb) gives the levels -3, -1, +1, +3 in mV at the
    sampling instant. The flip of level L at threshold code c is the result of
    flip_search on the decisions of level L. Outer error is
    flip(+3, 112) - flip(-3, 16), inner error flip(+1, 80) - flip(-1, 48),
    both twice the level error in trim codes, so the sampler offset cancels.
    """
    trace = []
    clock = _Clock(start_word, trace)
    common, split = TRIM_START, 0
    flips = {}

    def flip(level, trims, table):
        code = FLIP_CODES[level]
        point = table[level] - threshold_mv(code) - offset_mv

        def above(ofs):
            return point > offset_trim_mv(ofs)

        clock.new_search()
        result = flip_search(above, lambda c: clock.step(*trims, c, FLIP_MEASURE_WORDS))
        flips[level] = result
        return result

    def error(trims, upper, lower):
        table = _check_levels(levels_mv(*trims))
        return flip(upper, trims, table) - flip(lower, trims, table)

    for _ in range(PASSES):
        # outer, both trims together
        found = 0
        for bit in reversed(range(TRIM_STEPS)):
            trial = found | (1 << bit)
            if error(trims_of(trial, split), 3, -3) <= 0:
                found = trial
        common = found

        # inner, msb against two lsb codes
        found = 0
        for bit in reversed(range(TRIM_STEPS)):
            trial = found | (1 << bit)
            if error(trims_of(common, trial - 16), 1, -1) <= 0:
                found = trial
        split = found - 16

    trim_msb, trim_lsb = trims_of(common, split)
    range_flag = trim_msb in (TRIM_MIN, TRIM_MAX) or trim_lsb in (TRIM_MIN, TRIM_MAX)
    level_flag = any(at_range_end(code) for code in flips.values())
    return LevelResult(trim_msb, trim_lsb, range_flag, level_flag, dict(flips), common, split, trace)
