"""Level 5 (model): noise spectra with known integrals, the ISF relations, and the linearised
loop's bandwidth and noise transfers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import linear, noise, params  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


def approx(value, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any
    two values in seconds."""
    return pytest.approx(value, rel=rel, abs=abs)


@pytest.fixture
def p():
    return params.load(CASES / "params_tt.json")


def test_integrate_known_integrals():
    f = np.linspace(0, 10, 11)
    assert noise.integrate(f, np.full(11, 2.0), 1.5, 7.5) == approx(12.0)
    fl = noise.log_grid(1e3, 1e8, 20000)
    # integral of 1/f^2 from 1e4 to 1e7 is 1e-4 - 1e-7
    assert noise.integrate(fl, 1 / fl ** 2, 1e4, 1e7) == approx(1e-4 - 1e-7, rel=1e-4)


@pytest.mark.parametrize("bad", [
    dict(f=[1, 2, 3], s=[1, 1, 1], lo=0.5, hi=2),          # band below the points
    dict(f=[1, 2, 3], s=[1, 1, 1], lo=1, hi=4),            # band above
    dict(f=[1, 3, 2], s=[1, 1, 1], lo=1, hi=2),            # not increasing
    dict(f=[1, 2, 3], s=[1, -1, 1], lo=1, hi=2),           # negative density
    dict(f=[1, 2, 3], s=[1, np.nan, 1], lo=1, hi=2),       # garbled
    dict(f=[1, 2, 3], s=[1, 1], lo=1, hi=2),               # lengths differ
])
def test_integrate_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        noise.integrate(np.asarray(bad["f"], float), np.asarray(bad["s"], float),
                        bad["lo"], bad["hi"])


def test_psd_of_white_noise_is_one_sided():
    fs, sigma = 1e6, 0.3
    x = sigma * np.random.default_rng(1).standard_normal(2 ** 16)
    f, s = noise.psd(x, fs, 2 ** 12)
    # one-sided: 2 sigma^2 / fs flat, its integral to fs/2 is sigma^2
    assert np.median(s) == approx(noise.white_sx(sigma, fs), rel=0.05)
    assert noise.integrate(f, s, f[0], f[-1]) == approx(sigma ** 2, rel=0.05)
    with pytest.raises(ValueError):
        noise.psd(np.r_[x[:100], np.nan], fs)


def test_flicker_sequence_has_its_spectrum():
    fs, s1, n = 1e6, 1e-6, 2 ** 16
    x = noise.flicker_sequence(n, fs, s1, np.random.default_rng(2))
    f, s = noise.psd(x, fs, 2 ** 12)
    band = noise.integrate(f, s, 1e3, 1e5)
    assert band == approx(s1 * math.log(100), rel=0.1)     # integral of s1/f
    assert np.var(x) == approx(s1 * math.log(n / 2), rel=0.25)


def test_dco_spectrum_period_jitter_and_isf(p):
    f = 1e6
    l_white = noise.l_from_sx(p, noise.dco_sx(p, f, flicker=False))
    # L(f) = f0^3 sigma_T^2 / f^2 (white FM)
    assert l_white == approx(p.f0_hz ** 3 * p.dco_sigma_period_s ** 2 / f ** 2, rel=1e-9)
    l_all = noise.l_from_sx(p, noise.dco_sx(p, f))
    assert l_all / l_white == approx(1 + p.dco_flicker_corner_hz / f)
    sig = noise.sigma_period_from_l(noise.dbc(l_white), f, p.f0_hz)
    assert sig == approx(p.dco_sigma_period_s, rel=1e-9)
    # -92 dBc/Hz at 1 MHz from 4 GHz is 0.0993 ps of period jitter
    assert noise.sigma_period_from_l(-92, 1e6, 4e9) == approx(0.0993e-12, rel=1e-3)
    # ISF: Gamma_rms 0.5, 1e-24 A^2/Hz, q_max 1 fC, at 1 MHz: 3.17e-9 (-85.0 dBc/Hz);
    # two equal sources add
    one = noise.l_white_from_isf(0.5, 1e-24, 1e-15, 1e6)
    assert one == approx(0.25e-24 / (2e-30 * (2 * math.pi * 1e6) ** 2), rel=1e-12)
    assert noise.l_white_from_isf([0.5, 0.5], [1e-24, 1e-24], 1e-15, 1e6) == approx(2 * one)
    assert noise.flicker_corner_from_isf(1e6, 0.1, 0.5) == approx(4e4)
    with pytest.raises(ValueError):
        noise.l_white_from_isf([0.5, 0.5], [1e-24], 1e-15, 1e6)
    with pytest.raises(ValueError):
        noise.dco_sx(p, 0.0)


def test_first_order_loop_bandwidth_known_answer(p):
    """Ki = 0: L ~ K / (j 2 pi f T_ref) for f << f_ref with K = Kbb Kp N dt_fine, so the
    -3 dB frequency is K f_ref / (2 pi): 159.2 kHz for K = 0.004, twice that for 0.008."""
    for k_loop, f3 in ((0.004, 159.15e3), (0.008, 318.3e3)):
        kbb = k_loop / (p.n_div * p.dt_fine_s)
        assert linear.bandwidth_hz(p, kbb, 1.0, 0.0) == approx(f3, rel=0.015)
    h0 = linear.jitter_transfer(1.0, p, 1e11, 1.0, 0.05)
    assert h0.real == approx(1.0, abs=1e-6)     # the output follows the reference
    with pytest.raises(ValueError):
        linear.bandwidth_hz(p, -1e11, 1.0, 0.0)


def test_noise_transfers_limits(p):
    kbb, kp, ki = 4e11, 1.0, 1 / 16
    fs = np.array([1e4, 60e6, 124e6])
    s = linear.output_psds(fs, p, kbb, kp, ki)
    free = noise.dco_sx(p, fs, flicker=False)
    assert s["dco_white"][0] < 1e-3 * free[0]                  # suppressed far in band
    assert s["ref"][0] == approx(noise.white_sx(p.ref_jitter_s, 250e6), rel=1e-3)
    assert set(s) == set(linear.SOURCES)
    assert all(np.all(v >= 0) for v in s.values())
    with pytest.raises(ValueError):
        linear.output_psds([130e6], p, kbb, kp, ki)


def test_code_share_includes_the_divider_delay(p):
    """a = 1/2 + t_div/T_ref: 0.55 for t_div = 0.2 ns at T_ref = 4 ns (0.6 for twice the delay,
    0.5 for none); G(z) (1 - z^-1) / (N K_t) = (1 - a) z^-1 + a z^-2, the new code's share
    first; a delay that puts a outside [0, 1) fails."""
    import dataclasses
    for t_div, a in ((0.2e-9, 0.55), (0.4e-9, 0.60), (0.0, 0.5)):
        q = dataclasses.replace(p, div_delay_s=t_div)
        assert linear.code_share(q) == approx(a, rel=1e-12)
        f = np.array([1e6, 30e6, 100e6])
        zi = linear.zinv(f, 1 / q.t_ref_s)
        g = linear.dco_g(f, q) * (1 - zi) / (q.n_div * q.dt_fine_s)
        assert np.allclose(g, (1 - a) * zi + a * zi ** 2, rtol=1e-12, atol=0)
        assert not np.allclose(g, a * zi + (1 - a) * zi ** 2, rtol=1e-6, atol=0) or a == 0.5
    for bad in (2.0e-9, -2.1e-9):
        with pytest.raises(ValueError):
            linear.code_share(dataclasses.replace(p, div_delay_s=bad))
