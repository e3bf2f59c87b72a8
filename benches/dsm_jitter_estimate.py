#!/usr/bin/env python3
"""The model's estimate of the locked loop's deterministic jitter with the dsm unit's weight
(a design estimate for the DCO's dithered unit, not a sign-off bench: the figure of the
specification's det_jitter row is the transistor loop's).

For each corner: the block parameters of tests/cases/blocks_<corner>.json, with
  --share S    the dsm unit's period step set to S times the fine unit's (S = 0.5: the half
               unit, on parameters measured with the whole unit), or
  --measure    the DCO's parameters (t0, band, fine and dsm steps, div16's delay, the start
               delay) measured anew on the circuit files by asrota_bench.blocks.find_codes (the
               model bench's DCO runs, ngspice; runs under build/dsm_jitter/<corner>), the
               detector's and the noise's kept from the file;
then the model (model/, the logic's twin) started locked (model.figures.locked_trace) with the
loop's tracking gains (KP 5, KI 4, benches/loop.py), noiseless, 3000 reference cycles, and the
peak-to-peak error of the 4 GHz rising edges against an ideal 4.000 GHz clock whose phase is
fitted to each of the last 60 windows of 16 reference cycles (the det_jitter row's window,
without its ratio change): the worst and the median window.  Also the model's lock_us (worst
of its 24 starts) and jitter_rms_ps (tracking gains), as benches/model.py makes them.

    python3 benches/dsm_jitter_estimate.py --share 0.5 tt_0p70_25c ss_0p665_100c ff_0p735_0c
    python3 benches/dsm_jitter_estimate.py --measure ss_0p665_100c
"""
from __future__ import annotations

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from asrota_bench import loop_measure as lm  # noqa: E402

sys.path.insert(0, str(ROOT))
sys.modules.pop("model", None)          # benches/model.py is not the model package
from model import figures, params  # noqa: E402

KP, KI = 5, 4                 # the loop's tracking gains (benches/loop.py)
N_CYCLES, WINDOWS, WINDOW_CYCLES = 3000, 60, 16
T_OUT = 250e-12               # the ideal 4.000 GHz clock


def measured(p, corner):
    """p with the DCO's parameters from find_codes at the corner (ngspice runs)."""
    os.environ["SIGNOFF_CORNER"] = corner
    os.environ["SIGNOFF_DIR"] = str(ROOT / "build" / "dsm_jitter" / corner)
    from asrota_bench import blocks, spice
    first = len(spice.COSTS)
    codes, info = blocks.find_codes(blocks.TARGET_HZ, name="dj")
    st = info["steps"]
    runs = spice.COSTS[first:]
    pts = sum(c["points"] for c in runs)
    cpu = sum(c["cpu_s"] for c in runs)
    print(f"note: {corner}: lock code band {codes.band} fine {codes.fine}, fine step "
          f"{st['dt_fine_s'] * 1e12:.4f} ps, dsm step {st['dt_dsm_s'] * 1e12:.4f} ps; "
          f"{len(runs)} ngspice runs, {pts:.0f} time points, {cpu:.0f} s", flush=True)
    # the new lock code with the new steps: the model's figures anchor the DCO at the lock
    # code the source records (model.dco.at_lock_code)
    lock = {"band": codes.band, "fine": codes.fine, "period_s": codes.period}
    return dataclasses.replace(p, t0_s=info["t0_s"], dt_band_s=st["dt_band_s"],
                               dt_fine_s=st["dt_fine_s"], dt_dsm_s=st["dt_dsm_s"],
                               div_delay_s=blocks.div_delay(st),
                               dco_start_delay_s=info["start_delay_s"],
                               source=dict(p.source, lock_code=lock))


def window_pp(p) -> np.ndarray:
    """Peak-to-peak error (s) of each of the last WINDOWS windows of WINDOW_CYCLES cycles."""
    tr = figures.locked_trace(p, n_cycles=N_CYCLES, seed=1, noise=False, record_edges=True,
                              kp_reg=KP, ki_reg=KI)
    e = np.asarray(tr.edges_s, float)
    if e.size < 2:
        raise SystemExit("error: the model run left no output edges")
    t_end, span = e[-1], WINDOW_CYCLES * p.t_ref_s
    return np.array([lm.locked_jitter_pp(e, t_end - (k + 1) * span, t_end - k * span, T_OUT)
                     for k in range(WINDOWS)])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--share", type=float, help="dsm step as a share of the fine step")
    g.add_argument("--measure", action="store_true", help="measure the DCO anew (ngspice)")
    ap.add_argument("corners", nargs="+")
    args = ap.parse_args(argv)
    for corner in args.corners:
        p = params.load(ROOT / "tests" / "cases" / f"blocks_{corner}.json")
        if args.measure:
            p = measured(p, corner)
        else:
            if not 0 < args.share <= 1:
                raise SystemExit("error: --share must lie in (0, 1]")
            p = dataclasses.replace(p, dt_dsm_s=args.share * p.dt_fine_s)
        pp = window_pp(p) * 1e12
        print(f"{corner}: dsm share {p.dt_dsm_s / p.dt_fine_s:.3f}; p-p over 16-cycle windows "
              f"worst {pp.max():.2f} ps, median {np.median(pp):.2f} ps; lock_us "
              f"{figures.lock_us(p):.4g}; jitter_rms_ps "
              f"{figures.jitter_rms_ps(p, kp_reg=KP, ki_reg=KI):.4g}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
