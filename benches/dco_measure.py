"""Measurements of Asrota's DCO bench: frequency of the eight phases in a code window, band
table reductions (lock band, gains per code, code nearest a target), worst phase error over
seeds.  Each function fails (MeasureError) on input it can't judge.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from asrota_bench import spice
from asrota_bench.measure import MeasureError, edges, phase_spacing_error
from dco_deck import RECORD_HEAD   # the first line of each kind of node record


def window_period(t, phases, vdd, t0, t1):
    """Mean period of an n-phase clock inside [t0, t1].  The rising edges (at vdd/2) of all
    phases in the window, in time order, follow each other at about T/n, so edge i + n is the
    same phase one period after edge i; the period is the mean of e[i + n] - e[i].  Needs
    n + 1 edges in the window (a window a little longer than one period), and phase k + 1's edge
    must follow phase k's (spacing errors under T/n)."""
    if not t1 > t0:
        raise MeasureError("window end must follow its start")
    n = len(phases)
    if n == 0:
        raise MeasureError("no phases")
    t = np.asarray(t, float)
    tagged = []
    for k, v in enumerate(phases):
        e = edges(t, v, vdd / 2, True)
        e = e[(e >= t0) & (e <= t1)]
        tagged += [(x, k) for x in e]
    tagged.sort()
    if len(tagged) < n + 1:
        raise MeasureError(f"{len(tagged)} rising edges of {n} phases in the window; "
                           f"need {n + 1}")
    e = np.array([x for x, _ in tagged])
    k = np.array([p for _, p in tagged])
    if np.any(k[1:] != (k[:-1] + 1) % n):
        raise MeasureError("the phases' edges do not follow each other in order in the window")
    return float(np.mean(e[n:] - e[:-n]))


def settle_windows(schedule, t_stop, periods, guard):
    """schedule: [(t_start, ...)] code changes; periods: expected period of each entry; guard:
    periods skipped after each change, one number for all or one for each entry.
    Window of each entry: from t_start + guard * period to the next change (or t_stop)."""
    starts = [float(s[0]) for s in schedule]
    if len(periods) != len(starts):
        raise MeasureError("one expected period per schedule entry")
    guards = list(guard) if np.ndim(guard) else [float(guard)] * len(starts)
    if len(guards) != len(starts):
        raise MeasureError("one guard per schedule entry")
    ends = starts[1:] + [float(t_stop)]
    win = []
    for a, b, p, g in zip(starts, ends, periods, guards):
        w0 = a + g * p
        if not b > w0:
            raise MeasureError(f"code held from {a:.4g} s ends before its guard")
        win.append((w0, b))
    return win


def band_off_settle(prev_band, band, settle_s):
    """Time the ring needs after a band change from prev_band to band: the longest of
    settle_s[k] over the band bits k that the change turns off (their switch nodes settle to
    their level through their resistors), 0 when it turns none off.  settle_s: one time for
    each band bit, bit 0 first."""
    if not (0 <= prev_band < 2 ** len(settle_s) and 0 <= band < 2 ** len(settle_s)):
        raise MeasureError(f"band {prev_band} or {band} is outside the code")
    off = prev_band & ~band
    return max([float(settle_s[k]) for k in range(len(settle_s)) if (off >> k) & 1] or [0.0])


def unit_step(freqs, labels, variant, base="base"):
    """Mean step of `variant` against its neighbours: for every window labelled variant, its
    frequency minus the mean of the windows either side, which must both be labelled base
    (a linear drift cancels); the mean over all such windows."""
    if len(freqs) != len(labels):
        raise MeasureError("one frequency per label")
    steps = []
    for i, lab in enumerate(labels):
        if lab != variant:
            continue
        if i == 0 or i == len(labels) - 1 or labels[i - 1] != base or labels[i + 1] != base:
            raise MeasureError(f"window {i} ({variant}) is not between two {base} windows")
        steps.append(freqs[i] - 0.5 * (freqs[i - 1] + freqs[i + 1]))
    if not steps:
        raise MeasureError(f"no {variant} window")
    if not np.all(np.isfinite(steps)):
        raise MeasureError("a frequency is not finite")
    return float(np.mean(steps))


def lock_band(table, target):
    """table: {band: (f_lowest_code, f_mid_code, f_highest_code)}.  The band whose fine range
    holds target, nearest its middle code; raises when no band holds it."""
    best, dist = None, np.inf
    for band in sorted(table):
        fl, fm, fh = table[band]
        lo, hi = min(fl, fh), max(fl, fh)
        if lo <= target <= hi and abs(fm - target) < dist:
            best, dist = band, abs(fm - target)
    if best is None:
        raise MeasureError(f"no band holds {target}")
    return best


