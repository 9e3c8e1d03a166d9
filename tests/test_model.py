import json
import math
import time

import numpy as np
import pytest

from measure.prbs import levels as prbs_levels, prbs13
from model.bathtub import best_phase, width
from model.lane_model import (LaneModel, ParamsError, apply_taps, eye_heights, load_params, scan_openings,
                              segment_amplitudes, step_taps, streams)

UI_POINTS = 80
PRE = 2 * UI_POINTS
LENGTH = 14 * UI_POINTS


def ideal_step(height, rise_points=0):
    step = np.zeros(LENGTH)
    if rise_points:
        step[PRE:PRE + rise_points] = height * np.arange(rise_points) / rise_points
        step[PRE + rise_points:] = height
    else:
        step[PRE:] = height
    return step


def make_params(rise_points=0, channel=(1.0,), instant=0.0, latency=3, msb=200.0, lsb=100.0, inner_rise=None):
    codes = np.arange(32)
    gain = 1 + 0.01 * (codes - 16)
    signs = np.array([(-1, -1), (-1, 1), (1, -1), (1, 1)])
    msb_table = [list(signs[:, 0] * msb * g + signs[:, 1] * lsb) for g in gain]
    lsb_table = [list(signs[:, 0] * msb + signs[:, 1] * lsb * g) for g in gain]
    return {
        "corner": "tt",
        "ui_ps": 400.0,
        "step_dt_ps": 5.0,
        "step_start_ps": -800.0,
        "msb_outer_step_mv": list(ideal_step(2 * msb, rise_points)),
        "msb_inner_step_mv": list(ideal_step(2 * msb, rise_points if inner_rise is None else inner_rise)),
        "lsb_outer_step_mv": list(ideal_step(2 * lsb, rise_points)),
        "lsb_inner_step_mv": list(ideal_step(2 * lsb, rise_points if inner_rise is None else inner_rise)),
        "joint_outer_step_mv": list(ideal_step(2 * (msb + lsb), rise_points)),
        "joint_inner_step_mv": list(ideal_step(2 * (msb - lsb), rise_points if inner_rise is None else inner_rise)),
        "sample_instant_ps": instant,
        "trim_nominal": 16,
        "dc_levels_msb_trim_mv": msb_table,
        "dc_levels_lsb_trim_mv": lsb_table,
        "channel_impulse": list(channel),
        "channel_dc_gain": float(sum(channel)),
        "threshold_dac_mv": [6.25 * (code - 64) for code in range(128)],
        "offset_trim_codes": [-16, 16],
        "offset_trim_threshold_mv": [-32 + 1.5, 32 + 1.5],
        "latency": [latency] * 4,
        "threshold_step_up": [1.0, 1.0],
        "threshold_step_down": [1.0, 1.0],
        "threshold_step_cycle_ps": 3200.0,
    }


def sequence(count=400):
    return prbs_levels(prbs13(2 * count))


# transfers

def test_levels_of_an_ideal_step_are_the_dc_levels():
    lane = LaneModel(make_params(), noise_mv=0)
    assert lane.levels_mv(16, 16) == pytest.approx([-300, -100, 100, 300])


def test_levels_follow_each_trim():
    lane = LaneModel(make_params(), noise_mv=0)
    assert lane.levels_mv(31, 16) == pytest.approx([-330, -130, 130, 330])
    assert lane.levels_mv(16, 0) == pytest.approx([-284, -116, 116, 284])


def test_half_risen_step_halves_the_levels():
    lane = LaneModel(make_params(rise_points=UI_POINTS), noise_mv=0)
    assert lane.levels_mv(16, 16) == pytest.approx([-150, -50, 50, 150])


def test_sampling_instant_sign():
    early = LaneModel(make_params(rise_points=UI_POINTS, instant=-100), noise_mv=0)
    late = LaneModel(make_params(rise_points=UI_POINTS, instant=100), noise_mv=0)
    assert early.levels_mv(16, 16)[3] == pytest.approx(75)
    assert late.levels_mv(16, 16)[3] == pytest.approx(225)


def test_threshold_and_offset_trim():
    lane = LaneModel(make_params(), noise_mv=0)
    assert lane.threshold_mv(64) == 0
    assert lane.threshold_mv(112) == pytest.approx(300)
    assert lane.offset_trim_mv(16) == pytest.approx(32)
    assert lane.offset_trim_mv(-16) == pytest.approx(-32)
    assert lane.offset_mv == pytest.approx(1.5)
    assert lane.decision_threshold_mv(80, -8) == pytest.approx(100 + 1.5 - 16)


