#!/usr/bin/env python3
"""Phase-divider bench (command bench "divider"): the ring (dco_core) and the phase divider
(phdiv) at frozen DCO codes, nominal devices, every block loaded as in the loop
(asrota_bench.blocks.q0_side_loads and fab_output): q0 also drives the real div16 (its reset
shared with phdiv's, as the logic's div_rstb drives both) and the clk_4g outbuf into its 5 fF;
phdiv's output carries its wire and the clk_fab outbuf into its stated 10 fF with the 8x
clock-output wire.  (Until 2026-12-19 evening a three-transistor stand-in took div16's place
and the clk_fab wires were missing.)

The ratio code fc[5:0] comes from bench sources (PWL with real edges behind a source
resistance).  Four chains of ratio changes (spice.run_many, one ngspice thread each) walk all
33 ratios of the register map.  Chain 0 starts 3 -> 24 -> 3; every chain starts at ratio 3,
climbs through its share of the others and ends by leaving its highest ratio for ratio 3, so
every ratio is entered and left at least once and 3 -> 24 and 24 -> 3 are both in (chains()).
The changes are placed on predicted output edges (schedule(), from a pre-run of the chains'
own deck up to their first change): each ratio costs four of its own periods, the four
measured ones, since the next code is applied during the fourth and taken at the edge that
ends it (divider_measure.BEFORE_CHANGE = 3; until 2026-12-20 the code was held to the end of
the fourth period and each ratio cost five periods, 508 ns a corner against 407 ns now).
Why four and not fewer: the specification's figure is the mean over four output periods, and
four is also the count at which the mean's first and last edges come from the same ring
phase at every ratio (each output period moves the selected phase by Nsync * nsw * nstep
eighths, an even number, so four periods move it by a multiple of eight): the mean then holds
no phase-spacing error of the ring.  Over two periods the ratios whose move is 2 mod 4
eighths (3.75, 5.25, 5.75, 11.25, 15.75, 17.25) end on the complementary phase; in the tt run
of 2026-12-19 23:40 (five periods a ratio) the two-period means differed from the four-period
ones by up to 0.007 points of % (0.0312 against 0.0279 % worst), small against the 0.5 %
limit but not the specification's figure (a design run with two periods a ratio at tt,
2026-12-20 02:35, read 0.0885 % with about half the iterations: docs/phdiv.md).  Measured cost (schematic, `signoff sim
signoff/asrota.toml divider --corner CORNER`, 2026-12-20, one corner at a time, ngspice
rusage of all the bench's runs): tt_0p70_25c 01:44, 96156 time points, 411310 iterations,
56.6 CPU min; ss_0p665_100c 02:01, 95608, 385512, 54.9; ff_0p735_0c 02:17, 100078, 475839,
54.5; chains of 101.8 ns, about 20430 points and 730 to 780 s each.  At tt the five-period
bench took 116360 points, 498156 iterations and 59.9 CPU min (2026-12-19 23:40): 17 % fewer
iterations, but only 5.5 % less CPU, as an iteration's matrix load took 8.0 instead of
6.8 ms on the more loaded machine.  Cost and the schedules tried: docs/phdiv.md, bench cost.  Nominal devices:
parallel one-fin instances are merged into one instance each (exact for BSIM-CMG,
benches/asrota_bench/spice.py merge_parallel), as in the loop bench.

Figures (benches/divider_measure.py):
  period_error_pct  worst over all 33 ratios of |mean clk_fab period over four output periods -
                    ratio * T_dco| / (ratio * T_dco), in %, with T_dco measured on q0 in the
                    same run; the four periods run from the edge that takes the ratio's code
                    to the edge that takes the next code
  ratios            distinct ratios measured
  min_phase_pct     shortest high or low phase of clk_fab across a ratio change, as a share of
                    the shorter of the two periods either side of it, worst over all changes

Time step: at most 5 ps (50 steps a 4 GHz DCO cycle), trap integration.
DCO codes: the band and fine code nearest 4.0 GHz at this corner, found by the bench's own
short runs (asrota_bench.blocks.find_codes, the model bench's code search; a code it can't
find fails the bench); the DCO period is measured in the same run as the ratios.
"""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

