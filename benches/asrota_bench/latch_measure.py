"""Measures of the latched-start run (benches/latched_start.py): the ring's common-mode
separation, where the logic's retry parked and restarted the ring, and the time from that
restart to the lock flag.  Each raises MeasureError on input it can't judge."""
from __future__ import annotations

import numpy as np

from .measure import MeasureError, edges


def signal(t, v, name):
    """(t, v) as float arrays, checked; the name in the error (wake_measure uses it too)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise MeasureError(f"{name}: signal and time must have the same length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: not a number in the signal")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return t, v


def cm_separation(t, rails, t0, t1):
    """The largest |p(k) - p(k + 4)| of the four stages (rails: the eight ring nodes p0..p7,
    in order) over [t0, t1]: near 0 while the ring holds its common-mode state p(k) = p(k+4),
    about vdd once any stage swings differentially.  Returns (volts, the stage k of it)."""
    if len(rails) != 8:
        raise MeasureError(f"{len(rails)} ring nodes given, not 8")
    sig = [signal(t, v, f"p{k}")[1] for k, v in enumerate(rails)]
    t = np.asarray(t, float)
    if not t0 < t1:
        raise MeasureError("the window must have t0 < t1")
    w = (t >= t0) & (t <= t1)
    if np.count_nonzero(w) < 2:
        raise MeasureError("fewer than two time points in the window")
    sep = [float(np.max(np.abs(sig[k][w] - sig[k + 4][w]))) for k in range(4)]
    k = int(np.argmax(sep))
    return sep[k], k


def cycle_of(t_event, cycle_edges):
    """The logic's cycle of an event: the index of the last falling reference edge (the logic's
    clock edge, cycle_edges in order, cycle 0 first) at or before t_event."""
    c = np.asarray(cycle_edges, float)
    if c.ndim != 1 or c.size == 0 or not np.all(np.isfinite(c)) or np.any(np.diff(c) <= 0):
        raise MeasureError("cycle edges must be a rising list of times")
    if not np.isfinite(t_event) or t_event < c[0]:
        raise MeasureError("the event lies before the logic's first cycle")
    return int(np.searchsorted(c, t_event, side="right") - 1)


def park_and_restart(t, en, vdd, cycle_edges):
    """The logic's retry seen on the ring's enable: high at the logic's first clock edge
    (cycle_edges[0]; the latched start), its first fall through vdd/2 after that edge parks
    the ring and its first rise after the fall restarts it.  What the enable does before the
    logic's first edge is not the logic's (the bridges' first picoseconds from t = 0) and is
    not read.  Returns (park_cycle, restart_cycle, t_park, t_restart), each cycle the logic's
    clock edge that made the change (cycle_of).  Fails when en is not high at the first
    edge, never falls after it, or never rises again."""
    t, en = signal(t, en, "en")
    c = np.asarray(cycle_edges, float)
    if c.ndim != 1 or c.size == 0 or not np.isfinite(c[0]) or not t[0] <= c[0] <= t[-1]:
        raise MeasureError("the logic's first edge lies outside the simulated time")
    if np.interp(c[0], t, en) <= vdd / 2:
        raise MeasureError("the ring's enable is not high at the logic's first edge: not a "
                           "latched start")
    falls = edges(t, en, vdd / 2, False)
    falls = falls[falls > c[0]]
    if falls.size == 0:
        raise MeasureError("the ring's enable never falls: no retry parked the ring")
    t_park = float(falls[0])
    rises = edges(t, en, vdd / 2, True)
    rises = rises[rises > t_park]
    if rises.size == 0:
        raise MeasureError("the ring's enable never rises after the park: no restart")
    t_restart = float(rises[0])
    return (cycle_of(t_park, cycle_edges), cycle_of(t_restart, cycle_edges), t_park,
            t_restart)


def relock_s(t_restart, t_lock):
    """From the ring's restart to the lock flag's last rise (s); fails without a lock or with
    a lock flag that rose before the restart."""
    if t_lock is None or not np.isfinite(t_lock) or not np.isfinite(t_restart):
        raise MeasureError("no lock flag rise to time")
    if t_lock <= t_restart:
        raise MeasureError("the lock flag rose before the restart")
    return float(t_lock - t_restart)
