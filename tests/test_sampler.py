import numpy as np
import pytest

from measure import sampler


def square(period, high, count, step=1e-12, rise=20e-12):
    """Clock from 0 to 1 V, rising at 0, period, 2 period, ..."""
    time = np.arange(0, count * period, step)
    phase = np.mod(time, period)
    value = np.clip(phase / rise, 0, 1) - np.clip((phase - high) / rise, 0, 1)
    return time, value


def test_crossings_known_edges():
    time, value = square(1.6e-9, 0.8e-9, 3)
    rise = sampler.crossings(time, value, 0.5, "rise")
    fall = sampler.crossings(time, value, 0.5, "fall")
    assert np.allclose(rise, [10e-12, 1.61e-9, 3.21e-9], atol=1e-13)
    assert np.allclose(fall, [0.81e-9, 2.41e-9, 4.01e-9], atol=1e-13)
    both = sampler.crossings(time, value, 0.5)
    assert both.size == 6 and np.all(np.diff(both) > 0)


def test_crossings_reject_garbled_trace():
    with pytest.raises(ValueError, match="same length"):
        sampler.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError, match="nan"):
        sampler.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError, match="increasing"):
        sampler.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError, match="direction"):
        sampler.crossings([0, 1], [0, 1], 0.5, "up")


def test_edge_gaps_known_answer():
    # data changes at 0.3 and 1.9 ns, clock at 1.0 ns
    setup, hold = sampler.edge_gaps([0.3e-9, 1.9e-9], [1.0e-9])
    assert setup[0] == pytest.approx(0.7e-9)
    assert hold[0] == pytest.approx(0.9e-9)


def test_edge_gaps_swapped_edge_moves_the_margin():
    # a clock half a period late swaps the setup and hold sides
    setup, hold = sampler.edge_gaps([0.0, 1.6e-9, 3.2e-9], [1.2e-9, 2.8e-9])
    assert np.allclose(setup, 1.2e-9) and np.allclose(hold, 0.4e-9)
    setup, hold = sampler.edge_gaps([0.0, 1.6e-9, 3.2e-9], [0.4e-9, 2.0e-9])
    assert np.allclose(setup, 0.4e-9) and np.allclose(hold, 1.2e-9)


def test_edge_gaps_need_bracketing_changes():
    with pytest.raises(ValueError, match="two changes"):
        sampler.edge_gaps([0.5e-9], [1e-9])
    with pytest.raises(ValueError, match="no edge"):
        sampler.edge_gaps([0.5e-9, 0.7e-9], [1e-9])
    with pytest.raises(ValueError, match="1-d"):
        sampler.edge_gaps(np.zeros((2, 2)), [1e-9])


def test_stage_slack_charges_clock_to_output_on_both_sides():
    data = [0.3e-9, 1.9e-9, 3.5e-9]
    clock = [1.0e-9, 2.6e-9]
    output = [1.08e-9, 2.7e-9]
    setup, hold, to_output = sampler.stage_slack(data, clock, output)
    assert to_output == pytest.approx(0.1e-9)
    assert setup == pytest.approx(0.6e-9)
    assert hold == pytest.approx(0.8e-9)


def test_stage_slack_fails_without_output():
    with pytest.raises(ValueError):
        sampler.stage_slack([0.3e-9, 1.9e-9], [1.0e-9, 2.6e-9], [])
    with pytest.raises(ValueError, match="within one clock period"):
        sampler.stage_slack([0.3e-9, 1.9e-9], [1.0e-9, 2.6e-9], [9e-9])


def test_worst_picks_smallest_in_both_orders():
    assert sampler.worst({"first": 120.0, "last": 80.0}) == ("last", 80.0)
    assert sampler.worst({"last": 80.0, "first": 120.0}) == ("last", 80.0)
    assert sampler.worst({"a": -5.0, "b": 3.0}) == ("a", -5.0)
    assert sampler.worst({"b": 3.0, "a": -5.0}) == ("a", -5.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError, match="no figures"):
        sampler.worst({})
    with pytest.raises(ValueError, match="not finite"):
        sampler.worst({"a": float("nan"), "b": 1.0})


