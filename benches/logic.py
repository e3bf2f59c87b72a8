"""Bench `logic`: Asrota's logic (the RTL asrota_ctrl under Icarus, driven by cocotb) closed
around the phase-domain model's DCO, divider and detector, and the Icarus reset test.

A command bench with no corners: it runs once, and takes the block tables of all three
corners from tests/cases/blocks_<corner>.json (the model bench's block measurement, written by
`python3 benches/model.py --write-case`, which the file names), each with the DCO anchored at
the lock code it records (model.dco.at_lock_code, the model bench's DCO; logic_loop.load_table).
A missing or garbled table, or a garbled lock-code record, stops the bench with every figure
printed as failed.

Cases (benches/logic/logic_loop.py; fixed seeds):
  lock      at each corner's table, band search from enable, for every start of BAND preset
            0, 64 and 127 and reference phase 0, 1.3 and 2.6 ns (9 a corner, 3.6 us each)
  offrange  the typical table shifted so that its range misses 4.0 GHz above, and again
            below (4 us each)
  unlock    the typical table, locked, then a frequency step of the DCO at 3.2 us (4.4 us
            each): 3, 8 and 20 %, up and down (3 % is about 1.2 times the fine range's share
            of the period at the typical corner, beyond the loop's reach); two slow ramps
            from 3.2 us: the DCO's period drifting by one fine unit every 400 cycles (1.6 us),
            faster and slower, tracked until the fine word reaches an end of its range and
            pins (each ends 50 cycles after lol rises, at most 56 us); and a wrong band: a
            preset start at band 0 (in the table near twice 4.0 GHz), 1.6 us
  deadstart the typical table, band search from enable with the ring latched at its first
            start (no feedback edge) and alive from the second (4.8 us): the logic's retry
            must start it again and lock
  standby   the typical table, band search from enable, locked, CTRL.standby written at
            cycle 600 and cleared at 700 (enable kept): standby_wake as it is (4 us), and
            standby_drift with the DCO's period moved in standby, at cycle 610, by the fine
            range at the lock band plus one band step (5.2 us; logic_loop.standby_cases)
Figures (model and logic: the RTL around the model; no transistor and no layout figure):
  lock_us         the worst lock time over the lock cases and the dead-start case (enable to
                  the cycle from which the lock flag stays up and the detector's error stays
                  within +-20 ps), in us; failed when a case does not hold lock to its end,
                  when lol rises anywhere in it (a lock from enable never loses it), or when
                  the dead start does not make exactly two starts of the ring or raises ovf
  offrange_flag   1 when ovf rises and lock is never claimed in both off-range cases
  unlock_flag     1 when every unlock case passes (the worst case decides;
                  benches/logic/logic_loop.py unlock_case): a step: locked with lol low
                  before it, lol after it and no lock claimed again; a ramp: locked with lol
                  low from before the ramp to the pin (the drift tracked), the fine word at the
                  end the drift pushes it to when ovf rises, lol and `locked` 0 the edge after
                  (loss of lock through the pin); the wrong band: lol with lock never claimed;
                  a `note:` line a case gives the cycles from the step, the ramp's start (or
                  enable) to lol, and the worst step
  reset_unknown   unknown or floating output bits after reset in Icarus (tests/test_rtl.py)
  wake_lock_cycles, wake_trials, wake_fallback
                  the standby_wake case: reference cycles from the edge that sees standby = 0
                  to the edge from which the lock flag stays up (failed when the case was not
                  locked before the standby, did not enter it, did not wake at that edge,
                  raised lol or is not locked at its end); band-search trials after that edge
                  (0 without a fallback); 1 when STATUS.fallback rose after it
  drift_fallback, drift_locked, drift_lock_cycles
                  the standby_drift case: 1 when the wake fell back to a band search; 1 when
                  the case ends locked with the detector's error within +-20 ps; the cycles as
                  wake_lock_cycles (logic_loop.standby_figures)
Prints only figures and `note:` lines; the cocotb and Icarus logs go to $SIGNOFF_DIR (or
build/logic/ outside signoff).  Exits non-zero when a simulation fails.

  python3 benches/logic.py                 the bench (signoff: `logic`)
  python3 benches/logic.py --tables DIR    the same with the tables from DIR (design runs)
"""
from __future__ import annotations

