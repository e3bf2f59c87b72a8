#!/usr/bin/env python3
"""Design-time characterisation of div16, the TSPC divide-by-16 (make div16-char).

Not a signed-off bench: it prints its figures and notes, and docs/div16.md records them with
the command that made them.

Bench: circuits/div16.sp clocked as in the loop by a phase buffer (circuits/phbuf.sp, on a
supply of its own, its input a pulse source with 20 ps edges standing in for the ring node p0)
into the bus wire load 4x and the clk_4g output buffer (circuits/outbuf.sp into its 5 fF and 8x
wire, as the loop loads q0); rstb from a 1 kohm * rscale source with a 30 ps edge; fb and fbb
loaded as in the loop: the bbpd (circuits/bbpd.sp, with a reference held low so that it stays in
precharge), the loop's 2x wire on each, the logic's input pin (0.5 fF) on fb and its equal dummy
on fbb.  The phase multiplexer's input on q0 is not in the deck.  The divider has its own
supply, so its power is read alone.  --wires N scales every wire load (2: the doubled loads).

Figures:
- f_max_ss_ghz: the highest clock (1 GHz steps from 5 GHz, then 0.25 GHz steps above the last
  good one) at which fb's last two periods are each 16 clock periods within 1 %, at
  ss_0p665_100c.
- at tt_0p70_25c, 4 GHz: fb period, fb duty, skew of fbb's falling edge against fb's rising
  edge and of fbb's rising edge against fb's falling edge, delay from ck's rising edge to fb's
  rising edge, divider power.
- start_count_tt, _ss, _ff (tt_0p70_25c, ss_0p665_100c, ff_0p735_0c): the aligned start as the
  loop makes it.  rstb rises while ck is parked high (the parked ring holds q0 high), ck stays
  high for 4 ns (one reference cycle), then runs at 4 GHz, its first transition a fall.  The
  count is the number of ck rising edges from that start up to and including the one that
  launches fb's first rising edge (8 is the aligned start), that edge found by walking the
  ripple back from fb (ripple_trace: a delay above one ck period is not counted as an edge;
  before this the count took the last ck edge before fb).  Notes give the delay from that ck
  edge to fb, the next fb period, fbb's edge against fb's, and how far each node that floats
  while ck is parked (s1b s2b s3b s4a s4b) moved during the 4 ns.
- start_count_tt_after_run: the same at tt_0p70_25c, with ck running 8 periods while rstb is
  low and parked high 1.3 ns before rstb rises (the reset state is set once ck is high).
- The frequency and 4 GHz points also take the reset with ck parked high (0.1 ns after rstb's
  rise), since the reset state is defined only once ck is high (see the cell's header).
- start_delay_ps_tt, _ss, _ff: d, the delay from the ck rising edge that launches fb's first
  rise (the start count's edge) to that rise, with its parts (ck to q1, q(k) to q(k+1), q4 to
  fb, each between the rising vdd/2 crossings) as notes.
- power_4g_<corner>_uw with --delay: the divider's supply power at 4 GHz in steady state
  (fb's 2nd and 3rd periods after the start) at each corner.
Run: python3 benches/blocks/div16_char.py [--wires N] [--skip-fmax] [--delay]
(--delay: the start count, d and power at the three corners only.)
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
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from asrota_bench import measure, spice  # noqa: E402


# Internal nodes of the divider that float while their stage's clock is high after the
# release (see the cell's header): stage 1-3 precharged nodes (low), stage 4's latch node (low)
# and precharged node (high).
HOLD_NODES = {"s1b": 0, "s2b": 0, "s3b": 0, "s4a": 0, "s4b": 1}
# ck parked high this long after rstb's rise in the frequency and 4 GHz points, so that the
# reset is taken with ck high, as in the loop (the start count itself parks it 4 ns)
T_PARK_SHORT = 0.1e-9
# The ripple path of fb's rising edge: every q rises at the wrap from count 0 to 15
RIPPLE = ["ck", "q1", "q2", "q3", "q4", "fb"]
# the logic's input pin on fb and the IP's equal dummy on fbb (F, times cscale; benches/loop.py)
C_PIN = 0.5e-15


def deck(f_ck: float, trst: float, periods_fb: int = 3, t_park: float | None = None,
         run_in_reset: int = 0, cell: str | None = None) -> str:
    """t_park None: ck runs from t = 0 (the source's first edge at 0).  t_park set: ck is held
    high (parked ring) until t_park after rstb's rise, then the source starts, so that ck's
    first transition is a fall and its first rising edge comes half a period later.
    run_in_reset > 0: ck also runs that many periods from t = 0 while rstb is low, then parks
    high before rstb rises (a reset taken while the ring ran).  cell: a subcircuit named div16
    to use instead of circuits/div16.sp (the sizing sweep's candidates)."""
    tck = 1 / f_ck
    t0 = 0.0 if t_park is None else trst + t_park
    ck_src = f"Vck cks {'ckm' if run_in_reset else '0'} PULSE(0 {{vdd}} {t0:.6g} 20p 20p " \
             f"{tck / 2 - 20e-12:.6g} {tck:.6g})"
    if run_in_reset:
        # a second pulse source in series with the first, its pulse count (NP) limited
        ck_src += (f"\nVck0 ckm 0 PULSE(0 {{vdd}} 0 20p 20p {tck / 2 - 20e-12:.6g} {tck:.6g} "
                   f"{run_in_reset})")
    # the ripple's q nodes and the output's middle node, for d's parts
    probes = " ".join(f"v(xd.{n})" for n in [*HOLD_NODES, *RIPPLE[1:5]])
    tstop = (trst if t_park is None else t0) + periods_fb * 16 * tck + 4 * tck
    cell_text = cell if cell is not None else (ROOT / 'circuits' / 'div16.sp').read_text()
    return f"""* div16 characterisation point, ck {f_ck / 1e9:g} GHz
{spice.header_text()}
{cell_text}
{(ROOT / 'circuits' / 'bbpd.sp').read_text()}
{(ROOT / 'circuits' / 'phbuf.sp').read_text()}
{(ROOT / 'circuits' / 'outbuf.sp').read_text()}
Vdd vdd 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vss vss 0 0
* q0 as in the loop: a phase buffer on its own supply (its input cks, standing in for the ring
* node p0: cks low holds ck high, as the parked ring holds q0), the bus wire 4x, and the clk_4g
* output buffer into its 5 fF and 8x wire
{ck_src}
Xpb cks ck vdda vss phbuf
Cbus ck vss {{4*wires*cwire*cscale}}
Xob4g ck clk_4g vdda vss outbuf
Cl_clk_4g clk_4g vss {{5f*cscale}}
Cw_clk_4g clk_4g vss {{8*wires*cwire*cscale}}
* rstb: 1 kohm source, 30 ps edge
Vrs rsts 0 PWL(0 0 {trst:.6g} 0 {trst + 30e-12:.6g} {{vdd}})
Rrs rsts rstb {{1k*rscale}}
Cw_rstb rstb vss {{wires*cwire*cscale}}
Xd ck rstb fb fbb vdd vss div16
* next stage as in the loop: the detector, held in precharge (ref low), on the drivers' supply;
* the loop's 2x wire on fb and fbb, the logic's pin on fb and the equal dummy on fbb
Xpd vss fb fbb up upb vdda vss bbpd
Cw_fb_loop fb vss {{2*wires*cwire*cscale}}
Cw_fbb_loop fbb vss {{2*wires*cwire*cscale}}
Cpin_fb fb vss {{{C_PIN:g}*cscale}}
Cdum_fbb fbb vss {{{C_PIN:g}*cscale}}
.tran 1p {tstop:.6g} 0 2p
.option method=trap
* the operating point's guess: ck high (the parked state; at ff_0p735_0c the point failed to
* converge without it once the phase buffer drove ck)
.nodeset v(ck)={float(spice.corner()["vdd"]):g} v(cks)=0
.control
set wr_singlescale
run
meas tran iavg avg i(Vdd) from={t0 + trst + 16 * tck:.6g} to={t0 + trst + 3 * 16 * tck:.6g}
wrdata out.txt v(ck) v(fb) v(fbb) v(rstb) {probes} i(Vdd)
.endc
.end
"""


def run_point(tag: str, f_ck: float, trst: float = 0.3e-9, periods_fb: int = 3,
              t_park: float | None = None, run_in_reset: int = 0, cell: str | None = None,
              base: str = "div16_char"):
    folder = spice.run_folder(f"{base}/w{spice.wires():g}/{tag}")
    t0 = time.time()
    log = spice.run(deck(f_ck, trst, periods_fb, t_park, run_in_reset, cell), folder,
                    needs=["out.txt"])
    d = spice.read_wrdata(folder / "out.txt",
                          ["ck", "fb", "fbb", "rstb", *HOLD_NODES, *RIPPLE[1:5], "ivdd"])
    d["run_s"] = time.time() - t0
    # the run's CPU seconds from the record spice.run writes beside its log
    d["cpu_s"] = spice.read_cpu_record(folder / f"deck{spice.CPU_SUFFIX}")["cpu_s"]
    return d, log


def supply_power(t, i_vdd, vdd: float, t_a: float, t_b: float) -> float:
    """Mean power drawn from a supply of vdd between t_a and t_b, from its source's current
    i_vdd (ngspice's sign: negative while the source delivers), by trapezoidal integration.
    Raises MeasureError on an empty or reversed window."""
    if not t_b > t_a:
        raise measure.MeasureError(f"power window {t_a:g} to {t_b:g} is empty or reversed")
    w = (t >= t_a) & (t <= t_b)
    if np.count_nonzero(w) < 2:
        raise measure.MeasureError("fewer than two samples in the power window")
    tw, iw = t[w], i_vdd[w]
    return float(-np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]) * vdd)


