import bisect

import numpy as np

from model import loops

FLIP_STEP_WORDS = loops.SETTLE_WORDS + loops.FLIP_MEASURE_WORDS
FIRST_STEP_WORDS = loops.THR_SETTLE_WORDS + loops.FLIP_MEASURE_WORDS
STEPS_A_PASS = 2 * loops.TRIM_STEPS * 2 * loops.OFFSET_STEPS
LEVEL_STEP = 3


def isi_free(params):
    """Parameters whose pad steps are ideal, so every level is its dc value at the sampling instant."""
    from model.lane_model import KINDS, segment_amplitudes
    params = dict(params)
    nominal = np.asarray(params["dc_levels_msb_trim_mv"])[int(params["trim_nominal"])]
    _, msb_dc, lsb_dc, _ = segment_amplitudes(nominal)
    swing = {"msb": 2 * msb_dc, "lsb": 2 * lsb_dc, "joint": 2 * (msb_dc + lsb_dc)}
    start = int(round(-params["step_start_ps"] / params["step_dt_ps"]))
    for kind in KINDS:
        size = len(params[f"{kind}_step_mv"])
        full = 2 * (msb_dc - lsb_dc) if kind == "joint_inner" else swing[kind.split("_")[0]]
        params[f"{kind}_step_mv"] = np.where(np.arange(size) >= start, full, 0.0)
    return params


def levels_mv(lane):
    return lambda trim_msb, trim_lsb: [float(value) for value in lane.levels_mv(trim_msb, trim_lsb)]


def offset_loop(lane):
    return loops.run_offset_loop(lane.threshold_mv, lane.offset_trim_mv, lane.offset_mv)


def level_loop(lane):
    return loops.run_level_loop(levels_mv(lane), lane.threshold_mv, lane.offset_trim_mv, lane.offset_mv)


def level_steps(trace):
    """(trim_msb, trim_lsb, ofs_trim) of every flip search step of the RTL's level loop.

    The trace logs changes only, so each step is read in the middle of its settling.
    """
    words = [entry[0] for entry in trace]
    start = next((entry[0] for entry in trace if entry[1] == LEVEL_STEP), None)
    if start is None:
        return []
    steps = []
    for index in range(loops.LEVEL_WORDS // loops.FLIP_WORDS * loops.OFFSET_STEPS):
        search, step = divmod(index, loops.OFFSET_STEPS)
        at = start + search * loops.FLIP_WORDS
        at += loops.THR_SETTLE_WORDS // 2 if step == 0 else FIRST_STEP_WORDS + (step - 1) * FLIP_STEP_WORDS + \
            loops.SETTLE_WORDS // 2
        entry = trace[bisect.bisect_right(words, at) - 1]
        if entry[1] != LEVEL_STEP:
            break
        steps.append((entry[2], entry[3], entry[4]))
    return steps


def pass_codes(steps, trim_msb):
    """Common code and split chosen in each pass, read from the first trial of the next search.

    steps are (trim_msb, trim_lsb, ofs_trim) of every flip search step, as level_steps gives them.
    """
    passes = len(steps) // STEPS_A_PASS
    found = []
    for p in range(passes):
        common = steps[p * STEPS_A_PASS + STEPS_A_PASS // 2][0]
        if p + 1 < passes:
            split = steps[(p + 1) * STEPS_A_PASS][0] - loops.TRIM_START
        else:
            split = trim_msb - common
        found.append((common, split))
    return found
