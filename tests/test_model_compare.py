import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.compare import CompareError, eye_error_pct, pad_eye_at_instant, read_scan, write_scan

ROOT = Path(__file__).resolve().parent.parent
UI = 400e-12


def test_eye_error_known_answer():
    assert eye_error_pct([100, 120, 120], [120, 120, 120]) == pytest.approx(100 * 20 / 120)


def test_eye_error_catches_a_factor_of_two():
    assert eye_error_pct([60, 120, 120], [120, 120, 120]) == pytest.approx(50)
    assert eye_error_pct([240, 120, 120], [120, 120, 120]) == pytest.approx(100)


def test_eye_error_worst_in_both_orders():
    assert eye_error_pct([110, 120, 90], [120, 120, 120]) == pytest.approx(25)
    assert eye_error_pct([90, 120, 110], [120, 120, 120]) == pytest.approx(25)
    assert eye_error_pct({"upper": 90, "mid": 130, "lower": 100}, {"upper": 100, "mid": 100, "lower": 100}) == \
        pytest.approx(30)


@pytest.mark.parametrize("model, transistor", [([100, 120], [120, 120, 120]), ([100, np.nan, 120], [120, 120, 120]),
                                               ([100, 120, 120], [120, 0, 120]), ({"upper": 1, "mid": 2}, [1, 2, 3]),
                                               (["a", 1, 2], [1, 2, 3]), (None, [1, 2, 3])])
def test_eye_error_missing_or_garbled_fails(model, transistor):
    with pytest.raises(CompareError):
        eye_error_pct(model, transistor)


def pam_wave(levels, heights, centre_offset=0.0, step=5e-12):
    """Piecewise-constant pad levels, each symbol slightly tilted so that the sampling instant matters."""
    time = np.arange(0, (len(levels) + 1) * UI, step)
    index = np.clip((time // UI).astype(int), 0, len(levels) - 1)
    within = time / UI - np.floor(time / UI) - 0.5
    values = np.asarray([heights[level] for level in levels])[index] * (1 + 0.2 * within)
    return time, values


def test_pad_eye_at_instant_known_and_sign():
    levels = np.tile([-3, -1, 1, 3], 8)
    heights = {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}
    time, pad = pam_wave(levels, heights)
    centre = UI / 2
    assert pad_eye_at_instant(time, pad, levels, centre, 0.0, (0, 32)) == pytest.approx((0.2, 0.2, 0.2), abs=1e-9)
    # a later instant sees the tilt: +3 grows faster than +1
    late = pad_eye_at_instant(time, pad, levels, centre, 100e-12, (0, 32))
    early = pad_eye_at_instant(time, pad, levels, centre, -100e-12, (0, 32))
    assert late[0] == pytest.approx(0.2 * 1.05, abs=1e-9)
    assert early[0] == pytest.approx(0.2 * 0.95, abs=1e-9)


def test_pad_eye_at_instant_bad_input_fails():
    levels = np.tile([-3, -1, 1, 3], 8)
    time, pad = pam_wave(levels, {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3})
    with pytest.raises(CompareError):
        pad_eye_at_instant(time, pad, levels, UI / 2, 0.0, (0, 40))
    with pytest.raises(CompareError):
        pad_eye_at_instant(time, pad, levels, UI / 2, 300e-12, (0, 32))
    with pytest.raises(ValueError):
        pad_eye_at_instant(time, pad[:-5], levels, UI / 2, 0.0, (0, 32))


def test_scan_record_round_trip(tmp_path):
    path = tmp_path / "scan_model.json"
    errors = np.stack([np.arange(128) % 3, np.arange(128) % 5, np.zeros(128)])
    write_scan(path, 6.25 * (np.arange(128) - 64), errors, (120.0, 180.0, 110.0), "model at tt")
    record = read_scan(path)
    assert record["label"] == "model at tt"
    assert record["openings_mv"].tolist() == [120, 180, 110]
    assert record["errors"][0][:4].tolist() == [0, 1, 2, 0] and record["errors"][1][4] == 4


GOOD_ERRORS = {"upper": [0, 1], "mid": [0, 1], "lower": [0, 1]}
OPENINGS = {"upper": 1, "mid": 1, "lower": 1}


@pytest.mark.parametrize("text", ["{", json.dumps({"label": "x", "threshold_mv": [1, 2], "errors": GOOD_ERRORS}),
                                  json.dumps({"label": "x", "threshold_mv": [1, 2], "openings_mv": OPENINGS,
                                              "errors": dict(GOOD_ERRORS, mid=[0, -1])}),
                                  json.dumps({"label": "x", "threshold_mv": [1, 2], "openings_mv": OPENINGS,
                                              "errors": dict(GOOD_ERRORS, lower=[0])}),
                                  json.dumps({"label": "x", "threshold_mv": [1, 2], "openings_mv": OPENINGS,
                                              "errors": [0, 1]}),
                                  json.dumps({"label": "x", "threshold_mv": [1, 2], "errors": GOOD_ERRORS,
                                              "openings_mv": {"upper": 1, "mid": 1}})])
def test_scan_record_garbled_fails(tmp_path, text):
    path = tmp_path / "scan.json"
    path.write_text(text)
    with pytest.raises(CompareError):
        read_scan(path)


def test_scan_record_missing_fails(tmp_path):
    with pytest.raises(CompareError):
        read_scan(tmp_path / "none.json")


def test_plot_scan_draws_and_refuses_garbled(tmp_path):
    path = tmp_path / "scan_model.json"
    errors = np.stack([np.arange(128) % 3, np.arange(128) % 5, np.zeros(128)])
    write_scan(path, 6.25 * (np.arange(128) - 64), errors, (120.0, 180.0, 110.0), "model at tt")
    out = tmp_path / "scan.png"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/plot_scan.py"), str(path), "--out", str(out),
                           "--title", "test"], capture_output=True, text=True)
    assert done.returncode == 0 and out.stat().st_size > 1000
    path.write_text("{")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/plot_scan.py"), str(path), "--out", str(out),
                           "--title", "test"], capture_output=True, text=True)
    assert done.returncode == 1
