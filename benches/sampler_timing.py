import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import ngspice  # noqa: E402
from measure import sampler as measure  # noqa: E402

PHASE_PERIOD = 1.6e-9
START = 1.0e-9
SETTLE = 6.4e-9
PATTERN = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]
PATTERN_MV = 20.0
RAMP_MV = 20.0
RAMP_DECISIONS = 40
EXPECTED_STEP_MV = 2.5
TRIM_CODES = [0, 8, -8]


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    return env


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def pad_sources(vcm, steps):
    """Differential pad sources from (time, differential volts) steps."""
    plus = [(0.0, vcm + steps[0][1] / 2)]
    minus = [(0.0, vcm - steps[0][1] / 2)]
    for time, value in steps:
        plus.append((time, plus[-1][1]))
        minus.append((time, minus[-1][1]))
        plus.append((time + 30e-12, vcm + value / 2))
        minus.append((time + 30e-12, vcm - value / 2))
    return pwl(plus), pwl(minus)


def trim_bits(code):
    word = code & 0x3F
    return [(word >> bit) & 1 for bit in range(6)]


def circuit(env, phase, pad_plus, pad_minus, code=0):
    vdd = env["vdd"]
    # the pad common mode sits 20 mV under vdd/2, the low edge of the driver window
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        "* supplies",
        f"vdd_clk vclk 0 {vdd}",
        f"vdd_smp vsmp 0 {vdd}",
        f"vdd_dac vdac 0 {vdd}",
        f"vdd_pad vpad 0 {vdd}",
        f"vdd_bias vbias 0 {vdd}",
        "",
        "* clocks through 50 ohm, each output loaded like two mux4 or two ser8to4",
    ]
    clocks = [("c312", "clk312", 0.0, 2 * PHASE_PERIOD), ("p0", "ph0", 0.0, PHASE_PERIOD),
              ("p90", "ph90", 0.4e-9, PHASE_PERIOD), ("p180", "ph180", 0.8e-9, PHASE_PERIOD),
              ("p270", "ph270", 1.2e-9, PHASE_PERIOD)]
    for out, pin, delay, period in clocks:
        lines += [
            f"v{pin} {pin}_src 0 pulse(0 {vdd} {START + delay:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
            f"r{pin} {pin}_src {pin} 50",
            f"x{pin} {pin} {out} {out}b vclk 0 clkbuf",
            f"cload_{out} {out} 0 30f",
            f"cload_{out}b {out}b 0 30f",
        ]
    lines += [
        "",
        "* bias mirror reference, 10 uA into the diode",
        "ibias vbias vbs 10u",
        "xmbias vbs vbs 0 0 sg13_lv_nmos w=2u l=1u",
        "",
        "* threshold dac at code 64",
    ]
    lines += [f"vth{bit} th{bit} 0 {vdd if bit == 6 else 0}" for bit in range(7)]
    lines += [
        "xdac th0 th1 th2 th3 th4 th5 th6 refp refn vdac 0 thr_dac",
        "",
        "* pads through 25 ohm",
        f"vpadp padp_src padp_dc {pad_plus}",
        f"vpadn padn_src padn_dc {pad_minus}",
        "vpadp_dc padp_dc 0 0",
        "vpadn_dc padn_dc 0 0",
        "rpadp padp_src inp 25",
        "rpadn padn_src inn 25",
        "xpadp inp vpad 0 pad_esd",
        "xpadn inn vpad 0 pad_esd",
        "",
        "* sampler, static controls",
        f"vmp0 mp0 0 {vdd * (phase & 1)}",
        f"vmp1 mp1 0 {vdd * (phase >> 1)}",
        "vcal cal_en 0 0",
    ]
    lines += [f"vof{bit} of{bit} 0 {vdd * value}" for bit, value in enumerate(trim_bits(code))]
    lines += [
        "xsmp inp inn refp refn p0 p0b p90 p90b p180 p180b p270 p270b c312 c312b mp0 mp1 cal_en",
        "+ of0 of1 of2 of3 of4 of5 vbs mon_dec vsmp 0 sampler",
        "cload_mon mon_dec 0 10f",
    ]
    return lines


