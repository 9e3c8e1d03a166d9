import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sampler_timing_bench", ROOT / "benches/sampler_timing.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def waveform(points, times):
    return np.interp(times, [t for t, _ in points], [v for _, v in points])


def test_thinned_drops_only_points_inside_flat_stretches():
    points = [(0.0, 0.0), (1.0, 0.0), (2.0, 0.0), (2.5, 1.0), (3.0, 1.0), (4.0, 1.0), (5.0, -1.0)]
    assert bench.thinned(points) == [(0.0, 0.0), (2.0, 0.0), (2.5, 1.0), (4.0, 1.0), (5.0, -1.0)]
    assert bench.thinned([(0.0, 0.0), (1.0, 0.5), (2.0, 1.0), (3.0, 1.0)]) == [(0.0, 0.0), (1.0, 0.5), (2.0, 1.0),
                                                                             (3.0, 1.0)]
    assert bench.thinned(points[:1]) == points[:1]


def test_thinned_steps_are_the_same_waveform():
    values = [0.02, 0.02, -0.02, -0.02, -0.02, 0.02, 0.0, 0.0]
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9]
    full = bench.steps(values, times)
    thin = bench.thinned(full)
    assert len(thin) == 8
    grid = np.linspace(0.0, 8e-9, 80001)
    assert np.array_equal(waveform(thin, grid), waveform(full, grid))


def test_bench_pattern_holds_each_window_value_at_its_edge():
    mp0, mp1, pattern, windows, _, _ = bench.stimulus(1.2)
    for (phase, _), (edge, value, _, _) in windows.items():
        if edge > bench.segment(phase)[1] - bench.PHASE_PERIOD:
            continue
        expected = (bench.PATTERN_MV if value else -bench.PATTERN_MV) * 1e-3
        span = np.linspace(edge - 0.2e-9 + bench.EDGE + 1e-12, edge + bench.PHASE_PERIOD - 0.2e-9, 50)
        assert np.allclose(waveform(pattern, span), expected, rtol=0, atol=1e-9)
    for points in (mp0, mp1, pattern):
        values = [v for _, v in points]
        assert not any(a == b == c for a, b, c in zip(values, values[1:], values[2:]))


def test_history_pattern_keeps_every_symbol():
    pattern, windows = bench.history_stimulus(1.1e-9)
    assert len(windows) == bench.HISTORY_WINDOWS
    for edge, _, high in windows:
        sample = edge + 1.1e-9
        assert waveform(pattern, [sample])[0] == (bench.INNER_V if high else -bench.INNER_V)
        assert waveform(pattern, [sample - bench.HALF_UI - 0.1e-9])[0] == (-bench.OUTER_V if high else bench.OUTER_V)
