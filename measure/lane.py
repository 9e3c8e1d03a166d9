from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.prbs import gray_bits_of_level

UI = 400e-12
LEVELS = (-3, -1, 1, 3)


class MeasureError(ValueError):
    pass


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} does not exist")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise MeasureError(f"waveform file {path} is empty")
        rows = handle.read()
    if not rows.strip():
        raise MeasureError(f"waveform file {path} holds no data under its header")
    try:
        data = np.loadtxt(rows.splitlines(), ndmin=2)
    except ValueError as error:
        raise MeasureError(f"waveform file {path} is garbled: {error}") from None
    if data.shape[1] != len(names):
        raise MeasureError(f"waveform file {path} has {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path} holds nan or inf")
    waves = {name.lower(): data[:, k] for k, name in enumerate(names)}
    check_trace(waves[names[0].lower()])
    return waves


def check_trace(time, *waves, name="trace"):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"{name}: needs a time axis of at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time axis is not finite and strictly increasing")
    checked = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"{name}: a waveform has {wave.size} points against {time.size} times")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name}: a waveform holds nan or inf")
        checked.append(wave)
    return (time, *checked)


def check_levels(levels, name="levels"):
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasureError(f"{name}: expected a non-empty 1-d level sequence")
    if not np.all(np.isin(levels, LEVELS)):
        raise MeasureError(f"{name}: levels must be -3, -1, +1 or +3")
    return levels.astype(int)


def sample(time, wave, instants, name="sample"):
    time, wave = check_trace(time, wave, name=name)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"{name}: sampling instants {instants.min():.4g} to {instants.max():.4g} s "
                           f"fall outside the trace {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, wave)


def latency(time, wave, levels, start, ui=UI, max_delay=10e-9, step=None):
    """Delay of the received stream behind symbol n sent over [start + n ui, start + (n+1) ui)."""
    time, wave = check_trace(time, wave, name="latency")
    levels = check_levels(levels)
    step = ui / 80 if step is None else step

    # symbols that fit behind the longest delay
    count = int(np.floor((time[-1] - start - max_delay) / ui))
    count = min(count, levels.size)
    if count < 32 or start < time[0]:
        raise MeasureError(f"latency: the trace ({time[0]:.4g} to {time[-1]:.4g} s) holds too few symbols "
                           f"from {start:.4g} s with up to {max_delay:.4g} s of delay")

    per_symbol = int(round(ui / step))
    template = np.repeat(levels[:count].astype(float), per_symbol)
    template -= template.mean()
    lags = int(round(max_delay / step))
    grid = start + step * np.arange(template.size + lags)
    received = np.interp(grid, time, wave)

    # correlation at every lag by fft
    size = 1 << int(np.ceil(np.log2(grid.size + template.size)))
    spectrum = np.fft.rfft(received, size) * np.conj(np.fft.rfft(template, size))
    correlation = np.fft.irfft(spectrum, size)[:lags + 1]
    best = int(np.argmax(correlation))

    # normalised coefficient at the peak, to refuse an unrelated or inverted stream
    window = received[best:best + template.size]
    spread = np.linalg.norm(window - window.mean()) * np.linalg.norm(template)
    coefficient = correlation[best] / spread if spread > 0 else 0.0
    if coefficient < 0.5:
        raise MeasureError(f"latency: the waveform does not follow the sent levels "
                           f"(peak correlation coefficient {coefficient:.2f})")
    return best * step


@dataclass
class Eye:
    offset: float
    first: float
    ui: float
    upper: float
    mid: float
    lower: float

    @property
    def minimum(self):
        return min(self.upper, self.mid, self.lower)

    def centre(self, symbol):
        """Best sampling instant of a symbol."""
        return self.first + self.offset + np.asarray(symbol) * self.ui


def eye_heights(samples, levels):
    samples = np.asarray(samples, dtype=float)
    levels = check_levels(levels)
    if samples.shape != levels.shape:
        raise MeasureError(f"eye: {samples.size} samples against {levels.size} levels")
    missing = [level for level in LEVELS if not np.any(levels == level)]
    if missing:
        raise MeasureError(f"eye: the sent symbols hold no level {missing}")
    group = {level: samples[levels == level] for level in LEVELS}
    upper = group[3].min() - group[1].max()
    mid = group[1].min() - group[-1].max()
    lower = group[-1].min() - group[-3].max()
    return upper, mid, lower


