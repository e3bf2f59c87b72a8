#!/usr/bin/env python3
"""Design-time characterisation of div16, the TSPC divide-by-16 (make div16-char).

Not a signed-off bench: it prints its figures and notes, and docs/div16.md records them with
the command that made them.

Bench: circuits/div16.sp clocked by a phase-bus stand-in (a pulse source with 20 ps edges into
an inverter of nfin 4 on a supply of its own, then the bus wire load 4x), rstb from a 1 kohm *
rscale source with a 30 ps edge, fb and fbb loaded by the bbpd (circuits/bbpd.sp, with a
reference held low so that it stays in precharge) plus their wires.  The divider has its own
supply, so its power is read alone.

Figures:
- f_max_ss_ghz: the highest clock (1 GHz steps from 5 GHz, then 0.25 GHz steps above the last
  good one) at which fb's last two periods are each 16 clock periods within 1 %, at
  ss_0p665_100c.
- at tt_0p70_25c, 4 GHz: fb period, fb duty, skew of fbb's falling edge against fb's rising
  edge and of fbb's rising edge against fb's falling edge, delay from ck's rising edge to fb's
  rising edge, divider power.
- rstb release: for rstb rising at four points through a ck period, the number of ck rising
  edges from rstb's rise to fb's first rising edge (counting the edge that launches it).
Run: python3 benches/blocks/div16_char.py [--skip-fmax]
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
from netgen import inv  # noqa: E402


def deck(f_ck: float, trst: float, periods_fb: int = 3) -> str:
    tck = 1 / f_ck
    tstop = trst + periods_fb * 16 * tck + 4 * tck
    drv = inv("drv", "ck", "cks", 4).replace(" vdd ", " vdda ")
    return f"""* div16 characterisation point, ck {f_ck / 1e9:g} GHz
{spice.header_text()}
{(ROOT / 'circuits' / 'div16.sp').read_text()}
{(ROOT / 'circuits' / 'bbpd.sp').read_text()}
Vdd vdd 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vss vss 0 0
* phase-bus stand-in
Vck cks 0 PULSE(0 {{vdd}} 0 20p 20p {tck / 2 - 20e-12:.6g} {tck:.6g})
{drv}
Cbus ck vss {{4*cwire*cscale}}
* rstb: 1 kohm source, 30 ps edge
Vrs rsts 0 PWL(0 0 {trst:.6g} 0 {trst + 30e-12:.6g} {{vdd}})
Rrs rsts rstb {{1k*rscale}}
Cw_rstb rstb vss {{cwire*cscale}}
Xd ck rstb fb fbb vdd vss div16
* next stage: the detector, held in precharge (ref low), on the drivers' supply
Xpd vss fb fbb up upb vdda vss bbpd
.tran 1p {tstop:.6g} 0 2p
.option method=trap
.control
set wr_singlescale
run
meas tran iavg avg i(Vdd) from={trst + 16 * tck:.6g} to={trst + 3 * 16 * tck:.6g}
wrdata out.txt v(ck) v(fb) v(fbb) v(rstb)
.endc
.end
"""


def run_point(tag: str, f_ck: float, trst: float = 0.3e-9):
    folder = spice.run_folder(f"div16_char/{tag}")
    log = spice.run(deck(f_ck, trst), folder, needs=["out.txt"])
    d = spice.read_wrdata(folder / "out.txt", ["ck", "fb", "fbb", "rstb"])
    return d, log


def divides(d, vdd, f_ck) -> bool:
    e = measure.edges(d["time"], d["fb"], vdd / 2, True)
    return e.size >= 3 and bool(np.all(np.abs(np.diff(e[-3:]) * f_ck - 16) < 0.16))


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--skip-fmax", action="store_true")
    args = ap.parse_args()
    try:
        if not args.skip_fmax:
            os.environ["SIGNOFF_CORNER"] = "ss_0p665_100c"
            vdd = float(spice.corner()["vdd"])
            good = None
            for f in [5e9, 6e9, 7e9, 8e9, 9e9, 10e9, 11e9, 12e9, 13e9]:
                d, _ = run_point(f"ss_{f / 1e9:g}", f)
                ok = divides(d, vdd, f)
                spice.note(f"ss_0p665_100c, ck {f / 1e9:g} GHz: divides by 16: {ok}")
                if not ok:
                    break
                good = f
            if good is not None:
                for f in good + np.array([0.25e9, 0.5e9, 0.75e9]):
                    d, _ = run_point(f"ss_{f / 1e9:g}", f)
                    ok = divides(d, vdd, f)
                    spice.note(f"ss_0p665_100c, ck {f / 1e9:g} GHz: divides by 16: {ok}")
                    if not ok:
                        break
                    good = f
            spice.emit("f_max_ss_ghz", good / 1e9 if good else None)

        os.environ["SIGNOFF_CORNER"] = "tt_0p70_25c"
        vdd = float(spice.corner()["vdd"])
        f = 4e9
        d, log = run_point("tt_4g", f)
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
        # rstb release at four phases of the ck period
        counts = []
        for k, frac in enumerate((0.0, 0.25, 0.5, 0.75)):  # of the source's period
            trst = 0.3e-9 + frac / f
            d, _ = run_point(f"tt_rst{k}", f, trst)
            t = d["time"]
            rs = measure.edges(t, d["rstb"], vdd / 2, True)[0]
            fr = measure.edges(t, d["fb"], vdd / 2, True)
            ck = measure.edges(t, d["ck"], vdd / 2, True)
            first = fr[fr > rs][0]
            n = int(np.sum((ck > rs) & (ck < first)))
            counts.append(n)
            nxt = ck[ck > rs][0]
            spice.note(f"rstb at vdd/2 {(nxt - rs) * 1e12:.0f} ps before the next ck rising edge: "
                       f"fb's first rise {(first - rs) * 1e12:.0f} ps after rstb, launched by ck "
                       f"rising edge number {n} after rstb")
        spice.emit("rstb_to_fb_ck_edges_min", min(counts))
        spice.emit("rstb_to_fb_ck_edges_max", max(counts))
    except (spice.SimError, measure.MeasureError) as err:
        spice.fail(str(err))


if __name__ == "__main__":
    main()
