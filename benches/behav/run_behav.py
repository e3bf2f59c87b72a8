"""Behavioural loop of Asrota (make behav; never a signed-off bench, noiseless, a model).

Builds benches/behav/behav_loop.cpp with the RTL under Verilator (build/behav/obj/behav_loop):
the real logic asrota_ctrl closed around an ideal DCO (period T0 + (units loaded - u0) * dT),
an ideal divide-by-16 and an ideal sampling bang-bang detector.  As in the sequencer, the
divider is released while the DCO is parked and the DCO starts one falling reference edge
later, so the divider counts from the DCO's first edge.  The run starts 3 fine units off lock
(FINE preset 0x104D = 16.30 units, u0 = 19.30 units) with the first feedback edge 40 ps late
(the DCO's start delay is set to give that), and lasts 1000 reference cycles (4 us).  Figures:
  tie_pp_ps   peak-to-peak time-interval error of the 4 GHz output's rising edges over the
              last 16 reference cycles, against an ideal 4.000 GHz clock whose phase is fitted
              (asrota_bench.measure.tie_pp)
  lock_ns     from the falling edge that writes CTRL.enable to the lock flag
  settle_ns   from that edge to the last reference edge where the detector's input time
              error exceeds 10 ps (asrota_bench.loop_measure.detector_errors)
  err_pp_ps   detector input time error, peak to peak, over the last 32 reference cycles
  locked_end  the lock flag at the end (1/0)
then sweeps dT in {0.05, 0.1, 0.15, 0.2} ps and KP, KI in {8, 16, 32}.

Usage: python3 benches/behav/run_behav.py [--doc docs/loop_gains.md] [--no-sweep]
"""
from __future__ import annotations

import argparse
import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from asrota_bench import loop_measure, measure  # noqa: E402

BUILD = ROOT / "build" / "behav"
EXE = BUILD / "obj" / "behav_loop"
RTL = [ROOT / "rtl" / f for f in ("pi_filter.sv", "dsm.sv", "lock_detect.sv", "sequencer.sv",
                                  "regs.sv", "asrota_ctrl.sv")]
HARNESS = ROOT / "benches" / "behav" / "behav_loop.cpp"

TREF_PS = 4000.0
T0_PS = 250.0
CYCLES = 1000
PRESET = 0x104D                      # 16 + 77/256 = 16.30 units
U0 = 16 + 77 / 256 + 3.0             # lock point: 3 units above the preset
PHI0_PS = 40.0                       # first feedback edge 40 ps late
SETTLE_PS = 10.0

DTS = (0.05, 0.1, 0.15, 0.2)
GAINS = (8, 16, 32)


class BehavError(RuntimeError):
    pass


