import json
import math
from pathlib import Path

import numpy as np

LEVELS = (-3, -1, 1, 3)
JITTER_REACH = 10.0
SPLIT = 8
TARGET_LOG10 = -12.0
TAIL_SHARE = 1e-3
ERFC_FIT = (-1.26551223, 1.00002368, 0.37409196, 0.09678418, -0.18628806, 0.27886807, -1.13520398, 1.48851587,
            -0.82215223, 0.17087277)


class BathtubError(ValueError):
    pass


def log_q(x):
    """Natural log of the Gaussian tail probability Q(x), element by element."""
    x = np.asarray(x, dtype=float)
    shape = x.shape
    x = x.ravel()
    z = np.abs(x) / math.sqrt(2)
    t = 1 / (1 + z / 2)

    # chebyshev fit of erfc (Numerical Recipes, section 6.2), fractional error below 1.2e-7 at every z
    poly = np.full_like(t, ERFC_FIT[-1])
    for coefficient in ERFC_FIT[-2::-1]:
        poly *= t
        poly += coefficient
    with np.errstate(divide="ignore"):
        value = np.log(t)
    value -= z * z
    value += poly - math.log(2)
    negative = x < 0
    value[negative] = np.log1p(-np.exp(value[negative]))
    return value.reshape(shape)[()]


def jitter_step(jitter_ps, dt_ps):
    """Split of the grid step for the jitter nodes, at least SPLIT and at most a quarter sigma a node."""
    if not (math.isfinite(jitter_ps) and jitter_ps >= 0 and math.isfinite(dt_ps) and dt_ps > 0):
        raise BathtubError("jitter must be finite and not negative, and the grid step positive")
    return 1 if jitter_ps == 0 else max(SPLIT, math.ceil(4 * dt_ps / jitter_ps))


def jitter_weights(steps, split, jitter_ps, dt_ps):
    """log w_k of the Gaussian at offsets of steps / split grid steps; summed over every k they make 1."""
    if jitter_ps == 0:
        return np.where(steps == 0, 0.0, -np.inf)
    node_ps = dt_ps / split
    tau = steps * node_ps
    return math.log(node_ps / (jitter_ps * math.sqrt(2 * math.pi))) - tau ** 2 / (2 * jitter_ps ** 2)


def slicing_thresholds(values, levels):
    """Midpoints between the level means of one phase's samples."""
    missing = [level for level in LEVELS if not np.any(levels == level)]
    if missing:
        raise BathtubError(f"the symbols hold no level {missing}")
    means = np.array([values[levels == level].mean() for level in LEVELS])
    return (means[:-1] + means[1:]) / 2


def symbol_error_log(values, rank, thresholds, noise_mv):
    """log p_n = log(Q((v_n - theta_below) / sigma_n) + Q((theta_above - v_n) / sigma_n)) for every symbol."""
    below = np.concatenate(([-np.inf], thresholds))[rank]
    above = np.concatenate((thresholds, [np.inf]))[rank]
    return np.logaddexp(log_q((values - below) / noise_mv), log_q((above - values) / noise_mv))


def bathtub(samples, levels, dt_ps, noise_mv, jitter_ps, phases):
    """log10 bit error rate at nominal sampling phases, from every symbol's waveform on a time grid.

    samples[i, n] is the waveform of symbol n (mV) at grid time i dt_ps, and phases are the grid
    indices of the nominal phases t. A receiver sampling at t slices at the midpoints theta of the
    level means at t. The noise sigma_n and the jitter sigma_j are Gaussian and rms, independent of
    each other and from symbol to symbol. The jitter moves the instant to t' = t + tau and leaves
    the thresholds where they are, and the waveform is interpolated at t':

        p_n(t') = Q((v_n(t') - theta_below) / sigma_n) + Q((theta_above - v_n(t')) / sigma_n)
        P_n(t)  = sum over k of w_k p_n(t + tau_k),  w_k ~ exp(-tau_k^2 / (2 sigma_j^2)),  sum w_k = 1
        BER(t)  = 1 / (2 N) sum over n of P_n(t)

    A symbol at an end level has one threshold term, and a Gray-coded symbol error is one of
    its two bits. The sums run in logs, so rates far below 1e-300 still compare.
    """
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    phases = np.asarray(phases)
    if samples.ndim != 2 or levels.shape != (samples.shape[1],) or samples.shape[0] < 2:
        raise BathtubError("samples must be grid points by symbols, with one level for each symbol")
    if not np.all(np.isfinite(samples)):
        raise BathtubError("the samples hold nan or inf")
    if not np.all(np.isin(levels, LEVELS)):
        raise BathtubError("levels must be -3, -1, +1 or +3")
    if not (math.isfinite(noise_mv) and noise_mv > 0):
        raise BathtubError("the estimate needs noise above 0")
    if phases.ndim != 1 or phases.size == 0 or not np.issubdtype(phases.dtype, np.integer):
        raise BathtubError("phases must be grid indices")
    split = jitter_step(jitter_ps, dt_ps)
    core = math.ceil(JITTER_REACH * jitter_ps / dt_ps * split)
    rank = np.searchsorted(LEVELS, levels)

    def symbol_terms(i, thresholds, steps):
        """log of w_k p_n(t + tau_k) summed over the given nodes, for every symbol."""
        base, fraction = np.divmod(steps, split)
        at = i + base
        if at.min() < 0 or at.max() + 1 >= samples.shape[0]:
            raise BathtubError("the jitter reaches past the waveform grid before its tail is negligible")
        fraction = (fraction / split)[:, None]
        values = samples[at] * (1 - fraction) + samples[at + 1] * fraction
        terms = jitter_weights(steps, split, jitter_ps, dt_ps)[:, None] + symbol_error_log(values, rank, thresholds,
                                                                                            noise_mv)
        return np.logaddexp.reduce(terms, axis=0)

    estimate = []
    for i in phases:
        thresholds = slicing_thresholds(samples[i], levels)
        log_symbol = symbol_terms(i, thresholds, np.arange(-core, core + 1))
        log_rate = np.logaddexp.reduce(log_symbol) - math.log(levels.size)

        # The nodes reach 10 sigma first. Where the rate is lower than the jitter beyond them
        # could add, they go on outwards, because a far edge then sets the rate.
        reach = core
        while jitter_ps and math.log(2) + log_q(reach / split * dt_ps / jitter_ps) > log_rate + math.log(TAIL_SHARE):
            outer = np.concatenate((np.arange(-reach - core, -reach), np.arange(reach + 1, reach + core + 1)))
            log_symbol = np.logaddexp(log_symbol, symbol_terms(i, thresholds, outer))
            log_rate = np.logaddexp.reduce(log_symbol) - math.log(levels.size)
            reach += core

        # a gray-coded symbol error is one of its two bits
        estimate.append((log_rate - math.log(2)) / math.log(10))
    return np.array(estimate)


