#!/usr/bin/env python3
"""Design-time check of the phase divider's start in the loop's order (not a signed-off bench:
it prints figures and notes; docs/failures/phdiv-loop-start-ratio.md and docs/phdiv.md, start
in the loop's order, record its runs).

Deck: dco_core at a frozen code near 4 GHz (the DCO's lock codes at the corner, CODES, or
--band/--fine), its switch nodes started where they settle (blocks.switch_node_ic), q0 loaded
as in the loop and the divider bench (asrota_bench.blocks.q0_side_loads: the real div16 and the
clk_4g outbuf into 5 fF); phdiv with
fc[5:0] static (default 0x05, ratio 3) from sources through 1 kohm * rscale; clk_fab through an
outbuf into 10 fF; fc_req, the load request, tied to a static level through the same kind of
source as fc (fc is frozen): 0 (its level after reset: the divider keeps the code it takes
while rstb is low) or, with --fc-req 1, high (a request toggled before the release, which
reloads the same code once); en_dco and the divider's rstb from 2 kohm * rscale sources with
15 ps edges, as the loop's logic drives them.  Nominal devices, parallel instances merged
(spice.merge_parallel).  Time step at most 5 ps, trap.

Supply: by default it ramps 0 -> vdd in 1 ns and every node starts at 0 (uic), as in the loop
bench; --dc starts at vdd from the ring's parked state (the divider bench's start).
Order (times in ns, the loop's sequencer at 4 ns reference cycles): rstb rises at T_RST1
(ring parked), en_dco at T_EN, rstb falls at T_RST2 and rises at T_RST3 (ring running).
--order bench instead runs the ring from the start and releases rstb once at T_RST3.
--shift moves all four times later (8.5 ns gives the loop bench's own times: 19.0, 23.0, 31.0
and 35.0 ns); --fc-fixed drives fc at its level from t = 0 through 2 kohm, as the loop's
dac_bridge does; --step sets the time step limit (the loop bench uses 5 ps since 2026-12-20, 2.5 ps before).

Prints: the clk_fab periods (in DCO periods, T_dco measured on q0 in the same run) after
T_RST3 and (order loop) from en_dco to T_RST2, the start after a release with the ring
parked; clk_fab's highest level before en_dco (in reset and released, the ring parked); and
the levels of the divider's state nodes at chosen times (the code latches' outputs and load
gate, the request synchronizer S1..S3 and its enable, tq, rsyncb, the counter, the rotator's
selects).
--order divider runs the divider bench's own pre-run deck instead (benches/divider.py deck:
the ring from its parked state at a DC supply, en at 50 ps, rstb from 1 kohm * rscale with
20 ps edges released at 1.5 ns, the reset code held, fc_req low), with the rotator's clock
gate, selects and stage-2 nodes saved; it prints the clk_fab periods after the release as a
share of ratio 3 times T_dco (the bench's start check allows 1 %) and, for every rising edge of
the gated clock gck after the release, how long gck was low before it and the lowest level of
the stage-2 node of a slice that is hot at that edge (it must have precharged, or the slice
stays hot: precharge_after).  --wires N sets the wire-load scale (default 1, the stated
loads); the codes at each corner and scale are CODES_BY_WIRES (the band-cell DCO) or --band/--fine
or --find-code (blocks.find_lock_code, the divider bench's search, 1.5 to 2 CPU minutes).
Run: SIGNOFF_CORNER=tt_0p70_25c python3 benches/blocks/phdiv_start.py --out NAME [--dc]
     [--fc-fixed] [--shift 8.5e-9] [--fc 0x05] [--step 5e-12] [--fc-req 1]
     (4.3 to 5.3 CPU minutes a run, 2026-12-20)
     SIGNOFF_CORNER=ss_0p665_100c python3 benches/blocks/phdiv_start.py --out NAME
     --order divider --wires 2 (about 50 s of CPU a run, 2026-12-20)
Measure: periods_after, precharge_after (tests/test_phdiv_start.py).
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from asrota_bench import blocks, measure, spice  # noqa: E402

NB, NF = 7, 32
# band and fine nearest 4.0 GHz at each corner: the lock codes blocks.find_codes gave on the
# DCO as it is (the model bench's DCO runs of 2026-12-20, docs/dco.md); T_dco is measured in
# the same run, so a code near 4 GHz is all the check needs
CODES = {"tt_0p70_25c": (48, 20), "ss_0p665_100c": (15, 21), "ff_0p735_0c": (96, 22)}
# order divider: the codes nearest 4.0 GHz on the band-cell DCO at each corner and wire scale,
# by blocks.find_lock_code (the divider bench's search) in the runs of 2026-12-20 21:05 to
# 21:35 UTC recorded in docs/failures/phdiv-gck-low-phase.md (their frequencies are there)
CODES_BY_WIRES = {("tt_0p70_25c", 1.0): (54, 10), ("ss_0p665_100c", 1.0): (18, 13),
                  ("ff_0p735_0c", 1.0): (104, 19), ("tt_0p70_25c", 2.0): (48, 23),
                  ("ss_0p665_100c", 2.0): (9, 18), ("ff_0p735_0c", 2.0): (101, 25)}
R_SRC = 1e3        # bench sources of fc (ohm, times rscale)
R_LOGIC = 2e3      # logic output drivers of en_dco and rstb, as benches/loop.py
T_LOGIC = 15e-12   # logic output edges
T_RST1 = 10.5e-9   # rstb rises, ring parked
T_EN = 14.5e-9     # en_dco rises
T_RST2 = 22.5e-9   # rstb falls, ring running
T_RST3 = 26.5e-9   # rstb rises again
T_AFTER = 10e-9    # simulated after T_RST3
T_MAX = 5e-12

PROBES = ["xdiv.rsyncb", "xdiv.xsd.tq", "xdiv.c23", "xdiv.erot", "xdiv.n3", "xdiv.w1b",
          "xdiv.w0b", "xdiv.st1", "xdiv.xsd.j1s", "xdiv.xsd.j0s", "xdiv.xsd.tc", "xdiv.xsd.ld",
          "xdiv.xsd.c0", "xdiv.xsd.c1", "xdiv.xsd.q1", "xdiv.xsd.q2", "xdiv.xsd.q3",
          "xdiv.xsd.enb", "xdiv.xrot.gck", "xdiv.xrot.lb"] + \
         [f"xdiv.s{k}" for k in range(8)]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def deck(band, fine, fc, dc, order, t_stop, fc_fixed=False, t_max=T_MAX, fc_req=0):
    L = ["* phdiv start in the loop's order (benches/blocks/phdiv_start.py)",
         spice.header_text(), spice.merge_parallel(spice.leaf_netlist_text()),
         spice.parents_text()]
    L.append("Vdd vdd 0 {vdd}" if dc else "Vdd vdd 0 PWL(0 0 1n {vdd})")
    L.append("Vss vss 0 0")
    # code inputs follow the supply (a logic output at a level of its own supply)
    L += blocks.code_sources(band, fine, 0, R_SRC, None if dc else 1e-9)
    e = T_LOGIC
    if order == "loop":
        en = [(0, 0), (T_EN, 0), (T_EN + e, "{vdd}")]
        rst = [(0, 0), (T_RST1, 0), (T_RST1 + e, "{vdd}"), (T_RST2, "{vdd}"),
               (T_RST2 + e, 0), (T_RST3, 0), (T_RST3 + e, "{vdd}")]
    else:
        en = [(0, 0), (1.0e-9, 0), (1.0e-9 + e, "{vdd}")]
        rst = [(0, 0), (T_RST3, 0), (T_RST3 + e, "{vdd}")]
    L.append(f"Ven s_en 0 {pwl(en)}")
    L.append(f"Ren s_en en {{{R_LOGIC:g}*rscale}}")
    L.append("Cw_en en 0 {wires*cwire*cscale}")
    L.append(f"Vrst s_rstb 0 {pwl(rst)}")
    L.append(f"Rrst s_rstb rstb {{{R_LOGIC:g}*rscale}}")
    L.append("Cw_rstb rstb 0 {wires*cwire*cscale}")
    for b in range(6):
        v = (fc >> b) & 1
        # --fc-fixed: at its level from t = 0 through the logic's 2 kohm, as the loop's
        # dac_bridge drives it (its level does not follow the supply ramp)
        L.append(f"Vfc{b} s_fc{b} 0 {{{v}*vdd}}" if dc or fc_fixed else
                 f"Vfc{b} s_fc{b} 0 PWL(0 0 1n {{{v}*vdd}})")
        L.append(f"Rfc{b} s_fc{b} fc{b} {{{(R_LOGIC if fc_fixed else R_SRC):g}*rscale}}")
        L.append(f"Cw_fc{b} fc{b} 0 {{wires*cwire*cscale}}")
    # fc_req, the load request, tied to a static level through the same kind of source as fc
    # (fc is frozen): 0, its level after reset, so the divider keeps the code it takes while
    # rstb is low; or 1 (--fc-req 1), a request toggled before the release, which reloads
    # the same code once
    L.append(f"Vfc_req s_fc_req 0 {{{fc_req}*vdd}}" if dc or fc_fixed else
             f"Vfc_req s_fc_req 0 PWL(0 0 1n {{{fc_req}*vdd}})")
    L.append(f"Rfc_req s_fc_req fc_req {{{(R_LOGIC if fc_fixed else R_SRC):g}*rscale}}")
    L.append("Cw_fc_req fc_req 0 {wires*cwire*cscale}")
    band_s = " ".join(f"band{k}" for k in range(NB - 1, -1, -1))
    fine_s = " ".join(f"fine{i}" for i in range(NF - 1, -1, -1))
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xcore en {band_s}\n+ {fine_s}\n+ dsm {qs} vdd vss dco_core")
    L += blocks.q0_side_loads("rstb")
    L.append(f"Xdiv {qs} fc5 fc4 fc3 fc2 fc1 fc0 fc_req rstb fab vdd vss phdiv")
    L += blocks.fab_output("fab", "clk_fab")
    L.append(".option method=trap")
    L.append(blocks.switch_node_ic(band, fine, 0))
    if dc:
        L.append(".ic " + " ".join(f"v(xcore.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)))
        L.append(".ic " + " ".join(f"v(q{k})={'{vdd}' if k < 4 else '0'}" for k in range(8)))
    sv = ["v(q0)", "v(clk_fab)", "v(rstb)", "v(en)"] + [f"v({n})" for n in PROBES]
    L.append(".control\nset wr_singlescale\nsave " + " ".join(s[2:-1] for s in sv))
    L.append(f"tran {t_max:.3g} {t_stop:.6g} 0 {t_max:.3g} uic")
    L.append("wrdata wave.txt " + " ".join(sv))
    L.append("rusage all\nquit\n.endc\n.end")
    return "\n".join(L) + "\n"


def divider_deck(band, fine, t_stop):
    """The divider bench's pre-run deck (benches/divider.py deck, the reset code held) with
    the rotator's clock gate, selects and stage-2 nodes saved as well."""
    sys.path.insert(0, str(ROOT / "benches" / "cosim"))
    import divider
    extra = [n for n in DIVIDER_PROBES if n not in divider.NODES]
    nodes, divider.NODES = divider.NODES, divider.NODES + extra
    try:
        text = divider.deck([(3.0, divider.RESET_FC, None, False)], t_stop,
                            {"band": band, "fine": fine, "source": "phdiv_start"})
    finally:
        divider.NODES = nodes
    return text, nodes + extra, divider.T_RST


