"""Measurements of Asrota's phase-divider bench: output period against ratio times the DCO
period, the shortest high or low phase across a ratio change, whether a change loads whole
(every output period around it is the old ratio or the new one, never another), the first
period of each new ratio against ratio times the DCO period, the latency from a request toggle
to the new ratio's first edge, the shortest phase across a reset at an instant the bench does
not take from the divider's edges and whether the divider comes back whole at the code held at
its pins (a reset with no change pending, or one that lands on a change whose load is pending:
chain_with_resets, reset_phase_share, pending_load), and the rotator's select count sampled
once an output cycle.

They work on rising and falling edge times of the fabric clock (threshold vdd/2, from
asrota_bench.measure.edges), the DCO period of the same run, and the ratio codes the bench
applied with the times their load requests (fc_req) toggled.  Nothing is taken from the
schedule's prediction of the divider's edges: the edge from which a code is in force is found
in the waveform, as the first period after the request that has the new ratio.  Each function
fails (MeasureError) on input it can't judge instead of returning a guess.

Ratio of a period: the divider makes whole eighths of a DCO period (every output edge is a
phase edge; blocks' ratio table, 3 to 24 in eighths), so each period is read as a count of
eighths, period / (t_dco / 8) rounded (eighths()), and a period is of ratio r when that count
is 8 r.  Eighths are 31 ps apart, 4.2 % of ratio 3's period; a hand-over that moves an edge by
a few ps (4.7 to 5.9 ps at ss in the design runs and bench waves of the phase divider's notes)
leaves the count unchanged, and a period more than MARGIN (a quarter of an eighth, 7.8 ps at a
250 ps DCO period) from a whole count fails the measure: it is no period this divider makes,
and is not guessed.  (Before, a period was of a listed ratio within 0.7 % of it: at ss the
first ratio-3 period after 23 -> 3, 0.79 % short, was read as no ratio and the change as never
taken.)
"""
from __future__ import annotations

import numpy as np

from asrota_bench.measure import MeasureError

PERIODS = 4   # output periods averaged for a ratio's mean period (the specification's four)
HOLD = 2      # output periods of every code in force before the next request or the reset
EIGHTHS = 8   # the divider's steps in a DCO period
# A period whose count of eighths is off a whole number by more than MARGIN (in eighths)
# fails: a quarter of an eighth, 7.8 ps at a 250 ps DCO period, 1.3 times the largest
# hand-over error seen (5.9 ps at ss) and half-way to the next reading's bound.
MARGIN = 0.25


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


def eighths(period, t_dco):
    """A period as a whole count of eighths of the DCO period: period / (t_dco / 8) rounded.
    Fails on a period that is not finite and positive, or more than MARGIN of an eighth off
    a whole count."""
    _check_t_dco(t_dco)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive time")
    x = period / (t_dco / EIGHTHS)
    n = int(np.rint(x))
    if abs(x - n) > MARGIN:
        raise MeasureError(f"a period of {period:.6g} s is {x:.3f} eighths of the DCO period "
                           f"({(period - n * t_dco / EIGHTHS) * 1e12:+.2f} ps from {n}), more "
                           f"than {MARGIN:g} of an eighth off a whole count")
    return n


def ratio_eighths(ratio):
    """A ratio as its whole count of eighths (8 * ratio); fails unless it is one."""
    x = float(ratio) * EIGHTHS
    if not (np.isfinite(x) and x > 0 and abs(x - round(x)) < 1e-9):
        raise MeasureError(f"ratio {ratio!r} is not a positive whole count of eighths")
    return int(round(x))


def ratio_of(period, t_dco, ratios):
    """The ratio of `ratios` whose count of eighths equals the period's (eighths()), or None
    when the period is a whole count of eighths of no listed ratio.  Fails where eighths()
    does."""
    n = eighths(period, t_dco)
    for r in ratios:
        if ratio_eighths(r) == n:
            return float(r)
    return None


