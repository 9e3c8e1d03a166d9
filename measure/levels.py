from pathlib import Path

import numpy as np

LEVELS = (-3, -1, 1, 3)
TRIM_CODES = 32
TRIM_NOMINAL = 16


class LevelError(ValueError):
    pass


def controls(msb, lsb, name="controls"):
    msb = np.asarray(msb)
    lsb = np.asarray(lsb)
    if msb.ndim != 1 or msb.shape != lsb.shape or msb.size == 0:
        raise LevelError(f"{name}: msb and lsb must be non-empty 1-d sequences of one length")
    if not (np.all(np.isin(msb, (0, 1))) and np.all(np.isin(lsb, (0, 1)))):
        raise LevelError(f"{name}: segment controls must be 0 or 1")
    return 2 * msb.astype(int) - 1, 2 * lsb.astype(int) - 1


def symbols(msb, lsb):
    m, l = controls(msb, lsb)
    return 2 * m + l


def rlm(levels):
    """Level separation mismatch ratio of IEEE 802.3 Clause 120D.3.1.2, levels -3, -1, +1, +3 in order."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,) or not np.all(np.isfinite(levels)):
        raise LevelError("rlm: expected four finite levels, -3 to +3")
    if np.any(np.diff(levels) <= 0):
        raise LevelError("rlm: levels are collapsed or out of order (" + ", ".join(f"{v:.4g}" for v in levels) + ")")
    v_m3, v_m1, v_p1, v_p3 = levels
    v_mid = (v_m3 + v_p3) / 2
    es1 = (v_m1 - v_mid) / (v_m3 - v_mid)
    es2 = (v_p1 - v_mid) / (v_p3 - v_mid)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


def fit_levels(samples, msb, lsb, pre=3, post=8):
    """Levels at symbol centre with the ISI fitted out.

    Sample n is modelled as its level plus a tap on each segment's control for
    pre symbols ahead and post symbols behind. Only samples with a whole window
    are fitted. Returns the four levels and the rms residual.
    """
    samples = np.asarray(samples, dtype=float)
    m, l = controls(msb, lsb, "fit")
    if samples.shape != m.shape:
        raise LevelError(f"fit: {samples.size} samples against {m.size} symbols")
    if not np.all(np.isfinite(samples)):
        raise LevelError("fit: samples hold nan or inf")
    level = 2 * m + l
    n = np.arange(post, samples.size - pre)
    columns = [(level[n] == value).astype(float) for value in LEVELS]
    for k in [k for k in range(-pre, post + 1) if k]:
        columns += [m[n - k], l[n - k]]
    matrix = np.array(columns).T
    if n.size < 2 * matrix.shape[1]:
        raise LevelError(f"fit: {n.size} fitted symbols are too few for {matrix.shape[1]} unknowns")
    missing = [value for value, column in zip(LEVELS, columns) if column.sum() < 4]
    if missing:
        raise LevelError(f"fit: fewer than four symbols of level {missing}")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise LevelError("fit: the pattern does not separate the levels from the taps")
    solution, *_ = np.linalg.lstsq(matrix, samples[n], rcond=None)
    residual = samples[n] - matrix @ solution
    return solution[:4], float(np.sqrt(np.mean(residual ** 2)))


def symbol_centre(time, wave, sent, first, ui):
    """Centre of symbol 0 from the zero crossings of symmetric transitions (-3 to +3, -1 to +1 and back).

    first is an estimate of the start of symbol 0 good to a quarter UI. Each crossing is
    searched within half a UI of its estimated boundary.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    sent = np.asarray(sent)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise LevelError("centre: time and wave must be 1-d arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise LevelError("centre: the trace is not finite with increasing time")
    if not np.all(np.isin(sent, LEVELS)):
        raise LevelError("centre: levels must be -3, -1, +1 or +3")
    boundaries = []
    for n in range(1, sent.size):
        if sent[n] != -sent[n - 1]:
            continue
        guess = first + n * ui
        inside = (time > guess - ui / 2) & (time < guess + ui / 2)
        if np.sum(inside) < 2:
            continue
        t, v = time[inside], wave[inside]
        if sent[n] > 0:
            index = np.flatnonzero((v[:-1] <= 0) & (v[1:] > 0))
        else:
            index = np.flatnonzero((v[:-1] >= 0) & (v[1:] < 0))
        if index.size == 1:
            k = index[0]
            boundaries.append(t[k] + (0 - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) - n * ui)
    if len(boundaries) < 4:
        raise LevelError(f"centre: only {len(boundaries)} clean symmetric transitions")
    boundaries = np.asarray(boundaries)
    if np.ptp(boundaries) > ui / 4:
        raise LevelError(f"centre: crossings spread over {1e12 * np.ptp(boundaries):.0f} ps, so the edge estimate is wrong")
    return float(boundaries.mean() + ui / 2)


def superposed(sweep_msb, sweep_lsb):
    """Level table over both trim codes from one sweep of each code with the other at nominal.

    sweep_msb[c] holds the four levels at (c, 16), sweep_lsb[c] those at (16, c).
    The two sweeps meet at (16, 16), which must agree.
    """
    sweep_msb = np.asarray(sweep_msb, dtype=float)
    sweep_lsb = np.asarray(sweep_lsb, dtype=float)
    for name, sweep in (("msb", sweep_msb), ("lsb", sweep_lsb)):
        if sweep.shape != (TRIM_CODES, 4) or not np.all(np.isfinite(sweep)):
            raise LevelError(f"table: the {name} sweep must hold four finite levels at each of {TRIM_CODES} codes")
    centre = sweep_msb[TRIM_NOMINAL]
    if np.max(np.abs(centre - sweep_lsb[TRIM_NOMINAL])) > 1e-3 * np.max(np.abs(centre)):
        raise LevelError("table: the two sweeps disagree at the nominal codes")
    return sweep_msb[:, None, :] + sweep_lsb[None, :, :] - centre


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise LevelError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise LevelError(f"{path} holds no data")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise LevelError(f"{path} is garbled: {error}") from None
    if data.shape[1] != len(header):
        raise LevelError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise LevelError(f"{path} holds nan or inf")
    found = {}
    for name in names:
        if name.lower() not in header:
            raise LevelError(f"{path} lacks {name}")
        found[name] = data[:, header.index(name.lower())]
    return found


def at_points(index, values, points):
    """Rows of a swept column at whole index values."""
    index = np.asarray(index, dtype=float)
    values = np.asarray(values, dtype=float)
    rows = []
    for point in points:
        hit = np.flatnonzero(np.abs(index - point) < 1e-6)
        if hit.size == 0:
            raise LevelError(f"sweep: no row at index {point}")
        rows.append(values[hit[-1]])
    return np.asarray(rows)


def spread_ratio(sent, static, lower, upper):
    """Distance of two levels as sent over the same distance at dc."""
    sent = np.asarray(sent, dtype=float)
    static = np.asarray(static, dtype=float)
    if sent.shape != (4,) or static.shape != (4,):
        raise LevelError("ratio: expected four levels each")
    span = static[upper] - static[lower]
    if not np.isfinite(span) or span <= 0:
        raise LevelError("ratio: the dc levels are collapsed or reversed")
    return float((sent[upper] - sent[lower]) / span)
