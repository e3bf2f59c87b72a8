"""The linearised loop of Asrota's model: z-domain transfer functions per reference cycle.

The bang-bang loop is made linear by the detector's equivalent gain Kbb at the simulated
error (model.detector; the cited dissertation, Section 4.1.2 and Fig. 4.4, noise transfer of
the linearised loop; the EECS251B lecture on clocks, slides "Phase Noise at the PLL Input",
"VCO Phase Noise - Noise Transfer Function" and "Digital PLL Analysis").  One step of the
discrete loop is one reference cycle, z = exp(j 2 pi f / f_ref).

Filter (the cited dissertation, Section 4.1.3.1, Eqs. 4.4 and 4.5; rtl/pi_filter.sv):
    word(k) = integral(k-1) + Kp e(k),  integral(k) = integral(k-1) + Ki e(k),  e = -d
    C(z) = Kp + Ki z^-1 / (1 - z^-1)                                   [fine units]

DCO and divider (Eqs. 4.6 and 4.7): the 16 DCO periods of feedback cycle k run from the DCO
edge that launched fb(k), t_div (the divider's delay) before fb(k) at the detector, to the
one that launches fb(k+1).  The code u(k), made at the logic's falling edge T_ref/2 after the
reference edge (near fb(k) once locked), sets the periods from then on, so the cycle's first
share a = (T_ref/2 + t_div)/T_ref = 1/2 + t_div/T_ref still runs at u(k-1):
    t_fb(k+1) - t_fb(k) - T_ref = N K_t [(1 - a) u(k) + a u(k-1)]
    G(z) = N K_t ((1 - a) z^-1 + a z^-2) / (1 - z^-1)                   [s per fine unit]

K_t is the DCO's period step per fine unit at the word the loop holds: by default the measured
fine step dt_fine; model.figures gives the local slope of the dithered staircase at the lock
word (model.dco.fine_slope_s: 2 dt_dsm or 2 (dt_fine - dt_dsm)), and with it the dither's
step between the two levels there (model.dco.dither_step_s; by default dt_dsm).

Open loop, closed loop and the noise transfers to the output's time error x:
    L(z) = Kbb C(z) G(z)
    reference (and the detector's input noise):   H(z) = L / (1 + L)
    DCO phase noise (and the supply's, pushed):   1 / (1 + L)
    bang-bang quantisation q (per decision):      C G / (1 + L)
    delta-sigma quantisation (1 - z^-1) Q_dsm:    (dT_dsm / K_t) G (1 - z^-1) / (1 + L)
                                                  (dT_dsm: the dither's step, Q_dsm in levels)
"""
from __future__ import annotations

import math

import numpy as np
from scipy import optimize

from . import noise
from .detector import QUANTISATION_VARIANCE
from .params import BlockParams

def code_share(p: BlockParams) -> float:
    """a = 1/2 + t_div/T_ref: the share of a feedback cycle that still runs at the previous code
    (module docstring).  Fails outside 0 <= a < 1."""
    a = 0.5 + p.div_delay_s / p.t_ref_s
    if not 0.0 <= a < 1.0:
        raise ValueError(f"code share a = {a:.4g} from div_delay {p.div_delay_s:.4g} s is not "
                         f"in [0, 1)")
    return a


def zinv(f_hz, f_ref_hz: float):
    """z^-1 = exp(-j 2 pi f / f_ref)."""
    return np.exp(-2j * math.pi * np.asarray(f_hz, float) / f_ref_hz)


def filter_c(f_hz, p: BlockParams, kp_units: float, ki_units: float):
    """C(z) = Kp + Ki z^-1 / (1 - z^-1)."""
    zi = zinv(f_hz, 1 / p.t_ref_s)
    return kp_units + ki_units * zi / (1 - zi)


def dco_g(f_hz, p: BlockParams, k_t_s: float | None = None, a: float | None = None):
    """G(z) = N K_t ((1 - a) z^-1 + a z^-2) / (1 - z^-1), K_t = dt_fine and a = code_share(p)
    unless given."""
    zi = zinv(f_hz, 1 / p.t_ref_s)
    k_t = p.dt_fine_s if k_t_s is None else k_t_s
    a = code_share(p) if a is None else a
    return p.n_div * k_t * ((1 - a) * zi + a * zi ** 2) / (1 - zi)


def _k_t(p: BlockParams, k_t_s):
    """K_t: dt_fine unless given; a given one must be a positive finite number (a staircase
    that falls or stays flat at the word holds no linear loop there)."""
    if k_t_s is None:
        return p.dt_fine_s
    if isinstance(k_t_s, bool) or not isinstance(k_t_s, (int, float, np.floating)) \
            or not math.isfinite(k_t_s) or k_t_s <= 0:
        raise ValueError(f"the DCO gain K_t must be a positive number of seconds per fine "
                         f"unit, got {k_t_s!r}")
    return float(k_t_s)


def open_loop(f_hz, p: BlockParams, kbb_per_s: float, kp_units: float, ki_units: float,
              k_t_s: float | None = None):
    """L(z) = Kbb C(z) G(z) (K_t = dt_fine unless given)."""
    return kbb_per_s * filter_c(f_hz, p, kp_units, ki_units) * dco_g(f_hz, p, _k_t(p, k_t_s))


def jitter_transfer(f_hz, p, kbb_per_s, kp_units, ki_units, k_t_s=None):
    """H(z) = L / (1 + L): reference edge time to output edge time."""
    lz = open_loop(f_hz, p, kbb_per_s, kp_units, ki_units, k_t_s)
    return lz / (1 + lz)


