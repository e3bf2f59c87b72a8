"""The bang-bang detector of Asrota's model, and its linearised gain.

Decision (the cited dissertation, Section 4.1.3.1, Eq. 4.4: the sign of the time difference at
the detector, with a jitter term; here with the StrongARM's offset and input noise):

    up = 1  if  dt - offset + n > 0,   dt = t_fb - t_ref,   n ~ N(0, det_window)
    up = 0  otherwise

up = 1 says the feedback edge was late: the DCO must speed up.  With det_hyst_s the offset
depends on the latch's previous decision: offset + hyst/2 after up = 0, offset - hyst/2 after
up = 1.

Linearised gain (the EECS251B lecture on clocks, slide "Digital PLL Analysis":
Gain_BB = sqrt(2/pi) / sigma of the error; the cited dissertation, Section 4.1.2, the detector's
equivalent gain depends on the jitter at its input): for a Gaussian input of rms sigma (the
simulated error and the detector's own noise together), the decision d = 2 up - 1 = +-1 is

    d = Kbb * (dt - offset) + q,   Kbb = sqrt(2/pi) / sigma,   var(q) = 1 - 2/pi

with q uncorrelated with dt (the bang-bang quantisation noise).
"""
from __future__ import annotations

import math

from .params import BlockParams


def offset_s(p: BlockParams, prev: int | None = None) -> float:
    """offset(prev) = det_offset + hyst/2 after up = 0, - hyst/2 after up = 1, det_offset
    when prev is None."""
    if prev is None:
        return p.det_offset_s
    if prev not in (0, 1):
        raise ValueError(f"previous decision must be 0 or 1, got {prev!r}")
    return p.det_offset_s + (0.5 if prev == 0 else -0.5) * p.det_hyst_s


def decide(p: BlockParams, dt_s: float, rng=None, prev: int | None = None) -> int:
    """up = [dt - offset(prev) + n > 0], n ~ N(0, det_window) drawn from rng (a NumPy
    Generator); rng None gives the noiseless decision.  1 = feedback late, speed up."""
    if not isinstance(dt_s, (int, float)) or not math.isfinite(dt_s):
        raise ValueError(f"detector input time error must be a finite number, got {dt_s!r}")
    x = dt_s - offset_s(p, prev)
    if rng is not None and p.det_window_s > 0:
        x += p.det_window_s * rng.standard_normal()
    return 1 if x > 0 else 0


def kbb_per_s(sigma_s: float) -> float:
    """Kbb = sqrt(2/pi) / sigma (decisions of +-1 per second of input error)."""
    if not sigma_s > 0 or not math.isfinite(sigma_s):
        raise ValueError(f"sigma of the detector's input must be positive, got {sigma_s!r}")
    return math.sqrt(2 / math.pi) / sigma_s


def input_sigma_s(p: BlockParams, err_sigma_s: float) -> float:
    """rms of the sign's whole input: sqrt(sigma_err^2 + det_window^2), the simulated error's
    rms (which holds the reference jitter and the loop's own wander) and the detector's noise,
    which is independent of it."""
    if not err_sigma_s >= 0 or not math.isfinite(err_sigma_s):
        raise ValueError(f"error rms must be a non-negative number, got {err_sigma_s!r}")
    return math.hypot(err_sigma_s, p.det_window_s)


QUANTISATION_VARIANCE = 1.0 - 2.0 / math.pi   # var(q) of the linearised +-1 decision