@pytest.mark.parametrize("call", [lambda lane: lane.threshold_mv(128), lambda lane: lane.offset_trim_mv(32),
                                  lambda lane: lane.offset_trim_mv(-33), lambda lane: lane.levels_mv(32, 0),
                                  lambda lane: lane.threshold_mv(3.0)])
def test_codes_out_of_range_fail(call):
    with pytest.raises(ValueError):
        call(LaneModel(make_params(), noise_mv=0))


def test_segment_amplitudes_known_and_swapped():
    assert segment_amplitudes([-300, -100, 100, 300]) == pytest.approx((0, 200, 100, 0))
    offset, msb, lsb, product = segment_amplitudes([-290, -100, 100, 310])
    assert (offset, product) == pytest.approx((5, 5))
    assert segment_amplitudes([300, 100, -100, -300])[1] == pytest.approx(-200)


def test_step_taps():
    taps, first, end = step_taps(np.arange(12.0), 2, 1, 4)
    assert first == 0 and taps.tolist() == [3, 7, 11] and end == 11
    taps, first, end = step_taps(np.arange(12.0), 6, 1, 4)
    assert first == -1 and taps.tolist() == [3, 7, 11]


def test_streams_split_transitions_by_target_level():
    columns = streams(np.array([-1, 3, 1, -1, -3]), periodic=False)
    # msb -1 +1 +1 -1 -1, lsb +1 +1 -1 +1 -1, from the idle -3
    assert columns[0].tolist() == [0, 2, 0, 0, 0]
    assert columns[1].tolist() == [0, 0, 0, 0, 0]
    assert columns[2].tolist() == [0, 0, 0, 0, -2]
    assert columns[3].tolist() == [2, 0, -2, 0, 0]
    assert columns[4].tolist() == [0, 0, 0, 0, 0]
    assert columns[5].tolist() == [0, 0, 0, -2, 0]
    assert columns[6].tolist() == [-1, 1, 1, -1, -1] and columns[8].tolist() == [-1, 1, -1, -1, 1]
    assert streams(np.array([-1, 3, 1, -1, -3]), periodic=True)[3][0] == 2
    assert streams(np.array([1, 3, 1, -1, 1]), periodic=True)[3][0] == 0


def test_apply_taps_both_orders_and_start_state():
    signs = np.array([1.0, -1, -1, 1, 1])
    # y[n] = 1.0 s[n] + 0.5 s[n-1]
    assert apply_taps(signs, np.array([1.0, 0.5]), 0, False).tolist() == [0.5, -0.5, -1.5, 0.5, 1.5]
    assert apply_taps(signs, np.array([1.0, 0.5]), 0, False, before=0.0).tolist() == [1.0, -0.5, -1.5, 0.5, 1.5]
    # y[n] = 0.25 s[n+1] + 1.0 s[n]
    assert apply_taps(signs, np.array([0.25, 1.0]), -1, False).tolist() == [0.75, -1.25, -0.75, 1.25, 1.25]
    assert apply_taps(signs, np.array([0.25, 1.0]), -1, False, after=0.0).tolist() == [0.75, -1.25, -0.75, 1.25, 1.0]
    assert apply_taps(signs, np.array([1.0, 0.5]), 0, True) == pytest.approx([1.5, -0.5, -1.5, 0.5, 1.5])
    assert apply_taps(signs, np.array([0.25, 1.0]), -1, True) == pytest.approx([0.75, -1.25, -0.75, 1.25, 1.25])


def test_eye_heights_known_and_missing_level():
    levels = np.array([-3, -1, 1, 3, 3, 1])
    assert eye_heights([-300, -100, 100, 300, 280, 130], levels) == pytest.approx((150, 200, 200))
    with pytest.raises(ValueError):
        eye_heights([-300, -100, 100], np.array([-3, -1, 1]))
    with pytest.raises(ValueError):
        eye_heights([1, 2], levels[:3])


# eyes

