"""Bench `flow`: Asrota's logic (rtl/, top asrota_ctrl) through the kit's stock
OpenROAD-flow-scripts flow on asap7, routed, then timed at the slow and the fast library and
its power taken at the typical one (flow/run_flow.py; docs/flow.md).

A command bench with no corners: the flow runs once and times the kit's slow and fast
libraries itself, one loaded at a time.  The run folder is $SIGNOFF_DIR/flow (build/flow
outside signoff); every tool's log stays there.  Figures (flow; the row comments of the
specification's limits define them; benches/asrota_bench/flow_measure.py reads the reports):
  route_violations    the detailed route's DRC report's violations (it must agree with the
                      router's log; a missing report fails)
  setup_slack_ss_ns, hold_slack_ss_ns   worst slack at the slow library (WC: SS, 0.63 V, 100 C)
  setup_slack_ff_ns, hold_slack_ff_ns   worst slack at the fast library (BC: FF, 0.77 V, 25 C)
                      each with the routed design's extracted parasitics and 5 % derate
  derate_pct          the least derate the timing sessions applied (early and late, cells
                      and nets), read from a path reported before and after the derate
                      (flow_measure.derate_probe), to 0.1 %
  cell_area_um2       placed cell area (fill, decap and tap cells left out)
  logic_mw            the logic's power at the typical library, 250 MHz, with the activity of
                      a locked run of the routed netlist (note: the annotated share)
A flow that fails prints every figure as failed and exits non-zero.

  python3 benches/flow.py
"""
from __future__ import annotations

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from asrota_bench import flow_measure as fm  # noqa: E402

FIGURES = ("route_violations", "setup_slack_ss_ns", "hold_slack_ss_ns", "setup_slack_ff_ns",
           "hold_slack_ff_ns", "derate_pct", "cell_area_um2", "logic_mw")


def emit(name: str, value) -> None:
    if value is None:
        print(f"{name} = failed", flush=True)
    elif isinstance(value, int):
        print(f"{name} = {value}", flush=True)
    else:
        print(f"{name} = {value:.6g}", flush=True)


def run_flow(folder: Path, through: str = "final") -> tuple[int, float, float]:
    """flow/run_flow.py into folder (--through: "final", the whole flow, or "grt", through
    global routing); its own lines go to folder's bench log.  Returns the exit status, the
    wall and the CPU seconds of the run (its children's rusage)."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    with open(folder.parent / f"{folder.name}.bench.log", "w") as log:
        r = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--out",
                            str(folder), "--through", through], stdout=log,
                           stderr=subprocess.STDOUT)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    return r.returncode, time.time() - t0, cpu


def activity_note(f: dict) -> str:
    p = f["power"]
    if p["parasitics"] == "extracted":
        design = "the routed design with its extracted parasitics"
        netlist = "the routed netlist"
    else:
        design = ("the globally routed design (the flow through global routing) with the "
                  "parasitics estimated from its global routes")
        netlist = "the globally routed netlist"
    return (f"logic_mw: report_power at the typical library (asap7 TC: TT, 0.70 V), clocks "
            f"clk_ref and fb at 250 MHz, {design}; activity from a "
            f"4 us locked window of {netlist} under Icarus, replaying a logic bench "
            f"lock case (the model's plant at the typical block table around the logic's "
            f"twin, checked against the netlist every cycle): {p['annotated']} of "
            f"{p['pins']} pins annotated ({p['annotated_pct']:.1f} %)")


LOGIC_MW_TARGET = 0.12      # the logic's power target at 250 MHz (docs/flow.md, "Clock power")


def power_target_note(logic_mw: float) -> str:
    """The printed target on the logic's power: at or below LOGIC_MW_TARGET (a target, not a
    row: it gates nothing)."""
    if isinstance(logic_mw, bool) or not isinstance(logic_mw, (int, float)) or logic_mw != logic_mw:
        raise ValueError(f"logic_mw is no number: {logic_mw!r}")
    verdict = "met" if logic_mw <= LOGIC_MW_TARGET else "missed"
    return (f"logic_mw target: at or below {LOGIC_MW_TARGET:g} mW: {verdict} "
            f"({logic_mw:.4f} mW)")


def main() -> int:
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    folder = base / "flow"
    status, wall, cpu = run_flow(folder)
    try:
        if status != 0:
            raise fm.FlowReportError(f"flow/run_flow.py exited {status} (log "
                                     f"{folder.name}.bench.log)")
        f = fm.read_run(folder)
    except fm.FlowReportError as error:
        for name in FIGURES:
            emit(name, None)
        print(f"note: the flow failed: {error}", flush=True)
        return 1
    for name in FIGURES:
        emit(name, f[name])
    g = f["power"]["groups_mw"]
    print(f"note: {f['cells']} cells placed; logic power by group: sequential "
          f"{g['Sequential']:.4f}, combinational {g['Combinational']:.4f}, clock "
          f"{g['Clock']:.4f} mW", flush=True)
    print(f"note: {activity_note(f)}", flush=True)
    print(f"note: {power_target_note(f['logic_mw'])}", flush=True)
    print(f"note: run cost {cpu / 60:.1f} CPU minutes (the flow's children), {wall / 60:.1f} min "
          f"wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
