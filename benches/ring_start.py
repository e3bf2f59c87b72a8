"""Design-time study (not a sign-off bench): does Asrota's ring DCO start from a common-mode
state?

Seen single-ended, the ring (circuits/dco_ring.sp) is one loop of eight inverters,
p0 -> p5 -> p2 -> p7 -> p4 -> p1 -> p6 -> p3 -> p0, an even loop: besides the differential
oscillation it has the static solution p(k) = p(k + 4) for every k, with p0 = p2 = p4 = p6 = x
and p1 = p3 = p5 = p7 = not x (both rails of every stage equal, the next stage's common mode
inverted: the state the cited dissertation's Section 3.2.1 warns of).  Only the cross-coupled
keepers (nfin 1 against the main inverters' nfin 6) oppose it.

Each case runs the DCO core with its loads as the DCO bench builds it (benches/dco_deck.py:
phase multiplexer on the bus with q0 selected, div16 on q0, the clk_4g outbuf into 5 fF;
code sources through 1 kOhm * rscale; switch nodes at the level of their code), at the corner
given, and starts it
  cm0, cm1      from .ic p(k) = p(k + 4) (x = 0 or 1; q(k) = not p(k); the stages' enable
                nodes and tristate nodes at their en-high levels), en high from t = 0
  park          the normal start for comparison: parked (en low), en rising at 150 ps (also
                at bands 0 and 127: park_b0, park_b127); park and restart cases run twelve
                prior periods after the (re)start, at least 5 ns
  ramp          supply ramp 0 to vdd in RAMP_S (ramp_r<N>: N ns, --ramps) with en tied to
                the ramping supply, every node from 0 V, codes and selects as DC sources;
                t_leave counts from the ramp's start and the supply there is recorded
  restart       from cm0, en pulsed low from RESTART_LOW to RESTART_HIGH (the sequencer's
                restart: park, then start)
  dip_v<mV>_w<ps>  the ring started as in park, then at T_DIP the supply falls in DIP_EDGE
                to <mV>, stays <ps> and comes back in DIP_EDGE (--dips); judged from its
                return (t_leave is then 0 unless the dip left it in the common mode)
  *_k<N>        what-if (--keepers): the same case with the stage's keepers at nfin N, the
                netlist changed in this study's deck only
at band 64 fine 16 (a middle code), the cm0 case also at bands 0 and 127 (fine 16) and with
the fixed-seed mismatch draws 1..5 (every transistor of the deck its offset, sigma sigvt;
parents inline: benches/dco_deck.py mismatch).  div16's reset is released 50 ps after en is
high (ramp: 50 ps after the ramp), so its fb edges show when the sequencer would see the first
feedback edge.

Per case it writes the waveforms, the deck and its log to build/ring_start/<corner>/<case>/,
all cases' results to build/ring_start/<corner>.json, and prints a short table:
  state      osc (every stage swings differentially over vdd in the last 1 ns), latched_cm
             (every stage's two rails within 0.3 vdd of each other at the end, no swing), or
             other
  t_leave    first time after en is high that some stage's |p(k) - p(k+4)| exceeds vdd / 2
             (cm cases: leaving the common mode)
  t_osc      first q1 rising edge of the regular train that lasts to the end (every later
             interval within 0.8 to 1.25 of the final period), from en high
  t_fb       first fb rising edge (fb crossing fbb) from 100 ps after en high on (div16's
             reset released and settled), from en high
  f_ghz      frequency over the last five q1 periods
  cost       ngspice rusage: transient time points, analysis seconds
Usage: python3 benches/ring_start.py --corner tt_0p70_25c [--cases cm0,park,...|none]
       [--ramps 20,100] [--ramp-seeds 2] [--dips v0_w500] [--keepers 2,3,4,6]
At most two ngspice runs side by side, at nice 10.  The deck is the DCO bench's
(benches/dco_deck.py); the loop's block measurements (benches/asrota_bench/blocks.py) also hang
the detector's inputs on fb, which does not bear on whether the ring starts.  What the runs
showed, and what the design needs: docs/failures/dco-ring-latched-start.md.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

import dco_deck
from asrota_bench import spice
from asrota_bench.measure import edges

OUT = spice.ROOT / "build" / "ring_start"
T_STOP_ON = 5e-9          # simulated time with en high
T_EN_PARK = 150e-12       # park case: en rises here (as the DCO bench)
RAMP_S = 2e-9             # ramp case: supply ramp time
RESTART_LOW, RESTART_HIGH = 1.0e-9, 2.0e-9
T_DIP, DIP_EDGE = 2.0e-9, 100e-12   # dip cases: the supply starts to fall, its edges
MID_BAND, FINE = 64, 16
SEEDS = (1, 2, 3, 4, 5)
WORKERS = 2
NICE = 10
PRIOR = {"tt": 1.0, "ss": 1.45, "ff": 0.75}
PHASES = tuple(f"q{k}" for k in range(8))
RING = tuple(f"xcore.p{k}" for k in range(8))
NODES = PHASES + RING + ("fb", "fbb", "en")
NAMES = list(PHASES) + [f"p{k}" for k in range(8)] + ["fb", "fbb", "en"]


def t_step(band: int, process: str) -> float:
    """50 steps of the prior period of the band (the DCO bench's prior), at most 5 ps."""
    period = PRIOR.get(process, 1.45) * (120e-12 + 2.6e-12 * band)
    return min(5e-12, period / 50)


def cm_ic(x: int) -> list[str]:
    """.ic lines of the common-mode state: p(k) = x for even k, not x for odd k (so
    p(k) = p(k + 4)); q(k) = not p(k); stage enables and tristate nodes at en high."""
    lv = lambda b: "{vdd}" if b else "0"   # noqa: E731
    p = [x if k % 2 == 0 else 1 - x for k in range(8)]
    ring = " ".join(f"v(xcore.p{k})={lv(p[k])}" for k in range(8))
    bus = " ".join(f"v(q{k})={lv(1 - p[k])}" for k in range(8))
    st = []
    for k in range(4):
        s = f"xcore.xring.xs{k}."
        st.append(f"v({s}enb)=0 v({s}xpn)={{vdd}} v({s}xpp)={{vdd}} v({s}xnn)=0 v({s}xnp)=0")
    return [f".ic {ring}", f".ic {bus}", ".ic v(en)={vdd}"] + [f".ic {s}" for s in st]


KEEPER = re.compile(r"^(N[PN]k_[np]\s.*\bnfin=)1(\s.*)$", re.M)


def with_keepers(netlist: str, nfin: int) -> str:
    """What-if only (the deck of this study, never circuits/): the stage's four keeper devices
    NPk_n, NNk_n, NPk_p, NNk_p at nfin instead of 1, junction areas scaled with the fins."""
    out, n = [], 0
    for line in netlist.splitlines():
        m = KEEPER.match(line)
        if m:
            n += 1
            line = m.group(1) + str(nfin) + m.group(2)
            for k in ("adej", "asej"):
                line = re.sub(rf"\b{k}=\S+", f"{k}={nfin * 1.458e-15:.5g}", line)
            for k in ("pdej", "psej"):
                line = re.sub(rf"\b{k}=\S+", f"{k}={nfin * 1.08e-7:.5g}", line)
        out.append(line)
    if n != 4:
        raise spice.SimError(f"found {n} keeper devices in dco_stage, not 4")
    return "\n".join(out) + "\n"


def dip_of(case: str) -> tuple[float, float]:
    """Supply dip of a dip case: dip_v<mV>_w<ps> (the supply's low level and its time there)."""
    m = re.search(r"_v(\d+)_w(\d+)", case)
    if not m:
        raise ValueError(f"dip case {case} needs _v<mV>_w<ps>")
    return float(m.group(1)) * 1e-3, float(m.group(2)) * 1e-12


def dip_end(case: str) -> float:
    return T_DIP + 2 * DIP_EDGE + dip_of(case)[1]


def ramp_time(case: str) -> float:
    """Supply ramp time of a ramp case: _r<N> in the name gives N ns, else RAMP_S."""
    m = re.search(r"_r(\d+)", case)
    return float(m.group(1)) * 1e-9 if m else RAMP_S


def build(case: str, band: int, seed: int | None, process: str, netlist: str,
          nominal: str) -> tuple[str, float]:
    """The deck of one case and the time en is (first) high.  A case name ending in _k<N>
    gives the keepers nfin N (what-if, with_keepers)."""
    header = spice.header_text(seed=seed)
    kind = case.split("_")[0]
    ramp = ramp_time(case)
    mk = re.search(r"_k(\d+)$", case)
    if mk:
        netlist = with_keepers(netlist, int(mk.group(1)))
        nominal = spice.merge_parallel(netlist)
    t_on = {"park": T_EN_PARK, "ramp": ramp, "dip": T_EN_PARK}.get(kind, 0.0)
    t_rst = t_on + 50e-12          # div16's reset released (dco_deck: rstb rises at t_en)
    t_stop = t_on + T_STOP_ON
    if kind == "dip":
        t_stop = dip_end(case) + T_STOP_ON
    if kind in ("park", "restart"):
        # up to twelve prior periods after the (re)start: the first fb edge comes after
        # about nine
        t0 = RESTART_HIGH if kind == "restart" else t_on
        period = PRIOR.get(process, 1.45) * (120e-12 + 2.6e-12 * band)
        t_stop = t0 + max(T_STOP_ON, 12 * period)
    deck = dco_deck.deck(header, netlist if seed else nominal, dco_deck.parents_inline(),
                         [(0.0, band, FINE, 0)], t_stop, t_step(band, process), nodes=NODES,
                         t_en=t_rst if kind not in ("park", "dip") else T_EN_PARK,
                         with_mismatch=seed is not None)
    lines = deck.splitlines()
    ven = [i for i, ln in enumerate(lines) if ln.startswith("Ven ")]
    ric = [i for i, ln in enumerate(lines) if ln.startswith((".ic v(xcore.p0)", ".ic v(q0)"))]
    if len(ven) != 1 or len(ric) != 2:
        raise spice.SimError("the DCO deck's en source or ring .ic lines were not found")
    if kind in ("cm0", "cm1", "restart"):
        x = 1 if kind == "cm1" else 0
        if kind == "restart":
            a, b = RESTART_LOW, RESTART_HIGH
            lines[ven[0]] = (f"Ven s_en 0 PWL(0 {{vdd}} {a:.6g} {{vdd}} {a + 20e-12:.6g} 0 "
                             f"{b:.6g} 0 {b + 20e-12:.6g} {{vdd}})")
        else:
            lines[ven[0]] = "Ven s_en 0 {vdd}"
        ic = cm_ic(x)
        lines[ric[0]:ric[1] + 1] = ic
    elif kind == "ramp":
        lines[ven[0]] = f"Ven s_en 0 PWL(0 0 {ramp:.6g} {{vdd}})"
        lines = [ln for ln in lines if not ln.startswith(".ic ")]
        k = [i for i, ln in enumerate(lines) if ln.startswith("Vdd vdd 0 ")]
        if len(k) != 1:
            raise spice.SimError("the DCO deck's supply line was not found")
        lines[k[0]] = f"Vdd vdd 0 PWL(0 0 {ramp:.6g} {{vdd}})"
    elif kind == "dip":
        v_dip, w_dip = dip_of(case)
        k = [i for i, ln in enumerate(lines) if ln.startswith("Vdd vdd 0 ")]
        if len(k) != 1:
            raise spice.SimError("the DCO deck's supply line was not found")
        a = T_DIP
        lines[k[0]] = (f"Vdd vdd 0 PWL(0 {{vdd}} {a:.6g} {{vdd}} {a + DIP_EDGE:.6g} {v_dip:.6g} "
                       f"{a + DIP_EDGE + w_dip:.6g} {v_dip:.6g} "
                       f"{a + 2 * DIP_EDGE + w_dip:.6g} {{vdd}})")
    elif kind != "park":
        raise ValueError(f"unknown case {case}")
    return "\n".join(lines) + "\n", t_on


def first_regular(e: np.ndarray, lo=0.8, hi=1.25):
    """First edge of the train of rising edges that stays regular to the end, and the final
    period (median of the last five intervals).  None, None with fewer than six edges."""
    if e.size < 6:
        return None, None
    p = float(np.median(np.diff(e[-6:])))
    d = np.diff(e)
    i = e.size - 1
    while i > 0 and lo * p <= d[i - 1] <= hi * p:
        i -= 1
    return float(e[i]), p


def judge(w: dict, vdd: float, t_on: float, t_end: float, t_from: float | None = None,
          ramp: float | None = None) -> dict:
    """t_from: where t_leave counts from (default t_on); ramp: the supply ramp time, to give
    the supply at t_leave."""
    t = w["time"]
    diff = np.array([w[f"p{k}"] - w[f"p{k + 4}"] for k in range(4)])
    t_from = t_on if t_from is None else t_from
    after = t >= t_from
    big = np.nonzero(after & (np.abs(diff).max(axis=0) > vdd / 2))[0]
    t_leave = float(t[big[0]] - t_from) if big.size else None
    v_leave = None
    if ramp and big.size:
        v_leave = vdd * min(1.0, float(t[big[0]]) / ramp)
    last = t >= t_end - 1e-9
    swing = np.ptp(diff[:, last], axis=1)
    end_sep = np.abs(diff[:, -1])
    if np.all(swing > vdd):
        state = "osc"
    elif np.all(end_sep < 0.3 * vdd) and np.all(swing < 0.1 * vdd):
        state = "latched_cm"
    else:
        state = "other"
    e = edges(t, w["q1"], vdd / 2, True)
    e = e[e > t_on]
    t0, per = first_regular(e)
    fb = edges(t, w["fb"] - w["fbb"], 0.0, True)
    fb = fb[fb > t_on + 100e-12]      # after div16's reset is released and has settled
    return {"state": state, "t_leave_s": t_leave, "vdd_at_leave_v": v_leave,
            "t_osc_s": None if (t0 is None or state != "osc") else t0 - t_on,
            "t_fb_s": float(fb[0] - t_on) if fb.size else None, "fb_edges": int(fb.size),
            "f_hz": None if (per is None or state != "osc") else 1.0 / per,
            "end_levels_v": {f"p{k}": float(w[f"p{k}"][-1]) for k in range(8)},
            "swing_v": swing.tolist()}


def cost(log: Path) -> dict:
    text = log.read_text(errors="replace")
    c = spice.run_cost(text)
    if c is None:
        raise spice.SimError(f"{log}: no rusage lines")
    return c


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cases", default="", help="the base cases to run (all if not given, "
                    "none with 'none'); --ramps and --keepers add theirs")
    ap.add_argument("--ramps", default="", help="slower supply ramps in ns, e.g. 20: adds "
                    "cases ramp_r<N> (nominal, and --ramp-seeds seeds)")
    ap.add_argument("--ramp-seeds", type=int, default=2, help="mismatch seeds (from 1) of "
                    "each --ramps case")
    ap.add_argument("--dips", default="", help="supply dips on the running ring, e.g. "
                    "v0_w500,v300_w1000: adds cases dip_v<mV>_w<ps>")
    ap.add_argument("--keepers", default="", help="what-if keeper fins, e.g. 2,3,4: adds "
                    "cases cm0_k<N> and park_k<N> at band 64")
    args = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = args.corner
    c = spice.corner()
    vdd = float(c["vdd"])
    netlist = spice.leaf_netlist_text()
    nominal = spice.merge_parallel(netlist)
    cases = {"park": (MID_BAND, None), "cm0": (MID_BAND, None), "cm1": (MID_BAND, None),
             "cm0_b0": (0, None), "cm0_b127": (127, None), "ramp": (MID_BAND, None),
             "restart": (MID_BAND, None)}
    cases.update({f"cm0_s{s}": (MID_BAND, s) for s in SEEDS})
    cases.update({"park_b0": (0, None), "park_b127": (127, None)})
    if args.cases:
        want = [] if args.cases == "none" else args.cases.split(",")
        bad = [k for k in want if k not in cases]
        if bad:
            print(f"unknown cases {bad}", file=sys.stderr)
            return 2
        cases = {k: cases[k] for k in want}
    for r in filter(None, args.ramps.split(",")):
        cases.update({f"ramp_r{r}": (MID_BAND, None)})
        cases.update({f"ramp_r{r}_s{s}": (MID_BAND, s) for s in SEEDS[:args.ramp_seeds]})
    for d in filter(None, args.dips.split(",")):
        cases.update({f"dip_{d}": (MID_BAND, None)})
    for n in filter(None, args.keepers.split(",")):
        cases.update({f"cm0_k{n}": (MID_BAND, None), f"park_k{n}": (MID_BAND, None),
                      f"cm0_b0_k{n}": (0, None), f"cm0_b127_k{n}": (127, None)})
    base = OUT / args.corner
    results = {}
    tasks = []
    for name, (band, seed) in cases.items():
        deck, t_on = build(name, band, seed, c["process"], netlist, nominal)
        folder = base / name

        def task(name=name, deck=deck, t_on=t_on, folder=folder, band=band, seed=seed):
            log = spice.run(deck, folder, needs=["wave.txt"], nice=NICE)
            w = spice.read_wrdata(folder / "wave.txt", NAMES)
            t_judge = {"restart": RESTART_HIGH}.get(name.split("_")[0], t_on)
            if name.startswith("dip"):
                t_judge = dip_end(name)
            is_ramp = name.startswith("ramp")
            r = judge(w, vdd, t_judge, float(w["time"][-1]), t_from=0.0 if is_ramp else None,
                      ramp=ramp_time(name) if is_ramp else None)
            r.update({"band": band, "fine": FINE, "seed": seed, "t_on_s": t_judge,
                      "cost": cost(log)})
            return name, r
        tasks.append(task)
    for name, r in spice.run_many(tasks, workers=WORKERS):
        results[name] = r
    prev = {}
    path = OUT / f"{args.corner}.json"
    if path.exists():
        prev = json.loads(path.read_text())
    prev.update(results)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(prev, indent=1))
    ps = lambda v: "-" if v is None else f"{v * 1e12:.0f}"   # noqa: E731
    print(f"{args.corner}: case  band seed  state  t_leave_ps  t_osc_ps  t_fb_ps  f_ghz  "
          f"points  cpu_s")
    for name, r in results.items():
        f = "-" if r["f_hz"] is None else f"{r['f_hz'] / 1e9:.3f}"
        print(f"  {name:9s} {r['band']:3d} {r['seed'] or '-':>3} {r['state']:10s} "
              f"{ps(r['t_leave_s']):>6} {ps(r['t_osc_s']):>6} {ps(r['t_fb_s']):>6} {f:>6} "
              f"{r['cost']['points']:6.0f} {r['cost']['cpu_s']:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
