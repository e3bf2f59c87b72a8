"""cocotb test of the logic bench: asrota_ctrl (RTL, Icarus) closed around the model's DCO,
divider and detector (benches/logic/logic_loop.py), one reference cycle at a time.

The cases come from the JSON file named by LOGIC_CASES (benches/logic.py writes it); the
per-cycle outputs of each case go, one JSON line a case, to LOGIC_RESULTS.  Each case starts
from a reset (rst_n low, then high, then the reset synchroniser's two falling edges with no
write) and runs its own count of cycles from the logic's first edge.  Simulator time follows
the model's: clk_ref rises every 4 ns and falls 2 ns later.  Each cycle: the plant's decision
at the rising reference edge drives `up` (1 ps after clk_ref rises), the case's register write
(if any) drives the register port, fb is driven as a clock with the model's feedback edges
(each rise at its time against the logic's falling edge, high for n_div/2 DCO periods),
clk_ref falls (every flop of the RTL is negedge clk_ref), then the RTL's en_dco, div_rstb,
band, fine (its ones), dsm, locked, lol and ovf go to the plant for the rest of the cycle
(with the fine word word_q, the gains kp_f, ki_f, the sequencer's state and STATUS.fallback
(fbk), read inside the top, in the record); a
case with stop_after_lol ends that many cycles after lol rises.
"""
from __future__ import annotations

import heapq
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
from model.logic_twin import RST_SYNC  # noqa: E402  (the reset synchroniser's edges)


def _int(sig) -> int:
    v = sig.value
    if not v.is_resolvable:
        raise logic_loop.CaseError(f"{sig._name} is {v} (unknown or floating)")
    return int(v)


T_PS, HALF_PS = 4000, 2000           # the logic's reference cycle in simulator time


async def _reset(dut):
    dut.clk_ref.value = 1
    dut.up.value = 0
    dut.fb.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.rst_n.value = 0
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    await Timer(2, unit="ns")
    # asrota_ctrl's reset synchroniser: the two falling edges after rst_n rises are still in
    # reset (a write there is lost), so they are clocked here, with no write and no feedback
    # edge, and the case's cycle 0 is the logic's first edge (as the twin's reset())
    for _ in range(RST_SYNC):
        dut.clk_ref.value = 0
        await Timer(HALF_PS, unit="ps")
        dut.clk_ref.value = 1
        await Timer(HALF_PS, unit="ps")


async def _run_case(dut, case: dict) -> dict:
    plant, writes, enable = logic_loop.plant_for(case)
    rec = {k: [] for k in logic_loop.RECORD}
    await _reset(dut)
    now = 0                                         # ps since the reset's end
    fb_fall = None                                  # when fb falls again (ps), if high
    for k in range(int(case["cycles"])):
        up = plant.rising()
        s_r = 1000 + k * T_PS                       # clk_ref rises, then falls at s_f
        s_f = s_r + HALF_PS
        t_f = plant.t_f
        # the model's feedback rises of this cycle, placed against the falling edge
        rises = [min(s_f - 1, max(now + 1, s_f + int(round((t - t_f) * 1e12))))
                 for t in plant.fb_times]
        high = max(2, int(round(plant.fb_high_s * 1e12)))
        events = [(s_r, 1, "clk1"), (s_r + 1, 2, "up"), (s_f, 3, "clk0")]
        events += [(t, 0, "fb1") for t in rises]
        if fb_fall is not None:
            events.append((fb_fall, 0, "fb0"))
        heapq.heapify(events)
        while events:
            t, _, what = heapq.heappop(events)
            if t > s_f:                              # a fall after this cycle's edge: the
                continue                             # next cycle's (fb_fall holds it)
            if t > now:
                await Timer(t - now, unit="ps")
                now = t
            if what == "clk1":
                dut.clk_ref.value = 1
            elif what == "up":
                dut.up.value = up
                if k in writes:
                    dut.reg_addr.value, dut.reg_wdata.value = writes[k]
                    dut.reg_we.value = 1
                else:
                    dut.reg_we.value = 0
            elif what == "fb1":
                if fb_fall is not None:              # still high (a very fast fb): fall first
                    dut.fb.value = 0
                    await Timer(1, unit="ps")
                    now += 1
                dut.fb.value = 1
                fb_fall = now + high
                heapq.heappush(events, (fb_fall, 0, "fb0"))
            elif what == "fb0":
                if fb_fall == t:                     # the fall of the last rise
                    dut.fb.value = 0
                    fb_fall = None
            elif what == "clk0":
                dut.clk_ref.value = 0               # the logic's edge
        await Timer(1, unit="ps")
        now += 1
        rec["fb"].append(len(rises))
        en, rstb = _int(dut.en_dco), _int(dut.div_rstb)
        band, fine, dsm = _int(dut.band), bin(_int(dut.fine)).count("1"), _int(dut.dsm)
        plant.falling(en, rstb, band, fine, dsm)
        for name, v in (("up", up), ("en_dco", en), ("div_rstb", rstb), ("band", band),
                        ("fine", fine), ("dsm", dsm), ("locked", _int(dut.locked)),
                        ("lol", _int(dut.lol)), ("ovf", _int(dut.ovf)),
                        ("word", _int(dut.word_q)), ("kp_f", _int(dut.kp_f)),
                        ("ki_f", _int(dut.ki_f)), ("state", _int(dut.state)),
                        ("fallback", _int(dut.fbk))):
            rec[name].append(v)
        rec["dt_ps"].append(None if plant.last_dt != plant.last_dt else plant.last_dt * 1e12)
        if logic_loop.stop_now(case, rec["lol"]):
            break
    return logic_loop.result_of(case, enable, rec)


@cocotb.test()
async def logic_cases(dut):
    """Every case of LOGIC_CASES, results to LOGIC_RESULTS."""
    cases = json.loads(Path(os.environ["LOGIC_CASES"]).read_text())
    out = Path(os.environ["LOGIC_RESULTS"])
    with out.open("w") as f:
        for case in cases:
            f.write(json.dumps(await _run_case(dut, case)) + "\n")
            f.flush()
