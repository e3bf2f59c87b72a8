"""Average supply power of Asrota's blocks from their supply currents (bench `power`).

Each block of the power deck has a supply source of its own, all at the same vdd.  ngspice
gives a voltage source's branch current i(V) positive when it flows into the source's plus
terminal, through the source, out of its minus terminal: a supply that delivers power to its
block has i(V) < 0.  The block's average supply power over a window [t0, t1] is

    P = -vdd / (t1 - t0) * integral of i(V) dt from t0 to t1,

the integral taken by the trapezoidal rule over the simulator's own time points (the
waveform linear between them, the ends interpolated), which is how trap integration itself
treats the current between points.  vdd is the constant value of the ideal supply source.

The average of a periodic current is exact only over a whole number of its periods.  At
frozen codes the DCO is near 4.0 GHz but not exactly on it, so no window is a whole number of
both the bench's reference periods and the DCO's: each block is averaged over whole periods
of the clocks that drive it.  `window` starts a window at a clock's rising edge and runs it
over a whole number of that clock's periods; `whole_periods` checks that a window also holds
a whole number of periods of another clock (within a stated tolerance) and fails if not.

Each function fails (MeasureError) on input it can't judge rather than returning a guess.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .measure import MeasureError, _check


def average(t, y, t0: float, t1: float) -> float:
    """Time average of y over [t0, t1]: the trapezoidal integral of the piecewise-linear
    waveform, ends interpolated, over t1 - t0.  The window must lie inside the data and hold
    at least two time points of it."""
    t, y = _check(t, y)
    if not (np.isfinite(t0) and np.isfinite(t1)) or not t1 > t0:
        raise MeasureError(f"window [{t0}, {t1}] is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] s is outside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two time points inside the window")
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t1 - t0))


def supply_power(t, i_source, vdd: float, t0: float, t1: float) -> float:
    """Average power (W) that a supply source of value vdd delivers over [t0, t1], from its
    ngspice branch current i_source (negative while it delivers: see the module text)."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply value {vdd} is not a positive voltage")
    return -float(vdd) * average(t, i_source, t0, t1)


def source_power(t, v_source, i_source, t0: float, t1: float) -> float:
    """Average power (W) that a source whose voltage varies (a clock source) delivers over
    [t0, t1]: -mean(v * i), with v and i sampled at the same time points."""
    t, v = _check(t, v_source)
    _, i = _check(t, i_source)
    return -average(t, v * i, t0, t1)


def cycles(edge_times, t0: float, t1: float) -> float:
    """Number of periods of a clock between t0 and t1, fractional: each instant is placed
    between the two rising edges around it by linear interpolation of the edge index.  An
    edge at or before t0 and one at or after t1 are needed."""
    e = np.asarray(edge_times, float)
    if e.ndim != 1 or e.size < 2 or not np.all(np.isfinite(e)):
        raise MeasureError("a clock needs at least two finite edge times")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("edge times are not increasing")
    if not t1 > t0:
        raise MeasureError(f"window [{t0}, {t1}] is empty or reversed")
    if t0 < e[0] or t1 > e[-1]:
        raise MeasureError(f"the clock's edges [{e[0]:.6g}, {e[-1]:.6g}] s do not cover the "
                           f"window [{t0:.6g}, {t1:.6g}] s")
    k = np.arange(e.size, dtype=float)
    return float(np.interp(t1, e, k) - np.interp(t0, e, k))


def whole_periods(edge_times, t0: float, t1: float, tol: float = 0.05,
                  name: str = "clock") -> int:
    """The whole number of periods of a clock (its rising edge times) in [t0, t1]; fails when
    the window is off a whole number by more than tol of one period, or holds none."""
    n = cycles(edge_times, t0, t1)
    whole = int(round(n))
    if whole < 1 or abs(n - whole) > tol:
        raise MeasureError(f"the window holds {n:.4f} periods of {name}: not a whole number "
                           f"within {tol} of a period")
    return whole


def window(edges, t_start: float, n: int) -> tuple[float, float]:
    """[t0, t1]: from a clock's first rising edge at or after t_start (the start has settled
    by then) over n of its periods (n + 1 edges)."""
    e = np.asarray(edges, float)
    if n < 1:
        raise MeasureError("the window needs at least one period")
    k = np.nonzero(e >= t_start)[0]
    if k.size < n + 1:
        raise MeasureError(f"{k.size} edges after {t_start:.6g} s; need {n + 1}")
    return float(e[k[0]]), float(e[k[n]])


