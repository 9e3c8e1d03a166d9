import json
from pathlib import Path

import numpy as np

EYES = ("upper", "mid", "lower")


class CompareError(ValueError):
    pass


def three_eyes(values, name):
    """Three eye heights (upper, mid, lower) as floats, from a sequence or a dict."""
    if isinstance(values, dict):
        missing = [eye for eye in EYES if eye not in values]
        if missing:
            raise CompareError(f"{name}: no {', '.join(missing)} eye")
        values = [values[eye] for eye in EYES]
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CompareError(f"{name}: eye heights are not numbers") from None
    if array.shape != (3,):
        raise CompareError(f"{name}: expected three eye heights, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise CompareError(f"{name}: an eye height is nan or inf")
    return array


def eye_error_pct(model, transistor):
    """Largest difference of a model eye height from the transistor one, in % of the transistor one."""
    model = three_eyes(model, "model eyes")
    transistor = three_eyes(transistor, "transistor eyes")
    if np.any(transistor <= 0):
        raise CompareError("transistor eyes: a closed eye cannot be the reference of a relative error")
    return float(np.max(np.abs(model - transistor) / transistor) * 100)


def pad_eye_at_instant(time, pad, levels, centre, instant, segment, ui=400e-12):
    """Transistor pad eye heights at the monitor's sampling instant (centre + n ui + instant)."""
    from measure.lane import check_levels, check_trace, eye_heights, sample

    time, pad = check_trace(time, pad, name="pad eye")
    levels = check_levels(levels)
    begin, end = segment
    if not 0 <= begin < end <= levels.size:
        raise CompareError(f"pad eye: segment {begin}..{end} lies outside {levels.size} symbols")
    if not (np.isfinite(centre) and np.isfinite(instant) and abs(instant) <= ui / 2):
        raise CompareError("pad eye: the sampling instant must be finite and within half a UI of the centre")
    symbols = np.arange(begin, end)
    samples = sample(time, pad, centre + symbols * ui + instant, name="pad eye")
    return tuple(float(value) for value in eye_heights(samples, levels[begin:end]))


def write_scan(path, codes_mv, errors, openings, label):
    """Scan record for the plot: threshold of every code, error count, openings."""
    errors = np.asarray(errors)
    codes_mv = np.asarray(codes_mv, dtype=float)
    if errors.shape != codes_mv.shape or errors.ndim != 1:
        raise CompareError("scan record: thresholds and error counts differ in shape")
    record = {"label": label, "threshold_mv": codes_mv.round(4).tolist(), "errors": errors.astype(int).tolist(),
              "openings_mv": dict(zip(EYES, (round(value, 3) for value in openings)))}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_scan(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"scan record {path} does not exist")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"scan record {path} is not JSON: {error}") from None
    for key in ("label", "threshold_mv", "errors", "openings_mv"):
        if key not in record:
            raise CompareError(f"scan record {path} has no {key}")
    try:
        thresholds = np.asarray(record["threshold_mv"], dtype=float)
        errors = np.asarray(record["errors"], dtype=float)
    except (TypeError, ValueError):
        raise CompareError(f"scan record {path} holds values that are not numbers") from None
    if thresholds.ndim != 1 or thresholds.shape != errors.shape or thresholds.size < 2:
        raise CompareError(f"scan record {path}: thresholds and errors must be equal 1-d lists")
    if not (np.all(np.isfinite(thresholds)) and np.all(np.isfinite(errors)) and np.all(errors >= 0)):
        raise CompareError(f"scan record {path}: a value is nan, inf or a negative count")
    return {"label": str(record["label"]), "threshold_mv": thresholds, "errors": errors,
            "openings_mv": three_eyes(record["openings_mv"], f"scan record {path}")}
