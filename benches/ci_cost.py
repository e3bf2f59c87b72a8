#!/usr/bin/env python3
"""The cost of a sign-off run, bench by bench and corner by corner, in CPU minutes, and the
figures of the run against those of the README's results table.

    python3 benches/ci_cost.py [RUN_DIR ...]                 the cost table and the 2-core estimate
    python3 benches/ci_cost.py RUN_DIR ... --doc docs/ci_cost.md --name TEXT
            [--cost-before RUN_DIR ... | --before-doc OLD.md] [--before-name TEXT]
                                                             writes docs/ci_cost.md
--name names the run the folders hold (its commit and date, e.g. "the sign-off run of .ci/run
on 1234abc, 2026-12-21 08:30 UTC"), and --before-name the run it is compared with: a doc that
does not say which runs it compares is not written.  --before-doc quotes the cost table and the
core estimates of an earlier generated docs/ci_cost.md (whose run folder is gone) as that run's.

RUN_DIR defaults to build/signoff/asrota-w1 (a whole `signoff run` at the stated wire loads;
build/signoff/asrota-w2 holds the run with every wire load doubled, and runs made before the
configuration's wire-load variants wrote build/signoff/asrota); folders of `signoff sim` runs
(build/signoff/NAME) are read alike, several at once, each bench and corner once.

Read from RUN_DIR/spec/<bench>/<corner>/:
- every ngspice run: a log below the corner's folder that holds `rusage all` lines, with the
  CPU record that benches/asrota_bench/spice.py's runner writes beside it (<deck>.cpu.json:
  the child's user and system seconds from os.wait4, its start and end, its time points,
  iterations and ngspice's analysis clock).  A run log without its record, or a garbled
  record, fails: a cost that can't be read is no zero.
- bench.cpu.json, where the bench writes it (benches/model.py, benches `model` and `loop`):
  the bench process's own CPU (Python: the model's runs and the measurements) and that of its
  reaped children.  Where it is missing the bench's CPU is its ngspice runs' alone (the table
  says so).
- command.log.cmd and command.log: the bench's wall time (signoff writes the first when it
  starts the bench; the last write of the second ends it).  A corner folder without them fails.
- the figures: each `NAME = value` line of command.log (a figure printed as `failed` is kept
  as such).

CPU minutes are the operating system's (user plus system), not ngspice's "Total analysis
time", which is the analysis's wall time and counts the time a run waits for a core.

A bench's path is the CPU time of its longest chain of ngspice runs that followed one
another (no run of the chain overlapping the next in time), plus the bench's own Python CPU
where recorded: the least time the bench takes with a core of its own.  On a machine of C
cores the spec check takes at least max(W / C, P), W the CPU minutes of all benches and P the
longest path; a schedule that never leaves a core idle while work waits ends by W / C +
(1 - 1/C) P (Graham's bound for list scheduling)."""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEFORE = Path(__file__).resolve().with_name("ci_cost_before.toml")
CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")
RUSAGE = re.compile(r"^(Transient timepoints|Transient iterations|Accepted timepoints|"
                    r"Total iterations|Total analysis time)", re.M)
CPU_SUFFIX = ".cpu.json"
CPU_KEYS = ("deck", "user_s", "sys_s", "cpu_s", "start_unix", "end_unix", "points",
            "iterations", "rejected", "analysis_s")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)


def stop(text: str):
    raise SystemExit(f"ci_cost: {text}")


