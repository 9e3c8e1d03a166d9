import os
import re
import shutil
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import ngspice as spice  # noqa: E402
from measure.timing import (Bisection, crossings, duty_cycle, edge_slacks, order_errors,  # noqa: E402
                            pushout_offset, read_wrdata, sample_bits, setup_hold_slacks, transition_times,
                            worst)

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9

UI = 0.4
PHASE_PERIOD = 1.6
WORD_PERIOD = 3.2
EDGE = 0.05
CLOCK_SOURCE_OHMS = 50
RAIL_SOURCE_OHMS = 500
SKEWS = (-0.05, 0.05)
ARRIVALS = (0.2, 0.45, 0.7, 0.95, 1.2)

# every deck starts from 0 V with uic and ramps its supplies. With the clocks stopped the C2MOS
# and 4:1 select nodes float on sub-picoamp leakage, and at ss and -40 C no operating point converges.
RAMP = 0.1
MAX_STEP = 0.02

# loads of the lane that are not in this bench
PREDRV_INPUT = "10f"
SAMPLER_PHASE_LOAD = "40f"
SAMPLER_C312_LOAD = "10f"


class BenchError(Exception):
    pass


def environment():
    try:
        setting = {
            "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    setting["cpu"] = 0.0
    return setting


def corner_conditions(setting):
    """Process, supply and temperature that the header really sets, checked against the environment."""
    header = setting["header"].read_text()
    process = re.search(r"(?im)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", header)
    temp = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", header)
    vdd = re.search(r"(?im)^\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", header)
    if not (process and temp and vdd):
        raise BenchError(f"{setting['header']} sets no MOS corner, temperature or vdd")
    found = {"process": process.group(1), "temp": float(temp.group(1)), "vdd": float(vdd.group(1))}
    try:
        wanted = {"process": os.environ["SIGNOFF_PROCESS"], "temp": float(os.environ["SIGNOFF_TEMP"]),
                  "vdd": setting["vdd"]}
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    for name, value in wanted.items():
        if (found[name] != value) if name == "process" else abs(found[name] - value) > 1e-9:
            raise BenchError(f"the header sets {name} {found[name]}, the corner wants {value}")
    return found


def transistor_cells(setting):
    """The three blocks must be subcircuits of kit devices, resistors and capacitors only."""
    inside, children, ideal = None, {}, []
    for line in setting["netlist"].read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
            children[inside] = set()
        elif words[0].lower() == ".ends":
            inside = None
        elif inside and words[0][0].lower() == "x":
            children[inside].add(next((word for word in reversed(words) if "=" not in word), ""))
        elif inside and words[0][0].lower() not in "rc.":
            ideal.append(f"{inside}: {line.strip()}")
    if ideal:
        raise BenchError("the cells hold ideal elements:\n" + "\n".join(ideal[:10]))

    def transistors(cell):
        return any(child.startswith("sg13_lv_") or transistors(child) for child in children.get(cell, ()))

    for cell in ("clkbuf", "ser8to4", "mux4"):
        if not transistors(cell):
            raise BenchError(f"{setting['netlist']} holds no transistor subcircuit {cell}")


def ngspice(setting, name, body, stop, traces):
    folder = setting["folder"]
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    vectors = " ".join(traces)
    deck.write_text(f"""{name}
.include {setting['header']}
.include {setting['netlist']}
.include {ROOT / 'analog/rail.sp'}
{body}
.tran {MAX_STEP}n {stop:.4f}n 0 {MAX_STEP}n uic
.control
set num_threads=1
save {vectors}
run
wrdata {data.name} {vectors}
.endc
.end
""")
    try:
        _, cpu = spice.run(folder, deck.name)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    setting["cpu"] += cpu
    if not data.exists():
        raise BenchError(f"ngspice wrote no {data}")
    time, values = read_wrdata(data, len(traces))
    if time[-1] < 0.999 * stop * NS:
        raise BenchError(f"{name} stopped at {time[-1] / NS:.3f} ns of {stop:.3f} ns")
    return time / NS, dict(zip(traces, values))


def supply(name, node, vdd):
    return f"v{name} {node} 0 pwl(0 0 {RAMP}n {vdd})"


def clock_source(name, node, rises, falls, stop, vdd):
    """A clock through the source impedance, with its edges centred on the given times."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 1 - edges[0][1]
    for time, new in edges:
        if time - EDGE / 2 <= 0:
            level = new
    points = [f"0 {vdd * level}"]
    for time, new in edges:
        if time - EDGE / 2 <= 0 or time > stop:
            continue
        points.append(f"{time - EDGE / 2:.4f}n {vdd * level}")
        points.append(f"{time + EDGE / 2:.4f}n {vdd * new}")
        level = new
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {node} {CLOCK_SOURCE_OHMS}"


def data_source(name, node, first, changes, vdd, ohms):
    """A data source that starts at the first level and moves to each (time, level), centred on time."""
    points = [f"0 {vdd * first}"]
    level = first
    for time, new in sorted(changes):
        if new != level:
            points.append(f"{time - EDGE / 2:.4f}n {vdd * level}")
            points.append(f"{time + EDGE / 2:.4f}n {vdd * new}")
            level = new
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {node} {ohms}"


def first_crossing(time, trace, level, start, stop, direction):
    edges = crossings(time, trace, level, direction)
    edges = edges[(edges > start) & (edges <= stop)]
    return edges[0] if edges.size else None


# flop characterisation by bisection

# one clock buffer clocks both kinds, the capture flop on its falling edge and the retiming flop
# on its rising edge, and each loads its old value one period before the test edge
TEST_CLOCK_RISE = 0.6
TEST_EDGES = {"retime": TEST_CLOCK_RISE + PHASE_PERIOD, "capture": TEST_CLOCK_RISE + 1.5 * PHASE_PERIOD}
DIRECTIONS = {"retime": "rise", "capture": "fall"}
CHARACTERISE_STOP = max(TEST_EDGES.values()) + 1.1
CASES = [(kind, test, polarity) for kind in TEST_EDGES for test in ("setup", "hold") for polarity in ("rise", "fall")]
REFERENCES = [(kind, "reference", polarity) for kind in TEST_EDGES for polarity in ("rise", "fall")]

# source offsets searched; pin offsets are measured
SEARCH = (-0.45, 0.55)
AMPLE = 0.6
BISECTION_STEPS = 6
PUSHOUT = 1.10


def flop_case(setting, kind, test, polarity, offset):
    vdd = setting["vdd"]
    tag = f"{kind}_{test}_{polarity}"
    old, new = (0, 1) if polarity == "rise" else (1, 0)
    edge = TEST_EDGES[kind]
    if test == "hold":
        changes = [(edge - PHASE_PERIOD / 2, new), (edge + offset, old)]
    else:
        changes = [(edge - offset, new)]
    if kind == "capture":
        source = data_source(f"d_{tag}", f"d_{tag}", old, changes, vdd, RAIL_SOURCE_OHMS)
        return source + f"""
xf_{tag} d_{tag} ck ckb s_{tag} vdd vss ser8to4_dff
xl_{tag} s_{tag} vss ck ckb y_{tag} vdd vss ser8to4_sel
"""
    inverse = [(time, 1 - level) for time, level in changes]
    source = data_source(f"d_{tag}", f"n_{tag}", 1 - old, inverse, vdd, 1)
    return source + f"""
xi_{tag} d_{tag} n_{tag} vdd vss bench_inverter
xf_{tag} d_{tag} ck ckb s_{tag} sb_{tag} vdd vss mux4_dff
xl_{tag} s_{tag} l_{tag} vss vdd vdd vss mux4_pass
xlb_{tag} sb_{tag} lb_{tag} vss vdd vdd vss mux4_pass
"""


def characterise_deck(setting, offsets):
    vdd = setting["vdd"]
    rises = [TEST_CLOCK_RISE + n * PHASE_PERIOD for n in range(4)]
    falls = [rise + PHASE_PERIOD / 2 for rise in rises]
    cases = "\n".join(flop_case(setting, *case, offset) for case, offset in offsets.items())
    return f"""
.subckt bench_inverter y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inverter
{supply('dd', 'vdd', vdd)}
vss vss 0 0
{clock_source('clock', 'clock', rises, falls, CHARACTERISE_STOP, vdd)}
xb clock ck ckb vdd vss clkbuf
cl ck vss {SAMPLER_PHASE_LOAD}
clb ckb vss {SAMPLER_PHASE_LOAD}
{cases}
"""


def judge_case(time, traces, setting, kind, test, polarity, limit):
    """Measured pin offset, whether the flop passed, and its clock to output, for one test flop."""
    level = setting["vdd"] / 2
    tag = f"{kind}_{test}_{polarity}"
    edge = TEST_EDGES[kind]
    clock_edge = first_crossing(time, traces["v(ck)"], level, edge - 0.4, edge + 0.6, DIRECTIONS[kind])
    if clock_edge is None:
        raise BenchError(f"{tag}: no clock edge near {edge} ns")
    data_edges = crossings(time, traces[f"v(d_{tag})"], level)
    data_edges = data_edges[data_edges > TEST_CLOCK_RISE]
    if data_edges.size != (2 if test == "hold" else 1):
        raise BenchError(f"{tag}: data changed {data_edges.size} times")
    offset = data_edges[-1] - clock_edge if test == "hold" else clock_edge - data_edges[0]

    output = traces[f"v(s_{tag})"]
    if (numpy.interp(clock_edge - 0.05, time, output) > level) != (polarity == "fall"):
        raise BenchError(f"{tag}: flop did not hold its old value before the test edge")
    output_edges = crossings(time, output, level)
    output_edges = output_edges[output_edges > clock_edge]
    delay = None
    if output_edges.size == 1 and output_edges[0] in crossings(time, output, level, polarity):
        delay = output_edges[0] - clock_edge
    return offset, delay is not None and delay <= limit, delay


def characterise(setting):
    """Setup and hold times (ns) of both flop kinds at this corner, their clock to output, and the
    widest final bracket of the search.

    A flop passes when it takes the new value with at most 10 % more clock to output than a
    reference flop of its kind and polarity that has ample setup time in the same run. The time is
    interpolated between the last failing and the last passing probe.
    """
    traces = ["v(ck)"] + [f"v({node}_{kind}_{test}_{polarity})" for kind, test, polarity in CASES + REFERENCES
                          for node in ("d", "s")]
    searches = {case: Bisection(*SEARCH) for case in CASES}
    probes = {case: {True: [], False: []} for case in CASES}
    references = {case: [] for case in REFERENCES}
    for step in range(BISECTION_STEPS):
        offsets = {case: search.probe() for case, search in searches.items()}
        offsets.update({case: AMPLE for case in REFERENCES})
        time, values = ngspice(setting, f"characterise_{step}", characterise_deck(setting, offsets),
                               CHARACTERISE_STOP, traces)
        ample = {}
        for case in REFERENCES:
            _, passed, delay = judge_case(time, values, setting, *case, numpy.inf)
            if not passed:
                raise BenchError(f"{' '.join(case)} flop fails with ample setup time")
            references[case].append(delay)
            ample[(case[0], case[2])] = delay
        for case in CASES:
            reference = ample[(case[0], case[2])]
            offset, passed, delay = judge_case(time, values, setting, *case, reference * PUSHOUT)
            searches[case].update(offsets[case], passed)
            probes[case][passed].append((offset, None if delay is None else delay / reference))

    times, brackets = {}, []
    for case, search in searches.items():
        if not search.bracketed():
            raise BenchError(f"{' '.join(case)}: the search from {SEARCH[0]} to {SEARCH[1]} ns "
                             f"{'never failed' if probes[case][True] else 'never passed'}")
        failing = max(probes[case][False])
        passing = min(probes[case][True])
        times[case] = pushout_offset(failing, passing, PUSHOUT)
        brackets.append(passing[0] - failing[0])
    result = {"bracket": max(brackets)}
    for kind in TEST_EDGES:
        result[kind] = {test: max(times[(kind, test, polarity)] for polarity in ("rise", "fall"))
                        for test in ("setup", "hold")}
        result[kind]["clock_to_q"] = max(max(references[(kind, "reference", polarity)])
                                         for polarity in ("rise", "fall"))
    return result


# one rail with its clock buffers and the second rail as a load

PHASES = ("p0", "p90", "p180", "p270")
REFERENCE = 0.4

# rail words, bit k is slot k. Words 0 to 3 are checked, and their slot columns are distinct and
# never constant. The first level and the last word only give the first and last rail changes.
FIRST_LEVEL = 0x3A
WORDS = (0x27, 0x79, 0xB0, 0x9C)
LAST_WORD = 0x73
CHECKED = len(WORDS)

# clk312 edges from the rise that launches word 3 onward are skewed late, the earlier ones early
SKEW_SWITCH = 3
FIRST_WINDOW = REFERENCE + WORD_PERIOD
STOP = FIRST_WINDOW + WORD_PERIOD * CHECKED + 2 * UI

# flop, clock net and edge, data net, period
FLOPS = {
    "retime0": ("p180", "rise", "xr1.h0", PHASE_PERIOD),
    "retime1": ("p270", "rise", "xr1.h1", PHASE_PERIOD),
    "stage2": ("p180", "rise", "xr1.h2", PHASE_PERIOD),
    "stage3": ("p180", "rise", "xr1.h3", PHASE_PERIOD),
    "retime2": ("p0", "rise", "xr1.xmux.e2", PHASE_PERIOD),
    "retime3": ("p90", "rise", "xr1.xmux.e3", PHASE_PERIOD),
}


def arrival(launch, bit):
    """Rail arrival (ns after the clk312 rise) of one bit at one launch; every bit sees every arrival."""
    return ARRIVALS[(launch + 2 * bit) % len(ARRIVALS)]


def clk312_rises():
    return [REFERENCE + n * WORD_PERIOD + SKEWS[n >= SKEW_SWITCH] for n in range(CHECKED + 2)]


def clk312_falls():
    return [REFERENCE + (n + 0.5) * WORD_PERIOD + SKEWS[n >= SKEW_SWITCH] for n in range(CHECKED + 1)]


def check_stimulus():
    columns = {tuple((word >> k) & 1 for word in WORDS) for k in range(8)}
    if len(columns) != 8 or any(len(set(column)) == 1 for column in columns):
        raise BenchError("the slot columns of the checked words are not distinct and changing")
    launched = (FIRST_LEVEL,) + WORDS + (LAST_WORD,)
    seen = {(arrival(n, k), (launched[n + 1] >> k) & 1) for n in range(len(WORDS) + 1) for k in range(8)
            if (launched[n] ^ launched[n + 1]) >> k & 1}
    if len(seen) != 2 * len(ARRIVALS):
        raise BenchError("some rail arrival is not met by a rising and a falling rail bit")


def rail_deck(setting):
    vdd = setting["vdd"]
    lines = ["vss vss 0 0", supply("rail", "vdd_rail", vdd), supply("load", "vdd_load", vdd)]
    for name in ("c312",) + PHASES:
        lines.append(supply(f"{name}_supply", f"vdd_{name}", vdd))

    # clocks, phases start in their running state
    lines.append(clock_source("clk312", "clk312", clk312_rises(), clk312_falls(), STOP, vdd))
    lines.append("xb312 clk312 c312 c312b vdd_c312 vss clkbuf")
    cycles = range(-1, int(STOP / PHASE_PERIOD) + 2)
    for k, name in enumerate(PHASES):
        rises = [REFERENCE + k * UI + n * PHASE_PERIOD for n in cycles]
        falls = [rise + PHASE_PERIOD / 2 for rise in rises]
        lines.append(clock_source(f"ph{k * 90}", f"ph{k * 90}", rises, falls, STOP, vdd))
        lines.append(f"xb{name} ph{k * 90} {name} {name}b vdd_{name} vss clkbuf")
        lines.append(f"cs{name} {name} vss {SAMPLER_PHASE_LOAD}")
        lines.append(f"cs{name}b {name}b vss {SAMPLER_PHASE_LOAD}")
    lines.append(f"cs312 c312 vss {SAMPLER_C312_LOAD}")
    lines.append(f"cs312b c312b vss {SAMPLER_C312_LOAD}")

    # rails, word n launched after clk312 rise n
    rises = clk312_rises()
    for k in range(8):
        changes = [(rises[n] + arrival(n, k), (word >> k) & 1) for n, word in enumerate(WORDS + (LAST_WORD,))]
        lines.append(data_source(f"d{k}", f"d{k}", (FIRST_LEVEL >> k) & 1, changes, vdd, RAIL_SOURCE_OHMS))
        lines.append(f"rl{k} d{k}_src l{k} {RAIL_SOURCE_OHMS}")

    clocks = "c312 c312b p0 p0b p90 p90b p180 p180b p270 p270b"
    data = " ".join(f"d{k}" for k in range(8))
    loads = " ".join(f"l{k}" for k in range(8))
    lines.append(f"xr1 {data} {clocks} q qb vdd_rail vss rail")
    lines.append(f"xr2 {loads} {clocks} q2 q2b vdd_load vss rail")
    for node in ("q", "qb", "q2", "q2b"):
        lines.append(f"cp{node} {node} vss {PREDRV_INPUT}")
    return "\n".join(lines) + "\n"


def capture_slacks(time, trace, level, flop_timing):
    """Setup and hold slack of the 8:4 capture at each rail arrival."""
    setups = {value: [] for value in ARRIVALS}
    holds = {value: [] for value in ARRIVALS}
    falls = []
    for n, source in enumerate(clk312_falls()):
        edge = first_crossing(time, trace["c312"], level, source - 0.2, source + 0.6, "fall")
        if edge is None:
            raise BenchError(f"no falling edge of c312 near {source:.2f} ns")
        falls.append(edge)
    timing = flop_timing["capture"]
    for k in range(8):
        data_edges = crossings(time, trace[f"d{k}"], level)
        setup, hold = edge_slacks(falls, data_edges[data_edges > REFERENCE], WORD_PERIOD, timing["setup"],
                                  timing["hold"])
        for n in range(len(falls)):
            if numpy.isfinite(setup[n]):
                setups[arrival(n, k)].append(setup[n])
            if numpy.isfinite(hold[n]):
                holds[arrival(n + 1, k)].append(hold[n])
    worst_setup = min(worst(setups[value], f"capture setup at {value} ns arrival") for value in ARRIVALS)
    worst_hold = min(worst(holds[value], f"capture hold at {value} ns arrival") for value in ARRIVALS)
    return worst_setup, worst_hold


def retime_slacks(time, trace, level, flop_timing, switch):
    """Setup and hold slack of each retiming flop, worst over both clk312 skews."""
    slacks = {}
    timing = flop_timing["retime"]
    for name, (clock, direction, data, period) in FLOPS.items():
        clock_edges = crossings(time, trace[clock], level, direction)
        data_edges = crossings(time, trace[data], level)
        setups, holds = [], []
        for skew, (start, stop) in zip(SKEWS, ((FIRST_WINDOW, switch), (switch, STOP - period))):
            setup, hold = setup_hold_slacks(clock_edges, data_edges, period, timing["setup"], timing["hold"],
                                            start, stop)
            setups.append(worst(setup, f"{name} setup at {skew * 1e3:.0f} ps skew"))
            holds.append(worst(hold, f"{name} hold at {skew * 1e3:.0f} ps skew"))
        slacks[name] = (min(setups), min(holds))
    return slacks


def rail_run(setting, flop_timing):
    level = setting["vdd"] / 2
    nets = ["c312", "p0", "p90", "p180", "p270", "q", "qb"] + [f"d{k}" for k in range(8)]
    nets += sorted({data for _, _, data, _ in FLOPS.values()})
    traces = [f"v({net})" for net in nets] + ["i(vrail)", "i(vp0_supply)", "i(vc312_supply)"]
    time, values = ngspice(setting, "rail", rail_deck(setting), STOP, traces)
    trace = {net: values[f"v({net})"] for net in nets}

    # slack at the flop pins
    switch = first_crossing(time, trace["c312"], level, clk312_rises()[SKEW_SWITCH] - 0.2,
                            clk312_rises()[SKEW_SWITCH] + 0.6, "rise")
    if switch is None:
        raise BenchError("no rising edge of c312 where the skew changes")
    slacks = {"capture": capture_slacks(time, trace, level, flop_timing)}
    slacks.update(retime_slacks(time, trace, level, flop_timing, switch))

    # serial order, sampled at the centre of each window as seen at q
    level_bits = numpy.array([(word >> k) & 1 for word in WORDS for k in range(8)])
    symbols = numpy.arange(8 * CHECKED)
    boundaries = numpy.sort(numpy.concatenate([crossings(time, trace[p], level, "rise") for p in PHASES]))
    sources = REFERENCE + UI * numpy.arange(1, 9)
    following = numpy.array([boundaries[boundaries > t][0] for t in sources])
    buffer_delay = float(numpy.median(following - sources))
    if not 0 < buffer_delay < UI:
        raise BenchError(f"phase buffer delay of {buffer_delay * 1e3:.0f} ps is out of range")
    opening = FIRST_WINDOW + UI * symbols + buffer_delay
    opening = numpy.array([boundaries[numpy.argmin(numpy.abs(boundaries - t))] for t in opening])

    # phase edge at the mux pins to q and qb, at every expected change of the serial data
    q_edges = {net: crossings(time, trace[net], level) for net in ("q", "qb")}
    delays, skews = [], []
    for symbol, edge in zip(symbols[1:], opening[1:]):
        if level_bits[symbol] == level_bits[symbol - 1]:
            continue
        found = {net: edges[(edges > edge) & (edges < edge + UI)] for net, edges in q_edges.items()}
        if any(after.size == 0 for after in found.values()):
            continue
        delays.append(found["q"][0] - edge)
        skews.append(abs(found["q"][0] - found["qb"][0]))
    if not delays:
        raise BenchError("q and qb never followed the serial data")
    delay = float(numpy.median(delays))
    centres = opening + UI / 2 + delay
    received = sample_bits(time, trace["q"], centres, level)
    complement = sample_bits(time, trace["qb"], centres, level)
    errors = order_errors(received, level_bits) + order_errors(1 - complement, level_bits)

    # clock duty cycle and edges at the block pins, clk312 apart from the cycle that changes skew
    late = time > REFERENCE + PHASE_PERIOD
    duty_errors, edges = [], []
    for net in ("c312",) + PHASES:
        rises = crossings(time[late], trace[net][late], level, "rise")
        falls = crossings(time[late], trace[net][late], level, "fall")
        if net == "c312":
            spans = [rises[rises < switch - 0.1], rises[rises > switch - 0.1]]
        else:
            spans = [rises]
        duty_errors.extend(abs(duty_cycle(span, falls) - 0.5) for span in spans)
        for direction in ("rise", "fall"):
            edges.extend(transition_times(time[late], trace[net][late], 0.4 * level, 1.6 * level, direction))

    # supply power over four clk312 cycles
    span = (time >= FIRST_WINDOW) & (time <= FIRST_WINDOW + 4 * WORD_PERIOD)
    power = {}
    for name, source in (("rail", "i(vrail)"), ("clkbuf", "i(vp0_supply)"), ("clkbuf312", "i(vc312_supply)")):
        charge = -numpy.trapezoid(values[source][span], time[span])
        power[name] = charge * setting["vdd"] / (time[span][-1] - time[span][0])
    return {"slacks": slacks, "errors": errors, "symbols": len(symbols), "delay_max": max(delays),
            "delay_min": min(delays), "skew": max(skews), "power": power, "buffer_delay": buffer_delay,
            "duty_error": max(duty_errors), "clock_edge": max(edges)}


def main():
    setting = environment()
    setting["folder"].mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", setting["folder"])
    conditions = corner_conditions(setting)
    transistor_cells(setting)
    check_stimulus()

    # slack is taken at the flop pins at vdd/2. Setup slack is the clock edge less the last data change
    # and the setup time, hold slack the next data change less the clock edge and the hold time.
    flop_timing = characterise(setting)
    run = rail_run(setting, flop_timing)

    figures = {}
    for kind in ("capture", "retime"):
        figures[f"setup_time_{kind}_ps"] = flop_timing[kind]["setup"] * 1e3
        figures[f"hold_time_{kind}_ps"] = flop_timing[kind]["hold"] * 1e3
        figures[f"clock_to_q_{kind}_ps"] = flop_timing[kind]["clock_to_q"] * 1e3
    for name in ["capture"] + list(FLOPS):
        figures[f"setup_slack_{name}_ps"] = run["slacks"][name][0] * 1e3
        figures[f"hold_slack_{name}_ps"] = run["slacks"][name][1] * 1e3
    figures["search_bracket_max_ps"] = flop_timing["bracket"] * 1e3
    figures["slack_min_ps"] = min(value for name, value in figures.items() if "_slack_" in name)
    figures["order_errors"] = run["errors"]
    figures["symbols_checked"] = run["symbols"]
    figures["phase_to_q_max_ps"] = run["delay_max"] * 1e3
    figures["phase_to_q_min_ps"] = run["delay_min"] * 1e3
    figures["q_qb_skew_ps"] = run["skew"] * 1e3
    figures["clock_duty_error_pct"] = run["duty_error"] * 100
    figures["clock_edge_max_ps"] = run["clock_edge"] * 1e3
    figures["phase_buffer_delay_ps"] = run["buffer_delay"] * 1e3
    figures["rail_power_uw"] = run["power"]["rail"] * 1e6
    figures["clkbuf_power_uw"] = run["power"]["clkbuf"] * 1e6
    figures["clkbuf312_power_uw"] = run["power"]["clkbuf312"] * 1e6
    figures["ngspice_cpu_s"] = setting["cpu"]
    print(f"schematic transistors of clkbuf, ser8to4 and mux4, ngspice transient from a supply ramp at corner "
          f"{setting['corner']} (mos_{conditions['process']}, {conditions['vdd']} V, {conditions['temp']:g} C), "
          f"clk312 skew {SKEWS} ns, rail arrival {ARRIVALS} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"serializer bench: {error}")