def split_powers(t, i_source, vdd: float, t0: float, t1: float, parts: int) -> np.ndarray:
    """Average supply power over each of `parts` equal sub-windows of [t0, t1] (a check that
    the start has settled: the bench makes each part a whole number of periods too)."""
    if parts < 1:
        raise MeasureError("parts must be at least 1")
    b = np.linspace(t0, t1, parts + 1)
    return np.array([supply_power(t, i_source, vdd, a, c) for a, c in zip(b[:-1], b[1:])])


RUSAGE = {"elapsed_s": "Total elapsed time (seconds)",
          "analysis_s": "Total analysis time (seconds)",
          "points": "Accepted timepoints",
          "rejected": "Rejected timepoints",
          "iterations": "Transient iterations"}


ANALOG_MW_TARGET = 0.5    # the analog blocks' power target at tt (a design target, not a row)


def analog_target_note(analog_mw: float) -> str:
    """The printed target on the analog blocks' power: at or below ANALOG_MW_TARGET (it gates
    nothing).  Fails on a value that is no number."""
    if isinstance(analog_mw, bool) or not isinstance(analog_mw, (int, float)) \
            or analog_mw != analog_mw:
        raise ValueError(f"analog_mw is no number: {analog_mw!r}")
    verdict = "met" if analog_mw <= ANALOG_MW_TARGET else "missed"
    return (f"analog_mw target: at or below {ANALOG_MW_TARGET:g} mW: {verdict} "
            f"({analog_mw:.4f} mW)")


def read_rusage(log) -> dict[str, float]:
    """The run's cost from the output of `rusage all` in the control block of an ngspice log:
    elapsed and analysis seconds, accepted and rejected time points, transient iterations.
    A missing log or any missing or garbled line fails."""
    path = Path(log)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    out = {}
    for key, label in RUSAGE.items():
        m = re.search(rf"^\s*{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if not m:
            raise MeasureError(f"{path.name} has no '{label}' line (rusage all)")
        try:
            out[key] = float(m.group(1))
        except ValueError:
            out[key] = float("nan")
        if not np.isfinite(out[key]) or out[key] < 0:
            raise MeasureError(f"{path.name}: '{m.group(1)}' is not a count or a time")
    return out


def parked(edges_by_clock: dict, t0: float, t1: float) -> None:
    """Fails unless every clock given (name: its rising edge times) is still over [t0, t1]: no
    rising edge inside it (the standby's parked ring and held dividers)."""
    if not edges_by_clock:
        raise MeasureError("no clock given to check")
    if not (np.isfinite(t0) and np.isfinite(t1)) or not t1 > t0:
        raise MeasureError(f"window [{t0}, {t1}] is empty or reversed")
    for name, e in edges_by_clock.items():
        e = np.asarray(e, float)
        if e.ndim != 1 or not np.all(np.isfinite(e)):
            raise MeasureError(f"{name}: edge times must be a list of finite times")
        n = int(np.count_nonzero((e >= t0) & (e <= t1)))
        if n:
            raise MeasureError(f"{name} has {n} rising edges in the window: not parked")


def standby_powers(t, currents: dict, vdd: float, t0: float, t1: float,
                   settle_pct: float) -> tuple[dict, tuple[str, float]]:
    """Each block's average supply power (W) over [t0, t1] (currents: name: its supply
    source's ngspice branch current) and the check that the run has settled: each block's
    power over the two halves of the window agrees within settle_pct of the blocks' sum.
    Returns (powers, (the worst block, its halves' difference in % of the sum)).  Fails on a
    sum that is not positive or a block that has not settled."""
    if not currents:
        raise MeasureError("no block currents given")
    if not settle_pct > 0:
        raise MeasureError("settle_pct must be positive")
    powers = {n: supply_power(t, i, vdd, t0, t1) for n, i in currents.items()}
    total = sum(powers.values())
    if not total > 0:
        raise MeasureError(f"the blocks' sum {total:.4g} W is not a positive power")
    spread = {n: float(abs(np.diff(split_powers(t, i, vdd, t0, t1, 2))[0]) / total * 100)
              for n, i in currents.items()}
    worst = max(spread, key=spread.get)
    if not spread[worst] <= settle_pct:
        raise MeasureError(f"not settled: {worst}'s power over the halves of the window "
                           f"differs by {spread[worst]:.2f} % of the blocks' sum")
    return powers, (worst, spread[worst])
