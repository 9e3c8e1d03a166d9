import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.lane import read_waveforms, sample_instant  # noqa: E402
from measure.waveform import crossings  # noqa: E402

UI = 400e-12
CYCLE = 3.2e-9
PHASE_PERIOD = 1.6e-9
EDGE = 50e-12
LAUNCH = 0.5e-9
FIRST_EDGE = 1.0e-9
TSTEP = 5e-12
STEP_TMAX = 20e-12
STEP_DT = 5e-12
TRIM_CODES = range(32)
TRIM_NOMINAL = 16
DAC_CODES = range(128)
OFFSET_CODES = (-16, 0, 16)
OFFSET_STEP_GUESS_MV = 2.2
DEFAULT_LATENCY = 3
STEP_KEYS = ("msb_outer_step_mv", "msb_inner_step_mv", "lsb_outer_step_mv", "lsb_inner_step_mv",
             "joint_outer_step_mv", "joint_inner_step_mv")

# step run: each segment alone, then both together, step into an outer and into an inner level,
# rising and falling, from this symbol on; then every position of a cycle crosses -3 to +3 and -1 to +1
PATTERN = ((0, 0, 0), (8, 0, 1), (13, 1, 0), (18, 1, 1), (23, 0, 0), (28, 1, 0), (33, 0, 1), (38, 1, 1), (43, 1, 0),
           (48, 0, 0), (53, 1, 1), (58, 0, 1), (63, 0, 0),
           *((68 + k, 1 - k % 2, 1 - k % 2) for k in range(8)), (76, 0, 1),
           *((77 + k, 1 - k % 2, k % 2) for k in range(8)), (85, 0, 0))
STEP_SYMBOLS = 5
PATTERN_END = 88
PRE_STEP = 2
KINDS = ("msb_outer", "msb_inner", "lsb_outer", "lsb_inner", "joint_outer", "joint_inner")
STEPS = {8: ("lsb_inner", 1), 13: ("joint_inner", 1), 18: ("lsb_outer", 1), 23: ("joint_outer", -1),
         28: ("msb_inner", 1), 33: ("joint_inner", -1), 38: ("msb_outer", 1), 43: ("lsb_inner", -1),
         48: ("msb_outer", -1), 53: ("joint_outer", 1), 58: ("msb_inner", -1), 63: ("lsb_outer", -1)}
# these cross zero at the ui boundary, as the lane bench takes it
SYMMETRIC = {**{68 + k: 1 - 2 * (k % 2) for k in range(8)}, **{77 + k: 1 - 2 * (k % 2) for k in range(8)}}

# channel transfer by ac, impulse response on the step grid
AC_STEP = 5e6
AC_POINTS = 12000
ROLL_OFF = (35e9, 60e9)
CHANNEL_KEEP = 40e-9

# dac step run: code 16 to 112 and back, each held long enough to settle well within 1 %
DAC_STEP_CODES = (16, 112)
DAC_STEP_HOLD = 3.2e-6
DAC_STEP_CHANGES = (10e-9, 10e-9 + DAC_STEP_HOLD)
DAC_STEP_TMAX = 2e-9

# offset run: one rising ramp a trim code, one comparator decision a sampler clock; each ramp runs
# from zero to past the expected threshold, because the trim's step moves over the corners and crossings
RAMP_MARGIN_MV = 12.0
RAMP_DECISIONS = {-16: 18, 0: 14, 16: 18}
RAMP_START = 1.0e-9
OFFSET_TMAX = 50e-12

# ngspice runs at a time, each in its own folder
BLOCK_WORKERS = 3


class BlockError(RuntimeError):
    pass


def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"(?im)^\.subckt\s+{name}\b(.*(?:\n\+.*)*)", text)
    if not match:
        raise BlockError(f"{path} holds no .subckt {name}")
    ports = match.group(1).replace("\n+", " ").split()
    return [port for port in ports if "=" not in port]


def netlist_kind(netlist):
    """The view of the simulated netlist, from the cells that signoff marks as extracted there."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    try:
        return ngspice.views(path.read_text())
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from None


def supply_voltage(header):
    match = re.search(r"(?im)^\.param\s+.*\bvdd\s*=\s*\{?\s*([0-9.eE+-]+)", Path(header).read_text())
    if match:
        return float(match.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise BlockError(f"{header} sets no .param vdd, and SIGNOFF_VDD is not set")


def simulate(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    try:
        log, cpu = ngspice.run(folder, f"{name}.sp")
    except ngspice.SimulationError as error:
        raise BlockError(str(error)) from None
    return log, cpu


def includes(header, netlist, *more):
    return [f".include {Path(path).resolve()}" for path in (header, netlist, *more)]


def control(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            *body, "quit", ".endc", ".end"]


def echoed(log, tag, fields):
    """Rows of numbers from lines 'tag a b c ...' in an ngspice log."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BlockError(f"unparsed line in the log: {line!r}") from None
        if len(values) != fields:
            raise BlockError(f"expected {fields} numbers after {tag}: {line!r}")
        rows.append(values)
    if not rows:
        raise BlockError(f"no '{tag}' line in the log")
    return np.array(rows)


