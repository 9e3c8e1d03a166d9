import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import ngspice  # noqa: E402
from measure import strongarm as measure  # noqa: E402
from measure.waveform import crossings  # noqa: E402
from sampler_deck import BenchError, read  # noqa: E402

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CELL = os.path.join(ROOT, "analog", "strongarm.sp")
CONDITIONS = {
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "passives": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.26, "temp": 105, "passives": "bcs"},
    "tt": {"process": "tt", "vdd": 1.20, "temp": 27, "passives": "typ"},
}
JUDGED = ["ss_cold", "ff_hot"]

PERIOD = 1.6e-9
START = 0.5e-9
EDGE = 50e-12
TSTEP = 2e-12
TMAX = 10e-12
CODES = [16, 64, 112]
INPUT_MV = 2.0
SAMPLES = 16

# dac stand-in: ideal levels at vdd/2 +- half the code's differential behind the dac's output
# resistance and kickback capacitors, not the resistor string itself
DAC_RESISTANCE = 96e3
DAC_CAPACITANCE = 1e-12


# the stimulus must stand this close to its target at each sampling edge
SETTLE_MV = 0.5
# the pads sit at the dac stand-in's common mode, as in row dac_far_threshold, unless --pad-cm-shift-mv moves them
PAD_CM_SHIFT = 0.0
# a decision separates the outputs by this share of vdd before sclk rises again
SEPARATION = 0.8

# aperture runs: an inner symbol between outer symbols of the other sign, timed from sclk's fall at
# the comparator. The hold run starts it 400 ps before the fall and ends it at each of HOLDS_PS, the
# start run ends it 100 ps after the fall and starts it at each of STARTS_PS.
INNER_V = 0.1
OUTER_V = 0.3
UI = 0.4e-9
HOLDS_PS = [-150, -120, -100, -80, -60, -40, -20, 0, 20, 50, 100, 150, 200, 300, 400]
STARTS_PS = [50, 0, -50, -100, -150, -200, -250, -300, -350, -400, -500]


def header(condition, seed=None):
    corner = CONDITIONS[condition]
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), MODELS)
    end = "_mismatch" if seed else ""
    process, passives = corner["process"], corner["passives"]
    lines = [f".lib {root}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {root}/cornerRES.lib res_{passives}{end}",
             f".lib {root}/cornerCAP.lib cap_{passives}{end}",
             f".lib {root}/cornerDIO.lib dio_{process if process != 'tt' else 'tt'}",
             f".include {root}/sg13g2_bondpad.lib",
             f".option seed={seed or 1}",
             f".temp {corner['temp']}"]
    return lines + [f".include {ROOT}/analog/pad_esd.sp", f".include {CELL}"]


def dac_differential(code, vdd):
    """The threshold at the pads that a code stands for."""
    return (code - 64) * vdd / 192


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def edge_time(n):
    """Falling edge n of sclk at the bench's clock source."""
    return START + n * PERIOD


def circuit(condition, pattern, code, ref_cm, differential="pwl"):
    """Deck lines of the comparator between pads, the dac stand-in and a clock inverter."""
    vdd = CONDITIONS[condition]["vdd"]
    pad_cm = vdd / 2 + PAD_CM_SHIFT
    dac = dac_differential(code, vdd)
    pad = f"v(pat)" if differential == "pwl" else differential
    return [
        "* supplies",
        f"vdd_cmp vcmp 0 {vdd}",
        f"vdd_clk vclk 0 {vdd}",
        f"vdd_pad vpad 0 {vdd}",
        "",
        "* sclk from an inverter as in the sampler",
        f"vck ck 0 pulse(0 {vdd} {START:.4e} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "xnck sclk ck 0 0 sg13_lv_nmos w=2u l=0.13u ng=1",
        "xpck sclk ck vclk vclk sg13_lv_pmos w=4u l=0.13u ng=1",
        "",
        "* dac stand-in",
        f"vrefp refp_src 0 {ref_cm + dac / 2:.6f}",
        f"vrefn refn_src 0 {ref_cm - dac / 2:.6f}",
        f"rrefp refp_src refp {DAC_RESISTANCE:g}",
        f"rrefn refn_src refn {DAC_RESISTANCE:g}",
        f"crefp refp 0 {DAC_CAPACITANCE:.3g}",
        f"crefn refn 0 {DAC_CAPACITANCE:.3g}",
        "",
        "* pads through 25 ohm",
        f"vpat pat 0 {pwl(pattern)}" if pattern else "",
        f"bpadp padp_src 0 v = {pad_cm:.6g} + 0.5 * ({pad})",
        f"bpadn padn_src 0 v = {pad_cm:.6g} - 0.5 * ({pad})",
        "rpadp padp_src inp 25",
        "rpadn padn_src inn 25",
        "xpadp inp vpad 0 pad_esd",
        "xpadn inn vpad 0 pad_esd",
        "",
        "xcmp inp inn refp refn sclk outp outn vcmp 0 strongarm",
        "cload_p outp 0 5f",
        "cload_n outn 0 5f",
    ]


