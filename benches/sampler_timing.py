import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import sampler as measure  # noqa: E402
from sampler_deck import (CYCLE, EDGE, PHASE_PERIOD, START, WINDOW_OPEN, BenchError,  # noqa: E402
                          circuit, control, edge_time, environment, read, run, steps, transistor_check)

SEGMENT_CYCLES = 7
SWITCH = 0.2e-9
PATTERN_MV = 20.0
# byte pattern, (position k, position k+4) of byte b
BYTES = [(1, 0), (0, 0), (1, 1), (0, 1), (1, 0), (1, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0),
         (0, 1), (1, 1), (0, 0), (1, 0), (0, 1), (0, 0), (1, 1), (1, 0), (0, 1), (1, 1), (0, 1), (0, 0),
         (1, 0), (0, 1), (1, 1), (0, 0), (1, 0), (0, 1)]
THRESHOLD_STEPS_MV = [8, 4, 2, 1, 0.5, 0.25, 0.125, 0.0625]
LATENCIES = range(2, 7)
# history run: each sampled symbol at the inner level, between outer levels of the other sign
# that end and start half a UI from the sampling edge, as the lane presents them at the pad
HISTORY_WINDOWS = 12
INNER_V = 0.1
OUTER_V = 0.3
HALF_UI = 0.2e-9
DECISION_SETTLE = 0.75e-9

WAVES = ["p0", "p90", "p180", "p270", "c312", "c312b", "inp", "inn", "xsmp.sclk", "xsmp.psel", "xsmp.dq", "xsmp.dqd",
         "xsmp.rep2", "xsmp.ql", "xsmp.cb", "xsmp.qb", "xsmp.q270", "xsmp.q180", "xsmp.d90", "xsmp.q90",
         "xsmp.al", "xsmp.qr", "xsmp.qf", "xsmp.qf2", "xsmp.d0", "xsmp.d1", "mon_dec0", "mon_dec1", "acc"]
PHASES = ["p0", "p90", "p180", "p270"]


def thinned(points):
    """The same PWL waveform without the points inside a flat stretch, each of which would be a breakpoint."""
    inner = [b for a, b, c in zip(points, points[1:], points[2:]) if not a[1] == b[1] == c[1]]
    return points[:1] + inner + points[-1:] if len(points) > 1 else list(points)


def segment(phase):
    """Time span of a phase selection; the first one has an extra cycle to settle from the operating point."""
    begin = START + (1 + phase * SEGMENT_CYCLES) * CYCLE + SWITCH if phase else 0.0
    return begin, START + (1 + (phase + 1) * SEGMENT_CYCLES) * CYCLE + SWITCH


def stages(phase):
    """Retiming stages used at a phase selection: name, data, clock, output."""
    chain = [("first", "xsmp.dqd", "xsmp.rep2", "xsmp.ql"), ("second", "xsmp.ql", "xsmp.cb", "xsmp.qb")]
    chain += {
        0: [("hop90", "xsmp.d90", "p90", "xsmp.q90")],
        1: [("hop180", "xsmp.qb", "p180", "xsmp.q180"), ("hop90", "xsmp.d90", "p90", "xsmp.q90")],
        2: [("hop270", "xsmp.qb", "p270", "xsmp.q270"), ("hop90", "xsmp.d90", "p90", "xsmp.q90")],
        3: [],
    }[phase]
    chain.append(("rise", "xsmp.al", "c312", "xsmp.qr"))
    if phase in (0, 3):
        chain += [("fall", "xsmp.al", "c312b", "xsmp.qf"), ("wait", "xsmp.qf", "c312", "xsmp.qf2")]
    chain += [("out0", "xsmp.d0", "c312b", "mon_dec0"), ("out1", "xsmp.d1", "c312b", "mon_dec1")]
    return chain


def byte_of(phase, n):
    """Byte and bit of sample window n of a phase: windows in clk312 cycle c belong to byte c - 1."""
    return n // 2 - 1, n % 2


