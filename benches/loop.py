"""Bench `loop`: Asrota's whole closed loop on transistors, its logic co-simulated, and the
model's run of the same start.

The bench is `benches/model.py --loop`: that script measures the blocks at the corner (the
model bench's block runs: the DCO's lock code and the periods of its neighbour codes, its
steps, the detector, the divider) and then calls run_with_model here.
`python3 benches/loop.py --band B --fine-word W --wires N` runs the transistor loop alone for
design work (W the FINE preset in 1/256 fine unit; N the wire-load scale, 1 for the stated wire
loads; bench `loop` takes model.py's --wires).

Every analog block is the transistor subcircuit (refbuf, bbpd, dco_core with its ring and
phase buffers, div16, phdiv, two outbufs); the logic (asrota_ctrl) runs under d_cosim from
its Verilator model (build/cosim/asrota_cosim.so, `make cosim`).  The reference enters refbuf
from a source with a real impedance and real edges; each logic output reaches its analog
node through a dac_bridge with real edges and a source resistance, and each logic input is
read behind a stated pin load.  Nothing ideal stands in or between the analog blocks.

The run starts from the lock code at the loop's tracking gains with a 20 ps phase error: the
band the block runs found and the fine preset whose mean period is 4.000 GHz's, fraction
included (asrota_bench.loop_measure.preset_word on the measured periods of the lock code and
its neighbours), GAINACQ written equal to GAIN so that the filter runs at the tracking gains
from its first update, a preset start (no band search), and the reference shifted from the
first comparison on so that the start's error at the detector is START_ERROR (feedback late).
That start is the reference phase step of the settling figures.  The loop takes the step up,
settles into its limit cycle, claims lock (LOCKCLAIM: two good windows of CLAIM_W cycles with
CLAIM_M transitions), and the run goes on while the flag holds: the fabric ratio changes from
3 to 24 RATIO_AFTER_LOCK falling edges after the flag rose (a register write timed from the
flag by the co-simulation wrapper), and the run stops STOP_AFTER_LOCK cycles after the rise, so
that the last HOLD cycles hold lock and the last 16 (the jitter window) hold the change.  A
run whose flag never rises stops at CYCLES_MAX.  Noiseless: the jitter printed is
deterministic, never random jitter.

Prints (the row comments of the specification's limits define the rows' figures):
  locked          1 when the lock flag, low when the loop closes, rises after it and, through
                  the last 32 reference cycles, stays high with the detector's input time
                  error within +-20 ps; else 0
  jitter_pp_ps    peak-to-peak TIE of clk_4g's rising edges against an ideal 4.000 GHz clock
                  whose phase is fitted to the last 16 reference cycles; failed unless the
                  fabric ratio is 3 before the change and 24 after it (within 2 %)
  lock_ns         from the enable write to the lock flag's last rise
  loop_cycles     the logic's reference cycles simulated (the run's length; from the logic's
                  cycle 0, after the reset synchroniser's two edges)
  start_error_ps  the detector's input time error at the first comparison: the step
  hold_error_pp_ps   that error's spread over the last 32 cycles
  fab_ratio_before, fab_ratio_after   clk_fab's period over the DCO period, either side of the change
  preset_word_units, settled_word_units, preset_error_units   the fine preset, the loaded
                  units' mean over the last 32 cycles, and their difference
  settle_transistor_ns, settle_model_ns, settle_error_pct   the time to take up 90 % of the
                  start's step on the error averaged over the limit cycle's period
                  (loop_measure.take_up_ns), transistors and model, and their difference as a
                  share of the transistors'
  limit_cycle_transistor, limit_cycle_model   the limit cycle's period in cycles
  settle_model_min_ns, settle_model_max_ns, settle_model_spread_pct   the model's figure over
                  START_PHASES starts spread across one tracking kick's phase about the
                  transistors' start (model only): its range, and half of it as a share of
                  the mean
  jitter_model_pp_ps, jitter_model_min_pp_ps, jitter_model_max_pp_ps   the model's
                  det_jitter (the same window and fit, noiseless) at the transistors' start
                  and its range over the same starts (model only)
"""
from __future__ import annotations

import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# appended, not put first: benches/model.py (the script that runs this bench) puts the project
# root first so that `model` is the model package, not that script
if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.append(str(Path(__file__).resolve().parent))
from asrota_bench import blocks  # noqa: E402
from asrota_bench import loop_measure as lm  # noqa: E402
from asrota_bench import measure as m  # noqa: E402
from asrota_bench import spice  # noqa: E402

ROOT = spice.ROOT
COSIM = ROOT / "build" / "cosim" / "asrota_cosim.so"

T_REF = 4e-9            # 250 MHz reference
T_DCO = T_REF / 16      # 4.000 GHz
T_EDGE = 30e-12         # reference source edges, 0 to 100 %
R_REF = 1e3             # reference source resistance (ohm, times rscale): an on-chip clock net
R_LOGIC = 2e3           # logic output driver resistance (ohm, times rscale)
T_LOGIC = 15e-12        # logic output edges (dac_bridge)
C_PIN = 0.5e-15         # logic input pin load (F, times cscale)
SYNC_EDGES = 2          # the logic's reset synchroniser (rtl/asrota_ctrl.sv: rst_meta,
                        # rst_sync_n): the first two falling reference edges after rst_n rises
                        # are still reset; the logic's cycle 0 is the third
PRE = 4                 # reference cycles before the logic's cycle 0: rst_n stays low over
                        # PRE - SYNC_EDGES = 2 falling reference edges, so every flop of the
                        # logic (all `negedge clk_ref or negedge rst_n`, the synchroniser's
                        # two included) takes its reset at a clock edge.  With rst_n low from
                        # t = 0 and rising before the first falling edge the reset branch never
                        # ran and the co-simulated logic kept its zero start values (RATIO
                        # 0x00, BAND preset 0, SCHED.B0 0, SEARCH 0) in every earlier loop run
                        # (docs/failures/loop-logic-never-reset.md).  Before the synchroniser
                        # PRE was 2 and rst_n rose in cycle 0; it still rises at 10.5 ns
T_RSTN = 2.5e-9 + (PRE - SYNC_EDGES) * 4e-9  # rst_n rises between the rising and falling
                        # reference edges of the synchroniser's first cycle, SYNC_EDGES cycles
                        # before the logic's cycle 0 (the supply is up at 1 ns)
CYCLES_MAX = 140        # the logic's reference cycles at most: a run whose lock flag never rises
                        # stops here (the model claims lock at cycles 64 to 88 of this start
                        # with CLAIM_W, tests/cases block tables; below)
STOP_AFTER_LOCK = 34    # the run stops this many reference cycles after the lock flag rose
                        # (deck: `stop when` on the flag's age), so that the HOLD cycles judged
                        # and the first comparison after them all lie after the rise
RATIO_AFTER_LOCK = 24   # the ratio-24 write: at this falling edge after the one at which the
                        # flag rose (the wrapper's write timed from the flag), 10 cycles before
                        # the stop, inside the last 16 (the jitter window) and early enough for
                        # five clk_fab periods at ratio 24 after it
START_CYCLE = 6         # the first comparison's reference edge (the ring starts on cycle 5's
                        # falling edge): from it on the reference is shifted by the start shift
