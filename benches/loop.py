"""Bench `loop`: Asrota's whole closed loop on transistors, its logic co-simulated, and the
model's run of the same start and step.

The bench is `benches/model.py --loop`: that script measures the blocks at the corner (the
model bench's block runs: the DCO's lock code, its steps, the detector, the divider) and then
calls run_with_model here.  `python3 benches/loop.py --band B --fine F --wires N` runs the
transistor loop alone for design work (N the wire-load scale, 1 for the stated wire loads;
bench `loop` takes model.py's --wires).

Every analog block is the transistor subcircuit (refbuf, bbpd, dco_core with its ring and
phase buffers, div16, phdiv, two outbufs); the logic (asrota_ctrl) runs under d_cosim from
its Verilator model (build/cosim/asrota_cosim.so, `make cosim`).  The reference enters refbuf
from a source with a real impedance and real edges; each logic output reaches its analog
node through a dac_bridge with real edges and a source resistance, and each logic input is
read behind a stated pin load.  Nothing ideal stands in or between the analog blocks.

The run starts from preset codes off lock: the band and fine code nearest 4.0 GHz that this
corner's block measurement found, the fine word FINE_OFF units above it (a preset start, no
band search), with the reference shifted from the first comparison on so that the model
predicts a start error of START_ERROR at the detector.  The loop locks (acquisition gains
until the lock flag rises, tracking gains after it: the logic's one-way gear); the reference
steps REF_STEP later at cycle STEP_CYCLE and the loop settles; the last HOLD reference cycles
hold lock, and inside their last 16 (the jitter window) the fabric ratio changes from 3 to
24.  Noiseless: the jitter printed is deterministic, never random jitter.

Prints (the row comments of the specification's limits define them):
  locked          1 when the lock flag, low when the loop closes, rises after it and, through
                  the last 32 reference cycles, stays high with the detector's input time
                  error within +-20 ps; else 0
  jitter_pp_ps    peak-to-peak TIE of clk_4g's rising edges against an ideal 4.000 GHz clock
                  whose phase is fitted to the last 16 reference cycles; failed unless the
                  fabric ratio is 3 before the change and 24 after it (within 2 %)
  lock_ns         from the enable write to the lock flag's last rise
  start_error_ps  the detector's input time error at the first comparison after the loop closed
  hold_error_pp_ps   that error's spread over the last 32 cycles
  fab_ratio_before, fab_ratio_after   clk_fab's period over the DCO period, either side of the change
  settle_transistor_ns, settle_model_ns, settle_error_pct   settling after the reference step
                  (run_with_model's docstring), transistors and model, and their difference
"""
from __future__ import annotations

import csv
import sys
import time
from pathlib import Path

import numpy as np

# appended, not put first: benches/model.py (the script that runs this bench) puts the project
# root first so that `model` is the model package, not that script
if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.append(str(Path(__file__).resolve().parent))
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
PRE = 2                 # reference cycles before the logic's cycle 0: rst_n stays low over
                        # PRE falling reference edges, so every flop of the logic (all
                        # `negedge clk_ref or negedge rst_n`) takes its reset at a clock edge.
                        # With rst_n low from t = 0 and rising before the first falling edge
                        # the reset branch never ran and the co-simulated logic kept its zero
                        # start values (RATIO 0x00, BAND preset 0, SCHED.B0 0, SEARCH 0) in
                        # every earlier loop run (docs/failures/loop-logic-never-reset.md)
T_RSTN = 2.5e-9 + PRE * 4e-9  # rst_n rises between the logic's cycle 0's rising and falling
                        # reference edges (the supply is up at 1 ns)
CYCLES = 88             # reference cycles simulated after rst_n
STEP_CYCLE = 41         # the reference edge of this cycle and all later ones come REF_STEP later
REF_STEP = 20e-12       # the reference phase step of the settling figures
START_CYCLE = 6         # the first comparison's reference edge (the ring starts on cycle 5's
                        # falling edge): from it on the reference is shifted by the start shift
START_ERROR = 30e-12    # the start's phase error at the detector (feedback late), aimed at
                        # by that shift.  After the preset start's divider restart the first
                        # feedback edge comes 8 DCO edges after the release edge plus div16's
                        # delay d, so the error can only lie in (d - T_dco, d]: d is 103 to
                        # 203 ps over the corners and both wire loads (docs/div16.md; 120 to
                        # 250 ps before div16's ripple was sized), and a late start of 30 ps
                        # is in reach at every one