DIVIDER_PROBES = (["xdiv.xrot.gck", "clk_fab", "rstb", "xdiv.rsyncb", "xdiv.ck"]
                  + [f"xdiv.s{k}" for k in range(8)] + [f"xdiv.xrot.f{k}_n2" for k in range(8)])


def precharge_after(t, gck, selects, stage2, vdd, t_from):
    """For each rising edge of gck (vdd/2) after t_from that follows a falling edge: (edge
    time, time gck was low before it, lowest stage-2 level over the slices whose select is
    above vdd/2 at the edge, in vdd; nan where none is).  Every gck edge is an enabled cycle,
    at which the hot slice (D = 1) must have its precharged stage-2 node high.  Fails
    (MeasureError) on unequal lengths, non-finite values, unequal numbers of selects and
    stage-2 nodes, or no such gck edge."""
    t, gck = np.asarray(t, float), np.asarray(gck, float)
    selects = [np.asarray(x, float) for x in selects]
    stage2 = [np.asarray(x, float) for x in stage2]
    if len(selects) != len(stage2) or not selects:
        raise measure.MeasureError("one stage-2 node for each select")
    if any(x.shape != t.shape for x in [gck] + selects + stage2) or t.size < 3:
        raise measure.MeasureError("waveforms must be arrays of one length")
    if not all(np.all(np.isfinite(x)) for x in [t, gck] + selects + stage2):
        raise measure.MeasureError("waveform holds a value that is not finite")
    rises = measure.edges(t, gck, vdd / 2, True)
    falls = measure.edges(t, gck, vdd / 2, False)
    out = []
    for r in rises[rises > t_from]:
        before = falls[falls < r]
        if not before.size:
            continue
        hot = [np.interp(r, t, n2) / vdd for s, n2 in zip(selects, stage2)
               if np.interp(r, t, s) > vdd / 2]
        out.append((float(r), float(r - before[-1]), min(hot) if hot else float("nan")))
    if not out:
        raise measure.MeasureError("no gck rising edge after a falling one")
    return out