def split_change(rises, t_req, t_next, old, new, t_dco):
    """One ratio change whose request toggled at t_req, the next one at t_next (None: the end
    of the record).  The periods considered are those that start at or after t_req and before
    t_next.  Each is read in eighths of t_dco (eighths()).  Returns
    (take, torn): take is the index of the rising edge that starts the first period whose
    eighths are the new ratio's (None when there is none); torn is True when any of those
    periods is neither the old ratio nor the new one, or the old one follows the new one.
    Fails when a period is no whole count of eighths, the ratios are no whole counts of
    eighths or the same, or no period is there."""
    r = _edges(rises, "rising edges")
    _check_t_dco(t_dco)
    n_old, n_new = ratio_eighths(old), ratio_eighths(new)
    if n_old == n_new:
        raise MeasureError(f"ratios {old:g} and {new:g} are the same count of eighths")
    hi = np.inf if t_next is None else t_next
    idx = [i for i in range(r.size - 1) if t_req <= r[i] < hi]
    if not idx:
        raise MeasureError(f"no full output period between {t_req:.4g} and {hi:.4g} s")
    take, torn = None, False
    for i in idx:
        try:
            got = eighths(r[i + 1] - r[i], t_dco)
        except MeasureError as error:
            raise MeasureError(f"change {old:g} -> {new:g} requested at {t_req:.4g} s, the "
                               f"period from {r[i]:.4g} s: {error}") from error
        if got == n_new:
            if take is None:
                take = i
        elif got == n_old and take is None:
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


def chain_figures(rises, falls, codes, t_dco, t_start, t_end=None):
    """One chain of codes: codes [(ratio, t_req, measured)], the first the code the divider
    took in reset (t_req None: in force from reset release), each next one requested at t_req.
    t_start: the time from which the output has settled after reset release (periods of the
    reset code from there to the first request must all be its ratio).  t_end: the end of the
    chain's codes (the instant of a reset after the last change; None: the end of the record):
    only edges before it count, so the period that a reset cuts is no period of a code.
    Every code must be in force for at least HOLD periods before the next one's first edge (or
    the last edge), and every measured code for PERIODS.
    Returns a dict: errors [(ratio, mean period, error %)] of the measured codes, shares [min
    phase % of each change], torn (count of changes not loaded whole), latency [(old ratio, new
    ratio, t_req to the new ratio's first rising edge)], first [(old ratio, new ratio, first
    period of the new ratio less ratio * t_dco, in s)], takes [edge index of each code]."""
    r = _edges(rises, "rising edges")
    f = _edges(falls, "falling edges")
    _check_t_dco(t_dco)
    if t_end is not None:
        r, f = r[r < t_end], f[f < t_end]
    if len(codes) < 2 or codes[0][1] is not None:
        raise MeasureError("a chain needs its reset code (no request) and at least one change")
    reqs = [c[1] for c in codes[1:]]
    if any(b <= a for a, b in zip(reqs, reqs[1:])) or reqs[0] <= t_start:
        raise MeasureError("requests must come after the start, in time order")
    if t_end is not None and not t_end > reqs[-1]:
        raise MeasureError("the chain's end must come after its last request")
    start = [i for i in range(r.size - 1) if t_start <= r[i] < reqs[0]]
    if not start:
        raise MeasureError("no output period between the start and the first request")
    n_reset = ratio_eighths(codes[0][0])
    for i in start:
        if eighths(r[i + 1] - r[i], t_dco) != n_reset:
            raise MeasureError(f"the reset code's period at {r[i]:.4g} s is "
                               f"{(r[i + 1] - r[i]) / t_dco:.4f} DCO periods, not "
                               f"{codes[0][0]:g}")
    takes, torn, lat, first = [start[0]], 0, [], []
    for k in range(1, len(codes)):
        t_next = codes[k + 1][1] if k + 1 < len(codes) else None
        take, bad = split_change(r, codes[k][1], t_next, codes[k - 1][0], codes[k][0], t_dco)
        if take is None:
            raise MeasureError(f"code of ratio {codes[k][0]:g} requested at "
                               f"{codes[k][1]:.4g} s is not in force before the next request")
        torn += int(bad)
        takes.append(take)
        lat.append((codes[k - 1][0], codes[k][0], float(r[take] - codes[k][1])))
        first.append((codes[k - 1][0], codes[k][0],
                      float(r[take + 1] - r[take] - codes[k][0] * t_dco)))
    for k, (ratio, _, _) in enumerate(codes):
        end = takes[k + 1] if k + 1 < len(takes) else r.size - 1
        if end - takes[k] < HOLD:
            raise MeasureError(f"ratio {ratio:g}: {end - takes[k]} periods in force from edge "
                               f"{takes[k]}; every code is held at least {HOLD}")
    errors = []
    for k, (ratio, _, meas) in enumerate(codes):
        if meas:
            end = takes[k + 1] if k + 1 < len(takes) else r.size - 1
            p, e = segment_error(r, ratio, takes[k], end, t_dco)
            errors.append((ratio, p, e))
    shares = [change_phase_share(r, f, takes[k]) for k in range(1, len(codes))]
    return {"errors": errors, "shares": shares, "torn": torn, "latency": lat, "first": first,
            "takes": takes}


