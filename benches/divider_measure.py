"""Measurements of Asrota's phase-divider bench: output period against ratio times the DCO
period, the shortest high or low phase across a ratio change, whether a change loads whole
(every output period around it is the old ratio or the new one, never another), the latency
from a request toggle to the new ratio's first edge, and the rotator's select count sampled
once an output cycle.

They work on rising and falling edge times of the fabric clock (threshold vdd/2, from
asrota_bench.measure.edges), the DCO period of the same run, and the ratio codes the bench
applied with the times their load requests (fc_req) toggled.  Nothing is taken from the
schedule's prediction of the divider's edges: the edge from which a code is in force is found
in the waveform, as the first period after the request that has the new ratio.  Each function
fails (MeasureError) on input it can't judge instead of returning a guess.
"""
from __future__ import annotations

import numpy as np

from asrota_bench.measure import MeasureError

PERIODS = 4   # output periods averaged for a ratio's mean period (the specification's four)
# A period is "of ratio r" when it is within TOL (relative) of r times the DCO period.  The
# closest two ratios of the register map, 15.75 and 16, differ by 1.6 %, more than twice TOL,
# so a period can't be of two ratios; a hand-over moves an edge by 1 to 2 ps (0.3 % of the
# shortest period, 750 ps), inside TOL.
TOL = 0.007


