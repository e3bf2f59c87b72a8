#!/usr/bin/env python3
"""Design-time run of the model bench's detector measurement (benches/asrota_bench/blocks.py
`detector`: the bbpd in the loop's drive, refbuf on ref and the real div16 on fb/fbb) at one
or more corners, outside signoff.  Prints the flip points and writes the whole result as JSON.

Not a signed-off bench.  docs/bbpd.md records the runs it made.

Run: python3 benches/blocks/bbpd_loopdrive.py --corners tt_0p70_25c,... --out build/bbpd_task/NAME
     [--bbpd FILE]   (a candidate bbpd subcircuit in place of circuits/bbpd.sp)
     [--ends]        (only the first run: both ends of the first bracket)
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from asrota_bench import blocks, spice  # noqa: E402


def run_corner(corner: str, out: Path, bbpd: str | None, ends_only: bool) -> dict:
    os.environ["SIGNOFF_CORNER"] = corner
    os.environ["SIGNOFF_DIR"] = str(out / corner)
    blocks.COSTS.clear()
    t0 = time.time()
    if ends_only:
        x0 = blocks.D_REF_EST
        tests = [(False, blocks.LO_DT + x0), (False, blocks.HI_DT + x0),
                 (True, blocks.LO_DT + x0), (True, blocks.HI_DT + x0)]
        res, slews, fb = blocks._det_run("ends_only", tests, None, bbpd)
        det = {"tests": tests, "res": res, "fb_rises_s": fb}
    else:
        det = blocks.detector("det", bbpd=bbpd)
    det["cpu_s"] = sum(c.cpu_s for c in blocks.COSTS)
    det["points"] = sum(c.points for c in blocks.COSTS)
    det["wall_s"] = time.time() - t0
    det["costs"] = [c.line() for c in blocks.COSTS]
    return det


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt_0p70_25c")
    ap.add_argument("--out", required=True)
    ap.add_argument("--bbpd", default=None)
    ap.add_argument("--ends", action="store_true")
    args = ap.parse_args()
    out = Path(args.out).resolve()
    bbpd = Path(args.bbpd).read_text() if args.bbpd else None
    for corner in args.corners.split(","):
        det = run_corner(corner, out, bbpd, args.ends)
        (out / f"{corner}.json").write_text(json.dumps(det, indent=1, default=str))
        if args.ends:
            for t, r in zip(det["tests"], det["res"]):
                print(corner, t, {k: v for k, v in r.items()})
        else:
            print(f"{corner}: after down {det['flip_after_down_s']*1e12:+.3f} ps, after up "
                  f"{det['flip_after_up_s']*1e12:+.3f} ps, offset {det['offset_s']*1e12:+.3f}, "
                  f"hysteresis {det['hysteresis_s']*1e12:.3f}; crossing definition "
                  f"{det['flip_after_down_cross_s']*1e12:+.3f} / "
                  f"{det['flip_after_up_cross_s']*1e12:+.3f} ps; fb/fbb skew "
                  f"{det['fb_fbb_skew_s']*1e12:+.3f} ps; meta {det['meta_window_s']*1e12:.3f}"
                  f" ps, unresolved {det['unresolved_window_s']*1e12:.3f} ps; clk-to-up rise "
                  f"{(det['clk_to_up_rise_s'] or float('nan'))*1e12:.1f} fall "
                  f"{(det['clk_to_up_fall_s'] or float('nan'))*1e12:.1f} ps", flush=True)
        print(f"{corner}: {len(det['costs'])} runs, {det['cpu_s']:.0f} s CPU, "
              f"{det['points']} points, {det['wall_s']:.0f} s wall", flush=True)


if __name__ == "__main__":
    main()
