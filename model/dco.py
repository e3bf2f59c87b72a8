"""The DCO of Asrota's model: a period linear in the switched load.

The ring's period grows with every loaded capacitor (the cited dissertation, Section 3.1,
tuning by switched load capacitance; its Section 4.1.5.3, Eq. 4.12, the linear tuning
characteristic T_DCO = T_offset + c * K_t).  Asrota has three tuning inputs, each with its
own measured period step:

    T(band, units, dsm) = t0 + sum_k bit_k(band) * dt_band[k] + units * dt_fine + dsm * dt_dsm

with bit_k(band) the k-th bit of the 7-bit binary band code, units the number of ones of the
fine thermometer fine[31:0] (0..32) and dsm the dithered unit (0 or 1).

The logic's modulator (rtl/dsm.sv) dithers the fine word w in half units: level L = 2w
quantised, thermometer L >> 1 and dsm L & 1, so level L loads

    T_fine(L) = (L >> 1) dt_fine + (L & 1) dt_dsm,   L = 0..64,

and over the cycles the first-order modulator takes floor(2w) and floor(2w) + 1 with the
density frac(2w) of the upper one.  The mean period against the word is then a staircase
(fine_mean_s), not the line w dt_fine: its local slope (fine_slope_s) is 2 dt_dsm where the
word's fraction lies in [0, 0.5) (level 2n to 2n + 1: the dsm unit on) and
2 (dt_fine - dt_dsm) in [0.5, 1) (level 2n + 1 to 2n + 2: the dsm unit off, thermometer unit
n on); the two are equal, dt_fine, only when dt_dsm is half of dt_fine.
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


DSM_LEVELS = 2     # the logic's modulator dithers the word in half units (rtl/dsm.sv)


def check_word(word) -> float:
    """The fine word (fine units, 0 <= w <= 32) as a float; anything else raises ValueError."""
    if isinstance(word, bool) or not isinstance(word, (int, float, np.integer, np.floating)) \
            or not math.isfinite(word) or not 0.0 <= word <= N_FINE:
        raise ValueError(f"the fine word must be a number 0..{N_FINE} units, got {word!r}")
    return float(word)


def _levels(levels) -> int:
    """The modulator's levels per fine unit: 2 (the logic's, half units: thermometer L >> 1,
    dsm L & 1) or 1 (a whole-unit dither: the word's integer part on the thermometer, the
    carry on the dsm unit); anything else raises ValueError."""
    if isinstance(levels, bool) or levels not in (1, 2):
        raise ValueError(f"the modulator dithers in 1 or 2 levels a fine unit, got {levels!r}")
    return int(levels)


def level_period_s(p: BlockParams, level: int) -> float:
    """T_fine(L) = (L >> 1) dt_fine + (L & 1) dt_dsm: the fine bank's share of the period at
    the logic's modulator level L = 0..64 in half units (module docstring)."""
    if isinstance(level, bool) or int(level) != level or not 0 <= level <= 2 * N_FINE:
        raise ValueError(f"the level must be an integer 0..{2 * N_FINE}, got {level!r}")
    level = int(level)
    return (level >> 1) * p.dt_fine_s + (level & 1) * p.dt_dsm_s


def fine_mean_s(p: BlockParams, word, levels: int = DSM_LEVELS) -> float:
    """The fine bank's share of the mean period at fine word w (0..32 units) dithered by the
    modulator: with 2 levels a unit (the logic's), (1 - f) T_fine(L) + f T_fine(L + 1),
    L = floor(2w), f = 2w - L (module docstring); with 1 (a whole-unit dither onto the dsm
    unit), floor(w) dt_fine + (w - floor(w)) dt_dsm."""
    w, levels = check_word(word), _levels(levels)
    if levels == 1:
        n = min(int(math.floor(w)), N_FINE - 1)
        return n * p.dt_fine_s + (w - n) * p.dt_dsm_s
    lo = min(int(math.floor(2 * w)), 2 * N_FINE - 1)
    frac = 2 * w - lo
    return (1 - frac) * level_period_s(p, lo) + frac * level_period_s(p, lo + 1)


def dither_step_s(p: BlockParams, word, levels: int = DSM_LEVELS) -> float:
    """The period step between the two codes the modulator dithers at word w: with 2 levels a
    unit T_fine(L + 1) - T_fine(L), L = floor(2w) (dt_dsm where the word's fraction is in
    [0, 0.5), dt_fine - dt_dsm in [0.5, 1)); with 1, dt_dsm.  Raises at w = 32, which has no
    level above."""
    w, levels = check_word(word), _levels(levels)
    lo = int(math.floor(levels * w))
    if lo >= levels * N_FINE:
        raise ValueError(f"at word {w} the modulator has no level above to dither to")
    if levels == 1:
        return p.dt_dsm_s
    return level_period_s(p, lo + 1) - level_period_s(p, lo)


def fine_slope_s(p: BlockParams, word, levels: int = DSM_LEVELS) -> float:
    """The local slope of the mean period against the word at w, per fine unit: levels times
    the dither's step (dither_step_s): 2 dt_dsm for a word fraction in [0, 0.5) and
    2 (dt_fine - dt_dsm) in [0.5, 1) with the logic's half units (module docstring)."""
    return _levels(levels) * dither_step_s(p, word, levels)


def at_word(p: BlockParams, band: int, word, levels: int = DSM_LEVELS) -> BlockParams:
    """p with t0 moved so that the mean period at (band, fine word w, dithered by a modulator
    of `levels` a unit, fine_mean_s) is the locked period t_ref / n_div: the loop locks at w
    in that band.  Every step kept; the source's
    recorded lock code is dropped (its period no longer holds: model.dco.at_lock_code leaves
    the result as it is) and the placement recorded as source["placed_at"].  Raises
    ValueError on a word outside 0..32 or a shift that leaves t0 at or below zero."""
    w = check_word(word)
    shift = p.t_out_s - (period_s(p, band, 0) + fine_mean_s(p, w, levels))
    if not p.t0_s + shift > 0:
        raise ValueError(f"placing the lock at band {band}, word {w} leaves t0 at "
                         f"{(p.t0_s + shift) * 1e12:.3f} ps")
    src = {k: v for k, v in (p.source or {}).items() if k != "lock_code"}
    src["placed_at"] = {"band": int(band), "word": w, "t0_shift_s": shift}
    return dataclasses.replace(p, t0_s=p.t0_s + shift, source=src)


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