import argparse
import contextlib
import io
import json
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# the project root first, whatever the caller's path holds: `model` must be the model package,
# not the bench script benches/model.py (a fault copy under signoff found the script first)
for path in (str(HERE / "logic"), str(HERE), str(ROOT)):
    while path in sys.path:
        sys.path.remove(path)
    sys.path.insert(0, path)

import logic_loop  # noqa: E402
from asrota_bench import spice  # noqa: E402

CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")
CASES = ROOT / "tests" / "cases"
RTL = [ROOT / "rtl" / f for f in ("pi_filter.sv", "dsm.sv", "fb_count.sv", "lock_detect.sv", "band_search.sv",
                                  "sequencer.sv", "regs.sv", "asrota_ctrl.sv")]
FIGURES = ("lock_us", "offrange_flag", "unlock_flag", "reset_unknown", "wake_lock_cycles",
           "wake_trials", "wake_fallback", "drift_fallback", "drift_locked", "drift_lock_cycles")
STANDBY_FIGURES = FIGURES[4:]


def work_dir() -> Path:
    d = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    d.mkdir(parents=True, exist_ok=True)
    return d


def run_cocotb(cases: list[dict], work: Path, sources: list[Path] | None = None) -> list[dict]:
    """Build the RTL (sources, default rtl/) with Icarus and run the cocotb test over the
    cases; the results, one a case.  Raises RuntimeError when the build or the run fails or a
    case is missing."""
    from cocotb_tools.runner import get_runner
    (work / "logic_cases.json").write_text(json.dumps(cases))
    results = work / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = work / "logic_build"
    log = io.StringIO()
    with contextlib.redirect_stdout(log), contextlib.redirect_stderr(log):
        runner.build(sources=RTL if sources is None else sources, hdl_toplevel="asrota_ctrl", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=work / "logic_build.log")
        runner.test(test_module="logic_cases", hdl_toplevel="asrota_ctrl", build_dir=build,
                    test_dir=HERE / "logic", results_xml=str(work / "logic_results.xml"),
                    extra_env={"LOGIC_CASES": str(work / "logic_cases.json"),
                               "LOGIC_RESULTS": str(results),
                               "PYTHONPATH": os.pathsep.join([str(HERE / "logic"), str(ROOT)]
                                                             + [os.environ.get("PYTHONPATH", "")])},
                    log_file=work / "logic_sim.log")
    (work / "logic_runner.log").write_text(log.getvalue())
    xml = (work / "logic_results.xml").read_text() if (work / "logic_results.xml").exists() else ""
    if "<failure" in xml or "<error" in xml or not xml:
        raise RuntimeError(f"the cocotb run failed: see {work / 'logic_sim.log'}")
    if not results.exists():
        raise RuntimeError("the cocotb run left no results")
    out = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if [r["name"] for r in out] != [c["name"] for c in cases]:
        raise RuntimeError(f"the cocotb run gave {len(out)} of {len(cases)} cases")
    return out


