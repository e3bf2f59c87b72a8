"""Measurements of the closed loop: the detector's input time error cycle by cycle, the lock
verdict of the specification's lock rows, and the locked output's deterministic jitter."""
from __future__ import annotations

import numpy as np

from .measure import MeasureError, tie_pp


def detector_errors(ref_edges, fb_edges, ref_period):
    """For every reference rising edge, the time error of the feedback edge at the detector:
    t_fb - t_ref for the feedback rising edge nearest to it (positive: feedback late).  A
    reference edge with no feedback edge within half a reference period gets NaN."""
    ref = np.asarray(ref_edges, float)
    fb = np.asarray(fb_edges, float)
    if ref.size == 0:
        raise MeasureError("no reference edges")
    if not ref_period > 0:
        raise MeasureError("reference period must be positive")
    out = np.full(ref.size, np.nan)
    if fb.size == 0:
        return out
    idx = np.searchsorted(fb, ref)
    for i, t in enumerate(ref):
        cands = [fb[j] for j in (idx[i] - 1, idx[i]) if 0 <= j < fb.size]
        best = min(cands, key=lambda x: abs(x - t))
        if abs(best - t) < ref_period / 2:
            out[i] = best - t
    return out


def levels_at(times, t, v, vdd):
    """The logic level (1 above vdd/2) of signal v at each of the given times."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.shape != v.shape:
        raise MeasureError("signal and time must have the same length, at least 2")
    times = np.asarray(times, float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError("a sample time lies outside the simulated time")
    return (np.interp(times, t, v) > vdd / 2).astype(int)


def lock_verdict(errors, locked, hold_cycles=32, window=20e-12):
    """The lock rows' figure: 1 when the lock flag, low when the loop closes, rises after it
    and, through the last hold_cycles reference cycles, stays high with every detector time
    error within +-window; else 0.  errors and locked are per reference cycle, in order, from
    the cycle at which the loop closes (a flag already high there, or high throughout, never
    passes: it would not show that the loop locked).  Returns (verdict, the first cycle at
    which the flag is high and stays high to the end, or None)."""
    e = np.asarray(errors, float)
    f = np.asarray(locked, int)
    if e.shape != f.shape:
        raise MeasureError("errors and lock flags must be given for the same cycles")
    if e.size < hold_cycles + 1:
        raise MeasureError(f"{e.size} cycles: fewer than the {hold_cycles} to hold and the close")
    if np.any((f != 0) & (f != 1)):
        raise MeasureError("lock flags must be 0 or 1")
    tail_e, tail_f = e[-hold_cycles:], f[-hold_cycles:]
    first = None
    if f[-1] == 1:
        low = np.nonzero(f == 0)[0]
        first = int(low[-1] + 1) if low.size else 0
    rose = first is not None and first > 0 and f[0] == 0
    ok = bool(rose and np.all(tail_f == 1) and np.all(np.isfinite(tail_e))
              and np.all(np.abs(tail_e) <= window))
    return (1 if ok else 0), first


def ratio_change_ok(before, after, ratio_from=3.0, ratio_to=24.0, tol=0.02):
    """True when the fabric clock's measured ratio (period over the DCO period) is within a
    share tol of ratio_from before the change and of ratio_to after it: the jitter window of
    det_jitter must hold the 3-to-24 change.  A missing ratio (None or NaN) is False."""
    for value in (before, after):
        if value is None or not np.isfinite(value):
            return False
    return bool(abs(before / ratio_from - 1) <= tol and abs(after / ratio_to - 1) <= tol)


def locked_jitter_pp(out_edges, t_start, t_stop, period):
    """Peak-to-peak time-interval error of the output's rising edges inside [t_start, t_stop]
    against an ideal clock of the given period whose phase is fitted to the window."""
    e = np.asarray(out_edges, float)
    e = e[(e >= t_start) & (e <= t_stop)]
    expected = (t_stop - t_start) / period
    if e.size < 0.9 * expected:
        raise MeasureError(f"{e.size} output edges in the window where {expected:.0f} were due")
    return tie_pp(e, period)


def settle_ns(errors, step_index, step_s, t_ref, pre=8, fraction=0.9):
    """Settling time after a reference phase step, from the detector's per-cycle input time
    error e(k) (seconds, one value a reference cycle; step_index is the first cycle that
    carries the step; step_s the reference's step, positive when its edges come later, which
    moves e by -step_s):

        m      = mean of e over the `pre` cycles before the step
        level  = m - (1 - fraction) * step_s
        settle = t_ref * (the first time from the step on at which e, interpolated linearly
                 between cycles, has come back across level)

    the time the loop takes to take up `fraction` of the step (90 %: the step's settling to
    a tenth of it, 2 ps of 20, about a locked limit cycle's amplitude).  It is not quantised to
    whole cycles.  In ns.  Fails on a missing value before the crossing or in the pre-step
    window, a step index too close to either end of the trace, a zero step, or an error that
    never comes back across the level."""
    e = np.asarray(errors, float)
    if not step_s:
        raise MeasureError("the step must not be zero")
    if not 0 < fraction < 1:
        raise MeasureError("the fraction must lie between 0 and 1")
    if not pre <= step_index < e.size - 1:
        raise MeasureError("the step lies too close to an end of the trace")
    before = e[step_index - pre:step_index]
    if not np.all(np.isfinite(before)):
        raise MeasureError("a cycle before the step has no feedback edge")
    m = before.mean()
    sign = 1.0 if step_s > 0 else -1.0          # the error moves by -step_s
    level = m - (1 - fraction) * step_s
    x = sign * (e[step_index:] - level)           # < 0 until the error has come back
    if not np.isfinite(x[0]):
        raise MeasureError("the step's cycle has no feedback edge")
    if x[0] >= 0:
        raise MeasureError("the error at the step did not move the step's way")
    for k in range(x.size - 1):
        if not np.isfinite(x[k + 1]):
            raise MeasureError("a cycle after the step has no feedback edge")
        if x[k] < 0 <= x[k + 1]:
            return float((k + (-x[k]) / (x[k + 1] - x[k])) * t_ref * 1e9)
    raise MeasureError("the error never came back across the settling level")


def limit_cycle_cycles(decisions) -> int:
    """The period of the locked limit cycle in reference cycles, from the detector's decisions
    over a settled span (0 and 1, one a cycle): a bang-bang loop's decision changes twice a
    period, so P = 2 (cycles from the span's first change to its last) / (changes - 1),
    rounded to a whole number of cycles (at least 2).  Fails on fewer than 8 decisions, a
    value that is not 0 or 1, or a span with fewer than two changes (no limit cycle: the loop
    is not settled there)."""
    d = np.asarray(decisions)
    if d.ndim != 1 or d.size < 8:
        raise MeasureError("the limit cycle needs at least 8 decisions of a settled span")
    if np.any((d != 0) & (d != 1)):
        raise MeasureError("decisions must be 0 or 1")
    at = np.nonzero(np.diff(d.astype(int)))[0]
    if at.size < 2:
        raise MeasureError("fewer than two decision changes in the settled span: no limit cycle")
    return max(2, int(round(2 * (at[-1] - at[0]) / (at.size - 1))))


def take_up_ns(errors, settled: slice, period_cycles: int, t_ref: float, fraction=0.9):
    """Settling of a phase step at the loop's start: the time the loop takes to take up
    `fraction` (90 %) of the step, on the error averaged over the limit cycle's period.

    errors: the detector's input time error e(k), one a reference cycle, from the first
    comparison after the loop closed (k = 0: the step, the start's phase error); settled: the
    span of k over which the loop is settled (its mean is the level the step settles to);
    period_cycles: the limit cycle's period P (limit_cycle_cycles).
        m     = mean of e over the settled span
        s     = e(0) - m                          the step as the loop sees it
        a(k)  = mean of e(k - P + 1) .. e(k)      the error averaged over a period, which
                                                  stands for the time k - (P - 1) / 2
        r(k)  = (a(k) - m) / s                    the share of the step still to take up
    take-up = t_ref * (the first time, interpolated linearly between cycles, at which r has
    fallen to 1 - fraction, minus (P - 1) / 2), in ns from the step.  Fails on a step smaller
    than 1 ps, a missing error before the crossing or in the settled span, a first averaged
    value already taken up, or an error that never takes the step up."""
    e = np.asarray(errors, float)
    if not 0 < fraction < 1:
        raise MeasureError("the fraction must lie between 0 and 1")
    if isinstance(period_cycles, bool) or int(period_cycles) != period_cycles \
            or period_cycles < 1:
        raise MeasureError("the limit cycle's period must be a whole number of cycles")
    if not t_ref > 0:
        raise MeasureError("the reference period must be positive")
    p = int(period_cycles)
    tail = e[settled]
    if tail.size < 2 or not np.all(np.isfinite(tail)):
        raise MeasureError("the settled span is empty or has a cycle without a feedback edge")
    m = float(tail.mean())
    if e.size < p + 1 or not np.isfinite(e[0]):
        raise MeasureError("the step's cycle has no feedback edge, or the trace is too short")
    s = e[0] - m
    if abs(s) < 1e-12:
        raise MeasureError(f"the step ({s * 1e12:.2f} ps) is under 1 ps")
    level = 1 - fraction
    prev = None
    for k in range(p - 1, e.size):
        win = e[k - p + 1:k + 1]
        if not np.all(np.isfinite(win)):
            raise MeasureError(f"cycle {k} before the take-up has no feedback edge")
        r = (win.mean() - m) / s
        if prev is None and r <= level:
            raise MeasureError("the first averaged error has taken the step up already")
        if prev is not None and r <= level:
            x = (k - 1) + (prev - level) / (prev - r)
            return float((x - (p - 1) / 2) * t_ref * 1e9)
        prev = r
    raise MeasureError("the averaged error never took up the step")


def preset_word(periods: dict, dt_dsm_s: float, t_target: float) -> float:
    """The fine word (loaded units, fractional) whose mean period is t_target, from the periods
    measured at whole fine codes of the lock band (dsm unit off; {code: period}, at least two
    neighbouring codes) and the dithered half unit's step dt_dsm.  The word's fraction is
    dithered in half units (rtl/dsm.sv): between codes n and n + 1 the level 2n + 1 is code n
    with the dsm unit on, so the mean period is piecewise linear,
        T(n + f) = T(n) + 2 f dt_dsm                          for f < 1/2
                 = T(n) + dt_dsm + (2 f - 1) (T(n+1) - T(n) - dt_dsm)   for f >= 1/2,
    and the word is found in the pair of neighbouring measured codes whose span holds t_target.
    Fails when no pair of neighbouring codes holds it, the periods do not rise with the code,
    or dt_dsm is not positive."""
    if not dt_dsm_s > 0:
        raise MeasureError("the dsm unit's step must be positive")
    try:
        pts = sorted((int(c), float(t)) for c, t in periods.items())
    except (AttributeError, TypeError, ValueError):
        raise MeasureError("periods must map whole fine codes to periods") from None
    if len(pts) < 2:
        raise MeasureError("the preset needs periods at two neighbouring fine codes at least")
    for (c0, t0), (c1, t1) in zip(pts, pts[1:]):
        if not (np.isfinite(t0) and np.isfinite(t1) and t1 > t0):
            raise MeasureError(f"the periods do not rise from code {c0} to {c1}")
        if c1 != c0 + 1 or not t0 <= t_target <= t1:
            continue
        half = t0 + dt_dsm_s
        if t_target <= half:
            return c0 + (t_target - t0) / (2 * dt_dsm_s)
        if not t1 > half:
            raise MeasureError(f"the dsm unit's step reaches past code {c1}'s period")
        return c0 + 0.5 + (t_target - half) / (2 * (t1 - half))
    raise MeasureError(f"no two neighbouring fine codes hold {t_target * 1e12:.3f} ps")