def test_threshold_known_answer():
    inputs = np.linspace(-10e-3, 10e-3, 41)
    decisions = (inputs > 3.2e-3).astype(int)
    # steps of 0.5 mV, so the flip lies between 3.0 and 3.5 mV
    assert sampler.threshold(inputs, decisions) == pytest.approx(3.25e-3, abs=1e-9)


def test_threshold_ignores_order_and_a_stray_decision():
    inputs = np.linspace(-10e-3, 10e-3, 41)
    decisions = (inputs > -4.2e-3).astype(int)
    decisions[2] = 1
    order = np.random.default_rng(7).permutation(inputs.size)
    assert sampler.threshold(inputs[order], decisions[order]) == pytest.approx(-4.25e-3, abs=1e-9)


def test_threshold_swapped_sign_fails():
    inputs = np.linspace(-10e-3, 10e-3, 41)
    with pytest.raises(ValueError, match="sign is swapped"):
        sampler.threshold(inputs, (inputs < 0).astype(int))


def test_threshold_missing_or_garbled_input_fails():
    inputs = np.linspace(-10e-3, 10e-3, 41)
    with pytest.raises(ValueError, match="never crossed"):
        sampler.threshold(inputs, np.ones(41, dtype=int))
    with pytest.raises(ValueError, match="same length"):
        sampler.threshold(inputs, np.ones(40, dtype=int))
    with pytest.raises(ValueError, match="0 or 1"):
        sampler.threshold(inputs, np.full(41, 0.5))
    with pytest.raises(ValueError, match="too few"):
        sampler.threshold([], [])


def byte_table(bits):
    return {b: pair for b, pair in enumerate(bits)}


BYTES = [(1, 0), (0, 0), (1, 1), (0, 1), (1, 0), (1, 1)]


def test_latency_known_delay():
    expected = byte_table(BYTES)
    captured = {b + 4: pair for b, pair in expected.items()}
    delay, errors, compared, runner_up = sampler.latency(captured, expected, range(2, 7))
    assert (delay, errors, compared) == (4, 0, 6)
    assert runner_up >= 2


def test_latency_one_more_or_less_is_found():
    expected = byte_table(BYTES)
    for true_delay in (3, 5):
        captured = {b + true_delay: pair for b, pair in expected.items()}
        assert sampler.latency(captured, expected, range(2, 7))[0] == true_delay


def test_latency_counts_a_wrong_bit_and_swapped_bits():
    expected = byte_table(BYTES)
    captured = {b + 4: pair for b, pair in expected.items()}
    captured[6] = (captured[6][0], 1 - captured[6][1])
    delay, errors, _, _ = sampler.latency(captured, expected, range(2, 7))
    assert (delay, errors) == (4, 1)
    swapped = {b + 4: (pair[1], pair[0]) for b, pair in expected.items()}
    assert sampler.latency(swapped, expected, [4])[1] == 6


def test_latency_refuses_a_tie_and_garbled_input():
    expected = {0: (1, 0), 1: (1, 0), 2: (1, 0)}
    captured = {m: (1, 0) for m in range(8)}
    with pytest.raises(ValueError, match="equally well"):
        sampler.latency(captured, expected, range(2, 5))
    with pytest.raises(ValueError, match="no captured"):
        sampler.latency({}, expected, range(2, 5))
    with pytest.raises(ValueError, match="pair of 0 or 1"):
        sampler.latency({4: (1, 2)}, expected, range(2, 5))
    with pytest.raises(ValueError, match="two or more"):
        sampler.latency({9: (1, 0)}, expected, range(2, 5))