def stimulus(vdd):
    """Control and pad waveforms, the expected decision of each window, and the threshold search."""
    mp0 = [(0.0, 0.0)]
    mp1 = [(0.0, 0.0)]
    pad_times, pad_values = [0.0], [PATTERN_MV]
    windows = {}
    for phase in range(4):
        begin, end = segment(phase)
        if phase:
            for points, bit in ((mp0, phase & 1), (mp1, phase >> 1)):
                points += [(begin, points[-1][1]), (begin + 50e-12, vdd * bit)]
        # each window's value is set 0.2 ns before its phase edge and held one phase period
        for n in range(200):
            edge = edge_time(phase, n)
            if edge - 0.2e-9 < begin or edge - 0.2e-9 >= end:
                continue
            byte, bit = byte_of(phase, n)
            value = BYTES[byte % len(BYTES)][bit] if byte >= 0 else n % 2
            pad_times.append(edge - 0.2e-9)
            pad_values.append(PATTERN_MV if value else -PATTERN_MV)
            windows[(phase, n)] = (edge, value, byte, bit)

    # threshold search at mon_phase 0 with no pattern
    search_begin = segment(3)[1]
    for points in (mp0, mp1):
        points += [(search_begin, points[-1][1]), (search_begin + 50e-12, 0.0)]
    pad_times.append(search_begin)
    pad_values.append(0.0)
    first = int(np.ceil((search_begin - START) / PHASE_PERIOD)) + 1
    opens = [edge_time(0, first + i) + WINDOW_OPEN for i in range(len(THRESHOLD_STEPS_MV))]
    search_end = opens[-1] + PHASE_PERIOD
    sar = [("acc", opens, THRESHOLD_STEPS_MV, THRESHOLD_STEPS_MV, (search_begin, search_end + 1e-9))]
    pattern = steps([v * 1e-3 for v in pad_values], pad_times)
    return thinned(mp0), thinned(mp1), thinned(pattern), windows, sar, search_end


def history_stimulus(delay):
    """Pad pattern of the history run and its windows (begin, end, expected decision).

    delay is the time from a phase-0 edge at the clock buffer input to the sampling edge. The
    symbol before each sampled one is held 0.8 ns, longer than a UI, so the input path starts
    from a settled outer level.
    """
    times, values = [0.0], [-OUTER_V]
    windows = []
    for i in range(HISTORY_WINDOWS):
        sign = 1 if i % 2 == 0 else -1
        edge = edge_time(0, i + 2)
        sample = edge + delay
        before, after = sample - HALF_UI - EDGE / 2, sample + HALF_UI - EDGE / 2
        times += [before - 0.8e-9, before, after]
        values += [-sign * OUTER_V, sign * INNER_V, -sign * OUTER_V]
        windows.append((edge, edge + PHASE_PERIOD, sign > 0))
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"history pattern: sampling delay {delay:.4g} s leaves no room for the outer symbol")
    return thinned(steps(values, times)), windows


def history_run(env, delay):
    """Decisions at code 64 on symbols whose neighbours have the other sign, mon_phase 0."""
    vdd = env["vdd"]
    pattern, windows = history_stimulus(delay)
    tstop = windows[-1][1] + 0.5e-9
    lines = circuit(env, [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], pattern)
    lines += control(tstop, "history.dat", ["xsmp.sclk", "xsmp.dq"])
    cpu = run(env, "history", lines, "sampler history bench, inner levels between outer levels of the other sign")
    time, waves = read(os.path.join(env["SIGNOFF_DIR"], "history.dat"), ["xsmp.sclk", "xsmp.dq", "i_smp", "i_dac"])
    samples = measure.crossings(time, waves["xsmp.sclk"], vdd / 2, "fall", "sclk")
    wrong, read_count = measure.wrong_decisions(time, waves["xsmp.dq"], samples, windows, vdd / 2,
                                                DECISION_SETTLE)
    return wrong, read_count, cpu


def measure_phase(time, waves, phase, windows, vdd):
    half = vdd / 2
    begin, end = segment(phase)
    settled = max(begin, START) + CYCLE
    figures = {}

    # sampling clock
    edges = measure.crossings(time, waves[PHASES[phase]], half, "rise", PHASES[phase])
    edges = edges[(edges > settled) & (edges < end - PHASE_PERIOD)]
    sclk_fall = measure.crossings(time, waves["xsmp.sclk"], half, "fall", "sclk")
    figures["sclk_delay_ps"] = measure.sampling_delay(edges, sclk_fall, PHASE_PERIOD) * 1e12

    # decisions of the latch against the pad, one a sampling edge
    checks = [(edge, edge + PHASE_PERIOD, value) for (k, _), (edge, value, _, _) in sorted(windows.items())
              if k == phase and settled <= edge <= end - PHASE_PERIOD]
    if len(checks) < 8:
        raise BenchError(f"mon_phase {phase}: only {len(checks)} decisions checked")
    wrong, _ = measure.wrong_decisions(time, waves["xsmp.dq"], sclk_fall, checks, half, DECISION_SETTLE)

    # both decisions of each byte at mon_dec, captured on the rising edge of clk312
    capture = measure.crossings(time, waves["c312"], half, "rise", "c312")
    captured = {}
    for edge in capture:
        if settled < edge < end:
            index = int(round((edge - START) / CYCLE))
            captured[index] = (int(np.interp(edge, time, waves["mon_dec0"]) > half),
                               int(np.interp(edge, time, waves["mon_dec1"]) > half))
    expected = {}
    for (k, n), (edge, value, byte, bit) in windows.items():
        if k == phase and edge > settled and byte >= 0:
            expected.setdefault(byte, {})[bit] = value
    expected = {b: (bits[0], bits[1]) for b, bits in expected.items() if len(bits) == 2}
    try:
        latency, errors, compared, _ = measure.latency(captured, expected, LATENCIES)
    except ValueError as error:
        raise BenchError(f"mon_phase {phase}: {error}") from None
    if compared < 3:
        raise BenchError(f"mon_phase {phase}: only {compared} bytes reached mon_dec inside the segment")
    figures["latency"] = latency
    figures["decision_errors"] = wrong + errors

    # retiming chain, slack is the gap to the clock edge less the stage's clock-to-output delay
    gaps = []
    for stage, data, clock, output in stages(phase):
        inside = (time > settled) & (time < end)
        changes = measure.crossings(time[inside], waves[data][inside], half, "both", data)
        clock_edges = measure.crossings(time[inside], waves[clock][inside], half, "rise", clock)
        outputs = measure.crossings(time[inside], waves[output][inside], half, "both", output)
        setup_gap, hold_gap = measure.edge_gaps(changes, clock_edges)
        setup, hold, _ = measure.stage_slack(changes, clock_edges, outputs)
        figures[f"{stage}_slack_ps"] = min(setup, hold) * 1e12
        figures[f"{stage}_gap_ps"] = min(np.min(setup_gap), np.min(hold_gap)) * 1e12
        gaps.append(figures[f"{stage}_gap_ps"])
    figures["gap_min_ps"] = min(gaps)
    return figures