def run(env, name, lines):
    deck = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* sampler timing bench, {name}\n")
        f.write("\n".join(lines) + "\n.end\n")
    try:
        ngspice.run(env["SIGNOFF_DIR"], name + ".sp")
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def read(path, names):
    if not os.path.exists(path):
        raise BenchError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise BenchError(f"{path}: expected {len(names) + 1} columns")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


WAVES = ["p0", "p90", "p180", "p270", "c312", "c312b", "inp", "inn", "xsmp.sclk", "xsmp.psel",
         "xsmp.dq", "xsmp.qa", "xsmp.qb", "xsmp.d90", "xsmp.qc", "xsmp.qd", "xsmp.dl", "mon_dec"]


def control(tstop, files):
    vectors = " ".join(f"v({name})" for name in WAVES) + " i(vdd_smp) i(vdd_dac)"
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for prelude, path in files:
        lines += prelude
        lines += [f"tran 5p {tstop:.4e}", f"wrdata {path} {vectors}"]
    lines += ["quit", ".endc"]
    return lines


def decisions_at(time, waves, vdd):
    """Input at each sampling edge and the decision that it produced."""
    sclk = measure.crossings(time, waves["xsmp.sclk"], vdd / 2, "fall", "sclk")
    sclk = sclk[sclk > START + SETTLE / 2]
    if sclk.size < 4:
        raise BenchError("sclk: too few sampling edges")
    vin = np.interp(sclk[:-1], time, waves["inp"] - waves["inn"])
    dec = np.interp(sclk[1:] - 20e-12, time, waves["xsmp.dq"]) > vdd / 2
    return sclk, vin, dec.astype(int)


def timing(env, phase):
    vdd = env["vdd"]
    vcm = vdd / 2 - 0.02
    first = START + 0.4e-9 * phase - 0.2e-9 + PHASE_PERIOD
    steps = [(first + n * PHASE_PERIOD, (1 if bit else -1) * PATTERN_MV * 1e-3) for n, bit in enumerate(PATTERN)]
    plus, minus = pad_sources(vcm, steps)
    tstop = first + (len(PATTERN) + 1) * PHASE_PERIOD
    name = f"timing_mp{phase}"
    path = f"{name}.dat"
    lines = circuit(env, phase, plus, minus) + control(tstop, [([], path)])
    run(env, name, lines)
    time, waves = read(os.path.join(env["SIGNOFF_DIR"], path), WAVES + ["i_smp", "i_dac"])
    return timing_figures(time, waves, phase, vdd)


def timing_figures(time, waves, phase, vdd):
    half = vdd / 2
    start = START + SETTLE
    figures = {}

    # sampling clock
    phase_name = ["p0", "p90", "p180", "p270"][phase]
    phase_rise = measure.crossings(time, waves[phase_name], half, "rise", phase_name)
    sclk_fall = measure.crossings(time, waves["xsmp.sclk"], half, "fall", "sclk")
    figures["sclk_delay_ps"] = float(np.median(measure.delays(phase_rise[phase_rise > start], sclk_fall))) * 1e12

    # decisions against the pad pattern
    sclk, vin, dec = decisions_at(time, waves, vdd)
    wrong = int(np.sum(dec != (vin > 0)))
    c312_rise = measure.crossings(time, waves["c312"], half, "rise", "c312")
    c312_rise = c312_rise[c312_rise > start]
    monitor = np.interp(c312_rise, time, waves["mon_dec"]) > half
    best = None
    for latency in range(1, 6):
        index = np.searchsorted(sclk, c312_rise) - latency
        ok = (index >= 0) & (index < dec.size)
        if np.sum(ok) < 4:
            continue
        errors = int(np.sum(monitor[ok] != dec[index[ok]].astype(bool)))
        if best is None or errors < best[1]:
            best = (latency, errors)
    if best is None:
        raise BenchError(f"mon_phase {phase}: too few monitor captures to align")
    figures["decision_errors"] = wrong + best[1]

    # retiming stages of this phase selection: name, data, clock, output
    stages = [("first", "xsmp.dq", "xsmp.psel", "xsmp.qa")]
    stages += {
        0: [("hop270", "xsmp.qa", "p270", "xsmp.qb"), ("hop90", "xsmp.d90", "p90", "xsmp.qc")],
        1: [],
        2: [("hop90", "xsmp.d90", "p90", "xsmp.qc")],
        3: [("hop180", "xsmp.qa", "p180", "xsmp.qd")],
    }[phase]
    stages.append(("last", "xsmp.dl", "c312b", "mon_dec"))
    # slack is the gap to the clock edge less the stage's clock-to-output delay, on each side
    gaps = []
    for stage, data, clock, output in stages:
        changes = measure.crossings(time, waves[data], half, "both", data)
        edges = measure.crossings(time, waves[clock], half, "rise", clock)
        outputs = measure.crossings(time, waves[output], half, "both", output)
        edges = edges[edges > start]
        setup_gap, hold_gap = measure.edge_gaps(changes, edges)
        setup, hold, _ = measure.stage_slack(changes, edges, outputs)
        figures[f"{stage}_slack_ps"] = min(setup, hold) * 1e12
        gaps.append(min(np.min(setup_gap), np.min(hold_gap)) * 1e12)
    figures["gap_min_ps"] = min(gaps)

    inside = time > start
    t = time[inside]
    figures["sampler_power_uw"] = -vdd * np.trapezoid(waves["i_smp"][inside], t) / (t[-1] - t[0]) * 1e6
    figures["dac_power_uw"] = -vdd * np.trapezoid(waves["i_dac"][inside], t) / (t[-1] - t[0]) * 1e6
    return figures