from asrota_bench import measure, spice  # noqa: E402
import divider_measure as dm  # noqa: E402
import ratio_table  # noqa: E402

NB, NF = 7, 32
T_EDGE = 20e-12          # fc and control edges, 0 to 100 % (about 16 ps 10-90 %)
R_SRC = 1e3              # source resistance of code and control inputs (ohm, times rscale)
T_EN = 50e-12            # DCO enable
T_RST = 1.5e-9           # phdiv reset release
T_RST_LATENCY = 1.5e-9   # allowance for the first clk_fab rising edge after release (0.57 ns seen)
T_MAX = 5e-12            # time step limit: 50 steps a 250 ps DCO cycle
def codes() -> dict:
    """The band and fine code nearest 4.0 GHz at this corner, by the bench's own runs."""
    from asrota_bench import blocks
    found, _ = blocks.find_codes(4.0e9, name="divider_codes")
    return {"band": int(found.band), "fine": int(found.fine),
            "source": f"found at this corner, {found.freq / 1e9:.4f} GHz"}


N_CHAINS = 4


def chains(n: int = N_CHAINS) -> list[list[tuple[float, int]]]:
    """n chains (n >= 2) of (ratio, fc).  Chain 0 is 3 -> 24 -> 3 and then a share of the
    other 31 ratios in ascending order; chains 1 to n-1 are 3 and a share in ascending order;
    each chain ends by leaving its highest ratio for ratio 3 (its last code).  Every chain
    starts with the same code, so that one pre-run predicts the first edges of all (pre_run,
    schedule()).  A predicted ratio costs four of its periods whatever the order; ascending
    puts the small ratios, whose hand-over windows are the narrowest (ratio * T_dco - t_wait),
    early, where the prediction has had the least time to drift.  The shares are dealt from the
    highest ratio down, each to the chain whose schedule (at a nominal 250 ps DCO period) is
    then the shortest, so the chains end at about the same simulated time."""
    rows = [(float(r), fc) for r, fc, *_ in ratio_table.table()]
    by = dict(rows)
    lo, hi = min(by), max(by)
    mid = sorted((r for r in by if r not in (lo, hi)), reverse=True)
    heads = [[lo, hi, lo]] + [[lo] for _ in range(n - 1)]
    parts = [[] for _ in range(n)]

    def length(i, part):
        c = heads[i] + sorted(part) + [lo]
        return schedule([(r, by[r]) for r in c], 250e-12)[-1][4]

    for r in mid:
        i = min(range(n), key=lambda i: (length(i, parts[i] + [r]), i))
        parts[i].append(r)
    return [[(r, by[r]) for r in heads[i] + sorted(parts[i]) + [lo]] for i in range(n)]


E0_NOMINAL = T_RST + 0.57e-9   # first clk_fab rising edge after release (tt), for chains() only