START_ERROR = 20e-12    # the start's phase error at the detector (feedback late): the 20 ps
                        # reference phase step of the settling figures.  After the preset
                        # start's divider restart the first feedback edge comes 8 DCO edges
                        # after the release edge plus div16's delay d, so the error can only lie
                        # in (d - T_dco, d].  With START_BIAS and START_MARGIN (below) and the
                        # 24 phases of aim_start, whose top lies up to T_dco/24 = 10.4 ps under
                        # d, the aim needs d of at least START_ERROR - START_BIAS + START_MARGIN
                        # plus that loss (58.7 / 59.4 / 72.0 ps at ss / tt / ff for the worst
                        # phase) and stays at START_ERROR - START_BIAS while d is at most
                        # T_dco - T_dco/24 - START_MARGIN + START_ERROR - START_BIAS (167.9 /
                        # 168.6 / 181.1 ps; above it the aim rises); d is 74 to 164 ps over the
                        # corners and both wire loads (the divider's design notes, "Delay";
                        # sizing/div16_bounds.py prints the bounds)
START_BIAS = {"tt": 31.8e-12, "ss": 32.5e-12, "ff": 19.1e-12}
                        # the transistors' first error less the model's prediction of it, by
                        # process: +31.8 / +32.5 / +19.1 ps at tt / ss / ff in the CI run on
                        # 493699f (the DCO started as the block runs start it; with 21.5 /
                        # 25.8 / 19.7 its first errors were 30.3 / 26.7 / 19.4 ps), +27.2 /
                        # +27.0 / +18.9 in that on b4bb965 (25.7 / 27.0 / 18.9 ps), +21.6 /
                        # +25.9 / +19.8 in the CI run on ba8b560 and +21.4 / +25.6 / +19.6 in
                        # that on 2535326 (both aimed at +30 ps: docs/loop.md); a figure of the
                        # closed loop, used only to aim the bench's reference shift;
                        # the aim is the model's START_ERROR - START_BIAS, and the model then
                        # starts from the transistors' measured start (start_phase_for)
START_MARGIN = 60e-12   # the aim keeps this far inside the model's reachable range: near its lower
                        # end the release comes just before a q0 edge, and at ss the
                        # transistors' end lay 29 to 64 ps above the model's (runs of
                        # 2026-12-20 01:42, ss, 12 cycles: a shift of 190.2 ps aimed at +30 gave
                        # 284.3 ps, one DCO period wrapped; 154 ps gave 70.0 ps against 66)
ENABLE_CYCLE = 2        # the two preset writes go on cycles 0 and 1 (one write a cycle)
RUN_AFTER = 6           # the sequencer: div_rstb at +2, en_dco at +3, div_rstb low at +5 (aligned
                        # restart with the ring running), loop closed at +6
HOLD = 32               # cycles the lock rows hold
JITTER_CYCLES = 16      # cycles of the jitter window
START_PHASES = 16       # the model's starts for the spread of its settling and det_jitter
T_STEP = 5e-12          # 5 ps, 50 time steps a DCO cycle: the step of the block runs that the
                        # model's parameters come from (blocks.T_STEP; a test holds them equal).
                        # With 2.5 ps here and 5 ps there the ring ran about 0.38 ps a period
                        # faster in the loop than in the block runs (the step's numerical
                        # lengthening of the period, benches/step_check.py at tt: 0.12 ps at
                        # 2.5 ps, 0.50 ps at 5 ps against a 0.625 ps step), and the loop locked
                        # 1.9 to 3.9 fine units above the model's word
                        # (docs/failures/loop-time-step-anchor.md).  At 5 ps the edge times'
                        # residual after a linear fit (what the TIE sees) is 0.085 ps p-p
                        # against 0.011 ps at 2.5 ps (step_check, 12 ns, tt)

