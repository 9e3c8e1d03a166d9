import numpy as np


def trace(time, values, name="trace", strict=True):
    """A sampled waveform as float arrays, after checking that it can be measured."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"{name}: time and values must be 1-d arrays of the same length, got shapes {time.shape} and {values.shape}")
    if time.size < 2:
        raise ValueError(f"{name}: needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: holds nan or inf")
    steps = np.diff(time)
    if np.any(steps < 0) or strict and np.any(steps == 0):
        raise ValueError(f"{name}: time must be increasing")
    return time, values


def crossings(time, values, level, direction="both", name="trace", strict=True):
    """Times at which values cross level ("rise", "fall" or "both"), linearly interpolated."""
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"{name}: direction must be rise, fall or both, got {direction!r}")
    time, values = trace(time, values, name, strict)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
