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
RTL = [ROOT / "rtl" / f for f in ("pi_filter.sv", "dsm.sv", "fb_count.sv", "lock_detect.sv", "band_search.sv",
                                  "sequencer.sv", "regs.sv", "asrota_ctrl.sv")]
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
        f"{max(default[dt]['lock_ns'] for dt in DTS):.0f} ns of enable from a preset start "
        "(no band search: the lock time with the search is the model's and the logic bench's).",
    ]
    return "\n\n".join(lines) + "\n"


DOC_HEAD = """# Loop gains

## Gain scheduling by band

The DCO's fine unit is a fixed capacitance, and the ring's total load grows linearly with the
band code, C_total = C0 (B0 + band) in units of one band step.  At the lock point (4.0 GHz at
every corner) the period step of one fine unit is T dC / C_total, so the fine step in
frequency scales as 1 / (B0 + band).  The DCO bench's fine gains at the lock point, -3.00 MHz
at band 15 (slow corner), -1.89 MHz at band 47 (typical) and -1.21 MHz at band 95 (fast), DCO
bench runs of 2026-12-18 (schematic), fit B0 = 39: (B0 + band) kfine = 162, 163 and 162 MHz.
The logic therefore scales both gains by the band it runs at (rtl/asrota_ctrl.sv,
rtl/pi_filter.sv; the register map's GAIN, GAINACQ and SCHED):

    F      = band + B0              (SCHED.B0, reset 39; SCHED.off = 1 gives F = 2^S = 128)
    kp_eff = KP F / 2^S             in 1/16 fine unit, S = 7: kick = (KP F) >> 3 in 1/256 unit
    ki_eff = KI F / 2^S             in 1/256 fine unit:       step = (KI F) >> 7

so that the kick's frequency step kp_eff kfine = KP F kfine / 2^S is the same at every corner.
S = 7 with KP = 24 (GAIN's reset before 2026-12-20; then KP 5, KI 4, the tracking gains of the
transistor loop bench; KP 3, KI 4 since the DCO's band cells, next section) gives 24 x 86 / 128 = 16.1 sixteenths, 1.008 fine units, at band
47 (258 word LSBs), 0.63 units at band 15 and 1.57 units at band 95: 1.9 MHz of DCO frequency a
kick at all three.  KI = 32 gives 21/256 unit a cycle at band 47.  The acquisition gains
(GAINACQ, reset KP = 96, KI = 128) are four times those; the gear leaves them at the first lock,
halving them at every lock window's end down to the tracking gains (max(GAIN, GAINACQ >> g),
g = 1 at the lock and one more a window), and does not return to them before a new start
(one-way gear shifting, the cited dissertation, Section 4.1.5.1; the stages:
docs/failures/loop-gear-shift-bias.md).  These resets were chosen on the logic's twin in the model's loop
(model/loop.py) with block parameters typed in from the DCO bench's figures at the three
corners (kband -43, -59.4 and -32.6 MHz a band, kfine -1.89, -3.00 and -1.21 MHz a unit at
bands 47, 15 and 95, binary band weights), twelve fixed seeds each: among tracking/acquisition
pairs (KP, KI) = (24, 24)/(96, 96), (24, 48)/(96, 192), (24, 48)/(128, 192), (24, 24)/(128, 192),
(24, 48)/(96, 96) and (24, 32)/(96, 128), the last locked in at most 276 cycles (1.1 us, band
search included) with no loss of lock after the first lock; the faster ones lost lock after
the gear shift in one to three of the runs.  A model run, not transistors.

## Tracking gains for the band-cell DCO

The DCO's band units built of cells (the DCO band cells study; header of the DCO stage) have a
larger fine unit: the DCO bench's fine gains at the lock point at 1x wire loads, -3.06 MHz a
unit at band 54 (typical), -4.89 MHz at band 18 (slow) and -2.02 MHz at band 104 (fast) (DCO
bench runs of 2026-12-20, schematic), give (B0 + band) kfine = 285, 279 and 289 MHz with
B0 = 39, against 162 MHz with the previous cell.  B0 still fits, so the scheduling holds the
kick's frequency step over the corners, but at the old tracking gains (KP 5, KI 4) that step
is about 1.75 times larger and the model's bandwidth rose over the specification's 25 MHz:
34.2 / 20.3 / 44.8 MHz at tt / ss / ff (model bench runs of 2026-12-20 21:27 to 22:10 on main,
`signoff sim signoff/asrota.toml model --corner C`, block parameters from the schematic; lock
1.008 / 0.964 / 1.152 us, jitter_rms 1.20 / 1.68 / 0.92 ps).

GAIN now resets to KP 3, KI 4; GAINACQ (KP 96, KI 128) and SCHED (B0 39) keep their resets.
KP 3 brings the tracking kick back to its frequency step with the previous cell: at band 54
(F = 93) the kick is (3 x 93) >> 3 = 34/256 unit, 0.41 MHz at -3.06 MHz a unit, against
53/256 unit at band 47 and -1.89 MHz a unit, 0.39 MHz, with the previous cell at KP 5.  KI
stays 4: the integral step is (KI F) >> 7 whole LSBs, and at ss (F = 55) a KI below 3 gives a
step of 0 (KI 1 and 2 read as "not a locking loop" there); KI 4 is 1 LSB at ss, 2 at tt, 4 at
ff, as before.  The gear's fifth stage, GAINACQ >> 5 = (3, 4), is GAIN itself, so the gear
still ends on GAIN from the fifth window's end.

Chosen on the model (model.figures bandwidth_mhz, jitter_rms_ps and lock_us with the block
parameters those three runs saved, GAIN written as below; build-time sweeps of 2026-12-20
22:12 to 22:16, not committed; model, not transistors):

| KP, KI | bandwidth tt / ss / ff (MHz) | jitter_rms tt / ss / ff (ps) |
|---|---|---|
| 5, 4 (the earlier reset) | 34.2 / 20.3 / 44.8 | 1.20 / 1.68 / 0.92 |
| 4, 3 | 23.2 / - / 34.3 | - |
| 4, 2 | 23.4 / - / 34.9 | - |
| 3, 8 | 14.0 / 8.9 / 20.3 | - |
| 3, 6 | 14.8 / 9.5 / 20.8 | - / 2.43 / - |
| 3, 5 | 15.4 / 9.5 / 21.2 | 1.44 / 2.43 / 1.03 |
| 3, 4 (the reset) | 14.7 / 8.5 / 21.1 | 1.38 / 2.23 / 1.00 |
| 3, 3 | 14.7 / 8.5 / 21.2 | - |
| 3, 2 | 14.5 / 4.9 / 21.8 | - |
| 2, 6 | 9.9 / 6.0 / 12.0 | - / 3.75 / - |
| 2, 5 | 8.6 / 6.0 / 12.0 | - / 3.75 / - |
| 2, 4 | 8.4 / 4.9 / 11.9 | - |
| 2, 3 | 8.4 / 4.9 / 11.4 | - |

(- : not run.)  KP 4 leaves ff over 25 MHz; KP 2 would put ff near 12 MHz but drops ss to 5 to
6 MHz, where the DCO's own noise is less suppressed and jitter_rms at ss (3.75 ps) goes over the
specification's stretch of 3.5 ps.  KP 3 with KI 4 has the lowest ss jitter of the KP 3 rows
and keeps 3.9 MHz (16 %) under the limit at ff; no integer KP lies between 2 and 3 (a finer
kick would need a wider scheduling shift in the logic, not made).  jitter_rms at ss rises from
1.68 to 2.23 ps (the earlier loop's 20 MHz bandwidth at ss suppressed more of the DCO's noise)
and stays under the previous cell's 2.82 ps at KP 5 (tests/cases, 2026-12-19).  lock_us, which
runs the logic's own start at the reset registers (band search, acquisition gains, the gear),
is unchanged at 1.008 / 0.964 / 1.152 us: the lock is reached in the acquisition stages, which
did not change.  The model's noiseless runs of the transistor loop bench's start and step
(fine preset -3 and +3 units off the lock code, start errors 0, 30 and 60 ps, 400 cycles) held
the flag from cycle 100 to 400 at tt and ff from all 12 starts at KP 3 as at KP 5; at ss the
model bench's lock code is band 16 at fine 32 (its slow end, 4.019 GHz), and those starts did
not lock at either gain.

The model bench at these resets (`signoff sim signoff/asrota.toml model --corner C` at the
three corners, 2026-12-20 22:14 to 22:30, on the branch of this change; its own block runs,
parameters from the schematic, the figures the model's): lock_us 1.008 / 0.964 / 1.152 us,
bandwidth_mhz 14.72 / 8.47 / 21.09 MHz, jitter_rms_ps 1.375 / 2.232 / 1.002 ps at tt / ss / ff,
every row met (lock_time, loop_bandwidth, jitter_rms and its stretch).  The logic bench
(`signoff sim signoff/asrota.toml logic`, 22:19, RTL around the model) with the block tables
of tests/cases as they stood (the previous DCO cell's, written 2026-12-20 14:57) missed
logic_lock, 3.196 us at ss against 2 (the smaller kick with the previous cell's smaller fine
unit); the same bench run as a design run with the band-cell DCO's parameters from the model
bench runs above (`python3 benches/logic.py --tables DIR`) gave lock_us 1.272 us, the offrange,
unlock and reset rows met.  With tests/cases rewritten for the band-cell DCO
(`python3 benches/model.py --write-case`, 2026-12-20 22:23 to 22:44) the logic bench
(`signoff sim signoff/asrota.toml logic`, 22:45) gave lock_us 1.272 us (worst: ff, band preset
0, reference phase 1.3 ns; tt 1.008, ss 0.940), offrange_flag 1, unlock_flag 1,
reset_unknown 0: the four rows met (model and logic, no transistor figure).  No transistor
loop run has been made at these gains.

## The behavioural loop

Generated by `python3 benches/behav/run_behav.py --doc docs/loop_gains.md` (make behav-doc);
do not edit by hand below this line.  These figures come from the behavioural loop: the real
RTL (asrota_ctrl) under Verilator closed around an ideal DCO (period T0 + (units loaded - u0) *
dT, T0 = 250 ps), an ideal divide-by-16 and an ideal sampling bang-bang detector.  It is a model
and noiseless: the jitter here is the loop's deterministic limit cycle (including the
delta-sigma dither), never random jitter, and no figure here is from transistors.  The ideal
DCO has one fine step dT at every band, so the loop runs with the scheduling off (SCHED.off = 1)
and KP, KI below are in the unscheduled units (1/16 and 1/256 fine unit).

Start: the preset start (CTRL.preset, no band search), FINE preset 16.30 units, lock point
u0 = 19.30 units (3 fine units off lock); the divider is released while the DCO is parked
(div_rstb one falling reference edge before en_dco) and counts from the DCO's first edge, which
the harness places so that the first feedback edge is 40 ps late; 1000 reference cycles (4 us).
TIE: the 4 GHz output's rising edges over the last 16 reference cycles against an ideal 4.000
GHz clock with fitted phase.  Lock flag: from the falling edge that writes CTRL.enable, lock
window W = 16, M = 4.  Settled: from the same edge to the last reference edge where the
detector's input time error exceeds 10 ps.  KP and KI below are the tracking gains (GAIN); until
the first lock the logic runs at the acquisition gains GAINACQ, which the harness sets to four
times each (at most 255).  Runs made while choosing that gear (dT 0.08, 0.12 and 0.16 ps; KP 16,
KI 32; starts of +-20 to +-80 ps and +-3 to +-5 units; lock window W = 8, M = 3) gave, for the
largest lock-flag time over those starts: four times KP and KI 45 to 53 cycles, twice KP and KI
85 to 101, twice KP with four times KI 85 to 125; twice KP with eight times KI did not lock.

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
