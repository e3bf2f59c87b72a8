#!/usr/bin/env python3
"""The cost of each bench of a whole sign-off run, bench by bench and corner by corner, as a
Markdown table: ngspice runs, transient time points, Newton iterations, ngspice's analysis
time and the bench's wall minutes.

    python3 benches/ci_cost.py [RUN_DIR]      (default build/signoff/asrota)

Read from the run's folders (RUN_DIR/spec/<bench>/<corner>/): every ngspice log below a
corner's folder that holds `rusage all` lines is one run; its time points are "Accepted
timepoints", its iterations "Total iterations", its analysis time "Total analysis time".
That time is ngspice's own clock of the run, which counts the time the run waits for a core:
in the sign-off run of 2026-12-20 the analysis times of all runs added up to 977 minutes in
73 minutes on 8 cores, so it is no measure of CPU time under load; the time points and
iterations are the work, whatever the load.  The wall minutes are
the time from the bench's command file (command.log.cmd, written when signoff starts the
bench) to the last write of its command.log.  A bench folder without a command log fails."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def log_cost(text: str):
    """(time points, analysis s, iterations) of one ngspice log, None when it has no rusage
    lines; a log with some of the three lines but not all is garbled and fails."""
    pts = re.findall(r"^Accepted timepoints\s*=\s*(\d+)", text, re.M)
    cpu = re.findall(r"^Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text, re.M)
    its = re.findall(r"^Total iterations\s*=\s*(\d+)", text, re.M)
    if not pts and not cpu and not its:
        return None
    if not pts or not cpu or not its:
        raise SystemExit("a log holds only part of ngspice's rusage lines")
    return sum(int(p) for p in pts), sum(float(c) for c in cpu), sum(int(i) for i in its)


def corner_cost(folder: Path) -> dict:
    cmd, log = folder / "command.log.cmd", folder / "command.log"
    if not cmd.exists() or not log.exists():
        raise SystemExit(f"{folder}: no command log")
    runs = pts = its = 0
    cpu = 0.0
    for path in sorted(folder.rglob("*.log")):
        if path == log:
            continue
        c = log_cost(path.read_text(errors="replace"))
        if c is not None:
            runs += 1
            pts += c[0]
            cpu += c[1]
            its += c[2]
    return {"runs": runs, "points": pts, "iterations": its, "analysis_min": cpu / 60,
            "wall_min": (log.stat().st_mtime - cmd.stat().st_mtime) / 60}


def table(run_dir: Path) -> str:
    spec = run_dir / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is missing")
    lines = ["| bench | corner | ngspice runs | time points | iterations | analysis min "
             "(ngspice's clock) | wall min |", "|---|---|---|---|---|---|---|"]
    total = 0
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for corner in sorted(p for p in bench.iterdir() if p.is_dir()):
            c = corner_cost(corner)
            total += c["iterations"]
            lines.append(f"| {bench.name} | {corner.name} | {c['runs']} | {c['points']} | "
                         f"{c['iterations']} | {c['analysis_min']:.1f} | {c['wall_min']:.1f} |")
    lines.append(f"| all | | | | {total} | | |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "asrota"))
