import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, First, Timer

import harness
import twin
from harness import record
from lane import LaneLoop, results, start_selftest
from model import loops

ROOT = harness.ROOT
CORNER = os.environ.get("NELQUO_CORNER", "tt")
PARAMS = Path(os.environ.get("NELQUO_PARAMS", ROOT / "tests" / "cases" / f"model_{CORNER}.json"))
OUT = Path(os.environ.get("NELQUO_OUT", "."))
SHORT_DWELL = 16
NOISE_MV = 2.0


def lane_for(params_path=PARAMS, noise_mv=NOISE_MV, faults=None, seed=1, isi_free=False):
    from model.lane_model import LaneModel, load_params
    params = load_params(params_path)
    if isi_free:
        params = twin.isi_free(params)
    return LaneModel(params, noise_mv=noise_mv, seed=seed, faults=faults)


async def selftest(dut, lane, settings=(), force_low_from_step=None, limit_words=None, reset=True):
    """One self-test, from reset unless told otherwise; returns the register results and the lane loop."""
    loop = LaneLoop(dut, lane)
    loop.force_low_from_step = force_low_from_step
    loop.start()
    if reset:
        await harness.reset(dut)
    await start_selftest(dut, loop, settings)
    words = limit_words or 400_000 + 100_000
    await First(loop.finished.wait(), Timer(2 * words * harness.PERIOD_PS, unit="ps"))
    found = await results(dut)
    found["mission"] = await mission_state(dut)
    loop.stop()
    found["trace"] = loop.trace
    found["steps"] = loop.steps
    found["step_words"] = loop.step_words
    return found


async def mission_state(dut):
    """Analog controls after the self-test, and whether the rails still move."""
    rails = set()
    for _ in range(8):
        await FallingEdge(dut.clk312)
        rails.add((int(dut.rail_msb.value), int(dut.rail_lsb.value)))
    return {"cal_en": int(dut.cal_en.value), "trim_msb": int(dut.trim_msb.value),
            "trim_lsb": int(dut.trim_lsb.value), "rails_moving": len(rails) > 1}


def in_mission(found):
    mission = found["mission"]
    return (not found["busy"] and mission["cal_en"] == 0 and mission["rails_moving"]
            and mission["trim_msb"] == found["trim_msb"] and mission["trim_lsb"] == found["trim_lsb"])


def raised(found):
    return [name for name, value in found["flags"].items() if value]


def summary(found):
    eyes = " ".join(f"{name} {eye[0]}..{eye[1]}" if eye else f"{name} none" for name, eye in found["eyes"].items())
    return (f"step {found['step']}, flags {','.join(raised(found)) or 'none'}, trims {found['trim_msb']}/"
            f"{found['trim_lsb']}, ofs_trim {found['ofs_trim']}, words {found['selftest_words']}, eyes {eyes}")


def placed(lane, found):
    """Sent levels at the final trims against the threshold codes they are trimmed to, in codes.

    Both are taken about their own mean, because the loop sets the spacing and a common
    shift of all four levels is not its to correct.
    """
    levels = np.array(twin.levels_mv(lane)(found["trim_msb"], found["trim_lsb"]))
    targets = np.array([lane.threshold_mv(loops.FLIP_CODES[level]) for level in loops.LEVELS])
    code_mv = (targets[-1] - targets[0]) / (loops.FLIP_CODES[3] - loops.FLIP_CODES[-3])
    errors = (levels - levels.mean()) - (targets - targets.mean())
    return {level: error / code_mv for level, error in zip(loops.LEVELS, errors)}


def placement(errors):
    return " ".join(f"{level:+d}:{error:+.2f}" for level, error in errors.items()) + " codes"


@cocotb.test()
async def nominal(dut):
    lane = lane_for()
    found = await selftest(dut, lane)
    errors = placed(lane, found)
    spent = found["step_words"]
    passed = (found["passed"] and all(found["eyes"].values()) and found["selftest_words"] <= 400_000
              and in_mission(found) and max(abs(e) for e in errors.values()) <= 1.0)
    (OUT / "trace_nominal.json").write_text(json.dumps({
        "corner": CORNER, "params": str(PARAMS), "noise_mv": NOISE_MV, "trace": found["trace"],
        "steps": spent}))
    line = (f"nominal at {CORNER}, full scan at dwell 2048: {summary(found)}; level errors {placement(errors)}; "
            "step words " + " ".join(f"{name} {words}" for name, words in spent.items()))
    record("nominal", passed, line, {key: found[key] for key in found if key not in ("trace", "steps")})


