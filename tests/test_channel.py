import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import channel  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

STEP = 1e-12
GRID = np.arange(0, 4e-9, STEP)
FREQ = np.linspace(0, 200e9, 4001)
START = 200e-12
EDGE = 50e-12
WIDTH = 400e-12


def trapezoid(time, start=START):
    return np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - WIDTH) / EDGE, 0, 1)


def ramp_through_lowpass(time, tau):
    """Response of 1 / (1 + s tau) to a unit-slope ramp starting at t = 0."""
    t = np.maximum(time, 0)
    return t - tau * (1 - np.exp(-t / tau))


def trapezoid_through_lowpass(time, tau):
    start, stop = START, START + WIDTH
    ramps = (
        ramp_through_lowpass(time - start, tau)
        - ramp_through_lowpass(time - start - EDGE, tau)
        - ramp_through_lowpass(time - stop, tau)
        + ramp_through_lowpass(time - stop - EDGE, tau)
    )
    return ramps / EDGE


# known answers

def test_loss_of_half_amplitude_is_six_db():
    s21 = np.full(FREQ.shape, 0.5 + 0j)
    assert channel.insertion_loss_db(FREQ, s21, 1.25e9) == pytest.approx(6.0206, abs=1e-3)


def test_loss_of_lowpass_at_its_corner_is_three_db():
    corner = 1.25e9
    s21 = 1 / (1 + 1j * FREQ / corner)
    assert channel.insertion_loss_db(FREQ, s21, corner) == pytest.approx(3.0103, abs=0.01)


def test_delay_line_shifts_the_pulse():
    delay = 650e-12
    s21 = np.exp(-2j * np.pi * FREQ * delay)
    assert channel.delay(FREQ, s21) == pytest.approx(delay, abs=0.1e-12)
    response = channel.pulse_response(FREQ, s21, trapezoid(GRID), STEP)
    expected = trapezoid(GRID, START + delay)
    assert channel.pulse_error_pct(GRID, expected, GRID, response) < 1.0


def test_lowpass_matches_closed_form():
    tau = 100e-12
    s21 = 1 / (1 + 2j * np.pi * FREQ * tau)
    response = channel.pulse_response(FREQ, s21, trapezoid(GRID), STEP)
    expected = trapezoid_through_lowpass(GRID, tau)
    assert channel.pulse_error_pct(GRID, expected, GRID, response) < 1.0


def test_sweep_without_dc_point_is_extrapolated():
    tau = 100e-12
    freq = FREQ[1:]
    s21 = 1 / (1 + 2j * np.pi * freq * tau)
    response = channel.pulse_response(freq, s21, trapezoid(GRID), STEP)
    expected = trapezoid_through_lowpass(GRID, tau)
    assert channel.pulse_error_pct(GRID, expected, GRID, response) < 1.0


def test_tail_of_decay_is_its_value_where_the_window_starts():
    time = np.arange(0, 10e-9, STEP)
    pulse = 0.5 * np.exp(-time / 2e-9)
    expected = 100 * np.exp(-(time[-1] - 1e-9) / 2e-9)
    assert channel.tail_pct(time, pulse, 1e-9) == pytest.approx(expected, rel=1e-3)


def test_tail_takes_the_magnitude_below_zero():
    pulse = trapezoid(GRID)
    pulse[-200] = -0.02
    assert channel.tail_pct(GRID, pulse, 0.5e-9) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_tail_is_the_largest_in_the_window(first, second):
    pulse = 0.5 * trapezoid(GRID)
    pulse[-400] = first
    pulse[-100] = -second
    assert channel.tail_pct(GRID, pulse, 0.5e-9) == pytest.approx(6.0, abs=1e-9)


def test_tail_before_the_window_is_ignored():
    pulse = trapezoid(GRID)
    pulse[-600] = 0.2
    assert channel.tail_pct(GRID, pulse, 0.5e-9) == 0


# what the checks must catch

def test_half_gain_is_caught():
    response = channel.pulse_response(FREQ, np.full(FREQ.shape, 0.5 + 0j), trapezoid(GRID), STEP)
    assert channel.pulse_error_pct(GRID, trapezoid(GRID), GRID, response) == pytest.approx(50, abs=1)


def test_swapped_sign_is_caught():
    s21 = -np.exp(-2j * np.pi * FREQ * 300e-12)
    response = channel.pulse_response(FREQ, s21, trapezoid(GRID), STEP)
    expected = trapezoid(GRID, START + 300e-12)
    assert channel.pulse_error_pct(GRID, expected, GRID, response) == pytest.approx(200, abs=2)


