"""The logic's switching activity in a locked run, for the power report of the routed netlist.

The stimulus is a lock case of the logic bench, closed in Python: the logic bench's plant
(benches/logic/logic_loop.py Plant: the model's DCO, divider and detector at the typical
block table, tests/cases/blocks_tt_0p70_25c.json, with its noise, fixed seed) around the
logic's Python twin (model/logic_twin.py AsrotaLogic, bit for bit the RTL at its outputs).
Each cycle: the plant's decision at the reference's rising edge, a register write if the case
has one, the feedback's rising edges at their times against the logic's falling edge, high for
n_div / 2 DCO periods, then the twin's outputs go back to the plant (the same event timing as
the logic bench's cocotb test, benches/logic/logic_cases.py).

Those events, replayed by flow/tb_activity.v under Icarus into the routed netlist (the
platform's cell models, and run-time copies of them named for the LVT cells; the register
cell by flow/sim_cells.v), give the VCD: it starts at
the reference's rising edge WINDOW_START cycles after the reset and spans WINDOW_CYCLES whole
reference cycles (4 us), all locked.  The replay is checked, not trusted: the netlist's
outputs at every falling edge of the run (en_dco, div_rstb, band, fine, dsm, locked, lol,
ovf, fc, fc_req) must equal the twin's, and the twin must hold `locked` through the window;
anything else raises ActivityError.

    python3 flow/activity.py RUN_DIR SOURCES...    (flow/run_flow.py calls run())
"""
from __future__ import annotations

import heapq
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the project root first, whatever the caller's path holds: `model` must be the model package,
# not the bench script benches/model.py (as benches/logic.py does)
for _p in (str(ROOT / "benches" / "logic"), str(ROOT)):
    while _p in sys.path:
        sys.path.remove(_p)
    sys.path.insert(0, _p)

import logic_loop  # noqa: E402
from model.logic_twin import AsrotaLogic  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "blocks_tt_0p70_25c.json"
SEED = 1                       # the plant's noise (the logic bench's first lock case's seed)
REF_PHASE_S = 1.3e-9           # reference phase at the start (a logic bench lock case's)
BAND_PRESET = 64
WRITES = {0: (logic_loop.A_BAND, BAND_PRESET), 1: (logic_loop.A_CTRL, logic_loop.CTRL_ENABLE)}
WINDOW_START = 500             # cycles from the reset to the window (lock takes about 250)
WINDOW_CYCLES = 1000           # 4 us of locked loop
T_PS, HALF_PS = 4000, 2000     # the reference cycle in simulator time
# The reset: rst_n low from 1 ps to 2 ns, then IDLE_CYCLES reference cycles with no write, no
# decision (up low) and no fb edge, then the case.  With the reset synchroniser (two flops on
# the falling edge) the rest of the logic stays in reset for the first two falling edges
# after rst_n's release and takes the release at the third, so the case's first write
# (taken at its cycle 0's falling edge, the fourth after the release) is never lost; without
# it those edges leave the logic in its reset state (nothing runs before CTRL.enable), which
# is where the twin starts its cycle 0.  The idle edges are not recorded.
IDLE_CYCLES = 3
T0_PS = 4000 + IDLE_CYCLES * 4000  # the case's first rising edge is T0_PS + 1000
CELL_MODELS = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v")
OUTS = ("en_dco", "div_rstb", "band", "fine", "dsm", "locked", "lol", "ovf", "fc", "fc_req")
# event codes of flow/tb_activity.v
CLK, UP, FB, REG, RST, RECORD, DUMP, STOP = range(8)


class ActivityError(RuntimeError):
    """The activity run failed or the netlist did not follow the twin."""


def twin_run(cycles: int):
    """The closed loop in Python: per cycle (up, write, fb rise offsets against the falling
    edge in ps, fb high time in ps) and the twin's outputs after each falling edge."""
    p = logic_loop.load_table(TABLE)
    plant = logic_loop.Plant(p, SEED, REF_PHASE_S, None)
    twin = AsrotaLogic()
    twin.reset()
    stim, expect = [], []
    for k in range(cycles):
        up = plant.rising()
        write = WRITES.get(k)
        if write:
            twin.write(*write)
        rises = [int(round((t - plant.t_f) * 1e12)) for t in plant.fb_times]
        high = max(2, int(round(plant.fb_high_s * 1e12)))
        o = twin.clock(up, len(plant.fb_times))
        plant.falling(o.en_dco, o.div_rstb, o.band, o.fine, o.dsm)
        stim.append((up, write, rises, high))
        expect.append({"en_dco": o.en_dco, "div_rstb": o.div_rstb, "band": o.band,
                       "fine": o.fine_bits, "dsm": o.dsm, "locked": o.locked, "lol": o.lol,
                       "ovf": o.ovf, "fc": o.fc, "fc_req": o.fc_req})
    return stim, expect


