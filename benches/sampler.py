import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import sampler as measure  # noqa: E402
from sampler_deck import (PHASE_PERIOD, WINDOW_OPEN, BenchError, circuit, control,  # noqa: E402
                          edge_time, environment, read, run, steps, transistor_check)

UNTRIMMED_MV = [32, 16, 8, 4, 2]
RESIDUAL_MV = [8, 4, 2, 1, 0.5]
# offset loop: 6-step binary search of ofs_trim over -32..31 from code 0, the last step
# only keeps the code or lowers it by one
TRIM_UP = [16, 8, 4, 2, 1, 0]
TRIM_DOWN = [16, 8, 4, 2, 1, 1]
# cal_en switches in the window of the sample after a search's last one, and the next search starts
# WAIT_SAMPLES samples after that sample. With 1, the bench's first wait, the first sample came 1.4 ns
# after the switch, while the minimum inverter that drives calb into 500 fF was still turning the pad
# pass gates on; at ss and -40 C the residual search did not see -6 mV added at the pads (design review
# W1). calb is the slower node: it comes within 1 % of vdd of its rail 10.4 ns after a switch at ss
# (1.14 V, 105 C, its slowest, no mismatch; 10.35 to 10.74 ns over 16 mismatch samples) and 9.5 ns at
# ss and -40 C, cal_en after 2.8 ns. With 8 the first sample follows 12.6 ns after the switch, where
# calb lies 0.23 % of vdd from its rail at ss; each further sample costs two 1.6 ns periods a run.
WAIT_SAMPLES = 8
# The trim search waits longer after cal_en rises, for the calibration tap padcm that the gates then sit
# on. The comparator's kick holds padcm 33 mV under the pads at ss. After the switch it dips to 505 mV
# while calb turns the calibration switches on, and then comes within 1 mV of its settled value 19.0 ns
# after the switch and within 0.5 mV after 20.6 ns (ss, no mismatch and sample 1 alike). With 8 samples
# the trim search decided while padcm still rose by 4 mV. With 16 its first decision follows 25.4 ns
# after the switch, 1.23 times the 0.5 mV settle; each further sample costs a 1.6 ns period a run.
CALIBRATION_WAIT_SAMPLES = 16
# Samples each trim code is held, the search deciding on the last of them. A code change moves the charge
# on trimp, the gate that the trim units share, and every unit's current then recovers with about 65 ns at
# ss, so the search decides on a mirror about 2.2 codes from its settled value after a 16-code step with
# one sample and 1.4 codes with two. A second sample does not remove that tail and costs six samples a run,
# so each code is held one sample, as the search always was.
TRIM_HOLD = 1
# padcm, read at the sampling edges, may drift this much at code 0 over the DRIFT_SAMPLES sampling edges
# that end with the trim search's first decision, about 1.2 time constants of its settling at ss (4 ns).
# Over the search itself padcm follows the trim code, by 1.4 mV from code 0 to 16 with padcm settled
# (ff, no mismatch, 300 samples of wait), so that move is printed and not judged.
PADCM_TOLERANCE_MV = 1.0
DRIFT_SAMPLES = 4
# calb and cal_en must lie this close to their rails, a fraction of vdd, at the first sample of each search
RAIL_TOLERANCE = 0.01
# a fixed differential at the pads, in mV, that the residual search must return (make sampler-known-offset)
KNOWN_OFFSET_ENV = "NELQUO_SAMPLER_KNOWN_OFFSET_MV"
# another wait before the residual search, in samples, for both runs of the known-offset case only
# (KNOWN_WAIT=1 for the first wait)
KNOWN_WAIT_ENV = "NELQUO_SAMPLER_KNOWN_WAIT_SAMPLES"
# Each residual lies within the last step (0.5 mV) of its threshold, on a grid of 1 mV, so two residuals
# differ from the move of the threshold by up to one step of that grid. A decision made late, at the
# threshold itself, can leave a register a few uV off its step, hence the 0.05 mV.
KNOWN_TOLERANCE_MV = 2 * RESIDUAL_MV[-1] + 0.05
WAVES = ["xsmp.dq", "acc", "rest", "code", "cal_en", "xsmp.calb", "xsmp.gip", "xsmp.gin", "inp", "inn", "of0",
         "of5", "xsmp.sclk", "xsmp.padcm"]


