import numpy as np
import pytest

from measure import levels as measure
from measure.prbs import prbs13, segment_controls

UI = 400e-12
STEP = 2e-12


def controls(count=120):
    msb, lsb = segment_controls(prbs13(2 * count))
    return msb.astype(int), lsb.astype(int)


def with_isi(msb, lsb, volts, taps_msb, taps_lsb):
    """Samples of known levels plus segment taps, keys of taps are symbol offsets."""
    m = 2 * msb - 1
    l = 2 * lsb - 1
    values = np.array([volts[2 * a + b] for a, b in zip(m, l)], dtype=float)
    for k, tap in taps_msb.items():
        values += tap * np.roll(m, k)
    for k, tap in taps_lsb.items():
        values += tap * np.roll(l, k)
    return values


def test_rlm_known_answers():
    assert measure.rlm([-3, -1, 1, 3]) == pytest.approx(1.0)
    assert measure.rlm([-3, -1.2, 1, 3]) == pytest.approx(0.80)
    assert measure.rlm([-300, -90, 100, 300]) == pytest.approx(0.90)
    assert measure.rlm([-3.2, -1, 1, 3]) == pytest.approx(27 / 31)
    assert measure.rlm([-3.2, -1, 1, 3]) == pytest.approx(0.871, abs=5e-4)


def test_rlm_ignores_gain_and_offset():
    levels = np.array([-3.2, -1.1, 0.9, 3.05])
    assert measure.rlm(2.5 * levels + 0.4) == pytest.approx(measure.rlm(levels))


def test_rlm_charges_a_misplaced_inner_level_twice():
    # the old form, three times the smallest step over the span, gave 0.90 here
    assert measure.rlm([-3, -1.2, 1, 3]) == pytest.approx(1 - 2 * 0.1)


def test_rlm_takes_the_worse_side_in_either_order():
    assert measure.rlm([-3, -1.2, 1.1, 3]) == pytest.approx(0.80)
    assert measure.rlm([-3, -1.1, 1.2, 3]) == pytest.approx(0.80)
    assert measure.rlm([-3, -1.2, 1, 3]) == pytest.approx(measure.rlm([-3, -1, 1.2, 3]))


def test_rlm_takes_the_worse_of_an_outer_side_and_an_inner_side_error():
    # -1 pushed outward is charged by 2 - 3 es1, +1 pulled inward by 3 es2
    assert measure.rlm([-3, -1.2, 0.9, 3]) == pytest.approx(0.80)
    assert measure.rlm([-3, -1.1, 0.8, 3]) == pytest.approx(0.80)
    assert measure.rlm([-3, -0.8, 1.1, 3]) == pytest.approx(0.80)
    assert measure.rlm([-3, -0.9, 1.2, 3]) == pytest.approx(0.80)
    assert measure.rlm([-3, -1.1, 0.9, 3]) == pytest.approx(0.90)


@pytest.mark.parametrize("bad", [[300, 100, -100, -300], [-300, 100, -100, 300], [-300, -100, -100, 300],
                                 [0, 0, 0, 0], [-300, -100, 100], [-300, -100, 100, 300, 500],
                                 [-300, np.nan, 100, 300], [-300, -100, 100, np.inf]])
def test_rlm_refuses_disordered_collapsed_short_or_garbled_levels(bad):
    with pytest.raises(measure.LevelError):
        measure.rlm(bad)


def test_fit_recovers_levels_under_isi():
    msb, lsb = controls()
    volts = {-3: -0.297, -1: -0.102, 1: 0.095, 3: 0.301}
    samples = with_isi(msb, lsb, volts, {1: 0.030, 2: -0.008, -1: 0.012}, {1: 0.014, 3: 0.004, -2: -0.003})
    found, residual = measure.fit_levels(samples, msb, lsb)
    assert found == pytest.approx([volts[v] for v in measure.LEVELS], abs=1e-9)
    assert residual < 1e-9


def test_fit_scales_with_the_signal():
    msb, lsb = controls()
    volts = {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}
    samples = with_isi(msb, lsb, volts, {1: 0.03}, {1: 0.015})
    single, _ = measure.fit_levels(samples, msb, lsb)
    double, _ = measure.fit_levels(2 * samples, msb, lsb)
    assert double == pytest.approx(2 * single)


def test_fit_tells_the_segments_apart():
    msb, lsb = controls()
    samples = with_isi(msb, lsb, {-3: -0.31, -1: -0.11, 1: 0.09, 3: 0.29}, {}, {})
    found, _ = measure.fit_levels(samples, msb, lsb)
    swapped, _ = measure.fit_levels(samples, lsb, msb)
    assert found == pytest.approx([-0.31, -0.11, 0.09, 0.29], abs=1e-9)
    assert not np.allclose(found, swapped, atol=1e-3)


def test_fit_refuses_bad_input():
    msb, lsb = controls()
    samples = with_isi(msb, lsb, {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}, {}, {})
    with pytest.raises(measure.LevelError):
        measure.fit_levels(samples[:-1], msb, lsb)
    garbled = samples.copy()
    garbled[5] = np.nan
    with pytest.raises(measure.LevelError):
        measure.fit_levels(garbled, msb, lsb)
    with pytest.raises(measure.LevelError):
        measure.fit_levels(samples[:20], msb[:20], lsb[:20])
    with pytest.raises(measure.LevelError):
        measure.fit_levels(samples, msb + 1, lsb)


