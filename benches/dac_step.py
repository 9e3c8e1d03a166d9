import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
from measure import dac as measure  # noqa: E402
from measure.sampler import crossings, search_result, wrong_decisions  # noqa: E402
from model.blocks import BlockError, control as block_control, echoed, includes, simulate  # noqa: E402
from sampler_deck import (CYCLE, PHASE_PERIOD, START, WINDOW_OPEN, BenchError, circuit, control,  # noqa: E402
                          edge_time, environment, read, run, transistor_check)

PACKAGE = ROOT / "rtl/nelquo_pkg.sv"
# Far moves alternate between FLIP_CODE_MINUS3 and FLIP_CODE_PLUS3, and the scan's step 63 to 64
# toggles every bit. The scan only steps up, so its step down is timed but its decisions are not read.
RUNS = {"far": ("THR_SETTLE_WORDS", [("up", 16, 112, True), ("down", 112, 16, True)]),
        "scan": ("SCAN_SETTLE_WORDS", [("up", 63, 64, True), ("down", 64, 63, False)])}
CHECK_WORDS = 8
CHECKED = CHECK_WORDS * 4
LAUNCH = 0.2e-9
# every step starts from a settled code, because a one-code step leaves a tail of about 1 mV for 300 ns
REST = 1.5e-6
# Clocked, the sampler costs about 1 CPU second a simulated ns, so ph0 runs only from this many
# periods before each checked window's end through the checked words. Clocked throughout in a scratch
# run at ss and 105 C, the far move settled 1.4 ns later and the scan step 0.8 ns earlier.
PRE_ROLL = 4
TMAX = 5e-9
# Inside a burst no time step may exceed this. With 5 ns steps on the clock's plateaus, the sampler
# at ff and -40 C decided 1 and 0 at random over 300 to 350 mV at code 112, where 20 ps steps and a
# 100 ps pitch both give one clean flip at 358 mV. Every pitch point is a breakpoint that cuts the next
# step to a tenth, and 400 ps gave the same settle times and decisions as 100 ps at every corner.
PITCH = 400e-12
DECISION_SETTLE = 0.75e-9
# Binary searches of the sampler's threshold with the DAC settled, from its DC value. With the pads
# 20 mV low the flip at code 112 lies 31 to 44 mV beyond the DAC, and with the pads at vdd/2 within
# a few mV, where steps from 8 mV end on the same grid and gave the same flips at every corner.
SEARCH_STEPS_MV = [32, 16, 8, 4, 2, 1, 0.5, 0.25]
MIDDLE_STEPS_MV = [8, 4, 2, 1, 0.5, 0.25]
SEARCH_START = 8
# The sampler's kickback lifts the DAC's common mode when its clock starts, and the string pulls it
# back over about 120 ns, while a far-code flip moves about 2 mV for each mV of it. A drift above
# 31 uV over the 4 periods before a search's first decision moves that flip by more than a quarter
# of the 0.25 mV grid in less time than the search's own six decisions take.
DRIFT_PERIODS = 4
DRIFT_TOLERANCE = 0.25e-3 / 4 / 2
FAR_CODES = (16, 48, 80, 112)
ZERO_CODE = 64
WAVES = ["refp", "refn", "xsmp.sclk", "xsmp.dq", "th0", "th6", "inp", "inn"]