# step run on the whole lane

def clock_source(name, delay, period):
    # clocks start in their running state, so the h-bridge is live at the operating point
    width = period / 2 - EDGE
    fall = (delay + period / 2) % period
    rise = delay % period
    shape = f"{{vdd}} 0 {fall:.6g}" if fall < rise else f"0 {{vdd}} {rise:.6g}"
    return [f"v{name} {name}_src 0 pulse({shape} {EDGE:.3g} {EDGE:.3g} {width:.6g} {period:.6g})",
            f"r{name} {name}_src {name} 50"]


def rail_source(node, values):
    points = ["0 0"]
    old = 0
    for cycle, value in enumerate(values):
        if value == old:
            continue
        launch = FIRST_EDGE + EDGE / 2 + cycle * CYCLE + LAUNCH
        points.append(f"{launch - EDGE / 2:.6g} {'{vdd}' if old else 0}")
        points.append(f"{launch + EDGE / 2:.6g} {'{vdd}' if value else 0}")
        old = value
    return [f"v{node} {node}_src 0 pwl({' '.join(points)})", f"r{node} {node}_src {node} 1k"]


def step_pattern():
    """Segment controls per symbol, one segment toggling at a time."""
    msb = np.zeros(PATTERN_END + 8, dtype=int)
    lsb = np.zeros_like(msb)
    for start, m, l in PATTERN:
        msb[start:] = m
        lsb[start:] = l
    return msb, lsb


def trim_port_levels(code, prefix):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(5)}


def lane_deck(header, netlist, lane, channel, far_end, ports, msb, lsb, tstop, wavefile, tmax, title):
    """The lane with its channel and far end, sending the segment controls msb and lsb (one a symbol)."""
    cycles = msb.size // 8
    lines = [f"* nelquo model block run, {title}", *includes(header, netlist, lane, channel, far_end), ""]
    lines += ["vvdd_drv vdd_drv 0 {vdd}", "vvdd_ser vdd_ser 0 {vdd}", "vvdd_clk vdd_clk 0 {vdd}",
              "vvdd_smp vdd_smp 0 {vdd}", "vvdd_bias vdd_bias 0 {vdd}", "vvdd_far vdd_far 0 {vdd}"]
    lines += clock_source("clk312", FIRST_EDGE, CYCLE)
    for k, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        lines += clock_source(name, FIRST_EDGE + k * UI, PHASE_PERIOD)
    for k in range(8):
        lines += rail_source(f"rm{k}", msb[k:cycles * 8:8])
        lines += rail_source(f"rl{k}", lsb[k:cycles * 8:8])
    lines += ["iiref 0 iref 50u", "riref iref 0 1meg", "vstatic_lo static_lo 0 0", "vstatic_hi static_hi 0 {vdd}"]
    high = {port for port, bit in {**trim_port_levels(TRIM_NOMINAL, "tm"), **trim_port_levels(TRIM_NOMINAL, "tl"),
                                   **{f"th{bit}": (64 >> bit) & 1 for bit in range(7)}}.items() if bit}
    nodes = []
    for port in ports:
        if port == "vss":
            nodes.append("0")
        elif re.fullmatch(r"(tm|tl)[0-4]|th[0-6]|of[0-5]|mp[01]|cal_en", port):
            lines.append(f"rs_{port} {'static_hi' if port in high else 'static_lo'} {port} 1k")
            nodes.append(port)
        elif port.startswith("mon_dec"):
            lines.append(f"c{port} {port} 0 5f")
            nodes.append(port)
        else:
            nodes.append(port)
    lines.append("xl " + " ".join(nodes) + " lane")
    lines += ["xch txp txn farp farn channel", "xfar farp farn vdd_far 0 far_end"]
    # With the double-tail sampler the lane's operating point fails in source stepping. A 1 Gohm
    # shunt on every node lets gmin stepping find it, and it draws under 1 nA from any node.
    lines.append(".option rshunt=1e9")
    # the pads start from half the supply, as in the lane bench: from the default guess the operating
    # point on the extracted driver can fail at the pad's esd diode
    lines.append(".nodeset v(txp)={vdd/2} v(txn)={vdd/2}")
    saved = "v(txp) v(txn) v(farp) v(farn) v(xl.xsmp.sclk)"
    lines += control([f"save {saved}", f"tran {TSTEP:.3g} {tstop:.4g} 0 {tmax:.3g}", "linearize",
                      f"wrdata {wavefile} {saved}"])
    return lines


def step_deck(header, netlist, lane, channel, far_end, ports):
    msb, lsb = step_pattern()
    tstop = FIRST_EDGE + PATTERN_END // 8 * CYCLE + LAUNCH + 6e-9
    return lane_deck(header, netlist, lane, channel, far_end, ports, msb, lsb, tstop, "steps.dat", STEP_TMAX,
                     "one segment or both stepping at a time through the lane")


