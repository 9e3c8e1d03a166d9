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


def test_far_schedule_places_the_pads_one_code_beyond():
    steps = bench.RUNS["far"][1]
    codes, pads, bursts, records, stop = bench.schedule("far", steps, WINDOW, DC)
    assert [code for _, code in codes] == [16, 112, 16]
    up, down = records
    # up: one code below the new threshold, so a lagging threshold reads 1 where 0 is right
    assert pads[1][1] == pytest.approx(DC[111])
    assert up["expected"] is False and up["final"] == DC[112]
    assert pads[2][1] == pytest.approx(DC[17])
    assert down["expected"] is True and down["final"] == DC[16]
    assert up["end"] - up["change"] == pytest.approx(WINDOW)
    assert up["stop"] == down["change"] and down["stop"] is None
    assert len(bursts) == 2 and stop > bursts[-1][1]


def test_bursts_cover_the_checked_words_after_each_window():
    steps = bench.RUNS["scan"][1]
    _, _, bursts, records, _ = bench.schedule("scan", steps, 32 * 6.4e-9, DC)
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
        bench.schedule("far", [("up", 16, 112, True), ("down", 96, 16, True)], WINDOW, DC)
