"""cocotb test of the logic bench: asrota_ctrl (RTL, Icarus) closed around the model's DCO,
divider and detector (benches/logic/logic_loop.py), one reference cycle at a time.

The cases come from the JSON file named by LOGIC_CASES (benches/logic.py writes it); the
per-cycle outputs of each case go, one JSON line a case, to LOGIC_RESULTS.  Each case starts
from a reset (rst_n low, then high) and runs its own count of cycles.  Each cycle: the plant's
decision at the rising reference edge drives `up`, the case's register write (if any) drives
the register port, clk_ref falls (every flop of the RTL is negedge clk_ref), then the RTL's
en_dco, div_rstb, band, fine (its ones), dsm, locked, lol and ovf go to the plant for the rest
of the cycle.  Simulator time is only an ordering of events here: 1 ns a phase.
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# the project root first: `model` is the model package, never the bench script benches/model.py
for path in (str(HERE), str(ROOT)):
    while path in sys.path:
        sys.path.remove(path)
    sys.path.insert(0, path)

import logic_loop  # noqa: E402
from model.params import BlockParams  # noqa: E402


def _int(sig) -> int:
    v = sig.value
    if not v.is_resolvable:
        raise logic_loop.CaseError(f"{sig._name} is {v} (unknown or floating)")
    return int(v)


async def _reset(dut):
    dut.clk_ref.value = 1
    dut.up.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.rst_n.value = 0
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    await Timer(2, unit="ns")


async def _run_case(dut, case: dict) -> dict:
    p = BlockParams.from_dict(case["params"])
    step = tuple(case["step"]) if case["step"] else None
    plant = logic_loop.Plant(p, int(case["seed"]), float(case["ref_phase_s"]), step,
                             dead_starts=int(case.get("dead_starts", 0)))
    writes = {int(c): (int(a), int(d)) for c, a, d in case["writes"]}
    enable = [c for c, (a, d) in writes.items() if a == logic_loop.A_CTRL and d & 1]
    if len(enable) != 1:
        raise logic_loop.CaseError(f"case {case['name']}: one CTRL.enable write expected")
    rec = {k: [] for k in ("up", "en_dco", "div_rstb", "band", "fine", "dsm", "locked", "lol",
                           "ovf", "dt_ps")}
    await _reset(dut)
    for k in range(int(case["cycles"])):
        up = plant.rising()
        dut.up.value = up
        if k in writes:
            dut.reg_addr.value, dut.reg_wdata.value = writes[k]
            dut.reg_we.value = 1
        else:
            dut.reg_we.value = 0
        await Timer(1, unit="ns")
        dut.clk_ref.value = 0                       # the logic's edge
        await Timer(1, unit="ns")
        en, rstb = _int(dut.en_dco), _int(dut.div_rstb)
        band, fine, dsm = _int(dut.band), bin(_int(dut.fine)).count("1"), _int(dut.dsm)
        plant.falling(en, rstb, band, fine, dsm)
        for name, v in (("up", up), ("en_dco", en), ("div_rstb", rstb), ("band", band),
                        ("fine", fine), ("dsm", dsm), ("locked", _int(dut.locked)),
                        ("lol", _int(dut.lol)), ("ovf", _int(dut.ovf))):
            rec[name].append(v)
        rec["dt_ps"].append(None if plant.last_dt != plant.last_dt else plant.last_dt * 1e12)
        dut.reg_we.value = 0
        dut.clk_ref.value = 1
        await Timer(1, unit="ns")
    return {"name": case["name"], "kind": case["kind"], "enable_cycle": enable[0],
            "step": case["step"], **rec}


@cocotb.test()
async def logic_cases(dut):
    """Every case of LOGIC_CASES, results to LOGIC_RESULTS."""
    cases = json.loads(Path(os.environ["LOGIC_CASES"]).read_text())
    out = Path(os.environ["LOGIC_RESULTS"])
    with out.open("w") as f:
        for case in cases:
            f.write(json.dumps(await _run_case(dut, case)) + "\n")
            f.flush()
