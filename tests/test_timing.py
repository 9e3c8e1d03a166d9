import numpy
import pytest

from measure.timing import (Bisection, crossings, duty_cycle, edge_slacks, order_errors, pushout_offset,
                            read_wrdata, sample_bits, setup_hold_slacks, transition_times, worst)


def square(period=1.0, high=1.2, steps=1001, stop=2.9):
    time = numpy.linspace(0, stop, steps)
    return time, numpy.where((time % period) < period / 2, 0.0, high)


def test_crossings_of_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 1.2, 1.2, 0.0])
    assert crossings(time, values, 0.6, "rise") == pytest.approx([0.5])
    assert crossings(time, values, 0.3, "fall") == pytest.approx([2.75])
    assert crossings(time, values, 0.6) == pytest.approx([0.5, 2.5])


def test_crossings_tell_rise_from_fall():
    time, values = square()
    rising = crossings(time, values, 0.6, "rise")
    falling = crossings(time, values, 0.6, "fall")
    assert rising == pytest.approx([0.5, 1.5, 2.5], abs=0.01)
    assert falling == pytest.approx([1.0, 2.0], abs=0.01)


def test_crossings_reject_garbled_traces():
    with pytest.raises(ValueError, match="shape"):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError, match="nan"):
        crossings([0, 1, 2], [0, numpy.nan, 1], 0.5)
    with pytest.raises(ValueError, match="increasing"):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError, match="two samples"):
        crossings([0], [0], 0.5)
    with pytest.raises(ValueError, match="direction"):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_slack_known_answer():
    clock = [1.0, 2.0]
    data = [0.7, 1.2, 1.9]
    setup, hold = setup_hold_slacks(clock, data, 1.0, setup=0.05, hold=0.02, start=0, stop=5)
    assert setup == pytest.approx([0.25, 0.05])
    assert hold == pytest.approx([0.18])


def test_slack_goes_negative_when_data_crosses_the_edge():
    setup, hold = setup_hold_slacks([1.0], [0.99, 1.01], 1.0, setup=0.05, hold=0.05, start=0, stop=5)
    assert setup[0] == pytest.approx(-0.04)
    assert hold[0] == pytest.approx(-0.04)


def test_slack_with_swapped_clock_and_data_is_not_the_same():
    setup, hold = setup_hold_slacks([1.0], [0.6], 1.0, setup=0.0, hold=0.0, start=0, stop=5)
    swapped_setup, swapped_hold = setup_hold_slacks([0.6], [1.0], 1.0, setup=0.0, hold=0.0, start=0, stop=5)
    assert setup == pytest.approx([0.4]) and hold.size == 0
    assert swapped_hold == pytest.approx([0.4]) and swapped_setup.size == 0


def test_slack_window_and_period():
    setup, hold = setup_hold_slacks([1.0, 3.0], [0.2, 2.5], 0.6, 0.0, 0.0, start=2.0, stop=4.0)
    assert setup == pytest.approx([0.5])
    assert hold.size == 0
    with pytest.raises(ValueError, match="period"):
        setup_hold_slacks([1.0], [0.5], 0.0, 0.0, 0.0, 0, 1)


def test_edge_slacks_known_answer():
    setups, holds = edge_slacks([1.0, 2.0, 3.0], [0.7, 1.2, 1.9], 1.0, setup=0.05, hold=0.02)
    assert setups[:2] == pytest.approx([0.25, 0.05])
    assert holds[:2] == pytest.approx([0.18, numpy.nan], nan_ok=True)
    assert numpy.isnan(setups[2]) and numpy.isnan(holds[2])


def test_edge_slacks_keep_clock_order():
    setups, holds = edge_slacks([2.0, 1.0], [0.6, 1.9], 1.0, setup=0.0, hold=0.0)
    assert setups == pytest.approx([0.1, 0.4])
    assert holds == pytest.approx([numpy.nan, 0.9], nan_ok=True)


def test_edge_slacks_catch_a_factor_of_two():
    setups, _ = edge_slacks([1.0], [0.8], 1.0, setup=0.1, hold=0.0)
    assert setups[0] == pytest.approx(0.1)
    assert setups[0] != pytest.approx(0.2)


def test_edge_slacks_without_data_leave_nothing_to_judge():
    setups, holds = edge_slacks([1.0, 2.0], [], 1.0, 0.0, 0.0)
    assert numpy.all(numpy.isnan(setups)) and numpy.all(numpy.isnan(holds))
    with pytest.raises(ValueError, match="no value"):
        worst(setups[numpy.isfinite(setups)], "capture setup at 1.2 ns arrival")


