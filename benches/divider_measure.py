"""Measurements of Asrota's phase-divider bench: output period against ratio times the DCO
period, and the shortest high or low phase across a ratio change.

Both work on rising and falling edge times of the fabric clock (threshold vdd/2, from
asrota_bench.measure.edges) and the ratio schedule the bench applied.  Each function fails
(MeasureError) on input it can't judge instead of returning a guess.
"""
from __future__ import annotations

import numpy as np

from asrota_bench.measure import MeasureError

PERIODS = 4   # output periods averaged for a ratio's mean period (the specification's four)
# The next code may be applied once this many of the four measured periods have ended: three,
# so the next code arrives during the fourth period and is taken at the edge that ends it.
# The four periods a code makes, from the edge that takes it to the edge that takes the next
# one, are then the four measured, and each ratio costs four of its periods in the bench
# instead of five.  Both ends of the mean are hand-over edges (the start already was one), so
# the hand-over's 1 to 2 ps enters the mean twice instead of once: at tt the worst error read
# 0.0498 % (schematic, 2026-12-20 01:44) against 0.0279 % with the code held to the end of the
# fourth period (2026-12-19 23:40; runs in docs/phdiv.md, bench cost).  The figure is the
# stricter of the two, not a kinder one, and stays the mean over four output periods of each
# ratio that the specification asks for.
BEFORE_CHANGE = 3


def _edges(x, name):
    e = np.asarray(x, float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise MeasureError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(e) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return e


def ratio_start(rises, t_change, t_wait):
    """Index of the first rising edge at or after t_change + t_wait: the edge from which a new
    ratio is in force (the divider takes a new code within one old period, t_wait)."""
    r = _edges(rises, "rising edges")
    idx = np.nonzero(r >= t_change + t_wait)[0]
    if idx.size == 0:
        raise MeasureError(f"no rising edge after {t_change + t_wait:.4g} s")
    return int(idx[0])


def mean_period(rises, start, count=PERIODS):
    """Mean of `count` periods from rising edge `start` on: (r[start+count] - r[start]) / count."""
    r = _edges(rises, "rising edges")
    if start < 0 or start + count >= r.size:
        raise MeasureError(f"{count} periods from edge {start} need edge {start + count}; "
                           f"there are {r.size}")
    return float((r[start + count] - r[start]) / count)


def period_errors(rises, segments, t_dco):
    """segments: [(ratio, t_change, t_wait, t_end)], a ratio applied at t_change and measured
    over four periods from the first rising edge after t_change + t_wait; the first
    BEFORE_CHANGE (three) of them must end by t_end (the next change), so that all four are
    made with this ratio's code: a code applied during the fourth period is taken at the edge
    that ends it (the code registers take a code once a period, a mux cycle before the output
    edge).  Returns [(ratio, mean period, error in %)] with error
    |mean - ratio*t_dco| / (ratio*t_dco) * 100."""
    if not t_dco > 0:
        raise MeasureError("DCO period must be positive")
    r = _edges(rises, "rising edges")
    out = []
    for ratio, t_change, t_wait, t_end in segments:
        if not ratio > 0:
            raise MeasureError(f"ratio {ratio} is not positive")
        s = ratio_start(r, t_change, t_wait)
        if s + PERIODS >= r.size:
            raise MeasureError(f"ratio {ratio}: four periods after {r[s]:.4g} s need edge "
                               f"{s + PERIODS}; there are {r.size}")
        if r[s + BEFORE_CHANGE] > t_end:
            raise MeasureError(f"ratio {ratio}: {BEFORE_CHANGE} periods after {r[s]:.4g} s do "
                               f"not end before the next change at {t_end:.4g} s")
        p = mean_period(r, s)
        ideal = ratio * t_dco
        out.append((ratio, p, 100.0 * abs(p - ideal) / ideal))
    return out


def worst_period_error(errors):
    """The largest error in % of period_errors' list (and its ratio)."""
    if not errors:
        raise MeasureError("no ratios measured")
    ratio, _, err = max(errors, key=lambda e: e[2])
    return float(err), ratio


def change_phase_share(rises, falls, t_change, t_wait):
    """Shortest high or low phase across one ratio change, as a share (%) of the shorter of the
    two periods either side of it.  The old period is the last full period that ends at or
    before t_change; the new period is the first one from the edge where the new ratio is in
    force (first rising edge after t_change + t_wait).  Every high (rise to fall) and low (fall
    to rise) phase from the start of the old period to the end of the new one counts, so a runt
    anywhere in the hand-over is seen."""
    r = _edges(rises, "rising edges")
    f = _edges(falls, "falling edges")
    before = np.nonzero(r <= t_change)[0]
    if before.size < 2:
        raise MeasureError(f"no full period before the change at {t_change:.4g} s")
    a0, a1 = int(before[-2]), int(before[-1])
    s = ratio_start(r, t_change, t_wait)
    if s + 1 >= r.size:
        raise MeasureError(f"no full period after the change at {t_change:.4g} s")
    p_old = r[a1] - r[a0]
    p_new = r[s + 1] - r[s]
    lo, hi = r[a0], r[s + 1]
    fin = f[(f > lo) & (f < hi)]
    rin = r[(r >= lo) & (r <= hi)]
    if fin.size == 0:
        raise MeasureError(f"no falling edge across the change at {t_change:.4g} s")
    phases = []
    for x in rin[:-1]:                      # high phases: rise to the next fall
        nxt = fin[fin > x]
        nxt_r = rin[rin > x]
        if nxt.size == 0 or (nxt_r.size and nxt_r[0] < nxt[0]):
            raise MeasureError(f"two rising edges without a fall near {x:.4g} s")
        phases.append(nxt[0] - x)
    for x in fin:                           # low phases: fall to the next rise
        nxt = rin[rin > x]
        if nxt.size == 0:
            raise MeasureError(f"a fall near {x:.4g} s has no following rise")
        phases.append(nxt[0] - x)
    return float(100.0 * min(phases) / min(p_old, p_new))


def worst_change_phase(rises, falls, changes):
    """changes: [(t_change, t_wait)].  The smallest change_phase_share over all of them."""
    if not changes:
        raise MeasureError("no ratio changes")
    return float(min(change_phase_share(rises, falls, t, w) for t, w in changes))