def eye_scan(time, wave, levels, first, segment, ui=UI, step=5e-12):
    """Three eye heights at the phase whose smallest eye is largest.

    Symbol n is expected to start near first + n ui. The scan runs from a quarter UI
    before to a quarter UI after that symbol, so a centre near the edge of the
    estimate is still found with the right symbol.
    """
    time, wave = check_trace(time, wave, name="eye")
    levels = check_levels(levels)
    begin, end = segment
    if not 0 <= begin < end <= levels.size:
        raise MeasureError(f"eye: segment {begin}..{end} does not lie within {levels.size} sent symbols")
    symbols = np.arange(begin, end)
    sent = levels[begin:end]

    best = None
    for offset in np.arange(-0.25 * ui, 1.25 * ui, step):
        values = sample(time, wave, first + symbols * ui + offset, name="eye")
        heights = eye_heights(values, sent)
        if best is None or min(heights) > min(best[1]):
            best = (offset, heights)
    offset, (upper, mid, lower) = best
    return Eye(offset=offset, first=first, ui=ui, upper=upper, mid=mid, lower=lower)


@dataclass
class Decisions:
    levels: np.ndarray
    symbols: int
    symbol_errors: int
    bits: int
    bit_errors: int
    thresholds: np.ndarray


def slice_symbols(samples, sent, reference_samples, reference_levels):
    """Slice at midpoints between level means taken from a reference stretch (the preamble)."""
    samples = np.asarray(samples, dtype=float)
    sent = check_levels(sent, "sent levels")
    reference_samples = np.asarray(reference_samples, dtype=float)
    reference_levels = check_levels(reference_levels, "reference levels")
    if samples.shape != sent.shape or reference_samples.shape != reference_levels.shape:
        raise MeasureError("slice: samples and levels differ in length")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(reference_samples))):
        raise MeasureError("slice: samples hold nan or inf")
    missing = [level for level in LEVELS if not np.any(reference_levels == level)]
    if missing:
        raise MeasureError(f"slice: the reference stretch holds no level {missing}")

    means = np.array([reference_samples[reference_levels == level].mean() for level in LEVELS])
    thresholds = (means[:-1] + means[1:]) / 2

    # an out-of-order level shows up as errors, not as a failure
    index = (samples[:, None] > thresholds[None, :]).sum(axis=1)
    decided = np.asarray(LEVELS)[index]
    sent_bits = np.stack(gray_bits_of_level(sent))
    decided_bits = np.stack(gray_bits_of_level(decided))
    return Decisions(levels=decided, symbols=sent.size, symbol_errors=int(np.sum(decided != sent)),
                     bits=2 * sent.size, bit_errors=int(np.sum(decided_bits != sent_bits)), thresholds=thresholds)


def common_mode(time, positive, negative, instants):
    """Lowest and highest (v+ + v-)/2 at the given instants."""
    time, positive, negative = check_trace(time, positive, negative, name="common mode")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("common mode: no sampling instant given")
    values = sample(time, (positive + negative) / 2, instants, name="common mode")
    return values.min(), values.max()


def supply_energy(time, charge, vdd, start, stop):
    """Energy drawn over [start, stop] from the cumulative charge delivered by one supply."""
    time, charge = check_trace(time, charge, name="energy")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"energy: window {start:.4g} to {stop:.4g} s is empty or outside the trace")
    if not vdd > 0:
        raise MeasureError(f"energy: supply voltage must be positive, got {vdd}")
    delivered = np.interp(stop, time, charge) - np.interp(start, time, charge)
    return vdd * delivered


def edges(time, wave, threshold, rising=True):
    """Crossing times of a threshold, linearly interpolated."""
    time, wave = check_trace(time, wave, name="edges")
    above = wave > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ui_centre(time, wave, levels, eye, segment):
    """Time of the centre of symbol 0's UI, from the zero crossings of symmetric transitions.

    Only -3 to +3, -1 to +1 and their reverses are used, because they cross zero
    exactly at the UI boundary. Each crossing is searched between the best sampling
    instants of the two symbols, and the boundaries are averaged on the circle.
    """
    time, wave = check_trace(time, wave, name="ui centre")
    levels = check_levels(levels)
    begin, end = segment
    boundaries = []
    for n in range(max(begin, 1), end):
        if levels[n] != -levels[n - 1]:
            continue
        left, right = eye.centre(n - 1), eye.centre(n)
        inside = (time > left) & (time < right)
        crossings = edges(time[inside], wave[inside], 0.0, rising=levels[n] > 0) if np.sum(inside) > 1 else []
        if len(crossings) == 1:
            boundaries.append(crossings[0] - n * eye.ui)
    if len(boundaries) < 4:
        raise MeasureError(f"ui centre: only {len(boundaries)} clean symmetric transitions in the segment")
    # symbol 0 starts within the UI before its best sampling instant
    earliest = eye.centre(0) - eye.ui / 2
    phase = 2 * np.pi * (np.asarray(boundaries) - earliest) / eye.ui
    mean = np.angle(np.mean(np.exp(1j * phase))) / (2 * np.pi) * eye.ui
    return earliest + mean + eye.ui / 2


