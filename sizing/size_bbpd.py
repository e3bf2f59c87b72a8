#!/usr/bin/env python3
"""Sizing sweep for bbpd, the StrongARM bang-bang detector of Asrota's loop, in the loop's drive.

Bench: the model bench's detector deck (benches/asrota_bench/blocks.py detector_deck): ref from
a PWL source with 30 ps edges through 1 kOhm * rscale into the real refbuf (2x wire and the
logic's 0.5 fF clock pin on ref), fb and fbb from the real div16 clocked at 4 GHz through the
phase buffer, their 2x wire loads, up into the logic's pin.  dt is the loop bench's detector
error: fb rising through vdd/2 minus ref rising through vdd/2 at the bbpd's pins.

The cell's topology, with the sizes and options as parameters (bbpd_text):
- input chains: `bi_stages` inverters a side (nfin bi_n / bi_p) from fb to g1 (the om side's
  input gate) and from fbb to g2; with `fb_only` both chains start from fb, g2's through one
  inverter more (g2 falls as fb rises), so div16's fbb only loads one dummy inverter and a skew
  between fb and fbb does not reach the comparison;
- StrongARM: tail, input pair, cross-coupled nmos/pmos, four precharge pmos; `reg` > 0 adds two
  regeneration nmos (x1 and x2 to the tail, gates on ref delayed by two inverters of nfin 1):
  once the input pair has set the latch's first imbalance they keep its pull-down paths on
  whatever fb and fbb do next (fb rises through the evaluation, so without them the side that
  won can lose its input device and stay half-resolved);
- `buf` > 0: one inverter of that nfin on om and one on op into a NOR SR latch (the StrongARM's
  two outputs then see the same load whatever the latch holds), else the NAND SR latch on om/op;
- `ob` > 0: the SR latch's two outputs each into an inverter of that nfin that drives the pin
  (up = not of the latch's upb side), so the latch sees equal loads whatever hangs on up and upb.

For each candidate: the flip after up = 0 and after up = 1 (bisection to about 0.01 ps, with
the decision read 1.9 ns after the edge), clock-to-up at the first bracket's ends, and with
--meta the decision and resolve time 0.1, 0.01 and 0.001 ps either side of each flip.
At most --jobs ngspice at a time (default 2).

Run: python3 sizing/size_bbpd.py --only NAME[,NAME] --corners tt_0p70_25c,... [--meta] [--out DIR]
docs/bbpd.md records the runs that chose the sizes.  Run folders: build/size_bbpd/ unless --out.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from asrota_bench import blocks, spice  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402
from netgen import dev, wires  # noqa: E402


def bbpd_text(s: dict, name: str = "bbpd") -> str:
    """The cell for the size set s (module docstring): bi_n, bi_p, bi_stages, fb_only, tail, inp,
    latn, latp, pre, reg, buf, sr, ob."""
    L = [f".subckt {name} ref fb fbb up upb vdd vss"]
    nets = []
    n = s.get("bi_stages", 2)
    if s.get("fb_only"):
        # g1 = fb through n inverters, g2 = fb through n + 1 (so g2 falls as fb rises)
        chains = (("1", "fb", "g1", n), ("2", "fb", "g2", n + 1))
        L.append(dev("bdp", "fbbd", "fbb", "vdd", "p", s["bi_p"]))
        L.append(dev("bdn", "fbbd", "fbb", "vss", "n", s["bi_n"]))
        nets.append("fbbd")
    else:
        chains = (("1", "fb", "g1", n), ("2", "fbb", "g2", n))
    for side, src, dst, m in chains:
        nodes = [src] + [f"d{side}_{j}" for j in range(1, m)] + [dst]
        for j in range(m):
            L += [dev(f"bi{side}{j}p", nodes[j + 1], nodes[j], "vdd", "p", s["bi_p"]),
                  dev(f"bi{side}{j}n", nodes[j + 1], nodes[j], "vss", "n", s["bi_n"])]
        nets += nodes[1:]
    L += [dev("t", "tl", "ref", "vss", "n", s["tail"]),
          dev("i1", "x1", "g1", "tl", "n", s["inp"]), dev("i2", "x2", "g2", "tl", "n", s["inp"]),
          dev("l1", "om", "op", "x1", "n", s["latn"]), dev("l2", "op", "om", "x2", "n", s["latn"]),
          dev("l3", "om", "op", "vdd", "p", s["latp"]), dev("l4", "op", "om", "vdd", "p", s["latp"]),
          dev("c1", "om", "ref", "vdd", "p", s["pre"]), dev("c2", "op", "ref", "vdd", "p", s["pre"]),
          dev("c3", "x1", "ref", "vdd", "p", s["pre"]), dev("c4", "x2", "ref", "vdd", "p", s["pre"])]
    nets += ["tl", "x1", "x2", "om", "op"]
    if s.get("reg"):
        L += [dev("rd1p", "refd1", "ref", "vdd", "p", 1), dev("rd1n", "refd1", "ref", "vss", "n", 1),
              dev("rd2p", "refd", "refd1", "vdd", "p", 1), dev("rd2n", "refd", "refd1", "vss", "n", 1),
              dev("r1", "x1", "refd", "tl", "n", s["reg"]), dev("r2", "x2", "refd", "tl", "n", s["reg"])]
        nets += ["refd1", "refd"]
    ob = s.get("ob", 0)
    qa, qb = ("la", "lb") if ob else ("up", "upb")     # the SR latch's outputs (up side, upb side)
    sr = s["sr"]
    if s.get("buf"):
        # om low (fb early) -> dn high; op low (fb late) -> upset high; NOR latch
        L += [dev("bmp", "dn", "om", "vdd", "p", s["buf"]), dev("bmn", "dn", "om", "vss", "n", s["buf"]),
              dev("bpp", "upset", "op", "vdd", "p", s["buf"]),
              dev("bpn", "upset", "op", "vss", "n", s["buf"])]
        # qa = nor(dn, qb), qb = nor(upset, qa)
        L += [dev("sa1", "sam", "dn", "vdd", "p", sr), dev("sa2", qa, qb, "sam", "p", sr),
              dev("sa3", qa, "dn", "vss", "n", sr), dev("sa4", qa, qb, "vss", "n", sr),
              dev("sb1", "sbm", "upset", "vdd", "p", sr), dev("sb2", qb, qa, "sbm", "p", sr),
              dev("sb3", qb, "upset", "vss", "n", sr), dev("sb4", qb, qa, "vss", "n", sr)]
        nets += ["dn", "upset", "sam", "sbm"]
    else:
        # qa = nand(op, qb), qb = nand(om, qa)
        L += [dev("sa1", qa, "op", "vdd", "p", sr), dev("sa2", qa, qb, "vdd", "p", sr),
              dev("sa3", qa, "op", "sam", "n", sr), dev("sa4", "sam", qb, "vss", "n", sr),
              dev("sb1", qb, "om", "vdd", "p", sr), dev("sb2", qb, qa, "vdd", "p", sr),
              dev("sb3", qb, "om", "sbm", "n", sr), dev("sb4", "sbm", qa, "vss", "n", sr)]
        nets += ["sam", "sbm"]
    if ob:
        # up = not lb, upb = not la: each latch output drives one inverter of the same size
        L += [dev("oup", "up", "lb", "vdd", "p", ob), dev("oun", "up", "lb", "vss", "n", ob),
              dev("obp", "upb", "la", "vdd", "p", ob), dev("obn", "upb", "la", "vss", "n", ob)]
        nets += ["la", "lb"]
    nets += ["up", "upb"]
    L += [wires(nets), ".ends"]
    return "\n".join(L) + "\n"


BASE = dict(bi_n=1, bi_p=1, bi_stages=2, tail=4, inp=4, latn=2, latp=2, pre=1, sr=2)
CANDIDATES = {
    "present": BASE,
    "buf": {**BASE, "buf": 1, "sr": 1, "ob": 1},
    "buf_reg1": {**BASE, "buf": 1, "sr": 1, "ob": 1, "reg": 1},
    "buf_reg2": {**BASE, "buf": 1, "sr": 1, "ob": 1, "reg": 2},
    "buf_reg1_s2": {**BASE, "buf": 1, "sr": 2, "ob": 2, "reg": 1},
    "s2_latn3": {**BASE, "buf": 1, "sr": 2, "ob": 2, "reg": 1, "latn": 3},
    "s2_tail6": {**BASE, "buf": 1, "sr": 2, "ob": 2, "reg": 1, "tail": 6},
    "s2_reg2": {**BASE, "buf": 1, "sr": 2, "ob": 2, "reg": 2},
    "fbo_buf_reg1": {**BASE, "fb_only": True, "buf": 1, "sr": 1, "ob": 1, "reg": 1},
}


def quick_flips(s, name, steps=12, fb_meas=None):
    """Flip after down and after up, bisection in the detector deck (blocks.detector's method,
    fewer steps), and the clock-to-up delays at the first bracket's ends."""
    bb = bbpd_text(s)
    lo, hi = blocks.LO_DT + blocks.D_REF_EST, blocks.HI_DT + blocks.D_REF_EST
    tests = [(False, lo), (False, hi), (True, lo), (True, hi)]
    res, _, fb_all = blocks._det_run(f"{name}_ends", tests, fb_meas, bb)
    fb_meas = fb_meas or fb_all
    pts = {False: [], True: []}
    pin = {False: {}, True: {}}
    for (p, _), r in zip(tests, res):
        pts[p].append((r["x"], r["decision"]))
        pin[p][r["x"]] = r["dt"]
    c2u = {"rise": res[1]["clk_to_up"], "fall": res[2]["clk_to_up"]}
    br = {p: list(blocks.flip_bracket(pts[p])) for p in (False, True)}
    last = {}
    for k in range(steps):
        tests = [(p, 0.5 * sum(br[p])) for p in (False, True)]
        res, _, _ = blocks._det_run(f"{name}_b{k:02d}", tests, fb_meas, bb)
        for (p, x), r in zip(tests, res):
            pin[p][x] = r["dt"]
            last[p] = {"d_s": br[p][1] - br[p][0], "resolve_s": r["resolve"],
                       "decision": r["decision"], "clk_to_up_s": r["clk_to_up"]}
            if r["decision"] is None:
                br[p] = [x, x]
            else:
                br[p][1 if r["decision"] else 0] = x
    flips = {p: 0.5 * (pin[p][br[p][0]] + pin[p][br[p][1]]) for p in (False, True)}
    xf = {p: 0.5 * sum(br[p]) for p in (False, True)}
    c2u["last_bisection"] = last
    return flips, xf, c2u, fb_meas, bb