def plan(wait=WAIT_SAMPLES, calibration_wait=CALIBRATION_WAIT_SAMPLES, hold=TRIM_HOLD):
    """Sample index of every window; cal_en switches in the window of the sample after a search.

    wait is the wait before the residual search, calibration_wait the one before the trim search, and
    each trim code is held for hold samples.
    """
    untrimmed = list(range(1, 1 + len(UNTRIMMED_MV)))
    first = untrimmed[-1] + 1 + calibration_wait
    trim = [first + hold * i for i in range(len(TRIM_UP))]
    residual = list(range(trim[-1] + 1 + wait, trim[-1] + 1 + wait + len(RESIDUAL_MV)))
    return untrimmed, trim, residual


def opening(n):
    return edge_time(0, n) + WINDOW_OPEN


def schedule(wait=WAIT_SAMPLES, calibration_wait=CALIBRATION_WAIT_SAMPLES, hold=TRIM_HOLD):
    """Times of the bench: the switches of cal_en, the end of each search, the first sample of each."""
    untrimmed, trim, residual = plan(wait, calibration_wait, hold)
    # cal_en switches at the start of the window of the sample after a search's last one
    cal_on = opening(untrimmed[-1] + 1)
    cal_off = opening(trim[-1] + 1)
    done = [opening(n) + PHASE_PERIOD for n in (untrimmed[-1], trim[-1], residual[-1])]
    firsts = [untrimmed[0], trim[0], residual[0]]
    return untrimmed, trim, residual, cal_on, cal_off, done, firsts


def simulate(env, name, pad_offset_mv=0.0, wait=WAIT_SAMPLES, calibration_wait=CALIBRATION_WAIT_SAMPLES,
             hold=TRIM_HOLD, tmax=None):
    """One offset loop at code 64; returns its figures, ngspice cpu, stop time and the checks' (figures, errors)."""
    vdd = env["vdd"]
    untrimmed, trim, residual, cal_on, cal_off, done, firsts = schedule(wait, calibration_wait, hold)
    cal = steps([0.0, vdd, 0.0], [0.0, cal_on, cal_off])
    sar = [("acc", [opening(n) for n in untrimmed], UNTRIMMED_MV, UNTRIMMED_MV, (0.0, cal_on)),
           ("rest", [opening(n) for n in residual], RESIDUAL_MV, RESIDUAL_MV, (cal_off, done[2] + 1e-9))]
    trim_search = ([opening(n) for n in trim], TRIM_UP, TRIM_DOWN)

    # only ph0 runs, because the retiming chain plays no part in the offset and its clocks
    # would add time steps
    # a known offset joins the pads as the residual search starts, so that the runs with and without it
    # share the untrimmed and trim searches and differ only in the residual search
    lines = circuit(env, [(0.0, 0.0)], [(0.0, 0.0)], cal, [(0.0, 0.0)], sar=sar, trim=trim_search, clocks="ph0",
                    pad_offset=(1e-3 * pad_offset_mv, cal_off) if pad_offset_mv else None)
    tstop = done[2] + 0.1e-9
    lines += control(tstop, name + ".dat", WAVES, **({"tmax": tmax} if tmax else {}))
    title = "sampler offset bench, offset loop at code 64 inside one run"
    if pad_offset_mv:
        title += f", {pad_offset_mv:g} mV added at the pads from the end of calibration"
    cpu = run(env, name, lines, title)
    time, waves = read(os.path.join(env["SIGNOFF_DIR"], name + ".dat"), WAVES + ["i_smp", "i_dac"])

    untrimmed_mv = measure.search_result(time, waves["acc"], done[0]) * 1e3
    code = measure.search_result(time, waves["code"], done[1])
    residual_mv = measure.search_result(time, waves["rest"], done[2]) * 1e3
    if abs(code - round(code)) > 0.05:
        raise BenchError(f"the trim search ended between codes ({code:.3f})")
    figures = {
        "offset_untrimmed_mv": abs(untrimmed_mv),
        "offset_untrimmed_signed_mv": untrimmed_mv,
        "trim_code": round(code),
        "trim_at_end": int(round(code) in (-32, 31)),
        "residual_offset_mv": abs(residual_mv),
        "residual_signed_mv": residual_mv,
    }
    checked, errors = rails(time, waves, vdd, cal_on, cal_off, firsts)
    moved, problems = padcm_check(time, waves, vdd, trim, cal_on)
    checked.update(moved)
    return figures, cpu, tstop, (checked, errors + problems)


