"""Time-step check for the loop bench (make step-check; a design-time run, not signed off).

Runs the DCO core at one frozen code (band 52, fine 16: near 4.0 GHz at typical) for 12 ns
at maximum time steps of 0.625, 1.25, 2.5 and 5 ps, and compares q0's rising-edge times with
the finest run: the largest difference, the change of period, and the peak-to-peak residual
after a straight-line fit, which is what a time-interval error against a fitted clock sees.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_deck  # noqa: E402
from asrota_bench import measure as m  # noqa: E402
from asrota_bench import spice  # noqa: E402

STEPS = (0.625e-12, 1.25e-12, 2.5e-12, 5e-12)


def job(step):
    def run():
        d = dco_deck.deck(spice.header_text(), spice.leaf_netlist_text(), spice.parents_text(),
                          [(0, 52, 16, 0)], 12e-9, step, nodes=("q0",))
        folder = spice.run_folder(f"step_{step * 1e15:.0f}fs")
        spice.run(d, folder, "step", needs=["wave.txt"])
        w = spice.read_wrdata(folder / "wave.txt", ["q0"])
        return m.edges(w["time"], w["q0"], spice.corner()["vdd"] / 2)
    return run


def main():
    edges = spice.run_many([job(s) for s in STEPS], 2)
    ref = edges[0]
    n = min(len(e) for e in edges)
    for step, e in zip(STEPS[1:], edges[1:]):
        d = (e[5:n] - ref[5:n]) * 1e12
        k = np.arange(d.size)
        fit = np.polyfit(k, d, 1)
        resid = d - np.polyval(fit, k)
        print(f"step {step * 1e12:.3g} ps against 0.625 ps: largest edge difference {np.abs(d).max():.3f} ps, "
              f"period longer by {fit[0]:.4f} ps, residual after a linear fit {np.ptp(resid):.4f} ps p-p")


if __name__ == "__main__":
    main()
