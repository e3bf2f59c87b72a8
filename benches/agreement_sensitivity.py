#!/usr/bin/env python3
"""Design run (not signed off): how far the loop bench's settling figure moves under small
errors of the model, from a finished loop bench run.

For each corner it reads the run's model parameters (loop/model_params.json, anchored at the
measured lock code), its codes (command.log) and the transistors' first error
(loop/loop_trace.csv), then runs the model (noiseless) from that start with the reference
step at each cycle of STEPS, perturbed by every combination of an anchor offset of DU fine
units, a fine and dsm gain factor of GAIN and a start offset of DSTART, and prints the
settling's median and its p10 and p90 (benches/asrota_bench/loop_measure.settle_ns, as the
bench), and the cycles at which the lock flag first rose.

  python3 benches/agreement_sensitivity.py RUN_DIR [corner ...]

RUN_DIR is a `signoff sim ... loop --out DIR` folder (DIR/spec/loop/<corner>/...)."""
import csv
import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import loop as L  # noqa: E402
from asrota_bench import loop_measure as lm  # noqa: E402
from model import loop as ml  # noqa: E402
from model.logic_twin import AsrotaLogic  # noqa: E402
from model.params import BlockParams  # noqa: E402

STEPS = (41, 50, 56, 60)
DU = (-0.5, 0.0, 0.5)
GAIN = (0.95, 1.0, 1.05)
DSTART = (-3e-12, 0.0, 3e-12)
CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")


def corner_inputs(run_dir: Path, corner: str):
    d = run_dir / "spec" / "loop" / corner
    params = BlockParams.from_dict(json.loads((d / "loop" / "model_params.json").read_text()))
    found = re.search(r"band (\d+), fine (\d+)\)", (d / "command.log").read_text())
    if not found:
        raise SystemExit(f"{d / 'command.log'}: no lock code")
    band, fine = map(int, found.groups())
    rows = [r for r in csv.DictReader(open(d / "loop" / "loop_trace.csv"))
            if not r["t_ref_ns"].startswith("#")]
    errs = np.array([float(r["error_ps"]) for r in rows]) * 1e-12
    if not np.any(np.isfinite(errs)):
        raise SystemExit(f"{d}: no transistor error")
    return params, L.register_writes(band, fine + L.FINE_OFF), float(errs[np.isfinite(errs)][0])


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    run_dir = Path(argv[0])
    for corner in argv[1:] or CORNERS:
        p, writes, start = corner_inputs(run_dir, corner)
        for s in STEPS:
            n = s + 50
            w = [x for x in writes if x[0] < n]
            settle, flags = [], []
            for du in DU:
                for g in GAIN:
                    for ds in DSTART:
                        q = dataclasses.replace(p, t0_s=p.t0_s + du * p.dt_fine_s,
                                                dt_fine_s=p.dt_fine_s * g, dt_dsm_s=p.dt_dsm_s * g)
                        ph = L.start_phase_for(q, writes, start + ds, tol_s=2e-12)
                        tr = ml.simulate(q, AsrotaLogic(), n, w, np.random.default_rng(1),
                                         ref_phase_s=ph, ref_step=(s, L.REF_STEP), noise=False)
                        try:
                            settle.append(lm.settle_ns(tr.err_s, s, L.REF_STEP, L.T_REF))
                        except lm.MeasureError:
                            settle.append(np.nan)
                        flags.append(int(np.argmax(np.asarray(tr.locked) == 1)))
            x = np.array(settle)
            med, p10, p90 = np.nanmedian(x), np.nanpercentile(x, 10), np.nanpercentile(x, 90)
            print(f"{corner} step at cycle {s}: settling median {med:.1f} ns, p10 {p10:.1f}, "
                  f"p90 {p90:.1f} (+-{100 * (p90 - p10) / 2 / med:.0f} %), first lock at cycles "
                  f"{sorted(set(flags))}, {int(np.isnan(x).sum())} without a settling of "
                  f"{x.size}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