def main():
    env = environment()
    transistor_check(env["SIGNOFF_NETLIST"])
    vdd = env["vdd"]
    mp0, mp1, pattern, windows, sar, search_end = stimulus(vdd)
    tstop = search_end + 0.5e-9
    lines = circuit(env, mp0, mp1, [(0.0, 0.0)], pattern, sar=sar)
    lines += control(tstop, "timing.dat", WAVES)
    cpu = run(env, "timing", lines, "sampler timing bench, four phase selections and the threshold at code 64")
    time, waves = read(os.path.join(env["SIGNOFF_DIR"], "timing.dat"), WAVES + ["i_smp", "i_dac"])

    figures = {}
    slacks = {}
    for phase in range(4):
        for name, value in measure_phase(time, waves, phase, windows, vdd).items():
            figures[f"mp{phase}_{name}"] = value
            if name.endswith("_slack_ps"):
                slacks[f"mp{phase}_{name}"] = value
    _, figures["slack_min_ps"] = measure.worst(slacks)
    figures["gap_min_ps"] = min(figures[f"mp{phase}_gap_min_ps"] for phase in range(4))
    figures["decision_errors"] = sum(figures.pop(f"mp{phase}_decision_errors") for phase in range(4))
    for phase in range(4):
        figures[f"latency{phase}"] = figures.pop(f"mp{phase}_latency")
    figures["threshold_mv"] = measure.search_result(time, waves["acc"], search_end) * 1e3

    # the history run places its pad pattern from this run's sampling delay at mon_phase 0,
    # taken from the clock buffer's input edges of the pattern windows
    _, end = segment(0)
    sclk_fall = measure.crossings(time, waves["xsmp.sclk"], vdd / 2, "fall", "sclk")
    edges = [edge for (k, _), (edge, _, _, _) in sorted(windows.items())
             if k == 0 and START + CYCLE < edge < end - PHASE_PERIOD]
    delay = measure.sampling_delay(edges, sclk_fall, PHASE_PERIOD)
    figures["history_errors"], figures["history_decisions"], history_cpu = history_run(env, delay)
    cpu += history_cpu

    inside = (time > START + CYCLE) & (time < end)
    span = time[inside][-1] - time[inside][0]
    figures["sampler_power_uw"] = -vdd * np.trapezoid(waves["i_smp"][inside], time[inside]) / span * 1e6
    figures["dac_power_uw"] = -vdd * np.trapezoid(waves["i_dac"][inside], time[inside]) / span * 1e6

    print(f"sampler_timing: schematic transistors at corner {env['SIGNOFF_CORNER']}, an ngspice run of "
          f"{tstop * 1e9:.0f} ns and a history run of {HISTORY_WINDOWS} decisions, cpu {cpu:.0f} s")
    print(f"history: each decision at code 64 on a {INNER_V * 1e3:.0f} mV symbol between {OUTER_V * 1e3:.0f} mV "
          f"symbols of the other sign that end and start {HALF_UI * 1e12:.0f} ps from the sampling edge")
    print("latency counts clk312 rising edges from the edge that launches a rail byte to the edge that "
          "captures its two decisions; the serializer's part is one cycle, because the samples of the "
          "byte launched on edge b fall in clk312 cycle b + 1")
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
