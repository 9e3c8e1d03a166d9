import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.bathtub import (BathtubError, bathtub, best_phase, log_q, rate_at, read_bathtub, width,
                           write_bathtub)

ROOT = Path(__file__).resolve().parent.parent
DT = 5.0
POINTS = 601
EDGE_AT = 1500.0


def log10_of_q(x):
    return math.log10(0.5 * math.erfc(x / math.sqrt(2)))


def through_threshold(wave):
    """Five symbols whose slicing thresholds stay at 0 and 200 mV: a +1 symbol on wave, its mirror
    about 100 mV, and the other levels far from every threshold."""
    samples = np.empty((wave.size, 5))
    samples[:, 0] = wave
    samples[:, 1] = 200 - wave
    samples[:, 2:] = [-100, -300, 300]
    return samples, np.array([1, 1, -1, -3, 3])


def ramp(slope):
    time = DT * np.arange(POINTS)
    return slope * (time - EDGE_AT)


def phase_index(ps):
    return np.array([int(round(ps / DT))])


# noise and jitter together

@pytest.mark.parametrize("ahead_ps", [10.0, 20.0, 30.0])
def test_ramp_through_the_threshold_known_answer(ahead_ps):
    slope, noise, jitter = 2.0, 2.0, 5.0
    samples, levels = through_threshold(ramp(slope))
    found = bathtub(samples, levels, DT, noise, jitter, phase_index(EDGE_AT + ahead_ps))[0]
    # two of five symbols err, each one bit in two
    expected = log10_of_q(slope * ahead_ps / math.hypot(noise, slope * jitter)) - math.log10(5)
    assert found == pytest.approx(expected, abs=0.01)


def test_twice_the_jitter_is_caught():
    slope, noise = 2.0, 2.0
    samples, levels = through_threshold(ramp(slope))
    at = phase_index(EDGE_AT + 20)
    single = bathtub(samples, levels, DT, noise, 5.0, at)[0]
    double = bathtub(samples, levels, DT, noise, 10.0, at)[0]
    assert single == pytest.approx(log10_of_q(40 / math.hypot(2, 10)) - math.log10(5), abs=0.01)
    assert double == pytest.approx(log10_of_q(40 / math.hypot(2, 20)) - math.log10(5), abs=0.01)
    assert double > single + 2


def test_noise_alone_on_the_ramp():
    samples, levels = through_threshold(ramp(2.0))
    found = bathtub(samples, levels, DT, 10.0, 0.0, phase_index(EDGE_AT + 20))[0]
    assert found == pytest.approx(log10_of_q(4) - math.log10(5), abs=0.001)


def test_edge_25_ps_past_a_flat_phase_is_far_worse_than_its_slope_shows():
    time = DT * np.arange(POINTS)
    # flat at 100 mV, then down through the 0 mV threshold 25 ps after the phase, 20 mV/ps
    phase = 1000.0
    wave = np.clip(100 - 20 * (time - phase - 20), -100, 100)
    samples, levels = through_threshold(wave)
    noise, jitter = 2.0, 5.0
    found = bathtub(samples, levels, DT, noise, jitter, phase_index(phase))[0]

    # the waveform is flat at the phase, so its slope adds nothing to the noise there
    at = int(phase / DT)
    assert wave[at + 1] == wave[at - 1]
    slope_estimate = log_q(100 / noise) / math.log(10) - math.log10(5)
    assert found == pytest.approx(log10_of_q(25 / math.hypot(jitter, noise / 20)) - math.log10(5), abs=0.1)
    assert found > slope_estimate + 100


def test_edge_far_out_in_the_jitter_tail_sets_the_rate():
    # the nodes go past 10 sigma when the rate is lower than what lies beyond them
    samples, levels = through_threshold(ramp(0.5))
    found = bathtub(samples, levels, DT, 0.25, 5.0, phase_index(EDGE_AT + 80))[0]
    assert found == pytest.approx(log10_of_q(40 / math.hypot(0.25, 2.5)) - math.log10(5), abs=0.05)


def test_thresholds_follow_the_level_means_at_the_phase():
    samples, levels = through_threshold(ramp(2.0))
    shifted = samples + 50
    at = phase_index(EDGE_AT + 20)
    assert bathtub(shifted, levels, DT, 2.0, 5.0, at) == pytest.approx(bathtub(samples, levels, DT, 2.0, 5.0, at))


def test_garbled_inputs_fail():
    samples, levels = through_threshold(ramp(2.0))
    at = phase_index(EDGE_AT)
    broken = samples.copy()
    broken[3, 0] = np.nan
    with pytest.raises(BathtubError):
        bathtub(broken, levels, DT, 2.0, 5.0, at)
    with pytest.raises(BathtubError):
        bathtub(samples, levels[:4], DT, 2.0, 5.0, at)
    with pytest.raises(BathtubError):
        bathtub(samples, np.array([1, 1, -1, -3, 2]), DT, 2.0, 5.0, at)
    with pytest.raises(BathtubError):
        bathtub(samples, np.array([1, 1, -1, -1, 3]), DT, 2.0, 5.0, at)
    with pytest.raises(BathtubError):
        bathtub(samples, levels, DT, 0.0, 5.0, at)
    with pytest.raises(BathtubError):
        bathtub(samples, levels, DT, 2.0, -1.0, at)
    with pytest.raises(BathtubError):
        bathtub(samples, levels, DT, 2.0, math.nan, at)
    with pytest.raises(BathtubError):
        bathtub(samples, levels, DT, 2.0, 5.0, np.array([1.5]))
    with pytest.raises(BathtubError):
        bathtub(samples, levels, DT, 2.0, 5.0, np.array([5]))
    with pytest.raises(BathtubError):
        bathtub(samples, levels, DT, 2.0, 5.0, np.array([POINTS - 5]))