@dataclass
class Monitor:
    decisions: int
    errors: int
    latency: int


def monitor_check(time, decision0, decision1, clock, vdd, sent, first_edge, segment, phase=0, align_from=0,
                  cycle=3.2e-9, latencies=range(1, 9)):
    """Two-bit monitor decisions taken on rising clock edges, against the MSBs of the rail bytes.

    Rail byte b is launched on clock edge b (first_edge + b cycle) and holds symbols 8b to 8b+7.
    The edge b + latency carries the MSB of symbol 8b + phase on decision0 and of 8b + phase + 4 on
    decision1. The latency is chosen on every byte from symbol align_from on, because a few bytes
    alone can match a wrong latency by chance; errors are counted over the segment.
    """
    time, decision0, decision1, clock = check_trace(time, decision0, decision1, clock, name="monitor")
    sent = check_levels(sent)
    if phase not in range(4):
        raise MeasureError(f"monitor: phase {phase} is not 0 to 3")
    capture = edges(time, clock, vdd / 2)
    if capture.size == 0:
        raise MeasureError("monitor: the clock has no rising edge")
    index = np.round((capture - first_edge) / cycle).astype(int)
    taken0 = sample(time, decision0, capture, name="monitor") > vdd / 2
    taken1 = sample(time, decision1, capture, name="monitor") > vdd / 2
    msb = sent > 0
    begin, end = segment

    def compare(latency, low):
        first = 8 * (index - latency) + phase
        inside = (first >= max(low, 0)) & (first + 4 < end)
        wrong = np.sum(taken0[inside] != msb[first[inside]]) + np.sum(taken1[inside] != msb[first[inside] + 4])
        return int(np.sum(inside)), int(wrong)

    best = None
    for latency in latencies:
        count, wrong = compare(latency, align_from)
        if count == 0:
            continue
        if best is None or wrong / count < best[0]:
            best = (wrong / count, latency)
    if best is None:
        raise MeasureError("monitor: no clock edge falls where a segment decision can be")
    count, wrong = compare(best[1], begin)
    return Monitor(decisions=2 * count, errors=wrong, latency=best[1])


def sample_instant(clock_edges, centre, window, ui=UI):
    """Mean offset of the sampling edges from the UI centre (centre + n ui), within +-ui/2.

    The offsets are averaged on the circle, so edges that straddle the wrap point
    do not average to zero.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    start, stop = window
    inside = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if inside.size == 0:
        raise MeasureError("sample instant: no sampler clock edge in the segment")
    phase = 2 * np.pi * (inside - centre) / ui
    mean = np.angle(np.mean(np.exp(1j * phase)))
    return mean / (2 * np.pi) * ui


def fitted_levels(samples, levels, pre=3, post=8):
    """Level means at symbol centre with the intersymbol interference fitted out.

    Least squares of sample n = mean of its level + sum of h[j] * level[n - j] over the
    pre-cursors (j < 0) and post-cursors (j > 0). Symbols whose neighbours run off the
    stream are left out.
    """
    samples = np.asarray(samples, dtype=float)
    levels = check_levels(levels)
    if samples.shape != levels.shape:
        raise MeasureError(f"fitted levels: {samples.size} samples against {levels.size} levels")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("fitted levels: samples hold nan or inf")
    rows = np.arange(post, levels.size - pre)
    if rows.size < 4 * (4 + pre + post):
        raise MeasureError(f"fitted levels: {rows.size} usable symbols are too few for {4 + pre + post} unknowns")

    columns = [(levels[rows] == level).astype(float) for level in LEVELS]
    columns += [levels[rows - shift].astype(float) for shift in range(-pre, post + 1) if shift]
    matrix = np.stack(columns, axis=1)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("fitted levels: the symbols do not separate the levels from their neighbours")
    solution = np.linalg.lstsq(matrix, samples[rows], rcond=None)[0]
    return solution[:4]