@cocotb.test()
async def offset_out_of_range(dut):
    lines, passed = [], True
    for offset_mv, end in ((90.0, -32), (-90.0, 31)):
        found = await selftest(dut, lane_for(faults={"sampler_offset_mv": offset_mv}),
                               [(harness.DWELL, SHORT_DWELL)])
        ok = (found["flags"]["offset_range"] and found["step"] == "offset" and not found["passed"]
              and found["ofs_trim"] == end and in_mission(found))
        passed &= ok
        lines.append(f"{offset_mv:+.0f} mV gives ofs_trim {found['ofs_trim']}, flags {','.join(raised(found))}")
    record("offset_out_of_range", passed, "sampler offset beyond the trim range: " + "; ".join(lines))


@cocotb.test()
async def mon_dec_stuck_low(dut):
    # the testbench holds mon_dec low from the lock step on, after a good offset calibration
    found = await selftest(dut, lane_for(), [(harness.DWELL, SHORT_DWELL)],
                           force_low_from_step=2)
    passed = (found["flags"]["lock_timeout"] and not found["passed"] and found["step"] == "lock"
              and found["lock_phase"] == 0 and not any(found["eyes"].values()) and in_mission(found))
    record("mon_dec_stuck_low", passed, "mon_dec held low after offset calibration (R9): " + summary(found))


async def must_fail(dut, name, faults, note):
    """Each fault must stop the lock step at the first phase that samples a faulty position."""
    lines, passed = [], True
    for fault, phase in faults:
        found = await selftest(dut, lane_for(faults=fault), [(harness.DWELL, SHORT_DWELL)])
        caught = found["flags"]["lock_timeout"] or found["flags"]["check_error"]
        ok = (caught and not found["passed"] and found["step"] == "lock" and found["lock_phase"] == phase
              and in_mission(found))
        passed &= ok
        lines.append(f"{fault}: stopped at phase {found['lock_phase']} (expected {phase}), {summary(found)}")
    record(name, passed, note + ": " + "; ".join(lines))


@cocotb.test()
async def slot_swap(dut):
    await must_fail(dut, "slot_swap", [({"slot_swap": (1, 6)}, 1)], "slots 1 and 6 swapped (R4)")


@cocotb.test()
async def slot_late(dut):
    await must_fail(dut, "slot_late", [({"slot_late": 5}, 1)], "slot 5 a frame late (R4)")


@cocotb.test()
async def position_stuck(dut):
    await must_fail(dut, "position_stuck", [({"position_stuck": ("msb", 6, 0)}, 2),
                                            ({"position_stuck": ("lsb", 3, 1)}, 3)],
                    "one half of an 8:4 stage stuck (T1)")


@cocotb.test()
async def offset_during_level_trim(dut):
    reference = lane_for(noise_mv=0.0)
    expected = twin.level_loop(reference)
    lane = lane_for(faults={"sampler_offset_mv": 15.0})
    found = await selftest(dut, lane, [(harness.DWELL, SHORT_DWELL)])
    errors = placed(lane, found)
    passed = (found["passed"] and abs(found["trim_msb"] - expected.trim_msb) <= 1
              and abs(found["trim_lsb"] - expected.trim_lsb) <= 2
              and max(abs(e) for e in errors.values()) <= 1.0)
    line = (f"+15 mV sampler offset during level trim (S1), short scan at dwell {SHORT_DWELL}: {summary(found)}; "
            f"without offset the twin chooses {expected.trim_msb}/{expected.trim_lsb}; level errors {placement(errors)}")
    record("offset_during_level_trim", passed, line)


@cocotb.test()
async def offset_effect_on_level_trim(dut):
    # both runs share the noise seed, the settings and so the word clock of every sample,
    # so the trims differ by what the offset does and not by what the noise does
    clean = await selftest(dut, lane_for(seed=1), [(harness.DWELL, SHORT_DWELL)])
    lane = lane_for(faults={"sampler_offset_mv": 15.0}, seed=1)
    found = await selftest(dut, lane, [(harness.DWELL, SHORT_DWELL)])
    errors = placed(lane, found)
    passed = (clean["passed"] and found["passed"] and abs(found["trim_msb"] - clean["trim_msb"]) <= 1
              and abs(found["trim_lsb"] - clean["trim_lsb"]) <= 2
              and max(abs(e) for e in errors.values()) <= 1.0)
    line = (f"+15 mV sampler offset against none, noise seed 1 in both runs, short scan at dwell {SHORT_DWELL}: "
            f"{summary(found)}; without offset {summary(clean)}; level errors {placement(errors)}")
    record("offset_effect_on_level_trim", passed, line)


@cocotb.test()
async def results_cleared_at_new_start(dut):
    # the offset holds the first run's flips well away from 0; the second run starts without
    # a reset and stops in the lock step, so the level loop never starts
    first = await selftest(dut, lane_for(faults={"sampler_offset_mv": 15.0}), [(harness.DWELL, SHORT_DWELL)])
    second = await selftest(dut, lane_for(), force_low_from_step=2, reset=False)
    passed = (first["passed"] and any(first["flips"].values()) and all(first["eyes"].values())
              and second["step"] == "lock" and second["flags"]["lock_timeout"]
              and not any(second["flips"].values()) and not any(second["eyes"].values()))
    record("results_cleared_at_new_start", passed,
           f"self-test, then one held in the lock step without reset: flips {first['flips']}, then "
           f"{second['flips']}; first {summary(first)}; second {summary(second)}")