def test_log_q_against_erfc_and_far_out():
    for x in (-6.0, -1.0, 0.0, 0.5, 3.0, 10.0, 30.0):
        assert log_q(x) == pytest.approx(math.log(0.5 * math.erfc(x / math.sqrt(2))), rel=1e-6, abs=1e-9)
    assert log_q(100.0) == pytest.approx(-5000 - math.log(100 * math.sqrt(2 * math.pi)), rel=1e-6)
    assert log_q(np.array([[1.0, 2.0]])).shape == (1, 2)


# reading the curve

def test_best_phase_both_orders():
    phases = [0.0, 5.0, 10.0, 15.0]
    assert best_phase(phases, [-2.0, -10.0, -7.0, -1.0]) == (5.0, -10.0)
    assert best_phase(phases, [-1.0, -7.0, -10.0, -2.0]) == (10.0, -10.0)


def test_width_at_1e12_both_orders():
    phases = 10.0 * np.arange(9)
    walls = np.array([-2.0, -8.0, -14.0, -20.0, -20.0, -16.0, -12.0, -8.0, -4.0])
    # -12 at 10 + 4/6 of 10 ps on the left and at 60 ps on the right
    assert width(phases, walls) == pytest.approx(60 - 10 - 20 / 3)
    assert width(phases, walls[::-1]) == pytest.approx(60 - 10 - 20 / 3)
    assert width(phases, walls, target=-18) == pytest.approx((40 + 5) - (20 + 20 / 3))


def test_width_without_a_wall():
    phases = 10.0 * np.arange(4)
    assert width(phases, [-2.0, -8.0, -10.0, -3.0]) == 0.0
    with pytest.raises(BathtubError):
        width(phases, [-2.0, -14.0, -16.0, -13.0])
    with pytest.raises(BathtubError):
        width(phases, [-13.0, -14.0, -16.0, -3.0])


def test_rate_at_a_phase():
    phases = [0.0, 5.0, 10.0]
    assert rate_at(phases, [-1.0, -3.0, -9.0], 7.5) == pytest.approx(-6.0)
    with pytest.raises(BathtubError):
        rate_at(phases, [-1.0, -3.0, -9.0], 12.0)


def test_garbled_curves_fail():
    for phases, values in (([0.0, 5.0], [-1.0]), ([0.0, 5.0], [-1.0, math.nan]), ([5.0, 0.0], [-1.0, -2.0]),
                           ([0.0], [-1.0])):
        with pytest.raises(BathtubError):
            best_phase(phases, values)


# record

def test_record_round_trip(tmp_path):
    path = tmp_path / "bathtub.json"
    write_bathtub(path, [0.0, 5.0, 10.0], [-1.0, -20.0, -2.0], 2.0, 5.0, "model at tt")
    record = read_bathtub(path)
    assert record["label"] == "model at tt" and record["noise_mv"] == 2.0 and record["jitter_ps"] == 5.0
    assert record["phase_ps"].tolist() == [0.0, 5.0, 10.0] and record["log10_ber"].tolist() == [-1.0, -20.0, -2.0]


def test_missing_or_garbled_record_fails(tmp_path):
    path = tmp_path / "bathtub.json"
    with pytest.raises(BathtubError):
        read_bathtub(path)
    path.write_text("{\"label\": ")
    with pytest.raises(BathtubError):
        read_bathtub(path)
    good = {"label": "x", "noise_mv": 2.0, "jitter_ps": 5.0, "phase_ps": [0, 5], "log10_ber": [-1, -3]}
    for change in ({"log10_ber": None}, {"phase_ps": [0, "five"]}, {"noise_mv": 0}, {"log10_ber": [-1, -3, -4]}):
        path.write_text(json.dumps({**good, **change}))
        with pytest.raises(BathtubError):
            read_bathtub(path)
    path.write_text(json.dumps({key: value for key, value in good.items() if key != "jitter_ps"}))
    with pytest.raises(BathtubError):
        read_bathtub(path)
    path.write_text("[1, 2]")
    with pytest.raises(BathtubError):
        read_bathtub(path)


def test_plot_draws_and_refuses_garbled(tmp_path):
    path = tmp_path / "bathtub.json"
    phases = 5.0 * np.arange(81)
    write_bathtub(path, phases, -0.6 - 100 * np.sin(np.pi * phases / 400) ** 2, 2.0, 5.0, "model at tt")
    out = tmp_path / "bathtub.png"
    command = [sys.executable, str(ROOT / "scripts/plot_bathtub.py"), str(path), "--out", str(out), "--title", "test"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0 and out.stat().st_size > 1000
    path.write_text("{")
    assert subprocess.run(command, capture_output=True, text=True).returncode == 1
    path.unlink()
    assert subprocess.run(command, capture_output=True, text=True).returncode == 1