def step_response(time, wave, boundary, sign):
    """Change of wave after the step at boundary, on the step grid from PRE_STEP UI before it.

    The grid stops a UI before the next step, whose edge starts ahead of its boundary.
    """
    per_ui = int(round(UI / STEP_DT))
    grid = boundary + STEP_DT * np.arange(-PRE_STEP * per_ui, (STEP_SYMBOLS - 1) * per_ui)
    before = np.interp(boundary - PRE_STEP * UI, time, wave)
    return sign * (np.interp(grid, time, wave) - before)


def measure_steps(folder, vdd):
    waves = read_waveforms(folder / "steps.dat")
    time = waves["time"]
    pad = waves["v(txp)"] - waves["v(txn)"]

    # the pad rests at -3 until the first step, which places the symbol grid roughly
    # the serializer's latches start in any state, so the rest is found where the pad first sits low
    first_symbol = min(STEPS)
    launch = FIRST_EDGE + first_symbol // 8 * CYCLE + LAUNCH
    low = np.flatnonzero((time > FIRST_EDGE) & (pad < 0.8 * pad.min()))
    if low.size == 0:
        raise BlockError("the pad never rests at its lowest level")
    rest = time[low[0]]
    resting = np.interp(rest, time, pad)
    after = time > max(rest, launch)
    moved = crossings(time[after], pad[after], resting + 0.05, "rise", "pad")
    if moved.size == 0:
        raise BlockError("the pad never leaves its resting level")
    first = step_crossing(time, pad, moved[0], 1)

    # zero crossings of the symmetric transitions set the grid and each position's delay
    # a driver with unequal levels can cross zero twice or not at all; the crossing nearest the
    # boundary is taken, and a position with none gets the mean delay of the others
    offsets = {}
    for symbol, sign in SYMMETRIC.items():
        guess = first + (symbol - first_symbol) * UI
        inside = (time > guess - UI / 2) & (time < guess + UI / 2)
        found = crossings(time[inside], pad[inside], 0.0, "rise" if sign > 0 else "fall", "pad")
        if found.size:
            offsets.setdefault(symbol % 8, []).append(found[np.argmin(np.abs(found - guess))] - guess)
    if len(offsets) < 4:
        raise BlockError(f"the pad crosses zero near the boundary at only {len(offsets)} of the 8 positions")
    measured = np.mean([np.mean(values) for values in offsets.values()])
    delay = np.array([np.mean(offsets[position]) if position in offsets else measured for position in range(8)])
    origin = first + delay.mean()
    delay -= delay.mean()

    # each step is cut at its own position's delay, so the steps stand for the mean position
    cut = {kind: {} for kind in KINDS}
    for symbol, (kind, sign) in STEPS.items():
        boundary = origin + (symbol - first_symbol) * UI + delay[symbol % 8]
        cut[kind][sign] = step_response(time, pad, boundary, sign)
    figures = {}
    for kind, pair in cut.items():
        if sorted(pair) != [-1, 1]:
            raise BlockError(f"the step run holds no rise and fall of {kind}")
        figures[f"{kind}_step_mv"] = 1e3 * (pair[1] + pair[-1]) / 2
        figures[f"{kind}_asymmetry_mv"] = 1e3 * (pair[1][-1] - pair[-1][-1])

    # sampling instant against the pad ui centre
    edges = crossings(time, waves["v(xl.xsmp.sclk)"], vdd / 2, "fall", "sclk")
    centre = origin + UI / 2
    window = (origin - 8 * UI, origin + (max(SYMMETRIC) - first_symbol) * UI)
    figures["sample_instant_ps"] = 1e12 * sample_instant(edges, centre, window, ui=UI)
    figures["position_delay_ps"] = 1e12 * delay
    figures["pad_delay_ns"] = 1e9 * (origin - launch)
    return figures


def step_crossing(time, wave, guess, sign):
    """50 % point of a step near guess, between the level two UI before and the end of its window."""
    before = np.interp(guess - PRE_STEP * UI, time, wave)
    after = np.interp(guess + (STEP_SYMBOLS - 1) * UI, time, wave)
    if sign * (after - before) < 0.02:
        raise BlockError(f"the pad does not step by sign {sign} near {guess:.4g} s")
    inside = (time > guess - PRE_STEP * UI) & (time < guess + 3 * UI)
    found = crossings(time[inside], wave[inside], (before + after) / 2, "rise" if sign > 0 else "fall", "pad step")
    if found.size == 0:
        raise BlockError(f"no pad step of sign {sign} near {guess:.4g} s")
    return found[0]


# dc levels of the driver at the trim codes

