import numpy as np
import pytest

from measure import lane as measure
from measure.prbs import levels, prbs13

UI = 400e-12
STEP = 5e-12
START = 1e-9
DELAY = 3.3e-9
SEGMENT = (64, 192)
VOLTS = {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}


def sent_levels(count=200):
    return levels(prbs13(2 * count))


def pam4(sent, volts=VOLTS, delay=DELAY, rise=100e-12, stop=90e-9):
    """Raised-cosine edges centred on the UI boundaries, flat between them, no ISI."""
    time = np.arange(0, stop, STEP)
    values = np.array([volts[level] for level in sent])
    position = (time - START - delay + rise / 2) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(sent) - 1)
    previous = np.where(index > 0, values[np.maximum(index - 1, 0)], values[0])
    blend = np.clip((position - np.floor(position)) * UI / rise, 0, 1)
    blend = 0.5 - 0.5 * np.cos(np.pi * blend)
    wave = previous + (values[index] - previous) * blend
    wave[position < 0] = values[0]
    return time, wave


def low_pass(time, wave, tau):
    out = np.empty_like(wave)
    out[0] = wave[0]
    alpha = 1 - np.exp(-(time[1] - time[0]) / tau)
    for k in range(1, wave.size):
        out[k] = out[k - 1] + alpha * (wave[k] - out[k - 1])
    return out


def test_latency_of_clean_stream():
    sent = sent_levels()
    time, wave = pam4(sent)
    assert measure.latency(time, wave, sent, START) == pytest.approx(DELAY, abs=STEP)


def test_latency_catches_one_ui_more():
    sent = sent_levels()
    time, wave = pam4(sent, delay=DELAY + UI)
    assert measure.latency(time, wave, sent, START) == pytest.approx(DELAY + UI, abs=STEP)


def test_latency_through_smoothing():
    sent = sent_levels()
    time, wave = pam4(sent)
    smooth = low_pass(time, wave, 150e-12)
    found = measure.latency(time, smooth, sent, START)
    assert DELAY <= found <= DELAY + UI / 2


def test_latency_refuses_inverted_or_unrelated_stream():
    sent = sent_levels()
    time, wave = pam4(sent)
    with pytest.raises(measure.MeasureError, match="does not follow"):
        measure.latency(time, -wave, sent, START)
    noise = np.random.default_rng(1).normal(0, 0.1, time.size)
    with pytest.raises(measure.MeasureError, match="does not follow"):
        measure.latency(time, noise, sent, START)


def test_eye_heights_of_known_levels():
    sent = sent_levels()
    volts = {-3: -0.300, -1: -0.090, 1: 0.110, 3: 0.300}
    time, wave = pam4(sent, volts)
    eye = measure.eye_scan(time, wave, sent, START + DELAY, SEGMENT)
    assert eye.upper == pytest.approx(0.190, abs=1e-3)
    assert eye.mid == pytest.approx(0.200, abs=1e-3)
    assert eye.lower == pytest.approx(0.210, abs=1e-3)
    assert eye.minimum == pytest.approx(0.190, abs=1e-3)
    # the flat part of each UI
    assert 50e-12 <= eye.offset <= UI - 50e-12


def test_eye_scales_with_swing():
    sent = sent_levels()
    time, wave = pam4(sent)
    single = measure.eye_scan(time, wave, sent, START + DELAY, SEGMENT)
    double = measure.eye_scan(time, 2 * wave, sent, START + DELAY, SEGMENT)
    assert single.minimum == pytest.approx(0.200, abs=1e-3)
    assert double.minimum == pytest.approx(0.400, abs=2e-3)


def test_swapped_level_closes_the_eye():
    sent = sent_levels()
    swapped = dict(VOLTS)
    swapped[1], swapped[3] = VOLTS[3], VOLTS[1]
    time, wave = pam4(sent, swapped)
    eye = measure.eye_scan(time, wave, sent, START + DELAY, SEGMENT)
    assert eye.upper < 0


