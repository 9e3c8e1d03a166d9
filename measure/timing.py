import numpy

from measure.waveform import crossings as _crossings, trace


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file as (time, [trace, ...]) for count traces."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise ValueError(f"{path} has shape {table.shape}, expected {2 * count} columns")
    time = table[:, 0]
    for k in range(1, count):
        if not numpy.allclose(table[:, 2 * k], time):
            raise ValueError(f"{path} has traces on different time points")
    traces = [trace(time, table[:, 2 * k + 1], strict=False)[1] for k in range(count)]
    return time, traces


def crossings(time, values, level, direction="both"):
    return _crossings(time, values, level, direction, strict=False)


def setup_hold_slacks(clock_edges, data_edges, period, setup, hold, start, stop):
    """Setup and hold slack at every clock edge in [start, stop].

    Setup slack is the time from the last data change within one period before the
    clock edge, less the setup time. Hold slack is the time to the first data change
    within one period after it, less the hold time. An edge without such a change
    contributes nothing to that side.
    """
    clock_edges = numpy.asarray(clock_edges, dtype=float)
    data_edges = numpy.sort(numpy.asarray(data_edges, dtype=float))
    if period <= 0:
        raise ValueError("period must be positive")
    setups, holds = [], []
    for edge in clock_edges[(clock_edges >= start) & (clock_edges <= stop)]:
        before = data_edges[(data_edges <= edge) & (data_edges > edge - period)]
        after = data_edges[(data_edges > edge) & (data_edges <= edge + period)]
        if before.size:
            setups.append(edge - before[-1] - setup)
        if after.size:
            holds.append(after[0] - edge - hold)
    return numpy.array(setups), numpy.array(holds)


def edge_slacks(clock_edges, data_edges, period, setup, hold):
    """Setup and hold slack at each clock edge as two arrays in clock order, nan where no data
    change lies within one period on that side."""
    clock_edges = numpy.asarray(clock_edges, dtype=float)
    setups, holds = numpy.full(clock_edges.size, numpy.nan), numpy.full(clock_edges.size, numpy.nan)
    for n, edge in enumerate(clock_edges):
        setup_slack, hold_slack = setup_hold_slacks([edge], data_edges, period, setup, hold, edge, edge)
        if setup_slack.size:
            setups[n] = setup_slack[0]
        if hold_slack.size:
            holds[n] = hold_slack[0]
    return setups, holds


def worst(values, name):
    values = numpy.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError(f"no value for {name}")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return float(values.min())


def sample_bits(time, values, at, threshold):
    time, values = trace(time, values, strict=False)
    at = numpy.asarray(at, dtype=float)
    if at.size == 0:
        raise ValueError("no sampling instant")
    if at.min() < time[0] or at.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the trace")
    return (numpy.interp(at, time, values) > threshold).astype(int)


def order_errors(received, expected):
    received = numpy.asarray(received)
    expected = numpy.asarray(expected)
    if received.size == 0 or received.shape != expected.shape:
        raise ValueError(f"received {received.shape} and expected {expected.shape} symbols differ")
    return int(numpy.count_nonzero(received != expected))


class Bisection:
    """Smallest passing value between a failing low end and a passing high end."""

    def __init__(self, low, high):
        if not low < high:
            raise ValueError("low end must lie below high end")
        self.low = low
        self.high = high
        self.outcomes = set()

    def probe(self):
        return 0.5 * (self.low + self.high)

    def update(self, value, passed):
        if not self.low < value < self.high:
            raise ValueError(f"probe {value} outside ({self.low}, {self.high})")
        if passed:
            self.high = value
        else:
            self.low = value
        self.outcomes.add(bool(passed))

    def bracketed(self):
        """Whether probes both passed and failed; the ends themselves are never probed."""
        return self.outcomes == {True, False}


def pushout_offset(failing, passing, limit):
    """Offset at which the push-out reaches limit, from a failing and a passing probe, each (offset, push-out).

    Push-out is clock to output over its value with ample margin. Above 1 it grows about exponentially
    as the offset shrinks, so the probes are joined in log(push-out - 1). Where the passing push-out is
    not above 1 they are joined linearly, which errs toward the passing side on a convex curve. A
    failing probe without a push-out (a missed capture) gives the passing offset.
    """
    (low, low_pushout), (high, high_pushout) = failing, passing
    if not low < high:
        raise ValueError("the failing probe must lie below the passing one")
    if high_pushout is None or not (numpy.isfinite(high_pushout) and high_pushout <= limit):
        raise ValueError(f"the passing probe has push-out {high_pushout}, above {limit}")
    if low_pushout is None or not numpy.isfinite(low_pushout):
        return high
    if low_pushout <= limit:
        raise ValueError(f"the failing probe has push-out {low_pushout}, within {limit}")
    if high_pushout > 1:
        low_value, high_value, target = numpy.log([low_pushout - 1, high_pushout - 1, limit - 1])
    else:
        low_value, high_value, target = low_pushout, high_pushout, limit
    return float(low + (high - low) * (low_value - target) / (low_value - high_value))


def duty_cycle(rises, falls):
    """Mean fraction of the period for which the clock is high, from its rising and falling edges."""
    rises = numpy.sort(numpy.asarray(rises, dtype=float))
    falls = numpy.sort(numpy.asarray(falls, dtype=float))
    if rises.size < 2:
        raise ValueError("duty cycle needs at least two rising edges")
    fractions = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between rising edges at {start} and {stop}")
        fractions.append((inside[0] - start) / (stop - start))
    return float(numpy.mean(fractions))


def transition_times(time, values, low, high, direction):
    """Time from low to high level on each rising edge, or from high to low on each falling edge."""
    if not low < high:
        raise ValueError("low level must lie below high level")
    if direction == "rise":
        starts, stops = crossings(time, values, low, "rise"), crossings(time, values, high, "rise")
    elif direction == "fall":
        starts, stops = crossings(time, values, high, "fall"), crossings(time, values, low, "fall")
    else:
        raise ValueError(f"unknown direction {direction!r}")
    result = []
    for start in starts:
        after = stops[stops > start]
        if after.size:
            result.append(after[0] - start)
    return numpy.array(result)
