import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import ngspice  # noqa: E402

PHASE_PERIOD = 1.6e-9
CYCLE = 3.2e-9
START = 1.0e-9
EDGE = 50e-12
TSTEP = 5e-12
TMAX = 20e-12
CLOCKS = [("c312", "clk312", 0.0, CYCLE), ("p0", "ph0", 0.0, PHASE_PERIOD), ("p90", "ph90", 0.4e-9, PHASE_PERIOD),
          ("p180", "ph180", 0.8e-9, PHASE_PERIOD), ("p270", "ph270", 1.2e-9, PHASE_PERIOD)]

# A search window spans one phase period from 1.3 ns after the sampling edge, so it holds the
# reset phase that follows this sample and no other at every corner.
WINDOW_OPEN = 1.3e-9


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


def transistor_check(netlist):
    text = open(netlist).read().lower()
    if "sg13_lv_nmos" not in text or ".subckt sampler " not in text:
        raise BenchError(f"{netlist} holds no transistor sampler")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(values, times, edge=EDGE):
    """PWL points that hold values[i] from times[i] on, with finite edges."""
    points = [(0.0, values[0])]
    for time, value in zip(times[1:], values[1:]):
        points += [(time, points[-1][1]), (time + edge, value)]
    return points


def edge_time(phase, n):
    """Rising edge n of phase k (0..3) at the clock buffer input."""
    return START + 0.4e-9 * phase + n * PHASE_PERIOD


def circuit(env, mp0, mp1, cal, pattern, sar=None, trim=None, static_code=0, clocks="all", thr_codes=None,
            ph0_bursts=None, ph0_pitch=None, common_mode=None, pad_offset=None):
    """Sampler deck lines.

    mp0, mp1, cal: PWL point lists of the control inputs, in volts.
    pattern: PWL point list of the differential pad stimulus.
    sar: list of (node, window_times, up_steps, down_steps, select_times) integrators on the pad,
    trim: (window_times, up_steps, down_steps) integrator on the trim code, else static_code.
    clocks: "all", or "ph0" to hold the sampler's clk312, ph90, ph180 and ph270 inputs low.
    thr_codes: list of (time, code), the threshold code from each time on, else code 64.
    ph0_bursts: list of (begin, end); ph0 then runs only for its periods that lie inside one of them.
    ph0_pitch: longest time step inside a burst (see burst_points).
    common_mode: pad common mode in volts, else 20 mV under vdd/2, the low edge of the driver window.
    pad_offset: (volts, begin), a fixed differential added at the pads from time begin on (the known-offset case).
    """
    vdd = env["vdd"]
    half = vdd / 2
    pad_mid = half - 0.02 if common_mode is None else common_mode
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
        "* clocks through 50 ohm, each buffer loaded like two mux4 or two ser8to4",
    ]
    for out, pin, delay, period in CLOCKS:
        if clocks != "all" and pin != "ph0":
            lines += [f"vstop_{out} {out}_held 0 0", f"rstop_{out} {out}_held {out} 50",
                      f"vstop_{out}b {out}b_held 0 {vdd}", f"rstop_{out}b {out}b_held {out}b 50"]
            continue
        source = f"pulse(0 {vdd} {START + delay:.4e} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.4e} {period:.4e})"
        if ph0_bursts and pin == "ph0":
            source = pwl(burst_points(ph0_bursts, vdd, ph0_pitch))
        lines += [
            f"v{pin} {pin}_src 0 {source}",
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
        "* threshold dac",
    ]
    if thr_codes:
        # code bits through 1 kohm, like the logic's outputs
        times = [time for time, _ in thr_codes]
        for bit in range(7):
            levels = [vdd * ((code >> bit) & 1) for _, code in thr_codes]
            lines += [f"vth{bit} th{bit}_src 0 {pwl(steps(levels, times))}", f"rth{bit} th{bit}_src th{bit} 1k"]
    else:
        lines += [f"vth{bit} th{bit} 0 {vdd if bit == 6 else 0}" for bit in range(7)]
    lines += [
        "xdac th0 th1 th2 th3 th4 th5 th6 refp refn vdac 0 thr_dac",
        "",
        "* pads through 25 ohm, pattern plus the search integrators",
        f"vpat pat 0 {pwl(pattern)}",
    ]
    offset = "0"
    if sar or trim:
        # the switch is open while its gate is high, so the register's start value is held
        lines.append(".model hold sw vt=0.5 vh=0.1 ron=1e12 roff=100")
    if sar:
        for node, windows, up, down, select in sar:
            lines += integrator(node, windows, up, down, 1e-3, vdd)
        # each search drives the pads only inside its own interval
        terms = []
        for node, _, _, _, (begin, end) in sar:
            terms.append(f"((time >= {begin:.6e}) && (time < {end:.6e}) ? v({node}) : 0)")
        offset = " + ".join(terms)
    if pad_offset:
        value, begin = pad_offset
        term = f"(time >= {begin:.6e} ? {value:.6g} : 0)"
        offset = term if offset == "0" else f"{offset} + {term}"
    lines += [
        f"bpadp padp_src 0 v = {pad_mid:.6g} + 0.5 * (v(pat) + {offset})",
        f"bpadn padn_src 0 v = {pad_mid:.6g} - 0.5 * (v(pat) + {offset})",
        "rpadp padp_src inp 25",
        "rpadn padn_src inn 25",
        "xpadp inp vpad 0 pad_esd",
        "xpadn inn vpad 0 pad_esd",
        "",
        "* controls through 1 kohm, like the logic's outputs",
        f"vmp0 mp0_src 0 {pwl(mp0)}",
        f"vmp1 mp1_src 0 {pwl(mp1)}",
        f"vcal cal_src 0 {pwl(cal)}",
        "rmp0 mp0_src mp0 1k",
        "rmp1 mp1_src mp1 1k",
        "rcal cal_src cal_en 1k",
    ]
    if trim:
        windows, up, down = trim
        lines += integrator("code", windows, up, down, 1.0, vdd)
        # two's complement word of the rounded code
        word = "(floor(v(code) + 0.5) + (v(code) < -0.5 ? 64 : 0))"
        for bit in range(6):
            lines.append(f"bof{bit} of{bit}_src 0 v = {vdd} * (floor({word} / {2 ** bit}) - 2 * floor({word} / {2 ** (bit + 1)}))")
    else:
        word = static_code & 0x3F
        for bit in range(6):
            lines.append(f"vof{bit} of{bit}_src 0 {vdd * ((word >> bit) & 1)}")
    lines += [f"rof{bit} of{bit}_src of{bit} 1k" for bit in range(6)]
    lines += [
        "",
        "xsmp inp inn refp refn p0 p0b p90 p90b p180 p180b p270 p270b c312 c312b mp0 mp1 cal_en",
        "+ of0 of1 of2 of3 of4 of5 vbs mon_dec0 mon_dec1 vsmp 0 sampler",
        "cload_mon0 mon_dec0 0 10f",
        "cload_mon1 mon_dec1 0 10f",
    ]
    return lines


