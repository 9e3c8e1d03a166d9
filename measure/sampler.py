import numpy as np

from measure.waveform import crossings, trace


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name}: expected a 1-d list of times")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: times hold nan or inf")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: times must rise strictly")
    return values


def edge_gaps(data_changes, clock_edges):
    """For each clock edge that has a data change on both sides, the time
    from the last change before it (setup side) and to the first change
    after it (hold side)."""
    data = _times(data_changes, "data changes")
    clock = _times(clock_edges, "clock edges")
    if data.size < 2:
        raise ValueError("data changes: need at least two changes to bracket a clock edge")
    before = np.searchsorted(data, clock, side="right") - 1
    after = before + 1
    inside = (before >= 0) & (after < data.size)
    if not np.any(inside):
        raise ValueError("clock edges: no edge lies between two data changes")
    setup = clock[inside] - data[before[inside]]
    hold = data[after[inside]] - clock[inside]
    return setup, hold


def delays(starts, ends):
    """Time from each start to the first end after it, for starts that have one."""
    starts = _times(starts, "starts")
    ends = _times(ends, "ends")
    after = np.searchsorted(ends, starts, side="right")
    have = after < ends.size
    if not np.any(have):
        raise ValueError("delays: no end follows any start")
    return ends[after[have]] - starts[have]


def stage_slack(data_changes, clock_edges, output_changes):
    """Setup and hold slack of one flip-flop stage, in the units given.

    The stage's clock-to-output delay is charged against both sides. For a
    static master-slave flip-flop it bounds the setup time (pass gate and
    master inverter) and the hold time (local clock inverters) from above.
    Returns (setup_slack, hold_slack, clock_to_output).
    """
    setup, hold = edge_gaps(data_changes, clock_edges)
    clock = _times(clock_edges, "clock edges")
    if clock.size < 2:
        raise ValueError("stage: need at least two clock edges")
    to_output = delays(clock, output_changes)
    to_output = to_output[to_output < np.min(np.diff(clock))]
    if to_output.size == 0:
        raise ValueError("stage: no output change within one clock period of an edge")
    clock_to_output = float(np.max(to_output))
    return float(np.min(setup)) - clock_to_output, float(np.min(hold)) - clock_to_output, clock_to_output


def worst(figures):
    """Name and value of the smallest figure in a mapping."""
    if not figures:
        raise ValueError("worst: no figures given")
    values = {}
    for name, value in figures.items():
        value = float(value)
        if not np.isfinite(value):
            raise ValueError(f"worst: figure {name} is not finite")
        values[name] = value
    name = min(values, key=values.get)
    return name, values[name]


