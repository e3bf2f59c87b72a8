#!/usr/bin/env python3
"""Sizing sweep for div16, the TSPC divide-by-16 of Asrota's feedback path.

The divider is four true-single-phase-clock divide-by-2 stages (each a 9-transistor TSPC
flip-flop whose output q feeds its own data input), a reset that parks the chain at q4..q1 =
0111 (taken with ck high), and an output pair fb/fbb (fb through two inverters, fbb through an always-on transmission gate
and one inverter, tied by two weak cross-coupled inverters so that the two edges cross
together).  circuits/div16.sp is the hand-written cell; this script builds the same topology
with the sizes as parameters and sweeps them.

What it runs (one ngspice at a time), each point a transient with the divider clocked by a
phase-bus stand-in (a pulse source with 20 ps edges through an inverter of nfin 4 into the bus
wire load 4x): the maximum input frequency at ss_0p665_100c (the highest clock, in 1 GHz
steps, at which fb's period is exactly 16 clock periods over its last two periods) and the
supply power at 4 GHz at tt_0p70_25c, for each candidate size set.

Run: python3 sizing/size_div16.py [--quick]
Results are printed as a table; docs/div16.md records the run that chose the sizes.
Run folders are under build/blocks/size_div16/ and are not kept.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from asrota_bench import measure, spice  # noqa: E402
from netgen import dev, inv, wires  # noqa: E402


def tspc_stage(k: int, ck: str, q: str, s: dict, reset_q: int) -> list[str]:
    """One TSPC divide-by-2 stage: q toggles on each rising edge of ck.  s gives nfin of
    p1 p2 n1 (first, p-latch stage), p3 n2 n3 (precharged stage), p4 n4 n5 (output stage).
    Reset (taken with ck high, see circuits/div16.sp): reset_q = 1 pulls the precharged node
    b low (q = 1 through p4, a = 0 through n1); reset_q = 0 pulls a low and b high (q = 0
    through n4 and n5)."""
    a, a1, b, b1, q1 = f"a{k}", f"a1_{k}", f"b{k}", f"b1_{k}", f"q1_{k}"
    lines = [dev(f"p1_{k}", a1, q, "vdd", "p", s["p1"]),
             dev(f"p2_{k}", a, ck, a1, "p", s["p2"]),
             dev(f"n1_{k}", a, q, "vss", "n", s["n1"]),
             dev(f"p3_{k}", b, ck, "vdd", "p", s["p3"]),
             dev(f"n2_{k}", b, a, b1, "n", s["n2"]),
             dev(f"n3_{k}", b1, ck, "vss", "n", s["n3"]),
             dev(f"p4_{k}", q, b, "vdd", "p", s["p4"]),
             dev(f"n4_{k}", q, ck, q1, "n", s["n4"]),
             dev(f"n5_{k}", q1, b, "vss", "n", s["n5"])]
    if reset_q:
        lines.append(dev(f"nrb{k}", b, "rst", "vss", "n", 1))
    else:
        lines += [dev(f"nra{k}", a, "rst", "vss", "n", 1),
                  dev(f"prb{k}", b, "rstb", "vdd", "p", 1)]
    lines.append(wires([a, a1, b, b1, q, q1]))
    return lines


# Reset value of q1..q4 (q1 the LSB): 7, so that fb's first rise comes at ck's 8th rising edge
# after the start (the chain counts down; fb rises when the count wraps from 0).
RESET_Q = (1, 1, 1, 0)


def div16_text(st1: dict, st2: dict, st34: dict, out: dict, name: str = "div16x") -> str:
    lines = [f".subckt {name} ck rstb fb fbb vdd vss", inv("ri", "rst", "rstb", 1)]
    clocks = ["ck", "q1", "q2", "q3"]
    for k in range(1, 5):
        s = st1 if k == 1 else st2 if k == 2 else st34
        lines += tspc_stage(k, clocks[k - 1], f"q{k}", s, RESET_Q[k - 1])
    lines += [inv("o1", "x", "q4", out["o1"]),
              inv("o2", "fb", "x", out["o2"]),
              dev("tgn", "y", "vdd", "q4", "n", out["tg"]),
              dev("tgp", "y", "vss", "q4", "p", out["tg"]),
              inv("o3", "fbb", "y", out["o2"]),
              inv("k1", "fb", "fbb", out["k"]),
              inv("k2", "fbb", "fb", out["k"]),
              wires(["rst", "x", "y", "fb", "fbb"]), ".ends"]
    return "\n".join(lines) + "\n"


CANDIDATES = {
    # name: stage-1 sizes, stage-2 sizes, stages 3-4 sizes, output sizes
    "min": (dict(p1=1, p2=1, n1=1, p3=1, n2=1, n3=1, p4=1, n4=1, n5=1),
            dict(p1=1, p2=1, n1=1, p3=1, n2=1, n3=1, p4=1, n4=1, n5=1),
            dict(p1=1, p2=1, n1=1, p3=1, n2=1, n3=1, p4=1, n4=1, n5=1),
            dict(o1=1, o2=2, tg=1, k=1)),
    "s1x2": (dict(p1=1, p2=1, n1=1, p3=1, n2=2, n3=2, p4=2, n4=1, n5=2),
             dict(p1=1, p2=1, n1=1, p3=1, n2=1, n3=1, p4=1, n4=1, n5=1),
             dict(p1=1, p2=1, n1=1, p3=1, n2=1, n3=1, p4=1, n4=1, n5=1),
             dict(o1=1, o2=2, tg=1, k=1)),
}


def bench_deck(sub: str, f_ck: float, periods_fb: int = 3, trst: float = 0.3e-9) -> tuple[str, float]:
    tck = 1 / f_ck
    t0 = trst + 0.1e-9
    tstop = t0 + periods_fb * 16 * tck + 2 * tck
    deck = f"""* div16 sizing point, ck {f_ck/1e9:g} GHz
{spice.header_text()}
{sub}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* phase-bus stand-in: pulse with 20 ps edges into an inverter of nfin 4, bus wire 4x; ck
* parked high (as the parked ring holds q0) until 0.1 ns after rstb's rise
Vck cks 0 PULSE(0 {{vdd}} {t0:.6g} 20p 20p {tck/2-20e-12:.6g} {tck:.6g})
{inv('drv', 'ck', 'cks', 4)}
Cbus ck 0 {{4*wires*cwire*cscale}}
* rstb from a logic-like source: 1 kohm, 30 ps edge
Vrs rsts 0 PWL(0 0 {trst:.6g} 0 {trst+30e-12:.6g} {{vdd}})
Rrs rsts rstb {{1k*rscale}}
Crs rstb 0 {{wires*cwire*cscale}}
Xd ck rstb fb fbb vdd vss div16x
* next stage: the bbpd's input pair (nfin 4) stand-in
{dev('lfb', 'lx1', 'fb', 'vss', 'n', 4)}
{dev('lfbb', 'lx2', 'fbb', 'vss', 'n', 4)}
.tran 1p {tstop:.6g}
.option method=trap
.control
set wr_singlescale
run
meas tran iavg avg i(Vdd) from={t0+16*tck:.6g} to={t0+3*16*tck:.6g}
wrdata out.txt v(ck) v(fb) v(fbb) v(rstb)
.endc
.end
"""
    return deck, tstop


def run_point(tag: str, sub: str, f_ck: float):
    folder = spice.run_folder(f"size_div16/{tag}")
    deck, _ = bench_deck(sub, f_ck)
    t0 = time.time()
    log = spice.run(deck, folder, needs=["out.txt"])
    d = spice.read_wrdata(folder / "out.txt", ["ck", "fb", "fbb", "rstb"])
    vdd = float(spice.corner()["vdd"])
    e_fb = measure.edges(d["time"], d["fb"], vdd / 2, True)
    e_ck = measure.edges(d["time"], d["ck"], vdd / 2, True)
    ok = e_fb.size >= 3 and np.allclose(np.diff(e_fb[-3:]), 16 / f_ck, rtol=0.02)
    iavg = spice.read_meas(log, ["iavg"])["iavg"]
    return ok, -iavg * vdd, time.time() - t0, e_fb, e_ck


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true", help="one candidate, few frequencies")
    args = ap.parse_args()
    for name, (s1, s2, s34, out) in CANDIDATES.items():
        sub = div16_text(s1, s2, s34, out)
        os.environ["SIGNOFF_CORNER"] = "tt_0p70_25c"
        ok, p, dt, *_ = run_point(f"{name}_tt_4g", sub, 4e9)
        print(f"{name}: tt 4 GHz divides {ok}, power {p*1e6:.1f} uW ({dt:.0f} s)", flush=True)
        os.environ["SIGNOFF_CORNER"] = "ss_0p665_100c"
        fmax = None
        for f in np.arange(5e9, 12.01e9, 1e9):
            ok, p, dt, *_ = run_point(f"{name}_ss_{f/1e9:g}", sub, f)
            print(f"{name}: ss {f/1e9:g} GHz divides {ok} ({dt:.0f} s)", flush=True)
            if not ok:
                break
            fmax = f
        print(f"{name}: f_max at ss >= {fmax/1e9 if fmax else 0:g} GHz", flush=True)
        if args.quick:
            break


if __name__ == "__main__":
    main()