def test_pad_eye_ideal_and_with_isi():
    levels = sequence()
    assert LaneModel(make_params(), noise_mv=0).pad_eye(levels) == pytest.approx((200, 200, 200))
    # half the step in the first ui, so each symbol carries half the one before
    assert LaneModel(make_params(rise_points=UI_POINTS), noise_mv=0).pad_eye(levels) == pytest.approx((-200, -200, -200))


def test_far_eye_scales_with_the_channel():
    levels = sequence()
    through = LaneModel(make_params(channel=[0.0] * 100 + [1.0]), noise_mv=0)
    half = LaneModel(make_params(channel=[0.0] * 100 + [0.5]), noise_mv=0)
    assert through.far_eye(levels)[0] == pytest.approx((200, 200, 200))
    assert half.far_eye(levels)[0] == pytest.approx((100, 100, 100))


def test_far_eye_picks_the_best_phase():
    levels = sequence()
    heights, _ = LaneModel(make_params(rise_points=UI_POINTS // 2), noise_mv=0).far_eye(levels, periodic=False)
    # the step is complete half a ui after it starts, so the best phase sees no isi
    assert heights == pytest.approx((200, 200, 200))


def test_whole_prbs_eye_is_periodic():
    levels = prbs_levels(prbs13(2 * 8191))
    lane = LaneModel(make_params(rise_points=UI_POINTS // 2, instant=-100), noise_mv=0)
    assert lane.pad_eye(levels, periodic=True) == pytest.approx((-200, -200, -200))
    assert lane.far_eye(levels, periodic=True)[0] == pytest.approx((200, 200, 200))


def test_error_rate_known_answer():
    levels = sequence(2000)
    lane = LaneModel(make_params(), noise_mv=0)
    # every symbol 100 mV from each neighbouring threshold, 1.5 crossings a symbol on average
    expected = math.log10(0.75 * 0.5 * math.erfc(10 / math.sqrt(2)))
    assert lane.error_rate(levels, noise_mv=10, jitter_ps=0)[0] == pytest.approx(expected, abs=0.01)
    assert lane.error_rate(levels, noise_mv=20, jitter_ps=0)[0] > expected + 10
    with pytest.raises(ValueError):
        lane.error_rate(levels, noise_mv=0, jitter_ps=0)
    with pytest.raises(ValueError):
        lane.error_rate(levels, noise_mv=10, jitter_ps=-1)


def test_bathtub_of_a_symmetric_edge():
    levels = sequence(256)
    # a 40 ps ramp, so the far-end 50 % point lies 20 ps after the pad symbol boundary
    lane = LaneModel(make_params(rise_points=8), noise_mv=0)
    phases, estimate = lane.bathtub(levels, noise_mv=1, jitter_ps=5)
    assert phases[0] == 0 and phases[-1] == 400 and np.all(np.diff(phases) == 5)
    assert estimate == pytest.approx(estimate[::-1], abs=0.05)
    assert best_phase(phases, estimate)[0] == 200
    assert lane.error_rate(levels, noise_mv=1, jitter_ps=5)[1] == 200

    # the walls move out by the jitter, 6.9 sigma at 1e-12
    narrow = width(phases, estimate)
    wide = width(*lane.bathtub(levels, noise_mv=1, jitter_ps=10))
    assert narrow - wide == pytest.approx(2 * 6.9 * 5, abs=5)


# threshold scan

def test_scan_of_ideal_levels():
    lane = LaneModel(make_params(), noise_mv=0)
    errors, openings = lane.scan(sequence())
    # thresholds 1.5 mV above each code: clean from the level below up to one code under the level above
    assert openings == pytest.approx((6.25 * 32, 6.25 * 32, 6.25 * 32))
    assert errors[0][96] == 0 and errors[1][64] == 0 and errors[2][32] == 0
    assert errors[0][64] > 0 and errors[1][96] > 0


def test_scan_of_closed_eyes():
    lane = LaneModel(make_params(rise_points=UI_POINTS), noise_mv=0)
    errors, openings = lane.scan(sequence())
    assert openings == (0.0, 0.0, 0.0)
    assert errors[0][96] > 0


def test_scan_openings_span_first_to_last_clean_code():
    errors = np.ones((3, 128), dtype=int)
    errors[0, 85:95] = 0
    errors[1, 60:65] = 0
    errors[2, 20:23] = 0
    errors[2, 24:30] = 0
    dac = 6.25 * (np.arange(128) - 64)
    assert scan_openings(errors, dac) == pytest.approx((62.5, 31.25, 62.5))
    assert scan_openings(errors, 2 * dac) == pytest.approx((125, 62.5, 125))
    with pytest.raises(ValueError):
        scan_openings(errors[:, :100], dac)
    with pytest.raises(ValueError):
        scan_openings(errors[:2], dac)
    with pytest.raises(ValueError):
        scan_openings(-errors, dac)


# per-cycle model

def run_cycles(lane, bytes_msb, bytes_lsb, thr_code=64, ofs_trim=0, phase=0, cal_en=0):
    out = []
    for msb, lsb in zip(bytes_msb, bytes_lsb):
        out.append(lane.cycle(int(msb), int(lsb), 16, 16, thr_code, ofs_trim, phase, cal_en))
    return np.array(out)


def random_bytes(count, seed=3):
    rng = np.random.default_rng(seed)
    return rng.integers(0, 256, count), rng.integers(0, 256, count)


@pytest.mark.parametrize("phase", range(4))
def test_cycle_returns_msb_of_positions_k_and_k_plus_4_after_latency(phase):
    msb, lsb = random_bytes(40)
    out = run_cycles(LaneModel(make_params(), noise_mv=0), msb, lsb, phase=phase)
    for call in range(4, 40):
        byte = call + 1 - 3
        assert out[call][0] == (msb[byte] >> phase) & 1
        assert out[call][1] == (msb[byte] >> (phase + 4)) & 1


def test_cycle_latency_follows_the_parameters():
    msb, lsb = random_bytes(40)
    out = run_cycles(LaneModel(make_params(latency=5), noise_mv=0), msb, lsb)
    for call in range(6, 40):
        assert out[call][0] == msb[call - 4] & 1


def test_cycle_threshold_code_and_offset():
    msb = np.full(20, 0xFF)
    lsb = np.zeros(20, dtype=int)
    # every symbol is +1 at 100 mV; the threshold is the code plus 1.5 mV of offset plus the trim
    assert run_cycles(LaneModel(make_params(), noise_mv=0), msb, lsb, thr_code=79)[-1].tolist() == [1, 1]
    assert run_cycles(LaneModel(make_params(), noise_mv=0), msb, lsb, thr_code=80)[-1].tolist() == [0, 0]
    assert run_cycles(LaneModel(make_params(), noise_mv=0), msb, lsb, thr_code=80, ofs_trim=-1)[-1].tolist() == [1, 1]


def test_cycle_calibration_shorts_the_input():
    msb = np.full(20, 0xFF)
    lsb = np.full(20, 0xFF)
    assert run_cycles(LaneModel(make_params(), noise_mv=0), msb, lsb, thr_code=64, cal_en=1)[-1].tolist() == [0, 0]
    assert run_cycles(LaneModel(make_params(), noise_mv=0), msb, lsb, thr_code=64, ofs_trim=-1,
                      cal_en=1)[-1].tolist() == [1, 1]


def test_noise_is_seeded_and_balanced_at_the_offset():
    msb = np.zeros(2000, dtype=int)
    lsb = np.zeros(2000, dtype=int)
    params = make_params()
    params["offset_trim_threshold_mv"] = [-32, 32]
    first = run_cycles(LaneModel(params, noise_mv=2.0, seed=7), msb, lsb, cal_en=1)
    again = run_cycles(LaneModel(params, noise_mv=2.0, seed=7), msb, lsb, cal_en=1)
    other = run_cycles(LaneModel(params, noise_mv=2.0, seed=8), msb, lsb, cal_en=1)
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    assert 0.45 < first[10:].mean() < 0.55


def test_fault_slot_swap():
    msb, lsb = random_bytes(40)
    out = run_cycles(LaneModel(make_params(), noise_mv=0, faults={"slot_swap": (0, 4)}), msb, lsb)
    assert [out[call][0] for call in range(4, 40)] == [(msb[call - 2] >> 4) & 1 for call in range(4, 40)]


def test_fault_slot_late():
    msb, lsb = random_bytes(40)
    out = run_cycles(LaneModel(make_params(), noise_mv=0, faults={"slot_late": 1}), msb, lsb, phase=1)
    assert [out[call][0] for call in range(4, 40)] == [(msb[call - 3] >> 1) & 1 for call in range(4, 40)]


def test_fault_position_stuck_and_mon_dec_stuck():
    msb, lsb = random_bytes(40)
    out = run_cycles(LaneModel(make_params(), noise_mv=0, faults={"position_stuck": ("msb", 6, 1)}), msb, lsb, phase=2)
    assert all(out[call][1] == 1 for call in range(4, 40))
    out = run_cycles(LaneModel(make_params(), noise_mv=0, faults={"mon_dec_stuck": 0}), msb, lsb)
    assert not out.any()


def test_fault_sampler_offset_overrides():
    lane = LaneModel(make_params(), noise_mv=0, faults={"sampler_offset_mv": -12.0})
    assert lane.decision_threshold_mv(64, 0) == pytest.approx(-12.0)


@pytest.mark.parametrize("faults", [{"slot_swap": (2, 2)}, {"slot_late": 8}, {"position_stuck": ("mid", 0, 1)},
                                    {"mon_dec_stuck": 2}, {"unknown": 1}])
def test_bad_faults_fail(faults):
    with pytest.raises(ValueError):
        LaneModel(make_params(), faults=faults)


def test_cycle_speed():
    msb, lsb = random_bytes(20000)
    lane = LaneModel(make_params(channel=[0.0] * 100 + [1.0]), noise_mv=2.0)
    start = time.process_time()
    for m, l in zip(msb.tolist(), lsb.tolist()):
        lane.cycle(m, l, 16, 16, 64, 0, 1, 0)
    assert time.process_time() - start < 1.0


# parameter files

def test_load_params_round_trip(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(make_params()))
    assert LaneModel(load_params(path), noise_mv=0).levels_mv(16, 16)[3] == pytest.approx(300)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        load_params(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text("{\"corner\": \"tt\", ")
    with pytest.raises(ParamsError):
        load_params(path)


@pytest.mark.parametrize("key, value", [("msb_outer_step_mv", None), ("lsb_inner_step_mv", ["x"]), ("msb_inner_step_mv", [0.0] * 10), ("latency", [3, 3, 3]),
                                        ("latency", [1, 3, 3, 3]), ("threshold_dac_mv", [0.0] * 127),
                                        ("dc_levels_msb_trim_mv", [[0, 0, 0, 0]]), ("ui_ps", float("nan")),
                                        ("offset_trim_codes", [16, -16]), ("step_dt_ps", 7.0)])
def test_bad_parameters_fail(key, value):
    params = make_params()
    if value is None:
        del params[key]
    else:
        params[key] = value
    with pytest.raises(ParamsError):
        LaneModel(params)


def test_offset_trim_is_piecewise_and_extends_past_the_measured_codes():
    params = make_params()
    params["offset_trim_codes"] = [-16, 0, 16]
    params["offset_trim_threshold_mv"] = [-38.0, -1.0, 31.0]
    lane = LaneModel(params, noise_mv=0)
    assert lane.offset_mv == pytest.approx(-1.0)
    assert lane.offset_trim_mv(-16) == pytest.approx(-37.0)
    assert lane.offset_trim_mv(8) == pytest.approx(16.0)
    assert lane.offset_trim_mv(-32) == pytest.approx(-74.0)
    assert lane.offset_trim_mv(31) == pytest.approx(62.0)


def test_two_segment_steps_stand_for_every_level():
    params = make_params(rise_points=UI_POINTS)
    for key in ("msb_outer_step_mv", "msb_inner_step_mv", "lsb_outer_step_mv", "lsb_inner_step_mv"):
        params[key] = [0.0] * LENGTH
    params["msb_step_mv"] = list(ideal_step(400.0))
    params["lsb_step_mv"] = list(ideal_step(200.0))
    assert LaneModel(params, noise_mv=0).levels_mv(16, 16) == pytest.approx([-300, -100, 100, 300])
    del params["lsb_step_mv"]
    with pytest.raises(ParamsError):
        LaneModel(params)


def test_inner_and_outer_steps_act_on_their_own_levels():
    # steps into an inner level are complete at the sampling instant, steps into an outer one half way
    lane = LaneModel(make_params(rise_points=UI_POINTS, inner_rise=0), noise_mv=0)
    levels = lane.levels_mv(16, 16)
    assert levels[1:3] == pytest.approx([-100, 100])
    assert abs(levels[3]) < 300 and levels[0] == pytest.approx(-levels[3])


# threshold dac's step response

def single_pole(cycles, length=400):
    return list(1 - np.exp(-np.arange(length) / cycles))


def dac_params(up_cycles=40, down_cycles=10):
    params = make_params()
    params["threshold_step_up"] = single_pole(up_cycles)
    params["threshold_step_down"] = single_pole(down_cycles)
    return params


def lacking_after(lane, codes):
    """What the dac output lacks of its dc value at each cycle, for one thr_code a cycle."""
    lacking = []
    for code in codes:
        lane.cycle(0, 0, 16, 16, code, 0, 0, 0)
        lacking.append(lane.dac_lacking_mv)
    return np.array(lacking)


def test_dac_single_pole_after_n_cycles():
    # 64 to 112 is +300 mV; 40 cycles after the change 300 e^-1 is still lacking
    lacking = lacking_after(LaneModel(dac_params(), noise_mv=0), [64] * 5 + [112] * 100)
    assert lacking[:5] == pytest.approx(0)
    assert lacking[5] == pytest.approx(300)
    assert lacking[5 + 40] == pytest.approx(300 * np.exp(-1), abs=0.01)
    assert lacking[5 + 80] == pytest.approx(300 * np.exp(-2), abs=0.01)


def test_dac_lag_moves_the_decisions():
    # every symbol is +1 at 100 mV; code 88 puts the settled threshold at 151.5 mV
    calls = 200
    lane = LaneModel(dac_params(), noise_mv=0)
    out = [lane.cycle(0xFF, 0, 16, 16, 64 if call < 10 else 88, 0, 0, 0) for call in range(calls)]
    # the threshold passes 100 mV 40 ln(150 / 51.5) = 42.8 cycles after the change, and a decision
    # made in one cycle is returned in the next at latency 3
    assert [value[0] for value in out[10 + 1:10 + 1 + 43]] == [1] * 43
    assert [value[0] for value in out[10 + 1 + 43:]] == [0] * (calls - 54)


def test_dac_changes_during_settling_superpose():
    codes = [64] * 3 + [112] * 20 + [96] * 200
    lacking = lacking_after(LaneModel(dac_params(), noise_mv=0), codes)
    # +300 mV at cycle 3 on the up response, -100 mV at cycle 23 on the down response
    for call in (23, 30, 60):
        expected = 300 * np.exp(-(call - 3) / 40) - 100 * np.exp(-(call - 23) / 10)
        assert lacking[call] == pytest.approx(expected, abs=0.01)


def test_dac_up_and_down_use_their_own_responses():
    up = lacking_after(LaneModel(dac_params(up_cycles=40, down_cycles=10), noise_mv=0), [64, 112] + [112] * 30)
    down = lacking_after(LaneModel(dac_params(up_cycles=40, down_cycles=10), noise_mv=0), [112, 64] + [64] * 30)
    assert up[1 + 20] == pytest.approx(300 * np.exp(-0.5), abs=0.01)
    assert down[1 + 20] == pytest.approx(-300 * np.exp(-2), abs=0.01)
    swapped = lacking_after(LaneModel(dac_params(up_cycles=10, down_cycles=40), noise_mv=0), [64, 112] + [112] * 30)
    assert swapped[1 + 20] == pytest.approx(300 * np.exp(-2), abs=0.01)


def test_dac_response_ends_at_its_dc_value():
    lane = LaneModel(dac_params(), noise_mv=0)
    lacking = lacking_after(lane, [64] + [112] * 500)
    assert lacking[1 + 399] == pytest.approx(300 * np.exp(-399 / 40))
    assert np.all(lacking[1 + 400:] == 0)
    assert lane.changes == []


@pytest.mark.parametrize("key, value", [("threshold_step_up", None), ("threshold_step_down", None),
                                        ("threshold_step_cycle_ps", None), ("threshold_step_up", ["x", 1.0]),
                                        ("threshold_step_down", [0.0, float("nan"), 1.0]),
                                        ("threshold_step_up", [1.0]), ("threshold_step_down", [0.0, 0.5, 0.9]),
                                        ("threshold_step_up", [[0.0, 1.0]]), ("threshold_step_cycle_ps", 1600.0)])
def test_missing_or_garbled_dac_response_fails(key, value):
    params = dac_params()
    if value is None:
        del params[key]
    else:
        params[key] = value
    with pytest.raises(ParamsError):
        LaneModel(params)