def check_curve(phases_ps, log10_rate):
    phases_ps = np.asarray(phases_ps, dtype=float)
    log10_rate = np.asarray(log10_rate, dtype=float)
    if phases_ps.ndim != 1 or phases_ps.shape != log10_rate.shape or phases_ps.size < 2:
        raise BathtubError("the bathtub needs one rate for each of at least two phases")
    if not (np.all(np.isfinite(phases_ps)) and np.all(np.isfinite(log10_rate))):
        raise BathtubError("the bathtub holds nan or inf")
    if np.any(np.diff(phases_ps) <= 0):
        raise BathtubError("the bathtub's phases must rise")
    return phases_ps, log10_rate


def best_phase(phases_ps, log10_rate):
    """Phase of the lowest rate and that rate."""
    phases_ps, log10_rate = check_curve(phases_ps, log10_rate)
    best = int(np.argmin(log10_rate))
    return float(phases_ps[best]), float(log10_rate[best])


def width(phases_ps, log10_rate, target=TARGET_LOG10):
    """Span of phases around the best one whose rate lies at or below target, walls interpolated in log10.

    A bathtub that stays below target up to an end of the scan has no wall to measure and fails.
    """
    phases_ps, log10_rate = check_curve(phases_ps, log10_rate)
    best = int(np.argmin(log10_rate))
    if log10_rate[best] > target:
        return 0.0
    above = np.flatnonzero(log10_rate > target)
    left, right = above[above < best], above[above > best]
    if left.size == 0 or right.size == 0:
        raise BathtubError(f"the bathtub stays below 1e{target:g} up to an end of its scan")

    def wall(outside, inside):
        share = (target - log10_rate[inside]) / (log10_rate[outside] - log10_rate[inside])
        return phases_ps[inside] + share * (phases_ps[outside] - phases_ps[inside])

    return float(wall(right[0], right[0] - 1) - wall(left[-1], left[-1] + 1))


def rate_at(phases_ps, log10_rate, phase_ps):
    phases_ps, log10_rate = check_curve(phases_ps, log10_rate)
    if not phases_ps[0] <= phase_ps <= phases_ps[-1]:
        raise BathtubError(f"phase {phase_ps:g} ps lies outside the bathtub's scan")
    return float(np.interp(phase_ps, phases_ps, log10_rate))


def write_bathtub(path, phases_ps, log10_rate, noise_mv, jitter_ps, label):
    phases_ps, log10_rate = check_curve(phases_ps, log10_rate)
    record = {"label": label, "noise_mv": noise_mv, "jitter_ps": jitter_ps,
              "phase_ps": phases_ps.round(3).tolist(), "log10_ber": log10_rate.round(4).tolist()}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_bathtub(path):
    path = Path(path)
    if not path.is_file():
        raise BathtubError(f"bathtub record {path} does not exist")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BathtubError(f"bathtub record {path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise BathtubError(f"bathtub record {path} is not a JSON object")
    for key in ("label", "noise_mv", "jitter_ps", "phase_ps", "log10_ber"):
        if key not in record:
            raise BathtubError(f"bathtub record {path} has no {key}")
    try:
        noise_mv, jitter_ps = float(record["noise_mv"]), float(record["jitter_ps"])
        phases_ps = np.asarray(record["phase_ps"], dtype=float)
        log10_rate = np.asarray(record["log10_ber"], dtype=float)
    except (TypeError, ValueError):
        raise BathtubError(f"bathtub record {path} holds values that are not numbers") from None
    if not (math.isfinite(noise_mv) and noise_mv > 0 and math.isfinite(jitter_ps) and jitter_ps >= 0):
        raise BathtubError(f"bathtub record {path}: noise must be above 0 and jitter at least 0")
    phases_ps, log10_rate = check_curve(phases_ps, log10_rate)
    return {"label": str(record["label"]), "noise_mv": noise_mv, "jitter_ps": jitter_ps,
            "phase_ps": phases_ps, "log10_ber": log10_rate}