def waveform(sent, boundary, rise=80e-12, stop=None):
    """Raised-cosine edges centred on boundary + n ui, flat in between."""
    volts = np.asarray(sent, dtype=float) / 10
    stop = stop or boundary + (len(sent) + 2) * UI
    time = np.arange(0, stop, STEP)
    position = (time - boundary + rise / 2) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(sent) - 1)
    previous = volts[np.maximum(index - 1, 0)]
    blend = np.clip((position - np.floor(position)) * UI / rise, 0, 1)
    wave = previous + (volts[index] - previous) * (0.5 - 0.5 * np.cos(np.pi * blend))
    wave[position < 0] = volts[0]
    return time, wave


def test_centre_known_answer_and_shift():
    msb, lsb = controls(80)
    sent = measure.symbols(msb, lsb)
    time, wave = waveform(sent, 1.2e-9)
    assert measure.symbol_centre(time, wave, sent, 1.2e-9, UI) == pytest.approx(1.2e-9 + UI / 2, abs=1e-12)
    time, wave = waveform(sent, 1.3e-9)
    assert measure.symbol_centre(time, wave, sent, 1.2e-9, UI) == pytest.approx(1.3e-9 + UI / 2, abs=1e-12)


def test_centre_refuses_an_inverted_or_garbled_wave():
    msb, lsb = controls(80)
    sent = measure.symbols(msb, lsb)
    time, wave = waveform(sent, 1.2e-9)
    with pytest.raises(measure.LevelError):
        measure.symbol_centre(time, -wave, sent, 1.2e-9, UI)
    garbled = wave.copy()
    garbled[100] = np.inf
    with pytest.raises(measure.LevelError):
        measure.symbol_centre(time, garbled, sent, 1.2e-9, UI)
    with pytest.raises(measure.LevelError):
        measure.symbol_centre(time, wave[:-1], sent, 1.2e-9, UI)


def sweeps():
    codes = np.arange(measure.TRIM_CODES)
    base = np.array([-300.0, -100.0, 100.0, 300.0])
    msb_step = np.array([-2.0, -2.0, 2.0, 2.0])
    lsb_step = np.array([-1.0, 1.0, -1.0, 1.0])
    sweep_msb = base + (codes[:, None] - 16) * msb_step
    sweep_lsb = base + (codes[:, None] - 16) * lsb_step
    return base, msb_step, lsb_step, sweep_msb, sweep_lsb


def test_superposed_table_known_answer_in_both_orders():
    base, msb_step, lsb_step, sweep_msb, sweep_lsb = sweeps()
    table = measure.superposed(sweep_msb, sweep_lsb)
    assert table.shape == (32, 32, 4)
    assert table[20, 10] == pytest.approx(base + 4 * msb_step - 6 * lsb_step)
    assert table[10, 20] == pytest.approx(base - 6 * msb_step + 4 * lsb_step)
    assert table[16, 16] == pytest.approx(base)


def test_superposed_refuses_disagreeing_or_short_sweeps():
    base, msb_step, lsb_step, sweep_msb, sweep_lsb = sweeps()
    moved = sweep_lsb.copy()
    moved[16] += 5
    with pytest.raises(measure.LevelError):
        measure.superposed(sweep_msb, moved)
    with pytest.raises(measure.LevelError):
        measure.superposed(sweep_msb[:31], sweep_lsb)
    broken = sweep_msb.copy()
    broken[3, 2] = np.nan
    with pytest.raises(measure.LevelError):
        measure.superposed(broken, sweep_lsb)


def test_spread_ratio_known_answer_and_order():
    sent = [-294.0, -98.0, 98.0, 294.0]
    static = [-300.0, -100.0, 100.0, 300.0]
    assert measure.spread_ratio(sent, static, 0, 3) == pytest.approx(0.98)
    assert measure.spread_ratio(sent, static, 1, 2) == pytest.approx(0.98)
    with pytest.raises(measure.LevelError):
        measure.spread_ratio(sent, static, 3, 0)


def test_read_columns_and_points(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("v(index) v(txp)\n 0 0.5\n 0.5 0.55\n 1 0.6\n")
    columns = measure.read_columns(path, ["v(index)", "v(txp)"])
    assert measure.at_points(columns["v(index)"], columns["v(txp)"], [1, 0]) == pytest.approx([0.6, 0.5])
    with pytest.raises(measure.LevelError):
        measure.at_points(columns["v(index)"], columns["v(txp)"], [2])
    with pytest.raises(measure.LevelError):
        measure.read_columns(path, ["v(txn)"])
    path.write_text("v(index) v(txp)\n 0 0.5\n 0.5 oops\n")
    with pytest.raises(measure.LevelError):
        measure.read_columns(path, ["v(txp)"])
    path.write_text("v(index) v(txp)\n 0 nan\n")
    with pytest.raises(measure.LevelError):
        measure.read_columns(path, ["v(txp)"])
    with pytest.raises(measure.LevelError):
        measure.read_columns(tmp_path / "missing.txt", ["v(txp)"])