def test_edge_slacks_reject_garbled_input():
    with pytest.raises(ValueError, match="period"):
        edge_slacks([1.0], [0.5], -1.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        edge_slacks([1.0], ["late"], 1.0, 0.0, 0.0)


def test_worst_in_both_orders():
    assert worst([0.3, -0.1, 0.2], "x") == pytest.approx(-0.1)
    assert worst([0.2, -0.1, 0.3][::-1], "x") == pytest.approx(-0.1)
    assert worst([5.0, 7.0], "x") == worst([7.0, 5.0], "x") == 5.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no value for capture setup"):
        worst([], "capture setup")
    with pytest.raises(ValueError, match="finite"):
        worst([1.0, numpy.inf], "x")


def test_order_of_a_known_word():
    time = numpy.linspace(0, 8, 801)
    word = numpy.array([1, 0, 0, 1, 1, 1, 0, 1])
    values = 1.2 * word[numpy.minimum(time.astype(int), 7)]
    received = sample_bits(time, values, numpy.arange(8) + 0.5, 0.6)
    assert order_errors(received, word) == 0
    swapped = word[[1, 0, 2, 3, 4, 5, 6, 7]]
    assert order_errors(received, swapped) == 2
    assert order_errors(received, numpy.roll(word, 1)) == 4


def test_order_rejects_missing_symbols():
    with pytest.raises(ValueError, match="differ"):
        order_errors([1, 0, 1], [1, 0])
    with pytest.raises(ValueError, match="differ"):
        order_errors([], [])
    with pytest.raises(ValueError, match="outside"):
        sample_bits([0, 1], [0, 1], [2.0], 0.5)
    with pytest.raises(ValueError, match="no sampling"):
        sample_bits([0, 1], [0, 1], [], 0.5)


def test_bisection_finds_a_known_threshold():
    search = Bisection(-0.3, 0.5)
    for _ in range(20):
        probe = search.probe()
        search.update(probe, probe >= 0.037)
    assert search.high == pytest.approx(0.037, abs=1e-5)
    assert search.low < 0.037 <= search.high


def test_bisection_bracketed_only_after_both_outcomes():
    for first, second in ((True, False), (False, True)):
        search = Bisection(0.0, 1.0)
        assert not search.bracketed()
        search.update(search.probe(), first)
        assert not search.bracketed()
        search.update(search.probe(), second)
        assert search.bracketed()


def test_bisection_that_always_passes_is_not_bracketed():
    search = Bisection(-0.3, 0.5)
    for _ in range(8):
        search.update(search.probe(), True)
    assert search.high == pytest.approx(-0.3, abs=0.004)
    assert not search.bracketed()


def test_bisection_rejects_bad_input():
    with pytest.raises(ValueError, match="below"):
        Bisection(0.5, -0.3)
    search = Bisection(0.0, 1.0)
    with pytest.raises(ValueError, match="outside"):
        search.update(2.0, True)


def test_read_wrdata(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    time, (first, second) = read_wrdata(path, 2)
    assert time == pytest.approx([0, 1, 2])
    assert second == pytest.approx([5, 6, 7])
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path, 3)
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "missing.txt", 1)
    path.write_text("0 1 0 5\n1 2 1.5 6\n")
    with pytest.raises(ValueError, match="different time"):
        read_wrdata(path, 2)


def test_duty_cycle_known_and_swapped():
    assert duty_cycle([0.0, 1.0, 2.0], [0.3, 1.3]) == pytest.approx(0.3)
    assert duty_cycle([0.3, 1.3, 2.3], [1.0, 2.0]) == pytest.approx(0.7)


def test_duty_cycle_rejects_missing_edges():
    with pytest.raises(ValueError, match="two rising"):
        duty_cycle([0.0], [0.5])
    with pytest.raises(ValueError, match="0 falling edges"):
        duty_cycle([0.0, 1.0, 2.0], [0.5])


def test_transition_times_of_ramps():
    time = numpy.array([0.0, 1.0, 2.0, 2.5])
    values = numpy.array([0.0, 1.0, 1.0, 0.0])
    assert transition_times(time, values, 0.2, 0.8, "rise") == pytest.approx([0.6])
    assert transition_times(time, values, 0.2, 0.8, "fall") == pytest.approx([0.3])
    with pytest.raises(ValueError, match="below"):
        transition_times(time, values, 0.8, 0.2, "rise")


def exponential_pushout(offset, tau=0.014, knee=0.183):
    return 1 + 0.1 * numpy.exp(-(offset - knee) / tau)


def test_pushout_offset_known_answer():
    failing = (0.147, exponential_pushout(0.147))
    passing = (0.209, exponential_pushout(0.209))
    assert pushout_offset(failing, passing, 1.1) == pytest.approx(0.183, abs=1e-9)
    assert pushout_offset(failing, passing, 1.2) == pytest.approx(0.183 - 0.014 * numpy.log(2), abs=1e-9)


def test_pushout_offset_linear_when_the_passing_probe_shows_no_pushout():
    assert pushout_offset((-0.096, 1.3), (-0.064, 0.9), 1.1) == pytest.approx(-0.080)
    assert pushout_offset((-0.096, 1.5), (-0.064, 0.9), 1.1) == pytest.approx(-0.096 + 0.032 * 2 / 3)


def test_pushout_offset_missed_capture_gives_the_passing_offset():
    assert pushout_offset((0.10, None), (0.13, 1.05), 1.1) == pytest.approx(0.13)
    assert pushout_offset((0.10, numpy.nan), (0.13, 1.05), 1.1) == pytest.approx(0.13)


def test_pushout_offset_rejects_swapped_or_garbled_probes():
    with pytest.raises(ValueError, match="below"):
        pushout_offset((0.2, 1.05), (0.1, 1.3), 1.1)
    with pytest.raises(ValueError, match="passing probe"):
        pushout_offset((0.1, 1.3), (0.2, 1.15), 1.1)
    with pytest.raises(ValueError, match="passing probe"):
        pushout_offset((0.1, 1.3), (0.2, None), 1.1)
    with pytest.raises(ValueError, match="failing probe"):
        pushout_offset((0.1, 1.05), (0.2, 1.02), 1.1)