def bandwidth_hz(p: BlockParams, kbb_per_s: float, kp_units: float, ki_units: float,
                 k_t_s: float | None = None) -> float:
    """The -3 dB frequency of |H|: the first frequency above |H|'s peak at which |H| falls
    to 1/sqrt(2), found on a log grid from f_ref/1e6 to f_ref/2 and refined by root finding.
    Raises when |H| stays above 1/sqrt(2) up to f_ref/2 (the loop has no bandwidth below
    the Nyquist frequency of its sampling)."""
    if not (kbb_per_s > 0 and kp_units >= 0 and ki_units >= 0 and kp_units + ki_units > 0):
        raise ValueError("Kbb must be positive and the gains not negative")
    f_ref = 1 / p.t_ref_s
    f = np.geomspace(f_ref * 1e-6, f_ref / 2, 3000)
    mag = np.abs(jitter_transfer(f, p, kbb_per_s, kp_units, ki_units, k_t_s))
    ipk = int(np.argmax(mag))
    below = np.nonzero(mag[ipk:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("|H| stays above -3 dB up to f_ref/2: no bandwidth below Nyquist")
    i = ipk + int(below[0])
    if i == 0:
        raise ValueError("|H| is below -3 dB at the lowest frequency: the loop does not track")
    g = lambda x: abs(jitter_transfer(x, p, kbb_per_s, kp_units, ki_units, k_t_s)) \
        - 1 / math.sqrt(2)
    return float(optimize.brentq(g, f[i - 1], f[i], xtol=1e-6 * f[i]))


def dco_high_pass(f_hz, p: BlockParams, kbb_per_s: float, kp_units: float, ki_units: float,
                  k_t_s: float | None = None):
    """|1 / (1 + L)|^2: the DCO's noise (its own, and the supply's through its pushing) to the
    output's time error."""
    lz = open_loop(f_hz, p, kbb_per_s, kp_units, ki_units, k_t_s)
    return np.abs(1 / (1 + lz)) ** 2


def supply_psd(f_hz, p: BlockParams, density_v_rthz: float, kbb_per_s: float, kp_units: float,
               ki_units: float, k_t_s: float | None = None):
    """The output time error's spectrum from a white supply noise of density density_v_rthz
    (V/sqrt(Hz)) through the DCO's pushing (p.dco_pushing_per_v; ParamError when p holds
    none): model.noise.supply_sx |1 / (1 + L)|^2, the DCO white noise's path (s^2/Hz)."""
    pushing = p.supply_gain_hz_per_v / p.f0_hz          # raises when p holds no pushing
    f = np.asarray(f_hz, float)
    f_ref = 1 / p.t_ref_s
    if np.any(f <= 0) or np.any(f >= f_ref / 2 * (1 + 1e-12)):
        raise ValueError("frequencies must lie in 0 < f <= f_ref/2")
    return noise.supply_sx(pushing, density_v_rthz, f) * \
        dco_high_pass(f, p, kbb_per_s, kp_units, ki_units, k_t_s)


SOURCES = ("dco_white", "dco_flicker", "ref", "det", "dsm", "bb")


def output_psds(f_hz, p: BlockParams, kbb_per_s: float, kp_units: float, ki_units: float,
                k_t_s: float | None = None, dsm_step_s: float | None = None) -> dict:
    """The output time error's one-sided spectrum by source (s^2/Hz) on 0 < f < f_ref/2:
        dco_white, dco_flicker   S_x,dco |1 / (1 + L)|^2                 (model.noise.dco_sx)
        ref                      2 sigma_ref^2 / f_ref |H|^2
        det                      2 det_window^2 / f_ref |H|^2
        dsm                      2 (1/12) / f_ref |(dT_dsm/K_t) G (1 - z^-1) / (1 + L)|^2
        bb                       2 (1 - 2/pi) / f_ref |C G / (1 + L)|^2
    with G and L at K_t (dt_fine unless given) and dT_dsm the dither's step (dt_dsm unless
    given; model.dco.dither_step_s at the word).
    The DCO's noise above f_ref/2, which the sampling detector folds back, is left out: the
    loop's correction of it is small while the bandwidth is far below f_ref/2."""
    f = np.asarray(f_hz, float)
    f_ref = 1 / p.t_ref_s
    if np.any(f <= 0) or np.any(f >= f_ref / 2 * (1 + 1e-12)):
        raise ValueError("frequencies must lie in 0 < f <= f_ref/2")
    k_t = _k_t(p, k_t_s)
    if dsm_step_s is None:
        dsm_step = p.dt_dsm_s
    elif isinstance(dsm_step_s, bool) or not isinstance(dsm_step_s, (int, float, np.floating)) \
            or not math.isfinite(dsm_step_s):
        raise ValueError(f"the dither's step must be a finite number of seconds, got "
                         f"{dsm_step_s!r}")
    else:
        dsm_step = float(dsm_step_s)
    c = filter_c(f, p, kp_units, ki_units)
    g = dco_g(f, p, k_t)
    lz = kbb_per_s * c * g
    s_high = np.abs(1 / (1 + lz)) ** 2
    h2 = np.abs(lz / (1 + lz)) ** 2
    zi = zinv(f, f_ref)
    return {
        "dco_white": noise.dco_sx(p, f, white=True, flicker=False) * s_high,
        "dco_flicker": noise.dco_sx(p, f, white=False, flicker=True) * s_high,
        "ref": noise.white_sx(p.ref_jitter_s, f_ref) * h2,
        "det": noise.white_sx(p.det_window_s, f_ref) * h2,
        "dsm": 2 * (1 / 12) / f_ref
               * np.abs(dsm_step / k_t * g * (1 - zi) / (1 + lz)) ** 2,
        "bb": 2 * QUANTISATION_VARIANCE / f_ref * np.abs(c * g / (1 + lz)) ** 2,
    }
