import numpy as np
import pytest

from measure import dac

PACKAGE = """package nelquo_pkg;
  localparam int SETTLE_WORDS = 16;
  localparam int THR_SETTLE_WORDS = 192;
  localparam int SCAN_SETTLE_WORDS = 32;
  localparam logic [6:0] MID_CODE = 7'd64;
endpackage
"""
PERIOD = 1.6e-9


def test_package_constant_by_whole_name():
    assert dac.package_constant(PACKAGE, "THR_SETTLE_WORDS") == 192
    assert dac.package_constant(PACKAGE, "SCAN_SETTLE_WORDS") == 32
    assert dac.package_constant(PACKAGE, "SETTLE_WORDS") == 16
    assert dac.package_constant(PACKAGE, "MID_CODE") == 64


def test_settle_window_in_word_clocks():
    assert dac.settle_window(PACKAGE, "THR_SETTLE_WORDS") == pytest.approx(1228.8e-9)
    assert dac.settle_window(PACKAGE, "SCAN_SETTLE_WORDS") == pytest.approx(204.8e-9)


@pytest.mark.parametrize("text", [
    PACKAGE.replace("THR_SETTLE_WORDS", "THR_WAIT"),
    PACKAGE.replace("= 192", "= 12 * 16"),
    PACKAGE + "  localparam int THR_SETTLE_WORDS = 96;\n",
    "",
])
def test_missing_or_garbled_constant_fails(text):
    with pytest.raises(ValueError):
        dac.settle_window(text, "THR_SETTLE_WORDS")


def test_zero_window_fails():
    with pytest.raises(ValueError, match="positive"):
        dac.settle_window(PACKAGE.replace("= 192", "= 0"), "THR_SETTLE_WORDS")


def single_pole(start, final, tau, change=20e-9, stop=1.5e-6, ripple=0.0, step=20e-12):
    time = np.arange(0, stop, step)
    age = np.clip(time - change, 0, None)
    values = final + (start - final) * np.exp(-age / tau)
    # a kickback spike each sampling period, which the mean must not see
    phase = np.mod(time, PERIOD)
    values += ripple * (np.exp(-phase / 50e-12) - 50e-12 / PERIOD)
    return time, values


def test_sliding_mean_removes_a_periodic_ripple():
    time, values = single_pole(0.1, 0.1, 1e-7, ripple=2e-3)
    ends, means = dac.sliding_mean(time, values, PERIOD)
    assert ends[0] == pytest.approx(PERIOD, abs=20e-12)
    assert np.max(np.abs(means - 0.1)) < 5e-5
    assert np.max(np.abs(values - 0.1)) > 1e-3


@pytest.mark.parametrize("start,final", [(-0.285, 0.285), (0.285, -0.285)])
def test_settle_time_of_a_single_pole_both_ways(start, final):
    tau = 130e-9
    time, values = single_pole(start, final, tau, ripple=2e-3)
    settle = dac.settle_time(time, values, 20e-9, final, 3.125e-3, PERIOD)
    # tau ln(step / tolerance), plus half a period of the mean's lag
    expected = tau * np.log(abs(final - start) / 3.125e-3) + PERIOD / 2
    assert settle == pytest.approx(expected, abs=1e-9)


def test_settle_time_follows_the_time_constant():
    time, values = single_pole(-0.285, 0.285, 65e-9)
    fast = dac.settle_time(time, values, 20e-9, 0.285, 3.125e-3, PERIOD)
    time, values = single_pole(-0.285, 0.285, 130e-9)
    slow = dac.settle_time(time, values, 20e-9, 0.285, 3.125e-3, PERIOD)
    assert slow / fast == pytest.approx(2, rel=0.01)


def test_settle_time_of_one_code():
    time, values = single_pole(-6.25e-3, 0.0, 130e-9, stop=400e-9)
    settle = dac.settle_time(time, values, 20e-9, 0.0, 3.125e-3, PERIOD)
    assert settle == pytest.approx(130e-9 * np.log(2) + PERIOD / 2, abs=1e-9)


def test_settle_time_counts_a_late_excursion():
    time, values = single_pole(-0.285, 0.285, 50e-9)
    values[(time > 900e-9) & (time < 905e-9)] -= 0.05
    settle = dac.settle_time(time, values, 20e-9, 0.285, 3.125e-3, PERIOD)
    assert 880e-9 < settle < 890e-9