def dc_thresholds(env, codes):
    """DAC output at the given codes from operating points of the DAC alone, in volts."""
    lines = ["* threshold dac at the codes of the step runs", *includes(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
             "", f"vvdd vdd 0 {env['vdd']}", *[f"vth{bit} th{bit} 0 0" for bit in range(7)],
             "xdac th0 th1 th2 th3 th4 th5 th6 refp refn vdd 0 thr_dac",
             # a code that leaves a string node floating needs gmin stepping; 1 tohm to ground moves no code
             ".option rshunt=1e12"]
    body = []
    for code in codes:
        body += [f"alter vth{bit} dc = {env['vdd'] * ((code >> bit) & 1)}" for bit in range(7)]
        body += ["op", "let threshold = v(refp) - v(refn)", f"echo dac {code} $&threshold"]
    try:
        log, cpu = simulate(Path(env["SIGNOFF_DIR"]) / "dc", "dac", lines + block_control(body))
        rows = echoed(log, "dac", 2)
    except BlockError as error:
        raise BenchError(str(error)) from None
    if sorted(int(code) for code in rows[:, 0]) != sorted(codes):
        raise BenchError(f"the DAC's operating points cover codes {rows[:, 0].tolist()}, not {codes}")
    return {int(code): value for code, value in rows}, cpu


def sampler_threshold(env, code, dc, common_mode=None, name=None, steps_mv=SEARCH_STEPS_MV):
    """Pad differential at which the sampler flips with the DAC at code, and the drift of the DAC's
    common mode before the first decision (see measure.common_mode_drift), both in volts.

    The flip moves with the pads' common mode against the DAC's, about 2 mV for each mV at
    code 112, so the far moves' decision check places its pads from a search at its own
    common mode and not from the DAC.
    """
    opens = [edge_time(0, SEARCH_START + i) + WINDOW_OPEN for i in range(len(steps_mv))]
    done = opens[-1] + PHASE_PERIOD
    sar = [("acc", opens, steps_mv, steps_mv, (0.0, done + 1e-9))]
    name = name or f"search{code}"
    lines = circuit(env, [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, dc[code])], sar=sar, clocks="ph0",
                    thr_codes=[(0.0, code)], common_mode=common_mode)
    lines += control(done + 0.2e-9, f"{name}.dat", ["acc", "refp", "refn"])
    cpu = run(env, name, lines, f"sampler threshold at dac code {code}")
    time, waves = read(os.path.join(env["SIGNOFF_DIR"], f"{name}.dat"), ["acc", "refp", "refn", "i_smp", "i_dac"])
    drift = measure.common_mode_drift(time, waves["refp"], waves["refn"], edge_time(0, SEARCH_START), PHASE_PERIOD,
                                      DRIFT_PERIODS)
    found = search_result(time, waves["acc"], done)
    if abs(found) > 0.9 * sum(steps_mv) * 1e-3:
        raise BenchError(f"code {code}: the sampler's threshold lies {found * 1e3:+.1f} mV from the DAC's, at the "
                         f"end of the search")
    return dc[code] + found, drift, cpu


def schedule(name, steps, window, dc, flips):
    """Code changes, pad values, ph0 bursts and settle records of one run.

    Each step starts on a clk312 edge plus the logic's launch delay, and the next one follows
    its checked words and a rest. The pads sit one code (the DAC's mean step) beyond the new
    threshold on the side the threshold comes from, so a threshold that lags makes wrong
    decisions. flips holds the sampler's threshold at each new code.
    """
    code_step = (dc[127] - dc[0]) / 127
    codes = [(0.0, steps[0][1])]
    pads = [(0.0, dc[steps[0][1]])]
    bursts, records = [], []
    change = START + 4 * CYCLE + LAUNCH
    for way, before, after, checked in steps:
        if codes[-1][1] != before:
            raise BenchError(f"{name} {way}: the code before the step is {codes[-1][1]}, not {before}")
        side = -1 if after > before else 1
        codes.append((change, after))
        pads.append((change, flips[after] + side * code_step))
        end = change + window
        records.append({"way": way, "change": change, "end": end, "final": dc[after], "flip": flips[after],
                        "expected": side > 0, "checked": checked})
        following = change + REST
        if checked:
            bursts.append((end - PRE_ROLL * PHASE_PERIOD, end + (CHECKED + 2) * PHASE_PERIOD))
            following = max(following, bursts[-1][1])
        change = START + np.ceil((following - START) / CYCLE) * CYCLE + LAUNCH
    for record, following in zip(records, records[1:] + [None]):
        record["stop"] = following["change"] if following else None
    return codes, pads, bursts, records, change


def pad_points(pads, edge=50e-12):
    points = [(0.0, pads[0][1])]
    for time, value in pads[1:]:
        points += [(time, points[-1][1]), (time + edge, value)]
    return points


def step_run(env, name, words_name, steps, dc, flips):
    vdd = env["vdd"]
    window = measure.settle_window(PACKAGE.read_text(), words_name)
    codes, pads, bursts, records, tstop = schedule(name, steps, window, dc, flips)
    lines = circuit(env, [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], pad_points(pads), clocks="ph0",
                    thr_codes=codes, ph0_bursts=bursts, ph0_pitch=PITCH)
    lines += control(tstop, f"{name}.dat", WAVES, tmax=TMAX)
    cpu = run(env, name, lines, f"threshold dac steps {name}, sampler on its outputs")
    time, waves = read(os.path.join(env["SIGNOFF_DIR"], f"{name}.dat"), WAVES + ["i_smp", "i_dac"])
    figures, errors = measure_run(name, time, waves, records, dc, vdd)
    return figures, window, errors, cpu


