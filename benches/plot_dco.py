"""Tuning-curve plot of Asrota's DCO from the dco bench's band table.

    python3 benches/plot_dco.py BAND_TABLE.csv [more.csv ...] docs/plots/dco_tuning.png [--run NAME]

--run names the run the tables came from in the figure's title.

Each CSV is benches/dco.py's dco_band_table.csv of one corner: frequency against fine code
for every band the bench measured (its fine codes 0 and 32), the lock band with its unit
steps (fine 0, 8, 16, 17, 24, 32) in black; 4.0 GHz and the specification's 3.6 to 4.4 GHz
marked.
"""
from __future__ import annotations

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    corner, rows = "", []
    with open(path) as fh:
        for row in csv.reader(fh):
            if not row:
                continue
            if row[0].startswith("#"):
                corner = row[0].split("corner ")[-1].split(",")[0]
                continue
            if row[0] == "band":
                continue
            rows.append((int(row[0]), int(row[1]), int(row[2]), float(row[3])))
    if not rows:
        raise SystemExit(f"{path}: no band table rows")
    return corner, rows


def main(argv):
    run = None
    if "--run" in argv:
        i = argv.index("--run")
        if i + 1 >= len(argv):
            raise SystemExit("plot_dco: --run needs the run's name")
        run, argv = argv[i + 1], argv[:i] + argv[i + 2:]
    if len(argv) < 2:
        raise SystemExit(__doc__)
    tables = [read_table(p) for p in argv[:-1]]
    fig, axes = plt.subplots(1, len(tables), figsize=(3.6 * len(tables), 3.4), squeeze=False,
                             sharey=True)
    for ax, (corner, rows) in zip(axes[0], tables):
        bands = sorted({b for b, _, _, _ in rows})
        for b in bands:
            pts = sorted((f, g) for bb, f, d, g in rows if bb == b and d == 0)
            lock = len(pts) > 2
            ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=1.2 if lock else 0.6,
                    color="black" if lock else plt.cm.viridis(b / 127),
                    marker="o" if lock else None, ms=2)
            if lock:
                ax.annotate(f"lock band {b}", (pts[-1][0], pts[-1][1]), fontsize=7,
                            xytext=(-60, -12), textcoords="offset points")
        ax.axhline(4.0, color="red", lw=0.8, ls="--")
        ax.axhspan(3.6, 4.4, color="red", alpha=0.08)
        ax.set_title(f"{corner}: bands {bands[0]} to {bands[-1]}", fontsize=9)
        ax.set_xlabel("fine code")
        ax.set_ylim(3.1, 5.1)
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("frequency (GHz); lower bands on top")
    if run:
        fig.suptitle(f"DCO tuning by band (transistors, schematic), {run}", fontsize=9)
    fig.tight_layout()
    out = Path(argv[-1])
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1:])
