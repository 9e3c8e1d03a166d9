import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("sampler_bench", ROOT / "benches/sampler.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.14
# calb to 1 % of vdd after a switch of cal_en, ss at 105 C, no mismatch (the slowest measured)
SETTLE_SS = 10.42e-9


# padcm to 0.5 mV of its settled value after cal_en rises, read at the sampling edges, ss at 105 C
PADCM_SETTLE_SS = 20.6e-9
# sclk falls this long after the ph0 edge at the clock buffer's input, ss at 105 C
DELAY_SS = 1.11e-9


def waves(wait, tau_calb, tau_cal=0.5e-9, delay=DELAY_SS, calibration_wait=bench.CALIBRATION_WAIT_SAMPLES):
    """Synthetic bench waveforms: sclk falls delay after each ph0 edge, cal_en and calb settle exponentially."""
    _, _, residual, cal_on, cal_off, done, _ = bench.schedule(wait, calibration_wait)
    time = np.arange(0, done[2] + 0.1e-9, 2e-12)
    cal = np.zeros_like(time)
    for begin, end, level in ((cal_on, cal_off, VDD), (cal_off, time[-1] + 1, 0.0)):
        inside = time >= begin
        start = np.interp(begin, time, cal)
        cal[inside] = level + (start - level) * np.exp(-(time[inside] - begin) / tau_cal)
    calb = np.full_like(time, VDD)
    for begin, level in ((cal_on, 0.0), (cal_off, VDD)):
        inside = time >= begin
        start = np.interp(begin, time, calb)
        calb[inside] = level + (start - level) * np.exp(-(time[inside] - begin) / tau_calb)
    phase = np.mod(time - bench.edge_time(0, 0) - delay, bench.PHASE_PERIOD)
    sclk = np.where(phase < bench.PHASE_PERIOD / 2, 0.0, VDD)
    return time, {"cal_en": cal, "xsmp.calb": calb, "xsmp.sclk": sclk}, cal_on, cal_off


def test_wait_covers_the_measured_settle_with_margin():
    _, _, _, cal_on, cal_off, _, firsts = bench.schedule()
    for switch, first in ((cal_on, firsts[1]), (cal_off, firsts[2])):
        assert bench.edge_time(0, first) + DELAY_SS - switch > 1.2 * SETTLE_SS
    # and no more than that: one sample fewer leaves under a fifth of the settle as margin
    _, _, _, _, cal_off, _, firsts = bench.schedule(bench.WAIT_SAMPLES - 1)
    assert bench.edge_time(0, firsts[2]) + DELAY_SS - cal_off < 1.2 * SETTLE_SS


def test_calibration_wait_covers_the_padcm_settle_with_margin():
    _, _, _, cal_on, _, _, firsts = bench.schedule()
    assert bench.edge_time(0, firsts[1]) + DELAY_SS - cal_on > 1.2 * PADCM_SETTLE_SS
    _, _, _, cal_on, _, _, firsts = bench.schedule(calibration_wait=bench.CALIBRATION_WAIT_SAMPLES - 1)
    assert bench.edge_time(0, firsts[1]) + DELAY_SS - cal_on < 1.2 * PADCM_SETTLE_SS


def test_rails_known_answer():
    # calb with the time constant that gives the measured settle at ss
    tau = SETTLE_SS / np.log(100)
    time, found, cal_on, cal_off = waves(bench.WAIT_SAMPLES, tau)
    _, _, _, _, _, _, firsts = bench.schedule()
    figures, errors = bench.rails(time, found, VDD, cal_on, cal_off, firsts)
    assert errors == []
    # the residual search's wait is the shorter, so its first sample lies farthest from the rail
    wait = bench.edge_time(0, firsts[2]) + DELAY_SS - cal_off
    assert figures["cal_wait_ns"] == pytest.approx(wait * 1e9, abs=0.01)
    assert figures["cal_settle_ns"] == pytest.approx(SETTLE_SS * 1e9, abs=0.01)
    assert figures["cal_rail_pct"] == pytest.approx(100 * np.exp(-wait / tau), rel=0.01)


def test_rails_fail_with_the_first_wait():
    # the bench's first wait of one sample: calb far from its rail at the first trim and residual samples
    tau = SETTLE_SS / np.log(100)
    time, found, cal_on, cal_off = waves(1, tau, calibration_wait=1)
    _, _, _, _, _, _, firsts = bench.schedule(1, 1)
    figures, errors = bench.rails(time, found, VDD, cal_on, cal_off, firsts)
    assert "search 2" in errors[0] and "calb" in errors[0] and "search 3" in errors[1] and "calb" in errors[1]
    # and the residual search ends before calb has settled at all
    assert "by the end of the trace" in errors[2]
    assert figures["cal_rail_pct"] > 50


def test_rails_fail_on_a_slow_inverter_and_on_missing_edges():
    # a calb inverter twice as slow as the one measured is not settled at the first samples
    time, found, cal_on, cal_off = waves(bench.WAIT_SAMPLES, 2 * SETTLE_SS / np.log(100))
    _, _, _, _, _, _, firsts = bench.schedule()
    _, errors = bench.rails(time, found, VDD, cal_on, cal_off, firsts)
    assert errors and all("calb" in error for error in errors)
    # no sampling edge where a search starts
    found["xsmp.sclk"] = np.full_like(time, VDD)
    with pytest.raises(bench.BenchError, match="0 sampling edges"):
        bench.rails(time, found, VDD, cal_on, cal_off, firsts)
    with pytest.raises(KeyError):
        bench.rails(time, {"cal_en": found["cal_en"]}, VDD, cal_on, cal_off, firsts)


def test_known_offset_joins_the_pads_when_the_residual_search_starts():
    env = {"vdd": VDD, "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    lines = bench.circuit(env, [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], pad_offset=(-6e-3, 40e-9))
    pads = [line for line in lines if line.startswith("bpad")]
    assert len(pads) == 2 and all("(time >= 4.000000e-08 ? -0.006 : 0)" in line for line in pads)
    plain = bench.circuit(env, [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)])
    assert [line for line in plain if line.startswith("bpad")] == [
        "bpadp padp_src 0 v = 0.55 + 0.5 * (v(pat) + 0)", "bpadn padn_src 0 v = 0.55 - 0.5 * (v(pat) + 0)"]


def test_known_wait_only_in_the_known_offset_case():
    assert bench.known_wait(None, "") == bench.WAIT_SAMPLES
    assert bench.known_wait("-6", " ") == bench.WAIT_SAMPLES
    assert bench.known_wait("-6", "1") == 1
    with pytest.raises(bench.BenchError, match="without"):
        bench.known_wait(None, "1")
    for text in ("0", "-1", "1.5", "one"):
        with pytest.raises(bench.BenchError, match="whole number"):
            bench.known_wait("-6", text)


def tap_waves(move, drift=0.0):
    """Bench waveforms with padcm kicked in every period, drifting by drift over the periods before the trim
    search and moving by move over the search."""
    _, trim, _, cal_on, _, _, _ = bench.schedule()
    time, found, _, _ = waves(bench.WAIT_SAMPLES, SETTLE_SS / np.log(100))
    # sampling edges of the span before the search, of its first decision and of its last
    first = trim[0] - bench.DRIFT_SAMPLES + 1
    before, begin, end = (bench.edge_time(0, n) + DELAY_SS for n in (first, trim[0], trim[-1]))
    level = drift * np.clip((time - before) / (begin - before), 0, 1) + move * np.clip((time - begin) / (end - begin), 0, 1)
    phase = np.mod(time - bench.edge_time(0, 0) - DELAY_SS, bench.PHASE_PERIOD)
    found["xsmp.padcm"] = 0.513 + level - 0.03 * np.exp(-phase / 0.2e-9)
    return time, found, trim, cal_on


def test_padcm_drift_known_answer():
    time, found, trim, cal_on = tap_waves(0.0, 2e-3)
    figures, errors = bench.padcm_check(time, found, VDD, trim, cal_on)
    assert figures["padcm_drift_mv"] == pytest.approx(2.0, rel=0.01)
    assert len(errors) == 1 and "padcm drifted" in errors[0]
    time, found, trim, cal_on = tap_waves(0.0, 0.5e-3)
    figures, errors = bench.padcm_check(time, found, VDD, trim, cal_on)
    assert figures["padcm_drift_mv"] == pytest.approx(0.5, rel=0.01) and errors == []
    # a fall fails as a rise does
    time, found, trim, cal_on = tap_waves(0.0, -2e-3)
    assert bench.padcm_check(time, found, VDD, trim, cal_on)[1]


def test_padcm_move_is_printed_and_the_trim_search_does_not_fail_it():
    # padcm follows the trim code, so its move over the search is printed and not judged
    time, found, trim, cal_on = tap_waves(2e-3)
    figures, errors = bench.padcm_check(time, found, VDD, trim, cal_on)
    assert figures["padcm_move_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["padcm_drift_mv"] == pytest.approx(0.0, abs=1e-3) and errors == []


def test_padcm_garbled_or_missing_fails():
    time, found, trim, cal_on = tap_waves(0.5e-3)
    garbled = dict(found, **{"xsmp.padcm": np.where(time > 20e-9, np.nan, found["xsmp.padcm"])})
    figures, errors = bench.padcm_check(time, garbled, VDD, trim, cal_on)
    assert figures == {} and len(errors) == 2 and all("nan" in error for error in errors)
    stopped = dict(found, **{"xsmp.sclk": np.where(time > bench.edge_time(0, trim[2]), VDD, found["xsmp.sclk"])})
    figures, errors = bench.padcm_check(time, stopped, VDD, trim, cal_on)
    assert "padcm_move_mv" not in figures and "sampling edges" in errors[0]
    with pytest.raises(KeyError):
        bench.padcm_check(time, {"xsmp.sclk": found["xsmp.sclk"]}, VDD, trim, cal_on)