def meta_probe(name, bb, xf, fb_meas, deltas=(1e-13, 1e-14)):
    probes = [(p, xf[p] + sgn * d) for p in (False, True) for d in deltas for sgn in (1, -1)]
    res, _, _ = blocks._det_run(f"{name}_meta", probes, fb_meas, bb)
    out = []
    for (p, x), r in zip(probes, res):
        d = x - xf[p]
        out.append({"prior_up": p, "d_s": d, "decision": r["decision"],
                    "right": r["decision"] is not None and r["decision"] == (d > 0),
                    "resolve_s": r["resolve"], "clk_to_up_s": r["clk_to_up"]})
    return out


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--only", default=None)
    ap.add_argument("--corners", default="tt_0p70_25c")
    ap.add_argument("--meta", action="store_true")
    ap.add_argument("--steps", type=int, default=12)
    ap.add_argument("--out", default=str(ROOT / "build" / "size_bbpd"))
    ap.add_argument("--print-cell", default=None, help="print a candidate's subcircuit and stop")
    args = ap.parse_args()
    if args.print_cell:
        print(bbpd_text(CANDIDATES[args.print_cell]), end="")
        return
    out = Path(args.out).resolve()
    for name, s in CANDIDATES.items():
        if args.only and name not in args.only.split(","):
            continue
        for corner in args.corners.split(","):
            os.environ["SIGNOFF_CORNER"] = corner
            os.environ["SIGNOFF_DIR"] = str(out / corner)
            blocks.COSTS.clear()
            t0 = time.time()
            try:
                flips, xf, c2u, fbm, bb = quick_flips(s, name, args.steps)
            except (MeasureError, spice.SimError) as err:
                print(f"{name} {corner}: failed ({err})", flush=True)
                continue
            rec = {"name": name, "sizes": s, "corner": corner,
                   "flip_after_down_s": flips[False], "flip_after_up_s": flips[True],
                   "clk_to_up": c2u}
            line = (f"{name} {corner}: flip after down {flips[False]*1e12:+.3f} ps, after up "
                    f"{flips[True]*1e12:+.3f} ps, offset {0.5*(flips[False]+flips[True])*1e12:+.3f}"
                    f", hysteresis {(flips[False]-flips[True])*1e12:.3f} ps; clock-to-up rise "
                    f"{(c2u['rise'] or float('nan'))*1e12:.1f} fall "
                    f"{(c2u['fall'] or float('nan'))*1e12:.1f} ps")
            lb = c2u["last_bisection"]
            line += "; last bisection points (bracket, resolve, decision): " + ", ".join(
                f"{'up' if p else 'down'} {lb[p]['d_s']*1e15:.1f} fs "
                f"{(lb[p]['resolve_s'] or float('nan'))*1e12:.0f} ps {lb[p]['decision']}"
                for p in (False, True))
            if args.meta:
                rec["meta"] = meta_probe(name, bb, xf, fbm)
                bad = [m for m in rec["meta"] if not m["right"]]
                slow = max((m["resolve_s"] or 9e-9) for m in rec["meta"])
                line += (f"; probes wrong or invalid at 1.9 ns: "
                         f"{[(m['prior_up'], round(m['d_s']*1e15, 1)) for m in bad]} (fs); "
                         f"slowest om/op split {slow*1e12:.0f} ps")
            rec["cpu_s"] = sum(c.cpu_s for c in blocks.COSTS)
            print(line + f" ({rec['cpu_s']:.0f} s CPU, {time.time()-t0:.0f} s wall)", flush=True)
            (out / corner).mkdir(parents=True, exist_ok=True)
            (out / corner / f"{name}.json").write_text(json.dumps(rec, indent=1, default=str))


if __name__ == "__main__":
    main()