def test_search_result_reads_after_the_last_window():
    time = np.linspace(0, 10e-9, 101)
    register = np.where(time < 5e-9, 0.0, -2.5e-3)
    assert sampler.search_result(time, register, 8e-9) == pytest.approx(-2.5e-3)
    assert sampler.search_result(time, register, 2e-9) == pytest.approx(0.0)
    with pytest.raises(ValueError, match="outside"):
        sampler.search_result(time, register, 12e-9)
    with pytest.raises(ValueError, match="nan"):
        sampler.search_result(time, np.full(101, np.nan), 8e-9)


def test_sampling_delay_known_answer_and_factor_of_two():
    edges = np.array([0.0, 1.6, 3.2]) * 1e-9
    assert sampler.sampling_delay(edges, edges + 0.85e-9, 1.6e-9) == pytest.approx(0.85e-9)
    assert sampler.sampling_delay(edges, edges + 0.425e-9, 1.6e-9) == pytest.approx(0.425e-9)


def test_sampling_delay_of_a_period_or_more_fails():
    edges = np.array([0.0, 1.6, 3.2]) * 1e-9
    with pytest.raises(ValueError, match="a period or more"):
        sampler.sampling_delay(edges, np.array([1.7, 3.3]) * 1e-9, 1.6e-9)
    with pytest.raises(ValueError, match="no end follows"):
        sampler.sampling_delay(edges, np.array([-1.0]) * 1e-9, 1.6e-9)


def decision_trace(values, samples, settle=0.3e-9):
    """Latch output that shows value i from samples[i] + settle / 2 to the next sample."""
    time = np.arange(0, samples[-1] + 1e-9, 1e-12)
    out = np.zeros_like(time)
    for value, sample in zip(values, samples):
        out[time >= sample + settle / 2] = 1.2 * value
    return time, out


def test_wrong_decisions_known_answer():
    samples = np.array([1.0, 2.6, 4.2, 5.8]) * 1e-9
    time, out = decision_trace([1, 0, 1, 0], samples)
    windows = [(s - 0.5e-9, s + 0.5e-9, v) for s, v in zip(samples, [1, 0, 1, 0])]
    assert sampler.wrong_decisions(time, out, samples, windows, 0.6, 0.75e-9) == (0, 4)
    # decisions of the previous window, as a slow input gives them
    late = [(s - 0.5e-9, s + 0.5e-9, v) for s, v in zip(samples, [0, 1, 0, 1])]
    assert sampler.wrong_decisions(time, out, samples, late, 0.6, 0.75e-9) == (4, 4)


def test_wrong_decisions_read_after_the_settle_time():
    samples = np.array([1.0, 2.6]) * 1e-9
    time, out = decision_trace([1, 0], samples, settle=1.0e-9)
    windows = [(0.5e-9, 1.5e-9, 1), (2.1e-9, 3.1e-9, 0)]
    # 0.3 ns after each edge the output still shows the decision before it
    assert sampler.wrong_decisions(time, out, samples, windows, 0.6, 0.3e-9) == (2, 2)
    assert sampler.wrong_decisions(time, out, samples, windows, 0.6, 0.75e-9) == (0, 2)


def test_wrong_decisions_missing_or_garbled_input_fails():
    samples = np.array([1.0, 2.6]) * 1e-9
    time, out = decision_trace([1, 0], samples)
    with pytest.raises(ValueError, match="0 sampling edges"):
        sampler.wrong_decisions(time, out, samples, [(5e-9, 6e-9, 1)], 0.6, 0.75e-9)
    with pytest.raises(ValueError, match="2 sampling edges"):
        sampler.wrong_decisions(time, out, samples, [(0.0, 3e-9, 1)], 0.6, 0.75e-9)
    with pytest.raises(ValueError, match="no windows"):
        sampler.wrong_decisions(time, out, samples, [], 0.6, 0.75e-9)
    with pytest.raises(ValueError, match="after the trace ends"):
        sampler.wrong_decisions(time, out, samples, [(2.1e-9, 3.1e-9, 0)], 0.6, 5e-9)
    with pytest.raises(ValueError, match="nan"):
        sampler.wrong_decisions(time, np.full_like(out, np.nan), samples, [(0.5e-9, 1.5e-9, 1)], 0.6, 0.75e-9)


