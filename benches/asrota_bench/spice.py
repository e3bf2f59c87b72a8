"""Run ngspice on ASAP7 for Asrota's benches.

A command bench under signoff gets the corner's header (kit models, .temp, .param vdd and the
corner's params cscale rscale cwire sigvt) in $SIGNOFF_HEADER and the leaf cells in
$SIGNOFF_NETLIST; it works in $SIGNOFF_DIR.  Outside signoff (make targets, design work) the same
header is built here from the locked corner table, so a bench runs the same way in both.

The wire-load scale lives here, in one place: every stated wire load in circuits/ and in the
decks the benches write is its multiple of {wires*cwire*cscale}, and header_text() defines
`.param wires` once in every deck, from the bench's command line (--wires N; signoff's
[vars] wires, signoff/asrota.toml).  A deck that uses a wire load and lacks the parameter
makes ngspice stop ("Undefined parameter [wires]").  Pin loads, stated output loads and
device capacitors carry no scale.  tests/test_wire_loads.py checks every wire load for it.

Every run gets its own folder with a .spiceinit that loads the kit's BSIM-CMG (OSDI) and sets
one thread.  A run that ngspice aborts can still exit 0, so the log is scanned and the results
are required to exist.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "asrota.limits.toml"
LEAF_CELLS = ["refbuf", "bbpd", "dco_stage", "phbuf", "div16", "phmux", "div23", "rotator",
              "syncdiv", "outbuf"]
# Levels above the leaf cells: included by the decks, never listed as cells.
PARENTS = ["dco_ring", "dco_core", "phdiv"]

BAD_LOG = re.compile(r"^(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted"
                     r"|doAnalyses: TRAN:  Timestep too small", re.M)


class SimError(RuntimeError):
    """A simulation that failed, aborted or left no results."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set: the ASAP7 kit can't be found")
    return Path(root)


def corner() -> dict:
    """The corner of this run: from signoff's variables, or SIGNOFF_CORNER looked up in the
    locked corner table (default tt_0p70_25c) when run outside signoff."""
    name = os.environ.get("SIGNOFF_CORNER", "tt_0p70_25c")
    if "SIGNOFF_VDD" in os.environ:
        env = os.environ
        return {"name": name, "process": env["SIGNOFF_PROCESS"], "vdd": float(env["SIGNOFF_VDD"]),
                "temp": float(env["SIGNOFF_TEMP"]), "cscale": float(env["SIGNOFF_CSCALE"]),
                "rscale": float(env["SIGNOFF_RSCALE"]), "cwire": float(env["SIGNOFF_CWIRE"]),
                "sigvt": float(env["SIGNOFF_SIGVT"])}
    table = tomllib.loads(LIMITS.read_text())
    for c in table["corner"]:
        if c["name"] == name:
            return {"name": name, "process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                    **c["params"]}
    raise SimError(f"corner {name} is not in {LIMITS.name}")


# The wire-load scale of this process's decks (set_wires); None until a bench sets it.
_WIRES: float | None = None
# Design runs outside signoff (sizing/, benches/blocks/, make step-check) that give no scale
# run at the stated wire loads.
DESIGN_WIRES = 1.0


def wires_value(text) -> float:
    """A wire-load scale from the command line: a finite number above 0 (1 the stated loads,
    2 every wire load doubled).  Raises ValueError on anything else."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"wire-load scale {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"wire-load scale {text!r} is not a number above 0")
    return value


def add_wires_option(parser, required: bool = True) -> None:
    """--wires N on a bench's command line (signoff/asrota.toml passes `--wires $wires`).
    Required for the signed-off benches, so a configuration that leaves it out fails."""
    def parse(text):
        try:
            return wires_value(text)
        except ValueError as why:
            raise argparse.ArgumentTypeError(str(why)) from None
    parser.add_argument("--wires", type=parse, required=required,
                        default=None if required else DESIGN_WIRES,
                        help="wire-load scale: every stated wire load times this (1 as "
                             "stated, 2 doubled)")


def set_wires(value) -> float:
    """Set the wire-load scale of every deck this process builds (header_text); returns it."""
    global _WIRES
    _WIRES = wires_value(value)
    return _WIRES


def wires() -> float:
    """The wire-load scale of this process's decks.  Under signoff (SIGNOFF_HEADER set) a bench
    must have set it from its --wires (SimError otherwise: a variant's scale is never left to a
    default); outside signoff a design run that set none runs at DESIGN_WIRES."""
    if _WIRES is not None:
        return _WIRES
    if os.environ.get("SIGNOFF_HEADER"):
        raise SimError("the wire-load scale is not set: the bench needs --wires N "
                       "(signoff/asrota.toml: --wires $wires)")
    return DESIGN_WIRES


def wires_line() -> str:
    """The deck's one definition of the wire-load scale."""
    return f".param wires={wires():.12g}\n"


def header_text(seed: int | None = None) -> str:
    """The corner's header: signoff's own file when it gave one, else the same lines built here,
    then the wire-load scale (.param wires, wires()).  seed sets ngspice's random seed (agauss
    for delvtrand in mismatch runs)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        text = Path(path).read_text()
    else:
        c = corner()
        model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{c['process'].upper()}.pm"
        text = (f"* {c['name']}\n.include {model}\n.option seed=1\n.temp {c['temp']}\n"
                f".param vdd={c['vdd']}\n.param cscale={c['cscale']}\n.param rscale={c['rscale']}\n"
                f".param cwire={c['cwire']}\n.param sigvt={c['sigvt']}\n")
    if re.search(r"^\s*\.param\s+wires\b", text, re.M | re.I):
        raise SimError("the corner's header already defines wires: the scale is defined once, "
                       "here")
    if not text.endswith("\n"):
        text += "\n"
    text += wires_line()
    if seed is not None:
        text = re.sub(r"^\.option seed=\S+", "", text, flags=re.M) + f".option seed={int(seed)}\n"
    return text


def leaf_netlist_text() -> str:
    """The leaf cells as signoff gives them, else read from circuits/."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join((ROOT / "circuits" / f"{c}.sp").read_text() for c in LEAF_CELLS
                     if (ROOT / "circuits" / f"{c}.sp").exists())