def read_record(path: Path) -> dict:
    """One run's CPU record (spice.py's cpu_record); missing, unreadable, incomplete or
    inconsistent fails."""
    if not path.exists():
        stop(f"{path} is missing: the run's CPU time is not known")
    try:
        rec = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as why:
        stop(f"{path} can't be read: {why}")
    if not isinstance(rec, dict) or set(rec) != set(CPU_KEYS):
        stop(f"{path}: expected the fields {', '.join(CPU_KEYS)}")
    for key in CPU_KEYS[1:]:
        v = rec[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
                or v < 0:
            stop(f"{path}: {key} is not a number of at least 0")
    if abs(rec["user_s"] + rec["sys_s"] - rec["cpu_s"]) > 0.01:
        stop(f"{path}: user plus system is not its CPU time")
    if rec["end_unix"] < rec["start_unix"]:
        stop(f"{path}: the run ends before it starts")
    return rec


def read_bench_cpu(path: Path) -> dict | None:
    """bench.cpu.json: {self_cpu_s, children_cpu_s, wall_s}; None when the bench wrote none,
    garbled fails."""
    if not path.exists():
        return None
    try:
        rec = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as why:
        stop(f"{path} can't be read: {why}")
    keys = ("self_cpu_s", "children_cpu_s", "wall_s")
    if not isinstance(rec, dict) or set(rec) != set(keys):
        stop(f"{path}: expected the fields {', '.join(keys)}")
    for k in keys:
        v = rec[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
                or v < 0:
            stop(f"{path}: {k} is not a number of at least 0")
    return rec


def runs_of(folder: Path) -> list[dict]:
    """The CPU records of every ngspice run below a corner's folder: one for each log that
    holds rusage lines (command.log, the bench's own output, excepted)."""
    out = []
    for log in sorted(folder.rglob("*.log")):
        if log.parent == folder and log.name == "command.log":
            continue
        if not RUSAGE.search(log.read_text(errors="replace")):
            continue
        rec = read_record(log.with_name(log.stem + CPU_SUFFIX))
        rec["folder"] = str(log.parent.relative_to(folder))
        out.append(rec)
    return out


def longest_chain_s(runs: list[dict]) -> float:
    """CPU seconds of the heaviest chain of runs each starting after the one before ended."""
    rs = sorted(runs, key=lambda r: r["end_unix"])
    best = []
    for i, r in enumerate(rs):
        prev = [best[j] for j in range(i) if rs[j]["end_unix"] <= r["start_unix"]]
        best.append(r["cpu_s"] + (max(prev) if prev else 0.0))
    return max(best, default=0.0)


def figures_of(text: str) -> dict:
    """The printed figures of a bench's output: NAME -> float, or the string 'failed'."""
    out = {}
    for name, value in FIGURE.findall(text):
        try:
            out[name] = float(value)
        except ValueError:
            out[name] = "failed" if value == "failed" else value
    return out


def corner_cost(folder: Path) -> dict:
    cmd, log = folder / "command.log.cmd", folder / "command.log"
    if not cmd.exists() or not log.exists():
        stop(f"{folder}: no command log")
    runs = runs_of(folder)
    spice_s = sum(r["cpu_s"] for r in runs)
    bench = read_bench_cpu(folder / "bench.cpu.json")
    if bench is not None:
        cpu_s = bench["self_cpu_s"] + bench["children_cpu_s"]
        if bench["children_cpu_s"] + 1.0 < spice_s * 0.99:
            stop(f"{folder}: the bench's children took less CPU than its ngspice runs")
        path_s = longest_chain_s(runs) + bench["self_cpu_s"]
    else:
        cpu_s, path_s = spice_s, longest_chain_s(runs)
    return {"runs": len(runs), "points": sum(r["points"] for r in runs),
            "iterations": sum(r["iterations"] for r in runs),
            "spice_cpu_min": spice_s / 60, "cpu_min": cpu_s / 60,
            "python_recorded": bench is not None, "path_min": path_s / 60,
            "wall_min": (log.stat().st_mtime - cmd.stat().st_mtime) / 60,
            "by_run": runs, "figures": figures_of(log.read_text(errors="replace"))}


def collect(run_dirs) -> dict:
    """(bench, corner) -> corner_cost over the run folders; a bench and corner found twice
    fails."""
    out = {}
    for run_dir in map(Path, run_dirs):
        spec = run_dir / "spec"
        if not spec.is_dir():
            stop(f"{spec} is missing")
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            for corner in sorted(p for p in bench.iterdir() if p.is_dir()):
                key = (bench.name, corner.name)
                if key in out:
                    stop(f"{bench.name} at {corner.name} is in two run folders")
                out[key] = corner_cost(corner)
    if not out:
        stop("no bench in the run folders")
    return out


def table(costs: dict) -> str:
    lines = ["| bench | corner | ngspice runs | time points | iterations | ngspice CPU min | "
             "bench CPU min | path CPU min | wall min |", "|---|---|---|---|---|---|---|---|---|"]
    for (bench, corner), c in sorted(costs.items()):
        star = "" if c["python_recorded"] else " (ngspice only)"
        lines.append(f"| {bench} | {corner} | {c['runs']} | {c['points']} | {c['iterations']} | "
                     f"{c['spice_cpu_min']:.1f} | {c['cpu_min']:.1f}{star} | "
                     f"{c['path_min']:.1f} | {c['wall_min']:.1f} |")
    tot = {k: sum(c[k] for c in costs.values())
           for k in ("runs", "points", "iterations", "spice_cpu_min", "cpu_min")}
    lines.append(f"| all | | {tot['runs']} | {tot['points']} | {tot['iterations']} | "
                 f"{tot['spice_cpu_min']:.1f} | {tot['cpu_min']:.1f} | | |")
    return "\n".join(lines)


def estimate(costs: dict, cores: int = 2) -> dict:
    """W (CPU min of all benches), P (longest path), the floor max(W / C, P) and Graham's
    bound W / C + (1 - 1 / C) P for C cores."""
    if cores < 1:
        stop("cores must be at least 1")
    w = sum(c["cpu_min"] for c in costs.values())
    key, c = max(costs.items(), key=lambda kv: kv[1]["path_min"])
    p = c["path_min"]
    return {"cores": cores, "cpu_min": w, "path_min": p, "path_of": f"{key[0]} at {key[1]}",
            "floor_min": max(w / cores, p), "bound_min": w / cores + (1 - 1 / cores) * p}


def estimate_text(costs: dict) -> str:
    lines = []
    for cores in (2, 8):
        e = estimate(costs, cores)
        lines.append(f"On {cores} cores: the benches' {e['cpu_min']:.1f} CPU minutes take at "
                     f"least {e['floor_min']:.1f} minutes (W / {cores} = "
                     f"{e['cpu_min'] / cores:.1f}; the longest path {e['path_min']:.1f}, "
                     f"{e['path_of']}) and at most {e['bound_min']:.1f} with no core left idle "
                     f"while work waits (W / {cores} + {1 - 1 / cores:.3g} P).")
    return "\n".join(lines)


def load_before(path: Path = BEFORE) -> dict:
    """The typed-in figures of the README's results table: {'source': text, 'figures':
    {'bench.name': {corner: value}}}; a missing, garbled or incomplete file fails."""
    if not path.exists():
        stop(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as why:
        stop(f"{path} can't be read: {why}")
    if not isinstance(data.get("source"), str) or not isinstance(data.get("figure"), list):
        stop(f"{path}: needs source and [[figure]] entries")
    figs = {}
    for f in data["figure"]:
        name = f.get("name")
        if not isinstance(name, str) or "." not in name or name in figs:
            stop(f"{path}: a figure without a bench.name, or twice: {name!r}")
        vals = {k: v for k, v in f.items() if k in CORNERS}
        if set(f) - set(CORNERS) - {"name", "source"} or not vals:
            stop(f"{path}: {name}: unknown keys or no corner")
        for k, v in vals.items():
            if isinstance(v, bool) or not (isinstance(v, (int, float)) or v == "failed"):
                stop(f"{path}: {name} at {k} is not a number or 'failed'")
        figs[name] = {"values": vals, "source": f.get("source", "")}
    return {"source": data["source"], "figures": figs}


def _fmt(v) -> str:
    if v is None:
        return "(not run)"
    if isinstance(v, str):
        return v
    return f"{v:.4g}"


def figure_table(costs: dict, before: dict) -> str:
    """Every figure of the before file at every corner, before and after (the run folders'),
    with the change; then the run folders' other figures of benches model and loop."""
    lines = ["| figure | corner | before | after | change |", "|---|---|---|---|---|"]
    for name, f in before["figures"].items():
        bench, fig = name.split(".", 1)
        for corner in CORNERS:
            if corner not in f["values"]:
                continue
            b = f["values"][corner]
            c = costs.get((bench, corner))
            a = None if c is None else c["figures"].get(fig, "(not printed)")
            ch = ""
            if isinstance(a, float) and isinstance(b, (int, float)):
                ch = f"{a - b:+.4g}"
            lines.append(f"| {name} | {corner} | {_fmt(b)} | {_fmt(a)} | {ch} |")
    return "\n".join(lines)


# The kinds of block run (benches/asrota_bench/blocks.py), by the run folder's name
RUN_KINDS = (("detector", re.compile(r"_det_")), ("noise", re.compile(r"_noise_|_edges$")),
             ("DCO", re.compile(r"_cal$|_steps_|_verify\d+$")), ("transistor loop", re.compile(r"^loop$")))


def run_kind(folder: str) -> str:
    name = Path(folder).name
    for kind, pattern in RUN_KINDS:
        if pattern.search(name):
            return kind
    return "other"


def kind_table(costs: dict) -> str:
    """Each bench and corner's ngspice runs by kind: runs, time points, iterations, CPU min."""
    lines = ["| bench | corner | runs of | ngspice runs | time points | iterations | CPU min |",
             "|---|---|---|---|---|---|---|"]
    for (bench, corner), c in sorted(costs.items()):
        kinds = {}
        for r in c["by_run"]:
            k = kinds.setdefault(run_kind(r["folder"]), [0, 0, 0, 0.0])
            k[0] += 1
            k[1] += r["points"]
            k[2] += r["iterations"]
            k[3] += r["cpu_s"]
        for kind, (n, pts, its, cpu) in sorted(kinds.items()):
            lines.append(f"| {bench} | {corner} | {kind} | {n} | {pts} | {its} | {cpu / 60:.2f} |")
    return "\n".join(lines)


def printed_table(before: dict, after: dict) -> str:
    """Every figure printed in both the before and the after run of a bench and corner."""
    lines = ["| bench | corner | figure | before | after | change |", "|---|---|---|---|---|---|"]
    for key in sorted(set(before) & set(after)):
        fb, fa = before[key]["figures"], after[key]["figures"]
        for name in [n for n in fb if n in fa]:
            b, a = fb[name], fa[name]
            ch = f"{a - b:+.4g}" if isinstance(a, float) and isinstance(b, float) else ""
            lines.append(f"| {key[0]} | {key[1]} | {name} | {_fmt(b)} | {_fmt(a)} | {ch} |")
    return "\n".join(lines)


def quoted_cost(text: str) -> str:
    """The cost table (under '## Cost by bench and corner') and the 'On N cores' estimate lines
    of an earlier generated docs/ci_cost.md; fails when either is missing."""
    head = re.search(r"^## Cost by bench and corner.*$", text, re.M)
    if not head:
        stop("the earlier doc has no '## Cost by bench and corner' section")
    rest = text[head.end():]
    rows = [ln for ln in rest.split("\n## ")[0].splitlines() if ln.startswith("|")]
    est = [ln for ln in rest.split("\n## ")[0].splitlines() if ln.startswith("On ")]
    if len(rows) < 3 or not est:
        stop("the earlier doc's cost section has no table or no core estimate")
    return "\n".join(rows) + "\n\n" + "\n".join(est)


def doc(costs: dict, before: dict, run_dirs, costs_before: dict | None = None,
        before_dirs=(), name: str = "", before_name: str = "",
        before_quote: str | None = None) -> str:
    if not name.strip():
        stop("--name: the doc must name the run it reads (commit and date)")
    if (costs_before or before_quote) and not before_name.strip():
        stop("--before-name: the doc must name the run it compares with (commit and date)")
    rel = ", ".join(_rel(d) for d in run_dirs)
    out = ["# The cost of the sign-off", "",
           "Generated by `python3 benches/ci_cost.py " + " ".join(_rel(d) for d in run_dirs)
           + " --doc docs/ci_cost.md" + (" --cost-before " + " ".join(_rel(d) for d in before_dirs)
                                        if before_dirs else "")
           + (" --before-doc OLD.md" if before_quote else "")
           + " --name ... --before-name ..."
           + "`; do not edit by hand.  CPU minutes are the operating system's (user plus "
             "system of each ngspice run from its rusage, and of the bench's Python where the "
             "bench records it); ngspice's analysis clock is not used.  The path is a bench's "
             "longest chain of ngspice runs one after the other plus its Python: the least "
             "time it takes on a core of its own.", "",
           f"## Cost by bench and corner ({rel})", "",
           f"The run: {name}.", "",
           "Benches in these run folders: " + ", ".join(sorted({b for b, _ in costs}))
           + " (a whole sign-off run has dco, divider, logic, loop, model and power); the "
             "estimate below is for them alone.", "", table(costs), "", estimate_text(costs),
           "", "By kind of run:", "", kind_table(costs), ""]
    if costs_before:
        brel = ", ".join(_rel(d) for d in before_dirs)
        out += [f"## Cost before ({brel})", "", f"The run: {before_name}.", "",
                table(costs_before), "", estimate_text(costs_before), "",
                kind_table(costs_before), ""]
    elif before_quote:
        out += ["## Cost before", "", f"The run: {before_name}; its table and estimates as the "
                "earlier generated docs/ci_cost.md gave them (its run folder is not kept).", "",
                before_quote, ""]
    out += ["## Figures before and after", "",
            f"Before: {before['source']}  After: the run folders above.  A bench not in them "
            "reads (not run).", "", figure_table(costs, before), ""]
    if costs_before:
        out += [f"## Every printed figure, before ({brel}) and after", "",
                printed_table(costs_before, costs), ""]
    return "\n".join(out)


def _rel(path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run_dirs", nargs="*", default=[str(ROOT / "build" / "signoff" / "asrota-w1")])
    ap.add_argument("--doc", help="write this Markdown file")
    ap.add_argument("--cost-before", nargs="*", default=[],
                    help="run folders of the runs before the cut (their cost table)")
    ap.add_argument("--before", default=str(BEFORE), help="the typed-in figures")
    ap.add_argument("--name", default="", help="the run the folders hold: commit and date")
    ap.add_argument("--before-name", default="", help="the run compared with: commit and date")
    ap.add_argument("--before-doc", help="an earlier generated docs/ci_cost.md to quote")
    args = ap.parse_args(argv)
    costs = collect(args.run_dirs)
    if args.doc:
        cb = collect(args.cost_before) if args.cost_before else None
        quote = None
        if args.before_doc:
            path = Path(args.before_doc)
            if not path.is_file():
                stop(f"{path} is missing")
            quote = quoted_cost(path.read_text())
        text = doc(costs, load_before(Path(args.before)), args.run_dirs, cb, args.cost_before,
                   args.name, args.before_name, quote)
        Path(args.doc).write_text(text)
        print(f"wrote {args.doc}")
    else:
        print(table(costs))
        print()
        print(estimate_text(costs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