def test_one_ui_off_closes_the_eye():
    sent = sent_levels()
    time, wave = pam4(sent)
    samples = measure.sample(time, wave, START + DELAY + UI + np.arange(*SEGMENT) * UI + UI / 2)
    assert measure.eye_heights(samples, sent[SEGMENT[0]:SEGMENT[1]])[0] < 0


@pytest.mark.parametrize("first, second", [((0.15, 0.20, 0.21), (0.19, 0.18, 0.185)),
                                           ((0.19, 0.18, 0.185), (0.15, 0.20, 0.21))])
def test_best_phase_maximises_the_smallest_eye(first, second):
    """Each UI holds one set of levels in its first half and another in its second."""
    sent = sent_levels()

    def volts(eyes):
        upper, mid, lower = eyes
        return {-1: -mid / 2, 1: mid / 2, 3: mid / 2 + upper, -3: -mid / 2 - lower}

    time = np.arange(0, 90e-9, STEP)
    position = (time - START - DELAY) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(sent) - 1)
    late = (position - np.floor(position)) >= 0.5
    early_volts, late_volts = volts(first), volts(second)
    wave = np.where(late, [late_volts[level] for level in sent[index]], [early_volts[level] for level in sent[index]])
    eye = measure.eye_scan(time, wave, sent, START + DELAY, SEGMENT)
    best = first if min(first) > min(second) else second
    assert (eye.upper, eye.mid, eye.lower) == pytest.approx(best, abs=1e-6)
    assert eye.minimum == pytest.approx(min(best), abs=1e-6)
    assert (eye.offset >= UI / 2) == (best is second)


def test_eye_heights_name_each_eye():
    sent = np.array([-3, -1, 1, 3, 3, 1, -1, -3])
    samples = np.array([-0.32, -0.08, 0.12, 0.29, 0.31, 0.10, -0.11, -0.30])
    upper, mid, lower = measure.eye_heights(samples, sent)
    assert upper == pytest.approx(0.29 - 0.12)
    assert mid == pytest.approx(0.10 - (-0.08))
    assert lower == pytest.approx(-0.11 - (-0.30))


def test_slicing_counts_symbol_and_bit_errors():
    sent = np.array([-3, -1, 1, 3] * 8)
    samples = np.array([VOLTS[level] for level in sent]) + 0.01
    clean = measure.slice_symbols(samples, sent, samples, sent)
    assert (clean.symbol_errors, clean.bit_errors, clean.symbols, clean.bits) == (0, 0, 32, 64)
    assert clean.thresholds == pytest.approx([-0.19, 0.01, 0.21])

    # +3 read as +1 is one Gray bit, -3 read as +3 is one too, -3 read as +1 is two
    damaged = samples.copy()
    damaged[3] = 0.1
    damaged[4] = 0.3
    damaged[8] = 0.1
    result = measure.slice_symbols(damaged, sent, samples, sent)
    assert result.symbol_errors == 3
    assert result.bit_errors == 1 + 1 + 2


def test_slicing_with_swapped_levels_counts_errors():
    sent = np.array([-3, -1, 1, 3] * 8)
    swapped = {-3: -0.3, -1: -0.1, 1: 0.3, 3: 0.1}
    samples = np.array([swapped[level] for level in sent])
    result = measure.slice_symbols(samples, sent, samples, sent)
    assert result.symbol_errors > 0


def test_common_mode_range():
    time = np.arange(0, 20e-9, STEP)
    swing = 0.15 * np.sign(np.sin(2 * np.pi * time / 0.8e-9))
    drift = 0.58 + 0.04 * time / time[-1]
    low, high = measure.common_mode(time, drift + swing, drift - swing, [2e-9, 10e-9, 18e-9])
    assert low == pytest.approx(0.58 + 0.04 * 2e-9 / time[-1], abs=1e-6)
    assert high == pytest.approx(0.58 + 0.04 * 18e-9 / time[-1], abs=1e-6)
    with pytest.raises(measure.MeasureError, match="no sampling instant"):
        measure.common_mode(time, drift, drift, [])
    with pytest.raises(measure.MeasureError, match="outside the trace"):
        measure.common_mode(time, drift, drift, [25e-9])