def burst_points(bursts, vdd, pitch=None):
    """PWL points of ph0 that runs as the pulse source would inside each burst and rests low outside.

    With a pitch, the plateaus inside a burst get points that far apart, and ngspice takes each
    point as a breakpoint, so no time step inside a burst is longer than the pitch.
    """
    points = [(0.0, 0.0)]
    for begin, end in sorted(bursts):
        first = max(0, int(np.ceil((begin - START) / PHASE_PERIOD)))
        n = first
        while edge_time(0, n) + PHASE_PERIOD <= end:
            rise = edge_time(0, n)
            if rise > points[-1][0]:
                fall = rise + PHASE_PERIOD / 2
                high = [rise + EDGE, fall]
                low = [fall + EDGE]
                if pitch:
                    high = [*np.arange(rise + EDGE, fall, pitch), fall]
                    low = [*np.arange(fall + EDGE, rise + PHASE_PERIOD - pitch / 4, pitch)]
                points += [(rise, 0.0)] + [(time, vdd) for time in high] + [(time, 0.0) for time in low]
            n += 1
    return points


def integrator(node, windows, up, down, unit, vdd):
    """Bench search register that moves once a window, by the latch's decision.

    A decision of 1 means the input lies above the threshold. The pad searches then step down by
    down[i] (else up by up[i]); the trim search steps the code up by up[i] (else down by down[i]),
    because a higher code raises the threshold. Inside window i the register moves only while sclk
    is high and psel low, from the end of evaluation until 0.35 ns or more before the next sample,
    and it settles on its held value plus the step within 0.1 ns, so every step is exact.
    """
    if not (len(windows) == len(up) == len(down)):
        raise BenchError(f"{node}: windows and steps differ in length")
    half = vdd / 2
    gate = steps([0.0] + [1.0, 0.0] * len(windows),
                 [0.0] + [t for w in windows for t in (w, w + PHASE_PERIOD - EDGE)])
    sign = ("v({0}_up) : -v({0}_down)" if node == "code" else "-v({0}_down) : v({0}_up)").format(node)
    return [
        f"v{node}_window {node}_window 0 {pwl(gate)}",
        f"v{node}_up {node}_up 0 {pwl(steps([0.0] + list(up), [0.0] + list(windows)))}",
        f"v{node}_down {node}_down 0 {pwl(steps([0.0] + list(down), [0.0] + list(windows)))}",
        f"b{node}_gate {node}_gate 0 v = v({node}_window) * (v(xsmp.sclk) > {half} ? 1 : 0)"
        f" * (v(xsmp.psel) < {half} ? 1 : 0)",
        f"b{node}_copy {node}_copy 0 v = v({node})",
        f"s{node} {node}_copy {node}_held {node}_gate 0 hold",
        f"c{node}_held {node}_held 0 10f",
        f"b{node}_target {node}_target 0 v = v({node}_held) + {unit} * (v(xsmp.dq) > {half} ? {sign})",
        f"b{node} 0 {node} i = 5e-2 * v({node}_gate) * (v({node}_target) - v({node}))",
        f"c{node} {node} 0 1p",
        f"r{node} {node} 0 1e12",
    ]


def control(tstop, path, vectors, tmax=TMAX):
    saved = " ".join(f"v({name})" for name in vectors) + " i(vdd_smp) i(vdd_dac)"
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran {TSTEP:.3g} {tstop:.4e} 0 {tmax:.3g}", f"wrdata {path} {saved}", "quit", ".endc"]


def run(env, name, lines, title):
    deck = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* {title}\n")
        f.write("\n".join(lines) + "\n.end\n")
    try:
        return ngspice.run(env["SIGNOFF_DIR"], name + ".sp")[1]
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def read(path, names):
    """Waveforms of a wrdata file written with wr_vecnames, by the names given."""
    if not os.path.exists(path):
        raise BenchError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1 or len(header) != len(names) + 1:
        raise BenchError(f"{path}: expected {len(names) + 1} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds nan or inf")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}