def control_trace(vdd=1.2, tau=2e-9, switch=1e-9, rise=True, stop=20e-9):
    """A control node that leaves one rail at switch and approaches the other with time constant tau."""
    time = np.linspace(0, stop, 20001)
    approach = 1 - np.exp(-np.clip(time - switch, 0, None) / tau)
    return time, vdd * approach if rise else vdd * (1 - approach)


def test_rail_distance_known_answer():
    # an exponential comes within 1 % of its rail after tau * ln(100)
    time, calb = control_trace()
    at = 1e-9 + 2e-9 * np.log(100)
    assert sampler.rail_distance(time, calb, 1.2, "high", at) == pytest.approx(0.01, rel=1e-4)
    time, cal = control_trace(rise=False)
    assert sampler.rail_distance(time, cal, 1.2, "low", 1e-9 + 2e-9 * np.log(10)) == pytest.approx(0.1, rel=1e-4)
    assert sampler.rail_distance(time, cal, 1.2, "low", 0.5e-9) == pytest.approx(1.0)


def test_rails_settled_known_answer():
    time, calb = control_trace(rise=True)
    _, cal = control_trace(tau=0.5e-9, rise=False)
    found = sampler.rails_settled(time, {"calb": (calb, "high"), "cal_en": (cal, "low")}, 1.2, 13e-9)
    assert found["calb"] == pytest.approx(np.exp(-6.0), rel=1e-3)
    assert found["cal_en"] == pytest.approx(np.exp(-24.0), abs=1e-9)


def test_rails_settled_fails_before_the_node_has_settled():
    # the bench's first wait: a sample 1.4 ns after the switch, calb still near the other rail
    time, calb = control_trace(tau=4e-9)
    _, cal = control_trace(tau=0.5e-9, rise=False)
    nodes = {"calb": (calb, "high"), "cal_en": (cal, "low")}
    with pytest.raises(ValueError, match="calb .* more than 1 %"):
        sampler.rails_settled(time, nodes, 1.2, 2.4e-9)
    # just short of 1 %: tau * ln(100) less 10 ps
    with pytest.raises(ValueError, match="calb"):
        sampler.rails_settled(time, nodes, 1.2, 1e-9 + 4e-9 * np.log(100) - 10e-12)
    assert sampler.rails_settled(time, nodes, 1.2, 1e-9 + 4e-9 * np.log(100) + 10e-12)["calb"] < 0.01
    # a node held on the wrong rail fails however long the wait
    with pytest.raises(ValueError, match="cal_en"):
        sampler.rails_settled(time, {"cal_en": (cal, "high")}, 1.2, 19e-9)


def test_rails_settled_missing_or_garbled_input_fails():
    time, calb = control_trace()
    with pytest.raises(ValueError, match="no nodes"):
        sampler.rails_settled(time, {}, 1.2, 15e-9)
    with pytest.raises(ValueError, match="needs"):
        sampler.rails_settled(time, {"calb": (calb,)}, 1.2, 15e-9)
    with pytest.raises(ValueError, match="nan"):
        sampler.rails_settled(time, {"calb": (np.full_like(calb, np.nan), "high")}, 1.2, 15e-9)
    with pytest.raises(ValueError, match="same length"):
        sampler.rails_settled(time, {"calb": (calb[:-5], "high")}, 1.2, 15e-9)
    with pytest.raises(ValueError, match="outside"):
        sampler.rails_settled(time, {"calb": (calb, "high")}, 1.2, 25e-9)
    with pytest.raises(ValueError, match="rail must be"):
        sampler.rails_settled(time, {"calb": (calb, "vdd")}, 1.2, 15e-9)
    with pytest.raises(ValueError, match="vdd must be"):
        sampler.rails_settled(time, {"calb": (calb, "high")}, 0.0, 15e-9)
    with pytest.raises(ValueError, match="tolerance"):
        sampler.rails_settled(time, {"calb": (calb, "high")}, 1.2, 15e-9, tolerance=1.5)


