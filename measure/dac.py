import re

import numpy as np

from measure.waveform import trace

WORD_CLOCK = 6.4e-9


def package_constant(text, name):
    """Whole-number value of a localparam in a SystemVerilog package's text."""
    found = re.findall(rf"\blocalparam\b[^;]*\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
    if not found:
        raise ValueError(f"the package holds no localparam {name} set to a whole number")
    if len(found) > 1:
        raise ValueError(f"the package sets {name} {len(found)} times")
    return int(found[0])


def settle_window(text, name):
    """Settle window in seconds: the package's word count under name times the word clock."""
    words = package_constant(text, name)
    if words <= 0:
        raise ValueError(f"{name} is {words}, not a positive number of word clocks")
    return words * WORD_CLOCK


def sliding_mean(time, values, period):
    """Mean of values over [t - period, t] at every sample time t that has a full period behind it.

    Returns those times and means. A kickback ripple that repeats each period drops out of the mean.
    """
    time, values = trace(time, values, "threshold", strict=False)
    if not period > 0:
        raise ValueError("sliding mean: the period must be positive")
    if time[-1] - time[0] < period:
        raise ValueError("sliding mean: the trace is shorter than one period")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    keep = time >= time[0] + period
    ends = time[keep]
    return ends, (area[keep] - np.interp(ends - period, time, area)) / period


def settle_time(time, values, change, final, tolerance, period, end=None):
    """Time from change until the sliding mean over period stays within tolerance of final.

    A step smaller than the tolerance counts from its last excursion outside the band, and 0 if
    it has none. The mean must lie at least a quarter of the tolerance from final before the
    change, so a step that never happened fails, and it must be inside the band at the end of the
    record (or at end), so a trace that has not settled fails. The mean lags the threshold by half
    a period, so the figure errs on the long side.
    """
    if not tolerance > 0:
        raise ValueError("settle time: the tolerance must be positive")
    ends, means = sliding_mean(time, values, period)
    stop = ends[-1] if end is None else end
    if not ends[0] <= change < stop <= ends[-1]:
        raise ValueError(f"settle time: the change at {change:.4g} s and the end at {stop:.4g} s do not lie "
                         f"inside the record from {ends[0]:.4g} to {ends[-1]:.4g} s")
    before = np.interp(change, ends, means)
    if abs(before - final) <= tolerance / 4:
        raise ValueError(f"settle time: the threshold before the change ({before:.4g}) already lies within "
                         f"{tolerance / 4:.4g} of its final value ({final:.4g}), so no step was seen")
    inside = (ends >= change) & (ends <= stop)
    times, errors = ends[inside], np.abs(means[inside] - final)
    if errors[-1] > tolerance:
        raise ValueError(f"settle time: the threshold is still {means[inside][-1] - final:+.4g} from its final "
                         f"value at {stop:.4g} s")
    outside = np.flatnonzero(errors > tolerance)
    if outside.size == 0:
        return float(times[0] - change)

    # the band's edge is crossed between the last sample outside it and the next
    last = outside[-1]
    t0, t1, e0, e1 = times[last], times[last + 1], errors[last], errors[last + 1]
    return float(t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0) - change)


def margin(window, settles):
    """Window less the longest settle time, and the name of that settle."""
    if not settles:
        raise ValueError("margin: no settle times given")
    for name, value in settles.items():
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"margin: settle time {name} is {value}")
    name = max(settles, key=settles.get)
    return name, window - settles[name]


def threshold_error(dac, flips, codes, zero=64):
    """Sampler threshold less what the model takes at each code, and the code of the largest.

    dac and flips map codes to the DAC's output and to the pad differential at which the
    sampler flips. The model takes the DAC's output plus the offset found at the zero code.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("threshold error: no codes given")
    for code in codes + [zero]:
        for name, values in (("DAC output", dac), ("sampler threshold", flips)):
            if code not in values:
                raise ValueError(f"threshold error: no {name} at code {code}")
            if not np.isfinite(float(values[code])):
                raise ValueError(f"threshold error: the {name} at code {code} is {values[code]}")
    offset = float(flips[zero]) - float(dac[zero])
    errors = {code: float(flips[code]) - float(dac[code]) - offset for code in codes}
    worst = max(codes, key=lambda code: abs(errors[code]))
    return errors, worst


def common_mode_drift(time, positive, negative, decision, period, periods=4):
    """Change of the common mode (positive + negative) / 2, averaged over a period, before decision.

    Returns the mean over the period that ends at decision less the mean over the period that
    ends periods earlier, in volts. A ripple that repeats each period drops out of both means.
    """
    time, positive = trace(time, positive, "positive", strict=False)
    _, negative = trace(time, negative, "negative", strict=False)
    if not (isinstance(periods, int) and periods > 0):
        raise ValueError(f"common-mode drift: the span must be a positive whole number of periods, not {periods}")
    if not period > 0:
        raise ValueError("common-mode drift: the period must be positive")
    earliest = decision - (periods + 1) * period
    if not (np.isfinite(decision) and time[0] <= earliest and decision <= time[-1]):
        raise ValueError(f"common-mode drift: the record from {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                         f"{periods + 1} periods before the decision at {decision:.4g} s")
    ends, means = sliding_mean(time, (positive + negative) / 2, period)
    return float(np.interp(decision, ends, means) - np.interp(decision - periods * period, ends, means))


def worst_drift(drifts):
    """Key and value of the drift with the largest magnitude, sign kept."""
    if not drifts:
        raise ValueError("worst drift: no drifts given")
    for name, value in drifts.items():
        if not np.isfinite(float(value)):
            raise ValueError(f"worst drift: the drift of {name} is {value}")
    name = max(drifts, key=lambda key: abs(float(drifts[key])))
    return name, float(drifts[name])