def ripple_trace(t, d: dict, vdd: float, fb_rise: float) -> tuple[float, list[tuple[str, float]]]:
    """The ck rising edge that launched the fb rise at fb_rise, found by walking the ripple back
    (fb <- q4 <- q3 <- q2 <- q1 <- ck, each node's last rising vdd/2 crossing before the
    next one's), and d's parts along it: [("ck->q1", s), ..., ("q4->fb", s)], summing to
    fb_rise - launch.  Walking back keeps the causal edge when d exceeds a ck period (the last
    ck edge before fb is then a later one).  Raises MeasureError if a node has no rise before
    the next one's."""
    times = [fb_rise]
    for node in reversed(RIPPLE[:-1]):
        e = measure.edges(t, d[node], vdd / 2, True)
        e = e[e < times[0]]
        if not e.size:
            raise measure.MeasureError(f"{node} has no rising edge before the ripple's next node")
        times.insert(0, float(e[-1]))
    parts = [(f"{a}->{b}", tb - ta) for a, b, ta, tb in
             zip(RIPPLE[:-1], RIPPLE[1:], times[:-1], times[1:])]
    return times[0], parts


def start_count(corner: str, f_ck: float = 4e9, t_park: float = 4e-9, run_in_reset: int = 0,
                figure: str | None = None, cell: str | None = None, base: str = "div16_char",
                delay_figure: str | None = None, quiet: bool = False) -> dict:
    """The aligned start: rstb rises with ck parked high, ck stays high for t_park, then runs.
    Prints the count (ck rising edges from the start up to and including the one that launches
    fb's first rising edge), the fb period after it, and how far each floating node moved
    while ck was parked; returns {"count", "delay_s" (d), "parts" (ripple_parts), "power_w"
    (steady state, fb's 2nd period after the start), "cpu_s"}.  run_in_reset: ck periods run
    while rstb is low (from t = 0, ending 1.3 ns before rstb rises at 4 GHz), before it parks.
    delay_figure: also print d (ps) as that figure.  quiet: no notes on the floating nodes."""
    os.environ["SIGNOFF_CORNER"] = corner
    vdd = float(spice.corner()["vdd"])
    trst = 0.3e-9 + run_in_reset / f_ck + (1e-9 if run_in_reset else 0)
    d, log = run_point(f"start_{corner}{'_run' if run_in_reset else ''}", f_ck, trst=trst,
                       periods_fb=2, t_park=t_park, run_in_reset=run_in_reset, cell=cell,
                       base=base)
    t = d["time"]
    rs = measure.edges(t, d["rstb"], vdd / 2, True)[0]
    ck_r = measure.edges(t, d["ck"], vdd / 2, True)
    ck_f = measure.edges(t, d["ck"], vdd / 2, False)
    fr = measure.edges(t, d["fb"], vdd / 2, True)
    bf = measure.edges(t, d["fbb"], vdd / 2, False)
    start = ck_f[ck_f > rs][0]
    if fr.size and fr[0] < start:
        raise measure.MeasureError(f"{corner}: fb rose while ck was parked")
    if fr.size < 2:
        raise measure.MeasureError(f"{corner}: fb rose {fr.size} times after the start, not 2")
    launch, parts = ripple_trace(t, d, vdd, fr[0])
    n = int(np.sum((ck_r > start) & (ck_r <= launch)))
    spice.note(f"{corner}: ck parked high {(start - rs) * 1e9:.2f} ns after rstb; fb's first "
               f"rise {(fr[0] - launch) * 1e12:.0f} ps after ck rising edge number {n}, "
               f"{(fr[0] - start) * 1e12:.0f} ps after ck's first fall; next fb period "
               f"{(fr[1] - fr[0]) * f_ck:.2f} ck periods; fbb fell "
               f"{(bf[np.argmin(np.abs(bf - fr[0]))] - fr[0]) * 1e12:+.1f} ps from fb's first rise "
               f"({d['run_s']:.0f} s)")
    spice.note(f"{corner}: d {(fr[0] - launch) * 1e12:.1f} ps = " + " + ".join(
        f"{name} {x * 1e12:.1f}" for name, x in parts))
    # steady-state power: over fb's period after its first rise (the deck's iavg window is
    # set for the short park); i(Vdd) is the divider's supply alone
    power = supply_power(t, d["ivdd"], vdd, fr[0], fr[1])
    win = (t > rs + 0.1e-9) & (t < start - 0.02e-9)   # after the release has settled
    for node, level in ([] if quiet else HOLD_NODES.items()):
        v = d[node][win]
        far = np.max(v) if level == 0 else vdd - np.min(v)   # towards the other rail
        spice.note(f"{corner}: {node} (floating {'low' if level == 0 else 'high'} while ck is "
                   f"parked) went from {v[0] * 1e3:.1f} to {v[-1] * 1e3:.1f} mV; its farthest "
                   f"from its rail towards the other: {far * 1e3:.1f} mV")
    spice.emit(figure or f"start_count_{corner.split('_')[0]}", n)
    if delay_figure:
        spice.emit(delay_figure, (fr[0] - launch) * 1e12)
    return {"count": n, "delay_s": float(fr[0] - launch), "parts": parts, "power_w": power,
            "cpu_s": d["cpu_s"]}