START_MARGIN = 60e-12   # ... but the aim keeps this far above the lower end of that range as
                        # the model finds it (aim_start): near that end the release comes just
                        # before a q0 edge, and at ss the transistors' end lay 29 to 64 ps above
                        # the model's (runs of 2026-12-20 01:42, ss, 12 cycles: a shift of 190.2 ps
                        # aimed at +30 gave 284.3 ps, one DCO period wrapped; 154 ps gave 70.0
                        # ps against 66 predicted): the aim there is the end plus 60 ps
ENABLE_CYCLE = 2        # the two preset writes go on cycles 0 and 1 (one write a cycle)
RUN_AFTER = 6           # the sequencer: div_rstb at +2, en_dco at +3, div_rstb low at +5 (aligned
                        # restart with the ring running), loop closed at +6
RATIO_CHANGE = 78       # cycle (after rst_n) whose falling edge writes ratio 24
FINE_OFF = 3            # preset fine word: units off the code nearest 4.0 GHz
HOLD = 32               # cycles the lock rows hold
JITTER_CYCLES = 16      # cycles of the jitter window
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
# step = (KI (band + B0)) >> 7 in 1/256 fine unit, so at band 54 (F = 93, the typical lock band
# of the band-cell DCO):
# Chosen on the model (docs/loop.md, "Gains"): the tracking kick of about half a unit holds the
# locked limit cycle's deterministic jitter near 5.5 ps at tt; acquisition at eight times the
# kick pulls a start of a few units and some tens of ps in within about 25 cycles; after the
# first lock the gains halve at each lock window's end down to the tracking gains (the
# logic's gear, rtl/lock_detect.sv).  A window of 10 cycles with 2 transitions: in the model's
# runs of this start and step (2026-12-19, block parameters of tests/cases, noiseless) from
# -3 and +3 units and start errors of 0, 30 and 60 ps at the three corners, windows of 8 held
# the flag in 13 of 18 runs, 10 in 17 and 12 in 17 (the one start that failed each: ss, +3
# units, 0 ps, flag at cycle 68); 10 gives the flag earliest of the two.
# Tracking gains KP 3, KI 4, GAIN's reset values (reached through the gear's stages, 96 >> 5 = 3
# and 128 >> 5 = 4, five windows after the first lock), for the DCO's band cells, whose fine
# unit is about 1.75 times the previous cell's in frequency: the model's jitter-transfer
# bandwidth at them is 14.7 / 8.5 / 21.1 MHz at tt / ss / ff with integrated jitter 2.23 ps at
# ss, against 34.2 / 20.3 / 44.8 MHz and 1.68 ps at the earlier KP 5, KI 4 (block parameters
# of the model bench's runs of 2026-12-20 21:27 to 22:10; the loop gains document, "Tracking
# gains for the band-cell DCO").  With the previous cell KP 5, KI 4 gave 14.8 / 9.2 / 17.2 MHz
# and 2.82 ps, KP 12, KI 16 45.1 / 33.4 / 49.1 MHz and 2.54 ps (block parameters of tests/cases,
# 2026-12-19; docs/failures/loop-bandwidth-limit-cycle.md).
# The loop runs at GAIN's reset (tracking) and at the acquisition gains it was signed off with,
# KP 96, KI 128, written to GAINACQ (whose reset is 192 / 255 since the logic's claim windows).
KP, KI = RM.KP_TRACK, RM.KI_TRACK       # tracking: kick (3*93)>>3 = 34/256 unit, step (4*93)>>7 = 2/256
KP_ACQ, KI_ACQ = 96, 128                # acquisition until the first lock: kick 4.36 units, step 93/256 unit
# Lock window of 10 cycles with at least 2 detector transitions, written to LOCKWIN and to
# LOCKCLAIM alike: the two windows are then one, and the logic claims, loses and steps its gear
# edge for edge as the single-window logic this start was signed off with (rtl/lock_detect.sv).
LOCK_W, LOCK_M = 10, 2
FC_RATIO3, FC_RATIO24 = 0x05, 0x38

DOUT = (["en_dco", "div_rstb"] + [f"band{k}" for k in range(6, -1, -1)]
        + [f"fine{i}" for i in range(31, -1, -1)] + ["dsm"] + [f"fc{k}" for k in range(5, -1, -1)]
        + ["fc_req", "locked", "lol", "ovf"])