def chain_with_resets(rises, falls, codes, t_dco, t_start, resets, periods=PERIODS):
    """A chain of codes (chain_figures' codes [(ratio, t_req, measured)]) with resets in it:
    resets [(t_assert, t_release, k)] in time order, k the index in codes of the code whose
    change is pending at that reset (its toggle before t_assert, its load not made: the
    divider takes that code at its pins in reset and must run at it from the release), or
    None for a plain reset after the last code (no change pending: the divider must run on at
    the last code).

    The resets cut the chain into segments, each read by chain_figures: the first from
    t_start (the settled reset code) to the first reset's assertion, each next one from a
    pending reset's release, with the pending code as its first code (in force from the
    release, measured where codes says so), to the next assertion or the end of the record.
    The change that a reset lands on is no handshake change: it counts in no change's figure
    (shares, latency, first), but each reset is read by reset_phase_share against the code
    held at the pins (and the old one), and a torn reset counts in torn.  After a torn
    pending reset the segment that follows is not measured (its record is no longer the
    schedule's codes): its codes' ratios are listed in not_measured.
    Returns chain_figures' keys errors, shares, torn, latency, first over the measured
    segments, resets [reset_phase_share's dict with k, held and old added, one a reset] and
    not_measured [ratios].  Fails where chain_figures or reset_phase_share does, on resets out
    of order, a pending change whose toggle is not before its reset, a plain reset before the
    last request, or a segment with no change."""
    r = _edges(rises, "rising edges")
    f = _edges(falls, "falling edges")
    _check_t_dco(t_dco)
    last = -np.inf
    for ta, tr, k in resets:
        if not (np.isfinite(ta) and np.isfinite(tr) and last < ta < tr):
            raise MeasureError("resets must be released after their assertion, in time order")
        last = tr
    plain = [i for i, (_, _, k) in enumerate(resets) if k is None]
    if plain and plain != [len(resets) - 1]:
        raise MeasureError("a plain reset (no change pending) comes after the last code only")
    out = {"errors": [], "shares": [], "torn": 0, "latency": [], "first": [], "resets": [],
           "not_measured": []}
    seg, seg_start, skip = list(codes[:1]), t_start, False
    k_next = 1
    for ta, tr, k in resets:
        if k is None:
            if codes[-1][1] is not None and not ta > codes[-1][1]:
                raise MeasureError("the plain reset must come after the last request")
            seg += list(codes[k_next:])
            held, old = codes[-1][0], codes[-1][0]
            k_next = len(codes)
        else:
            if not (k_next <= k < len(codes)) or codes[k][1] is None or not codes[k][1] < ta:
                raise MeasureError(f"a pending reset at {ta:.4g} s must follow its change's "
                                   "toggle, in the chain's order")
            seg += list(codes[k_next:k])
            held, old = codes[k][0], codes[k - 1][0]
        _segment(out, r, f, seg, t_dco, seg_start, ta, skip)
        rec = reset_phase_share(r, f, ta, tr, held, t_dco, periods, old=old)
        rec.update(k=k, held=held, old=old)
        out["resets"].append(rec)
        out["torn"] += int(rec["torn"])
        if k is not None:
            seg, seg_start, skip = [(codes[k][0], None, codes[k][2])], tr, rec["torn"]
            k_next = k + 1
        else:
            seg = []
    if k_next < len(codes):
        seg += list(codes[k_next:])
    if seg:
        _segment(out, r, f, seg, t_dco, seg_start, None, skip)
    return out


