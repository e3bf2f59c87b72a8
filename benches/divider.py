#!/usr/bin/env python3
"""Phase-divider bench (command bench "divider"): the ring (dco_core) and the phase divider
(phdiv) at frozen DCO codes, nominal devices; clk_fab through an outbuf into its stated 10 fF.

The ratio code fc[5:0] comes from bench sources (PWL with real edges behind a source
resistance).  Four chains of ratio changes (spice.run_many, one ngspice thread each) walk all
33 ratios of the register map; chain 0 starts 24 -> 3, chain 1 starts 3 -> 24, chains 2 and 3
start from ratio 3, and each chain ends by leaving its last measured ratio, so every ratio is
entered and left at least once and 3 -> 24 and 24 -> 3 are both in.  Nominal devices:
parallel one-fin instances are merged into one instance each (exact for BSIM-CMG,
benches/asrota_bench/spice.py merge_parallel), as in the loop bench.

Figures (benches/divider_measure.py):
  period_error_pct  worst over all 33 ratios of |mean clk_fab period over four output periods -
                    ratio * T_dco| / (ratio * T_dco), in %, with T_dco measured on q0 in the
                    same run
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
C_LOAD = 10e-15          # clk_fab outbuf load (stated)
C_4G = 5e-15             # clk_4g outbuf load on q0, as in the DCO bench
def codes() -> dict:
    """The band and fine code nearest 4.0 GHz at this corner, by the bench's own runs."""
    from asrota_bench import blocks
    found, _ = blocks.find_codes(4.0e9, name="divider_codes")
    return {"band": int(found.band), "fine": int(found.fine),
            "source": f"found at this corner, {found.freq / 1e9:.4f} GHz"}


N_CHAINS = 4