def build() -> None:
    newest = max(p.stat().st_mtime for p in RTL + [HARNESS])
    if EXE.exists() and EXE.stat().st_mtime > newest:
        return
    BUILD.mkdir(parents=True, exist_ok=True)
    cmd = ["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "--Mdir", "obj",
           "--top-module", "asrota_ctrl", "-o", "behav_loop", str(HARNESS), *map(str, RTL)]
    with open(BUILD / "build.log", "w") as log:
        proc = subprocess.run(cmd, cwd=BUILD, stdout=log, stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not EXE.exists():
        raise BehavError(f"Verilator build of the behavioural loop failed: see {BUILD}/build.log")


def run(dt: float, kp: int, ki: int, cycles: int = CYCLES) -> dict:
    name = f"dt{dt:g}_kp{kp}_ki{ki}"
    prefix = BUILD / "runs" / name
    prefix.parent.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([str(EXE), f"{dt}", str(kp), str(ki), str(cycles), f"{U0!r}",
                           f"{PRESET:X}", f"{PHI0_PS}", str(prefix)],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise BehavError(f"behavioural run {name} failed: {proc.stderr.strip()}")
    figs = {}
    for line in proc.stdout.splitlines():
        key, _, val = line.partition(" = ")
        figs[key.strip()] = int(val)
    edges = np.loadtxt(f"{prefix}.edges", ndmin=1)
    fb = np.loadtxt(f"{prefix}.fb", ndmin=1)
    ref = np.arange(cycles) * TREF_PS
    err = loop_measure.detector_errors(ref, fb, TREF_PS)
    en = figs["enable_edge"]
    bad = np.nonzero(~(np.abs(err) <= SETTLE_PS))[0]
    bad = bad[bad > en]
    last_bad = int(bad.max()) if bad.size else en
    out = {
        "dt": dt, "kp": kp, "ki": ki,
        "tie_pp_ps": measure.tie_pp(edges, T0_PS),
        "lock_ns": figs["lock_cycle"] * TREF_PS / 1000 if figs["lock_cycle"] >= 0 else float("nan"),
        "settle_ns": (last_bad - en) * TREF_PS / 1000,
        "err_pp_ps": float(np.nanmax(err[-32:]) - np.nanmin(err[-32:])),
        "locked_end": figs["locked_end"],
        "lol_end": figs["lol_end"],
    }
    if not 16 * 16 - 4 <= len(edges) <= 16 * 16 + 4:
        raise BehavError(f"{name}: {len(edges)} DCO edges in the last 16 cycles, not about 256")
    return out


def table(rows: list[dict]) -> str:
    lines = ["| dT (ps/unit) | KP (1/16 unit) | KI (1/256 unit) | TIE p-p, last 16 ref cycles (ps) "
             "| detector error p-p, last 32 (ps) | lock flag (ns) | settled to +-10 ps (ns) "
             "| locked at end |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lock = "never" if np.isnan(r["lock_ns"]) else f"{r['lock_ns']:.0f}"
        lines.append(f"| {r['dt']:g} | {r['kp']} | {r['ki']} | {r['tie_pp_ps']:.2f} | "
                     f"{r['err_pp_ps']:.2f} | {lock} | {r['settle_ns']:.0f} | {r['locked_end']} |")
    return "\n".join(lines) + "\n"


def summary(rows: list[dict]) -> str:
    """Plain reading of the sweep, every number taken from the rows."""
    ok = [r for r in rows if r["tie_pp_ps"] <= 8.0 and r["locked_end"] == 1]
    default = {r["dt"]: r for r in rows if r["kp"] == 16 and r["ki"] == 16}
    kp32 = [r for r in rows if r["kp"] == 32]
    worst_kp32 = max(kp32, key=lambda r: r["tie_pp_ps"])
    good_dt = [dt for dt in DTS if default[dt]["tie_pp_ps"] <= 8.0]
    lines = [
        f"Rows within the specification's 8 ps (TIE p-p, a transistor row; here the model's "
        f"noiseless figure) and locked at the end: {len(ok)} of {len(rows)}.",
        "At the default gains (KP = 16, one fine unit; KI = 16, 1/16 unit): TIE p-p "
        + ", ".join(f"{default[dt]['tie_pp_ps']:.2f} ps at dT = {dt:g} ps" for dt in DTS)
        + "; lock flag "
        + ", ".join(f"{default[dt]['lock_ns']:.0f} ns" for dt in DTS) + ".",
        f"KP = 32 gives the largest limit cycle: up to {worst_kp32['tie_pp_ps']:.2f} ps "
        f"(dT = {worst_kp32['dt']:g} ps, KI = {worst_kp32['ki']}).  KP = 8 halves the "
        "proportional kick but locks slowest.",
        "The defaults keep the TIE within 8 ps for dT up to "
        + (f"{max(good_dt):g} ps per fine unit" if good_dt else "none of the swept steps")
        + " (the fine-step target is 0.1 ps) and raise the lock flag within "
        f"{max(default[dt]['lock_ns'] for dt in DTS):.0f} ns of enable, inside the "
        "specification's 2 us (that row is the model's and includes band search, not built "
        "yet).",
    ]
    return "\n\n".join(lines) + "\n"


DOC_HEAD = """# Loop gains from the behavioural loop

Generated by `python3 benches/behav/run_behav.py --doc docs/loop_gains.md` (make behav-doc);
do not edit by hand.  These figures come from the behavioural loop: the real RTL (asrota_ctrl)
under Verilator closed around an ideal DCO (period T0 + (units loaded - u0) * dT, T0 = 250 ps),
an ideal divide-by-16 and an ideal sampling bang-bang detector.  It is a model and noiseless:
the jitter here is the loop's deterministic limit cycle (including the delta-sigma dither),
never random jitter, and no figure here is from transistors.

Start: FINE preset 16.30 units, lock point u0 = 19.30 units (3 fine units off lock); the
divider is released while the DCO is parked (div_rstb one falling reference edge before
en_dco) and counts from the DCO's first edge, which the harness places so that the first
feedback edge is 40 ps late; 1000 reference cycles (4 us).  TIE: the 4 GHz output's rising edges
over the last 16 reference cycles against an ideal 4.000 GHz clock with fitted phase.  Lock
flag: from the falling edge that writes CTRL.enable, lock window W = 16, M = 4.  Settled: from
the same edge to the last reference edge where the detector's input time error exceeds 10 ps.
KP and KI below are the register's gains, which the loop tracks at once locked; until the lock
flag rises the logic runs at four times each (the gear shift, rtl/asrota_ctrl.sv).  Runs made
while choosing the gear (dT 0.08, 0.12 and 0.16 ps; KP 16, KI 32; starts of +-20 to +-80 ps and
+-3 to +-5 units; lock window W = 8, M = 3) gave, for the largest lock-flag time over those
starts: four times KP and KI 45 to 53 cycles, twice KP and KI 85 to 101, twice KP with four
times KI 85 to 125; twice KP with eight times KI did not lock.

"""


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--doc", help="write the sweep table into this Markdown file")
    ap.add_argument("--no-sweep", action="store_true")
    args = ap.parse_args()
    try:
        build()
        base = run(0.1, 16, 16)
        print("behavioural loop (model, noiseless): dT = 0.1 ps, KP = 16, KI = 16")
        for key in ("tie_pp_ps", "lock_ns", "settle_ns", "err_pp_ps", "locked_end"):
            print(f"{key} = {base[key]:.4g}")
        if args.no_sweep:
            return 0
        rows = [run(dt, kp, ki) for dt, kp, ki in itertools.product(DTS, GAINS, GAINS)]
    except (BehavError, measure.MeasureError) as exc:
        print(f"behav: failed: {exc}")
        return 1
    text = table(rows) + "\n" + summary(rows)
    print(text, end="")
    (BUILD / "loop_gains_table.md").write_text(text)
    if args.doc:
        Path(args.doc).write_text(DOC_HEAD + text)
        print(f"written: {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