def _segment(out, r, f, seg, t_dco, t_start, t_end, skip):
    if len(seg) < 2:
        raise MeasureError("a segment of the chain between resets needs a change")
    if skip:
        out["not_measured"] += [c[0] for c in seg]
        return
    fig = chain_figures(r, f, seg, t_dco, t_start, t_end=t_end)
    for key in ("errors", "shares", "latency", "first"):
        out[key] += fig[key]
    out["torn"] += fig["torn"]


def worst_first_period(first):
    """The largest |first period of a new ratio - ratio * t_dco| of a list [(old ratio, new
    ratio, signed error in s)]: (|error| in s, old, new, signed error in s)."""
    if not first:
        raise MeasureError("no ratio change measured")
    for x in first:
        if len(x) != 3 or not np.isfinite(x[2]):
            raise MeasureError(f"a first-period record {x!r} is not (old, new, finite error)")
    old, new, err = max(first, key=lambda x: abs(x[2]))
    return float(abs(err)), old, new, float(err)


def reset_phase_share(rises, falls, t_assert, t_release, ratio, t_dco, periods=PERIODS,
                      old=None):
    """The shortest high or low phase of the output across a reset that the bench asserts at
    t_assert and releases at t_release, as a share (%) of the shorter of the two periods
    either side of it, and whether the divider came back whole at the code held at its pins.

    ratio: the code held at the divider's pins through the reset and the release (the code
    its latches take in reset): the code in force for a reset with no change pending, the new
    code for a reset that lands on a change whose load is still pending.  old: the code in
    force before the reset (None: the same as ratio), named when it comes back.

    The window runs from the last rising edge before t_assert to the rising edge that ends
    the `periods`-th full period after release (periods counted from the first rising edge
    after t_release); every high phase (rise to the next fall) and low phase (fall to the next
    rise) in it counts, so a high phase cut short by the reset is seen, and so is a runt after
    the release.  Rises and falls must alternate in it.  The periods either side: the last
    full period before t_assert (the two rising edges before it) and the first full period
    after t_release.  Each of the `periods` periods after release is read in eighths of t_dco
    (eighths(); a period off a whole count fails the measure): the reset is torn when any of
    them is not the held code's count (the old code coming back, or a count of neither).
    Returns a dict: share (%), at (t_assert after the last rising edge before it, as a share
    of the period before), high (True when the output was high at t_assert: its next fall
    after that rising edge comes after t_assert), p_before and p_after (s), after (the
    periods after release in DCO periods), torn (bool), old_back (True when a period after
    release is the old code's, where old differs from ratio)."""
    r = _edges(rises, "rising edges")
    f = _edges(falls, "falling edges")
    _check_t_dco(t_dco)
    if not (np.isfinite(t_assert) and np.isfinite(t_release) and t_release > t_assert):
        raise MeasureError("the reset must be released after its assertion")
    if periods < 1:
        raise MeasureError("at least one period after release")
    before = r[r < t_assert]
    if before.size < 2:
        raise MeasureError(f"{before.size} rising edges before the reset at {t_assert:.4g} s; "
                           "a full period before it is needed")
    after = r[r > t_release]
    if after.size < periods + 1:
        raise MeasureError(f"{max(after.size - 1, 0)} full periods after the release at "
                           f"{t_release:.4g} s; {periods} are needed")
    n = ratio_eighths(ratio)
    n_old = n if old is None else ratio_eighths(old)
    try:
        got = [eighths(b - a, t_dco) for a, b in zip(after[:periods], after[1:periods + 1])]
    except MeasureError as error:
        raise MeasureError(f"the reset at {t_assert:.4g} s, a period after the release: "
                           f"{error}") from error
    lo, hi = before[-1], after[periods]
    ev = sorted([(x, 1) for x in r[(r >= lo) & (r <= hi)]]
                + [(x, 0) for x in f[(f > lo) & (f < hi)]])
    kinds = [k for _, k in ev]
    if kinds[0] != 1 or kinds[-1] != 1 or any(a == b for a, b in zip(kinds, kinds[1:])):
        raise MeasureError(f"rising and falling edges do not alternate across the reset at "
                           f"{t_assert:.4g} s")
    phases = np.diff([x for x, _ in ev])
    p_before = float(before[-1] - before[-2])
    p_after = float(after[1] - after[0])
    fall = f[f > lo]
    return {"share": float(100.0 * np.min(phases) / min(p_before, p_after)),
            "at": float((t_assert - lo) / p_before),
            "high": bool(fall[0] > t_assert),
            "p_before": p_before, "p_after": p_after,
            "after": [g / EIGHTHS for g in got],
            "torn": any(g != n for g in got),
            "old_back": n_old != n and any(g == n_old for g in got)}


