#!/usr/bin/env python3
"""Design runs of the phase divider (phdiv): the hand-over timing of the phase switches.

A bench-only eight-phase source (PULSE voltage sources with 15 ps 10-90 % edges, through a
resistor into an inverter like phbuf, 4x wire load on each bus node; never used in a signed-off
bench) drives circuits/phdiv.sp.  For ratio 3 (fc 0x05: a step of 2 on every mux cycle) and
ratio 5.25 (fc 0x0E: a step of 1 on every mux cycle) it measures, for every switch, the times
from the old phase's rising edge (vdd/2) to:
  gck rising, old nmos enable s<k> falling, new nmos enable s<j> rising, new pmos enable sb<j>
  falling, old pmos enable sb<k> rising,
and the new phase's next rising edge (T - nstep*T/8 later).  The order the rotator needs is
  old pull-down off < new pull-up on (order margin a = sb<j> fall - s<k> fall),
  new pull-up on < old pull-up off (b = sb<k> rise - sb<j> fall: no gap in the pull-up),
  old pull-up off and new pull-down on before the new phase rises (c, d),
and it prints the smallest of each over all switches, with the output periods, and the share
of the time (from 0.5 ns on) with exactly one nmos enable s<k> high and with two: the rotator
must stay one-hot apart from the hand-overs (docs/failures/phdiv-keeper-two-hot.md).

Run: python3 sizing/size_phdiv.py [corner ...]   (default: the three corners, two at a time)
Run folders: build/benches/size_phdiv_<corner>_<fc>; nothing there is kept.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from asrota_bench import measure, spice  # noqa: E402

T = 250e-12
CORNERS = ["ss_0p665_100c", "tt_0p70_25c", "ff_0p735_0c"]
CASES = {0x05: 2, 0x0E: 1}          # fc: nstep
T_STOP = 6e-9
# Switches before T_SKIP are left out: the start, where the reset is released at 0.32 ns
# and the code registers take fc at the first output edge after it.
T_SKIP = 1e-9


def dev(name, d, g, s, b, model, nf):
    a, p = nf * 1.458e-15, nf * 1.08e-7
    return (f"{name} {d} {g} {s} {b} {model} l=20n nfin={nf} adej={a:.4g} asej={a:.4g} "
            f"pdej={p:.4g} psej={p:.4g}")


def deck(header: str, fc: int) -> tuple[str, list[str]]:
    cells = "\n".join((ROOT / "circuits" / f"{c}.sp").read_text()
                      for c in ("phmux", "rotator", "div23", "syncdiv", "outbuf"))
    L = ["* phdiv hand-over timing (made by sizing/size_phdiv.py; bench-only phase source)",
         header, cells, f".include {ROOT / 'circuits' / 'phdiv.sp'}",
         "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for k in range(8):
        td = 100e-12 + k * T / 8
        L.append(f"Vp{k} pr{k} 0 PULSE({{vdd}} 0 {td:.5g} 18.75p 18.75p {T / 2 - 18.75e-12:.5g} "
                 f"{T:.5g})")
        L.append(f"Rp{k} pr{k} pi{k} {{200*rscale}}")
        L.append(f"Cpi{k} pi{k} 0 {{cwire*cscale}}")
        L.append(dev(f"Npbp{k}", f"q{k}", f"pi{k}", "vdd", "vdd", "pmos_slvt", 2))
        L.append(dev(f"Npbn{k}", f"q{k}", f"pi{k}", "vss", "vss", "nmos_slvt", 2))
        L.append(f"Cq{k} q{k} 0 {{4*cwire*cscale}}")
    for b in range(6):
        L.append(f"Vfc{b} sfc{b} 0 {{{(fc >> b) & 1}*vdd}}")
        L.append(f"Rfc{b} sfc{b} fc{b} {{1k*rscale}}")
        L.append(f"Cfc{b} fc{b} 0 {{cwire*cscale}}")
    L.append("Vrst srst 0 PWL(0 0 0.3n 0 0.32n {vdd})\nRrst srst rstb {1k*rscale}\n"
             "Crst rstb 0 {cwire*cscale}")
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xdiv {qs} fc5 fc4 fc3 fc2 fc1 fc0 rstb clk_fab vdd vss phdiv")
    L.append("Xob clk_fab clk_out vdd vss outbuf\nCload clk_out 0 {10f*cscale}")
    L.append(".option method=trap")
    L.append(f".tran 1p {T_STOP:.4g} 0 2p uic")
    nodes = ([f"q{k}" for k in range(8)] + ["xdiv.m", "xdiv.xrot.gck", "clk_out"]
             + [f"xdiv.s{k}" for k in range(8)] + [f"xdiv.sb{k}" for k in range(8)])
    L.append(".control\nrun\nset wr_singlescale\nwrdata wave.txt "
             + " ".join(f"v({n})" for n in nodes) + "\n.endc\n.end")
    return "\n".join(L), nodes


def first_after(edges, t):
    e = edges[edges > t]
    return float(e[0]) if e.size else np.nan


def analyse(w, vdd, nstep):
    t = w["time"]
    h = vdd / 2
    rise = {k: measure.edges(t, w[f"q{k}"], h, True) for k in range(8)}
    s_up = {k: measure.edges(t, w[f"xdiv.s{k}"], h, True) for k in range(8)}
    s_dn = {k: measure.edges(t, w[f"xdiv.s{k}"], h, False) for k in range(8)}
    sb_up = {k: measure.edges(t, w[f"xdiv.sb{k}"], h, True) for k in range(8)}
    sb_dn = {k: measure.edges(t, w[f"xdiv.sb{k}"], h, False) for k in range(8)}
    gck = measure.edges(t, w["xdiv.xrot.gck"], h, True)
    rows = []
    for k in range(8):
        j = (k - nstep) % 8
        for tk in s_dn[k]:                       # old slice k turns off at tk
            if tk < T_SKIP:
                continue
            t0 = rise[k][rise[k] < tk]
            if t0.size == 0:
                continue
            t0 = float(t0[-1])                   # old phase rising edge that started it
            row = {"gck": first_after(gck, t0) - t0, "s_old_off": tk - t0,
                   "s_new_on": first_after(s_up[j], t0) - t0,
                   "sb_new_on": first_after(sb_dn[j], t0) - t0,
                   "sb_old_off": first_after(sb_up[k], t0) - t0,
                   "p_new_rise": first_after(rise[j], t0 + 10e-12) - t0}
            rows.append(row)
    if not rows:
        raise measure.MeasureError("no switch found")
    a = min(r["sb_new_on"] - r["s_old_off"] for r in rows)
    b = min(r["sb_old_off"] - r["sb_new_on"] for r in rows)
    c = min(r["p_new_rise"] - r["sb_old_off"] for r in rows)
    d = min(r["p_new_rise"] - r["s_new_on"] for r in rows)
    late = max(r["sb_old_off"] for r in rows)
    per = np.diff(measure.edges(t, w["clk_out"], h, True))[2:] / T
    sel = t > 0.5e-9
    n_on = sum((w[f"xdiv.s{k}"][sel] > h).astype(int) for k in range(8))[:-1]
    dt = np.diff(t[sel])
    one, two = (float(np.sum(dt[n_on == n]) / np.sum(dt)) for n in (1, 2))
    return len(rows), a, b, c, d, late, per, one, two


def run(corner, fc, text, nodes):
    folder = spice.run_folder(f"size_phdiv_{corner}_{fc:02x}")
    spice.run(text, folder, needs=["wave.txt"], minutes=30)
    return spice.read_wrdata(folder / "wave.txt", nodes)


def main() -> int:
    corners = sys.argv[1:] or CORNERS
    tasks = [(c, fc) for c in corners for fc in CASES]
    decks = []
    for c, fc in tasks:                       # headers built one corner at a time
        os.environ["SIGNOFF_CORNER"] = c
        decks.append(deck(spice.header_text(), fc))
    results = spice.run_many([lambda c=c, fc=fc, d=d: run(c, fc, *d)
                              for (c, fc), d in zip(tasks, decks)], workers=2)
    print("corner fc nstep switches order_a_ps gap_b_ps margin_c_ps margin_d_ps "
          "last_event_ps one_hot two_hot periods/T")
    for (c, fc), w in zip(tasks, results):
        vdd = next(x["vdd"] for x in __import__("tomllib").loads(spice.LIMITS.read_text())
                   ["corner"] if x["name"] == c)
        n, a, b, cc, d, late, per, one, two = analyse(w, vdd, CASES[fc])
        print(f"{c} 0x{fc:02X} {CASES[fc]} {n} {a * 1e12:.1f} {b * 1e12:.1f} {cc * 1e12:.1f} "
              f"{d * 1e12:.1f} {late * 1e12:.1f} {one:.3f} {two:.3f} {np.round(per, 3).tolist()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
