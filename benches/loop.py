"""Bench `loop`: Asrota's whole closed loop on transistors, its logic co-simulated.

Every analog block is the transistor subcircuit (refbuf, bbpd, dco_core with its ring and
phase buffers, div16, phdiv, two outbufs); the logic (asrota_ctrl) runs under d_cosim from
its Verilator model (build/cosim/asrota_cosim.so, `make cosim`).  The reference enters refbuf
from a source with a real impedance and real edges; each logic output reaches its analog
node through a dac_bridge with real edges and a source resistance, and each logic input is
read behind a stated pin load.  Nothing ideal stands in or between the analog blocks.

The run starts from preset codes off lock: the band that holds 4.0 GHz at this corner and a
fine word FINE_OFF units off the fine code nearest 4.0 GHz (benches/presets.toml), with the
reference placed so that the first comparison sees a phase error of some tens of ps.  The
loop locks and holds lock; inside its last 16 reference cycles the fabric ratio changes from
3 to 24.  Noiseless: the jitter printed is deterministic, never random jitter.

Prints (the row comments of the specification's limits define them):
  locked          1 when the lock flag rose and, through the last 32 reference cycles, stays
                  high with the detector's input time error within +-20 ps; else 0
  jitter_pp_ps    peak-to-peak TIE of clk_4g's rising edges against an ideal 4.000 GHz clock
                  whose phase is fitted to the last 16 reference cycles
  lock_ns         from the enable write to the lock flag's last rise
  start_error_ps  the detector's input time error at the first comparison after the loop closed
  fab_ratio_before, fab_ratio_after   clk_fab's period over the DCO period, either side of the change
"""
from __future__ import annotations

import csv
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from asrota_bench import loop_measure as lm  # noqa: E402
from asrota_bench import measure as m  # noqa: E402
from asrota_bench import spice  # noqa: E402

ROOT = spice.ROOT
COSIM = ROOT / "build" / "cosim" / "asrota_cosim.so"
PRESETS = ROOT / "benches" / "presets.toml"

T_REF = 4e-9            # 250 MHz reference
T_DCO = T_REF / 16      # 4.000 GHz
T_EDGE = 30e-12         # reference source edges, 0 to 100 %
R_REF = 1e3             # reference source resistance (ohm, times rscale): an on-chip clock net
R_LOGIC = 2e3           # logic output driver resistance (ohm, times rscale)
T_LOGIC = 15e-12        # logic output edges (dac_bridge)
C_PIN = 0.5e-15         # logic input pin load (F, times cscale)
T_RSTN = 2.5e-9         # rst_n rises (the supply is up at 1 ns)
CYCLES = 88             # reference cycles simulated after rst_n
ENABLE_CYCLE = 2        # the two preset writes go on cycles 0 and 1 (one write a cycle)
RUN_AFTER = 5           # the sequencer: div_rstb at +2, en_dco at +3, loop closed at +5
RATIO_CHANGE = 78       # cycle (after rst_n) whose falling edge writes ratio 24
FINE_OFF = 3            # preset fine word: units off the code nearest 4.0 GHz
HOLD = 32               # cycles the lock rows hold
JITTER_CYCLES = 16      # cycles of the jitter window
T_STEP = 2.5e-12        # 100 time steps a DCO cycle: benches/step_check.py shows the edge
                        # times' residual after a linear fit (what the TIE sees) equal within
                        # 0.01 ps to a 0.625 ps step; the step only lengthens the period by
                        # 0.05 %, which the loop's integrator takes up

# Register map (docs/register_map.md)
A_CTRL, A_RATIO, A_GAIN, A_LOCKWIN, A_BAND, A_FINE = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
KP, KI = 16, 32         # one fine unit; 1/8 unit per cycle
LOCK_W, LOCK_M = 8, 3   # lock window of 8 cycles with at least 3 detector transitions
FC_RATIO3, FC_RATIO24 = 0x05, 0x38

DOUT = (["en_dco", "div_rstb"] + [f"band{k}" for k in range(6, -1, -1)]
        + [f"fine{i}" for i in range(31, -1, -1)] + ["dsm"] + [f"fc{k}" for k in range(5, -1, -1)]
        + ["locked", "lol", "ovf"])


def presets(corner: str) -> dict:
    if not PRESETS.exists():
        spice.fail(f"{PRESETS.name} is missing: the loop starts from the DCO bench's codes")
    table = tomllib.loads(PRESETS.read_text())
    if corner not in table:
        spice.fail(f"{PRESETS.name} has no codes for corner {corner}")
    return table[corner]


