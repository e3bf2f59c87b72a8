"""Clock measurements for Asrota's benches: edges, periods, time-interval error, duty phases,
band tables and phase spacing.  Thresholds are fractions of the supply.

Each function fails (MeasureError) on input it can't judge rather than returning a guess.
"""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    """An input that can't be measured: too few edges, bad shapes, NaN, unordered time."""


def _check(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or signal holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    return t, v


def edges(t, v, level, rising=True):
    """Times where v crosses level, rising (low to high) or falling, by linear interpolation."""
    t, v = _check(t, v)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edge_times):
    e = np.asarray(edge_times, float)
    if e.size < 2:
        raise MeasureError("fewer than two edges: no period")
    return np.diff(e)


def frequency(t, v, vdd, skip=2, count=None):
    """Mean frequency from rising edges at vdd/2, skipping the first `skip` edges (start-up),
    over `count` periods (all if None)."""
    e = edges(t, v, vdd / 2, True)[skip:]
    if count is not None:
        if e.size < count + 1:
            raise MeasureError(f"{e.size} edges after start-up; need {count + 1}")
        e = e[:count + 1]
    if e.size < 3:
        raise MeasureError(f"{e.size} edges after start-up: not an oscillation")
    return (e.size - 1) / (e[-1] - e[0])


def tie(edge_times, period):
    """Time-interval error of edges against an ideal clock of the given period whose phase is
    fitted to them (least squares): edge_k - (t0 + k*period)."""
    e = np.asarray(edge_times, float)
    if e.size < 2:
        raise MeasureError("fewer than two edges: no time-interval error")
    if not period > 0:
        raise MeasureError("period must be positive")
    k = np.round((e - e[0]) / period)
    if np.any(np.diff(k) != 1):
        raise MeasureError("an edge is missing or doubled against the ideal clock")
    err = e - k * period
    return err - err.mean()


def tie_pp(edge_times, period):
    err = tie(edge_times, period)
    return float(err.max() - err.min())


def phases(t, v, vdd):
    """High and low phase durations of a clock: for every full high (rise to fall) and low
    (fall to rise) interval, with the period each belongs to."""
    r = edges(t, v, vdd / 2, True)
    f = edges(t, v, vdd / 2, False)
    if r.size < 2 or f.size < 2:
        raise MeasureError("too few edges for high and low phases")
    highs, lows = [], []
    for a in r:
        nxt = f[f > a]
        if nxt.size:
            highs.append((a, nxt[0] - a))
    for a in f:
        nxt = r[r > a]
        if nxt.size:
            lows.append((a, nxt[0] - a))
    return np.array(highs), np.array(lows)


def gapfree_range(bands, target):
    """bands: sequence of (f_low, f_high) per coarse band.  The contiguous frequency range
    covered by the union of bands that holds target; raises if target is not covered."""
    iv = sorted((min(a, b), max(a, b)) for a, b in bands)
    if not iv:
        raise MeasureError("no bands")
    merged = [list(iv[0])]
    for lo, hi in iv[1:]:
        if lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    for lo, hi in merged:
        if lo <= target <= hi:
            return lo, hi
    raise MeasureError(f"no band holds {target}")


def band_overlap_pct(bands):
    """Worst overlap of adjacent coarse bands (in band order), as a share of the wider band's
    span, in percent.  A gap gives a negative figure."""
    if len(bands) < 2:
        raise MeasureError("fewer than two bands: no overlap")
    worst = np.inf
    for (a0, a1), (b0, b1) in zip(bands[:-1], bands[1:]):
        a0, a1 = sorted((a0, a1))
        b0, b1 = sorted((b0, b1))
        wide = max(a1 - a0, b1 - b0)
        if wide <= 0:
            raise MeasureError("a band has no span")
        over = min(a1, b1) - max(a0, b0)
        worst = min(worst, 100.0 * over / wide)
    return float(worst)


def phase_spacing_error(rise_lists, period):
    """rise_lists: rising-edge times of phases p0..p7 in order, each spaced period/8 after the
    one before.  For each adjacent pair (p7 to p0 of the next cycle included), the spacing is
    the time from an edge of p_k to the next edge of p_(k+1); returns the worst |spacing -
    period/8| over all pairs and cycles, and the mean spacing of each pair."""
    n = len(rise_lists)
    if n < 2:
        raise MeasureError("need at least two phases")
    if not period > 0:
        raise MeasureError("period must be positive")
    worst = 0.0
    means = []
    for k in range(n):
        a = np.asarray(rise_lists[k], float)
        b = np.asarray(rise_lists[(k + 1) % n], float)
        if a.size < 2 or b.size < 2:
            raise MeasureError(f"phase {k} or {(k + 1) % n} has too few edges")
        gaps = []
        for x in a[:-1]:
            nxt = b[b > x]
            if nxt.size:
                gaps.append(nxt[0] - x)
        if not gaps:
            raise MeasureError(f"no edge of phase {(k + 1) % n} follows phase {k}")
        gaps = np.array(gaps)
        worst = max(worst, float(np.max(np.abs(gaps - period / n))))
        means.append(float(gaps.mean()))
    return worst, means
