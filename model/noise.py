"""Noise of Asrota's model: the sources, their spectra and the integral of a spectrum.

Conventions: every spectrum here is one-sided, of the time error x (seconds) of an edge
against its ideal time, in s^2/Hz; x > 0 is a late edge.  The phase of the 4 GHz output is
phi = 2 pi f0 x, so S_phi = (2 pi f0)^2 S_x and the single-sideband phase noise is
L(f) = S_phi(f) / 2 (small angles).  The rms jitter between f1 and f2 is
sqrt(integral_{f1}^{f2} S_x df) (the cited dissertation, Appendix A.1: absolute jitter, Eq. A.3
and A.4, whose variance is the integral of its spectrum).

DCO (a free-running ring): white frequency noise, each period independently jittered with rms
sigma_T, accumulates as a random walk of x, with flicker frequency noise below the corner fc:

    S_x,dco(f) = sigma_T^2 / (2 pi^2 f^2 T0) * (1 + fc / f),   L(f) = f0^3 sigma_T^2 / f^2 (1 + fc/f)

From the impulse sensitivity function (ISF) Gamma and the device noise of .noise: for a
white current source of one-sided density S_i into a node of maximum charge q_max, the
excess phase grows as dphi/dt = Gamma(w0 t) i(t) / q_max, which gives

    L(f) = sum over sources of Gamma_rms^2 S_i / (2 q_max^2 (2 pi f)^2)

(the time-variant phase model of an oscillator; Gamma_rms^2 is the mean of Gamma^2 over a
cycle), and flicker current noise up-converts by the ISF's mean Gamma_dc: the 1/f^3 corner
is fc = f_1/f * (Gamma_dc / Gamma_rms)^2, f_1/f the device noise's own flicker corner.

Supply: a white supply noise of one-sided density S_v (V^2/Hz; the constant below) moves the
DCO's relative frequency by y = pushing v (pushing: df/f per volt, measured at the lock code,
BlockParams.dco_pushing_per_v), and the time error by x' = -y, so the free-running DCO's

    S_x,supply(f) = pushing^2 S_v / (2 pi f)^2,   L(f) = K_hz^2 S_v / (2 f^2),  K_hz = pushing f0

a white frequency noise like the DCO's own, and the loop passes it as it passes that one
(model.linear.supply_psd: |1 / (1 + L)|^2).  The supply noise is uncorrelated with the
devices' noise, so the two add as powers (density_for_limit).

Reference: each rising edge independently jittered with rms sigma_ref, one-sided
S_x,ref = 2 sigma_ref^2 / f_ref on 0 .. f_ref/2; the detector's input noise the same with
det_window.  Delta-sigma quantisation: uniform, variance 1/12 unit^2, white (its noise shaping
is in model.linear).  Bang-bang quantisation: variance 1 - 2/pi (model.detector), white.
"""
from __future__ import annotations

import math

import numpy as np
from scipy import signal

from .params import BlockParams


# The supply noise the model's supply source assumes (jitter_supply_ps): white, 1 mV rms over
# the specification's jitter band, 10 kHz to 125 MHz, on the IP's one 0.7 V supply (0.14 % of
# it), a budget a PLL designer would set for the supply of a small clock IP beside a local
# regulator: 89.4 nV/sqrt(Hz).  A stated budget, not a simulated supply; supply_noise_max_nv
# is the density at which the jitter reaches its limit, for any other budget.
SUPPLY_RMS_V = 1e-3
SUPPLY_BAND_HZ = (1e4, 125e6)
SUPPLY_DENSITY_V_RTHZ = SUPPLY_RMS_V / math.sqrt(SUPPLY_BAND_HZ[1] - SUPPLY_BAND_HZ[0])


def _positive(name, value, zero=False):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} = {value!r} is not a {'non-negative' if zero else 'positive'} "
                         f"number")
    return float(value)