def test_settle_time_that_never_settles_fails():
    time, values = single_pole(-0.285, 0.285, 400e-9)
    with pytest.raises(ValueError, match="still"):
        dac.settle_time(time, values, 20e-9, 0.285, 3.125e-3, PERIOD)
    time, values = single_pole(-0.285, 0.285, 130e-9)
    with pytest.raises(ValueError, match="still"):
        dac.settle_time(time, values, 20e-9, 0.285, 3.125e-3, PERIOD, end=300e-9)


def test_settle_time_without_a_step_fails():
    time, values = single_pole(0.2845, 0.285, 130e-9)
    with pytest.raises(ValueError, match="no step"):
        dac.settle_time(time, values, 20e-9, 0.285, 3.125e-3, PERIOD)


def test_settle_time_of_a_step_inside_the_band():
    # half a code that overshoots to one code past the final value and decays back
    time = np.arange(0, 600e-9, 20e-12)
    age = np.clip(time - 20e-9, 0, None)
    values = -3e-3 + 3e-3 * (1 - np.exp(-age / 5e-9)) + 6.25e-3 * (np.exp(-age / 130e-9) - np.exp(-age / 5e-9))
    settle = dac.settle_time(time, values, 20e-9, 0.0, 3.125e-3, PERIOD)
    # the excursion ends where 6.25 mV e^(-t / 130 ns) falls to 3.125 mV, plus half a period
    assert settle == pytest.approx(130e-9 * np.log(2) + PERIOD / 2, abs=1e-9)
    time, values = single_pole(-3e-3, 0.0, 130e-9, stop=600e-9)
    assert dac.settle_time(time, values, 20e-9, 0.0, 3.125e-3, PERIOD) < 2e-9


def test_settle_time_garbled_input_fails():
    time, values = single_pole(-0.285, 0.285, 130e-9)
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        dac.settle_time(time, broken, 20e-9, 0.285, 3.125e-3, PERIOD)
    with pytest.raises(ValueError, match="same length"):
        dac.settle_time(time, values[:-1], 20e-9, 0.285, 3.125e-3, PERIOD)
    with pytest.raises(ValueError, match="inside the record"):
        dac.settle_time(time, values, 2e-6, 0.285, 3.125e-3, PERIOD)
    with pytest.raises(ValueError, match="tolerance"):
        dac.settle_time(time, values, 20e-9, 0.285, 0.0, PERIOD)


def test_margin_takes_the_longer_settle_in_both_orders():
    assert dac.margin(1e-6, {"up": 700e-9, "down": 650e-9}) == ("up", pytest.approx(300e-9))
    assert dac.margin(1e-6, {"down": 650e-9, "up": 700e-9}) == ("up", pytest.approx(300e-9))
    assert dac.margin(1e-6, {"up": 650e-9, "down": 1.2e-6})[1] == pytest.approx(-200e-9)


def test_margin_rejects_missing_or_bad_settles():
    with pytest.raises(ValueError):
        dac.margin(1e-6, {})
    with pytest.raises(ValueError):
        dac.margin(1e-6, {"up": float("nan")})
    with pytest.raises(ValueError):
        dac.margin(1e-6, {"up": -1e-9})


FAR_CODES = (16, 48, 80, 112)
DAC_MV = {16: -299.7, 48: -99.9, 64: 0.1, 80: 100.0, 112: 300.1}


def test_threshold_error_less_the_offset_at_code_64():
    flips = {code: 1.1 * value + 2.0 for code, value in DAC_MV.items()}
    errors, worst = dac.threshold_error(DAC_MV, flips, FAR_CODES)
    assert errors[112] == pytest.approx(30.01 - 0.01)
    assert errors[16] == pytest.approx(-29.97 - 0.01)
    assert errors[48] == pytest.approx(-9.99 - 0.01)
    assert errors[80] == pytest.approx(10.0 - 0.01)
    assert worst == 112


@pytest.mark.parametrize("outer, inner, expected", [(31.0, -20.0, 112), (-20.0, 31.0, 16)])
def test_threshold_error_takes_the_largest_magnitude_either_way(outer, inner, expected):
    flips = dict(DAC_MV)
    flips[112] = DAC_MV[112] + outer
    flips[16] = DAC_MV[16] + inner
    errors, worst = dac.threshold_error(DAC_MV, flips, FAR_CODES)
    assert worst == expected
    assert errors[worst] == pytest.approx(31.0)


def test_threshold_error_keeps_the_sign_of_a_threshold_inside_the_dac():
    flips = {code: 0.9 * value for code, value in DAC_MV.items()}
    errors, worst = dac.threshold_error(DAC_MV, flips, FAR_CODES)
    assert worst == 112
    assert errors[112] == pytest.approx(-30.0, abs=0.02)
    assert errors[16] > 0