def thresholds(env):
    vdd = env["vdd"]
    vcm = vdd / 2 - 0.02
    ramp_start = START + SETTLE
    ramp_end = ramp_start + RAMP_DECISIONS * PHASE_PERIOD
    points = [(0.0, -RAMP_MV), (ramp_start, -RAMP_MV), (ramp_end, RAMP_MV)]
    plus = pwl([(t, v * 1e-3 / 2) for t, v in points])
    minus = pwl([(t, -v * 1e-3 / 2) for t, v in points])

    # one run holds every trim code, so a mismatch sample stays the same
    files = []
    for code in TRIM_CODES:
        centre = EXPECTED_STEP_MV * code * 1e-3
        prelude = [f"alter vof{bit} dc = {vdd * value}" for bit, value in enumerate(trim_bits(code))]
        prelude += [f"alter vpadp_dc dc = {vcm + centre / 2:.6f}", f"alter vpadn_dc dc = {vcm - centre / 2:.6f}"]
        files.append((prelude, f"ramp_{code}.dat"))
    lines = circuit(env, 0, plus, minus) + control(ramp_end + PHASE_PERIOD, files)
    run(env, "threshold", lines)

    result = {}
    for code, (_, path) in zip(TRIM_CODES, files):
        time, waves = read(os.path.join(env["SIGNOFF_DIR"], path), WAVES + ["i_smp", "i_dac"])
        _, vin, dec = decisions_at(time, waves, vdd)
        inside = np.abs(vin * 1e3 - EXPECTED_STEP_MV * code) < RAMP_MV
        result[code] = measure.threshold(vin[inside], dec[inside]) * 1e3
    return result


def main():
    env = environment()
    figures = {}
    slacks = {}
    for phase in range(4):
        found = timing(env, phase)
        for name, value in found.items():
            figures[f"mp{phase}_{name}"] = value
            if name.endswith("_slack_ps"):
                slacks[f"mp{phase}_{name}"] = value
    _, figures["slack_min_ps"] = measure.worst(slacks)
    figures["gap_min_ps"] = min(figures[f"mp{phase}_gap_min_ps"] for phase in range(4))
    figures["decision_errors"] = sum(figures.pop(f"mp{phase}_decision_errors") for phase in range(4))
    figures["sampler_power_uw"] = figures.pop("mp0_sampler_power_uw")
    figures["dac_power_uw"] = figures.pop("mp0_dac_power_uw")
    for phase in range(1, 4):
        figures.pop(f"mp{phase}_sampler_power_uw")
        figures.pop(f"mp{phase}_dac_power_uw")

    found = thresholds(env)
    figures["threshold_mv"] = found[0]
    figures["trim_step_mv"] = (found[8] - found[-8]) / 16
    figures["trim_step_up_mv"] = (found[8] - found[0]) / 8
    figures["trim_step_down_mv"] = (found[0] - found[-8]) / 8

    print(f"sampler_timing: schematic figures at corner {env['SIGNOFF_CORNER']}")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"sampler_timing: {error}", file=sys.stderr)
        sys.exit(1)
