"""Plot the lock transient of a loop bench run: the fine word (loaded units, thermometer plus
the delta-sigma unit) and the detector's input time error against time, with the start's
step, the fabric ratio change and the lock flag's last rise marked.  Reads loop_trace.csv from
the run folder (benches/loop.py writes it).

    python3 benches/plot_loop.py RUN_FOLDER [OUT.png] [--run "NAME OF THE RUN"]

The plot is from the transistor loop (schematic with estimated wire loads), noiseless; its
title names the run (--run, else the folder).
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None) -> None:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("out", type=Path, nargs="?",
                    default=Path(__file__).resolve().parents[1] / "docs" / "plots" / "lock_transient.png")
    ap.add_argument("--run", dest="name", default=None, help="the run named in the title")
    args = ap.parse_args(argv)
    run, out = args.run, args.out
    trace = run / "loop" / "loop_trace.csv" if (run / "loop").is_dir() else run / "loop_trace.csv"
    if not trace.exists():
        sys.exit(f"plot_loop: {trace} is missing; run the loop bench first")
    t, err, lock, units, change, step, step_ps = [], [], [], [], None, None, None
    with open(trace) as f:
        for row in csv.reader(f):
            if not row or row[0] == "t_ref_ns":
                continue
            if row[0].startswith("#"):
                try:
                    when = float(row[0].split()[-2])
                except (ValueError, IndexError):
                    sys.exit(f"plot_loop: {trace}: a comment row it can't read: {row[0]}")
                if row[0].startswith("# start step of "):
                    step, step_ps = when, float(row[0].split()[4])
                elif "ratio change" in row[0]:
                    change = when
                else:
                    sys.exit(f"plot_loop: {trace}: a comment row it can't read: {row[0]}")
                continue
            t.append(float(row[0]))
            err.append(float(row[1]))
            lock.append(int(row[2]))
            units.append(float(row[3]))
    if not t:
        sys.exit(f"plot_loop: {trace} holds no cycles")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    a1.step(t, units, where="post", color="tab:blue")
    a1.set_ylabel("fine units loaded")
    a2.plot(t, err, ".-", ms=3, color="tab:red")
    a2.axhspan(-20, 20, color="0.9", zorder=0)
    a2.set_ylabel("detector time error (ps)")
    a2.set_xlabel("time (ns)")
    for a in (a1, a2):
        if change is not None:
            a.axvline(change, color="k", ls="--", lw=0.8)
        if step is not None:
            a.axvline(step, color="tab:purple", ls="-.", lw=0.8)
        first = next((i for i in range(len(lock)) if all(lock[i:])), None)
        if first is not None and lock[-1]:
            a.axvline(t[first], color="tab:green", ls=":", lw=0.8)
    if change is not None:
        a1.text(change, a1.get_ylim()[1], " ratio change", va="top", fontsize=8)
    if step is not None:
        a1.text(step, a1.get_ylim()[1], f" {step_ps:+.1f} ps start", va="top", fontsize=8)
    a1.set_title("Lock transient, transistor loop, %s (noiseless)" % (args.name or run.name),
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_loop: wrote {out}")


if __name__ == "__main__":
    main()