WAVES = ["sclk", "outp", "outn", "inp", "inn", "padp_src", "padn_src", "refp", "refn", "xcmp.x", "xcmp.y", "xcmp.oa", "xcmp.ob", "xcmp.nwl"]


def transient(folder, name, condition, lines, stop):
    deck = os.path.join(folder, name + ".sp")
    data = os.path.join(folder, name + ".dat")
    saved = " ".join(f"v({wave})" for wave in WAVES) + " i(vdd_cmp)"
    with open(deck, "w") as f:
        f.write(f"* strongarm alone, {name}, {condition}, schematic\n")
        f.write("\n".join(header(condition) + [""] + lines) + "\n")
        f.write("\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                           f"tran {TSTEP:.3g} {stop:.4e} 0 {TMAX:.3g}", f"wrdata {name}.dat {saved}", "quit",
                           ".endc", ".end"]) + "\n")
    try:
        _, cpu = ngspice.run(folder, name + ".sp", nice=0)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    return read(data, WAVES + ["i_cmp"]), cpu


def edges(time, waves, vdd, count):
    """sclk's falling and rising mid-supply crossings at the comparator, one pair for each period."""
    fall = crossings(time, waves["sclk"], vdd / 2, "fall")
    rise = crossings(time, waves["sclk"], vdd / 2, "rise")
    pairs = []
    for n in range(count):
        near = fall[np.abs(fall - edge_time(n)) < PERIOD / 4]
        if near.size != 1:
            raise BenchError(f"sclk has no single falling edge near {edge_time(n) * 1e9:.2f} ns")
        after = rise[rise > near[0]]
        if after.size == 0 or after[0] - near[0] > PERIOD * 0.75:
            raise BenchError(f"sclk does not rise again after {near[0] * 1e9:.2f} ns")
        pairs.append((near[0], after[0]))
    return pairs


def held(values, count):
    """PWL of a differential that holds values[n] from half a period before edge n to half a period after."""
    points = [(0.0, values[0])]
    for n in range(1, count):
        change = edge_time(n) - PERIOD / 2
        points += [(change, values[n - 1]), (change + EDGE, values[n])]
    return points