def _edges(x, name):
    e = np.asarray(x, float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise MeasureError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(e) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return e


def _check_t_dco(t_dco):
    if not (np.isfinite(t_dco) and t_dco > 0):
        raise MeasureError("DCO period must be positive")


def ratio_of(period, t_dco, ratios, tol=TOL):
    """The ratio of `ratios` whose period (ratio * t_dco) is within tol of `period`, or None."""
    _check_t_dco(t_dco)
    rs = np.asarray(sorted(ratios), float)
    if rs.size == 0 or not np.all(rs > 0):
        raise MeasureError("ratios must be positive")
    rel = np.abs(period / (rs * t_dco) - 1.0)
    k = int(np.argmin(rel))
    return float(rs[k]) if rel[k] <= tol else None


def split_change(rises, t_req, t_next, old, new, t_dco, ratios, tol=TOL):
    """One ratio change whose request toggled at t_req, the next one at t_next (None: the end
    of the record).  The periods considered are those that start at or after t_req and before
    t_next.  Returns (take, torn): take is the index of the rising edge that starts the first
    period of the new ratio (None when there is none); torn is True when any of those periods
    is neither the old ratio nor the new one, or an old one follows a new one.  Fails when the
    old and new ratios can't be told apart (closer than twice tol) or no period is there."""
    r = _edges(rises, "rising edges")
    _check_t_dco(t_dco)
    if not (old > 0 and new > 0):
        raise MeasureError("ratios must be positive")
    if abs(old - new) / min(old, new) <= 2 * tol:
        raise MeasureError(f"ratios {old:g} and {new:g} can't be told apart within {tol:g}")
    hi = np.inf if t_next is None else t_next
    idx = [i for i in range(r.size - 1) if t_req <= r[i] < hi]
    if not idx:
        raise MeasureError(f"no full output period between {t_req:.4g} and {hi:.4g} s")
    take, torn = None, False
    for i in idx:
        got = ratio_of(r[i + 1] - r[i], t_dco, ratios, tol)
        if got == new:
            if take is None:
                take = i
        elif got == old and take is None:
            continue
        else:
            torn = True
    return take, torn


def mean_period(rises, start, count=PERIODS):
    """Mean of `count` periods from rising edge `start` on: (r[start+count] - r[start]) / count."""
    r = _edges(rises, "rising edges")
    if start < 0 or start + count >= r.size:
        raise MeasureError(f"{count} periods from edge {start} need edge {start + count}; "
                           f"there are {r.size}")
    return float((r[start + count] - r[start]) / count)


def segment_error(rises, ratio, start, end, t_dco):
    """A ratio in force from rising edge `start` to edge `end` (the next code's first edge, or
    the last edge): the worse of the mean over its first four periods and over its last four,
    against ratio * t_dco, as (mean period, error in %).  Fails unless it holds four periods."""
    _check_t_dco(t_dco)
    if not ratio > 0:
        raise MeasureError(f"ratio {ratio} is not positive")
    if end - start < PERIODS:
        raise MeasureError(f"ratio {ratio:g}: {end - start} periods from edge {start} before "
                           f"the next code; four are needed")
    ideal = ratio * t_dco
    out = []
    for s in sorted({start, end - PERIODS}):
        p = mean_period(rises, s)
        out.append((p, 100.0 * abs(p - ideal) / ideal))
    return max(out, key=lambda x: x[1])


def worst_period_error(errors):
    """The largest error in % of a list [(ratio, mean period, error %)] (and its ratio)."""
    if not errors:
        raise MeasureError("no ratios measured")
    ratio, _, err = max(errors, key=lambda e: e[2])
    return float(err), ratio


def change_phase_share(rises, falls, take):
    """Shortest high or low phase across one ratio change, as a share (%) of the shorter of the
    two periods either side of it: the last old period ends and the first new period starts at
    rising edge `take`.  Every high (rise to fall) and low (fall to rise) phase from the start
    of the old period to the end of the new one counts, so a runt anywhere in it is seen."""
    r = _edges(rises, "rising edges")
    f = _edges(falls, "falling edges")
    if take < 1 or take + 1 >= r.size:
        raise MeasureError(f"no full period either side of edge {take}")
    p_old = r[take] - r[take - 1]
    p_new = r[take + 1] - r[take]
    lo, hi = r[take - 1], r[take + 1]
    fin = f[(f > lo) & (f < hi)]
    rin = r[(r >= lo) & (r <= hi)]
    if fin.size == 0:
        raise MeasureError(f"no falling edge across the change at {r[take]:.4g} s")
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


def chain_figures(rises, falls, codes, t_dco, ratios, t_start, tol=TOL):
    """One chain of codes: codes [(ratio, t_req, measured)], the first the code the divider
    took in reset (t_req None: in force from reset release), each next one requested at t_req.
    t_start: the time from which the output has settled after reset release (periods of the
    reset code from there to the first request must all be its ratio).
    Returns a dict: errors [(ratio, mean period, error %)] of the measured codes, shares [min
    phase % of each change], torn (count of changes not loaded whole), latency [(old ratio, new
    ratio, t_req to the new ratio's first rising edge)], takes [edge index of each code]."""
    r = _edges(rises, "rising edges")
    _edges(falls, "falling edges")
    _check_t_dco(t_dco)
    if len(codes) < 2 or codes[0][1] is not None:
        raise MeasureError("a chain needs its reset code (no request) and at least one change")
    reqs = [c[1] for c in codes[1:]]
    if any(b <= a for a, b in zip(reqs, reqs[1:])) or reqs[0] <= t_start:
        raise MeasureError("requests must come after the start, in time order")
    start = [i for i in range(r.size - 1) if t_start <= r[i] < reqs[0]]
    if not start:
        raise MeasureError("no output period between the start and the first request")
    for i in start:
        if ratio_of(r[i + 1] - r[i], t_dco, ratios, tol) != codes[0][0]:
            raise MeasureError(f"the reset code's period at {r[i]:.4g} s is "
                               f"{(r[i + 1] - r[i]) / t_dco:.4f} DCO periods, not "
                               f"{codes[0][0]:g}")
    takes, torn, lat = [start[0]], 0, []
    for k in range(1, len(codes)):
        t_next = codes[k + 1][1] if k + 1 < len(codes) else None
        take, bad = split_change(r, codes[k][1], t_next, codes[k - 1][0], codes[k][0], t_dco,
                                 ratios, tol)
        if take is None:
            raise MeasureError(f"code of ratio {codes[k][0]:g} requested at "
                               f"{codes[k][1]:.4g} s is not in force before the next request")
        torn += int(bad)
        takes.append(take)
        lat.append((codes[k - 1][0], codes[k][0], float(r[take] - codes[k][1])))
    errors = []
    for k, (ratio, _, meas) in enumerate(codes):
        if meas:
            end = takes[k + 1] if k + 1 < len(takes) else r.size - 1
            p, e = segment_error(r, ratio, takes[k], end, t_dco)
            errors.append((ratio, p, e))
    shares = [change_phase_share(r, falls, takes[k]) for k in range(1, len(codes))]
    return {"errors": errors, "shares": shares, "torn": torn, "latency": lat, "takes": takes}


def select_counts(t, selects, m, rises, vdd, guard):
    """The number of selects above vdd/2 once an output cycle, sampled `guard` before the last
    falling edge of the mux node m before each rising edge of `rises`: the end of the mux
    cycle before the one that starts the output cycle, when the switch that cycle began is
    over (a switch starts at m's falling edge and ends before the next one).  selects: the
    eight select waveforms on the time base t.  Returns an array of counts, one a cycle."""
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("times must be a 1-D array of finite, non-decreasing times")
    r = _edges(rises, "rising edges")
    sel = np.asarray(selects, float)
    if sel.ndim != 2 or sel.shape[1] != t.size or sel.shape[0] != 8:
        raise MeasureError("selects must be eight waveforms on the time base")
    mv = np.asarray(m, float)
    if mv.shape != t.shape or not np.all(np.isfinite(mv)) or not np.all(np.isfinite(sel)):
        raise MeasureError("the mux node and selects must be finite waveforms on the time base")
    if not guard > 0:
        raise MeasureError("guard must be positive")
    h = vdd / 2
    below = mv < h
    idx = np.nonzero(below[1:] & ~below[:-1])[0]
    if idx.size == 0:
        raise MeasureError("the mux node never falls")
    mf = t[idx] + (h - mv[idx]) * (t[idx + 1] - t[idx]) / (mv[idx + 1] - mv[idx])
    counts = []
    for x in r:
        before = mf[mf < x]
        if before.size == 0:
            continue
        ts = before[-1] - guard
        if ts < t[0]:
            continue
        counts.append(int(sum(np.interp(ts, t, s) > h for s in sel)))
    if not counts:
        raise MeasureError("no output cycle to sample")
    return np.array(counts)