def reset_unknown(work: Path) -> int:
    os.environ["ASROTA_RTL_WORK"] = str(work / "rtl")
    sys.path.insert(0, str(ROOT / "tests"))
    import test_rtl
    return test_rtl.reset_unknown()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--tables", type=Path, default=CASES,
                    help="folder of the blocks_<corner>.json tables (default tests/cases)")
    args = ap.parse_args(argv)
    work = work_dir()
    status = 0
    figs: dict = dict.fromkeys(FIGURES)
    try:
        tables = {c: logic_loop.load_table(args.tables / f"blocks_{c}.json") for c in CORNERS}
    except logic_loop.CaseError as exc:
        spice.note(f"block tables: {exc}")
        tables = None
        status = 1
    if tables is not None:
        start = time.time()
        try:
            results = run_cocotb(logic_loop.cases(tables) + logic_loop.deadstart_cases(tables)
                                 + logic_loop.standby_cases(tables), work)
        except Exception as exc:      # noqa: BLE001 - a run that cannot finish fails
            spice.note(f"logic run: {type(exc).__name__}: {str(exc)[:200]}")
            results = None
            status = 1
        if results is not None:
            worst, name = logic_loop.worst_lock_us(results)
            figs["lock_us"] = worst
            for r in results:
                if r["kind"] in ("lock", "deadstart"):
                    t, why = logic_loop.lock_case(r)
                    if t is None:
                        spice.note(f"case {r['name']} MISS: {why}")
            if worst is not None:
                spice.note(f"worst lock time in case {name}; lol 0 in every lock case")
            for corner in CORNERS:
                mine = [r for r in results if r["kind"] == "lock" and corner in r["name"]]
                t = [logic_loop.lock_us(r) for r in mine]
                bands = sorted({r["band"][-1] for r in mine})
                spice.note(f"{corner}: lock {', '.join('never' if x is None else f'{x:.3f}' for x in t)} us; band {bands}")
            figs["offrange_flag"] = logic_loop.offrange_flag(results)
            figs["unlock_flag"] = logic_loop.unlock_flag(results)
            worst_lol = None
            for r in (r for r in results if r["kind"] == "unlock"):
                ok, dk = logic_loop.unlock_case(r)
                since = ("the ramp's start" if r.get("ramp") else
                         "the step" if r["step"] is not None else "enable")
                extra = ""
                if r.get("ramp") and 1 in r["ovf"]:
                    k = r["ovf"].index(1)
                    extra = (f", ovf at cycle {k} with the word at {r['word'][k] / 256:.2f} "
                             f"units (from {r['word'][r['ramp'][0]] / 256:.2f} at the ramp's "
                             f"start), lol {'the edge after' if r['lol'][k + 1:k + 2] == [1] else 'NOT the edge after'}")
                spice.note(f"{r['name']}: {'lol' if ok else 'MISS'}, lol "
                           f"{'never' if dk is None else f'{dk} cycles after {since}'}, locked "
                           f"{max(r['locked'])} at most, ovf {max(r['ovf'])}{extra}")
                if r["step"] is not None and dk is not None:
                    worst_lol = dk if worst_lol is None else max(worst_lol, dk)
            if worst_lol is not None:
                spice.note(f"worst step to lol: {worst_lol} cycles "
                           f"({worst_lol * 4e-3:.3f} us)")
            for r in (r for r in results if r["kind"] == "deadstart"):
                en = r["en_dco"]
                starts = sum(1 for a, b in zip([0] + en, en) if b and not a)
                t = logic_loop.lock_us(r)
                spice.note(f"{r['name']}: {starts} starts, lock "
                           f"{'never' if t is None else f'{t:.3f} us'}, ovf {max(r['ovf'])}, "
                           f"lol {max(r['lol'])} (in lock_us)")
            try:
                sf = logic_loop.standby_figures(results)
            except logic_loop.CaseError as exc:
                spice.note(f"standby cases: {exc}")
                sf, status = {}, 1
            for name in STANDBY_FIGURES:
                figs[name] = sf.get(name)
            for r in (r for r in results if r["kind"] == "standby"):
                seen = logic_loop.WAKE_CYCLE + 1
                first = next((d for d in r["dt_ps"][seen + 4:] if d is not None), None)
                why = sf.get("_why", {}).get(r["name"], "")
                spice.note(f"{r['name']}: first detector error after the wake's RUN "
                           f"{'none' if first is None else f'{first:.1f} ps'}, band "
                           f"{r['band'][logic_loop.STANDBY_CYCLE]} to {r['band'][-1]}, lol "
                           f"{max(r['lol'])}, fallback {max(r['fallback'][seen:])}"
                           f"{', MISS: ' + why if why else ''}")
            spice.note(f"{len(results)} cases, {sum(len(r['up']) for r in results)} cycles, "
                       f"{time.time() - start:.0f} s")
    try:
        figs["reset_unknown"] = reset_unknown(work)
    except Exception as exc:          # noqa: BLE001 - a reset test that cannot run fails
        spice.note(f"reset test: {type(exc).__name__}: {str(exc)[:160]}")
        status = 1
    for name in FIGURES:
        spice.emit(name, figs[name])
    return status


if __name__ == "__main__":
    sys.exit(main())
