"""The scan behind tests/test_model_wake.py's STANDIN_DELAY_S (not a test; run by hand when the
tt block table is written again): every start delay added to the tt table from LO to HI ps in
STEP ps at which the model's noiseless wake holds the stored point (no trial, no fallback, the
first error within 3 ps, the frequency within 0.1 %, the lock within 178 ns) and a 10 ps move
of the start either way moves the first error by 10 ps within 0.5 ps.  Prints HIT, the delay
(ps) and the first error (ps).  About 0.4 s a delay on one core.

    python3 tests/cases/model/scan_wake_standin.py LO HI STEP
"""
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from model import figures, params  # noqa: E402

TT = ROOT / "tests" / "cases" / "blocks_tt_0p70_25c.json"


def holds(tt, delay_s):
    """The wake's first error (ps) at the start delay added, or None where it misses."""
    s = dataclasses.replace(tt, dco_start_delay_s=tt.dco_start_delay_s + delay_s)
    f = figures.wake_figures(figures.wake_run(s, noise=False))
    if not (f["wake_trials"] == 0 and f["wake_fallback"] == 0
            and abs(f["wake_first_error_ps"]) < 3.0 and abs(f["wake_freq_err_pct"]) < 0.1
            and f["wake_lock_ns"] <= 178):
        return None
    base = f["wake_first_error_ps"]
    for d in (10e-12, -10e-12):
        q = dataclasses.replace(s, dco_start_delay_s=s.dco_start_delay_s + d)
        e = figures.wake_figures(figures.wake_run(q, noise=False))["wake_first_error_ps"]
        if abs(e - base - d * 1e12) > 0.5:
            return None
    return base


def main(argv):
    lo, hi, step = (float(x) for x in argv[:3])
    tt = params.load(TT)
    for x in np.arange(lo, hi, step):
        b = holds(tt, x * 1e-12)
        if b is not None:
            print(f"HIT {x:.2f} {b:.4f}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