def codes(folder, condition, ref_cm):
    """Decisions at threshold +-2 mV at each code; fails on an unsettled stimulus or an undecided output."""
    vdd = CONDITIONS[condition]["vdd"]
    count = 6
    signs = [1, 1, -1, 1, -1, -1]
    results, cpu_total, failures, delays = {}, 0.0, [], []
    for code in CODES:
        threshold = dac_differential(code, vdd)
        dac = threshold
        targets = [threshold + s * INPUT_MV * 1e-3 for s in signs]
        (time, waves), cpu = transient(folder, f"code{code}", condition,
                                       circuit(condition, held(targets, count), code, ref_cm), edge_time(count) + 0.2e-9)
        cpu_total += cpu
        pairs = edges(time, waves, vdd, count)
        delays += [pairs[n][0] - edge_time(n) for n in range(1, count)]
        pad = waves["inp"] - waves["inn"]
        ref = waves["refp"] - waves["refn"]
        row = {"delay_ps": [], "separation_v": [], "pad_error_mv": [], "ref_error_mv": []}
        for n in range(1, count):
            edge, end = pairs[n]
            pad_error = (np.interp(edge, time, pad) - targets[n]) * 1e3
            ref_error = (np.interp(edge, time, ref) - dac) * 1e3
            row["pad_error_mv"].append(pad_error)
            row["ref_error_mv"].append(ref_error)
            if abs(pad_error) > SETTLE_MV or abs(ref_error) > SETTLE_MV:
                failures.append(f"code {code} edge {n}: stimulus not settled (pads {pad_error:+.3f} mV, dac {ref_error:+.3f} mV)")
            sign, separation, delay = measure.decision(time, waves["outp"], waves["outn"], edge, end, vdd)
            row["delay_ps"].append(delay * 1e12)
            row["separation_v"].append(separation)
            if separation < SEPARATION * vdd:
                failures.append(f"code {code} edge {n}: no decision, outputs {separation:.3f} V apart as sclk rises")
            elif sign != signs[n]:
                failures.append(f"code {code} edge {n}: decided {sign:+d} for {signs[n]:+d}")
        begin, end = pairs[1][0], time[-1]
        row["pad_kick_mv"] = 1e3 * max(measure.peak_deviation(time, waves["inp"], waves["padp_src"], begin, end),
                                       measure.peak_deviation(time, waves["inn"], waves["padn_src"], begin, end))
        row["pad_kick_differential_mv"] = 1e3 * measure.peak_deviation(
            time, pad, waves["padp_src"] - waves["padn_src"], begin, end)
        row["dac_kick_mv"] = 1e3 * max(measure.peak_deviation(time, waves["refp"], ref_cm + dac / 2, begin, end),
                                       measure.peak_deviation(time, waves["refn"], ref_cm - dac / 2, begin, end))
        row["dac_kick_differential_mv"] = 1e3 * measure.peak_deviation(time, ref, dac, begin, end)
        span = (time >= pairs[1][0]) & (time < pairs[count - 1][0])
        row["supply_mw"] = float(-np.trapezoid(waves["i_cmp"][span], time[span]) / (time[span][-1] - time[span][0]) * vdd * 1e3)
        results[code] = row
    return results, float(np.mean(delays)), cpu_total, failures


