#!/usr/bin/env python3
"""The bounds on div16's delay d that the loop bench's start aim needs (model only, no
transistor run).

benches/loop.py aim_start runs the model's start over 24 ring phases stepped T/24 apart across
one DCO period (T = 250 ps), takes the lowest and highest first error (lo, hi) and aims at
START_ERROR - START_BIAS, or at lo + START_MARGIN where that is higher; it fails ("no start in
reach") when the aim lies above hi - START_MARGIN.  The first error rises one for one with the
ring's phase and wraps by T, so it lies in (d + c - T, d + c], c a small constant of the
model's other blocks, and the 24 phases find a top hi = d + c - g, g in [0, T/24) depending on
where the ring's start delay puts the wrap against the grid.  So the aim needs

  d >= START_ERROR - START_BIAS + START_MARGIN - c + g            (the bench fails below)
  d <= T - T/24 - START_MARGIN + START_ERROR - START_BIAS - c + g  (above it the aim rises to
                                                                   lo + START_MARGIN)

This script measures c (a 480-phase sweep) and g (aim_start's own grid) on each committed
block table, with d replaced (the model's error moves one for one with d), and prints both
bounds for the table's g and for the worst g (T/24 for the lower bound, 0 for the upper).

Run: python3 sizing/div16_bounds.py
"""
from __future__ import annotations

import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
os.environ.setdefault("SIGNOFF_CORNER", "tt_0p70_25c")

import loop as lb  # noqa: E402
from model import dco as md  # noqa: E402
from model import loop as ml  # noqa: E402
from model import params as mp  # noqa: E402
from model.logic_twin import AsrotaLogic  # noqa: E402

# (name, table, table of the lock code where the table has none)
TABLES = [("tt 1x", "tests/cases/blocks_tt_0p70_25c.json", None),
          ("ss 1x", "tests/cases/blocks_ss_0p665_100c.json", None),
          ("ff 1x", "tests/cases/blocks_ff_0p735_0c.json", None),
          ("ff 2x", "tests/cases/model/blocks_w2_ff_0p735_0c.json",
           "tests/cases/blocks_ff_0p735_0c.json")]
DENSE = 480


def load(table: str, codes_table: str | None):
    raw = json.loads((ROOT / table).read_text())
    codes = json.loads((ROOT / (codes_table or table)).read_text())["codes"]
    band, fine = int(codes["band"]), int(codes["fine"])
    p = md.anchored(mp.BlockParams.from_dict(raw["params"]), band, fine, float(codes["period_s"]))
    return p, lb.model_writes(lb.register_writes(band, fine << 8))


def first_errors(p, writes, phases) -> np.ndarray:
    """aim_start's first error after the loop closes, at each ring phase."""
    closed = lb.ENABLE_CYCLE + lb.RUN_AFTER
    probe = [w for w in writes if w[0] < closed + 6]
    out = []
    for ph in phases:
        run = ml.simulate(p, AsrotaLogic(), closed + 6, probe, np.random.default_rng(1),
                          ref_phase_s=ph, noise=False)
        e = np.asarray(run.err_s, float)[closed:]
        e = e[np.isfinite(e)]
        out.append(e[0] if e.size else np.nan)
    return np.array(out)


def bounds(p, writes, bias: float) -> dict:
    t_dco = p.t_ref_s / p.n_div
    d = p.div_delay_s
    grid = first_errors(p, writes, [j * t_dco / 24 for j in range(24)])
    dense = first_errors(p, writes, [j * t_dco / DENSE for j in range(DENSE)])
    c = float(np.nanmax(dense)) - d
    g = c - (float(np.nanmax(grid)) - d)
    step = t_dco / 24
    aim = lb.START_ERROR - bias
    low = aim + lb.START_MARGIN - c
    high = t_dco - step - lb.START_MARGIN + aim - c
    # the bench itself at the table's d: its aim and the room below the top
    _, target, (lo, hi) = lb.aim_start(p, writes, bias=bias)
    return {"d": d, "c": c, "g": g, "low": low + g, "low_worst": low + step,
            "high": high + g, "high_worst": high, "target": target, "hi": hi}


def main() -> None:
    print("d, bounds and their terms in ps (model; the block tables' d is the loop deck's)")
    for name, table, codes_table in TABLES:
        p, writes = load(table, codes_table)
        bias = lb.START_BIAS[name.split()[0]]
        b = bounds(p, writes, bias)
        ps = {k: v * 1e12 for k, v in b.items()}
        print(f"{name}: table d {ps['d']:.1f}, START_BIAS {bias * 1e12:.1f}, c {ps['c']:+.2f}, "
              f"grid loss g {ps['g']:.2f} (of {p.t_ref_s / p.n_div / 24 * 1e12:.2f}): "
              f"d >= {ps['low']:.1f} (worst phase {ps['low_worst']:.1f}), "
              f"d <= {ps['high']:.1f} for the aim to stay (worst phase {ps['high_worst']:.1f}); "
              f"at the table's d the aim is {ps['target']:+.1f} with the top at {ps['hi']:.1f}")


if __name__ == "__main__":
    main()