def gain_per_code(codes, freqs):
    """Least-squares slope of frequency against code (frequency units per code step)."""
    c = np.asarray(codes, float)
    f = np.asarray(freqs, float)
    if c.shape != f.shape or c.size < 2 or np.ptp(c) == 0:
        raise MeasureError("need two or more distinct codes, one frequency each")
    if not np.all(np.isfinite(f)):
        raise MeasureError("a frequency is not finite")
    return float(np.polyfit(c, f, 1)[0])


def band_gain(table, band):
    """Frequency step per band LSB at the middle fine code around band: the centred difference
    (one-sided at the ends of the table)."""
    bands = sorted(table)
    if band not in table or len(bands) < 2:
        raise MeasureError("band not in the table, or a table of one band")
    lo = band - 1 if band - 1 in table else band
    hi = band + 1 if band + 1 in table else band
    if lo == hi:
        raise MeasureError("no neighbouring band")
    return float((table[hi][1] - table[lo][1]) / (hi - lo))


def band_lsb_gain(table, band, span=4):
    """Frequency step of one band LSB near band: the median of the steps between adjacent
    measured bands b, b + 1 (middle fine code) within span bands either side, leaving out the
    carries into bit 3 and above ((b + 1) mod 8 = 0), whose redundant weights step 0.4 to 1.3
    LSB (circuits/dco_stage.sp), so the figure is the plain LSB, not a carry.  Fails with no
    such step."""
    steps = [table[b + 1][1] - table[b][1] for b in range(band - span, band + span)
             if b in table and b + 1 in table and (b + 1) % 8 != 0]
    if not steps:
        raise MeasureError(f"no plain band step within {span} bands of {band}")
    return float(np.median(steps))


def nearest_code(codes, freqs, target):
    """The code whose frequency is nearest target."""
    c = list(codes)
    f = np.asarray(freqs, float)
    if len(c) != f.size or not c:
        raise MeasureError("one frequency per code")
    return c[int(np.argmin(np.abs(f - target)))]