def schedule(chain, t_dco, e0=E0_NOMINAL):
    """[(t_change, ratio, fc, t_wait, t_end, t_start)]: the code changes at t_change (the
    first at reset release; the first code is applied from time 0) and is measured from the
    first rising edge at or after t_change + t_wait; t_end is the next change; t_start is the
    edge the schedule expects the measure to start from.

    The output edges are predicted: e0 is the first clk_out rising edge after reset release
    and t_dco the DCO period, both from the pre-run (pre_run: the same deck with the first
    code held, so its waveform is the chains' own up to their first change), and each period
    of a ratio is the ratio times t_dco.  The divider takes a code at its next output rising
    edge but one mux cycle, so every rising edge from t_change + t_wait on (t_wait = two DCO
    periods plus 0.1 ns) starts a period of the new ratio.  A ratio measured from edge S (edges
    e_k = S + k ratio t_dco, B = divider_measure.BEFORE_CHANGE = 3) hands over to the next code
    at the middle of the window from e_B to e_(B+1) - t_wait: after three of the four
    measured periods have ended, and at least t_wait before e_(B+1) = e_4, the edge that ends
    the fourth, takes the next code and starts its measure.  So the four periods measured are
    the four the code makes, and each ratio costs four of its own periods, in any order.  The
    window is ratio t_dco - t_wait wide (150 ps at ratio 3), so a prediction may be off by half
    of it, at least 75 ps, at every change; off by more, the measure fails (a change before
    the third period has ended, or too few edges), it never measures a wrong period.  The
    first ratio is measured from the first edge after e0 whose half period before lies after
    t_change + t_wait (no edge falls near that limit); the last code is held for one of its
    periods (the change's phase needs one full new period), with 1 % and 0.2 ns added.  (The
    first cut allowed only the old period and ran out of time at 3 to 23:
    docs/failures/divider-bench-schedule.md; until 2026-12-20 the code was held to the end of
    the fourth period, five periods a ratio, and the last code for two periods; before that
    every ratio was held for the wait, the longer of the two periods and four new periods,
    unpredicted.)"""
    wait = 2 * t_dco + 0.1e-9
    out = []
    r0 = chain[0][0]
    m = 0
    while e0 + (m - 0.5) * r0 * t_dco < T_RST + wait:
        m += 1
    start = e0 + m * r0 * t_dco
    t, t_wait = T_RST, start - 0.5 * r0 * t_dco - T_RST
    for k, (ratio, fc) in enumerate(chain):
        p = ratio * t_dco
        if k == len(chain) - 1:
            t_end = start + p * 1.01 + 0.2e-9
        else:
            # the next code between edge BEFORE_CHANGE and a wait before the edge after it
            e_b, e_take = start + dm.BEFORE_CHANGE * p, start + (dm.BEFORE_CHANGE + 1) * p
            t_end = 0.5 * (e_b + e_take - wait)
        out.append((t, ratio, fc, t_wait, t_end, start))
        if k < len(chain) - 1:
            start = start + (dm.BEFORE_CHANGE + 1) * p
        t, t_wait = t_end, wait
    return out


def _pwl_bit(sched, bit):
    pts = []
    last = None
    for t, _, fc, *_ in sched:
        v = (fc >> bit) & 1
        if last is None:
            pts.append(f"0 {{{v}*vdd}}")
        elif v != last:
            t0 = max(t - T_EDGE, 0)
            pts.append(f"{t0:.6g} {{{last}*vdd}} {t0 + T_EDGE:.6g} {{{v}*vdd}}")
        last = v
    return " ".join(pts)