def register_writes(band: int, fine_units: int) -> list[tuple[int, int, int]]:
    """The run's register writes (cycle, address, data), one a cycle from cycle 0 on: presets,
    a preset start (no band search: the codes come from this corner's block measurement),
    the acquisition gains, the claim window and the lock window after enable and before the
    loop closes RUN_AFTER edges after it, and ratio 24 on RATIO_CHANGE (the reset ratio is 3).
    The tracking gains are GAIN's reset (KP 3, KI 4); GAINACQ is written KP 96, KI 128.  The
    model runs the same list."""
    writes = [(0, A_BAND, band), (1, A_FINE, (fine_units & 0x3F) << 8),
              (ENABLE_CYCLE, A_CTRL, CTRL_ENABLE | CTRL_PRESET),
              (3, A_GAINACQ, (KI_ACQ << 8) | KP_ACQ),
              (4, A_LOCKCLAIM, (LOCK_M << 8) | LOCK_W),
              (5, A_LOCKWIN, (LOCK_M << 8) | LOCK_W),
              (RATIO_CHANGE, A_RATIO, FC_RATIO24)]
    cycles = [c for c, _, _ in writes]
    if cycles != sorted(set(cycles)) or max(cycles[:-1]) >= ENABLE_CYCLE + RUN_AFTER:
        raise ValueError("register writes must come one a cycle, all before the loop closes")
    return writes


def regs_hex(band: int, fine_units: int) -> str:
    """The register writes as benches/cosim/asrota_cosim.sv reads them."""
    return "".join(f"{c:04X}{a:02X}{d:04X}\n" for c, a, d in register_writes(band, fine_units))


def ref_edges(t_stop: float, start_shift: float = 0.0, start_cycle: int = START_CYCLE,
              ref_step: float = REF_STEP) -> np.ndarray:
    """Rising edges (0 % points) of the reference source: the edge of logic cycle k at
    T_REF/4 + (k + PRE) T_REF (rst_n rises between cycle 0's rising and falling edges; PRE
    cycles of the reference come before it, with rst_n low); from cycle
    start_cycle (START_CYCLE) on start_shift later (it sets the start's phase error at the
    detector), and from cycle STEP_CYCLE on ref_step (REF_STEP) later still (the reference
    phase step; 0: none)."""
    if abs(start_shift) >= T_REF / 4:
        raise ValueError(f"start shift {start_shift * 1e12:.0f} ps is not within a quarter period")
    m = np.arange(int(np.ceil(t_stop / T_REF)) + 1)   # source edges from t = 0
    k = m - PRE                                       # the logic's cycle of each edge
    t = T_REF / 4 + m * T_REF
    return t + np.where(k >= start_cycle, start_shift, 0.0) + np.where(k >= STEP_CYCLE, ref_step, 0.0)


def ref_pwl(t_stop: float, start_shift: float = 0.0, start_cycle: int = START_CYCLE,
            ref_step: float = REF_STEP) -> str:
    """The reference source as PWL pairs: rise and fall of T_EDGE (0 to 100 %), high for half
    a period, values in terms of the deck's vdd."""
    pts = ["0 0"]
    for t in ref_edges(t_stop, start_shift, start_cycle, ref_step):
        for dt, v in ((0.0, "0"), (T_EDGE, "{vdd}"), (T_REF / 2, "{vdd}"), (T_REF / 2 + T_EDGE, "0")):
            if t + dt <= t_stop:
                pts.append(f"{t + dt:.6e} {v}")
    return " ".join(pts)


