import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dac_step_bench", ROOT / "benches/dac_step.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

DC = 6.25e-3 * (np.arange(128) - 64)
WINDOW = 192 * 6.4e-9
# the sampler flips 30 mV beyond the dac at the far codes
FLIPS = {**dict(enumerate(DC)), 112: DC[112] + 0.03, 16: DC[16] - 0.03}


def test_far_schedule_places_the_pads_one_code_beyond_the_sampler_threshold():
    steps = bench.RUNS["far"][1]
    codes, pads, bursts, records, stop = bench.schedule("far", steps, WINDOW, DC, FLIPS)
    assert [code for _, code in codes] == [16, 112, 16]
    up, down = records
    # up: one code below the new threshold, so a lagging threshold reads 1 where 0 is right
    assert pads[1][1] == pytest.approx(FLIPS[112] - 6.25e-3)
    assert up["expected"] is False and up["final"] == DC[112]
    assert pads[2][1] == pytest.approx(FLIPS[16] + 6.25e-3)
    assert down["expected"] is True and down["final"] == DC[16]
    assert up["end"] - up["change"] == pytest.approx(WINDOW)
    assert up["stop"] == down["change"] and down["stop"] is None
    assert len(bursts) == 2 and stop > bursts[-1][1]


def test_bursts_cover_the_checked_words_after_each_window():
    steps = bench.RUNS["scan"][1]
    _, _, bursts, records, _ = bench.schedule("scan", steps, 32 * 6.4e-9, DC, FLIPS)
    # the scan's step down is timed only
    assert [record["checked"] for record in records] == [True, False]
    assert len(bursts) == 1
    begin, end = bursts[0]
    assert begin == pytest.approx(records[0]["end"] - bench.PRE_ROLL * bench.PHASE_PERIOD)
    assert end > records[0]["end"] + (bench.CHECKED + 1) * bench.PHASE_PERIOD
    assert records[0]["change"] < begin
    # each step starts on a clk312 edge plus the launch delay, settled from the one before
    for record in records:
        cycles = (record["change"] - bench.LAUNCH - bench.START) / bench.CYCLE
        assert cycles == pytest.approx(round(cycles))
    assert records[1]["change"] - records[0]["change"] >= bench.REST


def test_schedule_refuses_steps_that_do_not_join():
    with pytest.raises(bench.BenchError):
        bench.schedule("far", [("up", 16, 112, True), ("down", 96, 16, True)], WINDOW, DC, FLIPS)


def test_ph0_bursts_run_the_clock_inside_and_cap_the_step():
    deck = importlib.util.spec_from_file_location("sampler_deck", ROOT / "benches/sampler_deck.py")
    sampler_deck = importlib.util.module_from_spec(deck)
    deck.loader.exec_module(sampler_deck)
    points = sampler_deck.burst_points([(10e-9, 20e-9)], 1.2, pitch=0.1e-9)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    inside = times > 10e-9
    assert np.max(np.diff(times[inside])) <= 0.1e-9 + 1e-15
    # rising edges on the ph0 grid, the first after the burst opens and the last period inside it
    rises = times[1:][(values[1:] > 0.6) & (values[:-1] < 0.6)]
    assert rises[0] == pytest.approx(sampler_deck.edge_time(0, 6) + sampler_deck.EDGE)
    assert rises[-1] + sampler_deck.PHASE_PERIOD - sampler_deck.EDGE <= 20e-9
    assert values[0] == 0 and values[-1] == 0


def binary_search(threshold, steps_mv):
    found = 0.0
    for step in steps_mv:
        found += -step if found > threshold else step
    return found


def test_middle_search_lands_where_the_full_search_does():
    # an ideal sampler at every threshold the middle search may report, off and on its decision points
    reach = 0.9 * sum(bench.MIDDLE_STEPS_MV)
    for threshold in np.arange(-reach, reach, 0.0625):
        middle = binary_search(threshold, bench.MIDDLE_STEPS_MV)
        assert middle == binary_search(threshold, bench.SEARCH_STEPS_MV)
        assert abs(middle - threshold) <= bench.MIDDLE_STEPS_MV[-1]
    assert bench.MIDDLE_STEPS_MV[-1] == bench.SEARCH_STEPS_MV[-1]


def test_bench_pitch_leaves_a_point_inside_every_plateau():
    deck = importlib.util.spec_from_file_location("sampler_deck", ROOT / "benches/sampler_deck.py")
    sampler_deck = importlib.util.module_from_spec(deck)
    deck.loader.exec_module(sampler_deck)
    points = sampler_deck.burst_points([(10e-9, 30e-9)], 1.2, pitch=bench.PITCH)
    times = np.array([time for time, _ in points])
    inside = times[times > 10e-9]
    assert np.max(np.diff(inside)) <= bench.PITCH + 1e-15
    assert bench.PITCH < sampler_deck.PHASE_PERIOD / 2 - sampler_deck.EDGE
