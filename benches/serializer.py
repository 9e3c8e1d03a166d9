import os
import shutil
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import ngspice as spice  # noqa: E402
from measure.timing import (Bisection, crossings, duty_cycle, order_errors, read_wrdata,  # noqa: E402
                            sample_bits, setup_hold_slacks, transition_times, worst)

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

# rail words, bit k is slot k; the slot columns of words 1 to 4 are all distinct
WORDS = (0xD6, 0x52, 0x96, 0x6A, 0xE1)
FIRST_CHECKED_WORD = 1

# loads of the lane that are not in this bench
PREDRV_INPUT = "10f"
SAMPLER_PHASE_LOAD = "40f"
SAMPLER_C312_LOAD = "10f"

# flop characterisation
PUSHOUT = 1.10
BISECTION_STEPS = 9


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None


def ngspice(setting, name, body, tran, traces):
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
.tran {tran}
.control
set num_threads=1
run
wrdata {data.name} {vectors}
.endc
.end
""")
    try:
        spice.run(folder, deck.name)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    if not data.exists():
        raise BenchError(f"ngspice wrote no {data}")
    time, values = read_wrdata(data, len(traces))
    return time / NS, dict(zip(traces, values))


def clock_source(name, node, period, delay, vdd):
    width = period / 2 - EDGE
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.4f}n {EDGE}n {EDGE}n {width:.4f}n {period}n)\n"
            f"r{name} {name}_src {node} {CLOCK_SOURCE_OHMS}")


def pwl(name, node, level_times, vdd, ohms):
    """A data source that starts at the first level and steps at each (time, level)."""
    first, changes = level_times
    points = [f"0 {vdd * first}"]
    level = first
    for time, new in changes:
        if new != level:
            points.append(f"{time:.4f}n {vdd * level}")
            points.append(f"{time + EDGE:.4f}n {vdd * new}")
            level = new
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {node} {ohms}"


def first_crossing(time, trace, level, start, stop, direction):
    edges = crossings(time, trace, level, direction)
    edges = edges[(edges > start) & (edges <= stop)]
    return edges[0] if edges.size else None


# flop characterisation: setup and hold of the capture and retiming flops by bisection

CAPTURE = {"period": WORD_PERIOD, "clock": "fall", "data_ohms": RAIL_SOURCE_OHMS}
RETIME = {"period": PHASE_PERIOD, "clock": "rise", "data_ohms": None}
KINDS = {"capture": CAPTURE, "retime": RETIME}
CLOCK_START = 0.4
TEST_EDGE = 2
CHARACTERISE_STOP = CLOCK_START + (TEST_EDGE + 0.9) * WORD_PERIOD
CHARACTERISE_TRAN = f"2p {CHARACTERISE_STOP:.4f}n 0 4p"


def source_edges(kind):
    """Source times of the clock edges that capture (falling for the capture flop)."""
    period = kind["period"]
    first = CLOCK_START + (WORD_PERIOD / 2 if kind["clock"] == "fall" else 0)
    return [first + n * period for n in range(TEST_EDGE + 2)]


def flop_cases(setting, kind_name, test, polarity, offset, timing):
    """Netlist of one test flop; offset is the pin time from data to clock (setup) or clock to data (hold)."""
    kind = KINDS[kind_name]
    vdd = setting["vdd"]
    tag = f"{kind_name}_{test}_{polarity}"
    old, new = (0, 1) if polarity == "rise" else (1, 0)
    edges = source_edges(kind)
    clock_pin = edges[TEST_EDGE] + timing[kind_name]["clock_delay"]
    data_delay = timing[kind_name]["data_delay"]
    if test == "setup":
        changes = [(clock_pin - offset - data_delay, new)]
    else:
        middle = edges[TEST_EDGE] - kind["period"] / 2
        changes = [(middle, new), (clock_pin + offset - data_delay, old)]
    clock, clockb = (f"ck_{kind_name}", f"ckb_{kind_name}")
    if kind["data_ohms"]:
        source = pwl(f"d_{tag}", f"d_{tag}", (old, changes), vdd, kind["data_ohms"])
        return source + f"""
xf_{tag} d_{tag} {clock} {clockb} s_{tag} vdd vss ser8to4_dff
xl_{tag} s_{tag} vss {clock} {clockb} y_{tag} vdd vss ser8to4_sel
"""
    inverse = [(time, 1 - level) for time, level in changes]
    source = pwl(f"d_{tag}", f"n_{tag}", (1 - old, inverse), vdd, 1)
    return source + f"""
