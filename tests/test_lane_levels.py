import numpy as np
import pytest

from measure.lane import MeasureError, fitted_levels
from measure.levels import LevelError, rlm
from measure.prbs import levels, prbs13


def stream(count=200):
    return levels(prbs13(2 * count, seed=0x1ACE))


def test_fit_recovers_levels_under_isi():
    sent = stream()
    means = {-3: -0.29, -1: -0.104, 1: 0.098, 3: 0.301}
    samples = np.array([means[s] for s in sent])
    samples[1:] += 0.02 * sent[:-1]
    samples[:-2] -= 0.005 * sent[2:]
    fitted = fitted_levels(samples, sent)
    assert fitted == pytest.approx([-0.29, -0.104, 0.098, 0.301], abs=1e-9)


def test_fit_does_not_count_isi_as_level():
    sent = stream()
    samples = 0.1 * sent + 0.03 * np.roll(sent, 1)
    fitted = fitted_levels(samples, sent)
    assert fitted == pytest.approx([-0.3, -0.1, 0.1, 0.3], abs=1e-9)
    assert rlm(fitted) == pytest.approx(1.0)


def test_rlm_of_fitted_levels_takes_the_worse_side_in_either_order():
    assert rlm([-0.3, -0.1, 0.05, 0.3]) == pytest.approx(0.5)
    assert rlm([-0.3, -0.05, 0.1, 0.3]) == pytest.approx(0.5)
    assert rlm([-0.3, -0.12, 0.1, 0.3]) == pytest.approx(0.8)
    assert rlm([-0.3, -0.1, 0.12, 0.3]) == pytest.approx(0.8)
    assert rlm([-0.6, -0.2, 0.2, 0.6]) == pytest.approx(1.0)


@pytest.mark.parametrize("bad", [[0.3, 0.1, -0.1, -0.3], [0.1, 0.2, 0.3], [0.0, np.nan, 0.1, 0.2]])
def test_rlm_refuses_bad_levels(bad):
    with pytest.raises(LevelError):
        rlm(bad)


def test_fit_refuses_short_or_garbled_input():
    sent = stream()
    with pytest.raises(MeasureError):
        fitted_levels(np.zeros(20), sent[:20])
    with pytest.raises(MeasureError):
        fitted_levels(np.zeros(199), sent)
    samples = 0.1 * sent.astype(float)
    samples[5] = np.nan
    with pytest.raises(MeasureError):
        fitted_levels(samples, sent)