def events(stim, window_start: int, window_cycles: int) -> list[tuple]:
    """Timed events (time_ps, code, a, b, c) for flow/tb_activity.v, sorted by time (and by
    code order at one time: clock first)."""
    # rst_n starts high in the testbench and falls at 1 ps: a real edge for the reset
    ev = [(0, CLK, 1, 0, 0), (1, RST, 0, 0, 0), (2000, RST, 1, 0, 0)]
    for i in range(IDLE_CYCLES):           # idle cycles after the release, rising at 5 ns
        ev.append((5000 + i * T_PS, CLK, 1, 0, 0))
        ev.append((5000 + i * T_PS + HALF_PS, CLK, 0, 0, 0))
    last_f = T0_PS - 1000                  # the falling edge before the case's first
    fb_fall = None
    end = T0_PS + 1000 + (window_start + window_cycles) * T_PS
    for k, (up, write, rises, high) in enumerate(stim):
        s_r = T0_PS + 1000 + k * T_PS
        s_f = s_r + HALF_PS
        if k == window_start:
            ev.append((s_r, DUMP, 0, 0, 0))
        ev.append((s_r, CLK, 1, 0, 0))
        ev.append((s_r + 1, UP, up, 0, 0))
        a, d = write if write else (0, 0)
        ev.append((s_r + 1, REG, 1 if write else 0, a, d))
        for off in rises:
            t = min(s_f - 1, max(last_f + 2, s_f + off))
            if fb_fall is not None and fb_fall >= t:    # still high: fall 1 ps before
                ev = [e for e in ev if not (e[1] == FB and e[2] == 0 and e[0] == fb_fall)]
                ev.append((t - 1, FB, 0, 0, 0))
            ev.append((t, FB, 1, 0, 0))
            fb_fall = t + high
            ev.append((fb_fall, FB, 0, 0, 0))
        ev.append((s_f, CLK, 0, 0, 0))
        ev.append((s_f + 2, RECORD, k, 0, 0))
        last_f = s_f
    ev.append((end, CLK, 1, 0, 0))
    ev.append((end, STOP, 0, 0, 0))
    ev = [e for e in ev if e[0] <= end]
    return sorted(ev, key=lambda e: (e[0], e[1] != CLK, e[1]))


def compare(records: list[str], expect: list[dict], window_start: int) -> None:
    """The netlist's outputs at every falling edge against the twin's; `locked` through the
    window.  Raises ActivityError on the first difference or a short record."""
    if not records or records[-1].strip() != "end":
        raise ActivityError("the testbench's record has no end line (the run stopped)")
    rows = [r.split() for r in records[:-1]]
    if len(rows) != len(expect):
        raise ActivityError(f"the testbench recorded {len(rows)} cycles, the twin ran "
                            f"{len(expect)}")
    for k, (row, e) in enumerate(zip(rows, expect)):
        if len(row) != 1 + len(OUTS) or int(row[0]) != k:
            raise ActivityError(f"record {k} is garbled: {' '.join(row)!r}")
        if not all(v.isdigit() for v in row[1:]):
            raise ActivityError(f"cycle {k}: unknown output bits in the netlist's record "
                                f"{' '.join(row)!r}")
        got = dict(zip(OUTS, (int(v) for v in row[1:])))
        diff = [n for n in OUTS if got[n] != e[n]]
        if diff:
            raise ActivityError(f"cycle {k}: the netlist's {', '.join(diff)} "
                                f"({', '.join(str(got[n]) for n in diff)}) differ from the "
                                f"twin's ({', '.join(str(e[n]) for n in diff)})")
    unlocked = [k for k in range(window_start, len(expect)) if expect[k]["locked"] != 1]
    if unlocked:
        raise ActivityError(f"the loop is not locked through the window (cycle {unlocked[0]})")


def run(run_dir: Path, sources: list, platform: Path, log) -> dict:
    """Build and run the activity simulation of sources (the routed netlist, or the RTL's
    files) in run_dir; returns the VCD path, the window and the lock cycle.  Tool output goes
    to log (a file)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    stim, expect = twin_run(WINDOW_START + WINDOW_CYCLES)
    with open(run_dir / "stim.txt", "w") as f:
        for e in events(stim, WINDOW_START, WINDOW_CYCLES):
            f.write(" ".join(str(v) for v in e) + "\n")
    models = [platform / "verilog" / "stdcell" / m for m in CELL_MODELS]
    for m in models:
        if not m.exists():
            raise ActivityError(f"cell model {m} is missing")
    # the platform has cell models of its RVT cells only: run-time copies named for the LVT
    # cells (the same functions), in the run folder
    for m in list(models):
        lvt = run_dir / m.name.replace("_RVT_", "_LVT_")
        lvt.write_text(m.read_text().replace("_ASAP7_75t_R", "_ASAP7_75t_L"))
        models.append(lvt)
    vcd = run_dir / "activity.vcd"
    vcd.unlink(missing_ok=True)
    (run_dir / "tb_out.txt").unlink(missing_ok=True)
    cmd = ["iverilog", "-g2012", "-o", str(run_dir / "tb_activity.vvp"), "-s", "tb_activity",
           str(ROOT / "flow" / "tb_activity.v"), str(ROOT / "flow" / "sim_cells.v"),
           ] + [str(x) for x in sources] + [str(m) for m in models]
    for c in (cmd, ["vvp", "-n", str(run_dir / "tb_activity.vvp")]):
        log.write("$ " + " ".join(c) + "\n")
        log.flush()
        r = subprocess.run(c, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
        if r.returncode != 0:
            raise ActivityError(f"{Path(c[0]).name} exited {r.returncode}")
    out = run_dir / "tb_out.txt"
    if not out.exists() or not vcd.exists():
        raise ActivityError("the testbench wrote no record or no VCD")
    compare(out.read_text().splitlines(), expect, WINDOW_START)
    lock = next(k for k in range(len(expect)) if all(
        e["locked"] for e in expect[k:]))
    return {"vcd": vcd, "window_start": WINDOW_START, "window_cycles": WINDOW_CYCLES,
            "lock_cycle": lock, "cycles": len(expect)}


if __name__ == "__main__":
    d, n = Path(sys.argv[1]).resolve(), [Path(a).resolve() for a in sys.argv[2:]]
    if not os.environ.get("FLOW_HOME"):
        sys.exit("activity: FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    plat = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
    with open(d / "activity.log", "w") as lg:
        print(run(d, n, plat, lg))