def measure_run(name, time, waves, records, dc, vdd):
    # Settled reads the differential threshold averaged over each sampling period (a sliding mean
    # over 1.6 ns) against the new code's DC value. A decision kicks charge into the capacitors and
    # the spike is gone within the period, and the gates draw no DC current, so the mean follows the
    # string alone. What the latch sees at its own instant is judged by the decisions after the window.
    threshold = waves["refp"] - waves["refn"]
    tolerance = (dc[127] - dc[0]) / 127 / 2
    samples = crossings(time, waves["xsmp.sclk"], vdd / 2, "fall", "sclk")
    figures = {}
    errors = 0
    for record in records:
        label = f"{name}_{record['way']}"
        settle = measure.settle_time(time, threshold, record["change"], record["final"], tolerance, PHASE_PERIOD,
                                     end=record["stop"])
        figures[f"{label}_settle_ns"] = settle * 1e9
        if not record["checked"]:
            continue

        # every decision from the first sampling edge after the window's end
        checked = samples[samples > record["end"]][:CHECKED]
        if checked.size != CHECKED or np.max(np.diff(checked)) > 1.5 * PHASE_PERIOD:
            raise BenchError(f"{label}: the sampler did not decide once a period for {CHECKED} periods "
                             f"after the window")
        windows = [(edge - PHASE_PERIOD / 2, edge + PHASE_PERIOD / 2, record["expected"]) for edge in checked]
        wrong, _ = wrong_decisions(time, waves["xsmp.dq"], samples, windows, vdd / 2, DECISION_SETTLE)
        figures[f"{label}_decision_errors"] = wrong
        figures[f"{label}_pad_from_flip_mv"] = (np.interp(checked[0], time, waves["inp"] - waves["inn"])
                                                - record["flip"]) * 1e3
        errors += wrong
    return figures, errors


def far_threshold_errors(env, dc):
    """Sampler threshold less what the model takes at the far codes, pads at vdd/2, in mV.

    The driver's common-mode loop holds the pads at vdd/2, where the DAC's outputs sit too.
    """
    flips, drifts, cpu = {}, {}, 0.0
    for code in (ZERO_CODE, *FAR_CODES):
        flips[code], drifts[code], search_cpu = sampler_threshold(env, code, dc, common_mode=env["vdd"] / 2,
                                                                  name=f"middle{code}", steps_mv=MIDDLE_STEPS_MV)
        cpu += search_cpu
    errors, worst = measure.threshold_error({code: dc[code] * 1e3 for code in flips},
                                            {code: value * 1e3 for code, value in flips.items()}, FAR_CODES)
    return errors, worst, (flips[ZERO_CODE] - dc[ZERO_CODE]) * 1e3, drifts, cpu