def test_energy_of_constant_current():
    time = np.arange(0, 80e-9, STEP)
    charge = 5e-3 * time
    energy = measure.supply_energy(time, charge, 1.2, 10e-9, 61.2e-9)
    assert energy == pytest.approx(1.2 * 5e-3 * 51.2e-9, rel=1e-9)
    assert measure.supply_energy(time, charge, 0.6, 10e-9, 61.2e-9) == pytest.approx(energy / 2)


def test_energy_window_outside_trace_fails():
    time = np.arange(0, 80e-9, STEP)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.supply_energy(time, 5e-3 * time, 1.2, 10e-9, 90e-9)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.supply_energy(time, 5e-3 * time, 1.2, 20e-9, 10e-9)


def test_ui_centre_from_crossings():
    sent = sent_levels()
    time, wave = pam4(sent, rise=60e-12)
    eye = measure.eye_scan(time, wave, sent, START + DELAY, SEGMENT)
    assert measure.ui_centre(time, wave, sent, eye, SEGMENT) == pytest.approx(START + DELAY + UI / 2, abs=1e-12)
    time, wave = pam4(sent, delay=DELAY + 37e-12, rise=60e-12)
    eye = measure.eye_scan(time, wave, sent, START + DELAY, SEGMENT)
    assert measure.ui_centre(time, wave, sent, eye, SEGMENT) == pytest.approx(START + DELAY + 237e-12, abs=1e-12)


@pytest.mark.parametrize("offset", [0.1, 0.5, 0.9])
def test_ui_centre_keeps_its_symbol_when_the_best_phase_is_early_or_late(offset):
    sent = sent_levels()
    time, wave = pam4(sent, rise=60e-12)
    eye = measure.Eye(offset=offset * UI, first=START + DELAY, ui=UI, upper=0.1, mid=0.1, lower=0.1)
    assert measure.ui_centre(time, wave, sent, eye, SEGMENT) == pytest.approx(START + DELAY + UI / 2, abs=1e-12)


def monitor_trace(sent, latency, phase=0, stop=90e-9, flip=None):
    """Two-bit decisions that change after the falling edge and are taken on the rising edge."""
    time = np.arange(0, stop, STEP)
    clock = np.where(((time - START) % 3.2e-9) < 1.6e-9, 1.2, 0.0)
    clock[time < START] = 0.0
    decision0 = np.zeros_like(time)
    decision1 = np.zeros_like(time)
    for edge_index in range(1, 30):
        byte = edge_index - latency
        if byte < 0 or 8 * byte + phase + 4 >= len(sent):
            continue
        edge = START + 3.2e-9 * edge_index
        window = (time > edge - 1.6e-9) & (time <= edge + 1.6e-9)
        decision0[window] = 1.2 * (sent[8 * byte + phase] > 0)
        decision1[window] = 1.2 * (sent[8 * byte + phase + 4] > 0)
        if flip == edge_index:
            decision1[window] = 1.2 - decision1[window]
    return time, decision0, decision1, clock


def test_monitor_latency_and_errors():
    sent = sent_levels()
    time, decision0, decision1, clock = monitor_trace(sent, 4)
    result = measure.monitor_check(time, decision0, decision1, clock, 1.2, sent, START, SEGMENT, align_from=16)
    assert (result.errors, result.latency) == (0, 4)
    # bytes 8 to 23 lie in the segment, and edges up to 27 carry them
    assert result.decisions == 2 * 16

    # one flipped decision is counted, not hidden by another latency
    time, decision0, decision1, clock = monitor_trace(sent, 4, flip=15)
    result = measure.monitor_check(time, decision0, decision1, clock, 1.2, sent, START, SEGMENT, align_from=16)
    assert (result.errors, result.latency) == (1, 4)

    # one cycle more is found as such
    time, decision0, decision1, clock = monitor_trace(sent, 5)
    result = measure.monitor_check(time, decision0, decision1, clock, 1.2, sent, START, SEGMENT, align_from=16)
    assert (result.errors, result.latency) == (0, 5)


