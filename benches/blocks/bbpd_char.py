#!/usr/bin/env python3
"""Design-time characterisation of bbpd, the StrongARM bang-bang detector (make bbpd-char).

Not a signed-off bench: it prints its figures and notes, and docs/bbpd.md records them with
the command that made them.

Bench (one deck a point): the reference comes from a pulse source with 30 ps edges through
1 kohm * rscale into the real refbuf (circuits/refbuf.sp), whose output `ref` drives the bbpd and
the logic's clock pin (0.5 fF * cscale plus a wire load).  fb and fbb come from two pulse
sources (20 ps edges, through 1 kohm * rscale) into two inverter pairs of div16's output sizes
(nfin 1 then nfin 2) with div16's weak cross-coupled pair (nfin 1) between fb and fbb, so
their edges are real and cross together.  up and upb each carry the logic's input pin (0.5 fF
* cscale, through the co-simulation bridge) plus a wire load.  The bbpd has a supply of its
own (vdd); the drivers and refbuf run on another (vdda), so the bbpd's power is read alone.

Each point runs two reference cycles (250 MHz): the first sets the SR latch to a known state
(fb 150 ps early, up = 0, or 150 ps late, up = 1), the second has fb's edge at the offset under
test.  The decision is up at the reference's falling edge after the test edge, when the logic
takes it.  dt is measured at the detector's pins: the time fb crosses fbb minus the time ref
crosses vdd/2.

Figures per corner (tt_0p70_25c, ss_0p665_100c, ff_0p735_0c):
- offset_ps: dt where the decision flips (bisection to 2 fs), for both prior latch states;
  positive means fb must come that much after ref to read as late.
- clk_to_up_ps: ref at vdd/2 to up at vdd/2, for |dt| = 20 ps (both directions).
- meta_window_ps: span of dt around the flip within which clock-to-up exceeds twice its
  20 ps value; tau_ps: regeneration time constant from the slope of clock-to-up against
  ln|dt - offset|.
- power_uw: bbpd supply power at 250 MHz with the decision toggling every cycle, and with a
  steady decision.
Mismatch (--mismatch): seeds 1..30, every bbpd transistor with delvtrand of sigma sigvt
(spice.with_mismatch, header_text(seed=k)); offset per seed, mean and sigma.

Run: python3 benches/blocks/bbpd_char.py [--corners tt_0p70_25c,...] [--mismatch] [--no-corners]
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from asrota_bench import measure, spice  # noqa: E402
from netgen import dev, inv  # noqa: E402

TREF = 4e-9
T0 = 0.5e-9          # first reference rising edge (source)
TR_REF = 30e-12      # reference source edge
TR_FB = 20e-12       # fb/fbb source edges
PRIOR = 150e-12      # fb offset of the setting cycle
CORNERS = ["tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c"]


# A sizing script may put a candidate cell's text here in place of circuits/<name>.sp.
CELL_OVERRIDE: dict[str, str] = {}


def cell(name: str) -> str:
    if name in CELL_OVERRIDE:
        return CELL_OVERRIDE[name]
    return (ROOT / "circuits" / f"{name}.sp").read_text()


def pulse_pwl(edges, t_edge, v_first):
    """PWL text for a square wave starting at v_first ('0' or '{vdd}') that toggles at each
    time in edges with a linear edge of t_edge."""
    other = {"0": "{vdd}", "{vdd}": "0"}
    pts = ["0", v_first]
    v = v_first
    for t in edges:
        pts += [f"{t:.6g}", v]
        v = other[v]
        pts += [f"{t + t_edge:.6g}", v]
    return "PWL(" + " ".join(pts) + ")"


def deck(dt_src: float, prior_up: bool, seed: int | None = None, pattern=None,
         tmax: str = "2p") -> str:
    """One bench deck.  dt_src: fb source edge minus ref source edge in the test cycle.
    pattern (for power): a list of fb offsets, one for each cycle, instead of prior/test."""
    ref_edges, fb_edges = [], []
    offs = pattern if pattern is not None else [PRIOR if prior_up else -PRIOR, dt_src]
    for k, off in enumerate(offs):
        tr = T0 + k * TREF
        ref_edges += [tr, tr + TREF / 2]
        fb_edges += [tr + off, tr + off + TREF / 2]
    if pattern is None:
        # decision runs end 0.1 ns before the test cycle's reference falling edge, where the
        # logic takes the decision
        tstop = T0 + (len(offs) - 1) * TREF + TREF / 2 - 0.1e-9
    else:
        tstop = T0 + len(offs) * TREF - 0.3e-9
    meas = ""
    if pattern is not None:
        meas = (f"meas tran iavg avg i(Vdd) from={T0 + 0.3e-9 + TREF:.6g} "
                f"to={T0 + 0.3e-9 + (len(offs) - 1) * TREF:.6g}")
    bb = cell("bbpd")
    if seed is not None:
        bb = spice.with_mismatch(bb)
    # fb source: the inverter pair inverts twice, so the source has fb's own polarity
    return f"""* bbpd characterisation point
{spice.header_text(seed=seed)}
{bb}
{cell('refbuf')}
Vdd vdd 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vss vss 0 0
* reference: 30 ps edges through 1 kohm into refbuf, which also drives the logic's clock pin
Vref refs 0 {pulse_pwl(ref_edges, TR_REF, '0')}
Rref refs refin {{1k*rscale}}
Xrb refin ref vdda vss refbuf
Cpin_ref ref vss {{0.5f*cscale}}
Cw_refpin ref vss {{wires*cwire*cscale}}
Cw_refin refin vss {{wires*cwire*cscale}}
* fb and fbb: div16-like output pairs from pulse sources through 1 kohm
Vfb fbs 0 {pulse_pwl(fb_edges, TR_FB, '0')}
Vfbb fbbs 0 {pulse_pwl(fb_edges, TR_FB, '{vdd}')}
Rfb fbs fbin {{1k*rscale}}
Rfbb fbbs fbbin {{1k*rscale}}
.subckt drvpair in out vdd vss
{inv('a', 'mid', 'in', 1)}
{inv('b', 'out', 'mid', 2)}
Cw_mid mid vss {{wires*cwire*cscale}}
.ends
Xd1 fbin fb vdda vss drvpair
Xd2 fbbin fbb vdda vss drvpair
{inv('k1', 'fb', 'fbb', 1).replace(' vdd ', ' vdda ')}
{inv('k2', 'fbb', 'fb', 1).replace(' vdd ', ' vdda ')}
Cw_fb fb vss {{wires*cwire*cscale}}
Cw_fbb fbb vss {{wires*cwire*cscale}}
Cw_fbin fbin vss {{wires*cwire*cscale}}
Cw_fbbin fbbin vss {{wires*cwire*cscale}}
* detector, its outputs into the logic's input pins (0.5 fF each) plus wire
Xpd ref fb fbb up upb vdd vss bbpd
Cpin_up up vss {{0.5f*cscale}}
Cpin_upb upb vss {{0.5f*cscale}}
Cw_uppin up vss {{wires*cwire*cscale}}
Cw_upbpin upb vss {{wires*cwire*cscale}}
.ic v(up)={{vdd/2}}
.tran 1p {tstop:.6g} 0 {tmax}
.option method=trap
.control
set wr_singlescale
run
{meas}
wrdata out.txt v(ref) v(fb) v(fbb) v(up) v(upb)
.endc
.end
"""


def run_point(tag: str, dt_src: float, prior_up: bool, seed=None, pattern=None):
    folder = spice.run_folder(f"bbpd_char/{tag}")
    try:
        log = spice.run(deck(dt_src, prior_up, seed, pattern=pattern), folder, needs=["out.txt"])
    except spice.SimError as err:
        if "Timestep too small" not in str(err):
            raise
        # a step-size failure at a source breakpoint has been seen with a 2 ps maximum step;
        # the same point with a 1 ps maximum step runs (docs/failures/bbpd-timestep.md)
        log = spice.run(deck(dt_src, prior_up, seed, pattern=pattern, tmax="1p"), folder,
                        needs=["out.txt"])
    d = spice.read_wrdata(folder / "out.txt", ["ref", "fb", "fbb", "up", "upb"])
    return d, log


def analyse(d, vdd, cycle=1):
    """Decision, measured dt and clock-to-up delay of the given cycle."""
    t = d["time"]
    r = measure.edges(t, d["ref"], vdd / 2, True)
    rf = measure.edges(t, d["ref"], vdd / 2, False)
    if r.size <= cycle:
        raise measure.MeasureError("reference edges missing")
    tr = r[cycle]
    tsample = rf[cycle] if rf.size > cycle else t[-1]
    cross = measure.edges(t, d["fb"] - d["fbb"], 0.0, True)
    near = cross[np.abs(cross - tr) < TREF / 4]
    if near.size != 1:
        raise measure.MeasureError("no single fb/fbb crossing near the reference edge")
    up_at = float(np.interp(tsample, t, d["up"]))
    upb_at = float(np.interp(tsample, t, d["upb"]))
    if not (min(up_at, upb_at) < 0.2 * vdd and max(up_at, upb_at) > 0.8 * vdd):
        decision = None
    else:
        decision = up_at > upb_at
    win = (t > tr - 50e-12) & (t < tsample)
    e_up = np.concatenate([measure.edges(t[win], d["up"][win], vdd / 2, True),
                           measure.edges(t[win], d["up"][win], vdd / 2, False)])
    delay = float(e_up.min() - tr) if e_up.size else None
    return decision, float(near[0] - tr), delay


def find_flip(corner: str, prior_up: bool, seed=None, lo=-12e-12, hi=12e-12, steps=12, tag=""):
    """Bisection on the fb source offset for the flip of the test cycle's decision.
    Returns (dt_flip measured at the pins, list of (dt_pins, decision, delay))."""
    vdd = float(spice.corner()["vdd"])
    pts = []

    def point(x):
        d, _ = run_point(f"{tag}{corner}_{'u' if prior_up else 'd'}", x, prior_up, seed)
        dec, dtp, delay = analyse(d, vdd)
        pts.append((x, dtp, dec, delay))
        return dec, dtp

    dlo, _ = point(lo)
    dhi, _ = point(hi)
    if dlo is not True or dhi is not False:
        # fb early (negative offset) must read as up = 0; fb late as up = 1
        pass
    if not (dlo is False and dhi is True):
        raise measure.MeasureError(f"no flip between {lo} and {hi}: decisions {dlo}, {dhi}")
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        dec, _ = point(mid)
        if dec is None:
            break
        if dec:
            hi = mid
        else:
            lo = mid
    src_to_pin = np.median([p[1] - p[0] for p in pts])
    return 0.5 * (lo + hi) + src_to_pin, src_to_pin, pts


def corner_run(corner: str, out: dict) -> None:
    os.environ["SIGNOFF_CORNER"] = corner
    vdd = float(spice.corner()["vdd"])
    t0 = time.time()
    res = {}
    for prior_up in (False, True):
        flip, s2p, pts = find_flip(corner, prior_up)
        res[prior_up] = (flip, s2p, pts)
        spice.emit(f"{corner}.offset_prior_{'up' if prior_up else 'down'}_ps", flip * 1e12)
    flip, s2p, _ = res[False]
    # clock-to-up at |dt| = 20 ps, and delay near the flip (metastability)
    delays = {}
    for prior_up, sgn in ((False, +1), (True, -1)):
        d, _ = run_point(f"{corner}_c2u", flip - s2p + sgn * 20e-12, prior_up)
        dec, dtp, delay = analyse(d, vdd)
        delays[prior_up] = delay
        spice.emit(f"{corner}.clk_to_up_{'rise' if sgn > 0 else 'fall'}_ps",
                   delay * 1e12 if delay is not None else None)
    ref_delay = max(v for v in delays.values() if v is not None)
    meta = []
    for dist in (1e-15, 1e-14, 1e-13, 1e-12, 3e-12):
        for prior_up, sgn in ((False, +1), (True, -1)):
            fl, sp, _ = res[prior_up]
            d, _ = run_point(f"{corner}_meta", fl - sp + sgn * dist, prior_up)
            dec, dtp, delay = analyse(d, vdd)
            meta.append((sgn * dist, dec, delay))
            spice.note(f"{corner}: dt - offset = {sgn * dist * 1e12:+.3f} ps: decision "
                       f"{dec}, clock-to-up {delay * 1e12 if delay else float('nan'):.1f} ps")
    slow = [abs(x) for x, dec, dl in meta if dl is None or dl > 2 * ref_delay]
    spice.emit(f"{corner}.meta_window_ps", 2 * max(slow) * 1e12 if slow else 0.0)
    xs = np.array([math.log(abs(x)) for x, dec, dl in meta if dl is not None and abs(x) <= 1e-12])
    ys = np.array([dl for x, dec, dl in meta if dl is not None and abs(x) <= 1e-12])
    if xs.size >= 4:
        slope = np.polyfit(xs, ys, 1)[0]
        spice.emit(f"{corner}.tau_ps", -slope * 1e12)
    # power at 250 MHz: toggling decision, then steady
    for name, pat in (("toggle", [-PRIOR, PRIOR, -PRIOR, PRIOR]),
                      ("steady", [-PRIOR, -PRIOR, -PRIOR, -PRIOR])):
        d, log = run_point(f"{corner}_pwr_{name}", 0, False, pattern=pat)
        i = spice.read_meas(log, ["iavg"])["iavg"]
        spice.emit(f"{corner}.power_{name}_uw", -i * vdd * 1e6)
    spice.note(f"{corner}: {time.time() - t0:.0f} s")


def mismatch_run(corner: str, seeds) -> None:
    os.environ["SIGNOFF_CORNER"] = corner
    offs = []
    t0 = time.time()
    # the nominal flip first (source offset), then each seed bisected within +-6 ps of it to
    # 12 ps / 2^8 = 0.05 ps
    flip0, s2p, _ = find_flip(corner, False, tag="mm0_", steps=12)
    centre = flip0 - s2p
    spice.note(f"nominal offset at {corner}: {flip0 * 1e12:+.4f} ps")
    for k in seeds:
        flip, _, _ = find_flip(corner, False, seed=k, tag=f"mm{k}_", steps=8,
                               lo=centre - 6e-12, hi=centre + 6e-12)
        offs.append(flip)
        spice.note(f"seed {k}: offset {flip * 1e12:+.4f} ps")
    offs = np.array(offs)
    spice.emit("mismatch_seeds", len(offs))
    spice.emit("offset_mean_ps", float(offs.mean() * 1e12))
    spice.emit("offset_sigma_ps", float(offs.std(ddof=1) * 1e12))
    spice.emit("offset_worst_ps", float(np.abs(offs).max() * 1e12))
    spice.note(f"mismatch at {corner}: {time.time() - t0:.0f} s")


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--mismatch", action="store_true")
    ap.add_argument("--no-corners", action="store_true")
    ap.add_argument("--seeds", type=int, default=30)
    args = ap.parse_args()
    try:
        if not args.no_corners:
            for c in args.corners.split(","):
                corner_run(c, {})
        if args.mismatch:
            mismatch_run("tt_0p70_25c", range(1, args.seeds + 1))
    except (spice.SimError, measure.MeasureError) as err:
        spice.fail(str(err))


if __name__ == "__main__":
    main()