def test_rail_settle_time_known_answer():
    time, calb = control_trace(tau=2e-9, switch=1e-9)
    assert sampler.rail_settle_time(time, calb, 1.2, "high", 1e-9) == pytest.approx(2e-9 * np.log(100), rel=1e-3)
    assert sampler.rail_settle_time(time, calb, 1.2, "high", 1e-9, tolerance=0.1) == pytest.approx(
        2e-9 * np.log(10), rel=1e-3)
    # already settled from the start on
    assert sampler.rail_settle_time(time, calb, 1.2, "high", 15e-9) == 0.0


def test_rail_settle_time_counts_the_last_departure():
    # a node that comes near its rail, is kicked away at 12 ns and returns settles after the kick
    time, calb = control_trace(tau=1e-9)
    kicked = calb - 0.1 * ((time > 12e-9) & (time < 12.5e-9))
    found = sampler.rail_settle_time(time, kicked, 1.2, "high", 1e-9)
    assert 12.4e-9 < found + 1e-9 <= 12.5e-9 + 2e-12


def test_rail_settle_time_unsettled_or_garbled_fails():
    time, calb = control_trace(tau=8e-9)
    with pytest.raises(ValueError, match="by the end of the trace"):
        sampler.rail_settle_time(time, calb, 1.2, "high", 1e-9)
    with pytest.raises(ValueError, match="outside"):
        sampler.rail_settle_time(time, calb, 1.2, "high", 30e-9)
    with pytest.raises(ValueError, match="nan"):
        sampler.rail_settle_time(time, np.full_like(calb, np.nan), 1.2, "high", 1e-9)


def test_known_offset_error_known_answer():
    # -6 mV at the pads moves the residual by +6 mV
    assert sampler.known_offset_error(-0.5, 5.5, -6) == pytest.approx(0.0)
    assert sampler.known_offset_error(0.5, 5.5, -6) == pytest.approx(1.0)
    assert sampler.known_offset_error(1.5, -4.5, 6) == pytest.approx(0.0)


def test_known_offset_error_catches_a_search_that_misses_the_offset():
    # the bench's first wait: -6 mV at the pads and the residual still -0.5 mV
    assert sampler.known_offset_error(-0.5, -0.5, -6) == pytest.approx(6.0)
    # the wrong sign
    assert sampler.known_offset_error(-0.5, -6.5, -6) == pytest.approx(12.0)


def test_known_offset_error_missing_or_garbled_input_fails():
    with pytest.raises(ValueError, match="finite"):
        sampler.known_offset_error(np.nan, 5.5, -6)
    with pytest.raises(ValueError, match="finite"):
        sampler.known_offset_error(-0.5, None, -6)
    with pytest.raises(ValueError, match="zero"):
        sampler.known_offset_error(-0.5, -0.5, 0)


def kicked_tap(move, period=1.6e-9, count=12, ripple=30e-3, step=2e-12):
    """A tap that the comparator kicks down in every period and that drifts by move over the trace."""
    time = np.arange(0, count * period, step)
    phase = np.mod(time, period)
    kick = ripple * np.exp(-phase / 0.2e-9)
    return time, 0.52 + move * time / time[-1] - kick, period * (0.7 + np.arange(count))


def test_sampled_move_known_answer():
    # 2 mV over the trace, read at the edges from the first to the last: 2 mV times their span
    time, tap, edges = kicked_tap(2e-3)
    move, read = sampler.sampled_move(time, tap, edges, edges[0], edges[-1], "padcm")
    assert read.size == 12
    assert move == pytest.approx(2e-3 * (edges[-1] - edges[0]) / time[-1], rel=1e-3)
    time, tap, edges = kicked_tap(0.5e-3)
    assert sampler.sampled_move(time, tap, edges, edges[0], edges[-1])[0] == pytest.approx(
        0.5e-3 * (edges[-1] - edges[0]) / time[-1], rel=1e-3)
    # a fall counts as a rise does, and the kick's own ripple, the same at every edge, does not
    time, tap, edges = kicked_tap(-2e-3)
    assert sampler.sampled_move(time, tap, edges, edges[0], edges[-1])[0] == pytest.approx(
        2e-3 * (edges[-1] - edges[0]) / time[-1], rel=1e-3)