xi_{tag} d_{tag} n_{tag} vdd vss bench_inverter
xf_{tag} d_{tag} {clock} {clockb} s_{tag} sb_{tag} vdd vss mux4_dff
xl_{tag} s_{tag} l_{tag} vss vdd vdd vss mux4_pass
xlb_{tag} sb_{tag} lb_{tag} vss vdd vdd vss mux4_pass
"""


def characterise_deck(setting, offsets, timing):
    vdd = setting["vdd"]
    cases = "\n".join(flop_cases(setting, kind, test, polarity, offset, timing)
                      for (kind, test, polarity), offset in offsets.items())
    return f"""
.subckt bench_inverter y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inverter
vdd vdd 0 {vdd}
vss vss 0 0
{clock_source('c312', 'c312_in', WORD_PERIOD, CLOCK_START, vdd)}
{clock_source('c625', 'c625_in', PHASE_PERIOD, CLOCK_START, vdd)}
xb312 c312_in ck_capture ckb_capture vdd vss clkbuf
xb625 c625_in ck_retime ckb_retime vdd vss clkbuf
cl312 ck_capture vss {SAMPLER_PHASE_LOAD}
cl312b ckb_capture vss {SAMPLER_PHASE_LOAD}
cl625 ck_retime vss {SAMPLER_PHASE_LOAD}
cl625b ckb_retime vss {SAMPLER_PHASE_LOAD}
{cases}
"""


def judge_case(time, traces, setting, kind_name, test, polarity, timing):
    """Measured pin offset and whether the flop passed, for one test flop."""
    kind = KINDS[kind_name]
    level = setting["vdd"] / 2
    tag = f"{kind_name}_{test}_{polarity}"
    edges = source_edges(kind)
    clock = traces[f"v(ck_{kind_name})"]
    data = traces[f"v(d_{tag})"]
    output = traces[f"v(s_{tag})"]
    window = (edges[TEST_EDGE] - kind["period"] / 2, edges[TEST_EDGE] + kind["period"] / 2)
    clock_edge = first_crossing(time, clock, level, *window, kind["clock"])
    if clock_edge is None:
        raise BenchError(f"{tag}: no clock edge near {edges[TEST_EDGE]} ns")
    data_edges = crossings(time, data, level)
    if test == "setup":
        near = data_edges[(data_edges > clock_edge - 0.75) & (data_edges < clock_edge + 0.5)]
    else:
        near = data_edges[(data_edges > clock_edge - 0.5) & (data_edges < clock_edge + 0.75)]
    offset = None
    if near.size == 1:
        offset = clock_edge - near[0] if test == "setup" else near[0] - clock_edge
    if offset is None:
        raise BenchError(f"{tag}: data did not change as planned")
    old_high = polarity == "fall"
    before = numpy.interp(clock_edge - 0.05, time, output) > level
    if before != old_high:
        raise BenchError(f"{tag}: flop did not hold its old value before the test edge")
    direction = polarity
    next_edge = clock_edge + kind["period"] - 0.05
    output_edges = crossings(time, output, level)
    output_edges = output_edges[(output_edges > clock_edge) & (output_edges < next_edge)]
    limit = timing[kind_name]["clock_to_q"][polarity] * PUSHOUT
    wanted = crossings(time, output, level, direction)
    passed = (output_edges.size == 1 and output_edges[0] in wanted and output_edges[0] - clock_edge <= limit)
    return offset, passed, (output_edges[0] - clock_edge if output_edges.size else None)


def characterise(setting):
    """Setup and hold times (ns) of both flop kinds, found by bisection at this corner."""
    level = setting["vdd"] / 2
    cases = [(kind, test, polarity) for kind in KINDS for test in ("setup", "hold") for polarity in ("rise", "fall")]
    traces = [f"v(ck_{kind})" for kind in KINDS]
    traces += [f"v({node}_{kind}_{test}_{polarity})" for kind, test, polarity in cases for node in ("d", "s")]

    # pin delays and clock-to-q with ample setup and hold
    loose = {"rise": 1.0, "fall": 1.0}
    timing = {kind: {"clock_delay": 0.0, "data_delay": 0.0, "clock_to_q": loose} for kind in KINDS}
    ample = {case: 0.55 for case in cases}
    time, values = ngspice(setting, "characterise_0", characterise_deck(setting, ample, timing),
                           CHARACTERISE_TRAN, traces)
    for kind_name, kind in KINDS.items():
        edges = source_edges(kind)
        pin = first_crossing(time, values[f"v(ck_{kind_name})"], level, edges[1] - 0.2, edges[1] + 0.8,
                             kind["clock"])
        data_edges = crossings(time, values[f"v(d_{kind_name}_setup_rise)"], level)
        if pin is None or data_edges.size == 0:
            raise BenchError(f"{kind_name}: no clock or data edge in the first characterisation run")
        timing[kind_name]["clock_delay"] = pin - edges[1]
        planned = edges[TEST_EDGE] - 0.55 + EDGE / 2
        timing[kind_name]["data_delay"] = data_edges[-1] - planned
    time, values = ngspice(setting, "characterise_1", characterise_deck(setting, ample, timing),
                           CHARACTERISE_TRAN, traces)
    delays = {kind: {} for kind in KINDS}
    for kind_name, test, polarity in cases:
        offset, passed, delay = judge_case(time, values, setting, kind_name, test, polarity, timing)
        if not passed:
            raise BenchError(f"{kind_name} {test} {polarity} fails with {offset * 1e3:.0f} ps of margin")
        if test == "setup":
            delays[kind_name][polarity] = delay
    for kind_name in KINDS:
        timing[kind_name]["clock_to_q"] = delays[kind_name]

    # both ends, then bisection on all eight cases in one run per step
    searches = {case: Bisection(-0.3, 0.5) for case in cases}
    best = {}
    for ends in ("low", "high"):
        offsets = {case: getattr(search, ends) for case, search in searches.items()}
        time, values = ngspice(setting, f"characterise_end_{ends}", characterise_deck(setting, offsets, timing),
                               CHARACTERISE_TRAN, traces)
        for case in cases:
            offset, passed, _ = judge_case(time, values, setting, *case, timing)
            if passed != (ends == "high"):
                raise BenchError(f"{' '.join(case)}: the {ends} end of the search {'fails' if ends == 'high' else 'passes'}")
            if passed:
                best[case] = offset
    for step in range(BISECTION_STEPS):
        offsets = {case: search.probe() for case, search in searches.items()}
        time, values = ngspice(setting, f"characterise_step_{step}", characterise_deck(setting, offsets, timing),
                               CHARACTERISE_TRAN, traces)
        for case in cases:
            offset, passed, _ = judge_case(time, values, setting, *case, timing)
            searches[case].update(offsets[case], passed)
            if passed:
                best[case] = offset
    result = {}
    for kind_name in KINDS:
        result[kind_name] = {test: max(best[(kind_name, test, polarity)] for polarity in ("rise", "fall"))
                             for test in ("setup", "hold")}
        result[kind_name]["clock_to_q"] = max(timing[kind_name]["clock_to_q"].values())
    return result


# one rail with its clock buffers, the second rail as a load

PHASES = ("p0", "p90", "p180", "p270")
REFERENCE = 0.2
FIRST_WINDOW = REFERENCE + 2 * WORD_PERIOD
STOP = REFERENCE + 2 * WORD_PERIOD + UI * 8 * len(WORDS) + 2 * UI

# flop, clock net and edge, data net, period
FLOPS = {
    "retime0": ("p180", "rise", "xr1.h0", PHASE_PERIOD),
    "retime1": ("p270", "rise", "xr1.h1", PHASE_PERIOD),
    "stage2": ("p180", "rise", "xr1.h2", PHASE_PERIOD),
    "stage3": ("p180", "rise", "xr1.h3", PHASE_PERIOD),
    "retime2": ("p0", "rise", "xr1.xmux.e2", PHASE_PERIOD),
    "retime3": ("p90", "rise", "xr1.xmux.e3", PHASE_PERIOD),
}


def rail_deck(setting, skew, arrival):
    vdd = setting["vdd"]
    lines = ["vss vss 0 0", f"vrail vdd_rail 0 {vdd}", f"vload vdd_load 0 {vdd}"]
    for name in ("c312",) + PHASES:
        lines.append(f"v{name}_supply vdd_{name} 0 {vdd}")

    # clocks, clk312 skewed against the phases
    lines.append(clock_source("clk312", "clk312", WORD_PERIOD, REFERENCE + skew, vdd))
    lines.append(f"xb312 clk312 c312 c312b vdd_c312 vss clkbuf")
    for k, name in enumerate(PHASES):
        lines.append(clock_source(f"ph{k * 90}", f"ph{k * 90}", PHASE_PERIOD, REFERENCE + k * UI, vdd))
        lines.append(f"xb{name} ph{k * 90} {name} {name}b vdd_{name} vss clkbuf")
        lines.append(f"cs{name} {name} vss {SAMPLER_PHASE_LOAD}")
        lines.append(f"cs{name}b {name}b vss {SAMPLER_PHASE_LOAD}")
    lines.append(f"cs312 c312 vss {SAMPLER_C312_LOAD}")
    lines.append(f"cs312b c312b vss {SAMPLER_C312_LOAD}")

    # rails, word n launched on the clk312 edge after n + 1 cycles
    for k in range(8):
        changes = [(REFERENCE + skew + (n + 1) * WORD_PERIOD + arrival, (word >> k) & 1)
                   for n, word in enumerate(WORDS)]
        first = (WORDS[-1] >> k) & 1
        lines.append(pwl(f"d{k}", f"d{k}", (first, changes), vdd, RAIL_SOURCE_OHMS))
        lines.append(f"rl{k} d{k}_src l{k} {RAIL_SOURCE_OHMS}")

    clocks = "c312 c312b p0 p0b p90 p90b p180 p180b p270 p270b"
    data = " ".join(f"d{k}" for k in range(8))
    loads = " ".join(f"l{k}" for k in range(8))
    lines.append(f"xr1 {data} {clocks} q qb vdd_rail vss rail")
    lines.append(f"xr2 {loads} {clocks} q2 q2b vdd_load vss rail")
    for node in ("q", "qb", "q2", "q2b"):
        lines.append(f"cp{node} {node} vss {PREDRV_INPUT}")
    return "\n".join(lines) + "\n"


def rail_run(setting, skew, arrival, flop_timing, index):
    level = setting["vdd"] / 2
    nets = ["c312", "p0", "p90", "p180", "p270", "q", "qb"] + [f"d{k}" for k in range(8)]
    nets += sorted({data for _, _, data, _ in FLOPS.values()})
    traces = [f"v({net})" for net in nets] + ["i(vrail)", "i(vp0_supply)", "i(vc312_supply)"]
    time, values = ngspice(setting, f"rail_{index}", rail_deck(setting, skew, arrival), f"10p {STOP:.4f}n", traces)
    trace = {net: values[f"v({net})"] for net in nets}

    # slack at the flop pins
    slacks = {}
    capture_setup, capture_hold = [], []
    start = REFERENCE + WORD_PERIOD
    for k in range(8):
        setup, hold = setup_hold_slacks(crossings(time, trace["c312"], level, "fall"),
                                        crossings(time, trace[f"d{k}"], level), WORD_PERIOD,
                                        flop_timing["capture"]["setup"], flop_timing["capture"]["hold"],
                                        start, STOP)
        capture_setup.extend(setup)
        capture_hold.extend(hold)
    slacks["capture"] = (worst(capture_setup, "capture setup"), worst(capture_hold, "capture hold"))
    for name, (clock, direction, data, period) in FLOPS.items():
        setup, hold = setup_hold_slacks(crossings(time, trace[clock], level, direction),
                                        crossings(time, trace[data], level), period,
                                        flop_timing["retime"]["setup"], flop_timing["retime"]["hold"],
                                        FIRST_WINDOW, STOP - period)
        slacks[name] = (worst(setup, f"{name} setup"), worst(hold, f"{name} hold"))

    # serial order, sampled at the centre of each window as seen at q
    level_bits = numpy.array([(word >> k) & 1 for word in WORDS for k in range(8)])
    symbols = numpy.arange(8 * FIRST_CHECKED_WORD, 8 * len(WORDS))
    boundaries = numpy.sort(numpy.concatenate([crossings(time, trace[p], level, "rise") for p in PHASES]))
    buffer_delay = float(numpy.median(boundaries[:8] - (REFERENCE + UI * numpy.arange(8))))
    if not 0 < buffer_delay < UI:
        raise BenchError(f"rail run {index}: phase buffer delay of {buffer_delay * 1e3:.0f} ps is out of range")
    opening = FIRST_WINDOW + UI * symbols + buffer_delay
    opening = numpy.array([boundaries[numpy.argmin(numpy.abs(boundaries - t))] for t in opening])

    # phase edge at the mux pins to q and qb, at every expected change of the serial data
    q_edges = {net: crossings(time, trace[net], level) for net in ("q", "qb")}
    delays, skews = [], []
    for symbol, edge in zip(symbols, opening):
        if level_bits[symbol] == level_bits[symbol - 1]:
            continue
        found = {net: edges[(edges > edge) & (edges < edge + UI)] for net, edges in q_edges.items()}
        if any(after.size == 0 for after in found.values()):
            continue
        delays.append(found["q"][0] - edge)
        skews.append(abs(found["q"][0] - found["qb"][0]))
    if not delays:
        raise BenchError(f"rail run {index}: q and qb never followed the serial data")
    delay = float(numpy.median(delays))
    centres = opening + UI / 2 + delay
    received = sample_bits(time, trace["q"], centres, level)
    complement = sample_bits(time, trace["qb"], centres, level)
    errors = order_errors(received, level_bits[symbols]) + order_errors(1 - complement, level_bits[symbols])

    # clock duty cycle and edges at the block pins
    duty_errors, edges = [], []
    for net in ("c312",) + PHASES:
        late = time > FIRST_WINDOW
        duty = duty_cycle(crossings(time[late], trace[net][late], level, "rise"),
                          crossings(time[late], trace[net][late], level, "fall"))
        duty_errors.append(abs(duty - 0.5))
        for direction in ("rise", "fall"):
            edges.extend(transition_times(time[late], trace[net][late], 0.4 * level, 1.6 * level, direction))

    # supply power over four clk312 cycles
    span = (time >= FIRST_WINDOW + WORD_PERIOD) & (time <= FIRST_WINDOW + 5 * WORD_PERIOD)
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

    # Slack is taken at the flop pins at vdd/2: setup slack is clock edge minus the last data change,
    # less the setup time, and hold slack is the next data change minus the clock edge, less the hold
    # time. Setup and hold times are the pin offsets, found by bisection on the same flop at this corner,
    # at which clock-to-q grows by 10 %.
    flop_timing = characterise(setting)
    runs = []
    for skew in SKEWS:
        for arrival in ARRIVALS:
            runs.append(rail_run(setting, skew, arrival, flop_timing, len(runs)))

    figures = {}
    for kind in ("capture", "retime"):
        figures[f"setup_time_{kind}_ps"] = flop_timing[kind]["setup"] * 1e3
        figures[f"hold_time_{kind}_ps"] = flop_timing[kind]["hold"] * 1e3
        figures[f"clock_to_q_{kind}_ps"] = flop_timing[kind]["clock_to_q"] * 1e3
    for name in ["capture"] + list(FLOPS):
        figures[f"setup_slack_{name}_ps"] = min(run["slacks"][name][0] for run in runs) * 1e3
        figures[f"hold_slack_{name}_ps"] = min(run["slacks"][name][1] for run in runs) * 1e3
    figures["slack_min_ps"] = min(value for name, value in figures.items() if "_slack_" in name)
    figures["order_errors"] = max(run["errors"] for run in runs)
    figures["symbols_checked"] = sum(run["symbols"] for run in runs)
    figures["phase_to_q_max_ps"] = max(run["delay_max"] for run in runs) * 1e3
    figures["phase_to_q_min_ps"] = min(run["delay_min"] for run in runs) * 1e3
    figures["q_qb_skew_ps"] = max(run["skew"] for run in runs) * 1e3
    figures["clock_duty_error_pct"] = max(run["duty_error"] for run in runs) * 100
    figures["clock_edge_max_ps"] = max(run["clock_edge"] for run in runs) * 1e3
    figures["phase_buffer_delay_ps"] = numpy.mean([run["buffer_delay"] for run in runs]) * 1e3
    figures["rail_power_uw"] = numpy.mean([run["power"]["rail"] for run in runs]) * 1e6
    figures["clkbuf_power_uw"] = numpy.mean([run["power"]["clkbuf"] for run in runs]) * 1e6
    figures["clkbuf312_power_uw"] = numpy.mean([run["power"]["clkbuf312"] for run in runs]) * 1e6
    figures["rail_runs"] = len(runs)
    print(f"schematic figures, ngspice transient at corner {setting['corner']}, "
          f"clk312 skew {SKEWS} ns, rail arrival {ARRIVALS} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"serializer bench: {error}")
