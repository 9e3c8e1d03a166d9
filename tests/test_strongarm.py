import numpy as np
import pytest

from measure import strongarm

VDD = 1.2


def race(winner_at, loser_peak=0.3, stop=1.0e-9, step=1e-12):
    """outp rises through vdd/2 at winner_at, outn rises to loser_peak and falls back."""
    time = np.arange(0, stop, step)
    winner = np.clip((time - (winner_at - 50e-12)) / 100e-12, 0, 1) * VDD
    loser = loser_peak * np.exp(-((time - winner_at) / 100e-12) ** 2)
    return time, winner, loser


def test_decision_known_answer():
    time, outp, outn = race(0.45e-9)
    sign, separation, delay = strongarm.decision(time, outp, outn, 0.1e-9, 0.9e-9, VDD)
    assert sign == 1
    assert delay == pytest.approx(0.35e-9, abs=2e-12)
    assert separation == pytest.approx(VDD, abs=1e-3)


def test_decision_swapped_outputs():
    time, outp, outn = race(0.45e-9)
    sign, _, delay = strongarm.decision(time, outn, outp, 0.1e-9, 0.9e-9, VDD)
    assert sign == -1
    assert delay == pytest.approx(0.35e-9, abs=2e-12)


def test_decision_without_crossing():
    time = np.linspace(0, 1e-9, 101)
    outp = np.full_like(time, 0.55)
    outn = np.full_like(time, 0.50)
    sign, separation, delay = strongarm.decision(time, outp, outn, 0.1e-9, 0.9e-9, VDD)
    assert sign == 1 and separation == pytest.approx(0.05)
    assert np.isnan(delay)


def test_decision_rejects_garbled_input():
    time, outp, outn = race(0.45e-9)
    with pytest.raises(ValueError):
        strongarm.decision(time, outp[:-1], outn, 0.1e-9, 0.9e-9, VDD)
    outp = outp.copy()
    outp[10] = np.nan
    with pytest.raises(ValueError):
        strongarm.decision(time, outp, outn, 0.1e-9, 0.9e-9, VDD)
    with pytest.raises(ValueError):
        strongarm.decision(time, outn, outn, 0.1e-9, 2e-9, VDD)


def test_aperture_known_answer():
    assert strongarm.aperture([-40, -20, 0, 20, 50], [False, False, True, True, True]) == 0
    assert strongarm.aperture([-40, -20, 0, 20, 50], [True, False, False, True, True]) == 20


def test_aperture_outside_the_delays_fails():
    with pytest.raises(ValueError, match="longest"):
        strongarm.aperture([0, 20, 50], [True, True, False])
    with pytest.raises(ValueError, match="every hold"):
        strongarm.aperture([0, 20, 50], [True, True, True])
    with pytest.raises(ValueError):
        strongarm.aperture([0, 50, 20], [False, True, True])
    with pytest.raises(ValueError):
        strongarm.aperture([0, 20], [False])


def test_peak_deviation_known_answer():
    time = np.linspace(0, 1e-9, 1001)
    values = 0.6 + 0.004 * np.sin(2 * np.pi * time / 1e-9)
    assert strongarm.peak_deviation(time, values, 0.6, 0, 1e-9) == pytest.approx(0.004, rel=1e-3)
    assert strongarm.peak_deviation(time, values, 0.6, 0, 0.1e-9) == pytest.approx(0.004 * np.sin(0.2 * np.pi), rel=1e-3)
    with pytest.raises(ValueError):
        strongarm.peak_deviation(time, values, 0.6, 2e-9, 3e-9)
    with pytest.raises(ValueError):
        strongarm.peak_deviation(time, values, np.full(time.size, np.nan), 0, 1e-9)


def test_worst_in_both_orders():
    assert strongarm.worst([3.0, -5.0]) == -5.0
    assert strongarm.worst([-5.0, 3.0]) == -5.0
    assert strongarm.worst([5.0, -3.0]) == 5.0
    assert strongarm.worst([-3.0, 5.0]) == 5.0


def test_worst_rejects_garbled_input():
    with pytest.raises(ValueError):
        strongarm.worst([])
    with pytest.raises(ValueError):
        strongarm.worst([1.0, float("nan")])


def load_bench():
    import importlib.util
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("strongarm_bench", root / "benches/strongarm_alone.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_reads_waveforms_and_rejects_garbled_files(tmp_path):
    bench = load_bench()
    good = tmp_path / "good.dat"
    good.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n")
    time, waves = bench.read(str(good), ["a", "b"])
    assert list(time) == [0, 1e-12] and list(waves["b"]) == [0.2, 0.4]
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 0.1\n1e-12 0.3\n")
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read(str(short), ["a", "b"])
    broken = tmp_path / "broken.dat"
    broken.write_text("time v(a) v(b)\n0 0.1 nan\n1e-12 0.3 0.4\n")
    with pytest.raises(bench.BenchError, match="nan"):
        bench.read(str(broken), ["a", "b"])
    with pytest.raises(bench.BenchError, match="no waveform"):
        bench.read(str(tmp_path / "missing.dat"), ["a", "b"])


def test_bench_dac_levels():
    bench = load_bench()
    assert bench.dac_differential(112, 1.2) == pytest.approx(0.3)
    assert bench.dac_differential(16, 1.2) == pytest.approx(-0.3)
    assert bench.dac_differential(64, 1.2) == 0