def worst(values):
    """Largest value of a non-empty list of finite numbers."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no values, or a value that is not finite")
    return float(v.max())


def periods_from_wave(path, names, vdd, windows):
    """Mean period of the phases `names` in each window, from a wrdata file (time then one
    column a phase).  A missing, empty, ragged or short file fails."""
    w = spice.read_wrdata(path, list(names))
    ph = [w[n] for n in names]
    return [window_period(w["time"], ph, vdd, a, b) for a, b in windows]


def phase_error_from_wave(path, names, vdd):
    """Worst deviation of the spacings of phases `names` (in order) from T/8 over the whole
    file, T being their mean period in it."""
    w = spice.read_wrdata(path, list(names))
    t = w["time"]
    ph = [w[n] for n in names]
    period = window_period(t, ph, vdd, t[0], t[-1])
    rises = [edges(t, v, vdd / 2, True) for v in ph]
    err, _ = phase_spacing_error(rises, period)
    return err


COST_LINES = {"points": "Accepted timepoints", "analysis_s": "Total analysis time (seconds)"}


def read_cost(log):
    """(accepted time points, analysis seconds) of one ngspice run, from the output of
    `rusage all` in its log.  A missing log or a missing or garbled line fails."""
    path = Path(log)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    out = []
    for label in COST_LINES.values():
        m = re.search(rf"^\s*{re.escape(label)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not m:
            raise MeasureError(f"{path.name} has no '{label}' line (rusage all)")
        value = float(m.group(1))
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{path.name}: '{m.group(1)}' is not a count or a time")
        out.append(value)
    return tuple(out)


def fine_span_lsb(period, bands):
    """Fine span of each measured band (period at fine 32 minus fine 0) in units of the
    median band step of the table (period at fine 0 of band + 1 minus band's, over adjacent
    measured bands).  period: {(band, fine, dsm): seconds}."""
    try:
        spans = [period[(b, 32, 0)] - period[(b, 0, 0)] for b in bands]
        steps = [period[(b + 1, 0, 0)] - period[(b, 0, 0)] for b in bands
                 if (b + 1, 0, 0) in period]
    except KeyError as why:
        raise MeasureError(f"band table lacks {why}") from None
    if not steps:
        raise MeasureError("no two adjacent bands measured")
    lsb = float(np.median(steps))
    if not lsb > 0:
        raise MeasureError("the median band step is not positive")
    return [s / lsb for s in spans]


def read_node_record(path, names, kind):
    """{node: (voltage, time of it)} from a run's node record of `kind` ("max": each node's
    highest voltage, "min": its lowest; dco_deck's peak_control: a first line RECORD_HEAD[kind],
    '#' comment lines, then "node NAME VALUE TIME", one line a node).  names: the nodes the
    deck asked for.  Fails on a missing or empty record, one whose first line is not of its
    kind (a peak record read as minima), a line it can't read, a value that is not finite, a
    node given twice, and a node of names missing or one not among them."""
    if kind not in RECORD_HEAD:
        raise MeasureError(f"record kind {kind!r}: max or min")
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    want = list(names)
    if not want:
        raise MeasureError("no nodes asked for")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith(RECORD_HEAD[kind]):
        raise MeasureError(f"{path.name}: its first line is not '{RECORD_HEAD[kind]} ...' "
                           f"(not a record of each node's {kind}imum)")
    out = {}
    for i, line in enumerate(lines[1:], 2):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        f = s.split()
        if len(f) != 4 or f[0] != "node":
            raise MeasureError(f"{path.name} line {i} is not 'node NAME VALUE TIME': {s!r}")
        try:
            v, t = float(f[2]), float(f[3])
        except ValueError:
            raise MeasureError(f"{path.name} line {i}: {f[2]!r} {f[3]!r} are not numbers") \
                from None
        if not (np.isfinite(v) and np.isfinite(t)) or t < 0:
            raise MeasureError(f"{path.name} line {i}: not a voltage and a time: {s!r}")
        if f[1] in out:
            raise MeasureError(f"{path.name}: node {f[1]} comes twice")
        out[f[1]] = (v, t)
    missing = [n for n in want if n not in out]
    extra = sorted(set(out) - set(want))
    if missing or extra:
        raise MeasureError(f"{path.name}: {len(missing)} nodes missing ({', '.join(missing[:3])}"
                           f"), {len(extra)} not asked for ({', '.join(extra[:3])})")
    return out


def read_node_peaks(path, names):
    """{node: (highest voltage, time of it)} from a run's node peak record (read_node_record,
    kind "max")."""
    return read_node_record(path, names, "max")


def read_node_mins(path, names):
    """{node: (lowest voltage, time of it)} from a run's node minimum record (read_node_record,
    kind "min")."""
    return read_node_record(path, names, "min")


def code_at(schedule, t):
    """The entry (t_start, band, fine, dsm) of schedule held at time t: the last that starts at
    or before t (schedule in time order, the first from 0)."""
    starts = [float(s[0]) for s in schedule]
    if not starts or any(b < a for a, b in zip(starts[:-1], starts[1:])):
        raise MeasureError("a schedule in time order is needed")
    held = [s for s in schedule if float(s[0]) <= t]
    if not held:
        raise MeasureError(f"{t:.4g} s is before the schedule's first code")
    return tuple(held[-1])


def node_family(node):
    """What a DCO node is, from its name (circuits/dco_stage.sp, dco_core.sp): a band cell's,
    fine unit's or dsm unit's (or its dummy's) switch node, a ring node, the phase bus, or
    another net (main inverters' sources, enable, buffers, dummies)."""
    leaf = node.lower().rsplit(".", 1)[-1]
    if re.fullmatch(r"mb[pn]\d[a-z]?", leaf):
        return "band cell switch node"
    if re.fullmatch(r"mf[pn]\d", leaf):
        return "fine unit switch node"
    if re.fullmatch(r"md[pn]", leaf):
        return "dsm unit switch node"
    if re.fullmatch(r"xcore\.p\d", node.lower()):
        return "ring node"
    if re.fullmatch(r"q\d", node.lower()):
        return "phase bus"
    return "other net"


def _extreme_node(runs, family, lowest):
    best = None
    for name, values, schedule in runs:
        for node, (v, t) in values.items():
            if family is not None and node_family(node) != family:
                continue
            if best is None or (v < best["value"] if lowest else v > best["value"]):
                t0, b, f, d = code_at(schedule, t)
                best = {"value": float(v), "node": node, "run": name, "time": float(t),
                        "code": (b, f, d), "since": float(t - t0)}
    if best is None:
        raise MeasureError(("no node minimum" if lowest else "no node peak")
                           + (f" of a {family}" if family else ""))
    return best


def highest_node(runs, family=None):
    """The highest node voltage over runs [(run name, {node: (peak, time)}, schedule)], or over
    the nodes of one node_family: {"peak", "node", "run", "time", "code" (band, fine, dsm),
    "since" (time from the start of that code's hold)}.  Fails without a run or a node."""
    best = _extreme_node(runs, family, lowest=False)
    best["peak"] = best["value"]
    return best


def lowest_node(runs, family=None):
    """The lowest node voltage over runs [(run name, {node: (minimum, time)}, schedule)], or
    over the nodes of one node_family: {"min", "node", "run", "time", "code", "since"} as
    highest_node's.  Fails without a run or a node."""
    best = _extreme_node(runs, family, lowest=True)
    best["min"] = best["value"]
    return best