@pytest.mark.parametrize("change", [
    lambda d, f: f.pop(64),
    lambda d, f: d.pop(48),
    lambda d, f: f.update({80: float("nan")}),
    lambda d, f: d.update({112: "garbled"}),
])
def test_threshold_error_missing_or_garbled_input_fails(change):
    dac_mv, flips = dict(DAC_MV), dict(DAC_MV)
    change(dac_mv, flips)
    with pytest.raises(ValueError):
        dac.threshold_error(dac_mv, flips, FAR_CODES)


def test_threshold_error_without_codes_fails():
    with pytest.raises(ValueError):
        dac.threshold_error(DAC_MV, DAC_MV, [])


TAU = 122e-9
DECISION = 13.8e-9


def reference_pair(lift, tau=TAU, ripple=3e-3):
    # common mode at rest plus a lift that decays, a kickback ripple once a period and a moving differential
    time = np.arange(0.0, 16e-9, 1e-12)
    common = 0.6 + lift * np.exp(-time / tau) + ripple * np.sin(2 * np.pi * time / PERIOD)
    differential = 0.2 + 1e-3 * time / 16e-9
    return time, common + differential / 2, common - differential / 2


def expected_drift(lift, periods, tau=TAU):
    scale = lift * tau / PERIOD * (np.exp(PERIOD / tau) - 1)
    return scale * (np.exp(-DECISION / tau) - np.exp(-(DECISION - periods * PERIOD) / tau))


@pytest.mark.parametrize("lift", [1.7e-3, -1.7e-3])
@pytest.mark.parametrize("periods", [4, 7])
def test_common_mode_drift_of_a_decaying_lift(lift, periods):
    time, refp, refn = reference_pair(lift)
    drift = dac.common_mode_drift(time, refp, refn, DECISION, PERIOD, periods)
    assert drift == pytest.approx(expected_drift(lift, periods), rel=0.01)
    assert np.sign(drift) == -np.sign(lift)


def test_common_mode_drift_by_hand():
    # 3.6 mV * (exp(-13.8 / 122) - exp(-7.4 / 122)), and the period mean adds 0.7 %
    time, refp, refn = reference_pair(3.6e-3)
    assert dac.common_mode_drift(time, refp, refn, DECISION, PERIOD) * 1e3 == pytest.approx(-0.1743, abs=0.002)


def test_flat_common_mode_has_no_drift():
    time, refp, refn = reference_pair(0.0)
    assert abs(dac.common_mode_drift(time, refp, refn, DECISION, PERIOD)) < 1e-7


@pytest.mark.parametrize("change", [
    lambda t, p, n: (t, p, n[:-1]),
    lambda t, p, n: (t, np.where(t > 10e-9, np.nan, p), n),
    lambda t, p, n: (t[::-1], p, n),
    lambda t, p, n: (t[t > 8e-9], p[t > 8e-9], n[t > 8e-9]),
    lambda t, p, n: (t[t < 12e-9], p[t < 12e-9], n[t < 12e-9]),
    lambda t, p, n: (t, p, "garbled"),
])
def test_common_mode_drift_missing_or_garbled_input_fails(change):
    time, refp, refn = change(*reference_pair(1.7e-3))
    with pytest.raises(ValueError):
        dac.common_mode_drift(time, refp, refn, DECISION, PERIOD)


@pytest.mark.parametrize("periods", [0, -4, 2.5])
def test_common_mode_drift_needs_whole_periods(periods):
    time, refp, refn = reference_pair(1.7e-3)
    with pytest.raises(ValueError):
        dac.common_mode_drift(time, refp, refn, DECISION, PERIOD, periods)


@pytest.mark.parametrize("drifts, expected", [
    ({16: -0.05e-3, 48: 0.02e-3, 80: 0.03e-3, 112: -0.09e-3}, (112, -0.09e-3)),
    ({16: -0.09e-3, 48: 0.02e-3, 80: 0.03e-3, 112: -0.05e-3}, (16, -0.09e-3)),
    ({16: -0.05e-3, 48: 0.07e-3, 80: 0.01e-3, 112: 0.0}, (48, 0.07e-3)),
    ({16: 0.0, 48: 0.01e-3, 80: 0.07e-3, 112: -0.05e-3}, (80, 0.07e-3)),
])
def test_worst_drift_by_magnitude_with_its_sign(drifts, expected):
    assert dac.worst_drift(drifts) == expected


@pytest.mark.parametrize("drifts", [{}, {16: 0.0, 112: float("nan")}, {16: "garbled"}])
def test_worst_drift_missing_or_garbled_fails(drifts):
    with pytest.raises(ValueError):
        dac.worst_drift(drifts)