def padcm_check(time, waves, vdd, trim, cal_on):
    """padcm's move in mV at the sampling edges over the trim search and over as many samples before it.

    padcm_move_mv runs from the search's first decision to its last and holds padcm's own response to
    the trim code. padcm_drift_mv runs over the DRIFT_SAMPLES sampling edges that end with the first
    decision, at code 0, and a drift over PADCM_TOLERANCE_MV, or a move that cannot be read, fails.
    Returns (figures, errors).
    """
    samples = measure.crossings(time, waves["xsmp.sclk"], vdd / 2, "fall", "sclk")
    span = trim[-1] - trim[0]
    figures, errors = {}, []
    spans = (("padcm_move_mv", edge_time(0, trim[0]), edge_time(0, trim[-1]) + PHASE_PERIOD, span + 1),
             ("padcm_drift_mv", max(edge_time(0, trim[0] - DRIFT_SAMPLES + 1), cal_on),
              edge_time(0, trim[0]) + PHASE_PERIOD, None))
    for name, begin, end, count in spans:
        found = np.count_nonzero((samples >= begin) & (samples < end))
        if count is not None and found != count:
            errors.append(f"{found} sampling edges in the {count} periods of the trim search")
            continue
        try:
            move, _ = measure.sampled_move(time, waves["xsmp.padcm"], samples, begin, end, "padcm")
        except ValueError as error:
            errors.append(str(error))
            continue
        figures[name] = 1e3 * move
    if figures.get("padcm_drift_mv", 0.0) > PADCM_TOLERANCE_MV:
        errors.append(f"padcm drifted {figures['padcm_drift_mv']:.3g} mV at code 0 over the {DRIFT_SAMPLES} sampling "
                      f"edges up to the trim search's first decision, more than {PADCM_TOLERANCE_MV:g} mV")
    return figures, errors


def rails(time, waves, vdd, cal_on, cal_off, firsts):
    """calb and cal_en against their rails at the first sample of each search, and their settle times.

    Returns (figures, errors): the largest distance from a rail at a first sample in % of vdd, the
    shortest wait from a switch of cal_en to the next first sample, the longest settle to within
    RAIL_TOLERANCE after a switch, both in ns, and the failed checks' messages.
    """
    samples = measure.crossings(time, waves["xsmp.sclk"], vdd / 2, "fall", "sclk")
    # untrimmed search before calibration, trim search in it, residual search after it
    states = [("low", "high"), ("high", "low"), ("low", "high")]
    errors = []
    distances = []
    instants = []
    for n, (cal_rail, calb_rail) in zip(firsts, states):
        begin = edge_time(0, n)
        inside = samples[(samples >= begin) & (samples < begin + PHASE_PERIOD)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} sampling edges in the period of sample {n}")
        instants.append(inside[0])
        nodes = {"cal_en": (waves["cal_en"], cal_rail), "calb": (waves["xsmp.calb"], calb_rail)}
        try:
            found = measure.rails_settled(time, nodes, vdd, inside[0], RAIL_TOLERANCE)
        except ValueError as error:
            errors.append(f"first sample of search {firsts.index(n) + 1}: {error}")
            found = {name: measure.rail_distance(time, values, vdd, rail, inside[0], name)
                     for name, (values, rail) in nodes.items()}
        distances += found.values()
    settle = []
    for switch, end, (cal_rail, calb_rail) in ((cal_on, cal_off, states[1]), (cal_off, time[-1], states[2])):
        keep = time <= end
        for name, wave, rail in (("cal_en", waves["cal_en"], cal_rail), ("calb", waves["xsmp.calb"], calb_rail)):
            try:
                settle.append(measure.rail_settle_time(time[keep], wave[keep], vdd, rail, switch, RAIL_TOLERANCE, name))
            except ValueError as error:
                errors.append(f"after the switch of cal_en at {switch * 1e9:.2f} ns: {error}")
    figures = {
        "cal_rail_pct": 100 * max(distances),
        "cal_wait_ns": 1e9 * min(instants[1] - cal_on, instants[2] - cal_off),
    }
    if settle:
        figures["cal_settle_ns"] = 1e9 * max(settle)
    return figures, errors