def divides(d, vdd, f_ck) -> bool:
    e = measure.edges(d["time"], d["fb"], vdd / 2, True)
    return e.size >= 3 and bool(np.all(np.abs(np.diff(e[-3:]) * f_ck - 16) < 0.16))


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--skip-fmax", action="store_true")
    ap.add_argument("--delay", action="store_true",
                    help="only the start count, d and power at the three corners")
    spice.add_wires_option(ap, required=False)
    args = ap.parse_args()
    spice.set_wires(args.wires)
    try:
        # the aligned start: count 8 at every corner, with d and the steady power
        cpu = 0.0
        for corner in ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c"):
            tag = corner.split("_")[0]
            r = start_count(corner, delay_figure=f"start_delay_ps_{tag}")
            cpu += r["cpu_s"]
            if args.delay:
                spice.emit(f"power_4g_{tag}_uw", r["power_w"] * 1e6)
        if args.delay:
            spice.note(f"wires {spice.wires():g}: ngspice CPU {cpu:.0f} s")
            return
        # a reset taken while ck ran (8 periods at 4 GHz), then parked before the release
        start_count("tt_0p70_25c", run_in_reset=8, figure="start_count_tt_after_run")

        if not args.skip_fmax:
            os.environ["SIGNOFF_CORNER"] = "ss_0p665_100c"
            vdd = float(spice.corner()["vdd"])
            good = None
            for f in [5e9, 6e9, 7e9, 8e9, 9e9, 10e9, 11e9, 12e9, 13e9]:
                d, _ = run_point(f"ss_{f / 1e9:g}", f, t_park=T_PARK_SHORT)
                ok = divides(d, vdd, f)
                spice.note(f"ss_0p665_100c, ck {f / 1e9:g} GHz: divides by 16: {ok}")
                if not ok:
                    break
                good = f
            if good is not None:
                for f in good + np.array([0.25e9, 0.5e9, 0.75e9]):
                    d, _ = run_point(f"ss_{f / 1e9:g}", f, t_park=T_PARK_SHORT)
                    ok = divides(d, vdd, f)
                    spice.note(f"ss_0p665_100c, ck {f / 1e9:g} GHz: divides by 16: {ok}")
                    if not ok:
                        break
                    good = f
            spice.emit("f_max_ss_ghz", good / 1e9 if good else None)

        os.environ["SIGNOFF_CORNER"] = "tt_0p70_25c"
        vdd = float(spice.corner()["vdd"])
        f = 4e9
        d, log = run_point("tt_4g", f, t_park=T_PARK_SHORT)
        t = d["time"]
        fr = measure.edges(t, d["fb"], vdd / 2, True)
        ff = measure.edges(t, d["fb"], vdd / 2, False)
        br = measure.edges(t, d["fbb"], vdd / 2, True)
        bf = measure.edges(t, d["fbb"], vdd / 2, False)
        ck = measure.edges(t, d["ck"], vdd / 2, True)
        if fr.size < 3 or ff.size < 2 or bf.size < 3 or br.size < 2:
            raise measure.MeasureError("too few fb/fbb edges at tt, 4 GHz")
        per = float(np.mean(np.diff(fr[1:])))
        spice.emit("fb_period_ns", per * 1e9)
        hi = ff[ff > fr[1]][0] - fr[1]
        spice.emit("fb_duty_pct", 100 * hi / per)
        spice.emit("skew_rise_ps", float((bf[np.argmin(np.abs(bf - fr[-1]))] - fr[-1]) * 1e12))
        spice.emit("skew_fall_ps", float((br[np.argmin(np.abs(br - ff[-1]))] - ff[-1]) * 1e12))
        ck_before = ck[ck < fr[-1]][-1]
        spice.emit("ck_to_fb_ps", float((fr[-1] - ck_before) * 1e12))
        i = spice.read_meas(log, ["iavg"])["iavg"]
        spice.emit("power_4g_tt_uw", -i * vdd * 1e6)
    except (spice.SimError, measure.MeasureError) as err:
        spice.fail(str(err))


if __name__ == "__main__":
    main()