# Register map (docs/register_map.md; its one table, model/register_map.py, is loaded from its
# file: this script's folder holds a script named model.py, so `import model` could find that)
def _register_map():
    import importlib.util
    path = ROOT / "model" / "register_map.py"
    spec = importlib.util.spec_from_file_location("asrota_register_map", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod          # its dataclasses look their module up there
    spec.loader.exec_module(mod)
    return mod


RM = _register_map()
A_CTRL, A_RATIO, A_LOCKWIN, A_BAND, A_FINE = RM.A_CTRL, RM.A_RATIO, RM.A_LOCKWIN, RM.A_BAND, RM.A_FINE
A_GAINACQ, A_LOCKCLAIM = RM.A_GAINACQ, RM.A_LOCKCLAIM
CTRL_ENABLE, CTRL_PRESET = RM.CTRL_ENABLE, RM.CTRL_PRESET
# Gains with the band scheduling on (SCHED at reset, B0 = 39): kick = (KP (band + B0)) >> 3 and
# step = (KI (band + B0)) >> 7 in 1/256 fine unit.  Tracking gains KP 3, KI 4 (GAIN's reset
# values; docs/loop.md, "Gains", and the loop gains document, "Tracking gains for the band-cell
# DCO"): at band 54 (F = 93) a kick of 34/256 unit and a step of 2/256 unit, which hold the
# model's jitter-transfer bandwidth at 14.7 / 8.5 / 21.1 MHz at tt / ss / ff (block parameters
# of the model bench's runs of 2026-12-20 21:27 to 22:10).  The run writes GAINACQ equal to
# GAIN: the filter runs at max(GAIN, GAINACQ >> stage), so at the tracking gains from its first
# update, with no gear (the register table, GAINACQ).
KP, KI = RM.KP_TRACK, RM.KI_TRACK
CLAIM_W, CLAIM_M = 4, 1 # lock claimed on two good windows of 4 cycles with a transition each
                        # (the locked limit cycle's period is 5 to 7 cycles, so a change in
                        # every 4; the step's take-up and the integral's undershoot after it
                        # give runs of 20 to 30 equal decisions, and the frequency check
                        # blocks a claim in a beat): in the model this start claims lock at
                        # cycles 64 to 88 with it, 72 to 104 with 8 cycles and M = 2, and 80 to
                        # 104 or more with LOCKCLAIM's reset (tests/cases block tables, starts
                        # of 18, 20 and 22 ps and presets of -0.05, 0 and +0.05 unit); the
                        # run's length is the claim plus STOP_AFTER_LOCK, so the short window
                        # saves about 13 cycles a corner of the longest run in CI
LOSE_W, LOSE_M = 10, 2  # LOCKWIN: lock lost on two windows of 10 cycles with no transition (a
                        # locked limit cycle changes its decision every 2 to 4 cycles), and a
                        # ring that gives no feedback edge on 10 edges in a row restarted
                        # (the frequency check's dead window), as in the runs before
REL = 0x8000            # a write's cycle field with bit 15 set: timed from the lock flag's rise
                        # (benches/cosim/asrota_cosim.sv)
FC_RATIO3, FC_RATIO24 = 0x05, 0x38

# The run from the resets (the second transistor run of bench loop; the configuration's row
# det_jitter_resets): the step run's deck, start (the same reference shift and ring start) and
# wire loads, but a user's preset start at the IP's resets: the band of this corner's lock code
# written to BAND, then CTRL (enable, preset), and nothing else before the loop closes, so the
# filter starts at GAINACQ's acquisition gains and the gear, LOCKCLAIM, LOCKWIN and the FINE
# preset (16.0 units) are the resets'.  Ratio 24 is written RESETS_RATIO_AFTER_LOCK edges after
# the flag rose, and the run stops RESETS_STOP_AFTER_LOCK cycles after the rise: its last 16
# cycles, the jitter window, begin 2 cycles after the rise and hold the change, with 10 cycles
# (six clk_fab periods at ratio 24) after the write as in the step run.  So the window judges
# the output from the flag's first cycles on, where a flag raised before the loop's gains came
# down would show.
RESETS_RATIO_AFTER_LOCK = 8
RESETS_STOP_AFTER_LOCK = 18
RESETS_HOLD = 16        # reset_locked: the flag high, the error within +-20 ps, over these
                        # last cycles (the run holds the flag 18 cycles)
RESETS_CYCLES_MAX = 140 # a run whose flag never rises stops here

DOUT = (["en_dco", "div_rstb"] + [f"band{k}" for k in range(6, -1, -1)]
        + [f"fine{i}" for i in range(31, -1, -1)] + ["dsm"] + [f"fc{k}" for k in range(5, -1, -1)]
        + ["fc_req", "locked", "lol", "ovf"])


def register_writes(band: int, fine_word: int) -> list[tuple[int, int, int]]:
    """The run's register writes (cycle, address, data), one a cycle from cycle 0 on: the band
    and fine presets (fine_word in 1/256 fine unit, the FINE register's code), a preset start
    (no band search: the codes come from this corner's block measurement), GAINACQ equal to
    GAIN (the tracking gains from the filter's first update) and the claim window after enable
    and the losing window (LOCKWIN) before the loop closes RUN_AFTER edges after it, then
    ratio 24 timed from the lock
    flag's rise (cycle REL + RATIO_AFTER_LOCK; the reset ratio is 3).  The model runs the same
    list, with the ratio write left out (it has no phase divider)."""
    if not 0 <= int(fine_word) <= 0x2000:
        raise ValueError(f"fine preset {fine_word} is not a word of 0 to 32.0 units")
    writes = [(0, A_BAND, band), (1, A_FINE, int(fine_word)),
              (ENABLE_CYCLE, A_CTRL, CTRL_ENABLE | CTRL_PRESET),
              (3, A_GAINACQ, RM.gain_word(KP, KI)),
              (4, A_LOCKCLAIM, (CLAIM_M << 8) | CLAIM_W),
              (5, A_LOCKWIN, (LOSE_M << 8) | LOSE_W),
              (REL + RATIO_AFTER_LOCK, A_RATIO, FC_RATIO24)]
    cycles = [c for c, _, _ in writes if c < REL]
    if cycles != sorted(set(cycles)) or max(cycles) >= ENABLE_CYCLE + RUN_AFTER:
        raise ValueError("register writes must come one a cycle, all before the loop closes")
    return writes


def register_writes_resets(band: int) -> list[tuple[int, int, int]]:
    """The writes of the run from the resets (a user's preset start): the BAND preset and
    CTRL (enable, preset) alone, then ratio 24 timed from the lock flag's rise (cycle REL +
    RESETS_RATIO_AFTER_LOCK).  No gain, claim-window, lock-window or FINE write: GAIN, GAINACQ,
    LOCKCLAIM, LOCKWIN and FINE (16.0 units) keep their resets."""
    if not 0 <= int(band) <= 127:
        raise ValueError(f"band preset {band} is not a band of 0 to 127")
    return [(0, A_BAND, int(band)), (ENABLE_CYCLE, A_CTRL, CTRL_ENABLE | CTRL_PRESET),
            (REL + RESETS_RATIO_AFTER_LOCK, A_RATIO, FC_RATIO24)]


def model_writes(writes) -> list[tuple[int, int, int]]:
    """The writes the model runs: those timed by cycle (the model has no phase divider, so the
    ratio write, timed from the lock flag, is left out)."""
    return [w for w in writes if w[0] < REL]


def logic_cycles(t: np.ndarray, ref: np.ndarray, vdd: float) -> np.ndarray:
    """The falling reference edges of the logic's cycles 0, 1, ...: the falling edges after
    rst_n rose, but for the reset synchroniser's first SYNC_EDGES (still reset)."""
    falls = m.edges(t, ref, vdd / 2, False)
    return falls[falls > T_RSTN + T_EDGE][SYNC_EDGES:]


def regs_hex(band: int, fine_word: int, writes=None) -> str:
    """The register writes (register_writes(band, fine_word) unless writes are given) as
    benches/cosim/asrota_cosim.sv reads them."""
    if writes is None:
        writes = register_writes(band, fine_word)
    return "".join(f"{c:04X}{a:02X}{d:04X}\n" for c, a, d in writes)


def ref_edges(t_stop: float, start_shift: float = 0.0, start_cycle: int = START_CYCLE) -> np.ndarray:
    """Rising edges (0 % points) of the reference source: the edge of logic cycle k at
    T_REF/4 + (k + PRE) T_REF (rst_n rises between cycle -SYNC_EDGES's rising and falling
    edges; PRE cycles of the reference come before cycle 0, PRE - SYNC_EDGES of them with
    rst_n low); from cycle start_cycle
    (START_CYCLE) on start_shift later (it sets the start's phase error at the detector: the
    step)."""
    if abs(start_shift) >= T_REF / 4:
        raise ValueError(f"start shift {start_shift * 1e12:.0f} ps is not within a quarter period")
    m = np.arange(int(np.ceil(t_stop / T_REF)) + 1)   # source edges from t = 0
    k = m - PRE                                       # the logic's cycle of each edge
    t = T_REF / 4 + m * T_REF
    return t + np.where(k >= start_cycle, start_shift, 0.0)


def ref_pwl(t_stop: float, start_shift: float = 0.0, start_cycle: int = START_CYCLE) -> str:
    """The reference source as PWL pairs: rise and fall of T_EDGE (0 to 100 %), high for half
    a period, values in terms of the deck's vdd."""
    pts = ["0 0"]
    for t in ref_edges(t_stop, start_shift, start_cycle):
        for dt, v in ((0.0, "0"), (T_EDGE, "{vdd}"), (T_REF / 2, "{vdd}"), (T_REF / 2 + T_EDGE, "0")):
            if t + dt <= t_stop:
                pts.append(f"{t + dt:.6e} {v}")
    return " ".join(pts)


def deck(header: str, t_stop: float, start_shift: float = 0.0, *,
         start_cycle: int = START_CYCLE, stop_after_lock: int | None = None,
         latched_start: dict | None = None, settled_start: tuple[int, int] | None = None) -> str:
    """The loop's deck, run to t_stop.  The defaults are the loop bench's but the stop:
    stop_after_lock (the bench gives STOP_AFTER_LOCK) ends the run that many reference cycles
    after the lock flag rose (a readout node, lock_age, that counts the flag's time high in ns
    and restarts when it falls, and ngspice's `stop when` on it), t_stop bounding it.
    latched_start
    (benches/latched_start.py) starts the ring latched in its common-mode state instead of
    parked: a dict with
      ic          .ic lines of the ring's state at t = 0 (uic);
      hold_until  the time (s) until which a bench pulse holds the ring's enable high beside
                  the logic's en_dco (a digital OR before en_dco's dac_bridge, so the same
                  real edge and source resistance reach the ring): the ring runs from t = 0
                  from the .ic state, and the logic's own start finds it as it is;
      probes      further nodes to save and write after the loop bench's seven.
    The supply is then at vdd from t = 0 (a ramp from 0 would start the ring: the
    common-mode state is an .ic at full supply, as the failure note reaches it).
    settled_start (band, fine units: the preset's codes; the loop bench gives it) starts the
    DCO as the block runs that the model's parameters come from start it
    (asrota_bench.blocks.dco_deck): the supply at vdd from t = 0, the ring parked by .ic (outp
    nodes low, outn high, the phase bus likewise) and every switch node at its settled level at
    those codes (blocks.switch_node_ic).  Powered up from all nodes at 0 instead, with the
    supply ramp, the ring ran faster than its settled self for the first 100 to 200 ns, at ff
    249.962 ps at 30 to 50 ns and 249.987 ps at 230 to 250 ns at band 99, fine 15, against
    249.980 to 249.984 ps from the block runs' start (block-run decks of the CI run's ff loop
    bench held 250 ns, 2026-12-23), and the transistor loop's descent after its start step ran
    faster than the model's (docs/failures/model-agreement-ff-cut-f.md)."""
    ls = latched_start
    supply = "Vdd vdd 0 {vdd}" if (ls or settled_start) else "Vdd vdd 0 PWL(0 0 1n {vdd})"
    L = ["* Asrota closed loop on transistors, logic under d_cosim (made by benches/loop.py)",
         # nominal run: parallel instances merged (exact, benches/asrota_bench/spice.py merge_parallel)
         header, spice.merge_parallel(spice.leaf_netlist_text()), spice.parents_text(),
         spice.TRAN_OPTIONS,
         # power-up: the supply ramps in 1 ns and the run starts from all nodes at 0 (uic),
         # or (latched_start, settled_start) the supply at vdd and the .ic state below; an
         # operating point of the mixed deck is not defined before the logic has run
         supply, "Vss vss 0 0"]
    # reference: a real source impedance and real edges into refbuf; its edges move by the
    # start shift from START_CYCLE on (the start's phase error, the settling figures' step)
    L.append(f"Vref s_ref 0 PWL({ref_pwl(t_stop, start_shift, start_cycle)})")
    L.append(f"Rref s_ref ref_in {{{R_REF:g}*rscale}}")
    L.append("Cw_ref_in ref_in vss {wires*cwire*cscale}")
    L.append("Xrefbuf ref_in ref vdd vss refbuf")
    L.append("Cw_ref ref vss {2*wires*cwire*cscale}")
    L.append(f"Cpin_clk ref vss {{{C_PIN:g}*cscale}}")
    # reset of the logic: a bench source with a real edge through a resistance
    L.append(f"Vrst s_rst 0 PWL(0 0 {T_RSTN:.6g} 0 {T_RSTN + T_EDGE:.6g} {{vdd}})")
    L.append(f"Rrst s_rst rst_n {{{R_LOGIC:g}*rscale}}")
    L.append(f"Cpin_rst rst_n vss {{{C_PIN:g}*cscale}}")
    # detector
    L.append("Xbbpd ref fb fbb up upb vdd vss bbpd")
    L.append(f"Cpin_up up vss {{{C_PIN:g}*cscale}}")
    L.append("Cw_up up vss {wires*cwire*cscale}")
    L.append("Cw_upb upb vss {wires*cwire*cscale}")
    # the logic's fb input reads div16's fb behind the logic pin load
    L.append(f"Cpin_fb fb vss {{{C_PIN:g}*cscale}}")
    # the IP's dummy load on fbb, equal to the logic's pin on fb: the detector's two inputs
    # carry the same load (with the pin on fb alone the detector's offset moved by +0.3 to
    # +1.2 ps: docs/failures/detector-fb-pin-imbalance.md)
    L.append(f"Cdum_fbb fbb vss {{{C_PIN:g}*cscale}}")
    # logic under d_cosim: din = [rst_n fb up clk_ref] (MSB first), 52 outputs
    L.append("Ain [rst_n fb up ref] [d_rst_n d_fb d_up d_clk] abr")
    L.append(".model abr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)")
    L.append("Actrl [d_rst_n d_fb d_up d_clk] [" + " ".join(f"d_{n}" for n in DOUT) + "] null asrota_logic")
    L.append(f'.model asrota_logic d_cosim simulation="{COSIM}" delay=10p')
    dac_in = [f"d_{n}" for n in DOUT]
    if ls:
        # the bench's hold of the ring's enable: a pulse from a real edge, read as the
        # logic's inputs are, ORed with the logic's en_dco in the digital domain
        th = float(ls["hold_until"])
        L.append(f"Vhold s_hold 0 PWL(0 {{vdd}} {th:.6g} {{vdd}} {th + T_EDGE:.6g} 0)")
        L.append("Ahold [s_hold] [d_hold] abr")
        L.append("Aen_or [d_en_dco d_hold] d_en_ring or_hold")
        L.append(".model or_hold d_or(rise_delay=1p fall_delay=1p)")
        dac_in[DOUT.index("en_dco")] = "d_en_ring"
    L.append("Aout [" + " ".join(dac_in) + "] [" + " ".join(f"s_{n}" for n in DOUT) + "] dbr")
    L.append(f".model dbr dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
             f"t_rise={T_LOGIC:.3g} t_fall={T_LOGIC:.3g})")
    for n in DOUT:
        L.append(f"Rl_{n} s_{n} {n} {{{R_LOGIC:g}*rscale}}")
        L.append(f"Cw_{n} {n} vss {{wires*cwire*cscale}}")
    # DCO core: ring, phase buffers, phase bus
    bands = " ".join(f"band{k}" for k in range(6, -1, -1))
    fines = " ".join(f"fine{i}" for i in range(31, -1, -1))
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xcore en_dco {bands}")
    L.append(f"+ {fines}")
    L.append(f"+ dsm {qs} vdd vss dco_core")
    # feedback divider from q0
    L.append("Xdiv16 q0 div_rstb fb fbb vdd vss div16")
    L.append("Cw_fb fb vss {2*wires*cwire*cscale}")
    L.append("Cw_fbb fbb vss {2*wires*cwire*cscale}")
    # 4 GHz output
    L.append("Xob4g q0 clk_4g vdd vss outbuf")
    L.append("Cl_clk_4g clk_4g vss {5f*cscale}")
    L.append("Cw_clk_4g clk_4g vss {8*wires*cwire*cscale}")
    # phase-switching divider and the fabric clock output
    fcs = " ".join(f"fc{k}" for k in range(5, -1, -1))
    L.append(f"Xphdiv {qs} {fcs} fc_req div_rstb fab vdd vss phdiv")
    L.append("Cw_fab fab vss {wires*cwire*cscale}")
    L.append("Xobfab fab clk_fab vdd vss outbuf")
    L.append("Cl_clk_fab clk_fab vss {10f*cscale}")
    L.append("Cw_clk_fab clk_fab vss {8*wires*cwire*cscale}")
    # readout only (no load on the circuit): loaded fine units, thermometer plus the dsm unit's
    # half (circuits/dco_stage.sp)
    L.append("Bunits units 0 V = (" + " + ".join(f"v(fine{i})" for i in range(32)) + " + 0.5 * v(dsm)) / {vdd}")
    L.append("Rl_units units 0 1meg")
    if stop_after_lock is not None:
        # readout only (it draws no current from `locked`): lock_age rises 0.1 V a ns while the
        # lock flag is high and falls to 0 within picoseconds when it is low (1 mS on 10 fF)
        L.append("Block_age 0 lock_age I = v(locked) > {vdd/2} ? 1u : -1m * v(lock_age)")
        L.append("Clock_age lock_age 0 10f")
    probes = list(ls["probes"]) if ls else []
    if ls:
        L.extend(ls["ic"])
    elif settled_start is not None:
        band, fine = settled_start
        L.append(".ic " + " ".join(f"v(xcore.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)))
        L.append(".ic " + " ".join(f"v(q{k})={'{vdd}' if k < 4 else '0'}" for k in range(8)))
        L.append(blocks.switch_node_ic(int(band), int(fine), 0))
    L.append(".control")
    L.append("set wr_singlescale")
    if stop_after_lock is not None:
        # the run ends STOP_AFTER_LOCK cycles after the flag rose (0.1 V a ns of lock_age)
        L.append(f"stop when v(lock_age) > {0.1e9 * int(stop_after_lock) * T_REF:.4g}")
    # keep only what the bench reads: memory of a run stays small (the solution is the same)
    # (the stop's vector must be saved, or `stop when` finds no node)
    L.append("save " + " ".join(["ref", "fb", "clk_4g", "clk_fab", "locked", "up", "units"] + probes
                                + (["lock_age"] if stop_after_lock is not None else [])))
    L.append(f"tran {T_STEP:.4g} {t_stop:.6g} 0 {T_STEP:.4g} uic")
    L.append("wrdata loop_wave.txt v(ref) v(fb) v(clk_4g) v(clk_fab) v(locked) v(up) v(units)"
             + "".join(f" v({n})" for n in probes))
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def transistor_loop(band: int, fine_word: int, start_shift: float = 0.0, *, writes=None,
                    run_name: str = "loop", stop_after_lock: int = STOP_AFTER_LOCK,
                    ratio_after_lock: int = RATIO_AFTER_LOCK, cycles_max: int = CYCLES_MAX,
                    hold: int = HOLD) -> dict:
    """Run the closed loop on transistors from band and the fine preset fine_word (1/256 unit)
    at this run's corner until stop_after_lock cycles after the lock flag rose (at most
    cycles_max) and judge it.  The defaults are the step run's (register_writes); the run from
    the resets gives writes=register_writes_resets(band), fine_word the FINE reset (the DCO's
    start state) and its own stop, ratio write, cap, hold and run folder (run_name).  Returns
    the figures (None where a measure failed) and the per-cycle trace from the first
    comparison after the loop closed: errors (detector input time error, s), flags, decisions
    (up) and the loaded fine units."""
    corner = spice.corner()
    vdd = corner["vdd"]
    if not COSIM.exists():
        spice.fail(f"{COSIM.relative_to(ROOT)} is missing: run `make cosim` first")
    folder = spice.run_folder(run_name)
    (folder / "cosim_regs.hex").write_text(regs_hex(band, fine_word, writes))
    t_max = T_RSTN + (cycles_max + SYNC_EDGES) * T_REF
    start = time.time()
    try:
        spice.run(deck(spice.header_text(), t_max, start_shift, stop_after_lock=stop_after_lock,
                       settled_start=(band, fine_word >> 8)),
                  folder, "loop", needs=["loop_wave.txt"])
        w = spice.read_wrdata(folder / "loop_wave.txt",
                              ["ref", "fb", "clk_4g", "clk_fab", "locked", "up", "units"])
    except spice.SimError as error:
        spice.fail(str(error))
    t = w["time"]
    t_end = float(t[-1])
    spice.note(f"{run_name} run took {time.time() - start:.0f} s at {corner['name']}; it ended at "
               f"{t_end * 1e9:.1f} ns ({'the lock stop' if t_end < t_max - T_REF else 'the cap'})")
    ref_r = m.edges(t, w["ref"], vdd / 2, True)
    fb_r = m.edges(t, w["fb"], vdd / 2, True)
    cyc = logic_cycles(t, w["ref"], vdd)
    if cyc.size <= ENABLE_CYCLE + RUN_AFTER + hold:
        spice.fail(f"only {cyc.size} reference cycles after reset")
    # The logic takes the detector's decision on the falling edge after it; the sequencer closes
    # the loop RUN_AFTER falling edges after the one that writes enable: judge every rising
    # edge from the one before the first filter update on, to the last whose decision the
    # logic took before the run stopped
    ref_r = ref_r[(ref_r > cyc[ENABLE_CYCLE + RUN_AFTER]) & (ref_r < cyc[-1])]
    errors = lm.detector_errors(ref_r, fb_r, T_REF)
    # lock flag as the logic drives it, sampled just before each rising edge
    flags = lm.levels_at(ref_r - 0.1e-9, t, w["locked"], vdd)
    # the decision where the logic takes it: just before the falling edge after the rise
    ups = lm.levels_at(np.minimum(ref_r + T_REF / 2 - 0.1e-9, t[-1]), t, w["up"], vdd)
    units = np.interp(ref_r - 0.1e-9, t, w["units"])
    fig = {"loop_cycles": int(cyc.size)}
    fig["locked"], first = lm.lock_verdict(errors, flags, hold)
    t_enable = cyc[ENABLE_CYCLE]
    fig["lock_ns"] = None if first is None else float((ref_r[first] - t_enable) * 1e9)
    finite = np.nonzero(np.isfinite(errors))[0]
    fig["start_error_ps"] = float(errors[finite[0]] * 1e12) if finite.size else None
    fig["hold_error_pp_ps"] = (float(np.ptp(errors[-hold:]) * 1e12)
                               if np.all(np.isfinite(errors[-hold:])) else None)
    fig["settled_word_units"] = float(np.mean(units[-hold:]))
    # the fabric ratio either side of the change (written RATIO_AFTER_LOCK edges after the
    # flag's rise): the jitter window must hold the 3 to 24 change
    t1 = ref_r[-1]
    t0 = t1 - JITTER_CYCLES * T_REF
    lock_edge = None
    if first is not None:
        # the falling edge at which the flag rose: the last one before the rise was seen
        lock_edge = int(np.searchsorted(cyc, ref_r[first] - 0.1e-9)) - 1
    t_change = (cyc[lock_edge + ratio_after_lock] if lock_edge is not None
                and lock_edge + ratio_after_lock < cyc.size else None)
    fab_r = m.edges(t, w["clk_fab"], vdd / 2, True)
    if t_change is None:
        spice.note("no ratio change: the lock flag did not rise, or rose too late")
        fig["fab_ratio_before"] = fig["fab_ratio_after"] = None
    else:
        before = fab_r[(fab_r > t0 - 2 * T_REF) & (fab_r < t_change)]
        after = fab_r[fab_r > t_change + 2 * T_REF]
        for name, e in (("fab_ratio_before", before), ("fab_ratio_after", after)):
            fig[name] = float(np.mean(np.diff(e[-4:])) / T_DCO) if e.size >= 5 else None
    # the phase divider's first output periods after the start (its reset path in the loop's
    # start order): shown as a note
    first_fab = fab_r[fab_r > cyc[ENABLE_CYCLE]][:5]
    if first_fab.size >= 2:
        spice.note("first clk_fab periods after enable (DCO periods): "
                   + " ".join(f"{d / T_DCO:.3f}" for d in np.diff(first_fab)))
    else:
        spice.note("clk_fab gave fewer than two edges after enable")
    out_r = m.edges(t, w["clk_4g"], vdd / 2, True)
    if t_change is None or not (t0 < t_change < t1) \
            or not lm.ratio_change_ok(fig["fab_ratio_before"], fig["fab_ratio_after"]):
        spice.note("jitter window: the fabric ratio is not 3 before and 24 after a change "
                   "inside it")
        fig["jitter_pp_ps"] = None
    else:
        try:
            fig["jitter_pp_ps"] = lm.locked_jitter_pp(out_r, t0, t1, T_DCO) * 1e12
        except m.MeasureError as error:
            spice.note(f"jitter window: {error}")
            fig["jitter_pp_ps"] = None
    spice.note(f"lock flag first high for good at {'never' if first is None else f'{ref_r[first] * 1e9:.1f} ns'}; "
               f"ratio change written at "
               f"{'none' if t_change is None else f'{t_change * 1e9:.1f} ns'}; jitter window "
               f"{t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns")
    with open(folder / "loop_trace.csv", "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["t_ref_ns", "error_ps", "locked", "fine_units", "up"])
        for tr, e, fl, u, d in zip(ref_r, errors, flags, units, ups):
            wr.writerow([f"{tr * 1e9:.4f}", f"{e * 1e12:.3f}" if np.isfinite(e) else "nan", fl,
                         f"{u:.3f}", d])
        if t_change is not None:
            wr.writerow([f"# ratio change written at {t_change * 1e9:.3f} ns"])
        if fig["start_error_ps"] is not None:
            wr.writerow([f"# start step of {fig['start_error_ps']:.1f} ps (aimed at "
                         f"{START_ERROR * 1e12:.0f}) at {ref_r[finite[0]] * 1e9:.3f} ns"])
    return {"figures": fig, "errors": errors, "flags": flags, "ups": ups, "units": units,
            "ref_edges": ref_r}


FIGURES = ("locked", "jitter_pp_ps", "lock_ns", "loop_cycles", "start_error_ps",
           "hold_error_pp_ps", "fab_ratio_before", "fab_ratio_after", "preset_word_units",
           "settled_word_units", "preset_error_units", "model_word_offset_units",
           "settle_transistor_ns", "settle_model_ns", "settle_error_pct",
           "settle_model_block_ns", "limit_cycle_transistor", "limit_cycle_model",
           "settle_model_min_ns", "settle_model_max_ns", "settle_model_spread_pct",
           "jitter_model_pp_ps", "jitter_model_min_pp_ps", "jitter_model_max_pp_ps")
# what the transistor run alone gives (main)
TRANSISTOR_FIGURES = ("locked", "jitter_pp_ps", "lock_ns", "loop_cycles", "start_error_ps",
                      "hold_error_pp_ps", "fab_ratio_before", "fab_ratio_after",
                      "settled_word_units")


def aim_start(params, writes, n_phase: int = 24, bias: float = 0.0):
    """The start's aim, from the model (no transistor run): the error at the first comparison
    after the loop closes with the reference unshifted (base), and over n_phase ring phases
    (the model's ref_phase_s, which delays the ring's first start, stepped across one DCO period)
    the lowest and highest error reachable (lo, hi).  The target is the model's START_ERROR -
    bias (bias: how much later the transistors' first error comes than the model's, START_BIAS),
    or lo + START_MARGIN where that is higher (the release kept away from a q0 edge).  Fails
    when the model gives no error or the target lies above hi - START_MARGIN (no start in
    reach).  Returns (base, target, (lo, hi)), in seconds, the target in the model's terms."""
    from model import loop as ml
    from model.logic_twin import AsrotaLogic
    closed = ENABLE_CYCLE + RUN_AFTER
    n_probe = closed + 6
    probe_writes = [w for w in writes if w[0] < n_probe]
    t_dco = params.t_ref_s / params.n_div          # the DCO period at lock: the sweep's span

    def first_error(phase):
        run = ml.simulate(params, AsrotaLogic(), n_probe, probe_writes, np.random.default_rng(1),
                          ref_phase_s=phase, noise=False)
        e = np.asarray(run.err_s, float)[closed:]
        e = e[np.isfinite(e)]
        if e.size == 0:
            spice.fail("the model gives no start error to aim the start's phase error from")
        return float(e[0])

    base = first_error(0.0)
    errs = [first_error(j * t_dco / n_phase) for j in range(n_phase)]
    lo, hi = min(errs), max(errs)
    target = max(START_ERROR - bias, lo + START_MARGIN)
    if target > hi - START_MARGIN:
        spice.fail(f"no start in reach: the model's errors span {lo * 1e12:.1f} to "
                   f"{hi * 1e12:.1f} ps")
    return base, target, (lo, hi)


def start_phase_for(params, writes, error_s: float, tol_s: float = 0.5e-12) -> float:
    """The model's reference phase (ref_phase_s, which delays the ring's first start) at which
    the model's first comparison after the loop closes has the error error_s: the transistors'
    measured start, so that the model runs from the same start.  The first error rises with
    the phase and wraps by one DCO period (aim_start); the phase is searched on a 1 ps grid over
    the whole reference period and refined on a 0.01 ps grid within +-1 ps of the best.
    Fails when no phase comes within tol_s of error_s (a start the model can't reach)."""
    from model import loop as ml
    from model.logic_twin import AsrotaLogic
    closed = ENABLE_CYCLE + RUN_AFTER
    n_probe = closed + 3
    probe_writes = [w for w in writes if w[0] < n_probe]

    def first_error(phase):
        run = ml.simulate(params, AsrotaLogic(), n_probe, probe_writes, np.random.default_rng(1),
                          ref_phase_s=phase, noise=False)
        e = np.asarray(run.err_s, float)[closed:]
        e = e[np.isfinite(e)]
        return float(e[0]) if e.size else np.nan

    if not np.isfinite(error_s):
        spice.fail("no transistor start error to start the model from")
    t_ref = params.t_ref_s
    coarse = np.arange(0.0, t_ref - 0.5e-12, 1e-12)
    miss = np.abs(np.array([first_error(ph) for ph in coarse]) - error_s)
    if not np.any(np.isfinite(miss)):
        spice.fail("the model gives no start error at any reference phase")
    best = float(coarse[np.nanargmin(miss)])
    fine = np.clip(best + np.arange(-1e-12, 1.0001e-12, 0.01e-12), 0.0, t_ref * (1 - 1e-9))
    miss = np.abs(np.array([first_error(ph) for ph in fine]) - error_s)
    k = int(np.nanargmin(miss))
    if not miss[k] <= tol_s:
        spice.fail(f"the model reaches no start error within {tol_s * 1e12:.1f} ps of the "
                   f"transistors' {error_s * 1e12:.1f} ps")
    return float(fine[k])


def fine_preset(codes: dict, dt_dsm_s: float) -> tuple[int, float]:
    """The FINE preset of the run's start (1/256 unit) and the word it stands for (units): the
    word whose mean period is T_DCO, from the periods the block runs' verifying runs measured
    at the lock code and its neighbours (codes["find_codes"]["verified_periods_s"]) and the
    measured dsm step (loop_measure.preset_word).  Fails when the record is missing or holds no
    pair of neighbouring codes about 250 ps."""
    try:
        verified = {int(k): float(v)
                    for k, v in codes["find_codes"]["verified_periods_s"].items()}
    except (KeyError, TypeError, ValueError, AttributeError):
        spice.fail("the block runs recorded no verified periods at the lock code")
    try:
        word = lm.preset_word(verified, dt_dsm_s, T_DCO)
    except m.MeasureError as why:
        spice.fail(f"fine preset: {why}")
    return int(round(word * 256)), word


def model_take_up(tr, closed: int, n_compared: int):
    """The model's run as the transistors' is measured: its errors, decisions and flags from
    the first comparison after the loop closed, n_compared of them, and from them the limit
    cycle's period and the take-up (ns) of the start's step.  Returns (take-up or None, the
    period or None, errors)."""
    e = np.asarray(tr.err_s, float)[closed:]
    up = np.asarray(tr.up, int)[closed:]
    k0 = int(np.argmax(np.isfinite(e))) if np.any(np.isfinite(e)) else 0
    e, up = e[k0:k0 + n_compared], up[k0:k0 + n_compared]
    try:
        period = lm.limit_cycle_cycles(up[-HOLD:])
        return lm.take_up_ns(e, slice(e.size - HOLD, e.size), period, T_REF), period, e
    except m.MeasureError as why:
        spice.note(f"model take-up: {why}")
        return None, None, e


def model_jitter_pp_ps(tr, closed: int, n_compared: int):
    """The model's det_jitter: peak-to-peak TIE of its DCO edges over the last JITTER_CYCLES
    reference cycles of the span compared with the transistors', the same fit (noiseless)."""
    e = np.asarray(tr.err_s, float)[closed:]
    k0 = closed + (int(np.argmax(np.isfinite(e))) if np.any(np.isfinite(e)) else 0)
    k1 = min(k0 + n_compared, tr.n_cycles) - 1
    t1 = float(tr.t_ref_s[k1])
    try:
        return lm.locked_jitter_pp(tr.edges_s, t1 - JITTER_CYCLES * T_REF, t1, T_DCO) * 1e12
    except m.MeasureError as why:
        spice.note(f"model jitter window: {why}")
        return None


def run_with_model(params, codes: dict) -> int:
    """The bench `loop` (benches/model.py --loop calls it with its block measurement): the
    transistor loop from this corner's measured lock code at the tracking gains, its fine
    preset the word of 4.000 GHz (fine_preset), with the start's phase error set near
    START_ERROR by a shift of the reference that the model computes from the measured blocks
    (aim_start, with START_BIAS); then the model's run of the same start and the comparison
    (model_comparison)."""
    from model import dco as md
    band, fine = int(codes["band"]), int(codes["fine"])
    # the model's period anchored at the measured lock code: its band steps, measured a few
    # bands away, leave the absolute period there a few ps off (1 to 2 %, tens of fine units)
    anchored = md.anchored(params, band, fine, float(codes["period_s"]))
    anchor = anchored.t0_s - params.t0_s
    params = anchored
    spice.note(f"model anchored at the measured lock code (band {band}, fine {fine}): t0 "
               f"moved by {anchor * 1e12:+.2f} ps")
    fine_word, word = fine_preset(codes, params.dt_dsm_s)
    spice.note(f"fine preset {fine_word / 256:.4f} units (0x{fine_word:04X}): the word of "
               f"4.000 GHz, {word:.4f} units, from the verified periods at fine codes "
               f"{sorted(int(k) for k in codes['find_codes']['verified_periods_s'])}")
    writes = register_writes(band, fine_word)
    bias = START_BIAS[spice.corner()["process"]]
    base, target, (lo, hi) = aim_start(params, model_writes(writes), bias=bias)
    shift = base - target
    spice.note(f"model: first comparison's error {base * 1e12:.1f} ps unshifted, reachable "
               f"{lo * 1e12:.1f} to {hi * 1e12:.1f} ps over the ring's phase; aimed at "
               f"{target * 1e12:+.1f} ps (START_ERROR less the start bias of "
               f"{bias * 1e12:.1f} ps): reference shifted by {shift * 1e12:.1f} ps from cycle "
               f"{START_CYCLE} on")
    # the step run and the run from the resets side by side, one ngspice run (one thread) each
    # in a run folder of its own (loop, loop_resets); a failed run stops the bench (spice.fail)
    # once the other has ended
    fine_reset = RM.reset_value("FINE", "fine")
    spice.note(f"run from the resets: BAND {band} and CTRL (enable, preset) written, FINE at "
               f"its reset {fine_reset / 256:.4f} units, the same reference shift")
    with ThreadPoolExecutor(max_workers=2) as pool:
        step_run = pool.submit(transistor_loop, band, fine_word, shift)
        resets_run = pool.submit(transistor_loop, band, fine_reset, shift,
                                 writes=register_writes_resets(band), run_name="loop_resets",
                                 stop_after_lock=RESETS_STOP_AFTER_LOCK,
                                 ratio_after_lock=RESETS_RATIO_AFTER_LOCK,
                                 cycles_max=RESETS_CYCLES_MAX, hold=RESETS_HOLD)
        res, res_r = step_run.result(), resets_run.result()
    fig = res["figures"]
    fig.update(model_comparison(params, band, fine_word, res, spice.run_folder("loop")))
    fig.update(resets_figures(params, band, res_r))
    for name in FIGURES + RESETS_FIGURES:
        spice.emit(name, fig.get(name))
    spice.cost_note()
    return 0


# the run from the resets: its transistor figures (transistor_loop's, named reset_...), the
# fine word's largest step between two cycles of the jitter window, and the model's run of the
# same writes
RESETS_FIGURES = ("reset_locked", "reset_jitter_pp_ps", "reset_lock_ns", "reset_loop_cycles",
                  "reset_start_error_ps", "reset_hold_error_pp_ps", "reset_fab_ratio_before",
                  "reset_fab_ratio_after", "reset_word_step_units", "reset_lock_model_ns",
                  "reset_jitter_model_pp_ps")


def word_step_units(units, n: int = JITTER_CYCLES):
    """The largest change of the loaded fine units between two consecutive cycles of the last
    n (the proportional kick plus the integral step the filter runs at there, dithered); None
    for fewer than n + 1 values or a missing one."""
    u = np.asarray(units, float)
    if u.size < n + 1 or not np.all(np.isfinite(u[-(n + 1):])):
        return None
    return float(np.max(np.abs(np.diff(u[-(n + 1):]))))


def resets_figures(params, band: int, res: dict) -> dict:
    """The figures of the run from the resets: transistor_loop's under the prefix reset_, the
    word's step in the jitter window (word_step_units), and the model's run of the same writes
    (the ratio write left out) from a first error of START_ERROR, the step run's aim, with the
    block runs' parameters (no figure of a transistor loop): the time from the enable write to
    the model's lock flag (its last rise) and its det_jitter over the 16 cycles that end
    RESETS_STOP_AFTER_LOCK cycles after that rise (noiseless; None where the flag never rose)."""
    from model import loop as ml
    from model.logic_twin import AsrotaLogic
    t = res["figures"]
    fig = {f"reset_{k}": t.get(k) for k in ("locked", "jitter_pp_ps", "lock_ns", "loop_cycles",
                                           "start_error_ps", "hold_error_pp_ps",
                                           "fab_ratio_before", "fab_ratio_after")}
    fig["reset_word_step_units"] = word_step_units(res["units"])
    mw = model_writes(register_writes_resets(band))
    phase = start_phase_for(params, mw, START_ERROR)
    tr = ml.simulate(params, AsrotaLogic(), RESETS_CYCLES_MAX + RESETS_STOP_AFTER_LOCK, mw,
                     np.random.default_rng(1), ref_phase_s=phase, noise=False,
                     record_edges=True)
    rise = tr.flag_cycle()
    fig["reset_lock_model_ns"] = fig["reset_jitter_model_pp_ps"] = None
    if rise is None or rise == 0 or rise + RESETS_STOP_AFTER_LOCK >= tr.n_cycles:
        spice.note("model of the run from the resets: its lock flag did not rise in time")
        return fig
    fig["reset_lock_model_ns"] = float((rise - ENABLE_CYCLE) * T_REF * 1e9)
    t1 = float(tr.t_ref_s[rise + RESETS_STOP_AFTER_LOCK])
    try:
        fig["reset_jitter_model_pp_ps"] = lm.locked_jitter_pp(
            tr.edges_s, t1 - JITTER_CYCLES * T_REF, t1, T_DCO) * 1e12
    except m.MeasureError as why:
        spice.note(f"model of the run from the resets, jitter window: {why}")
    return fig


def model_comparison(params, band: int, fine_word: int, res: dict, folder: Path) -> dict:
    """The model's run of the transistors' start and the comparison's figures, from the
    transistor run's trace res (transistor_loop) and the model's parameters anchored at the
    block runs' lock code (params).

    The same start: the same writes, the same phase error at the first comparison
    (start_phase_for on the transistors' measured first error) and the same frequency error
    of the preset against the loop's lock word.  The block runs give that word to about a
    tenth of a fine unit (the dithered unit's mean effect toggling against its static step,
    docs/failures/model-lock-word-offset.md), and a tenth of a unit is a quarter of the
    tracking kick's phase a cycle (0.2 of 0.4 ps at tt), so the model is placed at the word
    the transistor loop settles on (model.dco.at_word at settled_word_units: t0 moved, every
    step kept); the model on the block runs' anchor alone is printed beside it
    (settle_model_block_ns).

    Settling (asrota_bench.loop_measure.take_up_ns, the same function on both traces): the
    time from the start's step to the point at which the error averaged over the limit
    cycle's period (limit_cycle_cycles, from each run's own decisions over its last HOLD
    cycles) has taken up 90 % of the step towards its mean over the last HOLD cycles.
    settle_error_pct = |model - transistors| / transistors * 100.  Beside it, the model alone
    over START_PHASES starts spread across one tracking kick's phase about the transistors'
    start (model only, noiseless): its take-up and det_jitter.  Writes model_trace.csv and
    model_params.json (the placed parameters) to folder."""
    from model import dco as md
    from model import figures as mf
    from model import loop as ml
    from model.logic_twin import AsrotaLogic, kick
    fig = {}
    t = res["figures"]
    fig["preset_word_units"] = fine_word / 256
    fig["preset_error_units"] = fine_word / 256 - t["settled_word_units"]
    errors = np.asarray(res["errors"], float)
    finite = np.isfinite(errors)
    k0 = int(np.argmax(finite)) if finite.any() else 0
    e_t, up_t = errors[k0:], np.asarray(res["ups"], int)[k0:]
    closed = ENABLE_CYCLE + RUN_AFTER
    try:
        fig["limit_cycle_transistor"] = lm.limit_cycle_cycles(up_t[-HOLD:])
        fig["settle_transistor_ns"] = lm.take_up_ns(e_t, slice(e_t.size - HOLD, e_t.size),
                                                    fig["limit_cycle_transistor"], T_REF)
    except m.MeasureError as why:
        spice.note(f"transistor take-up: {why}")
        fig["limit_cycle_transistor"] = fig["settle_transistor_ns"] = None
    mw = model_writes(register_writes(band, fine_word))
    n_cycles = closed + k0 + e_t.size + 2
    e0 = float(e_t[0]) if finite.any() else np.nan
    # the model on the block runs' anchor alone (the start's frequency error as they give it)
    phase = start_phase_for(params, mw, e0)
    tr = ml.simulate(params, AsrotaLogic(), n_cycles, mw, np.random.default_rng(1),
                     ref_phase_s=phase, noise=False)
    fig["settle_model_block_ns"] = model_take_up(tr, closed, e_t.size)[0]
    # the model placed at the transistors' lock word: the same frequency error at the start
    try:
        placed = md.at_word(params, band, float(t["settled_word_units"]))
    except (ValueError, TypeError) as why:
        spice.fail(f"the model can't be placed at the transistors' lock word: {why}")
    fig["model_word_offset_units"] = float(t["settled_word_units"]) - model_lock_word(params, band)
    spice.note(f"model placed at the transistors' lock word {t['settled_word_units']:.4f} "
               f"units: {fig['model_word_offset_units']:+.4f} units from the block runs' "
               f"anchor, t0 moved by {(placed.t0_s - params.t0_s) * 1e15:+.1f} fs")
    params = placed
    phase = start_phase_for(params, mw, e0)
    spice.note(f"model run started from the transistors' first error {e0 * 1e12:.1f} ps "
               f"(ring start {phase * 1e12:.2f} ps later; aimed at {START_ERROR * 1e12:+.1f} ps)")
    model_tr = ml.simulate(params, AsrotaLogic(), n_cycles, mw, np.random.default_rng(1),
                           ref_phase_s=phase, noise=False, record_edges=True)
    fig["settle_model_ns"], fig["limit_cycle_model"], _ = model_take_up(model_tr, closed,
                                                                        e_t.size)
    fig["jitter_model_pp_ps"] = model_jitter_pp_ps(model_tr, closed, e_t.size)
    # the model's run beside the transistors' trace (loop/loop_trace.csv), for the comparison
    # plots and reading: per cycle the error, the decision, the flag and the fine word
    params.save(folder / "model_params.json")
    with open(folder / "model_trace.csv", "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["cycle", "t_ref_ns", "error_ps", "up", "locked", "word_units"])
        for k in range(model_tr.n_cycles):
            err = model_tr.err_s[k]
            wr.writerow([k, f"{model_tr.t_ref_s[k] * 1e9:.4f}",
                         f"{err * 1e12:.3f}" if np.isfinite(err) else "nan", model_tr.up[k],
                         model_tr.locked[k], f"{model_tr.word_units[k]:.4f}"])
    try:
        fig["settle_error_pct"] = (mf.settle_error_pct(fig["settle_model_ns"],
                                                       fig["settle_transistor_ns"])
                                   if None not in (fig["settle_model_ns"],
                                                   fig["settle_transistor_ns"]) else None)
    except mf.FigureError as why:
        spice.note(f"settle_error_pct: {why}")
        fig["settle_error_pct"] = None
    # the model alone over START_PHASES starts across one tracking kick's phase (the phase a
    # kick moves the feedback in a reference cycle) about the transistors' start
    kick_s = (kick(KP, band + RM.reset_value("SCHED", "B0")) / 256 * params.dt_fine_s
              * params.n_div)
    settles, jitters = [], []
    for j in range(START_PHASES):
        ph = phase + (j / START_PHASES - 0.5) * kick_s
        # kept inside the reference period by whole DCO periods, which give the ring the same
        # phase at the divider's release (start_phase_for's grid finds one such phase)
        ph = ph + params.t_out_s if ph < 0 else ph
        ph = ph - params.t_out_s if ph >= params.t_ref_s else ph
        tr = ml.simulate(params, AsrotaLogic(), n_cycles, mw, np.random.default_rng(1),
                         ref_phase_s=ph, noise=False, record_edges=True)
        settles.append(model_take_up(tr, closed, e_t.size)[0])
        jitters.append(model_jitter_pp_ps(tr, closed, e_t.size))
    for name, unit, values in (("settle_model", "ns", settles),
                               ("jitter_model", "pp_ps", jitters)):
        x = np.array([v for v in values if v is not None], float)
        if x.size < START_PHASES:
            spice.note(f"{name}: {START_PHASES - x.size} of the {START_PHASES} model starts "
                       "gave no figure")
        whole = x.size == START_PHASES
        fig[f"{name}_min_{unit}"] = float(x.min()) if whole else None
        fig[f"{name}_max_{unit}"] = float(x.max()) if whole else None
    fig["settle_model_spread_pct"] = (
        50.0 * (fig["settle_model_max_ns"] - fig["settle_model_min_ns"]) / float(np.mean(settles))
        if fig["settle_model_min_ns"] is not None else None)
    spice.note(f"model starts: {START_PHASES} across {kick_s * 1e12:.2f} ps (one tracking "
               f"kick) about the transistors' start, noiseless")
    f_model = np.asarray(model_tr.locked)
    spice.note(f"model of the same run: lock flag first high at cycle "
               f"{int(np.argmax(f_model == 1)) if f_model.any() else 'never'}, "
               f"high over the last {HOLD} cycles: {bool(np.all(f_model[-HOLD:] == 1))}")
    return fig


def model_lock_word(params, band: int) -> float:
    """The fine word (units) at which the model's dithered mean period in `band` is the locked
    period (model.dco.fine_mean_s, bisection to 1e-6 unit).  Fails when the band's fine range
    does not hold it."""
    from model import dco as md
    target = params.t_out_s - md.period_s(params, band, 0)
    lo, hi = 0.0, 32.0
    if not md.fine_mean_s(params, lo) <= target <= md.fine_mean_s(params, hi):
        spice.fail(f"band {band}'s fine range does not hold the locked period")
    while hi - lo > 1e-6:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if md.fine_mean_s(params, mid) < target else (lo, mid)
    return (lo + hi) / 2


def main(argv=None) -> None:
    """Design runs outside signoff: the transistor loop alone from given codes."""
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--band", type=int, required=True, help="start band")
    ap.add_argument("--fine-word", type=lambda x: int(x, 0), required=True,
                    help="FINE preset in 1/256 fine unit (e.g. 0x0A40 for 10.25 units)")
    ap.add_argument("--shift-ps", type=float, default=0.0,
                    help="reference shift from the first comparison on (ps)")
    spice.add_wires_option(ap)
    args = ap.parse_args(argv)
    spice.set_wires(args.wires)
    spice.note(f"wire loads at {spice.wires():g} times the stated ones")
    res = transistor_loop(args.band, args.fine_word, args.shift_ps * 1e-12)
    for name in TRANSISTOR_FIGURES:
        spice.emit(name, res["figures"][name])
    spice.cost_note()


if __name__ == "__main__":
    main()