def chains(n: int = N_CHAINS) -> list[list[tuple[float, int]]]:
    """n chains (n >= 2) of (ratio, fc), zigzag between slow and fast ratios.  Chain 0 holds
    24 -> 3, chain 1 holds 3 -> 24; the others start at ratio 3 (the cheapest start) and end by
    leaving their last pair for ratio 3."""
    rows = [(float(r), fc) for r, fc, *_ in ratio_table.table()]
    by = dict(rows)
    mid = [r for r, _ in rows if r not in (3.0, 24.0)]
    highs, lows = mid[::-1][:(len(mid) + 1) // 2], mid[:len(mid) // 2]
    parts = [[] for _ in range(n)]
    for i, h in enumerate(highs):      # pairs (slow, fast) dealt to the chains in turn
        parts[i % n].extend([h] + ([lows[i]] if i < len(lows) else []))
    out = [[24.0, 3.0] + parts[0] + [3.0], [3.0, 24.0] + parts[1] + [24.0]]
    out += [[3.0] + p + [3.0] for p in parts[2:]]
    return [[(r, by[r]) for r in c] for c in out]


def schedule(chain, t_dco):
    """[(t_change, ratio, fc, t_wait, t_end)]: the code changes at t_change (the first at reset
    release).  The divider takes a code at its next output rising edge but one mux cycle, so
    every rising edge from t_change + t_wait on (t_wait = two DCO periods plus 0.1 ns) starts
    a period of the new ratio.  The divider may take the code before t_change + t_wait, and the
    measure then starts from the next rising edge, so the first measured edge comes at most the
    longer of the old and the new period after t_change + t_wait.  The next change comes once
    four new periods can have ended after that (after reset release, the first rising edge is
    allowed T_RST_LATENCY instead of an old period).  t_dco is the DCO period of a short run of
    the ring alone (pre_run), with 1 % added.  (The first cut allowed only the old period and
    ran out of time at 3 to 23: docs/failures/divider-bench-schedule.md.)"""
    tp = t_dco * 1.01
    wait = 2 * t_dco + 0.1e-9
    out = []
    t = T_RST
    prev = None
    for k, (ratio, fc) in enumerate(chain):
        last = k == len(chain) - 1
        old = T_RST_LATENCY if prev is None else prev * tp
        dur = wait + max(old, ratio * tp) + (2 if last else 4) * ratio * tp + 0.2e-9
        out.append((t, ratio, fc, wait, t + dur))
        t += dur
        prev = ratio
    return out


def _pwl_bit(sched, bit):
    pts = []
    last = None
    for t, _, fc, _, _ in sched:
        v = (fc >> bit) & 1
        if last is None:
            pts.append(f"0 {{{v}*vdd}}")
        elif v != last:
            t0 = max(t - T_EDGE, 0)
            pts.append(f"{t0:.6g} {{{last}*vdd}} {t0 + T_EDGE:.6g} {{{v}*vdd}}")
        last = v
    return " ".join(pts)


def deck(sched, t_stop, dco, divider=True):
    L = ["* Asrota divider bench: dco_core and phdiv at frozen codes (made by benches/divider.py)",
         # nominal run: parallel instances merged (exact, benches/asrota_bench/spice.py merge_parallel)
         spice.header_text(), spice.merge_parallel(spice.leaf_netlist_text()),
         spice.parents_text()]
    L.append("Vdd vdd 0 {vdd}")
    L.append("Vss vss 0 0")
    L.append(f"* frozen DCO codes: band {dco['band']}, fine {dco['fine']} ({dco['source']}), dsm 0")
    bits = {f"band{k}": (dco["band"] >> k) & 1 for k in range(NB)}
    bits.update({f"fine{i}": int(i < dco["fine"]) for i in range(NF)})
    bits["dsm"] = 0
    for n, v in bits.items():
        L.append(f"V{n} s_{n} 0 {{{v}*vdd}}")
        L.append(f"R{n} s_{n} {n} {{{R_SRC:g}*rscale}}")
        L.append(f"Cw_{n} {n} 0 {{cwire*cscale}}")
    L.append(f"Ven s_en 0 PWL(0 0 {T_EN:.6g} 0 {T_EN + T_EDGE:.6g} {{vdd}})")
    L.append(f"Ren s_en en {{{R_SRC:g}*rscale}}")
    L.append("Cw_en en 0 {cwire*cscale}")
    band = " ".join(f"band{k}" for k in range(NB - 1, -1, -1))
    fine = " ".join(f"fine{i}" for i in range(NF - 1, -1, -1))
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xcore en {band}\n+ {fine}\n+ dsm {qs} vdd vss dco_core")
    L.append("* q0's other loads, as in the loop: div16's clock input (1 pmos + 2 nmos gates, nfin 2,"
             " the same devices as dco_core's dummies on q1..q7; div16 is not a cell of this"
             " bench) and the clk_4g outbuf into its 5 fF")
    a, p = 2 * 1.458e-15, 2 * 1.08e-7
    dev = f"l=20n nfin=2 adej={a:.4g} asej={a:.4g} pdej={p:.4g} psej={p:.4g}"
    L.append(f"Nd16p dd0 q0 vdd vdd pmos_slvt {dev}")
    L.append(f"Nd16a dd0 q0 vss vss nmos_slvt {dev}")
    L.append(f"Nd16b dd0 q0 vss vss nmos_slvt {dev}")
    L.append("Cw_dd0 dd0 0 {cwire*cscale}")
    L.append("Xo4 q0 clk_4g vdd vss outbuf")
    L.append(f"Cl4 clk_4g 0 {{{C_4G:g}*cscale}}")
    # every switched load's switch node starts at the level it settles at while the ring runs
    # (blocks.switch_node_ic): from 0 V the band units' nodes charge through their 1 MOhm
    # pull-ups over tens of ns and the DCO period drifts through the first ratios
    from asrota_bench import blocks
    switch_ic = blocks.switch_node_ic(dco["band"], dco["fine"], 0)
    if not divider:
        L.append(".option method=trap")
        L.append(switch_ic)
        L.append(".ic " + " ".join(f"v(xcore.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)))
        L.append(".ic " + " ".join(f"v(q{k})={'{vdd}' if k < 4 else '0'}" for k in range(8)))
        L.append(f".tran {T_MAX:.3g} {t_stop:.6g} 0 {T_MAX:.3g} uic")
        L.append(".control\nrun\nset wr_singlescale\nwrdata wave.txt v(q0)\n.endc\n.end")
        return "\n".join(L)
    L.append("* ratio code: PWL sources with real edges through a source resistance")
    for b in range(6):
        L.append(f"Vfc{b} s_fc{b} 0 PWL({_pwl_bit(sched, b)})")
        L.append(f"Rfc{b} s_fc{b} fc{b} {{{R_SRC:g}*rscale}}")
        L.append(f"Cw_fc{b} fc{b} 0 {{cwire*cscale}}")
    L.append(f"Vrst s_rstb 0 PWL(0 0 {T_RST - T_EDGE:.6g} 0 {T_RST:.6g} {{vdd}})")
    L.append(f"Rrst s_rstb rstb {{{R_SRC:g}*rscale}}")
    L.append("Cw_rstb rstb 0 {cwire*cscale}")
    L.append(f"Xdiv {qs} fc5 fc4 fc3 fc2 fc1 fc0 rstb clk_fab vdd vss phdiv")
    L.append("Xob clk_fab clk_out vdd vss outbuf")
    L.append(f"Cload clk_out 0 {{{C_LOAD:g}*cscale}}")
    L.append(".option method=trap")
    # No operating point: the ring's DC solution is not unique; start from its parked state.
    L.append(switch_ic)
    L.append(".ic " + " ".join(f"v(xcore.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)))
    L.append(".ic " + " ".join(f"v(q{k})={'{vdd}' if k < 4 else '0'}" for k in range(8)))
    L.append(f".tran {T_MAX:.3g} {t_stop:.6g} 0 {T_MAX:.3g} uic")
    L.append(".control\nrun\nset wr_singlescale\nwrdata wave.txt v(q0) v(clk_out)\n.endc\n.end")
    return "\n".join(L)


def pre_run(dco, vdd):
    """DCO period at the frozen codes from a short run of the ring alone (for the schedule;
    the figures use the DCO period measured in each chain's own run)."""
    folder = spice.run_folder("divider_dco")
    spice.run(deck([], 3e-9, dco, divider=False), folder, name="deck", needs=["wave.txt"],
              nice=spice.SIDE_NICE)
    w = spice.read_wrdata(folder / "wave.txt", ["q0"])
    sel = w["time"] > 1e-9
    return 1.0 / measure.frequency(w["time"][sel], w["q0"][sel], vdd, skip=2)


def run_chain(idx, chain, dco, t_dco):
    sched = schedule(chain, t_dco)
    t_stop = sched[-1][4]
    folder = spice.run_folder(f"divider_chain{idx}")
    t0 = time.time()
    spice.run(deck(sched, t_stop, dco), folder, name="deck", needs=["wave.txt"],
              nice=spice.SIDE_NICE)
    w = spice.read_wrdata(folder / "wave.txt", ["q0", "clk_out"])
    return sched, w, time.time() - t0


def main() -> int:
    vdd = float(spice.corner()["vdd"])
    try:
        dco = codes()
    except (spice.SimError, measure.MeasureError) as error:
        spice.fail(f"DCO codes: {error}")
        return 1
    spice.note(f"DCO codes band {dco['band']} fine {dco['fine']} ({dco['source']}); "
               f"time step at most {T_MAX * 1e12:.0f} ps")
    try:
        t_pre = pre_run(dco, vdd)
    except (spice.SimError, measure.MeasureError) as error:
        spice.fail(f"DCO pre-run: {error}")
        return 1
    spice.note(f"DCO period at these codes (ring alone, pre-run): {t_pre * 1e12:.2f} ps")
    cs = chains()
    if os.environ.get("DIVIDER_QUICK"):   # design runs only: a short chain of each
        cs = [c[:2] + c[-1:] for c in cs]
        spice.note("short chains (DIVIDER_QUICK): not the full 33 ratios")
    try:
        results = spice.run_many([lambda i=i, c=c: run_chain(i, c, dco, t_pre) for i, c in enumerate(cs)],
                                 workers=len(cs))   # one ngspice thread a chain
    except spice.SimError as error:
        spice.fail(str(error))
        return 1
    errors, changes_ok, shares = [], True, []
    try:
        for sched, w, secs in results:
            t, q0, clk = w["time"], w["q0"], w["clk_out"]
            sel = t > T_RST
            t_dco = 1.0 / measure.frequency(t[sel], q0[sel], vdd, skip=4)
            rises = measure.edges(t, clk, vdd / 2, True)
            falls = measure.edges(t, clk, vdd / 2, False)
            segs = [(r, tc, wait, tend) for tc, r, _, wait, tend in sched[:-1]]
            errors += dm.period_errors(rises, segs, t_dco)
            chg = [(tc, wait) for tc, _, _, wait, _ in sched[1:]]
            shares.append(dm.worst_change_phase(rises, falls, chg))
            spice.note(f"chain of {len(sched)} codes: T_dco {t_dco * 1e12:.2f} ps, "
                       f"{secs:.0f} s of simulation")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