def supply_sx(pushing_per_v: float, density_v_rthz: float, f_hz):
    """Free-running DCO on a white supply noise of density density_v_rthz (V/sqrt(Hz),
    one-sided): S_x = (pushing density)^2 / (2 pi f)^2 in s^2/Hz (module docstring).  The
    pushing's sign does not enter; a missing or non-finite pushing fails."""
    if pushing_per_v is None or isinstance(pushing_per_v, bool) \
            or not isinstance(pushing_per_v, (int, float, np.floating)) \
            or not math.isfinite(pushing_per_v):
        raise ValueError(f"supply pushing {pushing_per_v!r} is not a number")
    d = _positive("the supply noise density", density_v_rthz, zero=True)
    f = np.asarray(f_hz, float)
    if np.any(f <= 0):
        raise ValueError("offset frequencies must be positive")
    return (pushing_per_v * d) ** 2 / (2 * math.pi * f) ** 2


def supply_jitter_open_s(pushing_per_v: float, density_v_rthz: float, f_lo_hz: float,
                         f_hi_hz: float) -> float:
    """rms jitter of the free-running DCO's supply term from f_lo to f_hi, in closed form:
    sqrt(integral pushing^2 S_v / (2 pi f)^2 df) = |pushing| density / (2 pi)
    sqrt(1/f_lo - 1/f_hi)."""
    supply_sx(pushing_per_v, density_v_rthz, [1.0])          # the same checks
    lo, hi = _positive("f_lo", f_lo_hz), _positive("f_hi", f_hi_hz)
    if not lo < hi:
        raise ValueError(f"band {lo:g} .. {hi:g} Hz is empty")
    return abs(pushing_per_v) * density_v_rthz / (2 * math.pi) * math.sqrt(1 / lo - 1 / hi)


def density_for_limit(device_s: float, s_per_density: float, limit_s: float) -> float:
    """The supply noise density (V/sqrt(Hz)) at which the device noise's jitter device_s and
    the supply's, s_per_density times the density, reach limit_s together as powers:
    sqrt(limit^2 - device^2) / s_per_density; 0 when the device noise alone reaches the limit
    (no supply noise fits).  s_per_density: the supply source's jitter at a density of
    1 V/sqrt(Hz) (it scales with the density)."""
    dev = _positive("the device noise's jitter", device_s, zero=True)
    k = _positive("the jitter per unit supply density", s_per_density)
    lim = _positive("the jitter limit", limit_s)
    if dev >= lim:
        return 0.0
    return math.sqrt(lim ** 2 - dev ** 2) / k


def dco_sx(p: BlockParams, f_hz, white=True, flicker=True):
    """Free-running DCO: S_x(f) = sigma_T^2 / (2 pi^2 f^2 T0) * (white + flicker * fc / f),
    T0 = t_ref / n_div, in s^2/Hz."""
    f = np.asarray(f_hz, float)
    if np.any(f <= 0):
        raise ValueError("offset frequencies must be positive")
    base = p.dco_sigma_period_s ** 2 / (2 * math.pi ** 2 * f ** 2 * p.t_out_s)
    return base * ((1.0 if white else 0.0) + (p.dco_flicker_corner_hz / f if flicker else 0.0))


def l_from_sx(p: BlockParams, sx):
    """L(f) = (2 pi f0)^2 S_x / 2 (linear, per Hz)."""
    return (2 * math.pi * p.f0_hz) ** 2 * np.asarray(sx, float) / 2


def dbc(l_lin):
    """10 log10 L."""
    return 10 * np.log10(np.asarray(l_lin, float))


def sigma_period_from_l(l_dbc_hz: float, f_offset_hz: float, f0_hz: float) -> float:
    """White FM: L(f) = f0^3 sigma_T^2 / f^2, so sigma_T = sqrt(L f^2 / f0^3) (L in dBc/Hz,
    read in the 1/f^2 region)."""
    if not (f_offset_hz > 0 and f0_hz > 0):
        raise ValueError("offset and carrier frequencies must be positive")
    return math.sqrt(10 ** (l_dbc_hz / 10) * f_offset_hz ** 2 / f0_hz ** 3)


def l_white_from_isf(gamma_rms, s_i, q_max, f_offset_hz: float) -> float:
    """L(f) = sum_i Gamma_rms,i^2 S_i,i / (2 q_max^2 (2 pi f)^2) (module docstring), linear;
    gamma_rms and s_i (one-sided, A^2/Hz) are per source, q_max in coulomb."""
    g = np.atleast_1d(np.asarray(gamma_rms, float))
    s = np.atleast_1d(np.asarray(s_i, float))
    if g.shape != s.shape or g.size == 0:
        raise ValueError("give one Gamma_rms for every noise source")
    if not (q_max > 0 and f_offset_hz > 0) or np.any(s < 0):
        raise ValueError("q_max and the offset must be positive, noise densities not negative")
    return float(np.sum(g ** 2 * s) / (2 * q_max ** 2 * (2 * math.pi * f_offset_hz) ** 2))