def parents_text() -> str:
    """The levels above the leaves (dco_ring, phdiv), included as they are."""
    return "".join(f".include {ROOT / 'circuits' / (p + '.sp')}\n" for p in PARENTS
                   if (ROOT / "circuits" / f"{p}.sp").exists())


def with_mismatch(netlist: str) -> str:
    """Give every transistor a threshold offset drawn with sigma sigvt (delvtrand).  agauss in a
    subcircuit's device line is drawn anew for every instance, from the run's seed."""
    out = []
    for line in netlist.splitlines():
        if re.match(r"^\s*N\S*\s", line, re.I) and "delvtrand" not in line.lower():
            line = line.rstrip() + " delvtrand={agauss(0,sigvt,1)}"
        out.append(line)
    return "\n".join(out) + "\n"


def merge_parallel(netlist: str) -> str:
    """For nominal runs: merge transistors drawn as parallel instances (same subcircuit, same
    drain, gate, source, bulk, model and length, no threshold offset) into one instance with
    the fins and junction areas summed, which BSIM-CMG scales exactly.  The cells draw wide
    devices as several one-fin instances so that each draws its own offset in mismatch runs;
    nominally they are one device, and fewer instances make the long runs faster.  Lines
    with delvtrand (mismatch runs) and any other element are kept as they are."""
    out, groups, order = [], {}, []

    def flush():
        for key in order:
            lines = groups[key]
            if len(lines) == 1:
                out.append(lines[0])
                continue
            tot = {k: 0.0 for k in ("nfin", "adej", "asej", "pdej", "psej")}
            for ln in lines:
                for k in tot:
                    m = re.search(rf"\b{k}=([-+0-9.eE]+)", ln)
                    if not m:
                        raise ValueError(f"parallel device without {k}: {ln}")
                    tot[k] += float(m.group(1))
            ln = lines[0]
            ln = re.sub(r"\bnfin=\S+", f"nfin={int(round(tot['nfin']))}", ln)
            for k in ("adej", "asej", "pdej", "psej"):
                ln = re.sub(rf"\b{k}=\S+", f"{k}={tot[k]:.6g}", ln)
            out.append(ln)
        groups.clear()
        order.clear()

    for line in netlist.splitlines():
        s = line.strip()
        is_dev = re.match(r"^N\S*\s", s, re.I) and "delvtrand" not in s.lower() \
            and "nfin=" in s
        if is_dev:
            f = s.split()
            lm = re.search(r"\bl=(\S+)", s)
            key = (tuple(f[1:6]), lm.group(1) if lm else "")
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(s)
            continue
        if s.lower().startswith((".subckt", ".ends")):
            flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n"