def periods_after(t, clk, q0, vdd, t_rel, t_end=None):
    """clk_fab periods after t_rel (and before t_end, when given) in DCO periods, T_dco from
    q0's rising edges in the same span (measure.frequency).  Returns (t_dco, rising edges of
    clk in the span, periods).  Fails (MeasureError) on a waveform with fewer than three
    clk_fab rising edges in the span, on arrays of unequal length or with anything not
    finite."""
    t, clk, q0 = (np.asarray(x, dtype=float) for x in (t, clk, q0))
    if not (t.shape == clk.shape == q0.shape) or t.size < 3:
        raise measure.MeasureError("time, clk_fab and q0 must be arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(clk)) and np.all(np.isfinite(q0))):
        raise measure.MeasureError("waveform holds a value that is not finite")
    hi = np.inf if t_end is None else t_end
    sel = (t > t_rel) & (t < hi)
    t_dco = 1.0 / measure.frequency(t[sel], q0[sel], vdd, skip=4)
    rises = measure.edges(t, clk, vdd / 2, True)
    after = rises[(rises > t_rel) & (rises < hi)]
    if after.size < 3:
        raise measure.MeasureError(f"{after.size} clk_fab rising edges after release; need 3")
    return t_dco, after, np.diff(after) / t_dco


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True, help="run folder name under build/phdiv_task/")
    ap.add_argument("--dc", action="store_true", help="DC supply from t=0 (ring parked state)")
    ap.add_argument("--order", choices=["loop", "bench", "divider"], default="loop")
    spice.add_wires_option(ap, required=False)
    ap.add_argument("--find-code", action="store_true",
                    help="codes by blocks.find_lock_code at this corner and scale")
    ap.add_argument("--fc", type=lambda s: int(s, 0), default=0x05)
    ap.add_argument("--fc-fixed", action="store_true",
                    help="fc at its level from t = 0 through 2 kohm (the loop's logic drive)")
    ap.add_argument("--step", type=float, default=T_MAX, help="time step limit (s)")
    ap.add_argument("--fc-req", type=int, choices=[0, 1], default=0,
                    help="fc_req's static level (1: a request toggled before the release)")
    ap.add_argument("--shift", type=float, default=0.0,
                    help="move T_RST1, T_EN, T_RST2, T_RST3 later by this (s)")
    ap.add_argument("--band", type=int)
    ap.add_argument("--fine", type=int)
    args = ap.parse_args()
    spice.set_wires(args.wires)
    c = spice.corner()
    vdd = float(c["vdd"])
    if args.order == "divider":
        return divider_order(args, c, vdd)
    band, fine = CODES.get(c["name"], (None, None))
    band = args.band if args.band is not None else band
    fine = args.fine if args.fine is not None else fine
    if band is None or fine is None:
        print(f"error: no band/fine for corner {c['name']}: give --band and --fine")
        return 1
    global T_RST1, T_EN, T_RST2, T_RST3
    T_RST1, T_EN, T_RST2, T_RST3 = (x + args.shift for x in (T_RST1, T_EN, T_RST2, T_RST3))
    t_stop = T_RST3 + T_AFTER
    folder = ROOT / "build" / "phdiv_task" / args.out
    t0 = time.time()
    log = spice.run(deck(band, fine, args.fc, args.dc, args.order, t_stop,
                         args.fc_fixed, args.step, args.fc_req), folder,
                    needs=["wave.txt"])
    names = ["q0", "clk_fab", "rstb", "en"] + PROBES
    w = spice.read_wrdata(folder / "wave.txt", names)
    t = w["time"]
    cost = spice.run_cost(log.read_text(errors="replace"))
    rises = measure.edges(t, w["clk_fab"], vdd / 2, True)
    try:
        t_dco, after, per = periods_after(t, w["clk_fab"], w["q0"], vdd, T_RST3)
    except measure.MeasureError as error:
        print(f"periods = failed ({error})")
        return 1
    print(f"corner {c['name']} band {band} fine {fine} fc 0x{args.fc:02x} "
          f"supply {'dc' if args.dc else 'ramp'} order {args.order} fc_fixed {args.fc_fixed} "
          f"step {args.step:g} shift {args.shift:g} fc_req {args.fc_req}")
    print(f"T_dco = {t_dco * 1e12:.3f} ps; wall {time.time() - t0:.0f} s; cost {cost}")
    print("clk_fab rising edges before T_RST3 (ns): "
          + " ".join(f"{x * 1e9:.3f}" for x in rises[rises <= T_RST3][:8]) + " ... "
          + " ".join(f"{x * 1e9:.3f}" for x in rises[rises <= T_RST3][-4:]))
    print(f"first clk_fab rising edge after release: {(after[0] - T_RST3) * 1e9:.3f} ns")
    print("clk_fab periods after release (T_dco): " + " ".join(f"{d:.4f}" for d in per))
    if args.order == "loop":
        # the start with rstb released while the ring is parked: the periods once the ring
        # runs (from en_dco to the restart), and clk_fab's highest level before the ring ran
        try:
            t_d1, after1, per1 = periods_after(t, w["clk_fab"], w["q0"], vdd, T_EN, T_RST2)
        except measure.MeasureError as error:
            print(f"periods_parked_release = failed ({error})")
            return 1
        print(f"first clk_fab rising edge after en_dco: {(after1[0] - T_EN) * 1e9:.3f} ns "
              f"(T_dco {t_d1 * 1e12:.3f} ps)")
        print("clk_fab periods after the parked release (T_dco): "
              + " ".join(f"{d:.4f}" for d in per1))
        for a, b, what in ((1.0e-9, T_RST1, "in reset, ring parked"),
                           (T_RST1, T_EN, "released, ring parked")):
            sel = (t > a) & (t < b)
            print(f"clk_fab highest level {what} ({a * 1e9:.1f} to {b * 1e9:.1f} ns): "
                  f"{float(np.max(w['clk_fab'][sel])) / vdd:.3f} vdd")

    def lev(name, tt):
        return float(np.interp(tt, t, w[name])) / vdd
    times = [T_RST1 - 0.2e-9, T_EN - 0.2e-9, T_RST2 - 0.2e-9, T_RST3 - 0.2e-9,
             T_RST3 + 2e-9, t_stop - 0.1e-9]
    print("levels / vdd at t (ns) = " + " ".join(f"{x * 1e9:.1f}" for x in times))
    for n in PROBES:
        print(f"  {n:16s} " + " ".join(f"{lev(n, x):5.2f}" for x in times))
    return 0