def flicker_corner_from_isf(f_device_corner_hz: float, gamma_dc: float, gamma_rms: float) -> float:
    """fc = f_1/f (Gamma_dc / Gamma_rms)^2."""
    if not gamma_rms > 0 or f_device_corner_hz < 0:
        raise ValueError("Gamma_rms must be positive and the device corner not negative")
    return f_device_corner_hz * (gamma_dc / gamma_rms) ** 2


def white_sx(sigma_s: float, f_ref_hz: float) -> float:
    """Edge-to-edge independent jitter of rms sigma sampled at f_ref: S_x = 2 sigma^2 / f_ref
    (one-sided, 0 .. f_ref/2)."""
    return 2 * sigma_s ** 2 / f_ref_hz


def flicker_sequence(n: int, fs_hz: float, s1: float, rng) -> np.ndarray:
    """n samples at rate fs whose one-sided spectrum is S(f) = s1 / f for fs/n <= f <= fs/2
    (zero mean, no content below fs/n).  Synthesised in the frequency domain: bin k of the
    real FFT gets a complex Gaussian of mean square S(f_k) fs n / 2, so that the sample
    variance sum_k S(f_k) fs / n equals the integral of S."""
    if n < 4 or not fs_hz > 0 or s1 < 0:
        raise ValueError("need n >= 4, fs > 0 and s1 >= 0")
    k = np.arange(n // 2 + 1)
    f = k * fs_hz / n
    spec = np.zeros(k.size, complex)
    amp = np.sqrt(s1 / f[1:] * fs_hz * n / 2)
    spec[1:] = amp * (rng.standard_normal(k.size - 1) + 1j * rng.standard_normal(k.size - 1)) / math.sqrt(2)
    if n % 2 == 0:                      # the Nyquist bin is real: its mean square alone
        spec[-1] = amp[-1] * rng.standard_normal()
    return np.fft.irfft(spec, n)


def psd(x, fs_hz: float, nperseg: int | None = None):
    """One-sided power spectral density of a uniformly sampled sequence x (Welch: Hann
    window, half-overlapping segments, each detrended by a straight line, so a fixed phase and
    frequency offset drop out).  Returns (f, S) without the DC bin."""
    x = np.asarray(x, float)
    if x.ndim != 1 or x.size < 16 or not np.all(np.isfinite(x)):
        raise ValueError("psd needs a finite 1-D sequence of at least 16 samples")
    if nperseg is None:
        nperseg = x.size
    nperseg = min(int(nperseg), x.size)
    f, s = signal.welch(x, fs=fs_hz, window="hann", nperseg=nperseg, noverlap=nperseg // 2,
                        detrend="linear", scaling="density", return_onesided=True)
    return f[1:], s[1:]


def integrate(f, s, f_lo: float, f_hi: float) -> float:
    """integral_{f_lo}^{f_hi} S(f) df by the trapezoid rule on the given points, S taken
    linear between points and at the band edges interpolated; the band must lie inside the
    points given."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError("frequency and spectrum must be 1-D of the same length, at least 2")
    if not np.all(np.diff(f) > 0):
        raise ValueError("frequencies must increase")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("a spectrum must be finite and not negative")
    if not (f_lo < f_hi) or f_lo < f[0] or f_hi > f[-1]:
        raise ValueError(f"band {f_lo:g} .. {f_hi:g} Hz is not inside the spectrum's "
                         f"{f[0]:g} .. {f[-1]:g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    ff = np.r_[f_lo, f[inside], f_hi]
    ss = np.r_[np.interp(f_lo, f, s), s[inside], np.interp(f_hi, f, s)]
    return float(np.trapezoid(ss, ff))


def log_grid(f_lo: float, f_hi: float, n: int = 4000) -> np.ndarray:
    """n log-spaced frequencies from f_lo to f_hi inclusive."""
    return np.geomspace(f_lo, f_hi, n)
