import json
from pathlib import Path

import numpy as np

EYES = ("upper", "mid", "lower")
LANE_SEGMENT = 128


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
    """Scan record for the plot: threshold of every code, each eye's mismatches, the openings."""
    errors = np.asarray(errors)
    codes_mv = np.asarray(codes_mv, dtype=float)
    if errors.shape != (3, codes_mv.size) or codes_mv.ndim != 1:
        raise CompareError("scan record: needs three eyes of mismatch counts, one for each threshold")
    record = {"label": label, "threshold_mv": codes_mv.round(4).tolist(),
              "errors": dict(zip(EYES, errors.astype(int).tolist())),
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
    if not isinstance(record["errors"], dict) or sorted(record["errors"]) != sorted(EYES):
        raise CompareError(f"scan record {path}: errors must hold the upper, mid and lower eyes")
    try:
        thresholds = np.asarray(record["threshold_mv"], dtype=float)
        errors = np.asarray([record["errors"][eye] for eye in EYES], dtype=float)
    except (TypeError, ValueError):
        raise CompareError(f"scan record {path} holds values that are not numbers") from None
    if thresholds.ndim != 1 or errors.shape != (3, thresholds.size) or thresholds.size < 2:
        raise CompareError(f"scan record {path}: each eye needs one count for each threshold")
    if not (np.all(np.isfinite(thresholds)) and np.all(np.isfinite(errors)) and np.all(errors >= 0)):
        raise CompareError(f"scan record {path}: a value is nan, inf or a negative count")
    return {"label": str(record["label"]), "threshold_mv": thresholds, "errors": errors,
            "openings_mv": three_eyes(record["openings_mv"], f"scan record {path}")}


def compare_lane(params, sent, segment, trims, transistor_far, transistor_pad, ofs_trim=0):
    """Model against transistors on exactly the symbols the lane sent, at the lane's final codes.

    sent holds every level the lane sent and segment the compared (begin, end); trims is
    (trim_msb, trim_lsb). transistor_far holds the far-end eyes at best phase and
    transistor_pad the pad eyes at the sampling instant (upper, mid, lower, in mV).
    Returns the figures, the thresholds of the model's scan and its errors and openings.
    """
    from model.lane_model import LaneModel

    lane = LaneModel(params, noise_mv=0.0)
    trim_msb, trim_lsb = trims
    far, _ = lane.far_eye(sent, segment=segment, trim_msb=trim_msb, trim_lsb=trim_lsb)
    errors, openings = lane.scan(sent, trim_msb=trim_msb, trim_lsb=trim_lsb, ofs_trim=ofs_trim, segment=segment)
    figures = {"model_eye_error_pct": eye_error_pct(far, transistor_far),
               "scan_eye_error_pct": eye_error_pct(openings, transistor_pad)}
    for name, value in zip(EYES, far):
        figures[f"model_far_{name}_mv"] = value
    for name, value in zip(EYES, openings):
        figures[f"model_scan_{name}_mv"] = value
    thresholds = [lane.decision_threshold_mv(code, ofs_trim) for code in range(128)]
    return figures, thresholds, errors, openings


def transistor_scan(samples_mv, levels, thresholds_mv):
    """Mismatches at each threshold on measured pad samples, under each eye's expectation as the logic's scan."""
    from model.lane_model import eye_mismatches

    try:
        return eye_mismatches(samples_mv, levels, thresholds_mv)
    except ValueError as error:
        raise CompareError(f"transistor scan: {error}") from None