def regs_hex(band: int, fine_units: int) -> str:
    """The register writes of the run, one a cycle (benches/cosim/asrota_cosim.sv)."""
    # presets before enable (the sequencer loads them on the edge after it); gains and the
    # lock window before the loop closes, 6 edges after enable; the ratio reset value is 3
    writes = [(0, A_BAND, band), (0, A_FINE, (fine_units & 0x3F) << 8), (ENABLE_CYCLE, A_CTRL, 1),
              (0, A_GAIN, (KI << 8) | KP), (0, A_LOCKWIN, (LOCK_M << 8) | LOCK_W),
              (0, A_RATIO, FC_RATIO3), (RATIO_CHANGE, A_RATIO, FC_RATIO24)]
    return "".join(f"{c:04X}{a:02X}{d:04X}\n" for c, a, d in writes)


def deck(header: str, t_stop: float) -> str:
    L = ["* Asrota closed loop on transistors, logic under d_cosim (made by benches/loop.py)",
         # nominal run: parallel instances merged (exact, benches/asrota_bench/spice.py merge_parallel)
         header, spice.merge_parallel(spice.leaf_netlist_text()), spice.parents_text(),
         ".option method=trap",
         # power-up: the supply ramps in 1 ns and the run starts from all nodes at 0 (uic);
         # an operating point of the mixed deck is not defined before the logic has run
         "Vdd vdd 0 PWL(0 0 1n {vdd})", "Vss vss 0 0"]
    # reference: a real source impedance and real edges into refbuf
    L.append(f"Vref s_ref 0 PULSE(0 {{vdd}} {T_REF / 4:.6g} {T_EDGE:.3g} {T_EDGE:.3g} "
             f"{T_REF / 2 - T_EDGE:.6g} {T_REF:.6g})")
    L.append(f"Rref s_ref ref_in {{{R_REF:g}*rscale}}")
    L.append("Cw_ref_in ref_in vss {cwire*cscale}")
    L.append("Xrefbuf ref_in ref vdd vss refbuf")
    L.append("Cw_ref ref vss {2*cwire*cscale}")
    L.append(f"Cpin_clk ref vss {{{C_PIN:g}*cscale}}")
    # reset of the logic: a bench source with a real edge through a resistance
    L.append(f"Vrst s_rst 0 PWL(0 0 {T_RSTN:.6g} 0 {T_RSTN + T_EDGE:.6g} {{vdd}})")
    L.append(f"Rrst s_rst rst_n {{{R_LOGIC:g}*rscale}}")
    L.append(f"Cpin_rst rst_n vss {{{C_PIN:g}*cscale}}")
    # detector
    L.append("Xbbpd ref fb fbb up upb vdd vss bbpd")
    L.append(f"Cpin_up up vss {{{C_PIN:g}*cscale}}")
    L.append("Cw_up up vss {cwire*cscale}")
    L.append("Cw_upb upb vss {cwire*cscale}")
    # logic under d_cosim: din = [rst_n up clk_ref] (MSB first), 51 outputs
    L.append("Ain [rst_n up ref] [d_rst_n d_up d_clk] abr")
    L.append(".model abr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)")
    L.append("Actrl [d_rst_n d_up d_clk] [" + " ".join(f"d_{n}" for n in DOUT) + "] null asrota_logic")
    L.append(f'.model asrota_logic d_cosim simulation="{COSIM}" delay=10p')
    L.append("Aout [" + " ".join(f"d_{n}" for n in DOUT) + "] [" + " ".join(f"s_{n}" for n in DOUT) + "] dbr")
    L.append(f".model dbr dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
             f"t_rise={T_LOGIC:.3g} t_fall={T_LOGIC:.3g})")
    for n in DOUT:
        L.append(f"Rl_{n} s_{n} {n} {{{R_LOGIC:g}*rscale}}")
        L.append(f"Cw_{n} {n} vss {{cwire*cscale}}")
    # DCO core: ring, phase buffers, phase bus
    bands = " ".join(f"band{k}" for k in range(6, -1, -1))
    fines = " ".join(f"fine{i}" for i in range(31, -1, -1))
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xcore en_dco {bands}")
    L.append(f"+ {fines}")
    L.append(f"+ dsm {qs} vdd vss dco_core")
    # feedback divider from q0
    L.append("Xdiv16 q0 div_rstb fb fbb vdd vss div16")
    L.append("Cw_fb fb vss {2*cwire*cscale}")
    L.append("Cw_fbb fbb vss {2*cwire*cscale}")
    # 4 GHz output
    L.append("Xob4g q0 clk_4g vdd vss outbuf")
    L.append("Cl_clk_4g clk_4g vss {5f*cscale}")
    L.append("Cw_clk_4g clk_4g vss {8*cwire*cscale}")
    # phase-switching divider and the fabric clock output
    fcs = " ".join(f"fc{k}" for k in range(5, -1, -1))
    L.append(f"Xphdiv {qs} {fcs} div_rstb fab vdd vss phdiv")
    L.append("Cw_fab fab vss {cwire*cscale}")
    L.append("Xobfab fab clk_fab vdd vss outbuf")
    L.append("Cl_clk_fab clk_fab vss {10f*cscale}")
    L.append("Cw_clk_fab clk_fab vss {8*cwire*cscale}")
    # readout only (no load on the circuit): loaded fine units, thermometer plus dsm
    L.append("Bunits units 0 V = (" + " + ".join(f"v(fine{i})" for i in range(32)) + " + v(dsm)) / {vdd}")
    L.append("Rl_units units 0 1meg")
    L.append(".control")
    L.append("set wr_singlescale")
    # keep only what the bench reads: memory of a run stays small (the solution is the same)
    L.append("save ref fb clk_4g clk_fab locked up units")
    L.append(f"tran {T_STEP:.4g} {t_stop:.6g} 0 {T_STEP:.4g} uic")
    L.append("wrdata loop_wave.txt v(ref) v(fb) v(clk_4g) v(clk_fab) v(locked) v(up) v(units)")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def main() -> None:
    corner = spice.corner()
    vdd = corner["vdd"]
    if not COSIM.exists():
        spice.fail(f"{COSIM.relative_to(ROOT)} is missing: run `make cosim` first")
    for block in ("refbuf", "bbpd", "dco_stage", "phbuf", "div16", "outbuf", "phmux", "div23",
                  "rotator", "syncdiv"):
        if "not built yet" in (ROOT / "circuits" / f"{block}.sp").read_text():
            spice.fail(f"circuits/{block}.sp is not built yet")
    pre = presets(corner["name"])
    fine0 = int(pre["fine"]) + FINE_OFF
    folder = spice.run_folder("loop")
    (folder / "cosim_regs.hex").write_text(regs_hex(int(pre["band"]), fine0))
    t_stop = T_RSTN + CYCLES * T_REF
    start = time.time()
    try:
        spice.run(deck(spice.header_text(), t_stop), folder, "loop",
                  needs=["loop_wave.txt"])
        w = spice.read_wrdata(folder / "loop_wave.txt", ["ref", "fb", "clk_4g", "clk_fab", "locked", "up", "units"])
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
    verdict, first = lm.lock_verdict(errors, flags, HOLD)
    spice.emit("locked", verdict)
    t_enable = cyc[ENABLE_CYCLE]
    spice.emit("lock_ns", None if first is None else float((ref_r[first] - t_enable) * 1e9))
    finite = np.nonzero(np.isfinite(errors))[0]
    spice.emit("start_error_ps", float(errors[finite[0]] * 1e12) if finite.size else None)
    spice.emit("hold_error_pp_ps", float(np.ptp(errors[-HOLD:]) * 1e12) if np.all(np.isfinite(errors[-HOLD:])) else None)
    out_r = m.edges(t, w["clk_4g"], vdd / 2, True)
    t1 = ref_r[-1]
    t0 = t1 - JITTER_CYCLES * T_REF
    try:
        spice.emit("jitter_pp_ps", lm.locked_jitter_pp(out_r, t0, t1, T_DCO) * 1e12)
    except m.MeasureError as error:
        spice.note(f"jitter window: {error}")
        spice.emit("jitter_pp_ps", None)
    t_change = cyc[RATIO_CHANGE]
    fab_r = m.edges(t, w["clk_fab"], vdd / 2, True)
    before = fab_r[(fab_r > t0 - 2 * T_REF) & (fab_r < t_change)]
    after = fab_r[fab_r > t_change + 2 * T_REF]
    for name, e in (("fab_ratio_before", before), ("fab_ratio_after", after)):
        spice.emit(name, float(np.mean(np.diff(e[-4:])) / T_DCO) if e.size >= 5 else None)
    spice.note(f"ratio change written at {t_change * 1e9:.1f} ns; jitter window "
               f"{t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns")
    with open(folder / "loop_trace.csv", "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(["t_ref_ns", "error_ps", "locked", "fine_units"])
        units = np.interp(ref_r - 0.1e-9, t, w["units"])
        for tr, e, fl, u in zip(ref_r, errors, flags, units):
            wr.writerow([f"{tr * 1e9:.4f}", f"{e * 1e12:.3f}" if np.isfinite(e) else "nan", fl,
                         f"{u:.3f}"])
        wr.writerow([f"# ratio change written at {t_change * 1e9:.3f} ns"])


if __name__ == "__main__":
    main()