def driver_deck(header, netlist, channel, far_end, ports, vdd):
    known = {"txp", "txn", "gp_mp", "gn_mp", "gp_mn", "gn_mn", "gp_lp", "gn_lp", "gp_ln", "gn_ln",
             "tm0", "tm1", "tm2", "tm3", "tm4", "tl0", "tl1", "tl2", "tl3", "tl4", "vbn", "vbc", "vdd", "vss"}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise BlockError(f"driver ports not known to the level run: {', '.join(unknown)}")
    lines = ["* nelquo model block run, driver levels at the trim codes",
             *includes(header, netlist, channel, far_end), "",
             "vvdd vdd 0 {vdd}", "iiref 0 iref 50u", "riref iref 0 1meg",
             "xbias iref vbn vbc vbs vdd 0 bias"]
    gates = ["gp_mp", "gn_mp", "gp_mn", "gn_mn", "gp_lp", "gn_lp", "gp_ln", "gn_ln"]
    lines += [f"v{gate} {gate} 0 0" for gate in gates]

    # a swept code voltage sets the five trim bits, so each sweep point starts from the last
    for prefix in ("tm", "tl"):
        lines.append(f"v{prefix}code {prefix}code 0 {TRIM_NOMINAL}")
        for bit in range(5):
            code = f"v({prefix}code)"
            lines.append(f"b{prefix}{bit} {prefix}{bit} 0 v = {{vdd}} * (floor(({code} + 0.5) / {2 ** bit})"
                         f" - 2 * floor(({code} + 0.5) / {2 ** (bit + 1)}))")
    nodes = ["0" if port == "vss" else port for port in ports]
    lines += ["xdrv " + " ".join(nodes) + " driver",
              "xpadp txp vdd 0 pad_esd", "xpadn txn vdd 0 pad_esd",
              "xch txp txn farp farn channel", "xfar farp farn vdd 0 far_end"]

    body = []
    last = TRIM_CODES[-1]
    for m in (0, 1):
        for l in (0, 1):
            # the predriver drives both gates of a leg alike, low turns the leg's pad high
            for segment, value in (("m", m), ("l", l)):
                for gate in (f"gp_{segment}p", f"gn_{segment}p"):
                    body.append(f"alter v{gate} dc = {vdd_value(not value, vdd)}")
                for gate in (f"gp_{segment}n", f"gn_{segment}n"):
                    body.append(f"alter v{gate} dc = {vdd_value(value, vdd)}")
            for prefix in ("tm", "tl"):
                body += [f"dc v{prefix}code 0 {last} 1", "let level = v(txp) - v(txn)",
                         "let common = (v(txp) + v(txn)) / 2", f"wrdata level_{prefix}_{m}{l}.dat level common"]
    return lines + control(body)


def vdd_value(bit, vdd):
    return f"{vdd:g}" if bit else "0"


def measure_levels(folder):
    table = {"tm": np.zeros((32, 4)), "tl": np.zeros((32, 4))}
    common = []
    for prefix in table:
        for m in (0, 1):
            for l in (0, 1):
                waves = read_waveforms(folder / f"level_{prefix}_{m}{l}.dat")
                codes = waves[next(iter(waves))]
                if codes.size != len(TRIM_CODES) or not np.allclose(codes, TRIM_CODES):
                    raise BlockError(f"level sweep {prefix} {m}{l} did not run over codes 0 to 31")
                table[prefix][:, 2 * m + l] = 1e3 * waves["level"]
                common += [waves["common"].min(), waves["common"].max()]
    return {"msb": table["tm"], "lsb": table["tl"]}, float(min(common)), float(max(common))


# channel transfer from the pad to the far end

def channel_deck(header, netlist, channel, far_end):
    lines = ["* nelquo model block run, channel transfer from the pad to the far end",
             *includes(header, netlist, channel, far_end), "",
             "vvdd vdd 0 {vdd}",
             "vsp sp 0 dc {vdd/2 + 0.05} ac 0.5", "vsn sn 0 dc {vdd/2 - 0.05} ac 0.5 180",
             "rsp sp txp 50", "rsn sn txn 50",
             "xpadp txp vdd 0 pad_esd", "xpadn txn vdd 0 pad_esd",
             "xch txp txn farp farn channel", "xfar farp farn vdd 0 far_end"]
    body = ["op", "let gain = (v(farp) - v(farn)) / (v(txp) - v(txn))", "echo dcgain $&gain",
            f"ac lin {AC_POINTS} {AC_STEP:.6g} {AC_STEP * AC_POINTS:.6g}",
            "let pad = v(txp) - v(txn)", "let far = v(farp) - v(farn)",
            "let transfer = far / pad", "let re = real(transfer)", "let im = imag(transfer)",
            "wrdata channel.dat re im"]
    return lines + control(body)