def main():
    env = environment()
    transistor_check(env["SIGNOFF_NETLIST"])
    codes = {0, 127, ZERO_CODE, *FAR_CODES}
    for _, steps in RUNS.values():
        codes |= {code + offset for _, _, code, _ in steps for offset in (-1, 0, 1)}
    dc, cpu = dc_thresholds(env, sorted(codes))
    figures = {}
    # Near code 64 the sampler flips where the DAC's output lies (within 0.75 mV at tt, both
    # temperatures), so the scan step's pads are placed from the DAC. The sampler has no mismatch
    # here and is mirror-symmetric, and searches at codes 16 and 112 agreed within their 0.25 mV at
    # every corner and both temperatures, so code 16 takes the mirror of the search at 112.
    flips = dict(dc)
    flips[112], low_drift, search_cpu = sampler_threshold(env, 112, dc)
    flips[16] = dc[16] - (flips[112] - dc[112])
    cpu += search_cpu
    figures["flip_from_dac_mv_112"] = (flips[112] - dc[112]) * 1e3
    errors_mv, worst_code, zero_mv, drifts, far_cpu = far_threshold_errors(env, dc)
    cpu += far_cpu
    figures["threshold_mv_64"] = zero_mv
    drift_code, drift = measure.worst_drift({code: drifts[code] for code in FAR_CODES})
    settled = abs(drift) <= DRIFT_TOLERANCE
    if settled:
        figures.update({f"far_threshold_error_mv_{code}": value for code, value in errors_mv.items()})
        figures["far_threshold_error_mv"] = errors_mv[worst_code]
    figures.update({f"far_cm_drift_mv_{code}": drifts[code] * 1e3 for code in FAR_CODES})
    figures["far_cm_drift_mv"] = drift * 1e3
    figures["threshold_64_cm_drift_mv"] = drifts[ZERO_CODE] * 1e3
    figures["flip_112_cm_drift_mv"] = low_drift * 1e3
    errors = 0
    for name, (words_name, steps) in RUNS.items():
        found, window, wrong, run_cpu = step_run(env, name, words_name, steps, dc, flips)
        cpu += run_cpu
        figures.update(found)
        errors += wrong
        settles = {way: found[f"{name}_{way}_settle_ns"] for way, _, _, _ in steps}
        worst, margin = measure.margin(window * 1e9, settles)
        figures[f"{name}_window_ns"] = window * 1e9
        figures[f"{name}_worst"] = worst
        figures[f"{name}_margin_ns"] = margin

    print(f"dac_step: schematic transistors at corner {env['SIGNOFF_CORNER']}, temperature "
          f"{os.environ.get('SIGNOFF_TEMP', 'of the corner')}, the DAC's operating points, six threshold searches and "
          f"two step runs in ngspice, cpu {cpu:.0f} s")
    print(f"the real sampler loads refp and refn; ph0 clocks it at 625 MHz from {PRE_ROLL} periods before each "
          f"window's end through the {CHECK_WORDS} checked word clocks (mon_phase 0), and its clock rests low in "
          f"between; time steps are at most {PITCH * 1e12:.0f} ps inside those bursts and {TMAX * 1e9:g} ns outside")
    print("settle times run from the code change until the threshold averaged over a sampling period stays "
          "within half a code of the new code's DC value")
    print("in the checked words the pads sit one code beyond the new threshold on the side the threshold comes "
          "from: for the far moves the sampler's own threshold, found at code 112 by a binary search with the DAC "
          "settled and mirrored for code 16, and for the scan step the DAC's DC value; the scan's step down is "
          "timed only, because the scan never steps down")
    print(f"far moves 16 to 112 and back against THR_SETTLE_WORDS ({figures['far_window_ns']:.1f} ns), "
          f"scan steps 63 to 64 and back against SCAN_SETTLE_WORDS ({figures['scan_window_ns']:.1f} ns), "
          "both read from rtl/nelquo_pkg.sv")
    print(f"far codes: binary searches with the DAC settled at codes {ZERO_CODE} and "
          f"{', '.join(map(str, FAR_CODES))} and the pads at vdd/2; the model takes the DAC's DC value plus the "
          f"threshold at code {ZERO_CODE}, and far_threshold_error_mv is the largest difference, at code {worst_code}; "
          "flip_from_dac_mv_112 is the search with the pads 20 mV lower")
    print(f"each search decides from clock period {SEARCH_START + 1} on, in steps from {SEARCH_STEPS_MV[0]:g} mV "
          f"(pads 20 mV low) or {MIDDLE_STEPS_MV[0]:g} mV (pads at vdd/2) down to {SEARCH_STEPS_MV[-1]:g} mV")
    print(f"far_cm_drift_mv is the change of the DAC's common mode (refp + refn) / 2, averaged over a clock period, "
          f"over the {DRIFT_PERIODS} periods before each far-code search's first decision, the largest of the four "
          f"(at code {drift_code}); threshold_64_cm_drift_mv and flip_112_cm_drift_mv are the same for the search at "
          f"code {ZERO_CODE} and the one with the pads 20 mV low")
    if not settled:
        print(f"far_threshold_error_mv is not given: the far-code searches decided before the DAC's common mode had "
              f"settled, with a drift of {drift * 1e3:+.4f} mV at code {drift_code} against "
              f"{DRIFT_TOLERANCE * 1e3:.4f} mV")
    for name in RUNS:
        worst = figures.pop(f"{name}_worst")
        print(f"{name}: the {worst} step settles last")
    figures["settle_margin_ns"] = figures.pop("far_margin_ns")
    figures["scan_settle_margin_ns"] = figures.pop("scan_margin_ns")
    figures["decision_errors"] = errors
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"dac_step: {error}", file=sys.stderr)
        sys.exit(1)