@cocotb.test()
async def ss_convergence(dut):
    # the run with noise must pass, place the levels and end its last three passes on one point
    params = ROOT / "tests" / "cases" / "model_ss.json"
    lane = lane_for(params_path=params)
    found = await selftest(dut, lane, [(harness.DWELL, SHORT_DWELL)])
    passes = twin.pass_codes(twin.level_steps(found["trace"]), found["trim_msb"])
    quiet = twin.level_loop(lane_for(params_path=params, noise_mv=0.0))
    quiet_passes = twin.pass_codes([entry[1:] for entry in quiet.trace], quiet.trim_msb)
    settled = len(passes) == loops.PASSES and len(set(passes[-3:])) == 1
    errors = placed(lane, found)
    passed = found["passed"] and settled and max(abs(e) for e in errors.values()) <= 1.0
    line = (f"ss parameters, both trims searched together then split (S2), short scan at dwell {SHORT_DWELL}: "
            f"{summary(found)}; common and split by pass {passes}; without noise {quiet_passes}; "
            f"level errors {placement(errors)}")
    record("ss_convergence", passed, line)


@cocotb.test()
async def lock_step_timeout(dut):
    wrong = (harness.reset_latency() + 0x0020) & 0xFFFF
    found = await selftest(dut, lane_for(), [(harness.DWELL, SHORT_DWELL), (harness.LATENCY, wrong)])
    passed = (found["flags"]["lock_timeout"] and found["step"] == "lock" and found["lock_phase"] == 1
              and not found["passed"] and in_mission(found))
    record("lock_step_timeout", passed,
           f"phase 1 latency register two cycles long, the lock step times out: {summary(found)}")


@cocotb.test()
async def reset_mid_sequence(dut):
    lane = lane_for()
    loop = LaneLoop(dut, lane)
    loop.start()
    await harness.reset(dut)
    await start_selftest(dut, loop, [(harness.DWELL, SHORT_DWELL)])
    # into the level loop, then reset
    target = loops.OFFSET_WORDS + loops.LOCK_WORDS + 5000
    while loop.word_clock() < target and not loop.finished.is_set():
        await FallingEdge(dut.clk312)
    step = harness.unpack(int(dut.probe.value))["step"]
    await harness.reset(dut)
    await FallingEdge(dut.clk312)
    cleared = (int(dut.cal_en.value) == 0 and int(dut.trim_msb.value) == 16 and int(dut.trim_lsb.value) == 16
               and int(dut.thr_code.value) == 64 and int(dut.ofs_trim.value) == 0)
    status = await harness.read_register(dut, harness.STATUS)
    loop.stop()
    found = await selftest(dut, lane_for(), [(harness.DWELL, SHORT_DWELL)])
    passed = harness.STEP_NAMES[step] == "level" and cleared and status == 0 and found["passed"]
    record("reset_mid_sequence", passed,
           f"reset at word clock {loop.word_clock()} in step {harness.STEP_NAMES[step]}, outputs cleared {cleared}, "
           f"status {status:#x}; rerun with dwell {SHORT_DWELL}: {summary(found)}")


@cocotb.test()
async def python_twin(dut):
    lane = lane_for(noise_mv=0.0, isi_free=True)
    offset = twin.offset_loop(lane)
    level = twin.level_loop(lane)
    found = await selftest(dut, lane, [(harness.DWELL, 1)])
    rtl_steps = twin.level_steps(found["trace"])
    python_steps = [entry[1:] for entry in level.trace]
    same = (found["ofs_trim"] == offset.ofs_trim and found["trim_msb"] == level.trim_msb
            and found["trim_lsb"] == level.trim_lsb and found["flips"] == level.flips
            and rtl_steps == python_steps)
    first_difference = next((i for i, (a, b) in enumerate(zip(rtl_steps, python_steps)) if a != b), None)
    line = (f"ISI-free model, no noise (T4): RTL ofs_trim {found['ofs_trim']}, trims {found['trim_msb']}/"
            f"{found['trim_lsb']}, flips {found['flips']}; model/loops.py ofs_trim {offset.ofs_trim}, trims "
            f"{level.trim_msb}/{level.trim_lsb}, flips {level.flips}; level search steps {len(rtl_steps)} and "
            f"{len(python_steps)}, first difference {first_difference}")
    record("python_twin", same, line)


@cocotb.test()
async def selftest_run(dut):
    """Full self-test at one corner for the other benches, no pass criterion of its own."""
    lane = lane_for()
    found = await selftest(dut, lane)
    (OUT / "selftest.json").write_text(json.dumps(found, default=str))