def impulse_response(freq, transfer, dc_gain, dt=STEP_DT):
    """Discrete impulse response on the dt grid from a transfer sampled at k * df, k = 1..n."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or freq.shape != transfer.shape or freq.size < 8:
        raise BlockError("impulse response: needs matching 1-d frequency and transfer arrays")
    df = freq[0]
    if not np.allclose(freq, df * np.arange(1, freq.size + 1), rtol=1e-6):
        raise BlockError("impulse response: frequencies must be k * df from k = 1")
    size = int(round(1 / (df * dt)))
    bins = size // 2 + 1
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[0] = dc_gain
    top = min(bins - 1, freq.size)
    spectrum[1:top + 1] = transfer[:top]
    # raised-cosine roll-off past the ladder's useful band
    bin_freq = df * np.arange(bins)
    fade = np.clip((bin_freq - ROLL_OFF[0]) / (ROLL_OFF[1] - ROLL_OFF[0]), 0, 1)
    spectrum *= 0.5 * (1 + np.cos(np.pi * fade))
    return np.fft.irfft(spectrum, size)


def measure_channel(folder, log):
    dc_gain = float(echoed(log, "dcgain", 1)[0, 0])
    waves = read_waveforms(folder / "channel.dat")
    transfer = waves["re"] + 1j * waves["im"]
    response = impulse_response(waves["frequency"], transfer, dc_gain)
    return response[:int(round(CHANNEL_KEEP / STEP_DT))], dc_gain


# threshold dac, dc

def dac_deck(header, netlist, ports, vdd):
    known = [f"th{bit}" for bit in range(7)] + ["refp", "refn", "vdd", "vss"]
    if sorted(ports) != sorted(known):
        raise BlockError(f"thr_dac ports {ports} differ from {known}")
    nodes = ["0" if port == "vss" else port for port in ports]
    lines = ["* nelquo model block run, threshold dac transfer",
             *includes(header, netlist), "", "vvdd vdd 0 {vdd}", "vcode code 0 0",
             # a sweep point that lands on a floating string node needs gmin stepping, whose
             # singular-matrix warnings the runner takes as a failure; 1 tohm to ground moves no code
             ".option rshunt=1e12"]
    for bit in range(7):
        lines.append(f"bth{bit} th{bit} 0 v = {{vdd}} * (floor((v(code) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
    lines += ["xdac " + " ".join(nodes) + " thr_dac"]
    body = [f"dc vcode 0 {DAC_CODES[-1]} 1", "let threshold = v(refp) - v(refn)", "wrdata dac.dat threshold"]
    return lines + control(body)


def measure_dac(folder):
    waves = read_waveforms(folder / "dac.dat")
    codes = waves[next(iter(waves))]
    if codes.size != len(DAC_CODES) or not np.allclose(codes, DAC_CODES):
        raise BlockError("the dac sweep did not run over codes 0 to 127")
    return 1e3 * waves["threshold"]


# threshold dac, step response between codes 16 and 112 with the sampler on its outputs

def dac_step_deck(header, netlist, ports, vdd):
    """Code 16 from the operating point, 112 from the first change on and 16 again from the second.

    The sampler's clock inputs rest, so its reference pair loads refp and refn with the gates of
    a comparator that does not switch; the dac step bench shows the period mean of the threshold
    the same with the sampler clocked.
    """
    rest_low = {"p0", "p90", "p180", "p270", "c312"}
    rest_high = {f"{name}b" for name in rest_low}
    lines = ["* nelquo model block run, threshold dac steps with the sampler on its outputs",
             *includes(header, netlist), "", "vvdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}",
             "iiref 0 iref 50u", "riref iref 0 1meg", "xbias iref vbn vbc vbs vdd 0 bias"]
    for bit in range(7):
        old, new = (DAC_STEP_CODES[0] >> bit) & 1, (DAC_STEP_CODES[1] >> bit) & 1
        levels = [old, new, old]
        points = [(0.0, levels[0])]
        for time, level in zip(DAC_STEP_CHANGES, levels[1:]):
            points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]
        pwl = " ".join(f"{time:.6g} {'{vdd}' if level else 0}" for time, level in points)
        lines += [f"vth{bit} th{bit}_src 0 pwl({pwl})", f"rth{bit} th{bit}_src th{bit} 1k"]
    lines += ["xdac th0 th1 th2 th3 th4 th5 th6 refp refn vdd 0 thr_dac"]
    for side in ("p", "n"):
        lines += [f"vpad{side} pad{side}_src 0 {vdd / 2:.6f}", f"rpad{side} pad{side}_src in{side} 25",
                  f"xpad{side} in{side} vdd 0 pad_esd"]
    fixed = {"inp": "inp", "inn": "inn", "refp": "refp", "refn": "refn", "vbs": "vbs", "vdd": "vdd", "vss": "0"}
    nodes = []
    for port in ports:
        if port in fixed:
            nodes.append(fixed[port])
        elif port in rest_low or re.fullmatch(r"of[0-5]|mp[01]|cal_en", port):
            nodes.append("low")
        elif port in rest_high:
            nodes.append("high")
        elif port.startswith("mon_dec"):
            lines.append(f"c{port} {port} 0 5f")
            nodes.append(port)
        else:
            raise BlockError(f"sampler port {port} is not known to the dac step run")
    lines.append("xsmp " + " ".join(nodes) + " sampler")
    tstop = DAC_STEP_CHANGES[1] + DAC_STEP_HOLD
    body = ["save v(refp) v(refn)", f"tran 20p {tstop:.6g} 0 {DAC_STEP_TMAX:.3g}", "let threshold = v(refp) - v(refn)",
            "wrdata dac_step.dat threshold"]
    return lines + control(body)


def dac_step_responses(time, threshold, dc):
    """Normalised responses of the two changes on the clk312 grid, cycle 0 at each change.

    dc holds the DC thresholds of the two codes; each response runs from 0 before its change to
    1 at the new code's DC value.
    """
    time = np.asarray(time, dtype=float)
    threshold = np.asarray(threshold, dtype=float)
    if time.ndim != 1 or time.shape != threshold.shape or not np.all(np.isfinite(threshold)):
        raise BlockError("dac step: time and threshold must be equal finite 1-d arrays")
    low, high = dc
    if abs(high - low) < 1e-3:
        raise BlockError("dac step: the two codes' DC thresholds are the same")
    cycles = int(DAC_STEP_HOLD // CYCLE)
    responses = []
    for change, start, final in zip(DAC_STEP_CHANGES, (low, high), (high, low)):
        grid = change + CYCLE * np.arange(cycles)
        if grid[-1] > time[-1]:
            raise BlockError("dac step: the record ends before the response")
        response = (np.interp(grid, time, threshold) - start) / (final - start)
        if abs(response[0]) > 0.1 or abs(response[-1] - 1) > 2e-3:
            raise BlockError(f"dac step: the response from {start:.4g} to {final:.4g} runs from {response[0]:.4g} "
                             f"to {response[-1]:.4g}, not from 0 to 1")
        responses.append(response)
    return responses


def measure_dac_step(folder, dac_mv):
    waves = read_waveforms(folder / "dac_step.dat")
    dc = [1e-3 * dac_mv[code] for code in DAC_STEP_CODES]
    return dac_step_responses(waves["time"], waves["threshold"], dc)


# sampler threshold against the offset trim code

def offset_deck(header, netlist, ports, vdd):
    """One rising pad ramp about the expected threshold of each trim code, a transient each.

    The trim is set before each transient's operating point, because its bias takes far
    longer to settle than a ramp lasts. Returns the deck and the ramp's window.
    """
    drive = {"p0", "p0b", "p90", "p90b", "p180", "p180b", "p270", "p270b", "c312", "c312b"}
    lines = ["* nelquo model block run, sampler threshold at offset trim codes",
             *includes(header, netlist), "",
             "vvdd vdd 0 {vdd}", "iiref 0 iref 50u", "riref iref 0 1meg",
             "xbias iref vbn vbc vbs vdd 0 bias"]
    for pin, delay, period, out in (("clk312", 0.0, CYCLE, "c312"), ("ph0", 0.0, PHASE_PERIOD, "p0"),
                                    ("ph90", UI, PHASE_PERIOD, "p90"), ("ph180", 2 * UI, PHASE_PERIOD, "p180"),
                                    ("ph270", 3 * UI, PHASE_PERIOD, "p270")):
        lines += clock_source(pin, FIRST_EDGE + delay, period)
        lines += [f"x{pin} {pin} {out} {out}b vdd 0 clkbuf", f"cload_{out} {out} 0 30f", f"cload_{out}b {out}b 0 30f"]
    lines += [f"vth{bit} th{bit} 0 {vdd if (64 >> bit) & 1 else 0}" for bit in range(7)]
    lines += ["xdac th0 th1 th2 th3 th4 th5 th6 refp refn vdd 0 thr_dac"]

    # pads through 25 ohm about vdd/2
    start = FIRST_EDGE + RAMP_START
    ramps = {}
    for code in OFFSET_CODES:
        expected = OFFSET_STEP_GUESS_MV * code
        low, high = min(expected, 0) - RAMP_MARGIN_MV, max(expected, 0) + RAMP_MARGIN_MV
        ramps[code] = (start, start + RAMP_DECISIONS[code] * PHASE_PERIOD, 1e-3 * low, 1e-3 * high)
    for side in ("p", "n"):
        lines += [f"vpad{side} pad{side}_src pad{side}_dc pwl(0 0 1n 0)", f"vpad{side}_dc pad{side}_dc 0 {vdd / 2:.6f}",
                  f"rpad{side} pad{side}_src in{side} 25", f"xpad{side} in{side} vdd 0 pad_esd"]
    fixed = {"inp": "inp", "inn": "inn", "refp": "refp", "refn": "refn", "vbs": "vbs", "vdd": "vdd", "vss": "0"}
    nodes = []
    for port in ports:
        if port in fixed:
            nodes.append(fixed[port])
        elif port in drive:
            nodes.append(port)
        elif re.fullmatch(r"of[0-5]|mp[01]|cal_en", port):
            lines.append(f"v{port} {port} 0 0")
            nodes.append(port)
        elif port.startswith("mon_dec"):
            lines.append(f"c{port} {port} 0 5f")
            nodes.append(port)
        else:
            raise BlockError(f"sampler port {port} is not known to the offset run")
    lines.append("xsmp " + " ".join(nodes) + " sampler")

    # the comparator's own latch outputs give one decision each sampler clock, with no retiming latency
    saved = "v(inp) v(inn) v(xsmp.sclk) v(xsmp.outa) v(xsmp.outb)"
    body = [f"save {saved}"]
    for index, code in enumerate(OFFSET_CODES):
        start, stop, low, high = ramps[code]
        body += [f"alter vof{bit} dc = {vdd_value(((code & 0x3F) >> bit) & 1, vdd)}" for bit in range(6)]
        for side, polarity in (("p", 1), ("n", -1)):
            points = " ".join(f"{t:.6g} {polarity * v / 2:.6f}" for t, v in ((0, low), (start, low), (stop, high)))
            body.append(f"alter vpad{side} pwl = [ {points} ]")
        body += [f"tran 5p {stop + PHASE_PERIOD:.6g} 0 {OFFSET_TMAX:.3g}", "linearize",
                 f"wrdata offset_{index}.dat {saved}"]
    return lines + control(body), ramps


def ramp_threshold(inputs, decisions):
    """Input at which the decisions of a rising ramp flip.

    Near the threshold noise-free decisions can still alternate from the charge left on the
    comparator's nodes. The threshold is taken midway between the first 1 and the last 0,
    which is the flip itself where they do not alternate.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise BlockError("ramp: needs equal 1-d lists of inputs and decisions")
    if np.any(np.diff(inputs) <= 0):
        raise BlockError("ramp: the inputs must rise")
    if not np.all(np.isin(decisions, (0, 1))):
        raise BlockError("ramp: decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise BlockError(f"ramp: decisions {''.join(map(str, decisions))} do not run from 0 to 1, "
                         "so the threshold is outside the ramp or the sampler is not deciding")
    first_one = np.flatnonzero(decisions == 1)[0]
    last_zero = np.flatnonzero(decisions == 0)[-1]
    return (inputs[first_one] + inputs[last_zero]) / 2