def run_folder(name: str) -> Path:
    """A folder of its own for one ngspice run, under $SIGNOFF_DIR or build/benches."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "benches")
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spiceinit() -> str:
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nosdi {osdi}\n"


# The options of every transient deck: trap integration and the KLU sparse solver.  KLU
# factors the same matrices as the default Sparse solver (the same equations, tolerances and
# time steps), only faster: device evaluation is about 89 % of a run and the factor and solve
# most of the rest (a divider chain's deck, 6 ns at tt: matrix load 53.6 s, factor 3.6 s,
# solve 1.1 s with Sparse; factor 2.0 s, solve 0.5 s with KLU).  Measured 2026-12-22 on decks
# of the CI run on 1f7fba9, each alone on this machine (docs/failures/ci-over-time.md, 2026-12-22):
# the same time points and iterations and waveforms within 0.3 uV.  The .noise decks keep
# Sparse (`.option sparse`): KLU breaks .noise here.
TRAN_OPTIONS = ".option method=trap klu"


# Niceness of the side runs (the DCO and divider benches' ngspice runs): the loop bench's one
# long run per corner is the critical path of a whole sign-off run, where every bench runs at
# every corner at once, so the shorter runs yield the cores to it.  It changes no result.
SIDE_NICE = 10


def run(deck: str, folder: Path, name: str = "deck", minutes: float | None = None,
        needs: list[str] | None = None, nice: int = 0) -> Path:
    """Run one deck in batch mode in folder (at the given niceness).  Raises SimError when
    ngspice fails, aborts, prints an error, or leaves any file of needs missing or empty, and
    when it runs longer than `minutes` if that is given.  The benches give none: under signoff
    the bench's own time-out (signoff/asrota.toml) ends a run that hangs, and a wall-clock limit
    inside would fail a sound run on a slower or busier machine."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    if "rusage" not in deck and re.search(r"^quit\s*$", deck, re.M):
        # the run's cost (time points, iterations, CPU) goes to the log: run_cost reads it
        deck = re.sub(r"^quit\s*$", "rusage all\nquit", deck, count=1, flags=re.M)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    for stale in needs or []:
        (folder / stale).unlink(missing_ok=True)
    argv = ["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"]
    if nice:
        argv = ["nice", "-n", str(int(nice))] + argv
    out_path = folder / f"{name}.out"
    t_start = time.time()
    try:
        with open(out_path, "wb") as out:
            proc = subprocess.Popen(argv, cwd=folder, stdin=subprocess.DEVNULL, stdout=out,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    timer = None
    if minutes is not None:
        timer = threading.Timer(minutes * 60, proc.kill)
        timer.start()
    # os.wait4 reaps the child and gives its own rusage: the run's CPU time from the operating
    # system, whatever else runs beside it (threads of run_many each wait for their own child)
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    t_end = time.time()
    if timer is not None:
        timer.cancel()
        if proc.returncode < 0:
            raise SimError(f"{folder / name}.sp timed out after {minutes} minutes")
    text = log.read_text(errors="replace") if log.exists() else ""
    text += out_path.read_bytes().decode(errors="replace")
    bad = BAD_LOG.search(text)
    if proc.returncode != 0 or bad:
        why = bad.group(0) if bad else f"exit {proc.returncode}"
        raise SimError(f"{folder / name}.sp failed ({why}); see {log}")
    for need in needs or []:
        path = folder / need
        if not path.exists() or path.stat().st_size == 0:
            raise SimError(f"{folder / name}.sp left no {need}; see {log}")
    cost = run_cost(text)
    record = cpu_record(name, usage, t_start, t_end, cost)
    write_cpu_record(folder / f"{name}{CPU_SUFFIX}", record)
    if cost is not None:
        COSTS.append({**cost, "cpu_os_s": record["cpu_s"]})
    return log


# The CPU record of one run, beside its log: <name>.cpu.json
CPU_SUFFIX = ".cpu.json"
CPU_KEYS = ("deck", "user_s", "sys_s", "cpu_s", "start_unix", "end_unix", "points",
            "iterations", "rejected", "analysis_s")


def cpu_record(name: str, usage, t_start: float, t_end: float, cost: dict | None) -> dict:
    """One run's cost: CPU seconds from the child's rusage (user, system, their sum), its
    start and end (Unix seconds, for the order of runs) and the work from its rusage lines
    (time points, iterations, rejected points; zero for a run without a transient) with
    ngspice's analysis clock beside them (wall time of the analysis, not CPU)."""
    c = cost or {"points": 0.0, "iterations": 0.0, "rejected": 0.0, "cpu_s": 0.0}
    return {"deck": name, "user_s": round(usage.ru_utime, 3), "sys_s": round(usage.ru_stime, 3),
            "cpu_s": round(usage.ru_utime + usage.ru_stime, 3),
            "start_unix": round(t_start, 3), "end_unix": round(t_end, 3),
            "points": int(c["points"]), "iterations": int(c["iterations"]),
            "rejected": int(c["rejected"]), "analysis_s": float(c["cpu_s"])}


def write_cpu_record(path: Path, record: dict) -> None:
    Path(path).write_text(json.dumps(record) + "\n")


def read_cpu_record(path: Path) -> dict:
    """Read one run's CPU record; a missing, unreadable or incomplete file fails."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} is missing")
    try:
        rec = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as why:
        raise SimError(f"{path} can't be read: {why}") from None
    if not isinstance(rec, dict) or set(rec) != set(CPU_KEYS):
        raise SimError(f"{path}: expected the fields {', '.join(CPU_KEYS)}")
    for key in CPU_KEYS[1:]:
        v = rec[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise SimError(f"{path}: {key} is not a number of at least 0")
    if abs(rec["user_s"] + rec["sys_s"] - rec["cpu_s"]) > 0.01 or rec["end_unix"] < rec["start_unix"]:
        raise SimError(f"{path}: its times do not add up")
    return rec


# The cost of every run of this process (run_cost of its log), for cost_note.
COSTS: list[dict] = []

_COST_KEYS = {"points": r"Transient timepoints", "iterations": r"Transient iterations",
              "rejected": r"Rejected timepoints", "cpu_s": r"Total analysis time \(seconds\)"}


def run_cost(text: str) -> dict | None:
    """The cost of one run from the `rusage all` lines of its log: transient time points,
    transient iterations, rejected time points and analysis CPU seconds.  None when the log
    has none of them (a deck without rusage); a log with some but not all is an error."""
    found = {}
    for key, label in _COST_KEYS.items():
        m = re.search(rf"^{label}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if m:
            found[key] = float(m.group(1))
    if not found:
        return None
    if len(found) != len(_COST_KEYS):
        missing = sorted(set(_COST_KEYS) - set(found))
        raise SimError(f"the run's rusage lines lack {', '.join(missing)}")
    return found


def cost_note() -> None:
    """Print the summed cost of this process's ngspice runs as a note (ngspice rusage)."""
    if not COSTS:
        note("cost: no run reported rusage")
        return
    tot = {k: sum(c[k] for c in COSTS) for k in _COST_KEYS}
    note(f"cost: {len(COSTS)} ngspice runs, {tot['points']:.0f} time points, "
         f"{tot['iterations']:.0f} iterations, {tot['rejected']:.0f} rejected, "
         f"{tot['cpu_s'] / 60:.1f} CPU min")


def jobs() -> int:
    """Parallel ngspice runs inside one bench: ASROTA_JOBS, else a third of the cores
    (signoff runs the three corners side by side)."""
    if os.environ.get("ASROTA_JOBS"):
        return max(1, int(os.environ["ASROTA_JOBS"]))
    return max(1, (os.cpu_count() or 2) // 3)


def run_many(tasks, workers: int | None = None):
    """tasks: callables; run them side by side, each its own ngspice (one thread each).
    Returns their results in order; the first error is raised once all have ended."""
    with ThreadPoolExecutor(workers or jobs()) as pool:
        futures = [pool.submit(task) for task in tasks]
    return [f.result() for f in futures]


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read a file written by 'wrdata FILE v(a) v(b) ...' (with 'set wr_singlescale'): a time
    column then one column for each vector.  Fails on a missing, empty or ragged file."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path} can't be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise SimError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows; "
                       f"expected time and {len(names)} vectors")
    out = {"time": data[:, 0]}
    for i, name in enumerate(names):
        out[name] = data[:, i + 1]
    if not np.all(np.diff(out["time"]) >= 0):
        raise SimError(f"{path}: time is not increasing")
    return out


def read_meas(log: Path, names: list[str]) -> dict[str, float]:
    """Read '.meas' results 'name = value' from an ngspice log; a missing or failed one fails."""
    text = Path(log).read_text(errors="replace")
    out = {}
    for name in names:
        m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
        if not m:
            raise SimError(f"measure {name} is missing from {log}")
        out[name] = float(m.group(1))
    return out


def emit(name: str, value) -> None:
    """Print a figure as signoff reads it: 'name = number', or 'name = failed'."""
    if value is None or (isinstance(value, float) and not np.isfinite(value)):
        print(f"{name} = failed", flush=True)
    else:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text: str) -> None:
    """A short plain note on the bench's output (never starting with an error word)."""
    print(f"note: {text}", flush=True)


def fail(text: str) -> None:
    """Stop a bench whose simulation failed: the reason on stderr, exit non-zero."""
    print(f"bench stopped: {text}", file=sys.stderr, flush=True)
    sys.exit(1)
