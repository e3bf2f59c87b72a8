"""Level 3 (loop measurements): detector errors, lock verdict and locked jitter on known inputs."""
import numpy as np
import pytest

from asrota_bench import loop_measure as lm
from asrota_bench.measure import MeasureError

T = 4e-9


def test_detector_errors_sign_and_size():
    ref = np.arange(10) * T + 1e-9
    fb = ref + np.linspace(30e-12, -30e-12, 10)
    err = lm.detector_errors(ref, fb, T)
    assert err[0] == pytest.approx(30e-12, abs=1e-15)     # feedback late: positive
    assert err[-1] == pytest.approx(-30e-12, abs=1e-15)   # feedback early: negative
    half = lm.detector_errors(ref, fb * 1.0 + 0.0, 2 * T)
    assert np.allclose(half, err)


def test_detector_errors_missing_feedback_is_nan():
    ref = np.arange(5) * T
    fb = np.array([0.0 + 5e-12, 3 * T - 5e-12])
    err = lm.detector_errors(ref, fb, T)
    assert np.isnan(err[1]) and np.isnan(err[4])
    assert err[3] == pytest.approx(-5e-12)


def test_lock_verdict_cases():
    n = 60
    errors = np.full(n, 3e-12)
    flags = np.r_[np.zeros(20, int), np.ones(40, int)]
    v, first = lm.lock_verdict(errors, flags)
    assert v == 1 and first == 20
    e2 = errors.copy(); e2[-5] = 25e-12
    assert lm.lock_verdict(e2, flags)[0] == 0
    e3 = errors.copy(); e3[-5] = -25e-12
    assert lm.lock_verdict(e3, flags)[0] == 0
    f2 = flags.copy(); f2[-10] = 0
    v, first = lm.lock_verdict(errors, f2)
    assert v == 0 and first == n - 9
    e4 = errors.copy(); e4[-1] = np.nan
    assert lm.lock_verdict(e4, flags)[0] == 0
    with pytest.raises(MeasureError):
        lm.lock_verdict(errors[:10], flags[:10])
    with pytest.raises(MeasureError):
        lm.lock_verdict(errors, flags[:-1])


def test_locked_jitter_known_modulation():
    period = 250e-12
    k = np.arange(400)
    edges = k * period + 1.5e-12 * np.sin(2 * np.pi * k / 37)   # 3 ps peak to peak
    pp = lm.locked_jitter_pp(edges, 10 * period, 390 * period, period)
    assert pp == pytest.approx(3e-12, rel=0.03)
    # the same clock measured against a period 0.1 % off shows a ramp far above 3 ps
    assert lm.locked_jitter_pp(edges, 10 * period, 390 * period, period * 1.001) > 20e-12
    with pytest.raises(MeasureError):
        lm.locked_jitter_pp(edges[:50], 10 * period, 390 * period, period)


def test_levels_at_and_outside():
    t = np.linspace(0, 1e-9, 11)
    v = np.r_[np.zeros(5), np.full(6, 0.7)]
    assert list(lm.levels_at([0.1e-9, 0.9e-9], t, v, 0.7)) == [0, 1]
    with pytest.raises(MeasureError):
        lm.levels_at([2e-9], t, v, 0.7)