def measure_offsets(folder, ramps, vdd):
    found = {}
    sign = None
    for index, code in enumerate(OFFSET_CODES):
        start, stop = ramps[code][:2]
        waves = read_waveforms(folder / f"offset_{index}.dat")
        time = waves["time"]
        falls = crossings(time, waves["v(xsmp.sclk)"], vdd / 2, "fall", "sclk")
        rises = crossings(time, waves["v(xsmp.sclk)"], vdd / 2, "rise", "sclk")
        edges = falls[(falls > start) & (falls < stop)]
        # the decision stands at the end of evaluation, just before the clock rises again
        ends = np.array([rises[rises > edge][0] - 20e-12 for edge in edges if np.any(rises > edge)])
        if ends.size < 4:
            raise BlockError(f"offset trim {code}: too few sampler clock edges in the ramp")
        inputs = np.interp(edges[:ends.size], time, waves["v(inp)"] - waves["v(inn)"])
        settled = np.interp(ends, time, waves["v(xsmp.outa)"] - waves["v(xsmp.outb)"])
        # an evaluation that has not resolved by its end sat on the threshold and is left out
        resolved = np.abs(settled) > vdd / 4
        if np.sum(resolved) < 4:
            raise BlockError(f"offset trim {code}: the comparator outputs resolve in only {np.sum(resolved)} evaluations")
        decisions = (settled[resolved] > 0).astype(int)
        # the polarity of the outputs is set by the lowest input of the first ramp
        if sign is None:
            sign = 1 if decisions[0] == 0 else -1
        found[code] = 1e3 * ramp_threshold(inputs[resolved], decisions if sign > 0 else 1 - decisions)
    return found