def deck(header: str, t_stop: float, start_shift: float = 0.0, *,
         start_cycle: int = START_CYCLE, ref_step: float = REF_STEP,
         latched_start: dict | None = None) -> str:
    """The loop's deck, run to t_stop.  The defaults are the loop bench's.  latched_start
    (benches/latched_start.py) starts the ring latched in its common-mode state instead of
    parked: a dict with
      ic          .ic lines of the ring's state at t = 0 (uic);
      hold_until  the time (s) until which a bench pulse holds the ring's enable high beside
                  the logic's en_dco (a digital OR before en_dco's dac_bridge, so the same
                  real edge and source resistance reach the ring): the ring runs from t = 0
                  from the .ic state, and the logic's own start finds it as it is;
      probes      further nodes to save and write after the loop bench's seven.
    The supply is then at vdd from t = 0 (a ramp from 0 would start the ring: the
    common-mode state is an .ic at full supply, as the failure note reaches it)."""
    ls = latched_start
    supply = "Vdd vdd 0 {vdd}" if ls else "Vdd vdd 0 PWL(0 0 1n {vdd})"
    L = ["* Asrota closed loop on transistors, logic under d_cosim (made by benches/loop.py)",
         # nominal run: parallel instances merged (exact, benches/asrota_bench/spice.py merge_parallel)
         header, spice.merge_parallel(spice.leaf_netlist_text()), spice.parents_text(),
         spice.TRAN_OPTIONS,
         # power-up: the supply ramps in 1 ns and the run starts from all nodes at 0 (uic);
         # an operating point of the mixed deck is not defined before the logic has run
         supply, "Vss vss 0 0"]
    # reference: a real source impedance and real edges into refbuf; its edges move 20 ps
    # later from the step on (the phase step the settling figures are measured on)
    L.append(f"Vref s_ref 0 PWL({ref_pwl(t_stop, start_shift, start_cycle, ref_step)})")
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
    probes = list(ls["probes"]) if ls else []
    if ls:
        L.extend(ls["ic"])
    L.append(".control")
    L.append("set wr_singlescale")
    # keep only what the bench reads: memory of a run stays small (the solution is the same)
    L.append("save " + " ".join(["ref", "fb", "clk_4g", "clk_fab", "locked", "up", "units"] + probes))
    L.append(f"tran {T_STEP:.4g} {t_stop:.6g} 0 {T_STEP:.4g} uic")
    L.append("wrdata loop_wave.txt v(ref) v(fb) v(clk_4g) v(clk_fab) v(locked) v(up) v(units)"
             + "".join(f" v({n})" for n in probes))
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def transistor_loop(band: int, fine: int, start_shift: float = 0.0) -> dict:
    """Run the closed loop on transistors from band and fine word `fine` (loaded units) at this
    run's corner and judge it.  Returns the figures (None where a measure failed) and the
    per-cycle trace: errors (detector input time error, s) and flags from the cycle at which
    the loop closes, with the index of the step's cycle in them."""
    corner = spice.corner()
    vdd = corner["vdd"]
    if not COSIM.exists():
        spice.fail(f"{COSIM.relative_to(ROOT)} is missing: run `make cosim` first")
    folder = spice.run_folder("loop")
    (folder / "cosim_regs.hex").write_text(regs_hex(band, fine))
    t_stop = T_RSTN + CYCLES * T_REF
    start = time.time()
    try:
        spice.run(deck(spice.header_text(), t_stop, start_shift), folder, "loop",
                  needs=["loop_wave.txt"])
        w = spice.read_wrdata(folder / "loop_wave.txt",
                              ["ref", "fb", "clk_4g", "clk_fab", "locked", "up", "units"])
    except spice.SimError as error:
        spice.fail(str(error))
    spice.note(f"loop run took {time.time() - start:.0f} s at {corner['name']}")
    t = w["time"]
    ref_r = m.edges(t, w["ref"], vdd / 2, True)
    fb_r = m.edges(t, w["fb"], vdd / 2, True)
    # the logic's cycle n is its n-th falling reference edge after rst_n rose
    cyc = m.edges(t, w["ref"], vdd / 2, False)
    cyc = cyc[cyc > T_RSTN + T_EDGE]
    if cyc.size <= RATIO_CHANGE:
        spice.fail(f"only {cyc.size} reference cycles after reset")
    # The logic takes the detector's decision on the falling edge after it; the sequencer closes
    # the loop RUN_AFTER falling edges after the one that writes enable: judge every rising
    # edge from the one before the first filter update on.
    ref_r = ref_r[ref_r > cyc[ENABLE_CYCLE + RUN_AFTER]]
    errors = lm.detector_errors(ref_r, fb_r, T_REF)
    # lock flag as the logic drives it, sampled just before each rising edge
    flags = lm.levels_at(ref_r - 0.1e-9, t, w["locked"], vdd)
    fig = {}
    fig["locked"], first = lm.lock_verdict(errors, flags, HOLD)
    t_enable = cyc[ENABLE_CYCLE]
    fig["lock_ns"] = None if first is None else float((ref_r[first] - t_enable) * 1e9)
    finite = np.nonzero(np.isfinite(errors))[0]
    fig["start_error_ps"] = float(errors[finite[0]] * 1e12) if finite.size else None
    fig["hold_error_pp_ps"] = (float(np.ptp(errors[-HOLD:]) * 1e12)
                               if np.all(np.isfinite(errors[-HOLD:])) else None)
    t_step = T_REF / 4 + (STEP_CYCLE + PRE) * T_REF + start_shift
    step_index = int(np.searchsorted(ref_r, t_step))
    # the fabric ratio either side of the change: the jitter window must hold the 3 to 24 change
    t_change = cyc[RATIO_CHANGE]
    t1 = ref_r[-1]
    t0 = t1 - JITTER_CYCLES * T_REF
    fab_r = m.edges(t, w["clk_fab"], vdd / 2, True)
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
    if not lm.ratio_change_ok(fig["fab_ratio_before"], fig["fab_ratio_after"]):
        spice.note("jitter window: the fabric ratio is not 3 before and 24 after the change")
        fig["jitter_pp_ps"] = None
    else:
        try:
            fig["jitter_pp_ps"] = lm.locked_jitter_pp(out_r, t0, t1, T_DCO) * 1e12
        except m.MeasureError as error:
            spice.note(f"jitter window: {error}")
            fig["jitter_pp_ps"] = None
    spice.note(f"reference step of {REF_STEP * 1e12:.0f} ps at {t_step * 1e9:.1f} ns; ratio "
               f"change written at {t_change * 1e9:.1f} ns; jitter window {t0 * 1e9:.1f} to "
               f"{t1 * 1e9:.1f} ns")
    with open(folder / "loop_trace.csv", "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["t_ref_ns", "error_ps", "locked", "fine_units", "up"])
        units = np.interp(ref_r - 0.1e-9, t, w["units"])
        # the decision where the logic takes it: just before the falling edge after the rise
        t_up = np.minimum(ref_r + T_REF / 2 - 0.1e-9, t[-1])
        ups = lm.levels_at(t_up, t, w["up"], vdd)
        for tr, e, fl, u, d in zip(ref_r, errors, flags, units, ups):
            wr.writerow([f"{tr * 1e9:.4f}", f"{e * 1e12:.3f}" if np.isfinite(e) else "nan", fl,
                         f"{u:.3f}", d])
        wr.writerow([f"# ratio change written at {t_change * 1e9:.3f} ns"])
        wr.writerow([f"# reference step at {t_step * 1e9:.3f} ns"])
    return {"figures": fig, "errors": errors, "flags": flags, "step_index": step_index,
            "ref_edges": ref_r}


FIGURES = ("locked", "jitter_pp_ps", "lock_ns", "start_error_ps", "hold_error_pp_ps",
           "fab_ratio_before", "fab_ratio_after")


def aim_start(params, writes, n_phase: int = 24):
    """The start's aim, from the model (no transistor run): the error at the first comparison
    after the loop closes with the reference unshifted (base), and over n_phase ring phases
    (the model's ref_phase_s, which delays the ring's first start, stepped across one DCO period)
    the lowest and highest error reachable (lo, hi).  The target is START_ERROR, or lo +
    START_MARGIN where that is higher (the release kept away from a q0 edge).  Fails when the
    model gives no error or the target lies above hi - START_MARGIN (no start in reach).
    Returns (base, target, (lo, hi)), in seconds."""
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
    target = max(START_ERROR, lo + START_MARGIN)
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


def run_with_model(params, codes: dict) -> int:
    """The bench `loop` (benches/model.py --loop calls it with its block measurement): the
    transistor loop from this corner's measured lock code, FINE_OFF units off it, with the
    start's phase error set near START_ERROR by a shift of the reference that the model
    computes from the measured blocks (aim_start); then the model's run of the same start and
    step, and the settling comparison.  The model starts from the transistors' measured error
    at the first comparison (start_phase_for): its own prediction of that error misses by
    10 to 40 ps, and a start error that far off moves the first lock by a lock window, the
    gear's stage at the step with it, and so the settling (runs of 2026-12-20 on ab37e8f).

    Settling time (asrota_bench.loop_measure.settle_ns, the same function on both traces):
    from the reference step to the first time at which the detector's input time error,
    interpolated between cycles, has taken up 90 % of the step from its mean over the 8
    cycles before it; it is not quantised to whole cycles.
    settle_error_pct = |model - transistors| / transistors * 100."""
    from model import dco as md
    from model import figures as mf
    from model import loop as ml
    from model.logic_twin import AsrotaLogic
    band, fine = int(codes["band"]), int(codes["fine"])
    # the model's period anchored at the measured lock code: its band steps, measured a few
    # bands away, leave the absolute period there a few ps off (1 to 2 %, tens of fine units)
    anchored = md.anchored(params, band, fine, float(codes["period_s"]))
    anchor = anchored.t0_s - params.t0_s
    params = anchored
    spice.note(f"model anchored at the measured lock code (band {band}, fine {fine}): t0 "
               f"moved by {anchor * 1e12:+.2f} ps")
    fine += FINE_OFF
    writes = register_writes(band, fine)
    base, target, (lo, hi) = aim_start(params, writes)
    shift = base - target
    spice.note(f"model: first comparison's error {base * 1e12:.1f} ps unshifted, reachable "
               f"{lo * 1e12:.1f} to {hi * 1e12:.1f} ps over the ring's phase; aimed at "
               f"{target * 1e12:+.1f} ps: reference shifted by {shift * 1e12:.1f} ps from "
               f"cycle {START_CYCLE} on")
    res = transistor_loop(band, fine, shift)
    fig = res["figures"]
    # the model's run of the same start: from the transistors' measured first error (the
    # model's prediction of the start misses it by 10 to 40 ps, which moves the first lock by
    # a window and with it the gear's stage at the step: docs/failures/loop-model-agreement.md)
    phase = start_phase_for(params, writes, res["errors"][np.isfinite(res["errors"])][0]
                            if np.any(np.isfinite(res["errors"])) else np.nan)
    spice.note(f"model run started from the transistors' first error "
               f"{fig['start_error_ps']:.1f} ps (ring start {phase * 1e12:.2f} ps later; "
               f"aimed at {target * 1e12:+.1f} ps, the model's prediction of the start)")
    model_tr = ml.simulate(params, AsrotaLogic(), CYCLES, writes, np.random.default_rng(1),
                           ref_phase_s=phase, ref_step=(STEP_CYCLE, REF_STEP), noise=False)
    # the model's run beside the transistors' trace (loop/loop_trace.csv), for the comparison
    # plots and reading: per cycle the error, the decision, the flag and the fine word
    folder = spice.run_folder("loop")
    params.save(folder / "model_params.json")
    with open(folder / "model_trace.csv", "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["cycle", "t_ref_ns", "error_ps", "up", "locked", "word_units"])
        for k in range(model_tr.n_cycles):
            err = model_tr.err_s[k]
            wr.writerow([k, f"{model_tr.t_ref_s[k] * 1e9:.4f}",
                         f"{err * 1e12:.3f}" if np.isfinite(err) else "nan", model_tr.up[k],
                         model_tr.locked[k], f"{model_tr.word_units[k]:.4f}"])
    settle = {}
    for name, errors, step in (("transistor", res["errors"], res["step_index"]),
                               ("model", model_tr.err_s, STEP_CYCLE)):
        try:
            settle[name] = lm.settle_ns(errors, step, REF_STEP, T_REF)
        except m.MeasureError as why:
            spice.note(f"settling of the {name} run: {why}")
            settle[name] = None
    fig["settle_transistor_ns"] = settle["transistor"]
    fig["settle_model_ns"] = settle["model"]
    try:
        fig["settle_error_pct"] = (mf.settle_error_pct(settle["model"], settle["transistor"])
                                   if None not in settle.values() else None)
    except mf.FigureError as why:
        spice.note(f"settle_error_pct: {why}")
        fig["settle_error_pct"] = None
    f_model = np.asarray(model_tr.locked)
    spice.note(f"model of the same run: lock flag first high at cycle "
               f"{int(np.argmax(f_model == 1)) if f_model.any() else 'never'}, "
               f"high over the last {HOLD} cycles: {bool(np.all(f_model[-HOLD:] == 1))}")
    for name in FIGURES + ("settle_transistor_ns", "settle_model_ns", "settle_error_pct"):
        spice.emit(name, fig[name])
    spice.cost_note()
    return 0


def main(argv=None) -> None:
    """Design runs outside signoff: the transistor loop alone from given codes."""
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--band", type=int, required=True, help="start band")
    ap.add_argument("--fine", type=int, required=True, help="start fine word, loaded units")
    ap.add_argument("--shift-ps", type=float, default=0.0,
                    help="reference shift from the first comparison on (ps)")
    spice.add_wires_option(ap)
    args = ap.parse_args(argv)
    spice.set_wires(args.wires)
    spice.note(f"wire loads at {spice.wires():g} times the stated ones")
    res = transistor_loop(args.band, args.fine, args.shift_ps * 1e-12)
    for name in FIGURES:
        spice.emit(name, res["figures"][name])
    spice.cost_note()


if __name__ == "__main__":
    main()