def hold_run(folder, condition, ref_cm, clock_delay, name, starts_ps, holds_ps):
    """Inner symbols between outer symbols of the other sign, one period for each (start, hold) pair
    and sign, timed from sclk's falling mid-point at the comparator. Returns, for each pair, whether
    both signs were decided as the inner symbol."""
    vdd = CONDITIONS[condition]["vdd"]
    cases = list(zip(starts_ps, holds_ps))
    count = 1 + 2 * len(cases)
    points = [(0.0, -OUTER_V)]
    expected = [None]
    for n in range(1, count):
        sign = 1 if n % 2 else -1
        start, hold = (value * 1e-12 for value in cases[(n - 1) // 2])
        edge = edge_time(n) + clock_delay
        points += [(edge + start - EDGE / 2, -sign * OUTER_V), (edge + start + EDGE / 2, sign * INNER_V),
                   (edge + hold - EDGE / 2, sign * INNER_V), (edge + hold + EDGE / 2, -sign * OUTER_V)]
        if n < count - 1:
            # the outer symbol after the inner one lasts a UI, then the next period's leading symbol starts
            points += [(edge + hold + UI - EDGE / 2, -sign * OUTER_V), (edge + hold + UI + EDGE / 2, sign * OUTER_V)]
        expected.append(sign)
    (time, waves), cpu = transient(folder, name, condition, circuit(condition, points, 64, ref_cm),
                                   edge_time(count) + 0.2e-9)
    pairs = edges(time, waves, vdd, count)
    drift = max(abs(pairs[n][0] - edge_time(n) - clock_delay) for n in range(1, count))
    if drift > 5e-12:
        raise BenchError(f"{name}: sclk moved {drift * 1e12:.1f} ps from the code runs' timing")
    right = []
    for n in range(1, count):
        edge, end = pairs[n]
        sign, separation, _ = measure.decision(time, waves["outp"], waves["outn"], edge, end, vdd)
        if separation < SEPARATION * vdd:
            raise BenchError(f"{name}, edge {n}: no decision, outputs {separation:.3f} V apart")
        right.append(sign == expected[n])
    return [right[2 * k] and right[2 * k + 1] for k in range(len(cases))], cpu


def apertures(folder, condition, ref_cm, clock_delay):
    """The hold after sclk falls with the symbol started 400 ps before it, and the start before sclk
    falls that a symbol held 100 ps after it needs."""
    held, cpu = hold_run(folder, condition, ref_cm, clock_delay, "hold", [-400] * len(HOLDS_PS), HOLDS_PS)
    try:
        hold = measure.aperture(HOLDS_PS, held)
    except ValueError as error:
        raise BenchError(f"hold run: {error}") from None
    # the start run holds the symbol to the end of the hold run's range, so only its start decides
    started, more = hold_run(folder, condition, ref_cm, clock_delay, "start", STARTS_PS, [HOLDS_PS[-1]] * len(STARTS_PS))
    try:
        # a later start is a shorter setup, so the search runs over the negated starts
        start = -measure.aperture([-value for value in STARTS_PS], started)
    except ValueError as error:
        raise BenchError(f"start run: {error}") from None
    return {"hold_ps": float(hold), "start_ps": float(start)}, cpu + more


SEARCH_STEPS = 13
SEARCH_SPAN = 0.128


def search_deck(folder, name, condition, code, ref_cm, seed=None):
    """One ngspice run that finds the pad difference at which the decision flips, by bisection.

    Each step is its own short transient from its own operating point, so no step carries the last
    decision, and a mismatch sample keeps its draw across the steps.
    """
    vdd = CONDITIONS[condition]["vdd"]
    dac = dac_differential(code, vdd)
    lines = header(condition, seed) + [".param vd=0", ""]
    lines += circuit(condition, None, code, ref_cm, differential=f"{dac:.6f} + vd")
    window_end = edge_time(1) + 0.7e-9
    stop = window_end + 0.05e-9
    lines += [".control", "set num_threads=1", f"set lo = {-SEARCH_SPAN}", f"set hi = {SEARCH_SPAN}", "let undecided = 0",
              f"repeat {SEARCH_STEPS}",
              "let mid = ($lo + $hi) / 2", "set midv = \"$&mid\"", "alterparam vd = $midv", "reset",
              f"tran {TSTEP:.3g} {stop:.4e} 0 {TMAX:.3g}",
              f"meas tran top find v(outp) at={window_end:.4e}", f"meas tran bottom find v(outn) at={window_end:.4e}",
              "let gap = abs(top - bottom)", f"if gap < {SEPARATION * vdd:.4f}", "let undecided = undecided + 1", "end",
              "if top > bottom", "set hi = $midv", "else", "set lo = $midv", "end", "end",
              "echo flip_bounds $lo $hi $&undecided", "quit", ".endc", ".end"]
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(f"* strongarm alone, {name}, {condition}, schematic\n" + "\n".join(lines) + "\n")
    try:
        log, cpu = ngspice.run(folder, name + ".sp", nice=0)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    found = [line.split() for line in log.splitlines() if line.startswith("flip_bounds")]
    if len(found) != 1 or len(found[0]) != 4:
        raise BenchError(f"{name}: no flip_bounds line in the log")
    low, high, undecided = float(found[0][1]), float(found[0][2]), int(float(found[0][3]))
    if low <= -SEARCH_SPAN * 0.999 or high >= SEARCH_SPAN * 0.999:
        return float("nan"), cpu, undecided
    return (low + high) / 2 * 1e3, cpu, undecided


def main():
    global CELL
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--conditions", nargs="+", default=JUDGED + ["tt"], choices=list(CONDITIONS))
    parser.add_argument("--cell", default=CELL, help="the comparator's subcircuit file")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    CELL = os.path.abspath(args.cell)
    summary, failures = {}, []
    for condition in args.conditions:
        folder = os.path.join(args.out, condition)
        os.makedirs(folder, exist_ok=True)
        row = summary[condition] = {"cpu_s": 0.0}
        ref_cm = CONDITIONS[condition]["vdd"] / 2
        decided, clock_delay, cpu, failed = codes(folder, condition, ref_cm)
        row["codes"] = decided
        row["cpu_s"] += cpu
        failures += [f"{condition}: {text}" for text in failed]
        try:
            row["aperture_ps"], cpu = apertures(folder, condition, ref_cm, clock_delay)
            row["cpu_s"] += cpu
        except (BenchError, ValueError) as error:
            row["aperture_ps"] = str(error)
            failures.append(f"{condition}: aperture: {error}")
        with ThreadPoolExecutor(args.jobs) as pool:
            flips = list(pool.map(lambda code: search_deck(folder, f"flip{code}", condition, code, ref_cm),
                                  CODES))
            offsets = list(pool.map(lambda seed: search_deck(folder, f"offset{seed}", condition, 64, ref_cm,
                                                             seed), range(1, args.samples + 1)))
        row["flip_from_dac_mv"] = {code: value for code, (value, _, _) in zip(CODES, flips)}
        failures += [f"{condition}: flip at code {code} lies beyond {SEARCH_SPAN * 1e3:.0f} mV from the dac"
                     for code, (value, _, _) in zip(CODES, flips) if math.isnan(value)]
        failures += [f"{condition}: offset of sample {seed} lies beyond {SEARCH_SPAN * 1e3:.0f} mV"
                     for seed, (value, _, _) in enumerate(offsets, 1) if math.isnan(value)]
        searches = [(f"flip search at code {code}", result) for code, result in zip(CODES, flips)]
        searches += [(f"offset search of sample {seed}", result) for seed, result in enumerate(offsets, 1)]
        failures += [f"{condition}: {label}: {undecided} of {SEARCH_STEPS} steps undecided" for label, (_, _, undecided)
                     in searches if undecided]
        row["offset_mv"] = [value for value, _, _ in offsets]
        row["cpu_s"] += sum(cpu for _, cpu, _ in flips + offsets)
    with open(os.path.join(args.out, "strongarm.json"), "w") as f:
        json.dump(summary, f, indent=1)
    report(summary)
    for text in failures:
        print("FAIL", text)
    return 1 if failures else 0


def report(summary):
    for condition, row in summary.items():
        print(f"{condition}: cpu {row['cpu_s']:.0f} s")
        for code, values in row["codes"].items():
            delays = np.array(values["delay_ps"])
            slowest = f"{delays.max():.0f} ps" if np.all(np.isfinite(delays)) else "none"
            print(f"  code {code}: delay {slowest} worst, separation {min(values['separation_v']):.3f} V least,"
                  f" pads kicked {values['pad_kick_mv']:.2f} mV ({values['pad_kick_differential_mv']:.2f} differential),"
                  f" dac kicked {values['dac_kick_mv']:.2f} mV ({values['dac_kick_differential_mv']:.3f} differential),"
                  f" supply {values['supply_mw']:.3f} mW ({values['supply_mw'] * PERIOD * 1e9:.3f} pJ a decision)")
        if "aperture_ps" in row:
            print(f"  aperture {row['aperture_ps']}")
            print(f"  flip from dac {row['flip_from_dac_mv']}")
            offsets = np.array(row["offset_mv"])
            if offsets.size > 1 and np.all(np.isfinite(offsets)):
                print(f"  offset over {offsets.size} samples: mean {offsets.mean():.2f} mV, sigma {offsets.std(ddof=1):.2f} mV,"
                      f" worst {measure.worst(offsets):.2f} mV")


if __name__ == "__main__":
    sys.exit(main())