# latency from the logic's package

def read_latency(path):
    path = Path(path)
    if not path.is_file():
        return [DEFAULT_LATENCY] * 4, f"{path.name} not found, {DEFAULT_LATENCY} taken for every phase"
    text = path.read_text()
    values = []
    for phase in range(4):
        match = re.search(rf"\bLATENCY_PH{phase}\b[^=;]*=\s*(?:\d+'d)?(\d+)", text)
        if not match:
            return [DEFAULT_LATENCY] * 4, f"{path.name} holds no LATENCY_PH{phase}, {DEFAULT_LATENCY} taken for every phase"
        values.append(int(match.group(1)))
    return values, f"LATENCY_PH0..3 of {path.name}"


# all block runs of one corner

def block_runs(header, netlist, folder, corner, rerun=True):
    """Every block run of one corner and the parameters measured from them.

    With rerun false the runs already in folder are measured again.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BlockError(f"{path} does not exist")
    vdd = supply_voltage(header)
    lane = ROOT / "analog/lane.sp"
    channel = ROOT / "channel/channel.sp"
    far_end = ROOT / "channel/far_end.sp"
    lane_ports = subckt_ports(lane, "lane")
    driver_ports = subckt_ports(netlist, "driver")
    sampler_ports = subckt_ports(netlist, "sampler")
    dac_ports = subckt_ports(netlist, "thr_dac")

    # longest first: the step and offset runs each take about 40 % of the cpu, and the other four
    # fit beside them on the third worker, so the runs end with the step run
    jobs = [("steps", step_deck(header, netlist, lane, channel, far_end, lane_ports))]
    lines, ramps = offset_deck(header, netlist, sampler_ports, vdd)
    jobs.append(("offset", lines))
    jobs += [("dac_step", dac_step_deck(header, netlist, sampler_ports, vdd)),
             ("dac", dac_deck(header, netlist, dac_ports, vdd)),
             ("levels", driver_deck(header, netlist, channel, far_end, driver_ports, vdd)),
             ("channel", channel_deck(header, netlist, channel, far_end))]

    def run(job):
        name, lines = job
        return name, simulate(folder / name, name, lines)

    if rerun:
        with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
            results = dict(pool.map(run, jobs))
        cpu = sum(used for _, used in results.values())
    else:
        results = {name: ((folder / name / f"{name}.log").read_text(), 0.0) for name, _ in jobs}
        cpu = None

    steps = measure_steps(folder / "steps", vdd)
    table, vcm_min, vcm_max = measure_levels(folder / "levels")
    response, dc_gain = measure_channel(folder / "channel", results["channel"][0])
    dac = measure_dac(folder / "dac")
    dac_up, dac_down = measure_dac_step(folder / "dac_step", dac)
    thresholds = measure_offsets(folder / "offset", ramps, vdd)
    latency, latency_source = read_latency(ROOT / "rtl/nelquo_pkg.sv")

    params = {
        "generated": f"by model/blocks.py (make model-params) from ngspice block runs at corner {corner}; do not edit",
        "corner": corner,
        "vdd": vdd,
        "kind": netlist_kind(netlist),
        "ui_ps": UI * 1e12,
        "step_dt_ps": STEP_DT * 1e12,
        "step_start_ps": -PRE_STEP * UI * 1e12,
        **{key: steps[key].round(4).tolist() for key in STEP_KEYS},
        "step_end_asymmetry_mv": {key: round(steps[key.replace("step", "asymmetry")], 3) for key in STEP_KEYS},
        "position_delay_ps": steps["position_delay_ps"].round(2).tolist(),
        "pad_delay_ns": round(steps["pad_delay_ns"], 4),
        "sample_instant_ps": round(steps["sample_instant_ps"], 2),
        "trim_nominal": TRIM_NOMINAL,
        "dc_levels_msb_trim_mv": table["msb"].round(4).tolist(),
        "dc_levels_lsb_trim_mv": table["lsb"].round(4).tolist(),
        "dc_common_mode_v": [round(vcm_min, 5), round(vcm_max, 5)],
        "channel_impulse": [float(f"{value:.5g}") for value in response],
        "channel_dc_gain": round(dc_gain, 6),
        "threshold_dac_mv": dac.round(4).tolist(),
        "threshold_step_cycle_ps": round(CYCLE * 1e12, 3),
        "threshold_step_up": dac_up.round(5).tolist(),
        "threshold_step_down": dac_down.round(5).tolist(),
        "offset_trim_codes": list(OFFSET_CODES),
        "offset_trim_threshold_mv": [round(thresholds[code], 4) for code in OFFSET_CODES],
        "latency": latency,
        "latency_source": latency_source,
        "block_run_cpu_s": round(cpu, 1) if rerun else None,
    }
    return params


def main():
    parser = argparse.ArgumentParser(description="block runs at one corner, written as model parameters")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--params", help="parameter file to write, default params.json in the run folder")
    parser.add_argument("--measure-only", action="store_true", help="measure the runs already in the folder again")
    args = parser.parse_args()
    try:
        for name in ("header", "netlist", "out", "corner"):
            if not getattr(args, name):
                raise BlockError(f"no --{name} given and its SIGNOFF_ variable is not set")
        params = block_runs(args.header, args.netlist, args.out, args.corner, rerun=not args.measure_only)
        target = Path(args.params or Path(args.out) / "params.json")
        target.write_text(json.dumps(params, indent=1) + "\n")
    except (BlockError, OSError, ValueError) as error:
        print(f"model block runs failed: {error}", file=sys.stderr)
        return 1
    print(f"block runs at {args.corner}: {params['block_run_cpu_s']} s of ngspice cpu, parameters in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
