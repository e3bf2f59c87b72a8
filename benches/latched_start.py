"""Latched-start run (a make target, `make latched-start`; not a sign-off bench): Asrota's whole
closed loop on transistors, as the loop bench builds it (benches/loop.py's deck: refbuf from a
source with a real impedance and edges, bbpd, dco_core, div16, phdiv with fc_req, two outbufs,
every block loaded by its next stage, the logic asrota_ctrl under d_cosim), started with the
ring latched in its common-mode state p(k) = p(k + 4), to show that the logic's retry parks
and restarts the ring and that the loop then locks.

How the latched state is reached: as the design-failure note on the ring's latched start
reaches it (its case cm0), by .ic of the ring's nodes at p0 = p2 = p4 = p6 = 0 and
p1 = p3 = p5 = p7 = vdd (phase bus and stage internals at their enable-high levels,
benches/ring_start.py cm_ic) with the ring's enable high from t = 0 and the supply at vdd from
t = 0 (uic).  The logic's own start parks the ring (en_dco low in reset, IDLE, LOAD and
RELEASE), and from the park the ring always starts, so a bench pulse holds the ring's enable
high beside the logic's en_dco (an OR in the digital domain before en_dco's dac_bridge, so the
ring's enable keeps the loop bench's edge and source resistance) until HOLD_CYCLE, after the
logic's en_dco has risen: the logic's start finds the ring latched, as if it had latched
before it.  From then on the ring's enable is the logic's alone.

Everything else is the loop bench's register writes (benches/loop.py register_writes: the
tracking gains from the first update, its claim window, SEARCH.R = 1 at reset, the ratio 3
until the write timed from the lock flag, which lies beyond this run's end), but the preset:
this corner's lock code FINE_OFF units off (the block tables of
tests/cases/blocks_<corner>.json, written by benches/model.py --write-case, stand in for the
loop bench's block runs, which this run does not make; the recorded run on e78e677 ran the
loop bench's writes of that commit: the acquisition gains and a lock window of 10 cycles with
2 transitions).  The start shift of the reference is the loop bench's aim (aim_start on
the model), applied from START_CYCLE cycles after the restart instead of after the first start
(the restart is the first start, later by as many cycles as the logic twin predicts:
predicted_restart), so the restarted loop meets the start error the loop bench aims at.

Prints (noiseless run; schematic):
  latched_fb_edges   div16's fb rising edges from t = 0 to the park (0: the ring was dead)
  latched_sep_mv     the largest |p(k) - p(k + 4)| of the four stages from 1 ns to the park
  park_cycle         the logic's cycle (falling reference edges from rst_n, cycle 0 first) whose
                     edge took the ring's enable low: the retry
  restart_cycles     the cycle whose edge took it high again: the restart
  start_error_ps     the detector's input time error at the first comparison after the
                     restarted loop closed
  relock_us          from the restart (the ring's enable rising) to the lock flag's last rise
  locked             lm.lock_verdict from the restarted loop's close, over the last HOLD cycles
  hold_error_pp_ps   the detector error's spread over the last HOLD cycles

  python3 benches/latched_start.py [--corner tt_0p70_25c]
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# the project root first, so that `model` is the model package and not benches/model.py
sys.path.insert(0, str(ROOT))
if str(HERE) not in sys.path:
    sys.path.append(str(HERE))
import ring_start  # noqa: E402
from asrota_bench import latch_measure as lam  # noqa: E402
from asrota_bench import loop_bench  # noqa: E402
from asrota_bench import loop_measure as lm  # noqa: E402
from asrota_bench import measure as m  # noqa: E402
from asrota_bench import spice  # noqa: E402


lb = loop_bench.load()

CYCLES = 78         # reference cycles after rst_n: the retry parks the ring at cycle 20 and
                    # restarts it at 23 (logic twin, predicted_restart), the loop bench's start
                    # locked 36.5 cycles after its enable write at tt (lock_ns 146.1 ns,
                    # docs/loop.md), so about cycle 57 here, then HOLD cycles and a lock
                    # window to spare
HOLD = 12           # cycles the lock flag must hold at the end (more than one lock window)
HOLD_CYCLE = 7      # the bench's hold of the ring's enable ends at this cycle's rising
                    # reference edge: two cycles after en_dco rose (cycle 5), well before the
                    # retry (cycle 20)
FINE_OFF = 3        # the preset fine word: units above the table's lock code (the loop
                    # bench's start of the recorded run, e78e677, before it started at the
                    # lock word)
X_CM = 0            # the latched state: p0 = p2 = p4 = p6 = 0 (the note's main case)
RUN_AFTER_EN = lb.RUN_AFTER - 3   # the loop closes this many edges after en_dco rises
PROBES = ["en_dco", "div_rstb", "lol"] + [f"xcore.p{k}" for k in range(8)]


def predicted_restart(writes, n_cycles: int = 60) -> tuple[int, int, int]:
    """The logic twin (model/logic_twin.py) run with a dead ring (no feedback edge, the
    detector "late" at every edge): the cycles at which en_dco first rises, falls (the
    retry's park) and rises again (the restart).  Fails when it doesn't."""
    from model.logic_twin import AsrotaLogic
    logic = AsrotaLogic()
    logic.reset()
    table = {c: (a, d) for c, a, d in writes}
    en = []
    for k in range(n_cycles):
        if k in table:
            logic.write(*table[k])
        en.append(int(logic.clock(1, 0)["en_dco"]))
    en = np.array(en)
    rises = np.nonzero((en[1:] == 1) & (en[:-1] == 0))[0] + 1
    falls = np.nonzero((en[1:] == 0) & (en[:-1] == 1))[0] + 1
    if rises.size < 2 or falls.size < 1 or not rises[0] < falls[0] < rises[1]:
        raise lam.MeasureError("the logic twin gives no retry of a dead start")
    return int(rises[0]), int(falls[0]), int(rises[1])


def latched_ic(x: int = X_CM) -> list[str]:
    """.ic lines of the common-mode state (benches/ring_start.py cm_ic), with the ring's
    enable node of this deck (en_dco) high."""
    lines = [ln for ln in ring_start.cm_ic(x) if ln != ".ic v(en)={vdd}"]
    if len(lines) != len(ring_start.cm_ic(x)) - 1:
        raise spice.SimError("the common-mode .ic lines no longer set v(en) as expected")
    return lines + [".ic v(en_dco)={vdd}"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70_25c"))
    ap.add_argument("--measure-only", action="store_true",
                    help="no ngspice run: measure the waveforms that the last run at this "
                         "corner left in its folder (its deck must be the one built now)")
    args = ap.parse_args(argv)
    os.environ["SIGNOFF_CORNER"] = args.corner
    spice.set_wires(1)
    from model import dco as md
    from model import params as mp
    case = ROOT / "tests" / "cases" / f"blocks_{args.corner}.json"
    try:
        params = mp.load(case)
        codes = json.loads(case.read_text())["codes"]
    except (mp.ParamError, KeyError, OSError, ValueError) as why:
        spice.fail(f"block tables of {args.corner}: {why}")
    band, fine0 = int(codes["band"]), int(codes["fine"])
    # the model anchored at the lock code's period, as the loop bench anchors it
    anchor = float(codes["period_s"]) - md.period_s(params, band, fine0)
    params = dataclasses.replace(params, t0_s=params.t0_s + anchor)
    fine = fine0 + FINE_OFF
    writes = lb.register_writes(band, fine << 8)
    first_en, park_p, restart_p = predicted_restart(writes)
    start_cycle = lb.START_CYCLE + (restart_p - first_en)
    base, target, (lo, hi) = lb.aim_start(params, lb.model_writes(writes))
    shift = base - target
    spice.note(f"preset start at band {band}, fine {fine} (lock code {band}/{fine0} of "
               f"{case.relative_to(ROOT)}); logic twin with a dead ring: en_dco rises at "
               f"cycle {first_en}, the retry parks at {park_p} and restarts at {restart_p}; "
               f"reference shifted by {shift * 1e12:.1f} ps from cycle {start_cycle} on "
               f"(model: {base * 1e12:.1f} ps unshifted, aimed at {target * 1e12:+.1f} ps)")
    vdd = float(spice.corner()["vdd"])
    if not lb.COSIM.exists():
        spice.fail(f"{lb.COSIM.relative_to(ROOT)} is missing: run `make cosim` first")
    t_stop = lb.T_RSTN + (CYCLES + lb.SYNC_EDGES) * lb.T_REF
    hold_until = lb.T_REF / 4 + (HOLD_CYCLE + lb.PRE) * lb.T_REF
    folder = spice.run_folder("latched_start")
    hexfile = folder / "cosim_regs.hex"
    if not args.measure_only:
        hexfile.write_text(lb.regs_hex(band, fine << 8))
    elif not hexfile.exists() or hexfile.read_text() != lb.regs_hex(band, fine << 8):
        spice.fail(f"{hexfile} is missing or not this run's register writes")
    deck = lb.deck(spice.header_text(), t_stop, shift, start_cycle=start_cycle,
                   latched_start={"ic": latched_ic(), "hold_until": hold_until,
                                  "probes": PROBES})
    start = time.time()
    names = ["ref", "fb", "clk_4g", "clk_fab", "locked", "up", "units"] + PROBES
    try:
        if args.measure_only:
            old = folder / "latched.sp"
            if not old.exists() or old.read_text().split("\n.control")[0] != deck.split("\n.control")[0]:
                spice.fail(f"{old} is missing or not the deck built now: run without --measure-only")
            spice.note(f"measured from the waveforms of the run in {folder} (no ngspice run)")
        else:
            spice.run(deck, folder, "latched", needs=["loop_wave.txt"])
            spice.note(f"run took {time.time() - start:.0f} s at {args.corner}; folder {loop_bench.shown(folder)}")
        w = spice.read_wrdata(folder / "loop_wave.txt", names)
    except spice.SimError as error:
        spice.fail(str(error))
    fig = measure(w, vdd)
    for name in ("latched_fb_edges", "latched_sep_mv", "park_cycle", "restart_cycles",
                 "start_error_ps", "relock_us", "locked", "hold_error_pp_ps"):
        spice.emit(name, fig.get(name))
    spice.cost_note()
    return 0


def measure(w: dict, vdd: float) -> dict:
    """The run's figures from its waveforms (main's names)."""
    t = w["time"]
    fig: dict = {}
    cyc = lb.logic_cycles(t, w["ref"], vdd)
    try:
        park, restart, t_park, t_restart = lam.park_and_restart(t, w["en_dco"], vdd, cyc)
    except m.MeasureError as why:
        spice.note(f"retry: {why}")
        return fig
    fig["park_cycle"], fig["restart_cycles"] = park, restart
    fb_r = m.edges(t, w["fb"], vdd / 2, True)
    fig["latched_fb_edges"] = int(np.count_nonzero(fb_r < t_park))
    try:
        sep, k = lam.cm_separation(t, [w[f"xcore.p{j}"] for j in range(8)], 1e-9, t_park)
        fig["latched_sep_mv"] = sep * 1e3
        spice.note(f"before the park the widest stage is {k}: {sep * 1e3:.1f} mV")
    except m.MeasureError as why:
        spice.note(f"common-mode separation: {why}")
    # the restarted loop, judged as the loop bench judges its start: every rising reference
    # edge after the one at which the loop closes again
    close = restart + RUN_AFTER_EN
    if cyc.size <= close + HOLD:
        spice.note(f"only {cyc.size} cycles: none to judge after the restart")
        return fig
    ref_r = m.edges(t, w["ref"], vdd / 2, True)
    ref_r = ref_r[ref_r > cyc[close]]
    errors = lm.detector_errors(ref_r, fb_r, lb.T_REF)
    flags = lm.levels_at(ref_r - 0.1e-9, t, w["locked"], vdd)
    fig["locked"], first = lm.lock_verdict(errors, flags, HOLD)
    finite = np.nonzero(np.isfinite(errors))[0]
    fig["start_error_ps"] = float(errors[finite[0]] * 1e12) if finite.size else None
    fig["hold_error_pp_ps"] = (float(np.ptp(errors[-HOLD:]) * 1e12)
                               if np.all(np.isfinite(errors[-HOLD:])) else None)
    if first is not None:
        try:
            fig["relock_us"] = lam.relock_s(t_restart, float(ref_r[first])) * 1e6
        except m.MeasureError as why:
            spice.note(f"relock: {why}")
    lol = lm.levels_at(np.array([t[-1]]), t, w["lol"], vdd)[0]
    spice.note(f"lol at the end: {lol}; lock flag first high for good at cycle "
               f"{'never' if first is None else close + 1 + first}")
    return fig


if __name__ == "__main__":
    sys.exit(main())