def deck(sched, t_stop, dco):
    L = ["* Asrota divider bench: dco_core and phdiv at frozen codes (made by benches/divider.py)",
         # nominal run: parallel instances merged (exact, benches/asrota_bench/spice.py merge_parallel)
         spice.header_text(), spice.merge_parallel(spice.leaf_netlist_text()),
         spice.parents_text()]
    L.append("Vdd vdd 0 {vdd}")
    L.append("Vss vss 0 0")
    L.append(f"* frozen DCO codes: band {dco['band']}, fine {dco['fine']} ({dco['source']}), dsm 0")
    from asrota_bench import blocks
    L += blocks.code_sources(dco["band"], dco["fine"], 0, R_SRC)
    L.append(f"Ven s_en 0 PWL(0 0 {T_EN:.6g} 0 {T_EN + T_EDGE:.6g} {{vdd}})")
    L.append(f"Ren s_en en {{{R_SRC:g}*rscale}}")
    L.append("Cw_en en 0 {cwire*cscale}")
    band = " ".join(f"band{k}" for k in range(NB - 1, -1, -1))
    fine = " ".join(f"fine{i}" for i in range(NF - 1, -1, -1))
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xcore en {band}\n+ {fine}\n+ dsm {qs} vdd vss dco_core")
    # every switched load's switch node starts at the level it settles at while the ring runs
    # (blocks.switch_node_ic): from 0 V the band units' nodes charge through their 1 MOhm
    # pull-ups over tens of ns and the DCO period drifts through the first ratios
    switch_ic = blocks.switch_node_ic(dco["band"], dco["fine"], 0)
    L.append("* ratio code: PWL sources with real edges through a source resistance")
    for b in range(6):
        L.append(f"Vfc{b} s_fc{b} 0 PWL({_pwl_bit(sched, b)})")
        L.append(f"Rfc{b} s_fc{b} fc{b} {{{R_SRC:g}*rscale}}")
        L.append(f"Cw_fc{b} fc{b} 0 {{cwire*cscale}}")
    L.append(f"Vrst s_rstb 0 PWL(0 0 {T_RST - T_EDGE:.6g} 0 {T_RST:.6g} {{vdd}})")
    L.append(f"Rrst s_rstb rstb {{{R_SRC:g}*rscale}}")
    L.append("Cw_rstb rstb 0 {cwire*cscale}")
    L += blocks.q0_side_loads("rstb")
    L.append(f"Xdiv {qs} fc5 fc4 fc3 fc2 fc1 fc0 rstb clk_fab vdd vss phdiv")
    L += blocks.fab_output("clk_fab", "clk_out")
    L.append(".option method=trap")
    # only the two waveforms the measure reads are kept (the solution is the same; without it
    # every node is kept, about 400 MB a chain)
    L.append(".save v(q0) v(clk_out)")
    # No operating point: the ring's DC solution is not unique; start from its parked state.
    L.append(switch_ic)
    L.append(".ic " + " ".join(f"v(xcore.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)))
    L.append(".ic " + " ".join(f"v(q{k})={'{vdd}' if k < 4 else '0'}" for k in range(8)))
    L.append(f".tran {T_MAX:.3g} {t_stop:.6g} 0 {T_MAX:.3g} uic")
    # rusage: the run's time points, iterations and CPU seconds in the log (spice.run_cost)
    L.append(".control\nrun\nset wr_singlescale\nwrdata wave.txt v(q0) v(clk_out)\nrusage all\n"
             ".endc\n.end")
    return "\n".join(L)


def pre_run(dco, vdd, first):
    """DCO period and clk_out rising edges from a short run of the chains' deck with their
    first code (ratio, fc) held (for the schedule; the figures use the DCO period measured in
    each chain's own run).  Up to the chains' first change this is their own waveform.  Fails
    unless the edges after reset release come at the ratio times the DCO period."""
    ratio, fc = first
    t_stop = T_RST + T_RST_LATENCY + 4 * ratio * 260e-12
    sched = [(T_RST, ratio, fc, 0.0, t_stop)]
    folder = spice.run_folder("divider_pre")
    spice.run(deck(sched, t_stop, dco), folder, name="deck", needs=["wave.txt"],
              nice=spice.SIDE_NICE)
    w = spice.read_wrdata(folder / "wave.txt", ["q0", "clk_out"])
    sel = w["time"] > 1e-9
    t_dco = 1.0 / measure.frequency(w["time"][sel], w["q0"][sel], vdd, skip=2)
    rises = measure.edges(w["time"], w["clk_out"], vdd / 2, True)
    rises = rises[rises > T_RST]
    if rises.size < 3:
        raise measure.MeasureError(f"pre-run: {rises.size} clk_out rising edges after reset "
                                   "release; need 3")
    per = np.diff(rises) / (ratio * t_dco)
    if np.max(np.abs(per - 1)) > 0.01:
        raise measure.MeasureError(f"pre-run: clk_out periods {per} of ratio {ratio:g} times "
                                   "the DCO period")
    return t_dco, float(rises[0])


def run_chain(idx, chain, dco, t_dco, e0):
    sched = schedule(chain, t_dco, e0)
    t_stop = sched[-1][4]
    folder = spice.run_folder(f"divider_chain{idx}")
    t0 = time.time()
    log = spice.run(deck(sched, t_stop, dco), folder, name="deck", needs=["wave.txt"],
                    nice=spice.SIDE_NICE)
    w = spice.read_wrdata(folder / "wave.txt", ["q0", "clk_out"])
    return sched, w, time.time() - t0, spice.run_cost(log.read_text(errors="replace"))


def main() -> int:
    vdd = float(spice.corner()["vdd"])
    try:
        dco = codes()
    except (spice.SimError, measure.MeasureError) as error:
        spice.fail(f"DCO codes: {error}")
        return 1
    spice.note(f"DCO codes band {dco['band']} fine {dco['fine']} ({dco['source']}); "
               f"time step at most {T_MAX * 1e12:.0f} ps")
    cs = chains()
    if len({c[0] for c in cs}) != 1:
        spice.fail("the chains do not start with the same code: one pre-run can't predict them")
        return 1
    try:
        t_pre, e0 = pre_run(dco, vdd, cs[0][0])
    except (spice.SimError, measure.MeasureError) as error:
        spice.fail(f"pre-run: {error}")
        return 1
    spice.note(f"pre-run (ratio {cs[0][0][0]:g} held): DCO period {t_pre * 1e12:.3f} ps, first "
               f"clk_out rising edge {e0 * 1e9:.4f} ns")
    if os.environ.get("DIVIDER_QUICK"):   # design runs only: a short chain of each
        cs = [c[:2] + c[-1:] for c in cs]
        spice.note("short chains (DIVIDER_QUICK): not the full 33 ratios")
    try:
        results = spice.run_many([lambda i=i, c=c: run_chain(i, c, dco, t_pre, e0) for i, c in enumerate(cs)],
                                 workers=len(cs))   # one ngspice thread a chain
    except spice.SimError as error:
        spice.fail(str(error))
        return 1
    errors, changes_ok, shares = [], True, []
    try:
        for sched, w, secs, cost in results:
            t, q0, clk = w["time"], w["q0"], w["clk_out"]
            sel = t > T_RST
            t_dco = 1.0 / measure.frequency(t[sel], q0[sel], vdd, skip=4)
            rises = measure.edges(t, clk, vdd / 2, True)
            falls = measure.edges(t, clk, vdd / 2, False)
            segs = [(r, tc, wait, tend) for tc, r, _, wait, tend, _ in sched[:-1]]
            errors += dm.period_errors(rises, segs, t_dco)
            chg = [(tc, wait) for tc, _, _, wait, _, _ in sched[1:]]
            # how far the measured starts came from the predicted ones (the schedule allows
            # half of old ratio * T_dco - t_wait at each change, 75 ps after ratio 3)
            dev = max(abs(rises[dm.ratio_start(rises, tc, wait)] - ts)
                      for tc, _, _, wait, _, ts in sched)
            spice.note(f"chain of {len(sched)} codes: starts within {dev * 1e12:.1f} ps of "
                       "the predicted edges")
            shares.append(dm.worst_change_phase(rises, falls, chg))
            spice.note(f"chain of {len(sched)} codes: T_dco {t_dco * 1e12:.2f} ps, "
                       f"{sched[-1][4] * 1e9:.1f} ns simulated, {secs:.0f} s wall"
                       + (f", {cost['points']:.0f} time points, {cost['iterations']:.0f} "
                          f"iterations, {cost['cpu_s']:.0f} s CPU" if cost else ""))
        worst, at = dm.worst_period_error(errors)
    except measure.MeasureError as error:
        spice.note(f"measurement could not be made: {error}")
        spice.emit("period_error_pct", None)
        spice.emit("ratios", None)
        spice.emit("min_phase_pct", None)
        return 1
    spice.emit("period_error_pct", worst)
    spice.emit("ratios", len({round(r, 4) for r, _, _ in errors}))
    spice.emit("min_phase_pct", min(shares))
    spice.note(f"worst period error at ratio {at:g}")
    spice.cost_note()
    return 0


if __name__ == "__main__":
    sys.exit(main())
