"""Asrota's logic through the kit's stock OpenROAD-flow-scripts flow on asap7, then its timing
sessions and its power (docs/flow.md).

  python3 flow/run_flow.py --out DIR [--through final|grt]

In DIR (outside the repository, or under build/; emptied first):
  orfs/      the ORFS run: make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR/orfs
             (synthesis at WC, repair at the slow and fast corners, routed, OR_SEED fixed);
             $FLOW_HOME's own files are not touched.  Log: orfs.log.
  sta_slow.rpt, sta_fast.rpt
             the timing session of flow/sta.tcl on the routed design with its extracted
             parasitics, one library corner loaded at a time (the platform's WC and BC lists),
             5 % derate early and late on cells and nets.
  activity/  the locked run's activity: flow/activity.py, the routed netlist (6_final.v)
             under Icarus, checked cycle by cycle against the logic's Python twin.
  power.rpt  flow/power.tcl: the routed design at the typical library (TC), the VCD of
             activity/, report_activity_annotation and report_power.
With --through grt (the bench power: the logic's power alone) the flow stops after global
routing (ORFS's grt target: synthesis, floorplan, placement, the clock tree, global route and
its repair), and no timing session runs; activity/ simulates the globally routed netlist
(5_1_grt.odb written without its physical-only cells by flow/grt_netlist.tcl, DIR/5_1_grt.v)
and power.rpt takes the parasitics estimated from the global routes (estimate_parasitics
-global_routing with the platform's layer RC) in place of the routed design's extraction.
The detailed route, fill and extraction, about two thirds of the whole flow's CPU time (the
CI run on 44ffad0: detailed route 19.4 of 29.6 CPU minutes of ORFS), are the bench flow's.
The figures are read from these reports by benches/asrota_bench/flow_measure.py (the benches
flow and power).  Every tool's output goes to a file in DIR; this script prints one line a
step.  Exits non-zero when a step fails (the reports it did write stay).
NUM_CORES: 2 (the flow's threads), or $ASROTA_FLOW_CORES.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import activity  # noqa: E402

DESIGN = "asrota_ctrl"
CONFIG = HERE / "config.mk"
SDC = HERE / "asrota_ctrl.sdc"


class FlowError(RuntimeError):
    pass


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    return Path(home)


def cores() -> int:
    return int(os.environ.get("ASROTA_FLOW_CORES", "2"))


def env() -> dict:
    e = dict(os.environ)
    e["ASROTA_ROOT"] = str(ROOT)
    e["TMPDIR"] = "/tmp"            # Yosys's abc hangs with a long TMPDIR (KNOWN.md)
    return e


def make_args(work: Path, target: str | None = None) -> list[str]:
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores()}"] + ([target] if target else [])


def make_vars(work: Path, names: list[str]) -> dict[str, list[str]]:
    """Variables as the flow's make sees them (its print-VAR target)."""
    r = subprocess.run(make_args(work) + ["-s"] + [f"print-{n}" for n in names],
                       capture_output=True, text=True, env=env())
    out = {}
    for line in r.stdout.splitlines():
        key, sep, val = line.partition(":")
        if sep and key.strip() in names:
            out[key.strip()] = val.split()
    missing = [n for n in names if not out.get(n)]
    if r.returncode != 0 or missing:
        raise FlowError(f"the flow's make gave no {', '.join(missing) or 'variables'}")
    return out


def run_tool(cmd: list[str], log: Path, extra_env: dict | None = None, cwd: Path | None = None):
    e = env()
    e.update(extra_env or {})
    with open(log, "w") as f:
        f.write("$ " + " ".join(cmd) + "\n")
        f.flush()
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=e, cwd=cwd)
    if r.returncode != 0:
        raise FlowError(f"{Path(cmd[0]).name} exited {r.returncode} (log {log.name})")


def results(work: Path) -> Path:
    return work / "results" / "asap7" / DESIGN / "base"


def reports(work: Path) -> Path:
    return work / "reports" / "asap7" / DESIGN / "base"


def openroad(script: Path, out: Path, extra_env: dict, cwd: Path) -> None:
    run_tool(["openroad", "-exit", "-no_splash", "-threads", str(cores()), str(script)], out,
             extra_env, cwd)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path, help="the run folder (emptied first)")
    ap.add_argument("--through", choices=("final", "grt"), default="final",
                    help="the whole flow (default), or through global routing only, for the "
                         "logic's power")
    a = ap.parse_args(argv)
    out = a.out.resolve()
    if out == ROOT or (ROOT in out.parents and (ROOT / "build") not in (out, *out.parents)):
        print("run_flow: the run folder must lie outside the repository or under build/",
              file=sys.stderr)
        return 2
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    work = out / "orfs"
    step = "setup"
    try:
        step = "flow"
        t = time.time()
        v = {}
        if a.through == "grt":
            run_tool(make_args(work, "grt"), out / "orfs.log")
            print(f"run_flow: ORFS flow through global routing done in {time.time() - t:.0f} s",
                  flush=True)
            v = make_vars(work, ["TC_NLDM_LIB_FILES", "PLATFORM_DIR"])
            odb = results(work) / "5_1_grt.odb"
            if not odb.exists():
                raise FlowError(f"the flow wrote no {odb.name}")
            step = "netlist"
            netlist = out / "5_1_grt.v"
            openroad(HERE / "grt_netlist.tcl", out / "grt_netlist.log",
                     {"NET_ODB": str(odb), "NET_V": str(netlist)}, out)
            if not netlist.exists() or not netlist.stat().st_size:
                raise FlowError(f"the netlist step wrote no {netlist.name}")
            parasitics = {"PWR_SPEF": "",
                          "PWR_SETRC": str(Path(v["PLATFORM_DIR"][0]) / "setRC.tcl")}
        else:
            run_tool(make_args(work), out / "orfs.log")
            print(f"run_flow: ORFS flow done in {time.time() - t:.0f} s", flush=True)
            v = make_vars(work, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "TC_NLDM_LIB_FILES",
                                 "PLATFORM_DIR"])
            res = results(work)
            odb, spef, netlist = res / "6_final.odb", res / "6_final.spef", res / "6_final.v"
            for f in (odb, spef, netlist):
                if not f.exists():
                    raise FlowError(f"the flow wrote no {f.name}")
            for corner, key in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES")):
                step = f"timing {corner}"
                openroad(HERE / "sta.tcl", out / f"sta_{corner}.rpt",
                         {"STA_CORNER": corner, "STA_LIBS": " ".join(v[key]),
                          "STA_ODB": str(odb), "STA_SPEF": str(spef), "STA_SDC": str(SDC)}, out)
            print("run_flow: timing sessions done", flush=True)
            parasitics = {"PWR_SPEF": str(spef)}
        step = "activity"
        with open(out / "activity.log", "w") as log:
            act = activity.run(out / "activity", [netlist], Path(v["PLATFORM_DIR"][0]), log)
        print(f"run_flow: activity run checked against the twin ({act['cycles']} cycles, "
              f"lock at cycle {act['lock_cycle']}, window {act['window_start']} + "
              f"{act['window_cycles']})", flush=True)
        step = "power"
        openroad(HERE / "power.tcl", out / "power.rpt",
                 {"PWR_LIBS": " ".join(v["TC_NLDM_LIB_FILES"]), "PWR_ODB": str(odb),
                  "PWR_SDC": str(SDC), "PWR_VCD": str(act["vcd"]), **parasitics}, out)
        print("run_flow: power report done", flush=True)
    except (FlowError, activity.ActivityError, OSError) as error:
        print(f"run_flow: {step} failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