def threshold(inputs, decisions):
    """Input at which the decisions flip from 0 to 1.

    The threshold is the middle of the interval where a step placed there
    disagrees with the fewest decisions. Decisions that fall as the input
    rises are an error, because they mean a swapped input or output.
    """
    x = np.asarray(inputs, dtype=float)
    d = np.asarray(decisions)
    if x.ndim != 1 or x.shape != d.shape:
        raise ValueError("threshold: inputs and decisions must be 1-d and of the same length")
    if x.size < 4:
        raise ValueError("threshold: too few decisions")
    if not np.all(np.isfinite(x)):
        raise ValueError("threshold: inputs hold nan or inf")
    if not np.all((d == 0) | (d == 1)):
        raise ValueError("threshold: decisions must be 0 or 1")
    d = d.astype(int)
    if d.min() == d.max():
        raise ValueError(f"threshold: every decision is {d[0]}, the input never crossed the threshold")

    order = np.argsort(x, kind="stable")
    x, d = x[order], d[order]
    if np.mean(d[: x.size // 4]) > np.mean(d[-(x.size // 4):]):
        raise ValueError("threshold: decisions fall as the input rises, the sign is swapped")

    # errors of a step between sorted points i-1 and i: ones below plus zeros from i on
    ones_below = np.concatenate(([0], np.cumsum(d)))
    zeros_above = np.concatenate((np.cumsum((1 - d)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = np.nonzero(errors == errors.min())[0]
    lower = x[max(best[0] - 1, 0)]
    upper = x[min(best[-1], x.size - 1)]
    return 0.5 * (lower + upper)


def latency(captured, expected, candidates):
    """Capture delay, in clock edges, at which two-bit decisions match the bytes that made them.

    captured maps an edge index m to the pair (mon_dec0, mon_dec1) taken on it, and expected
    maps a byte index b to the pair its positions should give. Candidate delay d pairs edge b + d
    with byte b. Returns (best delay, its errors, compared pairs, errors of the runner-up). A delay
    that compares fewer than two pairs does not compete; no competing delay, or a runner-up that
    matches as well as the best, is an error.
    """
    if not captured or not expected:
        raise ValueError("latency: no captured or no expected decisions")
    for name, table in (("captured", captured), ("expected", expected)):
        for key, pair in table.items():
            if len(pair) != 2 or any(bit not in (0, 1) for bit in pair):
                raise ValueError(f"latency: {name} entry {key} is not a pair of 0 or 1 bits")
    results = []
    for delay in candidates:
        pairs = [(captured[b + delay], expected[b]) for b in expected if b + delay in captured]
        if len(pairs) < 2:
            continue
        errors = sum(int(got[0] != want[0]) + int(got[1] != want[1]) for got, want in pairs)
        results.append((errors, -len(pairs), delay))
    if not results:
        raise ValueError("latency: no candidate delay compares two or more bytes")
    results.sort()
    errors, count, delay = results[0]
    runner_up = results[1][0] if len(results) > 1 else None
    if runner_up is not None and runner_up <= errors:
        raise ValueError(f"latency: delays {delay} and {results[1][2]} match equally well ({errors} errors)")
    return delay, errors, -count, runner_up


def search_result(time, trace, after):
    """Value of a search register once its last window has closed."""
    time, trace = trace_checked(time, trace)
    if not time[0] < after <= time[-1]:
        raise ValueError(f"search result: {after:.4g} s lies outside the trace")
    return float(np.interp(after, time, trace))


def trace_checked(time, values):
    return trace(time, values, "search register", strict=False)


def sampling_delay(edges, samples, period):
    """Median time from each clock edge to the first sampling edge after it, within one period."""
    found = delays(edges, samples)
    if np.any(found >= period):
        raise ValueError(f"sampling delay: a sampling edge lies {np.max(found):.4g} s after its clock edge, "
                         f"a period or more")
    return float(np.median(found))


def wrong_decisions(time, decided, samples, windows, level, settle):
    """Wrong decisions and decisions read, one a window.

    windows is a list of (begin, end, value): exactly one sampling edge must fall in [begin, end),
    and the decision is decided(edge + settle) > level, which must equal value (True for 1).
    """
    time, decided = trace(time, decided, "decision", strict=False)
    samples = _times(samples, "sampling edges")
    if not windows:
        raise ValueError("decisions: no windows given")
    wrong = 0
    for begin, end, value in windows:
        inside = samples[(samples >= begin) & (samples < end)]
        if inside.size != 1:
            raise ValueError(f"decisions: {inside.size} sampling edges in the window at {begin:.4g} s")
        at = inside[0] + settle
        if at > time[-1]:
            raise ValueError(f"decisions: the decision at {inside[0]:.4g} s is read after the trace ends")
        wrong += int((np.interp(at, time, decided) > level) != bool(value))
    return wrong, len(windows)


def _rail_level(vdd, rail, name):
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"{name}: vdd must be a positive number, got {vdd}")
    if rail not in ("high", "low"):
        raise ValueError(f"{name}: rail must be 'high' or 'low', got {rail!r}")
    return vdd, (vdd if rail == "high" else 0.0)


def rail_distance(time, values, vdd, rail, at, name="node"):
    """Distance of a node from its rail ("high" for vdd, "low" for ground) at time at, a fraction of vdd."""
    vdd, level = _rail_level(vdd, rail, name)
    time, values = trace(time, values, name, strict=False)
    at = float(at)
    if not (np.isfinite(at) and time[0] <= at <= time[-1]):
        raise ValueError(f"{name}: {at:.4g} s lies outside the trace")
    return abs(float(np.interp(at, time, values)) - level) / vdd


def rails_settled(time, nodes, vdd, at, tolerance=0.01):
    """Distance from its rail of each node at time at, a fraction of vdd; a node off by more than tolerance fails.

    nodes maps a name to (values, rail), rail "high" or "low". Returns the distances by name.
    """
    if not nodes:
        raise ValueError("rails: no nodes given")
    if not (np.isfinite(tolerance) and 0 < tolerance < 1):
        raise ValueError(f"rails: tolerance must lie between 0 and 1, got {tolerance}")
    distances = {}
    for name, entry in nodes.items():
        if len(entry) != 2:
            raise ValueError(f"rails: {name} needs (values, rail)")
        values, rail = entry
        distances[name] = rail_distance(time, values, vdd, rail, at, name)
    off = {name: d for name, d in distances.items() if d > tolerance}
    if off:
        listed = ", ".join(f"{name} {100 * d:.2f} %" for name, d in off.items())
        raise ValueError(f"rails: at {at * 1e9:.3f} ns {listed} of vdd from its rail, more than {100 * tolerance:g} %")
    return distances


def rail_settle_time(time, values, vdd, rail, start, tolerance=0.01, name="node"):
    """Time from start until a node comes within tolerance of its rail and stays there to the trace's end."""
    vdd, level = _rail_level(vdd, rail, name)
    time, values = trace(time, values, name, strict=False)
    start = float(start)
    if not (np.isfinite(start) and time[0] <= start < time[-1]):
        raise ValueError(f"{name}: start {start:.4g} s lies outside the trace")
    after = time >= start
    t, v = np.concatenate(([start], time[after])), np.concatenate(([np.interp(start, time, values)], values[after]))
    off = np.abs(v - level) > tolerance * vdd
    if off[-1]:
        raise ValueError(f"{name}: not within {100 * tolerance:g} % of its rail by the end of the trace")
    if not np.any(off):
        return 0.0
    last = np.flatnonzero(off)[-1]
    # the crossing of the tolerance band between the last sample outside it and the first inside
    target = level + np.sign(v[last] - level) * tolerance * vdd
    crossing = t[last] + (target - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(crossing - start)


def known_offset_error(reference, shifted, added):
    """How far a search missed the move that a known offset added at its input must give.

    The searches find the differential that the bench adds at the pads where the latch flips,
    so an offset added at the pads as well moves the result by minus that offset. reference
    and shifted are the results without and with the added offset, all in one unit.
    """
    values = np.array([reference, shifted, added], dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise ValueError(f"known offset: results and offset must be finite numbers, "
                         f"got {reference}, {shifted}, {added}")
    if added == 0:
        raise ValueError("known offset: an added offset of zero checks nothing")
    return float(abs((shifted - reference) + added))


def sampled_move(time, values, samples, begin, end, name="node"):
    """Largest minus smallest value of a node at the sampling edges from begin to end.

    The comparator kicks its input nodes in every period, so the node is read at the sampling
    edges, where the decisions take it. Returns (move, values at those edges).
    """
    time, values = trace(time, values, name, strict=False)
    samples = _times(samples, f"{name}: sampling edges")
    begin, end = float(begin), float(end)
    if not (np.isfinite(begin) and np.isfinite(end) and begin < end):
        raise ValueError(f"{name}: the interval {begin:.4g} to {end:.4g} s is empty")
    if begin < time[0] or end > time[-1]:
        raise ValueError(f"{name}: the interval {begin:.4g} to {end:.4g} s lies outside the trace")
    inside = samples[(samples >= begin) & (samples <= end)]
    if inside.size < 2:
        raise ValueError(f"{name}: {inside.size} sampling edges from {begin:.4g} to {end:.4g} s, two or more needed")
    read = np.interp(inside, time, values)
    return float(read.max() - read.min()), read


def sampled_settle_time(time, values, samples, start, tolerance, final_count=20, name="node"):
    """Time from start until a node, read at the sampling edges, stays within tolerance of its final value.

    The final value is the mean of the last final_count readings, which must themselves lie within
    tolerance / 4 of it, else the node has not settled by the end of the trace. Returns (time, final).
    """
    time, values = trace(time, values, name, strict=False)
    samples = _times(samples, f"{name}: sampling edges")
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"{name}: tolerance must be a positive number, got {tolerance}")
    start = float(start)
    if not (np.isfinite(start) and time[0] <= start < time[-1]):
        raise ValueError(f"{name}: start {start:.4g} s lies outside the trace")
    after = samples[(samples > start) & (samples <= time[-1])]
    if after.size < final_count + 1:
        raise ValueError(f"{name}: {after.size} sampling edges after the start, more than {final_count} needed")
    read = np.interp(after, time, values)
    final = float(np.mean(read[-final_count:]))
    if np.max(np.abs(read[-final_count:] - final)) > tolerance / 4:
        raise ValueError(f"{name}: still moving over its last {final_count} sampling edges "
                         f"(a spread of {np.ptp(read[-final_count:]):.4g})")
    off = np.flatnonzero(np.abs(read - final) > tolerance)
    if off.size == 0:
        return 0.0, final
    if off[-1] >= read.size - final_count:
        raise ValueError(f"{name}: outside the tolerance within its last {final_count} sampling edges")
    return float(after[off[-1] + 1] - start), final
