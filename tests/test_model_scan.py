import sys
from pathlib import Path

import numpy as np
import pytest

from measure.prbs import levels as prbs_levels, prbs13
from model.compare import CompareError, compare_lane, transistor_scan
from model.scan import CYCLE, FIRST_EDGE, LAUNCH, deck_stimulus

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import make_params  # noqa: E402


def rail_line(node, values, reference="0"):
    points = ["0 0"]
    old = 0
    for cycle, value in enumerate(values):
        if value != old:
            launch = FIRST_EDGE + 25e-12 + cycle * CYCLE + LAUNCH
            points.append(f"{launch - 25e-12:.6g} {'{vdd}' if old else 0}")
            points.append(f"{launch + 25e-12:.6g} {'{vdd}' if value else 0}")
            old = value
    return f"v{node} {node}_src {reference} pwl({' '.join(points)})"


def write_deck(path, msb, lsb, codes, drop=None, reference="0"):
    cycles = len(msb)
    lines = ["* lane"]
    for k in range(8):
        lines.append(rail_line(f"rm{k}", [(byte >> k) & 1 for byte in msb], reference))
        lines.append(rail_line(f"rl{k}", [(byte >> k) & 1 for byte in lsb], reference))
    for prefix, value, width in (("tm", codes[0], 5), ("tl", codes[1], 5), ("of", codes[2] & 0x3F, 6)):
        for bit in range(width):
            if prefix == "tm" and bit == 4:
                # a bit that moves from its untrimmed value before the preamble
                lines.append(f"vs_tm4 tm4_src {reference} pwl(0 {{vdd}} 1e-08 {{vdd}} 1.005e-08 {'{vdd}' if value >> 4 & 1 else 0})")
            else:
                lines.append(f"rs_{prefix}{bit} static_{'hi' if value >> bit & 1 else 'lo'} {prefix}{bit} 1k")
    lines.append(f"tran 5e-12 {FIRST_EDGE + LAUNCH + cycles * CYCLE + 1e-9:.6g} 0 1e-11")
    text = "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"
    Path(path).write_text(text)


@pytest.mark.parametrize("reference", ["0", "vss_die"])
def test_deck_stimulus_reads_levels_and_codes(tmp_path, reference):
    rng = np.random.default_rng(5)
    msb, lsb = rng.integers(0, 256, 12).tolist(), rng.integers(0, 256, 12).tolist()
    write_deck(tmp_path / "lane.sp", msb, lsb, (9, 22, -5), reference=reference)
    sent, codes = deck_stimulus(tmp_path / "lane.sp")
    bits_m = np.array([(byte >> k) & 1 for byte in msb for k in range(8)])
    bits_l = np.array([(byte >> k) & 1 for byte in lsb for k in range(8)])
    assert sent.tolist() == (2 * (2 * bits_m - 1) + (2 * bits_l - 1)).tolist()
    assert codes == {"trim_msb": 9, "trim_lsb": 22, "ofs_trim": -5}


@pytest.mark.parametrize("drop", ["vrl3", "rs_of2", "tran"])
def test_deck_stimulus_missing_source_fails(tmp_path, drop):
    write_deck(tmp_path / "lane.sp", [1, 2, 3], [4, 5, 6], (16, 16, 0), drop=drop)
    with pytest.raises(CompareError):
        deck_stimulus(tmp_path / "lane.sp")


def test_transistor_scan_known_eye():
    levels = np.tile([-3, -1, 1, 3], 10)
    samples = 100.0 * levels
    thresholds = 6.25 * (np.arange(128) - 64)
    errors = transistor_scan(samples, levels, thresholds)
    assert errors[0][96] == 0 and errors[1][64] == 0 and errors[2][32] == 0
    # a threshold exactly on a level decides that level low
    assert errors[0][80] == 0 and errors[0][79] == 10 and errors[0][111] == 0 and errors[0][112] == 10
    # +1 at 150 mV is decided high below code 88 (150 mV), where the upper eye expects it low
    squeezed = transistor_scan(np.where(levels == 1, 150.0, samples), levels, thresholds)
    assert squeezed[0][87] == 10 and squeezed[0][88] == 0 and squeezed[1][87] == 0
    with pytest.raises(CompareError):
        transistor_scan(samples[:-1], levels, thresholds)
    with pytest.raises(CompareError):
        transistor_scan(np.where(levels == 1, np.nan, samples), levels, thresholds)


def test_compare_lane_against_known_transistor_eyes():
    sent = prbs_levels(prbs13(2 * 208))
    segment = (64, 192)
    figures, thresholds, errors, openings = compare_lane(make_params(), sent, segment, (16, 16),
                                                         (200.0, 200.0, 200.0), (200.0, 200.0, 200.0))
    assert figures["model_eye_error_pct"] == pytest.approx(0)
    assert figures["scan_eye_error_pct"] == pytest.approx(0)
    figures, *_ = compare_lane(make_params(), sent, segment, (16, 16), (100.0, 200.0, 200.0), (200.0, 400.0, 200.0))
    assert figures["model_eye_error_pct"] == pytest.approx(100)
    assert figures["scan_eye_error_pct"] == pytest.approx(50)
    with pytest.raises(CompareError):
        compare_lane(make_params(), sent, segment, (16, 16), (200.0, 200.0), (200.0, 200.0, 200.0))
