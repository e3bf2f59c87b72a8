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
The delay sweep, which chose the present sizes (docs/div16.md, "Delay"):
    python3 sizing/size_div16.py --delay NAME... [--corners C...] [--wires W...]
runs the characterisation's aligned start (benches/blocks/div16_char.py start_count: the
cell clocked by a phbuf as in the loop, fb and fbb loaded as in the loop) for each of
DELAY_CANDIDATES, and prints d (the launching ck edge to fb's rise), its parts along the
ripple, the start count and the divider's power at 4 GHz, at each corner and wire scale.
A size is nfin (rvt) or (nfin, flavour).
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
from netgen import dev as _dev, wires  # noqa: E402


def dev(name, d, g, s, typ, size):
    """A device of size nfin or (nfin, flavour), flavour rvt unless given."""
    nfin, flavour = (size, "rvt") if isinstance(size, int) else size
    return _dev(name, d, g, s, typ, nfin, flavour)


def inv(name, out, inp, size):
    return "\n".join([dev(f"{name}p", out, inp, "vdd", "p", size),
                      dev(f"{name}n", out, inp, "vss", "n", size)])


def tspc_stage(k: int, ck: str, q: str, s: dict, reset_q: int) -> list[str]:
    """One TSPC divide-by-2 stage: q toggles on each rising edge of ck.  s gives nfin of
    p1 p2 n1 (first, p-latch stage), p3 n2 n3 (precharged stage), p4 n4 n5 (output stage).
    Node names are the cell's (s<k>a, s<k>pa, s<k>b, s<k>nb, s<k>nq), so that the
    characterisation's probes read a candidate as they read circuits/div16.sp.
    Reset (taken with ck high, see circuits/div16.sp): reset_q = 1 pulls the precharged node
    b low (q = 1 through p4, a = 0 through n1); reset_q = 0 pulls a low and b high (q = 0
    through n4 and n5)."""
    a, a1, b, b1, q1 = f"s{k}a", f"s{k}pa", f"s{k}b", f"s{k}nb", f"s{k}nq"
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


def div16_text(st1: dict, st2: dict, st34: dict, out: dict, name: str = "div16x",
               st4: dict | None = None) -> str:
    """The cell with the given sizes: st1 stage 1, st2 stage 2, st34 stages 3 and 4 (st4, if
    given, stage 4 alone), out the output pair (o1 No1, o2 No2 and No3, tg the transmission
    gate, k the cross-coupled keepers)."""
    lines = [f".subckt {name} ck rstb fb fbb vdd vss", inv("ri", "rst", "rstb", 1)]
    clocks = ["ck", "q1", "q2", "q3"]
    for k in range(1, 5):
        s = st1 if k == 1 else st2 if k == 2 else (st4 or st34) if k == 4 else st34
        lines += tspc_stage(k, clocks[k - 1], f"q{k}", s, RESET_Q[k - 1])
    # out["pre"]: an even chain of inverters between q4 and the output pair (delay)
    pre = out.get("pre", [])
    if len(pre) % 2:
        raise ValueError("the inverter chain before the output pair must be even (fb = q4)")
    # out["pre_cap"]: {j: nfin}, a gate capacitor on the chain's node j (an nmos with source,
    # drain and bulk on vss and a pmos with them on vdd, nfin each): a load that neither the
    # wire scale nor cscale moves, so the chain's delay follows the devices' current alone
    caps = out.get("pre_cap", {})
    src = "q4"
    for j, size in enumerate(pre):
        lines += [inv(f"d{j}", f"qd{j}", src, size), wires([f"qd{j}"])]
        if j in caps:
            lines += [dev(f"cn{j}", "vss", f"qd{j}", "vss", "n", caps[j]),
                      dev(f"cp{j}", "vdd", f"qd{j}", "vdd", "p", caps[j])]
        src = f"qd{j}"
    lines += [inv("o1", "x", src, out["o1"]),
              inv("o2", "fb", "x", out["o2"]),
              dev("tgn", "y", "vdd", src, "n", out["tg"]),
              dev("tgp", "y", "vss", src, "p", out["tg"]),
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



def st(**sizes) -> dict:
    """A stage's sizes: every device nfin 1 (rvt) but those given."""
    base = dict(p1=1, p2=1, n1=1, p3=1, n2=1, n3=1, p4=1, n4=1, n5=1)
    base.update(sizes)
    return base


# The delay sweep (--delay): d, the ripple delay from ck's launching edge to fb's rise, at
# ss_0p665_100c with the wire loads doubled, through the characterisation's aligned start
# (benches/blocks/div16_char.py start_count: phbuf drive, the loop's fb/fbb loads).  Stage 1's
# clocked devices (p2 p3 n3 n4) stay at nfin 1 rvt in every candidate: they are ck's load on
# the phase bus, which dco_core's dummies on q1..q7 match.  fb's rising edge comes down the
# ripple: at the wrap every q rises, each stage's s(k)b falling through n2 and n3 and q(k)
# rising through p4, so those are the devices sized; n4 n5 (q falling) and the p-latch p1 p2
# n1 (half a stage period to settle) stay at one fin, as they load q and s(k)b.
# the slvt ripple (n2 n3 p4 of every stage; stage 1's n3 is a ck gate and keeps one fin) that
# every candidate from x2slvt on shares, and its slvt output pair
_S1 = dict(n2=(2, "slvt"), n3=(1, "slvt"), p4=(2, "slvt"))
_S23 = dict(n2=(2, "slvt"), n3=(2, "slvt"), p4=(2, "slvt"))
_OUT = dict(o1=(2, "slvt"), o2=(4, "slvt"), tg=(2, "slvt"), k=(2, "slvt"))
_ONE = dict(n2=(1, "slvt"), n3=(1, "slvt"), p4=(1, "slvt"))


def _slvt(out: dict, st4: dict | None = None) -> tuple:
    """A candidate on the slvt ripple: stages 1 to 3 as _S1, _S23, _S23, then `out` (the output
    pair and its delay), and stage 4's own sizes where given."""
    cand = (st(**_S1), st(**_S23), st(**_S23), out)
    return cand + (st(**st4),) if st4 is not None else cand


def _delay(pre, pre_cap=None) -> tuple:
    """The slvt ripple with the slvt output pair behind the delay chain `pre` (inverters,
    (fins, flavour) each), a gate capacitor of pre_cap[i] fins on inverter i's output, and
    stage 4's n2 at two rvt fins (slvt there droops its floating node in the park)."""
    out = dict(_OUT, pre=pre, **({"pre_cap": pre_cap} if pre_cap else {}))
    return _slvt(out, dict(n2=2, n3=(2, "slvt"), p4=(2, "slvt")) if pre_cap else None)


DELAY_CANDIDATES = {
    "min": CANDIDATES["min"],
    "out": (st(), st(), st(), dict(o1=2, o2=4, tg=2, k=2)),
    "x2": (st(n2=2, p4=2), st(n2=2, n3=2, p4=2), st(n2=2, n3=2, p4=2),
           dict(o1=2, o2=4, tg=2, k=2)),
    "x3": (st(n2=2, p4=3), st(n2=2, n3=2, p4=3), st(n2=2, n3=2, p4=3),
           dict(o1=2, o2=4, tg=2, k=2)),
    "x3n3": (st(n2=2, p4=3), st(n2=3, n3=3, p4=3), st(n2=3, n3=3, p4=3),
             dict(o1=2, o2=4, tg=2, k=2)),
    "x2lvt": (st(n2=(2, "lvt"), n3=(1, "lvt"), p4=(2, "lvt")),
              st(n2=(2, "lvt"), n3=(2, "lvt"), p4=(2, "lvt")),
              st(n2=(2, "lvt"), n3=(2, "lvt"), p4=(2, "lvt")),
              dict(o1=2, o2=4, tg=2, k=2)),
    "x2slvt": _slvt(dict(o1=2, o2=4, tg=2, k=2)),
    "p2": _delay([(1, "slvt"), (2, "slvt")]),
    "p4": _delay([(1, "slvt")] * 3 + [(2, "slvt")]),
    "p6": _delay([(1, "slvt")] * 5 + [(2, "slvt")]),
    "p8": _delay([(1, "slvt")] * 7 + [(2, "slvt")]),
    "f4": _delay([(1, "slvt"), (4, "slvt")] * 2),
    "f6": _delay([(1, "slvt"), (4, "slvt")] * 3),
    "c8": _delay([(1, "slvt"), (2, "slvt")], {0: 8}),
    "c16": _delay([(1, "slvt"), (2, "slvt")], {0: 16}),
    "c32": _delay([(1, "slvt"), (2, "slvt")], {0: 32}),
    "c44": _delay([(1, "slvt"), (2, "slvt")], {0: 44}),
    "c2x16": _delay([(1, "slvt"), (2, "slvt")] * 2, {0: 16, 2: 16}),
    "c12": _delay([(1, "slvt"), (2, "slvt")], {0: 12}),
    # for the loop bench's start aim at +20 ps less its start bias (the divider's design notes,
    # "Delay"):
    # c44 without its delay (q4 straight into the output pair; stage 4's n2 kept rvt, the hold
    # of its floating node in the park), and ways to slow that ripple without a delay stage:
    # lvt on the rising path (every stage, stages 2 and 3, the output pmos p4 alone) and the
    # output pair's first inverter and gate at one fin driving larger output inverters
    "nopad": _slvt(dict(_OUT), dict(n2=2, n3=(2, "slvt"), p4=(2, "slvt"))),
    "nlvt": (st(n2=(2, "lvt"), n3=(1, "lvt"), p4=(2, "lvt")),
             st(n2=(2, "lvt"), n3=(2, "lvt"), p4=(2, "lvt")),
             st(n2=(2, "lvt"), n3=(2, "lvt"), p4=(2, "lvt")), dict(_OUT),
             st(n2=2, n3=(2, "lvt"), p4=(2, "lvt"))),
    "nlvt23": (st(**_S1), st(n2=(2, "lvt"), n3=(2, "lvt"), p4=(2, "lvt")),
               st(n2=(2, "lvt"), n3=(2, "lvt"), p4=(2, "lvt")), dict(_OUT),
               st(n2=2, n3=(2, "lvt"), p4=(2, "lvt"))),
    "np4lvt": (st(**dict(_S1, p4=(2, "lvt"))), st(**dict(_S23, p4=(2, "lvt"))),
               st(**dict(_S23, p4=(2, "lvt"))), dict(_OUT),
               st(n2=2, n3=(2, "slvt"), p4=(2, "lvt"))),
    "no1": _slvt(dict(_OUT, o1=(1, "slvt"), tg=(1, "slvt")),
                 dict(n2=2, n3=(2, "slvt"), p4=(2, "slvt"))),
    "oB": _slvt(dict(o1=(1, "slvt"), o2=(8, "slvt"), tg=(1, "slvt"), k=(2, "slvt")),
                dict(n2=2, n3=(2, "slvt"), p4=(2, "slvt"))),
    "oE": _slvt(dict(o1=(1, "slvt"), o2=(16, "slvt"), tg=(1, "slvt"), k=(4, "slvt")),
                dict(n2=2, n3=(2, "slvt"), p4=(2, "slvt"))),
    "s1": (st(**_ONE), st(**_ONE), st(**_ONE), dict(o1=(1, "slvt"), o2=(2, "slvt"), tg=1, k=1)),
    "s1o": (st(**_ONE), st(**_ONE), st(**_ONE), dict(o1=2, o2=4, tg=2, k=2)),
}


def delay_sweep(names, corners, wires_list) -> list[dict]:
    """Run the characterisation's aligned start for each candidate, corner and wire scale; print
    d, its parts, the start count and the power of each."""
    import div16_char

    def one(job):
        name, corner, w = job
        cand = DELAY_CANDIDATES[name]
        cell = div16_text(*cand[:4], name="div16", st4=cand[4] if len(cand) > 4 else None)
        spice.set_wires(w)
        r = div16_char.start_count(corner, cell=cell, base=f"size_div16/{name}", quiet=True,
                                   figure=f"start_count_{name}_{corner.split('_')[0]}_w{w:g}")
        return dict(name=name, corner=corner, wires=w, **r)

    jobs_list = [(n, c, w) for n in names for w in wires_list for c in corners]
    # spice.set_wires and SIGNOFF_CORNER are process-wide, so the points run one after another
    # (two script runs side by side for two at once)
    out = [one(j) for j in jobs_list]
    for r in out:
        parts = " ".join(f"{k} {v * 1e12:.1f}" for k, v in r["parts"])
        print(f"{r['name']:7s} {r['corner']:14s} w{r['wires']:g}: d {r['delay_s'] * 1e12:6.1f} ps "
              f"(count {r['count']}, power {r['power_w'] * 1e6:.2f} uW, {r['cpu_s']:.0f} s CPU): "
              f"{parts}", flush=True)
    return out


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
    ap.add_argument("--delay", nargs="+", metavar="NAME",
                    help="the delay sweep: these DELAY_CANDIDATES ('all' for every one)")
    ap.add_argument("--corners", nargs="+", default=["ss_0p665_100c"])
    ap.add_argument("--wires", nargs="+", type=float, default=[2.0])
    args = ap.parse_args()
    if args.delay:
        names = list(DELAY_CANDIDATES) if args.delay == ["all"] else args.delay
        delay_sweep(names, args.corners, args.wires)
        return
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