def divider_order(args, c, vdd) -> int:
    """--order divider: the divider bench's pre-run deck (divider_deck)."""
    folder = ROOT / "build" / "phdiv_task" / args.out
    band, fine = CODES_BY_WIRES.get((c["name"], float(spice.wires())), (None, None))
    if args.find_code:
        os.environ["SIGNOFF_DIR"] = str(folder)
        found, _ = blocks.find_lock_code(4.0e9, name="codes")
        band, fine = int(found.band), int(found.fine)
        print(f"find_lock_code: band {band} fine {fine}, {found.freq / 1e9:.4f} GHz")
    band = args.band if args.band is not None else band
    fine = args.fine if args.fine is not None else fine
    if band is None or fine is None:
        print(f"error: no band/fine for corner {c['name']} at wires {spice.wires():g}: "
              "give --band and --fine or --find-code")
        return 1
    t_rst = 1.5e-9
    text, names, t_rst = divider_deck(band, fine, t_rst + 2.0e-9 + 3 * 3 * 260e-12)
    t0 = time.time()
    log = spice.run(text, folder, needs=["wave.txt"])
    cpu = spice.read_cpu_record(folder / f"deck{spice.CPU_SUFFIX}")
    w = spice.read_wrdata(folder / "wave.txt", names)
    t = w["time"]
    try:
        t_dco, after, per = periods_after(t, w["clk_out"], w["q0"], vdd, t_rst)
        pre = precharge_after(t, w["xdiv.xrot.gck"], [w[f"xdiv.s{k}"] for k in range(8)],
                              [w[f"xdiv.xrot.f{k}_n2"] for k in range(8)], vdd, t_rst)
    except measure.MeasureError as error:
        print(f"periods = failed ({error})")
        return 1
    print(f"corner {c['name']} wires {spice.wires():g} band {band} fine {fine} order divider")
    print(f"T_dco = {t_dco * 1e12:.3f} ps; wall {time.time() - t0:.0f} s; CPU "
          f"{cpu.get('cpu_s', float('nan')):.1f} s; cost {spice.run_cost(log.read_text(errors='replace'))}")
    print(f"first clk_out rising edge after release: {(after[0] - t_rst) * 1e9:.3f} ns")
    print("clk_out periods after release / (3 T_dco): " + " ".join(f"{d / 3:.4f}" for d in per))
    print(f"start check (each within 1 %): {'met' if np.max(np.abs(per / 3 - 1)) <= 0.01 else 'missed'}")
    lows = [x[1] for x in pre]
    hot = [x[2] for x in pre if np.isfinite(x[2])]
    print(f"gck low before an edge: shortest {min(lows) * 1e12:.1f} ps; hot slice's stage-2 "
          f"node at the edge: lowest {min(hot):.3f} vdd ({len(pre)} edges)")
    for r, low, n2 in pre[:6]:
        print(f"  gck edge {r * 1e9:.3f} ns: low {low * 1e12:5.1f} ps before, hot stage-2 {n2:.3f} vdd")
    return 0


if __name__ == "__main__":
    sys.exit(main())
