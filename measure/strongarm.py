import numpy as np

from measure.waveform import crossings, trace


def decision(time, outp, outn, edge, window_end, vdd):
    """The comparator's decision after one sampling edge.

    Returns (sign, separation, delay): sign +1 when outp ends high, the outputs' separation at the end
    of the window in volts, and the time from the edge to the rising output's mid-supply crossing
    (nan when it does not cross inside the window).
    """
    time, outp = trace(time, outp, "outp")
    _, outn = trace(time, outn, "outn")
    if not edge < window_end or edge < time[0] or window_end > time[-1]:
        raise ValueError(f"window {edge:.4g} to {window_end:.4g} s lies outside the trace")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    high = np.interp(window_end, time, outp)
    low = np.interp(window_end, time, outn)
    sign = 1 if high > low else -1
    rising = outp if sign > 0 else outn
    inside = (time >= edge) & (time <= window_end)
    span = np.nonzero(inside)[0]
    first, last = max(span[0] - 1, 0), min(span[-1] + 1, time.size - 1)
    up = crossings(time[first:last + 1], rising[first:last + 1], vdd / 2, "rise")
    up = up[(up > edge) & (up <= window_end)]
    delay = up[0] - edge if up.size else float("nan")
    return sign, abs(high - low), delay


def aperture(delays, correct):
    """The shortest time after the sampling edge that the pads must hold a symbol.

    delays: times after the edge at which the pads step to the other sign; correct: whether each
    decision took the held symbol. Returns the smallest delay from which every longer hold decides
    right. Fails when the longest hold still decides wrong or when no hold decides wrong, because
    then the figure lies outside the delays tried.
    """
    delays = np.asarray(delays, dtype=float)
    correct = np.asarray(correct, dtype=bool)
    if delays.ndim != 1 or delays.shape != correct.shape or delays.size < 2:
        raise ValueError("delays and correct must be 1-d and of the same length, at least two")
    if not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise ValueError("delays must be finite and rise strictly")
    if not correct[-1]:
        raise ValueError("the longest hold still decides wrong")
    if correct.all():
        raise ValueError("every hold decides right, so the aperture lies before the first delay")
    wrong = np.nonzero(~correct)[0][-1]
    return delays[wrong + 1]


def peak_deviation(time, values, reference, begin, end):
    """Largest absolute difference of values from reference (a number or a trace) between begin and end."""
    time, values = trace(time, values, "values")
    reference = np.broadcast_to(np.asarray(reference, dtype=float), values.shape)
    if not np.all(np.isfinite(reference)):
        raise ValueError("reference holds nan or inf")
    inside = (time >= begin) & (time <= end)
    if not inside.any():
        raise ValueError(f"no samples between {begin:.4g} and {end:.4g} s")
    return float(np.max(np.abs(values[inside] - reference[inside])))


def worst(values):
    """The value of largest magnitude, with its sign. Fails on an empty list or a nan."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("needs a 1-d list of at least one value")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold nan or inf")
    return float(values[np.argmax(np.abs(values))])