def known_wait(known, text):
    """Wait before the residual search in samples, WAIT_SAMPLES unless the known-offset case is given another."""
    if not text.strip():
        return WAIT_SAMPLES
    if known is None:
        raise BenchError(f"{KNOWN_WAIT_ENV} is set without {KNOWN_OFFSET_ENV}; only the known-offset case "
                         f"takes another wait")
    if not text.strip().isdigit() or int(text) < 1:
        raise BenchError(f"{KNOWN_WAIT_ENV} must be a whole number of samples from 1 up, got {text!r}")
    return int(text)


def main():
    env = environment()
    transistor_check(env["SIGNOFF_NETLIST"])
    known = os.environ.get(KNOWN_OFFSET_ENV)
    wait = known_wait(known, os.environ.get(KNOWN_WAIT_ENV, ""))
    figures, cpu, tstop, (rail_figures, errors) = simulate(env, "offset", wait=wait)
    figures.update(rail_figures)
    print(f"sampler: schematic transistors at corner {env['SIGNOFF_CORNER']}, mismatch seed "
          f"{os.environ.get('SIGNOFF_SEED', 'none')}, one ngspice run of {tstop * 1e9:.0f} ns, cpu {cpu:.0f} s; "
          f"ph0 clocks the sampler and its other clock inputs are held low, because the retiming chain "
          f"plays no part in the offset")
    print(f"offsets are the pad differential input at which the latch flips, found by binary search to "
          f"{UNTRIMMED_MV[-1]} and {RESIDUAL_MV[-1]} mV; a residual of {sum(RESIDUAL_MV)} mV or more is the end of "
          f"its range")
    print(f"cal_en rises, and the trim search's first sample follows {CALIBRATION_WAIT_SAMPLES} samples later, "
          f"each code held {TRIM_HOLD} sample{'s' * (TRIM_HOLD != 1)}; cal_en falls, and the residual search's "
          f"first sample follows {wait} sample{'s' * (wait != 1)} later; calb and cal_en must then lie within "
          f"{100 * RAIL_TOLERANCE:g} % of vdd of their rails (cal_rail_pct, the largest of the three searches), "
          f"cal_settle_ns is their longest settle to that after a switch; padcm, read at the sampling edges, may drift "
          f"{PADCM_TOLERANCE_MV:g} mV over the {DRIFT_SAMPLES} up to the trim search's first decision (padcm_drift_mv), "
          f"and padcm_move_mv is its move from that decision to the search's last, which follows the code")
    if known is not None:
        added = float(known)
        shifted, cpu_known, _, (known_rails, known_errors) = simulate(env, "offset_known", added, wait)
        errors += [f"known offset run: {error}" for error in known_errors]
        error = measure.known_offset_error(figures["residual_signed_mv"], shifted["residual_signed_mv"], added)
        figures.update({
            "known_offset_mv": added,
            "known_residual_signed_mv": shifted["residual_signed_mv"],
            "known_offset_error_mv": error,
            "known_cal_rail_pct": known_rails["cal_rail_pct"],
        })
        print(f"known-offset case: a second run of cpu {cpu_known:.0f} s with {added:g} mV added at the pads, whose "
              f"residual must move by {-added:g} mV within one step of its 1 mV grid")
        if error > KNOWN_TOLERANCE_MV:
            errors.append(f"known offset: {added:g} mV at the pads moved the residual by "
                          f"{shifted['residual_signed_mv'] - figures['residual_signed_mv']:.4g} mV, not {-added:g} mV "
                          f"within {2 * RESIDUAL_MV[-1]:g} mV")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    if errors:
        raise BenchError("; ".join(errors))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
