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
