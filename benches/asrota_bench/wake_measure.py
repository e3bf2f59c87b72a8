"""Measures of the standby-and-wake run (benches/wake_start.py): where the logic entered
standby, parked the ring and woke it (read on div_rstb and en_dco), the codes at the pins
either side, the restarted ring's first periods and frequency error, the fabric clock's
shortest phase, the cycles from the wake to the lock flag and the divider restarts after the
wake's own.  Each raises MeasureError on input it can't judge."""
from __future__ import annotations

import numpy as np

from .latch_measure import signal as _signal
from .measure import MeasureError, edges


def _times(x, name):
    x = np.asarray(x, float)
    if x.ndim != 1 or not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must be a rising list of finite times")
    return x


def cycle_of(t_event, cycle_edges):
    """The logic's cycle of an event: the index of the last falling reference edge (the
    logic's clock edge; cycle_edges in order, cycle 0 first) at or before t_event."""
    c = _times(cycle_edges, "cycle edges")
    if c.size == 0:
        raise MeasureError("no cycle edges")
    if not np.isfinite(t_event) or t_event < c[0]:
        raise MeasureError("the event lies before the logic's first cycle")
    return int(np.searchsorted(c, t_event, side="right") - 1)


def standby_events(t, en, rstb, vdd, cycle_edges):
    """The standby and the wake as the ring's enable (en) and the divider's reset (rstb, low
    = held) show them, after the loop's own start (en's first rise):
      park     en's first fall after that rise (the ring parked: STANDBY);
      entry    rstb's last fall before the park (HOLD: the divider held, the ring running);
      wake     rstb's first rise after the park, with en still low (RELEASE: the edge that
               saw standby = 0);
      restart  en's first rise after the wake (START);
      align    rstb's first fall after the restart (ALIGN) and
      release  rstb's first rise after that fall (RUN from there).
    Returns a dict of those times (s) and of their cycles (cycle_of), keys NAME and
    NAME_cycle.  Fails when any of them is missing or out of that order."""
    t, en = _signal(t, en, "en_dco")
    _, rstb = _signal(t, rstb, "div_rstb")
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    en_r, en_f = edges(t, en, vdd / 2, True), edges(t, en, vdd / 2, False)
    rs_r, rs_f = edges(t, rstb, vdd / 2, True), edges(t, rstb, vdd / 2, False)
    if en_r.size == 0:
        raise MeasureError("the ring's enable never rises: no start")
    ev = {}
    after = en_f[en_f > en_r[0]]
    if after.size == 0:
        raise MeasureError("the ring's enable never falls after the start: no standby")
    ev["park"] = float(after[0])
    before = rs_f[(rs_f > en_r[0]) & (rs_f < ev["park"])]
    if before.size == 0:
        raise MeasureError("the divider is never held while the ring runs before the park: "
                           "no HOLD")
    ev["entry"] = float(before[-1])
    nxt = rs_r[rs_r > ev["park"]]
    if nxt.size == 0:
        raise MeasureError("the divider is never released after the park: no wake")
    ev["wake"] = float(nxt[0])
    rst = en_r[en_r > ev["park"]]
    if rst.size == 0 or rst[0] < ev["wake"]:
        raise MeasureError("the ring does not restart after the wake's release")
    ev["restart"] = float(rst[0])
    al = rs_f[rs_f > ev["restart"]]
    if al.size == 0:
        raise MeasureError("no divider restart (ALIGN) after the ring's restart")
    ev["align"] = float(al[0])
    rel = rs_r[rs_r > ev["align"]]
    if rel.size == 0:
        raise MeasureError("the divider is not released after the wake's ALIGN")
    ev["release"] = float(rel[0])
    for k in list(ev):
        ev[f"{k}_cycle"] = cycle_of(ev[k], cycle_edges)
    return ev


def band_code(bits_msb_first, vdd):
    """The band code from the levels of its pins band6 .. band0 (each 0 or 1 against vdd/2)
    at one time: values, MSB first."""
    b = np.asarray(bits_msb_first, float)
    if b.ndim != 1 or b.size != 7 or not np.all(np.isfinite(b)):
        raise MeasureError("the band code needs the seven levels band6 .. band0")
    return int(sum(int(v > vdd / 2) << (6 - i) for i, v in enumerate(b)))


