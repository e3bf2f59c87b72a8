#!/usr/bin/env python3
"""Design runs of the request synchroniser's first flip-flop S1 (circuits/syncdiv.sp): its
regeneration time constant tau, its aperture T_w and the synchroniser's MTBF (not a signed-off
bench: it prints figures and notes; docs/phdiv.md, synchroniser resolution, records its runs).

Deck: COPIES copies of syncdiv's S1 and S2 (their device and wire-load lines copied from the
circuit, nodes kept: S2 is S1's load as in the divider), each with its own tq and
tqn inverters (2 fins each, as syncdiv's) from one bench-only clock source (PWL through
200 ohm * rscale, 20 ps edges) and its own fc_req from a PWL source through 1 kohm * rscale
with a 20 ps edge (as the divider bench drives fc_req), the copies differing only in that data
edge's time.  rstgb and rtk (the reset as the divider takes it) clear the two flip-flops
for the first 100 ps, then hold them released.  tq has the period of the output clock at
ratio 3 (750 ps at 4 GHz): S1 samples at tq's falling edge at T_CLK; the record ends 450 ps
later, after tq's rising edge has reopened S1's master (S2 would take S1 a whole period after
T_CLK).  Nominal devices; trap, a 0.5 ps step limit and tight tolerances (reltol 1e-5,
abstol 1e-14 A, vntol 1e-8 V).

Search (limits by count): ROUNDS rounds of one deck each; round 0 puts the data edges evenly
from -SPAN to +SPAN about the clock edge; each later round puts its edges evenly inside the
one interval where the outcome (q1 high at T_CLK + 300 ps) flips (next_bracket), so each
round narrows it COPIES + 1 times.  Every copy of every round is kept.

Measures (each with tests in tests/test_sync_tau.py):
- resolution time: t_q1, from tq's falling edge (vdd/2) to q1's rising edge at vdd/2, on the
  side of the metastable point where q1 rises; on the other side (q1 stays low) t_res, from
  tq's fall to the last time before tq's rise (the master's hold) that the master latch's two
  nodes sa_mi and sa_mo are less than vdd/2 apart (resolve_time);
- tau and the intercept a from t = a - tau * ln|d| (fit_tau), d the data edge's offset from
  the metastable point, over the points T_FIT_LO to T_FIT_HI above S1's nominal clock-to-q
  (t_q1) or above 0 (t_res): the exponential regime, each side on its own; the other side's
  a moved by d_slave, the median of t_q1 - t_res over the q1 side's points with t_res of
  100 ps or more (q1's delay after the master once it resolves late);
- S1's nominal clock-to-q t_cq (data 60 ps early) and its setup time t_su (the offset at the
  pin at which t_q1 is 10 % above t_cq, interpolated; S2 is the same flop);
- T_w = sum over the two sides of exp((a_side - t_cq) / tau_side) (aperture: an edge within
  T_w exp(-t_r / tau) of the metastable point leaves q1 later than t_cq + t_r), and the MTBF
  exp(t_r / tau) / (T_w * f_clk * f_data) with tau the larger side's, t_r = T_out - t_su -
  t_cq (mtbf), at f_data the logic's fastest request rate (a toggle per 9 reference cycles)
  and 1 kHz; and, as a bound that does not lean on the slave latch's regeneration, the same
  with t_r = T_out / 2 - t_cq (the master's hold alone).
--latch slave runs S1's slave latch alone (its input driven by a one-fin inverter from the
data source, S2 its load; closing at tq's rising edge) for its own tau; --tau-slave T on a
master run adds the MTBF with the master's hold at the master's tau and the slave's hold (tq's
rise to S2's edge, less S2's setup) at the slave's.
Run: SIGNOFF_CORNER=ss_0p665_100c python3 benches/blocks/sync_tau.py [--edge rise|fall]
     [--latch slave] [--tau-slave T] [--reuse]
     (run folders build/benches/sync_tau_<corner>_[slave_]<edge>_r<round>)
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from asrota_bench import measure, spice  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

T_OUT = 750e-12      # output period at ratio 3 (4 GHz / 3): tq's period
T_CLK = 300e-12      # tq's sampling (falling) edge, about; measured in the wave
T_STOP = 750e-12     # T_CLK + 450 ps: past the master's reopening at T_CLK + T_OUT / 2
COPIES = 8
ROUNDS = 8
SPAN = 60e-12        # round 0: data edges from -SPAN to +SPAN about T_CLK
T_EDGE = 20e-12      # data and clock source edges
T_FIT_LO = 25e-12    # fit window: t_res this far above the nominal ...
T_FIT_HI = 400e-12   # ... up to this far (the master closes again at T_CLK + T_OUT / 2)
F_REF = 250e6
FC_HOLD_CYCLES = 9   # one toggle per 9 reference cycles at most (rtl/regs.sv, FC_HOLD)
YEAR = 365.25 * 86400
N_FIT_MIN = 5


SLAVE = ("Nsats", "Nsag2", "Nsafs")   # S1's slave latch: pass gate, q1 gate, feedback


def slave_lines() -> str:
    """S1's slave latch (its input sa_mo a port, mo) and S2 as its load, as a subcircuit
    slave2 (mo tq tqn rstgb rtk q1 q2 vdd vss).  Fails when syncdiv lacks them."""
    text = (ROOT / "circuits" / "syncdiv.sp").read_text().splitlines()
    devs = [ln for ln in text if ln.split()[:1] and (ln.split()[0].startswith(SLAVE)
                                                     or ln.split()[0].startswith("Nsb"))]
    if len(devs) != 30:
        raise MeasureError(f"syncdiv holds {len(devs)} devices of S1's slave and S2, not 30")
    devs = [" ".join("mo" if k in (1, 2, 3) and x == "sa_mo" else x
                     for k, x in enumerate(ln.split())) for ln in devs]
    return _subckt("slave2", "mo tq tqn rstgb rtk q1 q2 vdd vss", devs, text)


def flop_lines() -> str:
    """syncdiv's S1 and S2 device lines and the wire loads on their nets, as a subcircuit
    sync2 (fc_req tq tqn rstgb rtk q1 q2 vdd vss).  Fails when syncdiv lacks them."""
    text = (ROOT / "circuits" / "syncdiv.sp").read_text().splitlines()
    devs = [ln for ln in text if ln.split()[:1] and ln.split()[0][:3] in ("Nsa", "Nsb")]
    if len(devs) != 40:
        raise MeasureError(f"syncdiv holds {len(devs)} S1, S2 devices, not 40")
    return _subckt("sync2", "fc_req tq tqn rstgb rtk q1 q2 vdd vss", devs, text)


def _subckt(name: str, ports: str, devs: list[str], text: list[str]) -> str:
    """A subcircuit of syncdiv's device lines devs with the wire loads of syncdiv (text) on
    their inner nets and on the outputs q1 and q2 (the ports' own loads stay outside)."""
    nets = set()
    for ln in devs:
        nets.update(ln.split()[1:5])
    inner = (nets - set(ports.split())) | {"q1", "q2"}
    loads = [ln for ln in text if ln.startswith("Cw_") and ln.split()[1] in inner]
    return "\n".join([f".subckt {name} {ports}"] + devs + loads + [f".ends {name}"])


def inv(name, out, inp, nf):
    a, p = nf * 1.458e-15, nf * 1.08e-7
    return "\n".join(f"{name}{t} {out} {inp} {r} {r} {m}_slvt l=20n nfin={nf} adej={a:.4g} "
                     f"asej={a:.4g} pdej={p:.4g} psej={p:.4g}"
                     for t, r, m in (("p", "vdd", "pmos"), ("n", "vss", "nmos")))


def deck(header: str, offsets, edge: str, latch: str = "master") -> tuple[str, list[str]]:
    """COPIES copies, the data edge of copy i at T_CLK + offsets[i] (source time).  latch
    master: S1 and S2, S1 sampling at tq's fall; slave: S1's slave latch (its input mo driven
    by a one-fin inverter from the data, as the master's gate drives it) and S2, the slave
    closing at tq's rise."""
    slave = latch == "slave"
    L = ["* S1 regeneration (benches/blocks/sync_tau.py; bench-only sources)", header,
         slave_lines() if slave else flop_lines(), "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    e = T_EDGE
    # tqb's source: tq high to T_CLK, low for half a period, high, low again at T_CLK + T_OUT
    # (the inverter's delay puts tq's edges a few ps later; measured in the wave); slave: tq
    # low to T_CLK, high for half a period, low again
    pts = [(0, 0), (T_CLK - e, 0), (T_CLK, 1), (T_CLK + T_OUT / 2 - e, 1), (T_CLK + T_OUT / 2, 0),
           (T_CLK + T_OUT - e, 0), (T_CLK + T_OUT, 1)]
    if slave:
        pts = [(0, 1), (T_CLK - e, 1), (T_CLK, 0), (T_CLK + T_OUT / 2 - e, 0),
               (T_CLK + T_OUT / 2, 1)]
    L.append("Vck s_tqb 0 PWL(" + " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in pts) + ")")
    L.append("Rck s_tqb tqb {200*rscale}\nCw_tqb tqb 0 {wires*cwire*cscale}")
    L.append("Vrg s_rg 0 PWL(0 0 100p 0 120p {vdd})\nRrg s_rg rstgb {1k*rscale}\n"
             "Cw_rstgb rstgb 0 {wires*cwire*cscale}")
    L.append("Vrt s_rt 0 PWL(0 {vdd} 100p {vdd} 120p 0)\nRrt s_rt rtk {1k*rscale}\n"
             "Cw_rtk rtk 0 {wires*cwire*cscale}")
    v0, v1 = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    probes = []
    for i, d in enumerate(offsets):
        t0 = T_CLK + d - e / 2
        L.append(inv(f"Ntq{i}", f"tq{i}", "tqb", 2))
        L.append(inv(f"Ntn{i}", f"tqn{i}", f"tq{i}", 2))
        L.append(f"Cw_tq{i} tq{i} 0 {{2*wires*cwire*cscale}}\nCw_tqn{i} tqn{i} 0 "
                 "{wires*cwire*cscale}")
        L.append(f"Vd{i} s_d{i} 0 PWL(0 {v0} {t0:.15g} {v0} {t0 + e:.15g} {v1})")
        L.append(f"Rd{i} s_d{i} d{i} {{1k*rscale}}\nCw_d{i} d{i} 0 {{wires*cwire*cscale}}")
        if slave:
            L.append(inv(f"Nmo{i}", f"mo{i}", f"d{i}", 1))
            L.append(f"Cw_mo{i} mo{i} 0 {{wires*cwire*cscale}}")
            L.append(f"Xs{i} mo{i} tq{i} tqn{i} rstgb rtk q1_{i} q2_{i} vdd vss slave2")
            probes += [f"tq{i}", f"d{i}", f"xs{i}.sa_si", f"q1_{i}"]
        else:
            L.append(f"Xs{i} d{i} tq{i} tqn{i} rstgb rtk q1_{i} q2_{i} vdd vss sync2")
            probes += [f"tq{i}", f"d{i}", f"xs{i}.sa_mi", f"xs{i}.sa_mo", f"q1_{i}"]
    L.append(".option method=trap reltol=1e-5 abstol=1e-14 vntol=1e-8")
    L.append(f".tran 0.1p {T_STOP:.6g} 0 0.5p uic")   # no operating point: from 0, in reset
    L.append(".control\nrun\nrusage all\nset wr_singlescale\nwrdata wave.txt "
             + " ".join(f"v({n})" for n in probes) + "\n.endc\n.end")
    return "\n".join(L), probes


def resolve_time(t, a, b, vdd, t_from, t_to=None):
    """The last time in [t_from, t_to] at which two latch nodes a and b are less than vdd/2
    apart (their difference's last crossing of vdd/2, interpolated), minus t_from: how long the
    latch took to resolve after its clock edge at t_from (t_to: the end of the latch's hold,
    the record's end when None).  0 when they are vdd/2 apart or more all that time; nan when
    they are less than vdd/2 apart at t_to (not resolved).  Fails (MeasureError) on garbled
    waveforms."""
    t, a = measure._check(t, a)
    b = measure._check(t, b)[1]
    sel = (t >= t_from) & (t <= (t[-1] if t_to is None else t_to))
    if np.count_nonzero(sel) < 2:
        raise MeasureError("no record after the clock edge")
    tt, dd = t[sel], np.abs(a[sel] - b[sel]) - vdd / 2
    if dd[-1] < 0:
        return float("nan")
    below = np.nonzero(dd < 0)[0]
    if below.size == 0:
        return 0.0
    k = below[-1]
    x = tt[k] + (tt[k + 1] - tt[k]) * (-dd[k]) / (dd[k + 1] - dd[k])
    return float(x - t_from)


def next_bracket(offsets, outcome):
    """The one interval (lo, hi) of adjacent offsets (sorted) where the boolean outcome
    flips.  Fails (MeasureError) when it never flips or flips more than once (a garbled
    search), or on unequal lengths."""
    offsets = np.asarray(offsets, float)
    outcome = np.asarray(outcome, bool)
    if offsets.shape != outcome.shape or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasureError("offsets and outcomes must be finite arrays of one length")
    order = np.argsort(offsets)
    o, y = offsets[order], outcome[order]
    flips = np.nonzero(y[1:] != y[:-1])[0]
    if flips.size != 1:
        raise MeasureError(f"the outcome flips {flips.size} times, not once")
    k = flips[0]
    return float(o[k]), float(o[k + 1])


def fit_tau(d, t_res, lo, hi):
    """Fit t_res = a - tau * ln|d| over the points with lo <= t_res <= hi (d the offsets from
    the metastable point, s; t_res in s).  Returns (tau, a, n, rms residual).  Fails
    (MeasureError) on unequal lengths, a zero or non-finite offset in the window, fewer than
    N_FIT_MIN points, offsets spanning less than a factor of 10, a slope that gives tau <= 0,
    or an rms residual above a tenth of the window's span of t_res."""
    d, t_res = np.asarray(d, float), np.asarray(t_res, float)
    if d.shape != t_res.shape:
        raise MeasureError("offsets and resolution times differ in length")
    sel = np.isfinite(t_res) & (t_res >= lo) & (t_res <= hi)
    if np.count_nonzero(sel) < N_FIT_MIN:
        raise MeasureError(f"{np.count_nonzero(sel)} points in the fit window; need {N_FIT_MIN}")
    x, y = d[sel], t_res[sel]
    if not np.all(np.isfinite(x)) or np.any(x == 0):
        raise MeasureError("an offset in the fit window is zero or not finite")
    lx = np.log(np.abs(x))
    if lx.max() - lx.min() < math.log(10):
        raise MeasureError("the offsets in the window span less than a factor of 10")
    slope, a = np.polyfit(lx, y, 1)
    tau = -slope
    if not tau > 0:
        raise MeasureError(f"fitted tau {tau:.3g} s is not above 0")
    rms = float(np.sqrt(np.mean((y - (a + slope * lx)) ** 2)))
    if rms > 0.1 * (y.max() - y.min()):
        raise MeasureError(f"rms residual {rms:.3g} s: not one exponential")
    return float(tau), float(a), int(sel.sum()), rms


def mtbf(t_r, tau, t_w, f_clk, f_data):
    """MTBF = exp(t_r / tau) / (T_w * f_clk * f_data), in seconds.  Fails (MeasureError) on a
    value that is not finite or not above 0 (t_r may be any finite number)."""
    for name, v in (("tau", tau), ("T_w", t_w), ("f_clk", f_clk), ("f_data", f_data)):
        if not (math.isfinite(v) and v > 0):
            raise MeasureError(f"{name} = {v!r} must be finite and above 0")
    if not math.isfinite(t_r):
        raise MeasureError("t_r must be finite")
    return math.exp(t_r / tau) / (t_w * f_clk * f_data)


def run_round(c, edge, r, offsets, reuse=False, latch="master"):
    """One round's deck run (or, reuse, its wave read again) and its rows."""
    os.environ["SIGNOFF_CORNER"] = c
    vdd = float(spice.corner()["vdd"])
    slave = latch == "slave"
    text, probes = deck(spice.header_text(), offsets, edge, latch)
    folder = spice.run_folder(f"sync_tau_{c}_{'slave_' if slave else ''}{edge}_r{r}")
    if reuse:
        if (folder / "deck.sp").read_text() != text:
            raise MeasureError(f"{folder}: the stored deck is not this round's")
        log = folder / "deck.log"
    else:
        log = spice.run(text, folder, needs=["wave.txt"])
    w = spice.read_wrdata(folder / "wave.txt", probes)
    t = w["time"]
    rows = []
    for i, d in enumerate(offsets):
        # the latch's closing edge (tq's fall for the master, its rise for the slave) and the
        # end of its hold (the next edge: then it is transparent again)
        tf = measure.edges(t, w[f"tq{i}"], vdd / 2, slave)
        if tf.size != 1:
            raise MeasureError(f"copy {i}: tq has {tf.size} closing edges, not 1")
        t_clk = float(tf[0])
        t_mid = t_clk + 300e-12
        hi = float(np.interp(t_mid, t, w[f"q1_{i}"])) > vdd / 2
        tr = measure.edges(t, w[f"tq{i}"], vdd / 2, not slave)
        tr = tr[tr > t_clk]
        if tr.size != 1:
            raise MeasureError(f"copy {i}: tq reopens {tr.size} times after the edge, not once")
        pair = (f"xs{i}.sa_si", f"q1_{i}") if slave else (f"xs{i}.sa_mi", f"xs{i}.sa_mo")
        res = resolve_time(t, w[pair[0]], w[pair[1]], vdd, t_clk, float(tr[0]))
        qr = measure.edges(t, w[f"q1_{i}"], vdd / 2, True)
        qr = qr[qr > t_clk]
        tq1 = float(qr[0] - t_clk) if qr.size else float("nan")
        dr = measure.edges(t, w[f"d{i}"], vdd / 2, edge == "rise")
        rows.append({"offset": float(d), "high": hi, "t_res": res, "t_q1": tq1,
                     "d_pin": float(dr[0] - t_clk) if dr.size else float("nan"),
                     "t_clk": t_clk})
    return rows, spice.run_cost(log.read_text(errors="replace")), vdd


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--edge", choices=["rise", "fall"], default="rise")
    ap.add_argument("--latch", choices=["master", "slave"], default="master")
    ap.add_argument("--tau-slave", type=float,
                    help="the slave latch's tau (s, from a --latch slave run): the MTBF with "
                         "the master's hold at its tau and the slave's at this")
    ap.add_argument("--rounds", type=int, default=ROUNDS,
                    help=f"search rounds (default {ROUNDS})")
    ap.add_argument("--reuse", action="store_true",
                    help="read the round folders' waves again (no simulation)")
    args = ap.parse_args()
    spice.set_wires(spice.DESIGN_WIRES)
    c = spice.corner()["name"]
    rows_all = []
    lo, hi = -SPAN, SPAN
    offsets = np.linspace(lo, hi, COPIES)
    for r in range(args.rounds):
        rows, cost, vdd = run_round(c, args.edge, r, offsets, args.reuse, args.latch)
        rows_all += rows
        print(f"round {r}: offsets {offsets[0]:.6e} to {offsets[-1]:.6e} s; cost {cost}")
        lo, hi = next_bracket([x["offset"] for x in rows_all], [x["high"] for x in rows_all])
        offsets = np.linspace(lo, hi, COPIES + 2)[1:-1]
    d0 = 0.5 * (lo + hi)
    print(f"corner {c} edge {args.edge}: metastable source offset {d0:.6e} s "
          f"(bracket {hi - lo:.2e} s)")
    early = min(rows_all, key=lambda x: x["offset"] if args.edge == "rise" else -x["offset"])
    # the early side: data 60 ps before the clock edge, captured (q1 rises)
    t_cq = early["t_q1"] if early["high"] else float("nan")
    rows_all.sort(key=lambda x: x["offset"])
    print("offset_from_metastable_s d_pin_ps high t_res_ps t_q1_ps")
    for x in rows_all:
        print(f"  {x['offset'] - d0:+.4e} {x['d_pin'] * 1e12:8.3f} {int(x['high'])} "
              f"{x['t_res'] * 1e12:8.2f} {x['t_q1'] * 1e12:8.2f}")
    if args.latch == "slave":
        # the slave passes the data before it closes (no clock-to-q of its own): its tau from
        # t_res (sa_si against q1 until tq falls) on both sides
        out = {}
        for name, sel in (("high", [x for x in rows_all if x["high"]]),
                          ("low", [x for x in rows_all if not x["high"]])):
            try:
                out[name] = fit_tau([x["offset"] - d0 for x in sel], [x["t_res"] for x in sel],
                                    T_FIT_LO, T_FIT_HI)
            except MeasureError as why:
                print(f"tau_slave_{name} = failed ({why})")
                return 1
            tau, a, n, rms = out[name]
            print(f"slave, side {name}: tau {tau * 1e12:.3f} ps, a {a * 1e12:.2f} ps, {n} "
                  f"points, rms {rms * 1e12:.3f} ps")
        print(f"tau_slave = {max(v[0] for v in out.values()) * 1e12:.3f} ps (the larger side)")
        return 0
    if not np.isfinite(t_cq):
        print("t_cq = failed (the early edge was not captured)")
        return 1
    # the side where q1 rises: t_q1 fitted itself; the other side: the master's t_res, moved
    # by d_slave, q1's delay after the master in the deep regime (t_res 100 ps and more)
    high = [x for x in rows_all if x["high"]]
    low = [x for x in rows_all if not x["high"]]
    sides = {}
    try:
        tau_h, a_h, n_h, rms_h = fit_tau([x["offset"] - d0 for x in high],
                                         [x["t_q1"] for x in high],
                                         t_cq + T_FIT_LO, t_cq + T_FIT_HI)
        tau_l, a_l, n_l, rms_l = fit_tau([x["offset"] - d0 for x in low],
                                         [x["t_res"] for x in low], T_FIT_LO, T_FIT_HI)
    except MeasureError as why:
        print(f"tau = failed ({why})")
        return 1
    deep = [x["t_q1"] - x["t_res"] for x in high
            if np.isfinite(x["t_q1"]) and np.isfinite(x["t_res"]) and x["t_res"] >= 100e-12]
    if len(deep) < 3:
        print(f"d_slave = failed ({len(deep)} deep points on the q1 side)")
        return 1
    d_slave = float(np.median(deep))
    sides = {"high": (tau_h, a_h), "low": (tau_l, a_l + d_slave)}
    print(f"side where q1 rises (t_q1): tau {tau_h * 1e12:.3f} ps, a {a_h * 1e12:.2f} ps, "
          f"{n_h} points, rms {rms_h * 1e12:.3f} ps")
    print(f"side where q1 stays low (master t_res): tau {tau_l * 1e12:.3f} ps, a "
          f"{a_l * 1e12:.2f} ps, {n_l} points, rms {rms_l * 1e12:.3f} ps")
    # local slopes, decade by decade, on the q1 side (a check of one exponential)
    pts = sorted((abs(x["offset"] - d0), x["t_q1"]) for x in high
                 if np.isfinite(x["t_q1"]) and x["t_q1"] >= t_cq + T_FIT_LO)
    k = 0
    while k < len(pts) - 1:
        j = next((j for j in range(k + 1, len(pts)) if pts[j][0] >= 10 * pts[k][0]), None)
        if j is None:
            break
        (d1, t1), (d2, t2) = pts[k], pts[j]
        print(f"  slope from |d| {d1:.2e} to {d2:.2e} s: "
              f"{(t1 - t2) / math.log(d2 / d1) * 1e12:.2f} ps")
        k = j
    # setup: the offset at the pin (before the edge) at which t_q1 is 1.1 t_cq, from the
    # early side inwards
    cap = sorted([x for x in high if np.isfinite(x["t_q1"])],
                 key=lambda x: abs(x["offset"] - d0), reverse=True)
    t_su = float("nan")
    for p, q in zip(cap, cap[1:]):
        if p["t_q1"] <= 1.1 * t_cq < q["t_q1"]:
            f = (1.1 * t_cq - p["t_q1"]) / (q["t_q1"] - p["t_q1"])
            t_su = -(p["d_pin"] + f * (q["d_pin"] - p["d_pin"]))
            break
    if not np.isfinite(t_su):
        print("t_su = failed")
        return 1
    tau = max(s[0] for s in sides.values())
    t_w = sum(math.exp((a - t_cq) / tau_s) for tau_s, a in sides.values())
    t_r = T_OUT - t_su - t_cq
    f_clk = 1 / T_OUT
    print(f"t_cq = {t_cq * 1e12:.2f} ps; d_slave = {d_slave * 1e12:.2f} ps; t_su (10 % "
          f"push-out, data before tq's edge at the pin) = {t_su * 1e12:.2f} ps")
    print(f"tau = {tau * 1e12:.3f} ps; T_w = {t_w:.4e} s; t_r = {t_r * 1e12:.1f} ps "
          f"(t_r / tau = {t_r / tau:.2f})")
    for what, t_rr in (("t_r", t_r), ("master's hold alone, t_r = T/2 - t_cq", T_OUT / 2 - t_cq)):
        for label, f_data in (("fastest request rate", F_REF / FC_HOLD_CYCLES), ("1 kHz", 1e3)):
            m = mtbf(t_rr, tau, t_w, f_clk, f_data)
            print(f"MTBF ({what} = {t_rr * 1e12:.1f} ps) at {label} ({f_data:.4g} Hz), f_clk "
                  f"{f_clk / 1e9:.4f} GHz: {m:.4e} s = {m / YEAR:.4e} years")
    if args.tau_slave and args.latch == "master":
        # the master holds from the edge to T/2 (less its clock-to-q), the slave from T/2 to
        # S2's edge (less S2's setup): the exponents add
        x = (T_OUT / 2 - t_cq) / tau + (T_OUT / 2 - t_su) / args.tau_slave
        for label, f_data in (("fastest request rate", F_REF / FC_HOLD_CYCLES), ("1 kHz", 1e3)):
            m = mtbf(x * tau, tau, t_w, f_clk, f_data)
            print(f"MTBF (master's hold at tau {tau * 1e12:.3f} ps, slave's at "
                  f"{args.tau_slave * 1e12:.3f} ps: exponent {x:.2f}) at {label}: {m:.4e} s = "
                  f"{m / YEAR:.4e} years")
    return 0


if __name__ == "__main__":
    sys.exit(main())