def test_sampled_move_reads_only_inside_the_interval():
    time, tap, edges = kicked_tap(2e-3)
    tap = tap + 5e-3 * (time < edges[3] - 0.1e-9)
    assert sampler.sampled_move(time, tap, edges, edges[3], edges[5])[0] == pytest.approx(
        2e-3 * 2 * 1.6e-9 / time[-1], rel=1e-3)


def test_sampled_move_missing_or_garbled_input_fails():
    time, tap, edges = kicked_tap(2e-3)
    with pytest.raises(ValueError, match="1 sampling edges"):
        sampler.sampled_move(time, tap, edges, edges[2], edges[2] + 1e-9, "padcm")
    with pytest.raises(ValueError, match="empty"):
        sampler.sampled_move(time, tap, edges, edges[5], edges[2])
    with pytest.raises(ValueError, match="outside"):
        sampler.sampled_move(time, tap, edges, edges[2], time[-1] + 1e-9)
    with pytest.raises(ValueError, match="nan"):
        sampler.sampled_move(time, np.full_like(tap, np.nan), edges, edges[0], edges[-1])
    with pytest.raises(ValueError, match="same length"):
        sampler.sampled_move(time, tap[:-3], edges, edges[0], edges[-1])
    with pytest.raises(ValueError, match="rise strictly"):
        sampler.sampled_move(time, tap, edges[::-1], edges[0], edges[-1])


def settling_tap(tau, count=200, period=1.6e-9, start=2e-9, depth=32e-3):
    """A kicked tap that falls by depth from start on with time constant tau."""
    time, tap, edges = kicked_tap(0.0, period, count, step=10e-12)
    return time, tap - depth * (1 - np.exp(-np.clip(time - start, 0, None) / tau)), edges


def test_sampled_settle_time_known_answer():
    # 32 mV with 10 ns: within 1 mV after tau ln 32, read at the next edge
    time, tap, edges = settling_tap(10e-9)
    found, final = sampler.sampled_settle_time(time, tap, edges, 2e-9, 1e-3)
    assert final == pytest.approx(0.52 - 32e-3 - 30e-3 * np.exp(-0.7 * 1.6e-9 / 0.2e-9), abs=1e-6)
    assert 10e-9 * np.log(32) <= found < 10e-9 * np.log(32) + 1.6e-9
    half, _ = sampler.sampled_settle_time(time, tap, edges, 2e-9, 0.5e-3)
    assert 10e-9 * np.log(64) <= half < 10e-9 * np.log(64) + 1.6e-9
    # twice the time constant, twice the time
    slow, _ = sampler.sampled_settle_time(*settling_tap(20e-9, count=300), 2e-9, 1e-3)
    assert slow == pytest.approx(2 * found, abs=3.2e-9)


def test_sampled_settle_time_unsettled_or_garbled_fails():
    # still moving at the end of the trace
    with pytest.raises(ValueError, match="still moving"):
        sampler.sampled_settle_time(*settling_tap(200e-9), 2e-9, 1e-3)
    time, tap, edges = settling_tap(10e-9)
    with pytest.raises(ValueError, match="outside"):
        sampler.sampled_settle_time(time, tap, edges, time[-1] + 1e-9, 1e-3)
    with pytest.raises(ValueError, match="tolerance"):
        sampler.sampled_settle_time(time, tap, edges, 2e-9, -1e-3)
    with pytest.raises(ValueError, match="needed"):
        sampler.sampled_settle_time(time, tap, edges[:10], 2e-9, 1e-3)
    with pytest.raises(ValueError, match="nan"):
        sampler.sampled_settle_time(time, np.full_like(tap, np.nan), edges, 2e-9, 1e-3)