def test_shifted_edge_is_caught():
    s21 = np.exp(-2j * np.pi * FREQ * 300e-12)
    response = channel.pulse_response(FREQ, s21, trapezoid(GRID), STEP)
    expected = trapezoid(GRID, START + 325e-12)
    assert channel.pulse_error_pct(GRID, expected, GRID, response) == pytest.approx(50, abs=2)


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_error_is_the_largest_difference(first, second):
    reference = trapezoid(GRID)
    test = reference.copy()
    test[300] += first
    test[500] -= second
    assert channel.pulse_error_pct(GRID, reference, GRID, test) == pytest.approx(3.0, abs=1e-6)


def test_test_waveform_is_interpolated():
    reference = trapezoid(GRID)
    coarse = GRID[::5]
    assert channel.pulse_error_pct(GRID, reference, coarse, trapezoid(coarse)) < 0.1


# missing or garbled input

def test_nan_in_sweep_fails():
    s21 = np.ones(FREQ.shape, dtype=complex)
    s21[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        channel.insertion_loss_db(FREQ, s21, 1.25e9)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError, match="equal length"):
        channel.insertion_loss_db(FREQ, np.ones(10), 1.25e9)


def test_empty_sweep_fails():
    with pytest.raises(ValueError, match="at least two"):
        channel.insertion_loss_db([], [], 1.25e9)


def test_unsorted_frequencies_fail():
    with pytest.raises(ValueError, match="increasing"):
        channel.insertion_loss_db(FREQ[::-1], np.ones(FREQ.shape), 1.25e9)


def test_frequency_outside_sweep_fails():
    freq = np.linspace(0, 1e9, 11)
    with pytest.raises(ValueError, match="outside the sweep"):
        channel.insertion_loss_db(freq, np.ones(freq.shape), 1.25e9)


def test_short_sweep_fails_the_band_limit():
    freq = np.linspace(0, 5e9, 201)
    with pytest.raises(ValueError, match="sweep stops"):
        channel.pulse_response(freq, np.ones(freq.shape, dtype=complex), trapezoid(GRID), STEP)


def test_coarse_sweep_fails_the_delay_fit():
    freq = np.linspace(0, 200e9, 201)
    s21 = np.exp(-2j * np.pi * freq * 650e-12)
    with pytest.raises(ValueError, match="too coarse"):
        channel.delay(freq, s21)


def test_sweep_starting_too_high_fails():
    freq = np.linspace(1e9, 200e9, 4001)
    with pytest.raises(ValueError, match="first FFT bin"):
        channel.pulse_response(freq, np.ones(freq.shape, dtype=complex), trapezoid(GRID), STEP)


def test_garbled_waveform_fails():
    reference = trapezoid(GRID)
    with pytest.raises(ValueError, match="nan"):
        channel.pulse_error_pct(GRID, reference, GRID, np.full(GRID.shape, np.nan))
    with pytest.raises(ValueError, match="increasing"):
        channel.pulse_error_pct(GRID, reference, GRID[::-1], reference)
    with pytest.raises(ValueError, match="does not cover"):
        channel.pulse_error_pct(GRID, reference, GRID[:100], reference[:100])


def test_tail_window_longer_than_the_record_fails():
    with pytest.raises(ValueError, match="does not fit"):
        channel.tail_pct(GRID, trapezoid(GRID), 5e-9)


def test_tail_of_garbled_pulse_fails():
    with pytest.raises(ValueError, match="nan"):
        channel.tail_pct(GRID, np.full(GRID.shape, np.nan), 1e-9)
    with pytest.raises(ValueError, match="all zero"):
        channel.tail_pct(GRID, np.zeros(GRID.shape), 1e-9)
    with pytest.raises(ValueError, match="increasing"):
        channel.tail_pct(GRID[::-1], trapezoid(GRID), 1e-9)


# the committed routes

def fit_module():
    sys.path.insert(0, str(ROOT / "channel"))
    import fit
    return fit


@pytest.mark.parametrize("length, netlist", [(100, "channel.sp"), (200, "channel_200mm.sp")])
def test_committed_route_is_what_the_fit_writes(length, netlist):
    fit = fit_module()
    elements = fit.scaled(fit.line_elements(fit.fit_scale()), length / fit.LENGTH_MM)
    assert fit.netlist(elements, length) == (ROOT / "channel" / netlist).read_text()


def test_long_route_is_made_of_the_short_routes_sections():
    # element values by kind and branch, whatever the section number
    def values(netlist):
        found = {}
        for line in (ROOT / "channel" / netlist).read_text().splitlines():
            words = line.split()
            match = re.fullmatch(r"([rlc][a-z]*)\d+(_\d+)?", words[0]) if len(words) == 4 else None
            if match:
                found.setdefault(match.groups(), set()).add(words[3])
        return found

    short, long = values("channel.sp"), values("channel_200mm.sp")
    assert short == long
    assert len(short) == 21


def test_route_of_partial_loss_blocks_is_refused():
    with pytest.raises(SystemExit, match="loss blocks"):
        fit_module().section_count(150.5)