def test_monitor_phase_and_swapped_bits():
    sent = sent_levels()
    time, decision0, decision1, clock = monitor_trace(sent, 4, phase=2)
    result = measure.monitor_check(time, decision0, decision1, clock, 1.2, sent, START, SEGMENT, phase=2,
                                   align_from=16)
    assert (result.errors, result.latency) == (0, 4)
    # read as phase 0 the same trace is wrong
    result = measure.monitor_check(time, decision0, decision1, clock, 1.2, sent, START, SEGMENT, align_from=16)
    assert result.errors > 4
    # swapped outputs are errors
    time, decision0, decision1, clock = monitor_trace(sent, 4)
    result = measure.monitor_check(time, decision1, decision0, clock, 1.2, sent, START, SEGMENT, align_from=16)
    assert result.errors > 4


def test_monitor_without_clock_or_with_bad_phase_fails():
    sent = sent_levels()
    time = np.arange(0, 90e-9, STEP)
    zero = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        measure.monitor_check(time, zero, zero, zero, 1.2, sent, START, SEGMENT)
    with pytest.raises(measure.MeasureError, match="phase"):
        measure.monitor_check(time, zero, zero, zero, 1.2, sent, START, SEGMENT, phase=4)
    with pytest.raises(measure.MeasureError):
        measure.monitor_check(time, zero[:-1], zero, zero, 1.2, sent, START, SEGMENT)


def test_sample_instant_and_its_wrap():
    centre = 4e-9
    window = (0, 100e-9)
    early = centre + 1.6e-9 * np.arange(40) - 30e-12
    assert measure.sample_instant(early, centre, window) == pytest.approx(-30e-12, abs=1e-15)
    late = centre + 1.6e-9 * np.arange(40) + 120e-12
    assert measure.sample_instant(late, centre, window) == pytest.approx(120e-12, abs=1e-15)
    # edges 195 ps either side of the centre average to the UI boundary, not to the centre
    straddle = centre + 1.6e-9 * np.arange(40) + np.where(np.arange(40) % 2, 195e-12, 205e-12)
    assert abs(measure.sample_instant(straddle, centre, window)) == pytest.approx(200e-12, abs=1e-13)
    with pytest.raises(measure.MeasureError, match="no sampler clock edge"):
        measure.sample_instant(early, centre, (200e-9, 300e-9))


def test_bad_input_fails():
    sent = sent_levels()
    time, wave = pam4(sent)
    with pytest.raises(measure.MeasureError, match="levels must be"):
        measure.latency(time, wave, np.where(sent == 3, 2, sent), START)
    with pytest.raises(measure.MeasureError, match="nan"):
        measure.latency(time, np.where(time > 5e-9, np.nan, wave), sent, START)
    with pytest.raises(measure.MeasureError, match="strictly increasing"):
        measure.eye_scan(time[::-1], wave, sent, START + DELAY, SEGMENT)
    with pytest.raises(measure.MeasureError, match="points against"):
        measure.eye_scan(time, wave[:-3], sent, START + DELAY, SEGMENT)
    with pytest.raises(measure.MeasureError, match="outside the trace"):
        measure.eye_scan(time[:5000], wave[:5000], sent, START + DELAY, SEGMENT)
    with pytest.raises(measure.MeasureError, match="no level"):
        measure.eye_heights(np.zeros(4), np.array([1, 1, 3, 3]))
    with pytest.raises(measure.MeasureError, match="too few symbols"):
        measure.latency(time[:2000], wave[:2000], sent, START)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.check_levels([])


def test_waveform_file_faults(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not exist"):
        measure.read_waveforms(tmp_path / "missing.dat")
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(measure.MeasureError, match="is empty"):
        measure.read_waveforms(empty)
    header_only = tmp_path / "header.dat"
    header_only.write_text("time v(txp)\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.read_waveforms(header_only)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(txp)\n0 0.1\n1e-12 oops\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.read_waveforms(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(txp) v(txn)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_waveforms(short)
    good = tmp_path / "good.dat"
    good.write_text("time v(txp)\n0 0.1\n1e-12 0.2\n")
    waves = measure.read_waveforms(good)
    assert waves["v(txp)"].tolist() == [0.1, 0.2]