def code_changes(t, v, t0, t1, step):
    """How often a code readout v changes between t0 and t1: the changes of the code read as
    round(v / step) on the sampled points (step: the code's unit in the readout, 1 for the
    band, 0.5 for the fine units with the dsm half unit), so that a step, however many points
    its edge is sampled on, counts once, and a move away and back counts twice."""
    t, v = _signal(t, v, "code")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("the window must lie inside the simulated time with t0 < t1")
    if not step > 0:
        raise MeasureError("step must be positive")
    w = (t >= t0) & (t <= t1)
    x = np.concatenate([[np.interp(t0, t, v)], v[w], [np.interp(t1, t, v)]])
    q = np.round(x / step)
    return int(np.count_nonzero(np.diff(q) != 0))


def first_periods(rise_edges, t_from, count):
    """The first `count` periods (s) of a clock from its first rising edge after t_from."""
    e = _times(rise_edges, "edges")
    e = e[e > t_from]
    if count < 1:
        raise MeasureError("count must be at least 1")
    if e.size < count + 1:
        raise MeasureError(f"{e.size} rising edges after the start; need {count + 1}")
    return np.diff(e[:count + 1])


def freq_error_pct(out_edges, t_at, period):
    """The frequency error (%) of a clock at time t_at against the frequency 1/period: from
    the period that spans t_at (its rising edges either side of it), (period / T - 1) 100.
    Fails when t_at does not lie between two rising edges."""
    e = _times(out_edges, "edges")
    if not period > 0:
        raise MeasureError("the nominal period must be positive")
    i = int(np.searchsorted(e, t_at))
    if i == 0 or i >= e.size:
        raise MeasureError("the time lies outside the clock's edges")
    return float((period / (e[i] - e[i - 1]) - 1.0) * 100.0)


def shortest_phase(rise, fall, t0, t1, period):
    """The shortest high or low phase of a clock whose two edges both lie in [t0, t1], as a
    share of period.  Returns (share, "high" or "low", the phase's start time).  Fails with
    no whole phase in the window or edges that don't alternate."""
    r, f = _times(rise, "rising edges"), _times(fall, "falling edges")
    if not period > 0 or not t0 < t1:
        raise MeasureError("the period must be positive and the window t0 < t1")
    ev = sorted([(x, 1) for x in r if t0 <= x <= t1] + [(x, 0) for x in f if t0 <= x <= t1])
    if len(ev) < 2:
        raise MeasureError("no whole phase in the window")
    best = None
    for (ta, ka), (tb, kb) in zip(ev[:-1], ev[1:]):
        if ka == kb:
            raise MeasureError("rising and falling edges don't alternate")
        share = (tb - ta) / period
        if best is None or share < best[0]:
            best = (float(share), "high" if ka == 1 else "low", float(ta))
    return best


def lock_after(t_wake, lock_rises, cycle_edges):
    """The lock flag's first rise after the wake: (cycles from the wake's cycle to the cycle
    whose edge raised the flag, time from the wake's edge in s).  Fails without a rise."""
    lk = np.asarray(lock_rises, float)
    lk = lk[lk > t_wake]
    if lk.size == 0:
        raise MeasureError("the lock flag does not rise after the wake")
    c = _times(cycle_edges, "cycle edges")
    cw = cycle_of(t_wake, c)
    return cycle_of(float(lk[0]), c) - cw, float(lk[0] - c[cw])


def restarts_after(rstb_falls, en_falls, t_release):
    """Divider restarts (div_rstb falls) and ring parks (en_dco falls) after the wake's last
    release: 0 and 0 when the woken loop ran on; a fallback parks the ring and each band-search
    trial restarts the divider.  Returns (restarts, parks)."""
    rf = np.asarray(rstb_falls, float)
    ef = np.asarray(en_falls, float)
    if not np.isfinite(t_release) or not (np.all(np.isfinite(rf)) and np.all(np.isfinite(ef))):
        raise MeasureError("not a number in the edges")
    return int(np.count_nonzero(rf > t_release)), int(np.count_nonzero(ef > t_release))