def pending_load(t, rstb, rstgb, ld, s1, t_req, vdd):
    """Where a reset that the bench lands on a pending change fell against the divider's
    request path, from its waveforms on the time base t: the reset pin rstb, the reset as the
    divider takes it (rstgb, active low), the code latches' load enable ld (high while they
    are open: a load, or the reset) and the first request flop S1's output s1, the request
    having toggled at t_req (to 1: S1 takes a 1).  Crossings at vdd/2.

    Returns a dict: fall (rstb's first fall after t_req), take (rstgb's first fall after
    t_req), load (ld's first rise after t_req and before the take, None when the divider had
    not loaded the code when it took the reset), s1 (S1's first rise after t_req and before
    the take: the request had reached the divider's synchronizer; None when not).  Fails when
    rstb does not fall, the divider does not take the reset, or the divider loaded the code
    before rstb fell: the reset then did not land on a pending change."""
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("times must be a 1-D array of finite, non-decreasing times")
    waves = {}
    for name, x in (("rstb", rstb), ("rstgb", rstgb), ("ld", ld), ("s1", s1)):
        v = np.asarray(x, float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise MeasureError(f"{name} must be a finite waveform on the time base")
        waves[name] = v
    if not (np.isfinite(t_req) and t[0] < t_req < t[-1]):
        raise MeasureError(f"the request at {t_req!r} s is not inside the record")

    def cross(name, rising):
        v, h = waves[name], vdd / 2
        above = v >= h
        idx = (np.nonzero(~above[:-1] & above[1:])[0] if rising
               else np.nonzero(above[:-1] & ~above[1:])[0])
        x = t[idx] + (h - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
        return x[x > t_req]

    fall = cross("rstb", False)
    if fall.size == 0:
        raise MeasureError(f"rstb does not fall after the request at {t_req:.4g} s")
    take = cross("rstgb", False)
    if take.size == 0:
        raise MeasureError(f"the divider does not take the reset after {t_req:.4g} s")
    fall, take = float(fall[0]), float(take[0])
    if take < fall:
        raise MeasureError(f"the divider took a reset at {take:.4g} s before rstb fell at "
                           f"{fall:.4g} s")
    lds = cross("ld", True)
    lds = lds[lds < take]
    load = float(lds[0]) if lds.size else None
    if load is not None and load < fall:
        raise MeasureError(f"the divider loaded the code at {load:.4g} s, before rstb fell at "
                           f"{fall:.4g} s: the reset did not land on a pending change")
    s1s = cross("s1", True)
    s1s = s1s[s1s < take]
    return {"fall": fall, "take": take, "load": load,
            "s1": float(s1s[0]) if s1s.size else None}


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


def worst_reset_share(records):
    """The shortest phase across any reset (reset_phase_share's share, in %) of a list of
    reset records: the bench's reset_min_phase_pct."""
    if not records:
        raise MeasureError("no reset measured")
    for rec in records:
        if not np.isfinite(rec.get("share", np.nan)):
            raise MeasureError(f"a reset record {rec!r} has no finite share")
    return float(min(rec["share"] for rec in records))
