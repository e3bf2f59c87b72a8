"""Bench `power`: where Asrota's analog power goes, every analog block on transistors at the
lock codes with the fabric clock at 1.33 GHz (ratio 3), at the typical corner.

The deck is the loop bench's analog deck (benches/loop.py) without the logic: refbuf, bbpd,
dco_core (the ring of four dco_stage cells and the eight phbuf phase buffers with the bus
loads), div16, phdiv (phmux, div23, rotator, syncdiv) and the two outbufs, every block from
$SIGNOFF_NETLIST, instanced and loaded as in the loop:
  - the reference enters refbuf from a 250 MHz source through the loop's source resistance
    with its real edges; ref carries the bbpd's clock input, the logic's clock pin (0.5 fF)
    and its wire load;
  - bbpd is clocked by ref and compares fb and fbb from div16; up and upb carry the logic's
    input pin and their wire loads;
  - div16 and the clk_4g outbuf hang on the phase bus node q0, phdiv on all eight phases;
    clk_4g drives its stated 5 fF and clk_fab its stated 10 fF, each with the 8x clock-output
    wire load.
Nothing ideal stands between the analog blocks.  Each block has a supply source of its own,
all at the same vdd, so that each block's supply current is its own.  The logic's outputs
are frozen bench inputs here: band, fine, dsm (0), fc (0x05, ratio 3 in the register map),
fc_req (0: the divider keeps the code it took while div_rstb was low), en_dco and div_rstb, each a source with the loop's logic-output edges behind the loop's
logic-output resistance and a wire load.  The band and fine codes are the lock codes of this
corner, found by the short DCO runs of asrota_bench.blocks.find_lock_code (the code nearest
4.0 GHz).  Start as the register map's sequence: supplies up in 1 ns from 0 (no operating
point: the parked ring's DC solution is not unique, so the run starts from 0, uic), div_rstb
rises while the ring is parked, then en_dco.

Measurement (asrota_bench/power_measure.py): each block's average supply power
P = -vdd * mean(i(V)) of its own supply source (ngspice's branch current is negative while
the source delivers), the current integrated by the trapezoidal rule over the run's own time
points, over a whole number of periods of the clocks that drive the block, from T_SETTLE on
(the start has settled by then: two reference periods after en_dco).  At frozen codes the DCO
is near 4.0 GHz but not on it, so the bench's exact 250 MHz reference and the DCO's clocks
are not commensurate, and there are two windows:
  - refbuf and bbpd: N_REF reference periods from the first rising edge of ref at T_SETTLE
    or later;
  - dco_core, div16, phdiv and both outbufs: N_FAB fabric periods from the first rising edge
    of clk_fab at T_SETTLE or later, checked to hold a whole number of periods (within 0.05
    of one) of the 4 GHz clock and of the feedback clock too: 3 * N_FAB and 3 * N_FAB / 16,
    which also checks ratio 3 and div16.
Each window's halves are whole periods too; the power over the two halves must agree, block
by block, within SETTLE_PCT of the analog sum (else the figures are failed: the start has
not settled).

Prints (figures in mW; the row comments of the specification's limits define the rows):
  analog_mw          sum of the blocks below
  refbuf_mw, bbpd_mw, dco_core_mw, div16_mw, phdiv_mw, outbuf_clk_4g_mw, outbuf_clk_fab_mw
  logic_mw           the logic's power from OpenROAD's report_power of the logic at the
                     typical library, 250 MHz, with the activity of a locked run of its
                     netlist: the bench runs the flow itself (flow/run_flow.py --through grt),
                     in its own folder ($SIGNOFF_DIR/flow, build/benches/flow outside signoff),
                     after the ngspice run, through global routing, and takes the parasitics
                     estimated from the global routes; benches/asrota_bench/flow_measure.py
                     reads the report.  The detailed route, which the flow bench runs for its
                     rows (route_violations, slack, logic_mw of the routed design), is about
                     two thirds of the whole flow's CPU time and is not run twice.  The
                     estimate lies above the extraction: 0.2532 against 0.2421 mW (+4.6 %, the
                     clock nets), both from the one flow of the sign-off run of .ci/run on
                     44ffad0, 2026-12-21 (its 5_1_grt.odb and its 6_final.odb with the same
                     activity)
  total_mw           analog_mw + logic_mw
  standby_uw         the analog blocks' standby power (uW), the sum of the blocks below
  refbuf_standby_uw, bbpd_standby_uw, dco_core_standby_uw, div16_standby_uw,
  phdiv_standby_uw, outbuf_clk_4g_standby_uw, outbuf_clk_fab_standby_uw
                     each block's supply power in the sequencer's STANDBY, in the same run
                     after the running windows: div_rstb low at T_HOLD (a falling reference
                     edge, the ring running: HOLD), en_dco low two reference periods later
                     (T_PARK: the ring parked), the codes at the lock point, the reference
                     running through refbuf into the detector; averaged over N_STBY whole
                     reference periods from T_SETTLE_STBY after the park, checked still (no
                     rising edge of clk_4g, fb or clk_fab in the window) and settled (each
                     block's halves within SETTLE_PCT of the standby sum), else failed
and notes: the codes, the windows, the DCO frequency and fabric ratio, the halves' spread,
the power the reference source gives refbuf's input (not the IP's), the run's cost
(ngspice rusage), and the logic's groups, annotated share and the flow's cost.  A flow that
fails leaves the analog figures standing and prints logic_mw and total_mw as failed.
Noiseless, nominal devices (parallel instances merged: spice.merge_parallel).
find_lock_code's short DCO runs (two side by side), then one ngspice run of the deck, niced
like the other side runs (spice.SIDE_NICE): the loop bench's run is the critical path of a
whole sign-off run.
Time step 5 ps as the loop and the block runs (until 2026-12-20 2.5 ps: the deck at 1.25 ps
gave the analog sum 0.07 % lower than at 2.5 ps, docs/power.md; the sign-off runs at 2.5 ps on
2d37dfd and at 5 ps on 0168605 gave 0.345 and 0.3466 mW, with lock codes found anew in each).
Command line: --wires N, the wire-load scale (required; signoff/asrota.toml passes
`--wires $wires`): every stated wire load of the deck times N (asrota_bench.spice).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from asrota_bench import blocks  # noqa: E402
from asrota_bench import measure as m  # noqa: E402
from asrota_bench import power_measure as pm  # noqa: E402
from asrota_bench import spice  # noqa: E402
from asrota_bench import flow_measure as fm  # noqa: E402
import flow as flow_bench  # noqa: E402  (flow/run_flow.py's run and its notes)
import loop as loop_bench  # noqa: E402  (the loop deck's sources, edges and pin loads)

ROOT = spice.ROOT
TARGET_HZ = 4.0e9
T_REF = loop_bench.T_REF
T_EDGE = loop_bench.T_EDGE       # reference source edges, 0 to 100 %
R_REF = loop_bench.R_REF         # reference source resistance (ohm, times rscale)
R_LOGIC = loop_bench.R_LOGIC     # logic output resistance (ohm, times rscale): code sources
T_LOGIC = loop_bench.T_LOGIC     # logic output edges: en_dco and div_rstb
C_PIN = loop_bench.C_PIN         # logic input pin (F, times cscale): on ref and up
T_SUPPLY = 1e-9                  # supplies (and code levels) ramp from 0 in 1 ns
T_RSTB = 2e-9                    # div_rstb rises while the ring is parked
T_EN = 3e-9                      # en_dco rises: the ring starts
T_SETTLE = 11e-9                 # two reference periods after en_dco, and then some
N_REF = 6                        # reference periods measured (24 ns: 32 fabric periods at ratio 3)
T_STEP = loop_bench.T_STEP       # 5 ps, 50 steps a DCO cycle, as the loop and the block runs
FC_RATIO3 = 0x05                 # register map: ratio 3
TOL = 0.05                       # whole periods: within 0.05 of one period
SETTLE_PCT = 1.0                 # halves of a window: each block within 1 % of the analog sum
NB, NF = 7, 32

N_FAB = 32                       # fabric periods measured (96 DCO periods, 6 feedback periods)
# The standby, in the same run after the running windows (both end by 37.1 ns, and each
# clock's next edge comes before the entry; measure checks it): the
# sequencer's entry, div_rstb low at a falling reference edge with the ring running (HOLD,
# 2 edges), then en_dco low (STANDBY: ring parked, both dividers held, the codes at the lock
# point; the reference runs through refbuf into the detector, whose fb and fbb stay low).
# Entered from running, as the logic enters it: started parked from power-up (both low from
# t = 0), phdiv's held state came out of the supply ramp and its current drifted over the
# whole window (0.68 to 1.12 uW at a 5 ps step, 2.52 to 3.32 uW at 20 ps; runs of
# 2026-12-22 at tt, the design runs of the standby's figures).
T_HOLD = T_REF / 4 + 10 * T_REF + T_REF / 2  # 43 ns: a falling reference edge
T_PARK = T_HOLD + 2 * T_REF      # 47 ns: HOLD's two edges later
T_SETTLE_STBY = 8e-9             # the standby window starts this long after the park
N_STBY = 2                       # reference periods measured (8 ns; the parked run's points
                                 # are the standby's cost: 5 ps steps whatever runs)
# (figure name, supply source, supply node, clock domain of its window)
BLOCKS = [("refbuf", "Vdd_refbuf", "vdd_refbuf", "ref"),
          ("bbpd", "Vdd_bbpd", "vdd_bbpd", "ref"),
          ("dco_core", "Vdd_dco", "vdd_dco", "dco"),
          ("div16", "Vdd_div16", "vdd_div16", "dco"),
          ("phdiv", "Vdd_phdiv", "vdd_phdiv", "dco"),
          ("outbuf_clk_4g", "Vdd_ob4g", "vdd_ob4g", "dco"),
          ("outbuf_clk_fab", "Vdd_obfab", "vdd_obfab", "dco")]
# clocks whose whole periods each window must hold
DOMAIN_CLOCKS = {"ref": ["ref"], "dco": ["clk_fab", "fb", "clk_4g"]}
CLOCKS = ["ref", "fb", "clk_4g", "clk_fab"]
WAVES = ([f"i({src})" for _, src, _, _ in BLOCKS] + ["i(Vref)", "v(s_ref)"]
         + [f"v({c})" for c in CLOCKS])


def code_bits(band: int, fine: int) -> dict[str, int]:
    """Frozen logic outputs: band (binary), fine (thermometer: fine[i] = 1 for i < fine),
    dsm 0, fc = ratio 3, fc_req 0 (no load request: the divider keeps the code it took in
    reset)."""
    if not (0 <= band < 2 ** NB and 0 <= fine <= NF):
        raise ValueError(f"codes band {band} fine {fine} are out of range")
    bits = {f"band{k}": (band >> k) & 1 for k in range(NB)}
    bits.update({f"fine{i}": int(i < fine) for i in range(NF)})
    bits["dsm"] = 0
    bits.update({f"fc{k}": (FC_RATIO3 >> k) & 1 for k in range(6)})
    # fc frozen: its load request fc_req stays at its level after reset (0), through the same
    # kind of source as fc; the code is the one the divider takes while div_rstb is low
    bits["fc_req"] = 0
    return bits


def deck(header: str, band: int, fine: int, t_stop: float, t_step: float = T_STEP,
         standby: bool = False) -> str:
    """The power deck; standby: after the running windows the sequencer's standby entry (its
    HOLD, div_rstb low at T_HOLD with the ring running, then its STANDBY, en_dco low at
    T_PARK), as the logic makes it; without, en_dco and div_rstb stay high to t_stop."""
    L = ["* Asrota power bench: every analog block on its own supply at the lock codes, "
         "ratio 3, then standby (made by benches/power.py)",
         # nominal run: parallel instances merged (exact, benches/asrota_bench/spice.py merge_parallel)
         header, spice.merge_parallel(spice.leaf_netlist_text()), spice.parents_text(),
         spice.TRAN_OPTIONS,
         "* supplies: one source a block, all at vdd, up in 1 ns from 0 (the run starts at 0, uic)"]
    for _, src, node, _ in BLOCKS:
        L.append(f"{src} {node} 0 PWL(0 0 {T_SUPPLY:.3g} {{vdd}})")
    L.append("Vss vss 0 0")
    # reference: a real source impedance and real edges into refbuf, as in the loop
    L.append(f"Vref s_ref 0 PULSE(0 {{vdd}} {T_REF / 4:.6g} {T_EDGE:.3g} {T_EDGE:.3g} "
             f"{T_REF / 2 - T_EDGE:.6g} {T_REF:.6g})")
    L.append(f"Rref s_ref ref_in {{{R_REF:g}*rscale}}")
    L.append("Cw_ref_in ref_in vss {wires*cwire*cscale}")
    L.append("Xrefbuf ref_in ref vdd_refbuf vss refbuf")
    L.append("Cw_ref ref vss {2*wires*cwire*cscale}")
    L.append(f"Cpin_clk ref vss {{{C_PIN:g}*cscale}}")
    # detector: clocked by ref, fed fb and fbb from div16; up and upb into the logic's pin
    L.append("Xbbpd ref fb fbb up upb vdd_bbpd vss bbpd")
    L.append(f"Cpin_up up vss {{{C_PIN:g}*cscale}}")
    L.append("Cw_up up vss {wires*cwire*cscale}")
    L.append("Cw_upb upb vss {wires*cwire*cscale}")
    # frozen codes: bench sources behind the logic's output resistance, levels up with the supply
    L.append(f"* frozen codes: band {band}, fine {fine}, dsm 0, fc 0x{FC_RATIO3:02X} (ratio 3)")
    for n, v in code_bits(band, fine).items():
        L.append(f"V{n} s_{n} 0 PWL(0 0 {T_SUPPLY:.3g} {{{v}*vdd}})")
        L.append(f"Rl_{n} s_{n} {n} {{{R_LOGIC:g}*rscale}}")
        L.append(f"Cw_{n} {n} vss {{wires*cwire*cscale}}")
    for n, t, t_off in (("div_rstb", T_RSTB, T_HOLD), ("en_dco", T_EN, T_PARK)):
        # up at t; with standby down again at t_off (the sequencer's HOLD, then STANDBY)
        pwl = f"PWL(0 0 {t:.6g} 0 {t + T_LOGIC:.6g} {{vdd}}"
        if standby:
            if not t_stop > T_PARK:
                raise ValueError("a standby deck must run past the park")
            pwl += f" {t_off:.6g} {{vdd}} {t_off + T_LOGIC:.6g} 0"
        L.append(f"V{n} s_{n} 0 {pwl})")
        L.append(f"Rl_{n} s_{n} {n} {{{R_LOGIC:g}*rscale}}")
        L.append(f"Cw_{n} {n} vss {{wires*cwire*cscale}}")
    bands = " ".join(f"band{k}" for k in range(NB - 1, -1, -1))
    fines = " ".join(f"fine{i}" for i in range(NF - 1, -1, -1))
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xcore en_dco {bands}")
    L.append(f"+ {fines}")
    L.append(f"+ dsm {qs} vdd_dco vss dco_core")
    # feedback divider from q0
    L.append("Xdiv16 q0 div_rstb fb fbb vdd_div16 vss div16")
    L.append("Cw_fb fb vss {2*wires*cwire*cscale}")
    L.append("Cpin_fb fb vss {0.5f*cscale}")   # the logic's fb pin, as in the loop
    L.append("Cdum_fbb fbb vss {0.5f*cscale}")  # its dummy on fbb, as in the loop
    L.append("Cw_fbb fbb vss {2*wires*cwire*cscale}")
    # 4 GHz output into its stated load
    L.append("Xob4g q0 clk_4g vdd_ob4g vss outbuf")
    L.append("Cl_clk_4g clk_4g vss {5f*cscale}")
    L.append("Cw_clk_4g clk_4g vss {8*wires*cwire*cscale}")
    # phase-switching divider and the fabric clock output into its stated load
    fcs = " ".join(f"fc{k}" for k in range(5, -1, -1))
    L.append(f"Xphdiv {qs} {fcs} fc_req div_rstb fab vdd_phdiv vss phdiv")
    L.append("Cw_fab fab vss {wires*cwire*cscale}")
    L.append("Xobfab fab clk_fab vdd_obfab vss outbuf")
    L.append("Cl_clk_fab clk_fab vss {10f*cscale}")
    L.append("Cw_clk_fab clk_fab vss {8*wires*cwire*cscale}")
    L.append(".control")
    L.append("set wr_singlescale")
    L.append("save " + " ".join(WAVES))
    L.append(f"tran {t_step:.4g} {t_stop:.6g} 0 {t_step:.4g} uic")
    L.append("wrdata power_wave.txt " + " ".join(WAVES))
    L.append("rusage all")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def standby_t_stop() -> float:
    """The run's end with the standby: 0.1 reference period past its window's end (the window
    starts at the first reference edge at or after T_PARK + T_SETTLE_STBY and holds N_STBY
    periods)."""
    first = T_REF / 4 + np.ceil((T_PARK + T_SETTLE_STBY - T_REF / 4) / T_REF) * T_REF
    return float(first + (N_STBY + 0.1) * T_REF)


def measure_standby(w: dict, vdd: float) -> dict:
    """Standby powers (W) by block over N_STBY whole reference periods from the first
    reference edge at or after T_PARK + T_SETTLE_STBY, with the checks that the ring, the
    feedback divider and the phase divider are still over the window (no rising edge of
    clk_4g, fb or clk_fab) and that each block's halves agree within SETTLE_PCT of the standby
    sum.  Raises MeasureError when a check fails."""
    t = w["time"]
    e = {c: m.edges(t, w[f"v({c})"], vdd / 2, True) for c in CLOCKS}
    t0, t1 = pm.window(e["ref"], T_PARK + T_SETTLE_STBY, N_STBY)
    pm.parked({c: e[c] for c in ("clk_4g", "fb", "clk_fab")}, t0, t1)
    powers, spread = pm.standby_powers(t, {n: w[f"i({src})"] for n, src, _, _ in BLOCKS},
                                       vdd, t0, t1, SETTLE_PCT)
    return {"powers": powers, "window": (t0, t1), "spread": spread}


def standby_figures(w: dict, vdd: float, band: int, fine: int) -> None:
    """standby_uw and each block's BLOCK_standby_uw from the run's standby window; failed
    figures when a check fails (the running figures stand)."""
    try:
        r = measure_standby(w, vdd)
    except m.MeasureError as error:
        spice.note(f"standby power could not be measured: {error}")
        for name in ["standby"] + [f"{b[0]}_standby" for b in BLOCKS]:
            spice.emit(f"{name}_uw", None)
        return
    p = r["powers"]
    spice.emit("standby_uw", sum(p.values()) * 1e6)
    for name, *_ in BLOCKS:
        spice.emit(f"{name}_standby_uw", p[name] * 1e6)
    (t0, t1), (worst, spread) = r["window"], r["spread"]
    spice.note(f"standby: div_rstb low at {T_HOLD * 1e9:g} ns (HOLD, the ring running), en_dco "
               f"low at {T_PARK * 1e9:g} ns (STANDBY), band {band}, fine {fine}, dsm 0, fc "
               f"0x{FC_RATIO3:02X}; window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns ({N_STBY} "
               f"reference periods; clk_4g, fb and clk_fab still); halves agree within "
               f"{spread:.3f} % of the standby sum (worst: {worst})")


def lock_codes() -> tuple[int, int, float]:
    """The band and fine code nearest 4.0 GHz at this corner and the frequency measured there,
    from the short DCO runs of asrota_bench.blocks.find_lock_code (the code alone: this bench
    reads none of the steps that find_codes measures for the model)."""
    try:
        codes, _ = blocks.find_lock_code(target_hz=TARGET_HZ, name="power_codes")
    except (spice.SimError, m.MeasureError) as error:
        spice.fail(f"lock codes: {error}")
    return int(codes.band), int(codes.fine), float(codes.freq)


def t_stop() -> float:
    """1.1 reference periods past the window's end, so that every clock (the 250 MHz feedback
    clock too) has an edge after it.  The window starts at the first reference edge after
    T_SETTLE (the source's first edge is at T_REF / 4) and holds N_REF periods."""
    first = T_REF / 4 + np.ceil((T_SETTLE - T_REF / 4) / T_REF) * T_REF
    return float(first + (N_REF + 1.1) * T_REF)


def measure(w: dict, vdd: float) -> dict:
    """Block powers (W), each over the window of its own clock domain, the powers over the
    halves of each window, the windows and the clock counts in them.  Raises MeasureError when
    a clock is missing or a window isn't a whole number of a clock's periods."""
    t = w["time"]
    e = {c: m.edges(t, w[f"v({c})"], vdd / 2, True) for c in CLOCKS}
    wins = {"ref": pm.window(e["ref"], T_SETTLE, N_REF),
            "dco": pm.window(e["clk_fab"], T_SETTLE, N_FAB)}
    if max(t1 for _, t1 in wins.values()) + T_REF > T_HOLD:
        raise m.MeasureError("the running windows and a feedback period after them reach the "
                             "standby's entry")
    counts = {}
    for dom, clocks in DOMAIN_CLOCKS.items():
        t0, t1 = wins[dom]
        tm = 0.5 * (t0 + t1)
        for c in clocks:
            for a, b, tag in ((t0, t1, ""), (t0, tm, " (first half)"), (tm, t1, " (second half)")):
                n = pm.whole_periods(e[c], a, b, TOL, f"{c}{tag} in the {dom} window")
                if not tag:
                    counts[c] = (n, pm.cycles(e[c], a, b))
    if counts["clk_4g"][0] != 3 * N_FAB or counts["fb"][0] * 16 != 3 * N_FAB:
        raise m.MeasureError(f"the fabric window holds {counts['clk_4g'][0]} DCO and "
                             f"{counts['fb'][0]} feedback periods: not ratio 3 and 16")
    powers, halves = {}, {}
    for name, src, _, dom in BLOCKS:
        t0, t1 = wins[dom]
        i = w[f"i({src})"]
        powers[name] = pm.supply_power(t, i, vdd, t0, t1)
        halves[name] = pm.split_powers(t, i, vdd, t0, t1, 2)
    total = sum(powers.values())
    spread = {n: float(abs(h[1] - h[0]) / total) * 100 for n, h in halves.items()}
    worst = max(spread, key=spread.get)
    if not spread[worst] <= SETTLE_PCT:
        raise m.MeasureError(f"not settled: {worst}'s power over the halves of its window "
                             f"differs by {spread[worst]:.2f} % of the analog sum")
    p_ref = pm.source_power(t, w["v(s_ref)"], w["i(Vref)"], *wins["ref"])
    return {"powers": powers, "halves": halves, "windows": wins, "counts": counts,
            "spread": (worst, spread[worst]), "p_ref": p_ref}


def logic_power() -> float | None:
    """The logic's power (mW): flow/run_flow.py --through grt in this bench's own folder (the
    flow through global routing), then its power report with the global routes' parasitics;
    None (the figure fails) when the flow or the report fails."""
    folder = spice.run_folder("flow")
    status, wall, cpu = flow_bench.run_flow(folder, through="grt")
    try:
        if status != 0:
            raise fm.FlowReportError(f"flow/run_flow.py exited {status} (log "
                                     f"{folder.name}.bench.log)")
        f = fm.read_power_run(folder)
    except fm.FlowReportError as error:
        spice.note(f"logic_mw and total_mw: the flow failed: {error}")
        return None
    g = f["power"]["groups_mw"]
    spice.note(f"{flow_bench.activity_note(f)}; by group: sequential {g['Sequential']:.4f}, "
               f"combinational {g['Combinational']:.4f}, clock {g['Clock']:.4f} mW")
    spice.note(f"the flow's run: {cpu / 60:.1f} CPU minutes, {wall / 60:.1f} min wall")
    return f["logic_mw"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    spice.add_wires_option(ap)
    spice.set_wires(ap.parse_args(argv).wires)
    spice.note(f"wire loads at {spice.wires():g} times the stated ones")
    corner = spice.corner()
    vdd = float(corner["vdd"])
    for block in ("refbuf", "bbpd", "dco_stage", "phbuf", "div16", "outbuf", "phmux", "div23",
                  "rotator", "syncdiv"):
        if "not built yet" in (ROOT / "circuits" / f"{block}.sp").read_text():
            spice.fail(f"circuits/{block}.sp is not built yet")
    start = time.time()
    band, fine, f_codes = lock_codes()
    code_cpu = sum(c.cpu_s for c in blocks.COSTS)
    spice.note(f"lock codes at {corner['name']}: band {band}, fine {fine}, "
               f"{f_codes / 1e9:.4f} GHz in find_lock_code's runs ({time.time() - start:.0f} s "
               f"wall; {len(blocks.COSTS)} runs, {sum(c.points for c in blocks.COSTS)} points, "
               f"{sum(c.iterations for c in blocks.COSTS)} iterations, {code_cpu:.0f} CPU s); "
               f"dsm 0, fc 0x{FC_RATIO3:02X} (ratio 3)")
    folder = spice.run_folder("power")
    start = time.time()
    try:
        log = spice.run(deck(spice.header_text(), band, fine, standby_t_stop(), standby=True),
                        folder, "power",
                        needs=["power_wave.txt"], nice=spice.SIDE_NICE)
        w = spice.read_wrdata(folder / "power_wave.txt", WAVES)
    except spice.SimError as error:
        spice.fail(str(error))
        return 1
    wall = time.time() - start
    try:
        r = measure(w, vdd)
        cost = pm.read_rusage(log)
    except m.MeasureError as error:
        spice.note(f"measurement could not be made: {error}")
        for name in ["analog"] + [b[0] for b in BLOCKS]:
            spice.emit(f"{name}_mw", None)
        spice.emit("logic_mw", None)
        spice.emit("total_mw", None)
        return 1
    p = r["powers"]
    spice.emit("analog_mw", sum(p.values()) * 1e3)
    spice.note(pm.analog_target_note(sum(p.values()) * 1e3))
    for name, *_ in BLOCKS:
        spice.emit(f"{name}_mw", p[name] * 1e3)
    standby_figures(w, vdd, band, fine)
    logic_mw = logic_power()
    spice.emit("logic_mw", logic_mw)
    spice.emit("total_mw", None if logic_mw is None else sum(p.values()) * 1e3 + logic_mw)
    (r0, r1), (d0, d1) = r["windows"]["ref"], r["windows"]["dco"]
    c = r["counts"]
    f_dco = c["clk_4g"][1] / (d1 - d0)
    spice.note(f"reference window {r0 * 1e9:.3f} to {r1 * 1e9:.3f} ns ({c['ref'][0]} periods: "
               f"refbuf, bbpd); fabric window {d0 * 1e9:.3f} to {d1 * 1e9:.3f} ns "
               f"({c['clk_fab'][0]} fabric, {c['fb'][1]:.4f} feedback, {c['clk_4g'][1]:.4f} DCO "
               f"periods: dco_core, div16, phdiv, outbufs)")
    spice.note(f"DCO {f_dco / 1e9:.4f} GHz, fabric ratio {c['clk_4g'][1] / c['clk_fab'][1]:.4f}")
    worst, spread = r["spread"]
    spice.note(f"halves of the windows: each block's power agrees within {spread:.3f} % "
               f"of the analog sum (worst: {worst}, at most {SETTLE_PCT:g} %)")
    spice.note(f"the reference source gives refbuf's input {r['p_ref'] * 1e6:.2f} uW "
               f"(the clock distribution's, not counted)")
    spice.note(f"run cost: {cost['points']:.0f} time points ({cost['rejected']:.0f} rejected), "
               f"{cost['iterations']:.0f} iterations, {cost['analysis_s']:.0f} s analysis, "
               f"{wall:.0f} s wall, step {T_STEP * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
