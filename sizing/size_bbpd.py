#!/usr/bin/env python3
"""Sizing sweep for bbpd, the StrongARM bang-bang detector of Asrota's loop.

The cell (circuits/bbpd.sp) is: an input inverter on each of fb and fbb (crossed, so that the
StrongARM's om-side gate gets not-fbb and its op-side gate not-fb), a StrongARM latch (tail,
input pair, cross-coupled nmos and pmos, four precharge pmos) clocked by ref, and an SR latch of
two NAND gates.  The input inverters delay fb by about the StrongARM's aperture delay (the time
from ref's mid-swing to the instant its decision is taken), which would otherwise show as a
systematic time offset: with fb fed straight to the input pair, the first version's decision
flipped at fb 17.4 ps after ref at tt (docs/failures/bbpd-aperture-offset.md).

This script builds the same topology with the sizes as parameters and, for each candidate,
finds the decision's flip point (bisection, benches/blocks/bbpd_char.py's bench with the real
refbuf and div16-like fb drivers) at tt_0p70_25c, ss_0p665_100c and ff_0p735_0c, and the
clock-to-up delay at tt.  One ngspice at a time.

Run: python3 sizing/size_bbpd.py [--only NAME] [--corners tt_0p70_25c,...]
docs/bbpd.md records the run that chose the sizes.  Run folders: build/benches/bbpd_char/.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import bbpd_char  # noqa: E402
from asrota_bench import spice  # noqa: E402
from netgen import dev, inv, wires  # noqa: E402


def bbpd_text(s: dict, name: str = "bbpd") -> str:
    """s: nfin of bi_n/bi_p (input inverters; 0 for none), tail, inp, latn, latp, pre, sr."""
    L = [f".subckt {name} ref fb fbb up upb vdd vss"]
    if s["bi_n"]:
        # a chain of bi_stages inverters on each side; an odd chain is crossed (g1 = not fbb,
        # g2 = not fb), an even one is not (g1 = fb delayed, g2 = fbb delayed)
        nets = []
        n = s.get("bi_stages", 1)
        pairs = (("1", "fbb", "g1"), ("2", "fb", "g2")) if n % 2 else (("1", "fb", "g1"), ("2", "fbb", "g2"))
        for side, src, dst in pairs:
            nodes = [src] + [f"d{side}_{j}" for j in range(1, n)] + [dst]
            for j in range(n):
                L += [dev(f"bi{side}{j}p", nodes[j + 1], nodes[j], "vdd", "p", s["bi_p"]),
                      dev(f"bi{side}{j}n", nodes[j + 1], nodes[j], "vss", "n", s["bi_n"])]
            nets += nodes[1:]
        g1, g2 = "g1", "g2"
    else:
        g1, g2, nets = "fb", "fbb", []
    L += [dev("t", "tl", "ref", "vss", "n", s["tail"]),
          dev("i1", "x1", g1, "tl", "n", s["inp"]), dev("i2", "x2", g2, "tl", "n", s["inp"]),
          dev("l1", "om", "op", "x1", "n", s["latn"]), dev("l2", "op", "om", "x2", "n", s["latn"]),
          dev("l3", "om", "op", "vdd", "p", s["latp"]), dev("l4", "op", "om", "vdd", "p", s["latp"]),
          dev("c1", "om", "ref", "vdd", "p", s["pre"]), dev("c2", "op", "ref", "vdd", "p", s["pre"]),
          dev("c3", "x1", "ref", "vdd", "p", s["pre"]), dev("c4", "x2", "ref", "vdd", "p", s["pre"]),
          dev("sa1", "up", "op", "vdd", "p", s["sr"]), dev("sa2", "up", "upb", "vdd", "p", s["sr"]),
          dev("sa3", "up", "op", "sam", "n", s["sr"]), dev("sa4", "sam", "upb", "vss", "n", s["sr"]),
          dev("sb1", "upb", "om", "vdd", "p", s["sr"]), dev("sb2", "upb", "up", "vdd", "p", s["sr"]),
          dev("sb3", "upb", "om", "sbm", "n", s["sr"]), dev("sb4", "sbm", "up", "vss", "n", s["sr"]),
          wires(nets + ["tl", "x1", "x2", "om", "op", "sam", "sbm", "up", "upb"]), ".ends"]
    return "\n".join(L) + "\n"


BASE = dict(bi_n=0, bi_p=0, tail=4, inp=4, latn=2, latp=2, pre=1, sr=2)
CANDIDATES = {
    "direct": BASE,
    "inv1": {**BASE, "bi_n": 1, "bi_p": 1},
    "inv2": {**BASE, "bi_n": 2, "bi_p": 2},
    "inv3": {**BASE, "bi_n": 1, "bi_p": 1, "bi_stages": 3},
    "inv2s": {**BASE, "bi_n": 1, "bi_p": 1, "bi_stages": 2},
    "inv1_t8": {**BASE, "bi_n": 1, "bi_p": 1, "tail": 8},
}


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--only", default=None)
    ap.add_argument("--corners", default="tt_0p70_25c")
    args = ap.parse_args()
    for name, s in CANDIDATES.items():
        if args.only and name not in args.only.split(","):
            continue
        bbpd_char.CELL_OVERRIDE["bbpd"] = bbpd_text(s)
        for corner in args.corners.split(","):
            os.environ["SIGNOFF_CORNER"] = corner
            t0 = time.time()
            flip, s2p, pts = bbpd_char.find_flip(corner, False, lo=-30e-12, hi=50e-12, steps=10,
                                                 tag=f"size_{name}_")
            vdd = float(spice.corner()["vdd"])
            d, _ = bbpd_char.run_point(f"size_{name}_c2u", flip - s2p + 20e-12, False)
            _, _, delay = bbpd_char.analyse(d, vdd)
            print(f"{name} {corner}: offset {flip*1e12:+.2f} ps, clock-to-up at +20 ps "
                  f"{delay*1e12 if delay else float('nan'):.1f} ps ({time.time()-t0:.0f} s)",
                  flush=True)


if __name__ == "__main__":
    main()
