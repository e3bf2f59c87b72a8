"""The DCO of Asrota's model: a period linear in the switched load.

The ring's period grows with every loaded capacitor (the cited dissertation, Section 3.1,
tuning by switched load capacitance; its Section 4.1.5.3, Eq. 4.12, the linear tuning
characteristic T_DCO = T_offset + c * K_t).  Asrota has three tuning inputs, each with its
own measured period step:

    T(band, units, dsm) = t0 + sum_k bit_k(band) * dt_band[k] + units * dt_fine + dsm * dt_dsm

with bit_k(band) the k-th bit of the 7-bit binary band code, units the number of ones of the
fine thermometer fine[31:0] (0..32) and dsm the dithered unit (0 or 1).
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np

from .params import N_BAND_BITS, N_FINE, BlockParams


def band_bits(band: int) -> list[int]:
    """bit_k(band) for k = 0..6: the band code's binary digits, LSB first."""
    if isinstance(band, bool) or int(band) != band or not 0 <= band < 2 ** N_BAND_BITS:
        raise ValueError(f"band must be an integer 0..{2 ** N_BAND_BITS - 1}, got {band!r}")
    band = int(band)
    return [(band >> k) & 1 for k in range(N_BAND_BITS)]


def band_period_s(p: BlockParams, band: int) -> float:
    """The band's share of the period: sum_k bit_k(band) * dt_band[k]."""
    return sum(b * d for b, d in zip(band_bits(band), p.dt_band_s))


def period_s(p: BlockParams, band: int, units: int, dsm: int = 0) -> float:
    """T = t0 + sum_k bit_k(band) dt_band[k] + units dt_fine + dsm dt_dsm (module docstring)."""
    if isinstance(units, bool) or int(units) != units or not 0 <= units <= N_FINE:
        raise ValueError(f"fine units must be an integer 0..{N_FINE}, got {units!r}")
    if dsm not in (0, 1):
        raise ValueError(f"dsm must be 0 or 1, got {dsm!r}")
    return p.t0_s + band_period_s(p, band) + int(units) * p.dt_fine_s + int(dsm) * p.dt_dsm_s


def anchored(p: BlockParams, band: int, units: int, period: float) -> BlockParams:
    """p with t0 moved so that period_s(band, units) is `period` (the measured period of the
    code (band, units), dsm unit off); every step kept.  A period that is not a positive finite
    number, or a shift that leaves t0 at or below zero, raises ValueError."""
    if isinstance(period, bool) or not isinstance(period, (int, float)) \
            or not math.isfinite(period) or period <= 0:
        raise ValueError(f"the anchor's period must be a positive number, got {period!r}")
    shift = float(period) - period_s(p, band, units)
    if not p.t0_s + shift > 0:
        raise ValueError(f"anchoring at band {band}, {units} units, {period * 1e12:.3f} ps "
                         f"leaves t0 at {(p.t0_s + shift) * 1e12:.3f} ps")
    return dataclasses.replace(p, t0_s=p.t0_s + shift)


def at_lock_code(p: BlockParams) -> BlockParams:
    """p anchored at the lock code its source records (source["lock_code"]: band, fine and the
    verifying run's period_s, as the block bench benches/model.py writes it), the model's DCO
    in every figure (model.figures); p itself when it records none (typed-in parameters).  A
    second call moves t0 by nothing.  A garbled record raises ValueError."""
    rec = p.source.get("lock_code") if isinstance(p.source, dict) else None
    if rec is None:
        return p
    try:
        band, fine, period = rec["band"], rec["fine"], rec["period_s"]
    except (TypeError, KeyError) as exc:
        raise ValueError(f"the recorded lock code {rec!r} lacks band, fine or period_s") \
            from exc
    return anchored(p, band, fine, period)


def frequency_hz(p: BlockParams, band: int, units: int, dsm: int = 0) -> float:
    """f = 1 / T(band, units, dsm)."""
    return 1.0 / period_s(p, band, units, dsm)


def band_table(p: BlockParams) -> np.ndarray:
    """Per band b = 0..127, rows [b, T(b, 0), T(b, 32)]: each band's shortest and longest
    period over the fine word (dsm unit off)."""
    rows = [(b, period_s(p, b, 0), period_s(p, b, N_FINE)) for b in range(2 ** N_BAND_BITS)]
    return np.array(rows, float)


def band_overlap(p: BlockParams) -> np.ndarray:
    """Overlap of adjacent bands b and b+1 as a share of the wider one's fine span:
    (T(b, 32) - T(b+1, 0)) / max(span_b, span_b+1), one value for b = 0..126 (negative: a
    gap)."""
    t = band_table(p)
    span = t[:, 2] - t[:, 1]
    return (t[:-1, 2] - t[1:, 1]) / np.maximum(span[:-1], span[1:])


def lock_code(p: BlockParams, t_target_s: float | None = None) -> tuple[int, float]:
    """The band and the (fractional) fine word whose period is t_target (default the locked
    period t_ref / n_div), choosing the band whose fine range puts it nearest mid-range.
    Raises when no band reaches it."""
    t_target = p.t_out_s if t_target_s is None else float(t_target_s)
    best = None
    for b in range(2 ** N_BAND_BITS):
        u = (t_target - period_s(p, b, 0)) / p.dt_fine_s
        if 0.0 <= u <= N_FINE:
            score = abs(u - N_FINE / 2)
            if best is None or score < best[0]:
                best = (score, b, u)
    if best is None:
        raise ValueError(f"no band reaches a period of {t_target * 1e12:.2f} ps")
    return best[1], best[2]
