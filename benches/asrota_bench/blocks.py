"""Block measurements behind Asrota's phase-domain model, at the corner of the run.

Each simulation function runs short ngspice decks built from the corner's header
(spice.header_text()), the leaf cells as signoff gives them (spice.leaf_netlist_text()) and the
levels above (spice.parents_text()).  Every block is simulated with its real loads: the DCO core
(ring, phase buffers, bus) with the phase multiplexer on the bus (q0 selected), div16 on q0
(its fb/fbb into a bbpd held in precharge) and the clk_4g outbuf into its stated 5 fF; code,
enable and reset inputs come from PWL sources with 20 ps edges through 1 kOhm * rscale.
Nominal devices: parallel one-fin instances are merged (spice.merge_parallel, exact for
BSIM-CMG).  Trap integration, one thread, fixed seeds (the header's).

Functions (simulation):
  find_codes(target_hz)   band and fine code nearest the target, by its own runs, with the
                          steps the model needs (bench model)
  find_lock_code(target_hz)  the code nearest the target alone, in fewer runs (benches
                          divider and power)
  dco_steps(...)          t0, the period step of each band line, of a fine unit and of the dsm
                          unit around the lock point (returned by find_codes too)
  div_delay(steps)        div16 clock-to-fb delay (from dco_steps' run: q0 rising to fb
                          crossing fbb, with div16's real output load, the bbpd's inputs)
  detector()              bbpd flip points (offset, hysteresis) and metastable window, in the
                          loop's drive (refbuf on ref, the real div16 on fb/fbb)
  edge_noise(slews)       refbuf's and the bbpd input chains' edge jitter (an estimate)
  dco_noise(codes)        ISF from charge kicks, device noise from .noise, phase-noise
                          coefficients (an estimate, see its docstring)
  dco_pushing(codes)      the DCO's supply pushing at the lock code: two short runs at the
                          corner's supply -+ 10 mV (asrota_bench.supply)
Pure measurements (tested in tests/test_blocks.py on synthetic inputs): window_period,
sandwich_steps, band_model_search, fine_search, lock_code_search (with turns_units_on,
on_chains, crossing_pairs, band_estimate, probe_bands), div_delays, decision_at, flip_bracket,
sigmoid_fit, kick_steps, isf_phases, isf_from_steps, read_noise_raw, device_noise,
phase_noise_coefficients.

Every run's cost goes to COSTS: its CPU seconds from the operating system (the ngspice child's
rusage, which spice.run writes to <deck>.cpu.json beside the log) with the time points and
iterations of ngspice's `rusage all`.  Measured costs by kind of run, before and after the
detector's bracketing search: docs/ci_cost.md (made by benches/ci_cost.py) and docs/model.md
(Cost of the block runs).  At tt_0p70_25c (bench model, 2026-12-20, CPU minutes of the child
processes on a machine shared with other work): DCO runs 12, 17979 points, 75758 iterations,
4.2 to 5.6 min; detector 13 runs, 113360 points, 331047 iterations, 6.2 min before, 9 runs,
79993 points, 233648 iterations, 3.4 min after; noise runs 5791 points, 24241 iterations,
1.7 to 1.8 min.  An iteration of the detector deck costs about a quarter of a DCO deck's.

The table below is the block runs of tests/cases/blocks_<corner>.json (2026-12-19, schematic
at commit a72c1a1) on ngspice's analysis clock, which counts the time a run waits for a core:

| run | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| calibration (blocks_cal) | 17 s, 1330 points | 27 s, 1899 points | 15 s, 1015 points |
| steps: fine run | 56 s, 2619 points | 49 s, 2618 points | 45 s, 2610 points |
| steps: base and 7 band runs | 112 s, 5713 points | 108 s, 6510 points | 85 s, 5231 points |
| verifying runs | 51 s, 3517 points (2) | 21 s, 1566 points (1) | 39 s, 3462 points (2) |
| edge noise (.noise) | 1 s | 1 s | 1 s |
| ISF kicks | 89 s, 5791 points | 79 s, 5791 points | 62 s, 5790 points |
| stage noise (.noise) | 2 s | 2 s | 1 s |

A DCO deck costs about 14 ms of one core a time point on an idle machine (330 transistors
after merging), 20 to 30 ms with the machine loaded; the earlier detector deck about 0.9 ms.  The
tt detector's first run needed the 1 ps retry (13968 points).
Each function fails (MeasureError, SimError) on input it can't judge rather than guessing.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice, wire_loads
from .measure import MeasureError, edges

NB, NF = 7, 32
T_REF = 4e-9
N_DIV = 16
TARGET_HZ = 4.0e9
R_SRC = 1e3          # code, enable and reset source resistance (ohm, times rscale)
T_EDGE = 20e-12      # code, enable and reset source edges, 0 to 100 %
T_RSTB = 50e-12      # div16's reset released while the ring is parked (q0 high)
T_EN = 150e-12       # the ring starts; div16's first fb rise follows q0's 8th rising edge
FIRST_FB_EDGE = 8    # div16 resets to count 7: the 8th q0 rising edge launches fb's first rise
PHASES = tuple(f"q{k}" for k in range(8))
# Phases whose edges give the ring's period.  q0 is left out: div16's clock input load on q0
# changes with the divider's state, which moves q0's edges by up to about 0.25 ps with a
# pattern of 16 periods (seen at tt_0p70_25c, band 47: q0's period spread 0.12 ps rms against
# 0.01 ps on q1..q7); the ring's own period is the same on every node.
PERIOD_PHASES = PHASES[1:]
T_STEP = 5e-12       # DCO runs: 50 steps a 4 GHz cycle (edge steps within 0.005 ps of a
                     # 2.5 ps step's, docs/failures/model-bench-dsm-step.md)
NICE = spice.SIDE_NICE  # the block runs yield the cores as side runs; bench loop sets 0, its
                        # block runs lie on a whole sign-off run's critical path
# Prior period (s) of band b before any run of the corner, only to size the first run's holds:
# the DCO bench's prior, widened by 1.3.
PRIOR = {"tt": 1.0, "ss": 1.45, "ff": 0.75}


def prior_period(band: int, process: str) -> float:
    return 1.3 * PRIOR.get(process, 1.45) * (120e-12 + 2.6e-12 * band)


# ------------------------------------------------------------------------------------------
# run costs

@dataclass
class RunCost:
    name: str
    cpu_s: float          # CPU seconds of the ngspice process (its rusage: user plus system)
    points: int           # transient time points (0 for .noise runs)
    iterations: int       # transient iterations
    analysis_s: float = 0.0   # ngspice's total analysis time (wall time of the analysis)

    def line(self) -> str:
        return (f"{self.name}: {self.cpu_s:.1f} CPU s, {self.points} points, "
                f"{self.iterations} iterations")


COSTS: list[RunCost] = []


def run_cost(name: str, log: Path) -> RunCost:
    """The cost of one run: its CPU record beside the log (spice.run writes it from the
    child's rusage) with the time points and iterations of `rusage all`; a missing or garbled
    record fails."""
    log = Path(log)
    rec = spice.read_cpu_record(log.with_name(log.stem + spice.CPU_SUFFIX))
    return RunCost(name, rec["cpu_s"], rec["points"], rec["iterations"], rec["analysis_s"])


def _run(deck: str, name: str, needs: list[str]) -> Path:
    folder = spice.run_folder(name)
    log = spice.run(deck, folder, needs=needs, nice=NICE)
    COSTS.append(run_cost(name, log))
    return folder


# ------------------------------------------------------------------------------------------
# DCO decks

def code_bits(band: int, fine: int, dsm: int) -> dict[str, int]:
    if not (0 <= band < 2 ** NB and 0 <= fine <= NF and dsm in (0, 1)):
        raise MeasureError(f"code band {band} fine {fine} dsm {dsm} is out of range")
    bits = {f"band{k}": (band >> k) & 1 for k in range(NB)}
    bits.update({f"fine{i}": int(i < fine) for i in range(NF)})
    bits["dsm"] = int(dsm)
    return bits


def code_sources(band: int, fine: int, dsm: int = 0, r_ohm: float = 1e3,
                 ramp_s: float | None = None) -> list[str]:
    """Deck lines that hold the DCO's code inputs at band, fine (thermometer) and dsm: a
    source for each bit behind r_ohm * rscale with a wire load on the pin.  ramp_s: the
    sources follow a supply ramp from 0 over that time (a logic output at the level of its
    own supply) instead of standing at their level from t = 0."""
    lines = []
    for n, v in code_bits(band, fine, dsm).items():
        lines.append(f"V{n} s_{n} 0 {{{v}*vdd}}" if ramp_s is None else
                     f"V{n} s_{n} 0 PWL(0 0 {ramp_s:.6g} {{{v}*vdd}})")
        lines.append(f"R{n} s_{n} {n} {{{r_ohm:g}*rscale}}")
        lines.append(f"Cw_{n} {n} vss {{wires*cwire*cscale}}")
    return lines


def q0_side_loads(rstb: str) -> list[str]:
    """Deck lines for q0's loads other than the phase multiplexer, as in the loop
    (benches/loop.py): the real div16 clocked on q0, its reset on the same node as the phase
    divider's (the logic's div_rstb drives both), fb and fbb each with their 2x wire load; the
    clk_4g outbuf into its stated 5 fF with the 8x clock-output wire load.  div16 and outbuf
    must be cells of the bench that uses them."""
    return ["* q0's other loads, as in the loop: div16 (its reset shared with phdiv's) and the "
            "clk_4g outbuf",
            f"Xd16 q0 {rstb} d16_fb d16_fbb vdd vss div16",
            "Cw_d16_fb d16_fb vss {2*wires*cwire*cscale}",
            "Cw_d16_fbb d16_fbb vss {2*wires*cwire*cscale}",
            "Cpin_d16_fb d16_fb vss {0.5f*cscale}", "Cdum_d16_fbb d16_fbb vss {0.5f*cscale}",
            "Xo4 q0 clk_4g vdd vss outbuf",
            "Cl_clk_4g clk_4g vss {5f*cscale}", "Cw_clk_4g clk_4g vss {8*wires*cwire*cscale}"]


def fab_output(fab: str = "fab", out: str = "clk_fab") -> list[str]:
    """Deck lines for the phase divider's output as in the loop: its wire load, the clk_fab
    outbuf into the stated 10 fF with the 8x clock-output wire load."""
    return [f"Cw_{fab} {fab} vss {{wires*cwire*cscale}}", f"Xobfab {fab} {out} vdd vss outbuf",
            f"Cl_{out} {out} vss {{10f*cscale}}", f"Cw_{out} {out} vss {{8*wires*cwire*cscale}}"]


def _pwl(points) -> str:
    """points [(t, level 0 or 1)] of a step signal: real edges of T_EDGE, levels times vdd."""
    out = [f"0 {{{points[0][1]}*vdd}}"]
    last = points[0][1]
    for t, v in points[1:]:
        if v == last:
            continue
        out.append(f"{t:.6g} {{{last}*vdd}} {t + T_EDGE:.6g} {{{v}*vdd}}")
        last = v
    return "PWL(" + " ".join(out) + ")"


def _inv(name, out, inp, nfin, sup="vdd", flavour="rvt") -> str:
    a, p = nfin * 1.458e-15, nfin * 1.08e-7
    geo = f"l=20n nfin={nfin} adej={a:.4g} asej={a:.4g} pdej={p:.4g} psej={p:.4g}"
    return (f"N{name}p {out} {inp} {sup} {sup} pmos_{flavour} {geo}\n"
            f"N{name}n {out} {inp} vss vss nmos_{flavour} {geo}")


C_OFF_FIN = 0.06e-15   # off capacitance of a switch, per fin (circuits/dco_stage.sp header)


def switch_loads(netlist: str) -> dict:
    """{switch node: (capacitance to its ring node in F at cscale 1, switch fins)} of
    dco_stage's switched loads, read from the cell's text."""
    m = re.search(r"^\.subckt\s+dco_stage\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise MeasureError("dco_stage is not in the netlist")
    body = m.group(0)
    caps = {n: float(v) * 1e-15 for n, v in re.findall(
        r"^C\w+\s+out[pn]\s+(m\w+)\s+\{([0-9.]+)f\*cscale\}", body, re.M)}
    fins = {n: int(f) for n, f in re.findall(
        r"^N\w+\s+(m\w+)\s+\S+\s+vss\s+vss\s+nmos_\w+\s.*?\bnfin=(\d+)", body, re.M)}
    if not caps or set(caps) != set(fins):
        raise MeasureError("dco_stage's switched loads can't be read (capacitor or switch missing)")
    return {n: (caps[n], fins[n]) for n in caps}


def _stage_body(netlist: str) -> str:
    """dco_stage's subcircuit text from a netlist; fails when it is not there."""
    m = re.search(r"^\.subckt\s+dco_stage\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise MeasureError("dco_stage is not in the netlist")
    return m.group(0)


def switch_node_caps(netlist: str) -> dict:
    """{switch node: its drawn node capacitor to vss (F at cscale 1)} of dco_stage's switched
    loads, read from the cell's text (`Cx_<node> <node> vss {Xf*cscale}`); a node without one
    is 0.  A band cell's node capacitor gives every cell the same capacitance in all (its
    capacitor, its switch's drain, its node capacitor), so that every cell's step scales alike
    with the wire load (circuits/dco_stage.sp)."""
    body = _stage_body(netlist)
    nodes = switch_loads(netlist)
    out = {n: 0.0 for n in nodes}
    for n, v in re.findall(r"^Cx_\w+\s+(m\w+)\s+vss\s+\{([0-9.]+)f\*cscale\}", body, re.M):
        if n not in out:
            raise MeasureError(f"node capacitor on {n}, which is not a switch node")
        out[n] += float(v) * 1e-15
    return out


def switch_bit(node: str) -> str | None:
    """The code bit of a band cell's switch node: mbp<k> or mbp<k><letter> (a cell of band k
    drawn as several cells, each with its own switch node) -> 'band<k>'; None for any other
    node."""
    m = re.fullmatch(r"mb[pn](\d)[a-z]?", node)
    return f"band{m.group(1)}" if m else None


# A switch node, once its switch turns off, starts at vss and follows its ring node; in the
# first cycles it dips below vss until its switch, an slvt nmos whose gate is at vss, conducts
# from vss (its source is then the node), and its lowest point comes back up to the level its
# switch's own leakage holds (SWITCH_NODE_LOW_V).  Benches that change a band code wait
# NODE_SETTLE_S after a change that turns a bit off: 4 ns, kept from the clamped cell before
# (cut E: the period within 0.034 ps of its value 18 to 26 ns later at tt 1x, ss 1x and ss 2x,
# `python3 sizing/size_dco.py switchbias clamp CORNER`); not measured again on the present
# cell with switchbias (its DCO bench met every row with it at every corner at 1x and 2x,
# circuits/dco_stage.sp).
NODE_SETTLE_S = 4e-9

# The lowest point of an off switch node while the ring runs: its slvt switch (gate at vss)
# leaks the node down while it lies above vss and conducts it back up, exponentially, where it
# falls below, so its lowest point settles where the two balance over a cycle.  One cell driven
# by a ring-like square wave (`python3 sizing/size_dco.py nodelevel CORNER CELL`, 2026-12-23,
# nominal devices; circuits/dco_stage.sp's header): -29 / -34 / -28 mV on a large band cell and
# -28 / -32 / -28 mV on a fine unit at tt / ss / ff, reached within 50 to 200 ns; -30 mV is
# within 4 mV of each.
SWITCH_NODE_LOW_V = -0.030


def switch_wires(netlist: str) -> dict:
    """{switch node: its wire load (F) in this run}: the node's Cw_ capacitor in dco_stage's
    text, its multiple of {wires*cwire*cscale} at this corner and wire-load scale
    (spice.wires()).  Fails when a switch node has none or one of another form."""
    c = spice.corner()
    body = _stage_body(netlist)
    out = {}
    for node in switch_loads(netlist):
        found = [v for _, n, v in re.findall(r"^(Cw_\w+)\s+(\w+)\s+vss\s+(\S+)\s*$", body, re.M)
                 if n == node]
        k = wire_loads.multiple(found[0]) if len(found) == 1 else None
        if k is None:
            raise MeasureError(f"switch node {node} has no wire load of the form "
                               f"{{K*wires*cwire*cscale}} in dco_stage")
        out[node] = k * spice.wires() * c["cwire"] * c["cscale"]
    return out


def switch_node_ic(band: int, fine: int, dsm: int, netlist: str | None = None,
                   vdd: float | None = None) -> str:
    """.ic of every switched load's switch node at the code: 0 where the switch is on; where it
    is off, the level it settles at while the ring runs: its switch's leakage holds the node's
    lowest point at SWITCH_NODE_LOW_V, and the node swings k vdd above it, k = C / (C + C_node),
    C_node its node capacitor, the switch's off capacitance (60 aF a fin) and the node's wire
    load; at the parked ring node's level v_ring the node is then SWITCH_NODE_LOW_V + k v_ring
    (on an outp side, parked low, its lowest point; on an outn side, parked high, k vdd above
    it).  Started from 0 V instead (uic), the node of band6 at ss_0p665_100c, band 15, with the
    earlier 1 MOhm pull-ups rose from 0.33 to 0.58 V in 15 ns and the period fell by 2.1 ps
    (docs/failures/model-bench-band-node-settling.md); started with its lowest point at vss
    rather than at its settled level, a node of the earlier clamped cell crept for microseconds
    and the transistor loop's preset with it (docs/failures/loop-clamp-creep-preset.md).  vdd:
    the deck's supply when it is not the corner's (the supply pushing runs,
    asrota_bench.supply)."""
    c = spice.corner()
    text = netlist if netlist is not None else spice.leaf_netlist_text()
    loads = switch_loads(text)
    wire = switch_wires(text)
    extra = switch_node_caps(text)
    bits = code_bits(band, fine, dsm)
    vdd = float(c["vdd"] if vdd is None else vdd)
    ic = []
    for k in range(4):
        pre = f"xcore.xring.xs{k}"
        on = {}
        for node in loads:
            if switch_bit(node):
                on[node] = bits[switch_bit(node)]
        for j in range(4):
            on[f"mfp{j}"] = bits[f"fine{8 * j + k}"]
            on[f"mfn{j}"] = bits[f"fine{8 * j + k + 4}"]
        on["mdp"] = bits["dsm"] if k == 0 else 0
        on["mdn"] = 0
        for node, (cap, nfin) in loads.items():
            if node not in on:
                raise MeasureError(f"switch node {node} has no code bit")
            if on[node]:
                ic.append(f"v({pre}.{node})=0")
                continue
            cc = cap * c["cscale"]
            kc = cc / (cc + extra[node] * c["cscale"] + nfin * C_OFF_FIN + wire[node])
            # m<kind><side><j>: side p loads outp (parked low), side n loads outn (parked high)
            v_ring = 0.0 if node[2] == "p" else vdd
            ic.append(f"v({pre}.{node})={SWITCH_NODE_LOW_V + kc * v_ring:.4f}")
    return ".ic " + " ".join(ic)


def dco_deck(schedule, t_stop, t_step=T_STEP, nodes=PHASES + ("fb", "fbb"), t_save=0.0,
             extra="", out="wave.txt", vdd: float | None = None) -> str:
    """The DCO core with its loads as in the loop, codes from `schedule` [(t_start, band, fine,
    dsm)] (the first at 0), writing `nodes` against time into `out` from t_save on.

    Loads: the phase multiplexer on q0..q7 (q0 selected by static one-hot select sources
    through 1 kOhm, its output into an inverter input of nfin 2 standing for div23's and the
    rotator's clock inputs), div16 on q0 with fb/fbb (2x wire, as in the loop) into the bbpd's
    inputs (the bbpd's ref held low through 1 kOhm: it stays in precharge and loads fb and fbb
    by its input inverters), clk_4g outbuf into 5 fF plus 8x wire.  div16's reset rises at
    T_RSTB while the ring is parked, the ring's en at T_EN.  The transient starts from the parked
    state (uic), as the DCO bench does: an operating point fails at some codes and corners.
    vdd: the deck's supply when it is not the corner's (the supply pushing runs: the header's
    .param vdd moved, asrota_bench.supply.header_at_vdd, and every level given in vdd with it)."""
    from . import supply
    header = spice.header_text()
    if vdd is not None:
        header = supply.header_at_vdd(header, vdd)
    names = [f"band{k}" for k in range(NB - 1, -1, -1)] + \
            [f"fine{i}" for i in range(NF - 1, -1, -1)] + ["dsm"]
    bits_t = [(t, code_bits(b, f, d)) for t, b, f, d in schedule]
    L = ["* Asrota block measurement: DCO core with its phase-bus loads "
         "(made by benches/asrota_bench/blocks.py)",
         header, spice.merge_parallel(spice.leaf_netlist_text()),
         spice.parents_text(), "Vdd vdd 0 {vdd}", "Vss vss 0 0",
         "* code stimulus: PWL sources with real edges through a source resistance"]
    for n in names:
        L.append(f"V{n} s_{n} 0 {_pwl([(t, bits[n]) for t, bits in bits_t])}")
        L.append(f"R{n} s_{n} {n} {{{R_SRC:g}*rscale}}")
        L.append(f"Cw_{n} {n} 0 {{wires*cwire*cscale}}")
    for n, t in (("en", T_EN), ("rstb", T_RSTB)):
        L.append(f"V{n} s_{n} 0 PWL(0 0 {t:.6g} 0 {t + T_EDGE:.6g} {{vdd}})")
        L.append(f"R{n} s_{n} {n} {{{R_SRC:g}*rscale}}")
        L.append(f"Cw_{n} {n} 0 {{wires*cwire*cscale}}")
    qs = " ".join(PHASES)
    L.append(f"Xcore en {' '.join(names[:NB])}")
    L.append(f"+ {' '.join(names[NB:NB + NF])}")
    L.append(f"+ dsm {qs} vdd vss dco_core")
    L.append("* clk_4g output buffer on q0, into its stated 5 fF and 8x wire")
    L.append("Xob4g q0 clk4g vdd vss outbuf")
    L.append("Cl_clk4g clk4g vss {5f*cscale}")
    L.append("Cw_clk4g clk4g vss {8*wires*cwire*cscale}")
    L.append("* div16 on q0; fb and fbb into the detector's inputs")
    L.append("Xdiv16 q0 rstb fb fbb vdd vss div16")
    L.append("Cw_fb fb vss {2*wires*cwire*cscale}")
    L.append("Cw_fbb fbb vss {2*wires*cwire*cscale}")
    L.append("Cpin_fb fb vss {0.5f*cscale}")   # the logic's fb pin, as in the loop
    L.append("Cdum_fbb fbb vss {0.5f*cscale}")  # its dummy on fbb, as in the loop
    L.append("Vrefl s_refl 0 0")
    L.append(f"Rrefl s_refl refl {{{R_SRC:g}*rscale}}")
    L.append("Cw_refl refl vss {wires*cwire*cscale}")
    L.append("Xpd refl fb fbb up upb vdd vss bbpd")
    L.append("Cpin_up up vss {0.5f*cscale}")
    L.append("Cw_up up vss {wires*cwire*cscale}")
    L.append("Cw_upb upb vss {wires*cwire*cscale}")
    L.append("* phase multiplexer on the bus, q0 selected")
    for k in range(8):
        for nm, lvl in ((f"s{k}", k == 0), (f"sb{k}", k != 0)):
            L.append(f"V{nm} s_{nm} 0 {{{'vdd' if lvl else '0'}}}")
            L.append(f"R{nm} s_{nm} {nm} {{{R_SRC:g}*rscale}}")
            L.append(f"Cw_{nm} {nm} 0 {{wires*cwire*cscale}}")
    L.append(f"Xmux {qs} {' '.join(f's{k}' for k in range(8))}")
    L.append(f"+ {' '.join(f'sb{k}' for k in range(8))} mxo vdd vss phmux")
    L.append("Cw_mxo mxo vss {wires*cwire*cscale}")
    L.append(_inv("mxl", "mxl", "mxo", 2, flavour="slvt"))
    L.append("Cw_mxl mxl vss {wires*cwire*cscale}")
    if extra:
        L.append(extra)
    L.append(spice.TRAN_OPTIONS)
    L.append(switch_node_ic(*schedule[0][1:], vdd=vdd))
    L.append(".ic " + " ".join(f"v(xcore.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)))
    L.append(".ic " + " ".join(f"v(q{k})={'{vdd}' if k < 4 else '0'}" for k in range(8)))
    L.append(".control")
    L.append("set wr_singlescale")
    L.append("save " + " ".join(nodes))
    L.append(f"tran {t_step:.4g} {t_stop:.6g} {t_save:.6g} {t_step:.4g} uic")
    L.append(f"wrdata {out} " + " ".join(f"v({n})" for n in nodes))
    L.append("rusage all")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------------------------------
# pure DCO measurements

def window_period(edge_lists, t0, t1, min_periods=2):
    """Mean period inside [t0, t1] of several phases of one clock: for each phase, the
    least-squares slope of its rising-edge times against their index (edges in the window,
    at least min_periods + 1 of them, none missing or doubled); the mean over the phases.
    Fails when a phase has too few edges, an edge is missing or doubled, or the phases'
    periods disagree by more than 1 %."""
    if not t1 > t0:
        raise MeasureError("window end must follow its start")
    if len(edge_lists) == 0:
        raise MeasureError("no phases")
    per = []
    for k, e in enumerate(edge_lists):
        e = np.asarray(e, float)
        if not np.all(np.isfinite(e)):
            raise MeasureError(f"phase {k}: an edge time is not finite")
        e = e[(e >= t0) & (e <= t1)]
        if e.size < min_periods + 1:
            raise MeasureError(f"phase {k}: {e.size} edges in the window, need {min_periods + 1}")
        d = np.diff(e)
        if np.any(d <= 0) or d.max() > 1.2 * np.median(d) or d.min() < 0.8 * np.median(d):
            raise MeasureError(f"phase {k}: an edge is missing or doubled in the window")
        n = np.arange(e.size)
        per.append(float(np.polyfit(n, e, 1)[0]))
    per = np.array(per)
    if per.max() > 1.01 * per.min():
        raise MeasureError("the phases' periods disagree by more than 1 %")
    return float(per.mean())


def sandwich_steps(labels, periods, base="base"):
    """labels and periods of consecutive windows in which every variant window sits between
    two base windows.  Returns {variant label: period of the variant minus the mean of the
    base windows either side}, which cancels a linear drift of the period."""
    if len(labels) != len(periods):
        raise MeasureError("one period per window label")
    p = np.asarray(periods, float)
    if not np.all(np.isfinite(p)) or np.any(p <= 0):
        raise MeasureError("a window period is not a positive number")
    out = {}
    for i, lab in enumerate(labels):
        if lab == base:
            continue
        if i == 0 or i == len(labels) - 1 or labels[i - 1] != base or labels[i + 1] != base:
            raise MeasureError(f"variant {lab} is not between two base windows")
        if lab in out:
            raise MeasureError(f"variant {lab} appears twice")
        out[lab] = float(p[i] - 0.5 * (p[i - 1] + p[i + 1]))
    return out


def band_model_search(t_base, band_base, dt_band, t_target):
    """Binary search on the band with the local model of the period,
    T(b) = t_base + sum_k (bit_k(b) - bit_k(band_base)) * dt_band[k] (dt_band[k]: the period
    step of setting band line k, measured around band_base), successive approximation from
    the MSB: line k is set when the period with it set is still at or below t_target (a higher
    band is slower).  Returns (band, modelled period)."""
    dt = np.asarray(dt_band, float)
    if dt.shape != (NB,) or not np.all(np.isfinite(dt)) or np.any(dt <= 0):
        raise MeasureError(f"need {NB} positive band steps, got {dt_band}")
    if not (0 <= band_base < 2 ** NB):
        raise MeasureError(f"base band {band_base} out of range")
    bits0 = [(band_base >> k) & 1 for k in range(NB)]
    t_zero = t_base - sum(b * d for b, d in zip(bits0, dt))   # the model at band 0

    def model(b):
        return t_zero + sum(((b >> k) & 1) * dt[k] for k in range(NB))

    band = 0
    for k in range(NB - 1, -1, -1):
        trial = band | (1 << k)
        if model(trial) <= t_target:
            band = trial
    # the search leaves the largest band at or below the target: its neighbour above may be
    # nearer
    if band + 1 < 2 ** NB and abs(model(band + 1) - t_target) < abs(model(band) - t_target):
        band += 1
    return band, float(model(band))


def div_delays(q0_rises, fb_rises, t_start, first=FIRST_FB_EDGE, n_div=N_DIV):
    """div16's clock-to-output delay of every fb rising edge: fb's j-th rise (0-based) after
    t_start is launched by q0's (first + n_div * j)-th rising edge after t_start.  Returns
    [(launching q0 edge time, delay)]; fails when an edge is missing or a delay is not between
    zero and two q0 periods."""
    q = np.asarray(q0_rises, float)
    f = np.asarray(fb_rises, float)
    q, f = q[q > t_start], f[f > t_start]
    if f.size == 0:
        raise MeasureError("no fb rising edge after the start")
    if q.size < 2:
        raise MeasureError("fewer than two q0 rising edges")
    out = []
    for j, tf in enumerate(f):
        i = first - 1 + n_div * j
        if i >= q.size:
            raise MeasureError(f"fb rise {j} has no launching q0 edge (q0 edge {i + 1})")
        tq = q[i]
        per = q[i + 1] - q[i] if i + 1 < q.size else q[i] - q[i - 1]
        d = tf - tq
        if not 0 < d < 2 * per:
            raise MeasureError(f"fb rise {j}: delay {d * 1e12:.1f} ps from its launching edge "
                               f"is not within two periods")
        out.append((float(tq), float(d)))
    return out


# ------------------------------------------------------------------------------------------
# DCO runs

@dataclass
class Window:
    label: str
    band: int
    fine: int
    dsm: int
    period: float          # expected period (s), sizes the hold
    guard: float = 2.0     # periods skipped after the change
    meas: float = 3.0      # periods measured


def start_delay(t, en, q0, vdd):
    """From en crossing vdd/2 (rising) to q0's first falling crossing after it: the parked
    ring (q0 high) starts with a fall of q0."""
    e = edges(t, en, vdd / 2, True)
    if e.size != 1:
        raise MeasureError(f"en rises {e.size} times, not once")
    f = edges(t, q0, vdd / 2, False)
    f = f[f > e[0]]
    if f.size == 0:
        raise MeasureError("q0 never falls after en rises: the ring did not start")
    return float(f[0] - e[0])


def _dco_run(name: str, windows: list[Window], extra_nodes=(), vdd: float | None = None):
    """One transient through the windows' codes (at the supply vdd when given, else the
    corner's).  Returns (measured period of each window, the waveform dict, the windows'
    measured intervals)."""
    sched, ivals = [], []
    t = 0.0
    t_first = T_EN + 6.0 * windows[0].period     # start-up from the parked state
    for i, w in enumerate(windows):
        sched.append((t, w.band, w.fine, w.dsm))
        start = t_first if i == 0 else t
        hold = (w.guard + w.meas + 1.0) * w.period
        ivals.append((start + w.guard * w.period, start + hold))
        t = start + hold
    t_stop = t
    nodes = PHASES + ("fb", "fbb", "en") + tuple(extra_nodes)
    folder = _run(dco_deck(sched, t_stop, nodes=nodes, vdd=vdd), name, ["wave.txt"])
    names = list(PHASES) + ["fb", "fbb", "en"] + [n.split(".")[-1] for n in extra_nodes]
    w = spice.read_wrdata(folder / "wave.txt", names)
    vdd = float(spice.corner()["vdd"] if vdd is None else vdd)
    rises = [edges(w["time"], w[p], vdd / 2, True) for p in PERIOD_PHASES]
    periods = [window_period(rises, a, b) for a, b in ivals]
    return periods, w, ivals


@dataclass
class Codes:
    band: int
    fine: int
    period: float           # measured period at (band, fine), dsm off
    freq: float
    runs: list = field(default_factory=list)


def _prior_windows(process):
    return [Window("t0", 0, 0, 0, prior_period(0, process), guard=2.0, meas=3.0),
            Window("b0", 0, 16, 0, prior_period(0, process), guard=2.0, meas=3.0),
            Window("b127", 127, 16, 0, prior_period(127, process), guard=2.0, meas=3.0)]


# dco_steps' runs side by side: the fine run (45 to 56 s alone) beside the eight band and base
# runs (about 10 s each), three at a time, so that the steps take about as long as the fine
# run.  With two (until 2026-12-22) the steps were 93 s of the model bench's chain at ss in
# the faults check of the CI run on 1f7fba9, where the machine was mostly idle and that chain
# (codes, steps, verifying runs, ISF) set the check's 449 s.  The runs are the same decks.
STEP_WORKERS = 4


def dco_steps(band: int, fine: int, t_band=None, name="blocks_dco_steps"):
    """Period steps around the code (band, fine).  Every run starts from the switch nodes'
    settled levels at its first code (switch_node_ic); what remains is a slow drift of the
    period (about -0.016 ps a ns at ss_0p665_100c, docs/failures/model-bench-band-node-settling.md).
      fine run   base (band, fine), fine + 1, base, fine - 1, base, dsm on, base: each variant
                 between two base windows, whose mean cancels a linear drift
                 (sandwich_steps); a fine or dsm unit switched off settles through its
                 switch within a period or two; 2 periods skipped after each change, 3 measured
      band runs  one run for each code (band with line k toggled, fine), k = 0..6, and one
                 for (band, fine), each measured over 3 periods after 8 periods from the
                 start: a band unit switched off inside a run would leave its node below vss
                 for its first cycles and settle through its switch in about 4 ns
                 (NODE_SETTLE_S, circuits/dco_stage.sp), so no run switches one off; the
                 base run has the same timing, so the start's drift cancels in the
                 differences
    Periods from q1..q7 (window_period).  The runs go STEP_WORKERS side by side.

    Returns dt_band_s (period step of setting line k, the other lines as in `band`: the
    toggled run's period minus the base run's, or the base's minus it when line k is set in
    `band`), dt_fine_s (mean of the steps fine -> fine + 1 and fine - 1 -> fine), dt_fine_up_s,
    dt_fine_down_s, dt_dsm_s (dsm unit on p0), t_base_s (the fine run's base windows), the
    div16 delays of the fine run and the runs' names.  t_band(b): expected period of band b
    (sizes the holds), else the prior.
    Cost (module table): the fine run 45 to 56 s, the eight band runs 85 to 112 s a corner."""
    proc = spice.corner()["process"]
    if t_band is None:
        t_band = lambda b: prior_period(b, proc)   # noqa: E731
    if not (1 <= fine <= NF - 1):
        raise MeasureError(f"fine code {fine}: the steps need fine - 1 and fine + 1")
    tb = t_band(band)
    fine_w = [Window("base", band, fine, 0, tb, guard=2.0, meas=3.0)]
    for lab, f, d in (("up", fine + 1, 0), ("down", fine - 1, 0), ("dsm", fine, 1)):
        fine_w += [Window(lab, band, f, d, tb, guard=2.0, meas=3.0),
                   Window("base", band, fine, 0, tb, guard=2.0, meas=3.0)]
    names = [f"{name}_fine", f"{name}_base"] + [f"{name}_band{k}" for k in range(NB)]
    tasks = [lambda: _dco_run(names[0], fine_w),
             lambda: _dco_run(names[1], [Window("base", band, fine, 0, tb, 2.0, 3.0)])]
    for k in range(NB):
        b = band ^ (1 << k)
        w = [Window(f"band{k}", b, fine, 0, t_band(b), guard=2.0, meas=3.0)]
        tasks.append(lambda w=w, n=names[k + 2]: _dco_run(n, w))
    res = spice.run_many(tasks, workers=STEP_WORKERS)
    periods, w, ivals = res[0]
    steps = sandwich_steps([x.label for x in fine_w], periods)
    p_base1 = res[1][0][0]
    dt_band = []
    for k in range(NB):
        p_k = res[k + 2][0][0]
        dt_band.append(p_base1 - p_k if (band >> k) & 1 else p_k - p_base1)
    vdd = float(spice.corner()["vdd"])
    q0r = edges(w["time"], w["q0"], vdd / 2, True)
    fbx = edges(w["time"], w["fb"] - w["fbb"], 0.0, True)
    delays = div_delays(q0r, fbx, T_EN)
    base_iv = [iv for x, iv in zip(fine_w, ivals) if x.label == "base"]
    in_base = [d for tq, d in delays if any(a - tb <= tq <= b for a, b in base_iv)]
    base_p = [p for x, p in zip(fine_w, periods) if x.label == "base"]
    return {"dt_band_s": dt_band,
            "dt_fine_up_s": steps["up"], "dt_fine_down_s": -steps["down"],
            "dt_fine_s": 0.5 * (steps["up"] - steps["down"]),
            "dt_dsm_s": steps["dsm"],
            "t_base_s": float(np.mean(base_p)), "t_base_spread_s": float(np.ptp(base_p)),
            "t_base_band_run_s": p_base1,
            "div_delays_s": [d for _, d in delays], "div_delays_base_s": in_base,
            "runs": names}


MAX_VERIFY = 4       # verifying runs at most (find_codes), for each band searched
FINE_ROOM = 4        # find_codes: the lock code keeps this many fine codes from either end of
                     # the fine range (1.2 ps of the period at ss: room for the loop's hold
                     # and the integral's wander around the lock code)
MAX_BAND_MOVES = 2   # find_codes: band moves at most when the fine code lies too near an end
# The verifying runs hold the ring this long at their first code before the first measured
# window (find_codes), so that the lock code's period is the settled ring's, as the loop's (it
# locks hundreds of ns after its start; docs/failures/model-lock-word-offset.md).  The off band
# units' switch nodes, though started at their estimated levels (switch_node_ic), come out of
# the ring's start a little off their settled mean and settle through their dividers with at
# most 2.3 ns at ss (circuits/dco_stage.sp); the period falls with them.  This deck at
# ss_0p665_100c, band 16, fine 13, 5 ps step, windows of 8 periods (`python3 sizing/size_dco.py
# startsettle ss_0p665_100c 16 13`, 2026-12-20, schematic, 4629 time points): 249.856 ps at 1.8 to 4.0 ns, 249.823 at 4.2 to 6.4,
# 249.813 at 6.5 to 8.8, 249.810 at 8.9 to 11.2 and 249.808 from 11.3 to 23 ns; so 6 ns of hold
# (the first window from about 8.4 ns) leaves about 0.004 ps, 0.015 of a fine unit.  With the
# earlier 1 MOhm pull-ups (time constants up to 10 ns) the hold was 12 ns: 250.509 ps at 3 ns,
# 250.401 at 15.5, 250.374 at 35.5 ns (ss, band 15, fine 17, runs build/anchor/<corner>/long_*
# of 2026-12-20 01:56), and its lock word came to within 0.1 unit of the settled long runs'.
# The cut saves about 1200 time points a verifying run.  Those runs were made with the dividers
# that the switch-node clamps replaced (circuits/dco_stage.sp).  With the clamps, the same deck
# and command (2026-12-23, schematic, 4630 time points): 248.219 ps at 1.8 to 4.0 ns, 248.214 at
# 4.2 to 6.4, 248.209 at 6.5 to 8.8, 248.205 at 8.9 to 11.2, then falling 0.0017 ps a ns to
# 248.186 at 20.8 to 23.0 ns (the off nodes' lowest points creeping towards vss); 6 ns of hold
# leaves about 0.02 ps over the next 10 ns, 0.07 of a fine unit at ss.  The present cell has
# no clamps (its slvt switches hold their nodes); this hold was not measured again with it.
VERIFY_SETTLE_S = 6e-9


def div_delay(steps) -> float:
    """div16's clock-to-fb delay from a dco_steps result: the mean delay from q0's launching
    rising edge (vdd/2) to fb crossing fbb, over the fb edges launched in the base windows
    (all of the run's when none is)."""
    d = steps["div_delays_base_s"] or steps["div_delays_s"]
    if not d:
        raise MeasureError("no div16 delay in the run")
    return float(np.mean(d))


def fine_search(t_target, fine, dtf, verify, max_runs=MAX_VERIFY, band=None):
    """The fine code nearest t_target in one band, by verifying runs (find_codes' step 3, pure:
    tested on synthetic periods).  verify(codes, attempt) runs the fine codes `codes` (ascending,
    so that each change turns a unit on) in verifying run number `attempt` (0, 1, ...) and
    returns their periods.  The first run takes fine - 1, fine, fine + 1 (those within 0..NF);
    while the nearest measured is an end of those measured ("the nearest is an end"), one more
    run at the code the measured fine slope predicts (a straight-line fit over every code
    measured; dtf while only one is) and its neighbours not yet measured, up to max_runs in all.
    Fails when the periods do not rise with the code, or when the nearest is still an end after
    max_runs runs.  Returns (nearest fine code, {fine code: period})."""
    if not 0 <= fine <= NF:
        raise MeasureError(f"fine code {fine} is outside 0..{NF}")
    verified = {}

    def measure(codes_f, attempt):
        p = list(verify(codes_f, attempt))
        if len(p) != len(codes_f):
            raise MeasureError(f"verifying run {attempt}: {len(p)} periods for "
                               f"{len(codes_f)} codes")
        verified.update(dict(zip(codes_f, p)))

    measure([f for f in (fine - 1, fine, fine + 1) if 0 <= f <= NF], 0)
    for attempt in range(1, max_runs):
        best = min(verified, key=lambda f: abs(verified[f] - t_target))
        if all(f in verified for f in (best - 1, best + 1) if 0 <= f <= NF):
            break
        # the nearest is an end of those measured: jump by the measured fine slope to the
        # code it predicts, and measure that code and its neighbours not yet measured
        cs = sorted(verified)
        slope = np.polyfit(cs, [verified[c] for c in cs], 1)[0] if len(cs) > 1 else dtf
        if not slope > 0:
            raise MeasureError(f"the verified periods do not rise with the fine code (band {band})")
        pred = int(round(best + (t_target - verified[best]) / slope))
        pred = min(max(pred, 0), NF)
        todo = sorted(f for f in (pred - 1, pred, pred + 1, best - 1, best + 1)
                      if 0 <= f <= NF and f not in verified)
        measure(todo, attempt)
    best = min(verified, key=lambda f: abs(verified[f] - t_target))
    if any(0 <= f <= NF and f not in verified for f in (best - 1, best + 1)):
        raise MeasureError(f"no fine code converged on {1e-9 / t_target:.4f} GHz in "
                           f"{max_runs} verifying runs (band {band}, nearest fine {best})")
    return best, verified


def verify_windows(band, codes_f, t_band):
    """The windows of a verifying run (find_codes and find_lock_code): the fine codes at
    `band`, each 2 periods of guard and 4 measured, the first held VERIFY_SETTLE_S longer while
    the band units' switch nodes settle."""
    wins = [Window(f"f{f}", band, f, 0, t_band(band), guard=2.0, meas=4.0) for f in codes_f]
    wins[0].guard = 3.0 + VERIFY_SETTLE_S / wins[0].period   # the band nodes settle
    return wins


def _verifier(name, band, t_band, runs, starts, first=0):
    """find_codes' verifying run as a callable for fine_search: the fine codes at `band`, each
    window 2 periods of guard and 4 measured, the first held VERIFY_SETTLE_S longer while the
    band units' switch nodes settle; appends the run's name to runs and the ring's start delay
    to starts[tag].  Runs are numbered from `first` on (verify<first + attempt>), so that the
    runs of a second band do not reuse the first's names."""
    def verify(codes_f, attempt):
        tag = f"verify{first + attempt}"
        p, w, _ = _dco_run(f"{name}_{tag}", verify_windows(band, codes_f, t_band))
        runs.append(f"{name}_{tag}")
        starts[tag] = start_delay(w["time"], w["en"], w["q0"], float(spice.corner()["vdd"]))
        return p
    return verify


def find_codes(target_hz: float = TARGET_HZ, name="blocks"):
    """The band and fine code nearest target_hz at this corner, by its own runs:
      1. calibration: band 0 at fine 0 (t0, no fine unit loaded) and fine 16, band 127 at
         fine 16; the band nearest the target by a straight line between them;
      2. the steps around that band (dco_steps at fine 16);
      3. binary search on the band with the local model from the steps (band_model_search), the
         fine code from the fine step; one verifying run at (band, fine - 1), (band, fine),
         (band, fine + 1) (ascending: each change turns a unit on) picks the measured
         nearest; while that is an end of the codes measured, one more run (up to MAX_VERIFY
         in all) at the code the measured fine slope predicts and its neighbours.  Each
         verifying run holds its first code VERIFY_SETTLE_S longer before measuring, so that
         the lock code's period, the model's anchor, is the settled ring's, as the loop's.
      4. a lock code within FINE_ROOM codes of an end of the fine range (the model's band off
         by one near a carry) moves one band towards the middle (a high fine code: one band
         slower), its fine code estimated by the plain band step, and step 3's verifying runs
         search it there; up to MAX_BAND_MOVES moves.
    Fails when the target is outside band 0 .. band 127 at fine 16, or the lock code still
    lies within FINE_ROOM codes of an end after MAX_BAND_MOVES moves ("a missing code").
    Returns (Codes, info dict with t0_s, the steps, the
    verification periods, the ring's start delay and the runs' names).
    Cost (module table): 190 to 240 s of ngspice a corner, calibration, steps and verifying
    runs together, before the settling hold; the hold adds about 1200 time points (6 ns at
    5 ps) to each verifying run, about 18 s of one core on an idle machine."""
    proc = spice.corner()["process"]
    t_target = 1.0 / target_hz
    cal = _prior_windows(proc)
    cal[0].guard = 2.0
    p_cal, _, _ = _dco_run(f"{name}_cal", cal)
    t0, tb0, tb127 = p_cal
    if not tb0 <= t_target <= tb127:
        raise MeasureError(f"target period {t_target * 1e12:.2f} ps is outside band 0 "
                           f"({tb0 * 1e12:.2f} ps) to band 127 ({tb127 * 1e12:.2f} ps) at fine 16")

    def t_band(b):      # straight line between the calibrated ends, 5 % margin for the holds
        return 1.05 * (tb0 + (tb127 - tb0) * b / 127.0)

    b_est = int(round(127.0 * (t_target - tb0) / (tb127 - tb0)))
    b_est = min(max(b_est, 0), 127)
    steps = dco_steps(b_est, 16, t_band, name=f"{name}_steps")
    band, t_model = band_model_search(steps["t_base_band_run_s"], b_est, steps["dt_band_s"],
                                      t_target)
    dtf = steps["dt_fine_s"]
    if not dtf > 0:
        raise MeasureError(f"fine step {dtf * 1e12:.4f} ps is not positive")
    # the model's fine code, held to the range: a code the model puts beyond an end is
    # verified at that end, and the band move below takes the search to the next band
    fine = min(max(16 + int(round((t_target - t_model) / dtf)), 0), NF)
    runs = [f"{name}_cal"] + steps["runs"]
    starts = {}
    best, verified = fine_search(t_target, fine, dtf,
                                 _verifier(name, band, t_band, runs, starts), MAX_VERIFY,
                                 band)
    first_verify = "verify0"
    moves = []
    # The steps' model is additive, and the cell's sub-binary band lines (a carry into bits 4
    # to 6 of 0.2 to 0.6 step) make it miss by a band or two near a carry: at ss (band-cell
    # DCO, 2026-12-20) it put the lock code at band 16, fine 32, whose period was still 1.2 ps
    # short, where band 18 needs fine 13.  A lock code within FINE_ROOM codes of an end of the
    # fine range leaves the loop no room to hold, so the search moves one band towards the
    # middle and searches the fine code there, up to MAX_BAND_MOVES times.
    while not FINE_ROOM <= best <= NF - FINE_ROOM:
        if len(moves) == MAX_BAND_MOVES:
            raise MeasureError(f"the lock code stays within {FINE_ROOM} fine codes of an end "
                               f"after {MAX_BAND_MOVES} band moves (bands "
                               f"{[m[0] for m in moves] + [band]}, fine {best})")
        step = 1 if best > NF - FINE_ROOM else -1     # high fine: the band is too fast
        if not 0 <= band + step < 2 ** NB:
            raise MeasureError(f"band {band} needs fine {best} and has no neighbour band")
        moves.append((band, best, verified[best]))
        # the neighbour's period at this fine code, estimated by the plain step (band line 0)
        t_next = verified[best] + step * steps["dt_band_s"][0]
        fine = min(max(best + int(round((t_target - t_next) / dtf)), 0), NF)
        band += step
        n_done = sum(1 for r in runs if r.startswith(f"{name}_verify"))
        first_verify = f"verify{n_done}"
        best, verified = fine_search(t_target, fine, dtf,
                                     _verifier(name, band, t_band, runs, starts, n_done),
                                     MAX_VERIFY, band)
    codes = Codes(band, best, verified[best], 1.0 / verified[best], runs)
    info = {"t0_s": t0, "t_band0_fine16_s": tb0, "t_band127_fine16_s": tb127,
            "band_estimate": b_est, "band_model_period_s": t_model, "steps": steps,
            "verified_periods_s": {int(k): float(v) for k, v in sorted(verified.items())},
            "start_delay_s": starts[first_verify],
            "band_moves": [{"band": b, "fine": f, "period_s": t} for b, f, t in moves],
            "runs": runs}
    return codes, info


def dco_pushing(codes: Codes, t_band=None, name="blocks_supply"):
    """The DCO's supply pushing at the lock code (band, fine, dsm off): two short runs side by
    side, the code held from the start at vdd - SUPPLY_STEP_V and at vdd + SUPPLY_STEP_V (the
    corner's supply; which supplies move: asrota_bench.supply), each with the start-up of
    _dco_run (6 periods after en), 2 periods of guard and 3 measured on q1..q7, as dco_steps'
    band runs.  Both runs have the same timing, so the slow settling of the switch nodes after
    the ring's start (dco_steps) is the same in both and drops out of the difference.
    t_band(b): the expected period of band b (sizes the holds), else the code's period.
    Returns pushing_per_v (asrota_bench.supply.pushing_per_v: df/f per volt, centred), the two
    supplies and frequencies and the runs' names.  A run that fails or leaves no wave fails."""
    from . import supply
    vdd = float(spice.corner()["vdd"])
    v_lo, v_hi = supply.supply_points(vdd)
    tb = codes.period if t_band is None else t_band(codes.band)
    names = [f"{name}_lo", f"{name}_hi"]
    tasks = [lambda n=n, v=v: _dco_run(n, [Window("hold", codes.band, codes.fine, 0, tb,
                                                  guard=2.0, meas=3.0)], vdd=v)
             for n, v in zip(names, (v_lo, v_hi))]
    res = spice.run_many(tasks, workers=2)
    f_lo, f_hi = (1.0 / r[0][0] for r in res)
    return {"pushing_per_v": supply.pushing_per_v(f_lo, f_hi, v_lo, v_hi),
            "v_lo": v_lo, "v_hi": v_hi, "f_lo_hz": f_lo, "f_hi_hz": f_hi,
            "band": codes.band, "fine": codes.fine, "runs": names}


# ------------------------------------------------------------------------------------------
# the lock code alone (benches that need no steps)

LOCK_CAL_BANDS = (0, 64, 127)   # calibration run of find_lock_code, at fine FINE_MID: each
                                # band a superset of the one before (units only turn on)
FINE_MID = 16
FINE_PROBE = 8        # the fine slope: one window at fine FINE_MID + FINE_PROBE after FINE_MID
MAX_PROBE_RUNS = 4    # probe runs at most (find_lock_code), after the calibration run
MAX_LOCK_VERIFY = 3   # verifying runs at most (find_lock_code): at most 8 runs in all


def turns_units_on(codes) -> bool:
    """True when every change in the sequence of codes [(band, fine)] only turns units on: each
    band holds every band bit of the one before (a bitwise superset) and each fine code is at
    least the one before.  A unit switched off inside a run settles through its divider (up to
    2.3 ns at ss: circuits/dco_stage.sp), so the probe runs switch units on only."""
    for (b0, f0), (b1, f1) in zip(codes, codes[1:]):
        if (b1 & b0) != b0 or f1 < f0:
            return False
    return True


def on_chains(bands) -> list[list[int]]:
    """Split distinct bands into few sequences in each of which every band is a bitwise
    superset of the one before (so one run can hold a sequence, turning units on only):
    greedy, in order of the number of bits set, each band after the last band of the first
    sequence it is a superset of, else a sequence of its own."""
    chains: list[list[int]] = []
    for b in sorted(set(bands), key=lambda b: (bin(b).count("1"), b)):
        for c in chains:
            if (b & c[-1]) == c[-1]:
                c.append(b)
                break
        else:
            chains.append([b])
    return chains


def crossing_pairs(points, t_target):
    """points {band: period}: the pairs of bands next to each other in band order whose periods
    enclose t_target (one at or below it, the other at or above), as (lower band, higher band).
    Periods need not rise with the band: a pair whose period falls across a carry encloses the
    target too."""
    bs = sorted(points)
    return [(a, b) for a, b in zip(bs, bs[1:])
            if min(points[a], points[b]) <= t_target <= max(points[a], points[b])]


def band_estimate(t_target, points, lo, hi, shape):
    """The band (a real number in [lo, hi]) at which t_target is expected: the shape's curve
    (shape(b): a smooth period against band, the calibration's quadratic) through the measured
    periods at lo and hi, its offset from them interpolated linearly between the two, solved
    by bisection (the curve meets t_target between lo and hi, whose periods enclose it)."""
    if not (hi > lo and min(points[lo], points[hi]) <= t_target <= max(points[lo], points[hi])):
        raise MeasureError(f"bands {lo} and {hi} do not enclose the target")
    off_lo, off_hi = points[lo] - shape(lo), points[hi] - shape(hi)

    def m(b):
        return shape(b) + off_lo + (off_hi - off_lo) * (b - lo) / (hi - lo)

    rising = points[hi] >= points[lo]
    a, b = float(lo), float(hi)
    for _ in range(60):
        c = 0.5 * (a + b)
        if (m(c) < t_target) == rising:
            a = c
        else:
            b = c
    return 0.5 * (a + b)


def probe_bands(x, lo, hi, measured):
    """The bands a probe round measures for the estimate x in the bracket [lo, hi]: the two
    next to each other that enclose x, less those measured already."""
    f = min(max(int(math.floor(x)), lo), hi - 1)
    return [b for b in (f, f + 1) if b not in measured]


def _sequential(tasks):
    return [t() for t in tasks]


def lock_code_search(t_target, run, parallel=_sequential, max_probe_runs=MAX_PROBE_RUNS,
                     max_verify=MAX_LOCK_VERIFY):
    """The band and fine code nearest the target period (pure: the runs come from `run`;
    tested on synthetic period tables).

    run(tag, codes, settle): one run through the codes [(band, fine)] in order, returning one
    period for each; settle False: a probe (2 periods of guard and 3 measured a code); True:
    find_codes' verifying run (2 periods of guard and 4 measured a code, the first code held
    VERIFY_SETTLE_S longer).  Every run's codes only turn units on (turns_units_on).
    parallel(tasks): the callables' results, the runs made side by side.
      1. calibration: one run, bands LOCK_CAL_BANDS at fine FINE_MID; fails when the target is
         outside band 0 .. band 127 there.  The quadratic through the three is the curve's
         shape for the estimates.
      2. probes: of the pairs of measured bands next to each other in band order whose
         periods enclose the target (crossing_pairs: a pair whose period falls across a carry
         counts as it is measured), the narrowest; band_estimate puts the target inside it; a
         round measures the two adjacent bands that enclose the estimate (probe_bands), in as
         few runs as on_chains allows (one, or two side by side across a carry).  The first
         round adds a window at fine FINE_MID + FINE_PROBE to the run that ends nearest the
         estimate: the fine slope.  Until two adjacent bands enclose the target; fails when
         that would take more than max_probe_runs runs.
      3. the band: of those adjacent bands, the one whose period is nearest the target (the
         lower on a tie, as band_model_search; the next when its code falls outside 0..NF);
         its fine code FINE_MID + round((target - band's period) / slope), then fine_search
         (find_codes' verifying runs and "nearest is an end" rule, at most max_verify runs).
    Fails when no band's fine code is inside 0..NF or the slope is not positive.
    Returns (band, fine, period at the code, info dict)."""
    def make(tag, codes, settle):
        if not codes or not turns_units_on(codes):
            raise MeasureError(f"run {tag}: its codes {codes} would switch a unit off")
        p = list(run(tag, codes, settle))
        if len(p) != len(codes) or not all(np.isfinite(x) and x > 0 for x in p):
            raise MeasureError(f"run {tag}: {len(p)} periods for {len(codes)} codes, or one "
                               "is not a positive number")
        return p

    periods = make("cal", [(b, FINE_MID) for b in LOCK_CAL_BANDS], False)
    points = dict(zip(LOCK_CAL_BANDS, periods))
    if not points[0] <= t_target <= points[127]:
        raise MeasureError(f"target period {t_target * 1e12:.2f} ps is outside band 0 "
                           f"({points[0] * 1e12:.2f} ps) to band 127 ({points[127] * 1e12:.2f} "
                           f"ps) at fine {FINE_MID}")
    quad = np.polyfit(LOCK_CAL_BANDS, periods, 2)

    def shape(b):
        return float(np.polyval(quad, b))

    dtf, fine_at = None, None
    probe_runs, estimates = 0, []
    while True:
        pairs = crossing_pairs(points, t_target)
        if not pairs:
            raise MeasureError("no two bands measured enclose the target")
        adjacent = [q for q in pairs if q[1] - q[0] == 1]
        if adjacent:
            break
        lo, hi = min(pairs, key=lambda q: q[1] - q[0])
        x = band_estimate(t_target, points, lo, hi, shape)
        estimates.append(x)
        want = probe_bands(x, lo, hi, points)
        if not want:
            raise MeasureError(f"no band left to probe between {lo} and {hi}")
        chains = on_chains(want)
        if probe_runs + len(chains) > max_probe_runs:
            raise MeasureError(f"the band search did not converge in {max_probe_runs} probe "
                               f"runs (bands {lo} to {hi} enclose the target)")
        codes = [[(b, FINE_MID) for b in c] for c in chains]
        if dtf is None:
            near = min(range(len(chains)), key=lambda i: (abs(chains[i][-1] - x), i))
            fine_at = chains[near][-1]
            codes[near].append((fine_at, FINE_MID + FINE_PROBE))
        tags = [f"probe{probe_runs + i}" for i in range(len(codes))]
        probe_runs += len(codes)
        results = parallel([lambda t=t, c=c: make(t, c, False) for t, c in zip(tags, codes)])
        for c, p in zip(codes, results):
            for (b, f), per in zip(c, p):
                if f == FINE_MID:
                    points[b] = per
                else:
                    dtf = (per - points[b]) / FINE_PROBE
    if dtf is None or not dtf > 0:
        raise MeasureError(f"the fine slope ({dtf}) is not a positive measured step")
    # the band nearest the target at FINE_MID of the ends of the adjacent enclosing pairs (the
    # lower on a tie, as band_model_search); the next when its fine code is out of range
    ends = sorted({b for q in adjacent for b in q},
                  key=lambda b: (abs(points[b] - t_target), b))
    fines = {b: FINE_MID + int(round((t_target - points[b]) / dtf)) for b in ends}
    band = next((b for b in ends if 0 <= fines[b] <= NF), None)
    if band is None:
        raise MeasureError(f"bands {ends} need fine codes {[fines[b] for b in ends]} for "
                           f"{1e-9 / t_target:.4f} GHz: outside 0..{NF}")
    verify_runs = []

    def verify(codes_f, attempt):
        verify_runs.append(attempt)
        return make(f"verify{attempt}", [(band, f) for f in codes_f], True)

    fine, verified = fine_search(t_target, fines[band], dtf, verify, max_verify, band)
    info = {"band_periods_s": {int(b): float(v) for b, v in sorted(points.items())},
            "pairs": [tuple(int(v) for v in q) for q in adjacent],
            "band_estimates": [float(x) for x in estimates],
            "fine_slope_s": float(dtf), "fine_slope_band": int(fine_at),
            "fine_estimate": int(fines[band]),
            "verified_periods_s": {int(k): float(v) for k, v in sorted(verified.items())},
            "probe_runs": probe_runs, "verify_runs": len(verify_runs)}
    return band, fine, verified[fine], info


def find_lock_code(target_hz: float = TARGET_HZ, name="lock"):
    """The band and fine code nearest target_hz at this corner, by lock_code_search on this
    corner's DCO runs (_dco_run: the DCO core with its loads as in the loop), for benches that
    need the code alone and none of the steps (find_codes makes those for the model).  The
    calibration run's holds come from the prior (prior_period), the probes' and the verifying
    runs' from the straight line between the calibrated ends with 5 % added (find_codes'
    t_band), so its verifying runs are find_codes' windows.  Two runs side by side.
    Returns (Codes, info dict of lock_code_search with the runs' names).

    Measured against find_codes, both through bench divider's code search alone (a
    design-run mode of the bench, `signoff sim signoff/asrota.toml divider --corner C` stopped
    after the codes, since removed from the bench; schematic, 2026-12-20 14:55 to 15:17 UTC, a
    corner at a time on the shared 8-core machine; runs, time points, iterations and CPU
    seconds summed from each run's deck.cpu.json; the code, its period from the verifying run):
      corner          find_codes                        find_lock_code
      tt_0p70_25c     12, 15175, 63752, 257.3 s         3, 5716, 23966, 73.8 s
                      band 48 fine 20, 249.9205 ps      band 48 fine 20, 249.9202 ps
      ss_0p665_100c   12, 16124, 63551, 260.2 s         5, 9175, 36183, 132.2 s
                      band 15 fine 21, 250.1241 ps      band 16 fine 14, 250.0820 ps
      ff_0p735_0c     12, 14732, 69031, 271.7 s         3, 5311, 25309, 95.2 s
                      band 96 fine 22, 250.0130 ps      band 96 fine 22, 250.0129 ps
    At ss band 16 is the nearer at fine 16 (250.68 ps against band 15's 248.82, probe
    periods); find_codes' model, additive from the steps around band 14, put band 16 at
    253.29 ps (a carry of 4.47 ps from band 15 where the probes measured 1.86).  There the
    probe's period of band 16 was 0.046 ps (0.17 fine unit) above the verified ring's (a
    probe is read 2 to 4 ns after the start, a verifying run after the 6 ns hold), its fine
    estimate 13 fell on the far side of the rounding and the nearest verified, 14, was an end:
    a second verifying run (runs 4 and 5).  The calibration run costs 1228 to 2275 points
    (its holds are the prior's), the probe runs 1338 to 1727 in all, a verifying run 2391 to
    2767."""
    proc = spice.corner()["process"]
    ends = {}
    runs = []

    def t_band(b):
        return 1.05 * (ends[0] + (ends[127] - ends[0]) * b / 127.0)

    def run(tag, codes, settle):
        if tag == "cal":
            wins = [Window(f"b{b}", b, f, 0, prior_period(b, proc), guard=2.0, meas=3.0)
                    for b, f in codes]
        elif settle:
            if len({b for b, _ in codes}) != 1:
                raise MeasureError(f"verifying run {tag}: more than one band in {codes}")
            wins = verify_windows(codes[0][0], [f for _, f in codes], t_band)
        else:
            wins = [Window(f"b{b}f{f}", b, f, 0, t_band(b), guard=2.0, meas=3.0)
                    for b, f in codes]
        p, _, _ = _dco_run(f"{name}_{tag}", wins)
        runs.append(f"{name}_{tag}")
        if tag == "cal":
            ends.update({codes[0][0]: p[0], codes[-1][0]: p[-1]})
        return p

    band, fine, period, info = lock_code_search(
        1.0 / target_hz, run, parallel=lambda tasks: spice.run_many(tasks, workers=2))
    info["runs"] = list(runs)
    return Codes(band, fine, period, 1.0 / period, list(runs)), info


# ------------------------------------------------------------------------------------------
# detector, measured in the loop's drive

T_REF_EDGE = 30e-12   # reference source edges into refbuf, 0 to 100 % (as benches/loop.py)
T_CK = T_REF / N_DIV  # the DCO period at lock: div16's clock
T_CK_EDGE = 30e-12    # clock source edges into the phase buffer, 0 to 100 % (a ring node's)
R_RSTB = 2e3          # div16's reset from the logic: its output resistance (ohm, times rscale)
T_DECIDE = 1.9e-9     # the decision is read this long after ref's rising edge at the pins: the
                      # logic takes it on ref's falling edge, 2 ns after the rising one
T_HIGH = T_REF / 2    # a test's reference pulse: high for half a period, as in the loop
T_SET_UP = 1.4e-9     # up-setting pulse: rises this long before the test's fb edge (fb low)
T_SET_DOWN = 0.7e-9   # down-setting pulse: rises this long after the fb edge of the period
                      # before the test's (fb high)
T_SET_W = 0.5e-9      # setting pulses: high this long (the SR latch takes them in tens of ps)
# fb's first rise after div16's release, estimated: the 8th q0 rising edge of the clock that
# starts at T_EN, then the phase buffer and div16's ripple (docs/div16.md: 162 / 242 / 116 ps
# at tt / ss / ff); only the first bracket uses it, the later runs take the measured edges
DIV_PRIOR = {"tt": 175e-12, "ss": 260e-12, "ff": 127e-12}
D_REF_EST = 40e-12    # reference source edge (0 %) to ref at vdd/2 on the pins, estimated
LO_DT, HI_DT = -30e-12, 45e-12   # the first run's tests: dt at the pins (estimated), after
                                 # down at LO_DT and after up at HI_DT
FLIP_GUESS_DT = 0.0   # the search's first guess of each flip: dt = 0 at the pins, placed on the
                      # first run's measured edges (the flips lie within 1 ps of it at every
                      # corner: -0.49 / -0.81 ps after down / up at tt, docs/ci_cost.md)
FLIP_STEP = 1e-12     # the search's first step away from the guess, doubled while it does not
                      # cross the flip
FLIP_RESOLUTION = 40e-15   # a flip's bracket ends this narrow (a 1 ps bracket halved five
                           # times: 31 fs; the bisection before it ended at 37 fs)
MAX_FLIP_RUNS = 16    # search runs at most (a 1 ps start needs 7)
DET_EXTRA = ("xrb.rb", "xpd.d1_1", "xpd.g1", "xpd.d2_1", "xpd.g2")   # edge-path nodes
META_PROBES = (3e-13, 1e-13)   # |dt - flip| probed for the metastable window (each probe costs
                               # one to two 4 ns periods of div16; finer ones: sizing/size_bbpd.py)


def _sq_pwl(edge_times, t_edge, start_low=True) -> str:
    pts = ["0", "0" if start_low else "{vdd}"]
    low = start_low
    for t in edge_times:
        a, b = ("0", "{vdd}") if low else ("{vdd}", "0")
        pts += [f"{t:.6g}", a, f"{t + t_edge:.6g}", b]
        low = not low
    return "PWL(" + " ".join(pts) + ")"


def fb_rise_estimate(k, process):
    """fb's k-th rising edge at the pins after div16's release (k = 0 the first), estimated."""
    return T_EN + T_CK / 2 + (FIRST_FB_EDGE - 1) * T_CK + DIV_PRIOR.get(process, 260e-12) \
        + k * T_REF


def fb_rise(k, measured=None, process="tt"):
    """fb's k-th rise: the measured one when given (a list from an earlier run of the same
    clock), beyond its end the last measured one plus whole reference periods (div16 divides
    an exact 4 GHz clock by 16), else the estimate."""
    if measured is not None and len(measured):
        if k < len(measured):
            return float(measured[k])
        return float(measured[-1]) + (k - len(measured) + 1) * T_REF
    return fb_rise_estimate(k, process)


def det_schedule(tests, fb_times):
    """tests: [(prior_up, x)], x = fb's rise at the pins minus the reference source's rising
    edge (0 %) of the test; fb_times(k): fb's k-th rise.  Places each test on a period of
    div16's fb, in order: a test with prior up = 1 takes one period (its setting pulse in the
    low half of fb before its edge), one with prior up = 0 two (its setting pulse in the high
    half of fb one period before: fb is high only while the test before it still evaluates).
    Returns (ref source edges, alternately rising and falling, [period of each test],
    [reference source rising edge of each test], t_stop: T_DECIDE after the last test's
    edge at the pins plus a margin)."""
    if not tests:
        raise MeasureError("no tests to place")
    edges_, periods_, t_tests = [], [], []
    k = 0
    for prior_up, x in tests:
        if abs(x) > 0.4e-9:
            raise MeasureError(f"test offset {x * 1e12:.0f} ps is not within 0.4 ns of fb")
        if prior_up:
            t_set = fb_times(k) - T_SET_UP
        else:
            t_set = fb_times(k) + T_SET_DOWN
            k += 1
        t_ref = fb_times(k) - x
        edges_ += [t_set, t_set + T_SET_W, t_ref, t_ref + T_HIGH]
        periods_.append(k)
        t_tests.append(t_ref)
        k += 1
    if edges_[0] <= T_RSTB + T_EDGE:
        raise MeasureError("the first setting pulse comes before div16's release")
    if np.any(np.diff(edges_) <= 0):
        raise MeasureError("the reference pulses overlap")
    t_stop = t_tests[-1] + D_REF_EST + T_DECIDE + 0.08e-9
    return edges_, periods_, t_tests, t_stop


def detector_deck(tests, t_step=2e-12, out="det.txt", fb_measured=None, bbpd=None) -> str:
    """The bbpd in the loop's drive (benches/loop.py), tests [(prior_up, x)] placed on div16's
    fb periods by det_schedule (fb_measured: fb's rises from an earlier run of this clock, else
    estimated).  bbpd: a candidate cell's text in place of the netlist's (sizing scripts).

    Bench: the reference from a PWL source with 30 ps edges through 1 kOhm * rscale (and a
    wire) into refbuf, whose output `ref` carries the bbpd, 2x wire and the logic's clock pin
    (0.5 fF); fb and fbb from the real div16, clocked on q0 by the phase buffer (phbuf) from a
    4 GHz PWL source with 30 ps edges through 1 kOhm * rscale (a ring node's edges), q0 with
    its 4x wire; div16's reset from a PWL source through 2 kOhm * rscale (the logic's output)
    released at T_RSTB while q0 is parked high, the clock running from T_EN, its first
    transition a fall, as in the loop's aligned start; fb and fbb each with 2x wire into the
    bbpd; up into the logic's pin (0.5 fF) plus a wire, upb a wire, as in the loop.  One
    supply.  Not here: the phase multiplexer, outbuf and phdiv on q0 (they load q0, which only
    moves fb's edge in time, not its shape at the bbpd)."""
    process = spice.corner()["process"]
    fbt = (lambda k: fb_rise(k, fb_measured, process))
    ref_e, _, _, t_stop = det_schedule(tests, fbt)
    n_ck = int(math.ceil((t_stop - T_EN) / (T_CK / 2))) + 1
    ck_e = [T_EN + j * T_CK / 2 for j in range(n_ck)]
    netlist = spice.leaf_netlist_text()
    if bbpd is not None:
        netlist = re.sub(r"^\.subckt bbpd .*?^\.ends[^\n]*\n", lambda _: bbpd, netlist,
                         count=1, flags=re.M | re.S)
        if bbpd not in netlist:
            raise MeasureError("no bbpd subcircuit in the netlist to replace")
    L = ["* Asrota block measurement: bbpd in the loop's drive, refbuf on ref and div16 on "
         "fb/fbb (made by benches/asrota_bench/blocks.py)",
         # nominal run: parallel instances merged (exact, spice.merge_parallel)
         spice.header_text(), spice.merge_parallel(netlist),
         "Vdd vdd 0 {vdd}", "Vss vss 0 0",
         f"Vref refs 0 {_sq_pwl(ref_e, T_REF_EDGE)}",
         f"Rref refs refin {{{R_SRC:g}*rscale}}", "Cw_refin refin vss {wires*cwire*cscale}",
         "Xrb refin ref vdd vss refbuf", "Cw_ref ref vss {2*wires*cwire*cscale}",
         "Cpin_ref ref vss {0.5f*cscale}",
         # the clock: q0 parked high (phase buffer input low), then 4 GHz, first a fall
         f"Vck cks 0 {_sq_pwl(ck_e, T_CK_EDGE)}",
         f"Rck cks ckin {{{R_SRC:g}*rscale}}", "Cw_ckin ckin vss {wires*cwire*cscale}",
         "Xpb ckin q0 vdd vss phbuf", "Cw_q0 q0 vss {4*wires*cwire*cscale}",
         f"Vrstb rsts 0 PWL(0 0 {T_RSTB:.6g} 0 {T_RSTB + T_EDGE:.6g} {{vdd}})",
         f"Rrstb rsts div_rstb {{{R_RSTB:g}*rscale}}", "Cw_rstb div_rstb vss {wires*cwire*cscale}",
         "Xdiv q0 div_rstb fb fbb vdd vss div16",
         "Cw_fb fb vss {2*wires*cwire*cscale}", "Cw_fbb fbb vss {2*wires*cwire*cscale}",
         "Cpin_fb fb vss {0.5f*cscale}",          # the logic's fb pin, as in the loop
         "Cdum_fbb fbb vss {0.5f*cscale}",        # its dummy on fbb, as in the loop
         "Xpd ref fb fbb up upb vdd vss bbpd",
         "Cpin_up up vss {0.5f*cscale}", "Cw_up up vss {wires*cwire*cscale}",
         "Cw_upb upb vss {wires*cwire*cscale}",
         ".ic v(up)={vdd/2}",
         spice.TRAN_OPTIONS,
         ".control", "set wr_singlescale",
         "save ref fb fbb up upb xpd.om xpd.op " + " ".join(DET_EXTRA),
         f"tran {t_step:.4g} {t_stop:.6g} 0 {t_step:.4g}",
         f"wrdata {out} v(ref) v(fb) v(fbb) v(up) v(upb) v(xpd.om) v(xpd.op) "
         + " ".join(f"v({n})" for n in DET_EXTRA), "rusage all",
         "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def decision_at(t, up, upb, vdd, t_sample):
    """The latch's decision at t_sample: True (up) or False when one output is below 0.2 vdd
    and the other above 0.8 vdd, else None (no valid decision)."""
    t = np.asarray(t, float)
    if not t[0] <= t_sample <= t[-1]:
        raise MeasureError("the sampling instant lies outside the simulated time")
    a = float(np.interp(t_sample, t, up))
    b = float(np.interp(t_sample, t, upb))
    if min(a, b) < 0.2 * vdd and max(a, b) > 0.8 * vdd:
        return a > b
    return None


def resolve_time(t, up, upb, vdd, t_edge, t_end):
    """First time after t_edge at which |up - upb| exceeds 0.6 vdd, minus t_edge; None if it
    doesn't before t_end."""
    t = np.asarray(t, float)
    sel = (t > t_edge) & (t <= t_end)
    d = np.abs(np.asarray(up)[sel] - np.asarray(upb)[sel])
    idx = np.nonzero(d > 0.6 * vdd)[0]
    return None if idx.size == 0 else float(t[sel][idx[0]] - t_edge)


def flip_bracket(points):
    """points [(dt, decision)]: decision True (up: fb late) or False, in any order.  Returns
    (largest dt read False, smallest dt read True).  Fails when a decision is missing (None),
    a side is missing, or the decisions are not monotone in dt (a False above a True)."""
    pts = sorted(points, key=lambda p: p[0])
    if any(d is None for _, d in pts):
        raise MeasureError("a decision is not valid: can't bracket the flip")
    lows = [x for x, d in pts if d is False]
    highs = [x for x, d in pts if d is True]
    if not lows or not highs:
        raise MeasureError("the decisions do not change sign over the points")
    if max(lows) >= min(highs):
        raise MeasureError("the decisions are not monotone in dt")
    return max(lows), min(highs)


def _one(found, what, i):
    if found.size != 1:
        raise MeasureError(f"test {i}: {found.size} {what} where one was due")
    return float(found[0])


def _analyse_tests(w, t_tests, vdd):
    """Per test (its reference source edge in t_tests): a dict of the decision T_DECIDE after
    ref's rise at the pins, dt (fb rising through vdd/2 minus ref rising through vdd/2, both
    at the pins: the loop bench's detector error), dt_cross (fb crossing fbb minus ref: the
    earlier block definition), x (fb's rise minus the reference source edge: the bisection's
    coordinate), t_fb (fb's rise), the StrongARM's resolve time (om and op split by 0.6 vdd)
    and clock-to-up (ref at vdd/2 to up through vdd/2 either way, None when up did not
    cross)."""
    t = w["time"]
    ref_r = edges(t, w["ref"], vdd / 2, True)
    fb_r = edges(t, w["fb"], vdd / 2, True)
    cross = edges(t, w["fb"] - w["fbb"], 0.0, True)
    up_r = edges(t, w["up"], vdd / 2, True)
    up_f = edges(t, w["up"], vdd / 2, False)
    out = []
    for i, t_src in enumerate(t_tests):
        tr = _one(ref_r[(ref_r > t_src) & (ref_r < t_src + 0.2e-9)], "reference edges", i)
        tf = _one(fb_r[np.abs(fb_r - tr) < 0.5e-9], "fb rises near ref", i)
        tc = _one(cross[np.abs(cross - tr) < 0.5e-9], "fb/fbb crossings near ref", i)
        dec = decision_at(t, w["up"], w["upb"], vdd, tr + T_DECIDE)
        sw = [e for e in np.concatenate([up_r, up_f]) if tr < e <= tr + T_DECIDE]
        out.append({"decision": dec, "dt": tf - tr, "dt_cross": tc - tr, "x": tf - t_src,
                    "t_fb": tf, "ref_src_to_pin": tr - t_src,
                    "resolve": resolve_time(t, w["om"], w["op"], vdd, tr, tr + T_DECIDE),
                    "clk_to_up": (max(sw) - tr) if sw else None})
    return out


def _det_run(name, tests, fb_measured=None, bbpd=None):
    """One detector run: (per-test results of _analyse_tests, slews of the edge-path nodes at
    the first test, fb's rises at the pins over the run)."""
    fbt = (lambda k: fb_rise(k, fb_measured, spice.corner()["process"]))
    _, _, t_tests, _ = det_schedule(tests, fbt)
    try:
        folder = _run(detector_deck(tests, fb_measured=fb_measured, bbpd=bbpd), name,
                      ["det.txt"])
    except spice.SimError as err:
        if "Timestep too small" not in str(err):
            raise
        # a step-size failure at a source breakpoint, seen with a 2 ps maximum step; the same
        # deck runs with 1 ps (as in docs/failures/bbpd-timestep.md)
        folder = _run(detector_deck(tests, t_step=1e-12, fb_measured=fb_measured, bbpd=bbpd),
                      name, ["det.txt"])
    w = spice.read_wrdata(folder / "det.txt", ["ref", "fb", "fbb", "up", "upb", "om", "op"]
                          + list(DET_EXTRA))
    vdd = float(spice.corner()["vdd"])
    res = _analyse_tests(w, t_tests, vdd)
    # slews of the edge-path nodes at the first test's edges (for the edge-noise estimate)
    t_near = res[0]["t_fb"]
    slews = {st: slew_at(w["time"], w[node], vdd, rising, t_near)
             for st, (node, rising) in EDGE_NODES.items()}
    fb_all = edges(w["time"], w["fb"], vdd / 2, True)
    return res, slews, [float(v) for v in fb_all]


def sigmoid_fit(dt, p_up):
    """Fit P(up) = Phi((dt - offset) / width) to fractions of up decisions p_up at input time
    differences dt (any order): probit regression on the points strictly between 0 and 1,
    with the points at 0 and 1 bounding it.  Returns (offset, width).  Fails on fewer than two
    interior points, fractions outside [0, 1], a fraction that falls with dt, or NaN."""
    from statistics import NormalDist
    x = np.asarray(dt, float)
    p = np.asarray(p_up, float)
    if x.shape != p.shape or x.size < 2:
        raise MeasureError("one fraction per dt, at least two")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(p))):
        raise MeasureError("dt or fraction holds NaN")
    if np.any(p < 0) or np.any(p > 1):
        raise MeasureError("a fraction of up decisions is outside [0, 1]")
    o = np.argsort(x)
    x, p = x[o], p[o]
    if np.any(np.diff(p) < -1e-9):
        raise MeasureError("the fraction of up decisions falls as fb gets later")
    inner = (p > 1e-6) & (p < 1 - 1e-6)
    if inner.sum() < 2:
        raise MeasureError("fewer than two points between all-down and all-up")
    z = np.array([NormalDist().inv_cdf(v) for v in p[inner]])
    slope, icpt = np.polyfit(x[inner], z, 1)
    if not slope > 0:
        raise MeasureError("no rising sigmoid in the points")
    return float(-icpt / slope), float(1.0 / slope)


def next_flip_test(points, guess, step=FLIP_STEP, resolution=FLIP_RESOLUTION):
    """The next x to test in one prior's search for its flip point, or None when the search is
    done.  points: [(x, decision)] tested so far (True: up, fb late; False; None: no valid
    decision, which ends the search at that point).  A bracketing search from a guess:
      - the guess, while it is untested and inside the bracket (lo, hi): lo the largest x read
        False, hi the smallest read True, either missing (unbounded) before a point is on that
        side;
      - else from the end e of the bracket nearest the guess toward the other end o: a step
        w = step * 2^j (j the points tested on e's side between the guess and e, less one),
        at most half the way to o (so a bisection once the bracket is narrower than 2 w);
      - done when hi - lo <= resolution, or a point read None.
    Fails (MeasureError) when the decisions are not monotone in x (a False at or above a True)
    or there is no point yet."""
    if not points:
        raise MeasureError("no tested point to search from")
    if any(d is None for _, d in points):
        return None
    lows = [x for x, d in points if d is False]
    highs = [x for x, d in points if d is True]
    lo = max(lows) if lows else -math.inf
    hi = min(highs) if highs else math.inf
    if lo >= hi:
        raise MeasureError("the decisions are not monotone in dt")
    if hi - lo <= resolution:
        return None
    tested = {x for x, _ in points}
    if guess not in tested and lo < guess < hi:
        return float(guess)
    ends = [v for v in (lo, hi) if math.isfinite(v)]
    e = min(ends, key=lambda v: abs(v - guess))
    o = hi if e == lo else lo
    side = e == hi                       # the decision on e's side
    a, b = sorted((guess, e))
    j = sum(1 for x, d in points if d is side and a <= x <= b) - 1
    w = step * 2.0 ** max(j, 0)
    direction = 1.0 if o > e else -1.0
    if math.isfinite(o):
        w = min(w, 0.5 * abs(o - e))
    return float(e + direction * w)


def detector(name="blocks_det", bbpd=None, want_probes=True):
    """The bbpd's flip points at this corner in the loop's drive (detector_deck: refbuf on ref,
    the real div16 on fb and fbb), for both prior latch states, by a bracketing search: one run
    on fb's estimated edges tests after down at LO_DT and after up at HI_DT (dt at the pins) and
    measures fb's edges and the reference path's delay; then each run tests, for each prior
    whose bracket is still wider than FLIP_RESOLUTION, the point next_flip_test gives: first
    the guess dt = FLIP_GUESS_DT on the measured edges, then steps of FLIP_STEP away from it,
    doubled until one crosses the flip, then the bracket's midpoint (at most MAX_FLIP_RUNS
    runs).  A point with no valid decision 1.9 ns after the edge lies in the metastable window
    and ends that prior's search as its flip point.  dt is the loop bench's detector error
    (benches/asrota_bench/loop_measure.py detector_errors): fb rising through vdd/2 minus ref
    rising through vdd/2, both at the bbpd's pins.  The search's coordinate is x, fb's rise
    minus the reference source edge, each run placing the reference on fb's edges measured in
    the first run (dt = x minus the reference path's delay, to about 20 fs of time-step noise).
    Then, unless want_probes is False (bench loop, whose model runs are noiseless and read no
    window), one run probes each flip at +-0.3 and 0.1 ps in x for a valid decision
    T_DECIDE (1.9 ns) after the edge, where the logic takes it.  The first run also gives the
    slews of the edge-path nodes (for edge_noise).

    The search before this one bisected a 75 ps bracket in eleven runs (37 fs) after a first
    run of four tests; at tt_0p70_25c it found the same flips within its resolution
    (docs/ci_cost.md) in 7 runs after a first run of two tests.

    Returns flip_after_down_s, flip_after_up_s (dt at the pins at which the decision flips
    with the latch previously at up = 0 / up = 1), offset_s (their mean: the detector decides
    half up there when its previous decision is equally likely either way), hysteresis_s
    (after down minus after up), the same flips in the earlier definition (fb crossing fbb
    minus ref: flip_after_down_cross_s, flip_after_up_cross_s), fb_fbb_skew_s (fb/fbb crossing
    minus fb's mid-swing, median over the tests), meta_window_s (the largest probed |dt - flip|
    whose decision 1.9 ns after the edge is missing or wrong; 0 when every probe and every
    bisection point decided: then the window is below the smallest probe, 0.1 ps; that probe
    when only a bisection point failed), unresolved_window_s (the largest probed |dt - flip| at
    which the StrongARM's outputs om and op have not split by 0.6 vdd 1.9 ns after the edge,
    though the SR latch may already hold a decision; both None without probes),
    clk_to_up_rise_s / clk_to_up_fall_s (ref to up through vdd/2 at the first test that moved
    the latch up after a down, down after an up; None when none did), src_to_pin_s (dt minus
    x: minus the reference path's delay), the probes and the runs.

    Near the flip the StrongARM can sit for more than a nanosecond half-resolved, and its
    decision can reverse after the SR latch has taken it: the decision only counts as right
    when it is valid and on the right side at 1.9 ns, where the logic takes it
    (docs/failures/model-bench-bbpd-half-resolved.md).  The earlier version of this bench drove
    fb and fbb from PWL sources and took dt as fb crossing fbb, which does not see the loop's
    drive (docs/failures/bbpd-block-drive.md).  Cost: docs/ci_cost.md (8 to 9 runs one after
    the other, 7 to 8 without the probes)."""
    runs = []
    pts = {False: [], True: []}
    pin, cross = {False: {}, True: {}}, {False: {}, True: {}}
    s2p, skew, c2u = [], [], {}

    def take(tests, res):
        for (prior, x), r in zip(tests, res):
            pts[prior].append((x, r["decision"]))
            pin[prior][x] = r["dt"]
            cross[prior][x] = r["dt_cross"]
            s2p.append(r["dt"] - r["x"])
            skew.append(r["dt_cross"] - r["dt"])
            # clock-to-up: up rises where a test after a down reads up, falls where one after
            # an up reads down (the first such test of the search)
            if prior is False and r["decision"] is True:
                c2u.setdefault("rise", r["clk_to_up"])
            if prior is True and r["decision"] is False:
                c2u.setdefault("fall", r["clk_to_up"])

    # the first run, on fb's estimated edges: after down at LO_DT, after up at HI_DT (as the
    # first bracket's ends before); it measures fb's edges, on which every later run places
    # its tests, the reference path's delay and the edge-path slews
    tests = [(False, LO_DT + D_REF_EST), (True, HI_DT + D_REF_EST)]
    res, slews, fb_meas = _det_run(f"{name}_ends", tests, None, bbpd)
    runs.append(f"{name}_ends")
    take([(p, r["x"]) for (p, _), r in zip(tests, res)], res)
    guess = FLIP_GUESS_DT - float(np.median(s2p))       # x at dt = FLIP_GUESS_DT
    stopped = {False: None, True: None}
    for step in range(MAX_FLIP_RUNS + 1):
        tests = []
        for p in (False, True):
            x = next_flip_test(pts[p], guess)
            if x is not None:
                tests.append((p, x))
        if not tests:
            break
        if step == MAX_FLIP_RUNS:
            raise MeasureError(f"the flip search did not close in {MAX_FLIP_RUNS} runs")
        res, _, _ = _det_run(f"{name}_b{step:02d}", tests, fb_meas, bbpd)
        runs.append(f"{name}_b{step:02d}")
        take(tests, res)
    br = {}
    for p in (False, True):
        none = [x for x, d in pts[p] if d is None]
        if none:
            # no valid decision 1.9 ns after the edge: that point is the flip (the metastable
            # window), its bracket the search's last one around it
            x = none[0]
            lows = [v for v, d in pts[p] if d is False and v < x]
            highs = [v for v, d in pts[p] if d is True and v > x]
            stopped[p] = {"x_s": x, "bracket_s":
                          (min(highs) if highs else x) - (max(lows) if lows else x)}
            br[p] = [x, x]
        else:
            br[p] = list(flip_bracket(pts[p]))
    flips = {p: 0.5 * (pin[p][br[p][0]] + pin[p][br[p][1]]) for p in (False, True)}
    flips_c = {p: 0.5 * (cross[p][br[p][0]] + cross[p][br[p][1]]) for p in (False, True)}
    x_flip = {p: 0.5 * (br[p][0] + br[p][1]) for p in (False, True)}
    probes = [(p, x_flip[p] + s * d) for p in (False, True) for d in META_PROBES for s in (1, -1)]
    meta, unresolved, rtimes = 0.0, 0.0, []
    if not want_probes:
        # bench loop: its model runs are noiseless and read no detector window
        probes, res = [], []
        meta = unresolved = None
    else:
        res, _, _ = _det_run(f"{name}_meta", probes, fb_meas, bbpd)
        runs.append(f"{name}_meta")
    for (prior, x), r in zip(probes, res):
        d = x - x_flip[prior]
        dec = r["decision"]
        ok = dec is not None and dec == (d > 0)
        rtimes.append({"prior_up": prior, "dt_minus_flip_s": d, "decision": dec,
                       "right": ok, "resolve_s": r["resolve"], "clk_to_up_s": r["clk_to_up"]})
        if not ok:
            meta = max(meta, abs(d))
        if r["resolve"] is None:
            unresolved = max(unresolved, abs(d))
    if meta is not None and meta == 0.0 and any(v is not None for v in stopped.values()):
        # only the flip point itself had no valid decision: the window is narrower than the
        # smallest probe, which bounds it
        meta = min(META_PROBES)
    return {"flip_after_down_s": flips[False], "flip_after_up_s": flips[True],
            "offset_s": 0.5 * (flips[False] + flips[True]),
            "hysteresis_s": flips[False] - flips[True],
            "flip_after_down_cross_s": flips_c[False], "flip_after_up_cross_s": flips_c[True],
            "fb_fbb_skew_s": float(np.median(skew)),
            "resolution_s": max((br[p][1] - br[p][0]) if stopped[p] is None
                                else stopped[p]["bracket_s"] / 2 for p in (False, True)),
            "bisection_stopped": {str(k): v for k, v in stopped.items()},
            "src_to_pin_s": float(np.median(s2p)),
            "clk_to_up_rise_s": c2u.get("rise"), "clk_to_up_fall_s": c2u.get("fall"),
            "meta_window_s": meta, "unresolved_window_s": unresolved, "meta_probes": rtimes,
            "slews_v_s": slews, "fb_rises_s": fb_meas[:4],
            "runs": runs}


# ------------------------------------------------------------------------------------------
# DCO noise: impulse sensitivity function from charge kicks, device noise from .noise

N_KICK = 24          # kicks in the ISF transient
KICK_SPACING = 4     # periods between kicks
KICK_SKIP = 2.0      # periods after a kick whose edges are left out (amplitude transient)
KICK_Q = 0.1e-15     # charge of one kick (C): a triangle of 4 ps base into ring node p0
KICK_W = 4e-12
RING_NODES = 8       # noise sources of every ring node; the ring is symmetric, so each node's
                     # ISF is p0's shifted by a multiple of T/8 and its devices' noise the same
F_FLICKER = 1e6      # the flicker part K/f is read at 1 MHz (inside 10 kHz .. 125 MHz); the
                     # white part at the carrier, 1/T


def isf_phases(p0_rises, t_kicks):
    """Phase (0..1) of each kick centre in the cycle of ring node p0: the time since the last
    rising edge of p0 before it over that cycle's period.  Fails when a kick has no edge before
    and after it."""
    e = np.asarray(p0_rises, float)
    out = []
    for tk in t_kicks:
        i = np.searchsorted(e, tk) - 1
        if i < 0 or i + 1 >= e.size:
            raise MeasureError(f"kick at {tk:.4g} s has no p0 rising edge before and after it")
        out.append(float((tk - e[i]) / (e[i + 1] - e[i])))
    return np.array(out)


def kick_steps(edge_lists, t_kicks, period, skip=KICK_SKIP):
    """Edge-time steps left by kicks in one transient.  Every phase's rising edges e are fitted
    jointly by least squares as e = a_phase + n * T + c * (n / 100)^2 + sum over earlier kicks
    of delta_k (n: the edge's period index, T: the period, c: a slow drift), leaving out the
    edges less than `skip` periods after a kick (the amplitude transient).  Returns (delta_k
    for each kick in s, positive: later edges, fitted period T).  Fails on too few edges between
    two kicks or an edge missing."""
    tk = np.sort(np.asarray(t_kicks, float))
    if tk.size == 0:
        raise MeasureError("no kicks")
    if not period > 0:
        raise MeasureError("period must be positive")
    rows, ys = [], []
    nph = len(edge_lists)
    t_ref = None
    for e in edge_lists:
        e = np.asarray(e, float)
        if e.size:
            t_ref = e[0] if t_ref is None else min(t_ref, e[0])
    if t_ref is None:
        raise MeasureError("no edges")
    for k, e in enumerate(edge_lists):
        e = np.asarray(e, float)
        if e.size < 3:
            raise MeasureError(f"phase {k}: too few edges")
        d = np.diff(e)
        if np.any(d < 0.5 * period) or np.any(d > 1.5 * period):
            raise MeasureError(f"phase {k}: an edge is missing or doubled")
        n = np.round((e - e[0]) / period)
        if np.any(np.diff(n) != 1):
            raise MeasureError(f"phase {k}: an edge is missing or doubled")
        for x, ni in zip(e, n):
            since = x - tk[tk < x]
            if since.size and since.min() < skip * period:
                continue
            row = np.zeros(nph + 2 + tk.size)
            row[k] = 1.0
            row[nph] = ni
            row[nph + 1] = (ni / 100.0) ** 2
            row[nph + 2:] = (tk < x).astype(float)
            rows.append(row)
            ys.append(x - t_ref)
    A, y = np.array(rows), np.array(ys)
    counts = A[:, nph + 2:].sum(0)
    seg = -np.diff(np.concatenate([counts, [0]]))      # edges between kick k and k+1
    if np.any(seg < nph):
        raise MeasureError("too few edges between two kicks")
    sol, *_ = np.linalg.lstsq(A, y, rcond=None)
    return sol[nph + 2:], float(sol[nph])


def isf_from_steps(delta, period, q):
    """h = dphi/dq (rad/C) of each kick from its edge step delta (s, positive: later edges):
    a delay delta is a phase change -2 pi delta / T, for a kick of charge q."""
    d = np.asarray(delta, float)
    if not (period > 0 and q != 0) or not np.all(np.isfinite(d)):
        raise MeasureError("need a positive period, a non-zero charge and finite steps")
    return -2 * math.pi * d / (period * q)


NOISE_PARTS = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg",
               "_rs", "_thermal", "_shot")


def read_noise_raw(path):
    """Read an ASCII rawfile of a noise spectrum plot (ngspice `write` with filetype=ascii):
    returns (frequency array, {vector name: values}).  Fails on a missing file, a plot that
    is not a noise spectrum, or a point count that doesn't match."""
    path = Path(path)
    if not path.exists():
        raise spice.SimError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        if not any(ln.startswith("Plotname: Noise Spectral Density") for ln in lines[:8]):
            raise MeasureError(f"{path}: not a noise spectrum plot")
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        names = [lines[iv + 1 + i].split()[1] for i in range(nvar)]
        ix = lines.index("Values:")
        vals = []
        for ln in lines[ix + 1:]:
            parts = ln.split()
            if parts:
                vals.append(float(parts[-1]))
        data = np.array(vals).reshape(npts, nvar)
    except (StopIteration, ValueError, IndexError) as why:
        raise MeasureError(f"{path} can't be read as a noise rawfile: {why}") from None
    if names[0] != "frequency":
        raise MeasureError(f"{path}: the first vector is {names[0]}, not frequency")
    return data[:, 0], {n: data[:, i] for i, n in enumerate(names) if i > 0}


def device_noise(freq, vectors, f_white, f_flicker):
    """Per noise source (device) of a spectrum plot whose output is a current (A/sqrt(Hz) as
    V/sqrt(Hz) through 1 V/A): S_w, its density without the flicker part at f_white (A^2/Hz,
    log-log interpolation), and K = its flicker part at f_flicker times f_flicker (A^2).
    Sources are the vectors onoise_<kind>.<path> without a component suffix; their flicker
    part is the `_1overf` component (zero when there is none).  Fails when f_white or
    f_flicker is outside the spectrum or no source is found."""
    f = np.asarray(freq, float)
    if not (f[0] <= f_flicker <= f[-1] and f[0] <= f_white <= f[-1]):
        raise MeasureError("the white or flicker frequency is outside the noise spectrum")

    def at(v, x):
        v = np.maximum(np.asarray(v, float) ** 2, 1e-60)
        return float(np.exp(np.interp(np.log(x), np.log(f), np.log(v))))

    out = {}
    for name, v in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if name.endswith(NOISE_PARTS):
            continue
        fl = vectors.get(name + "_1overf")
        tot_w = at(v, f_white)
        fl_w = at(fl, f_white) if fl is not None else 0.0
        k = at(fl, f_flicker) * f_flicker if fl is not None else 0.0
        out[name.split(".", 1)[1] if "." in name else name] = (max(tot_w - fl_w, 0.0), k)
    if not out:
        raise MeasureError("no noise source in the spectrum")
    return out


def phase_noise_coefficients(h, s_white, k_flicker, n_nodes=RING_NODES):
    """Phase noise of a ring from its impulse sensitivity and its cyclostationary device noise,
    after the time-variant (impulse sensitivity function) phase-noise model of an oscillator:
    h(x) = dphi/dq (rad/C) of a node at phase x of the cycle; for each noise source d, S_w,d(x)
    (A^2/Hz) and K_d(x) (A^2, its flicker part K/f), the single-sided noise current densities
    into the node at the cycle's bias points, sampled at the same phases x (uniform over the
    cycle).  s_white and k_flicker: arrays (sources, phases), or one row.  Sources are
    independent: white noise adds its power at every phase; a source's flicker noise is one slow
    process modulated over the cycle, so it up-converts through mean(h sqrt(K_d)), and sources
    add as powers.  Each of the n_nodes nodes adds the same.
      L(f) = a_w / f^2 + a_f / f^3  (single-sideband, 1/Hz)
      a_w = n_nodes * sum_d mean(h^2 S_w,d) / (8 pi^2)
      a_f = n_nodes * sum_d mean(h sqrt(K_d))^2 / (8 pi^2)
    Returns (a_w in Hz, a_f in Hz^2)."""
    h = np.asarray(h, float)
    sw = np.atleast_2d(np.asarray(s_white, float))
    kf = np.atleast_2d(np.asarray(k_flicker, float))
    if h.ndim != 1 or h.size < 4 or sw.shape != kf.shape or sw.shape[1] != h.size:
        raise MeasureError("need the ISF and each source's noise at the same phases, four or more")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(sw)) and np.all(np.isfinite(kf))):
        raise MeasureError("ISF or noise holds NaN")
    if np.any(sw < 0) or np.any(kf < 0):
        raise MeasureError("a noise density is negative")
    a_w = n_nodes * float(np.sum(np.mean(h * h * sw, axis=1))) / (8 * math.pi ** 2)
    a_f = n_nodes * float(np.sum(np.mean(h * np.sqrt(kf), axis=1) ** 2)) / (8 * math.pi ** 2)
    return a_w, a_f


def _kick_pwl(t_kicks, q=KICK_Q, width=KICK_W) -> str:
    peak = 2 * q / width
    pts = ["0 0"]
    for t in t_kicks:
        pts.append(f"{t:.6g} 0 {t + width / 2:.6g} {peak:.6g} {t + width:.6g} 0")
    return "PWL(" + " ".join(pts) + ")"


OP_NODES = ("enb", "xpp", "xnp", "xpn", "xnn")   # the stage's enable and tristate nodes: fixed
# by en high (enb at vss, the pmos sources at vdd, the nmos sources at vss) at every bias point


def noise_op_check(path, vdd: float, margin: float = 0.1) -> None:
    """The operating point of one noise bias point (wrdata of OP_NODES): every node within
    margin of the rails.  Fails on a missing or garbled file or a node outside."""
    try:
        row = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as why:
        raise MeasureError(f"noise operating point {path} can't be read: {why}")
    if row.shape[0] != 1 or row.shape[1] != 2 * len(OP_NODES):
        raise MeasureError(f"noise operating point {path}: {row.shape} values, not "
                           f"{2 * len(OP_NODES)} in one row")
    vals = row[0, 1::2]
    bad = [f"{n} {v:.4g} V" for n, v in zip(OP_NODES, vals)
           if not (-margin <= v <= vdd + margin)]
    if bad:
        raise MeasureError(f"noise operating point {path} off the rails: {', '.join(bad)}")


def noise_deck(bias, band, fine, out_prefix="nz") -> str:
    """One dco_stage (stage 0 of the ring: its fine units fine0, 8, 16, 24 on outp and fine4,
    12, 20, 28 on outn, the dsm unit off) with its inputs inp, inn and outputs outp, outn held
    by DC sources at each bias point in turn (bias: [(v_inp, v_inn, v_outp, v_outn)]), band and
    fine bits as DC levels.  A .noise analysis at each point gives the short-circuit noise
    current into outp (ring node p0) from every device on it, read through a noiseless
    current-controlled voltage source of 1 V/A.  Sparse solver (KLU breaks .noise)."""
    bits = code_bits(band, fine, 0)
    fp = [bits[f"fine{8 * j}"] for j in (3, 2, 1, 0)]
    fn = [bits[f"fine{8 * j + 4}"] for j in (3, 2, 1, 0)]
    bb = [bits[f"band{k}"] for k in range(NB - 1, -1, -1)]
    ins = [f"bb{k}" for k in range(NB - 1, -1, -1)] + [f"fp{j}" for j in (3, 2, 1, 0)] + \
          [f"fn{j}" for j in (3, 2, 1, 0)]
    lv = bb + fp + fn
    v0 = bias[0]
    L = ["* Asrota block measurement: device noise of a DCO stage at the cycle's bias points "
         "(made by benches/asrota_bench/blocks.py)",
         spice.header_text(), spice.merge_parallel(spice.leaf_netlist_text()),
         # The switch nodes are held by switches that are off at DC (nA of leakage, hundreds
         # of MOhm; on the earlier cell, clamps and switches both off): from ngspice's own
         # first guess the operating point at some bias points came out as garbage with no
         # error (the enable inverter's output at -4.8e25 V at ss, bias point 20 of 24,
         # 2026-12-23, clamped cell; a 1 TOhm rshunt on every node mended that point and not
         # point 19 of the next run), and the park device's noise with it.  A
         # nodeset of the nodes that en high fixes (OP_NODES) mended both; every point's
         # operating point is checked (noise_op_check).
         ".option sparse",
         ".nodeset " + " ".join(f"v(xs.{n})={'{vdd}' if n in ('xpp', 'xpn') else '0'}"
                                for n in OP_NODES),
         "Vdd vdd 0 {vdd}", "Vss vss 0 0",
         f"Vinp inp 0 dc {v0[0]:.6g}", f"Vinn inn 0 dc {v0[1]:.6g}",
         f"Vop outp 0 dc {v0[2]:.6g} ac 1", f"Von outn 0 dc {v0[3]:.6g}"]
    for n, v in zip(ins, lv):
        L.append(f"V{n} {n} 0 {{{v}*vdd}}")
    L.append(f"Xs inp inn outp outn vdd {' '.join(ins[:NB])}")
    L.append(f"+ {' '.join(ins[NB:])} vss vdd vss dco_stage")
    L.append("Hnz nzo 0 Vop 1")
    L.append("Rnz nzo 0 1g noisy=0")
    L.append(".control")
    L.append("set filetype=ascii")
    for j, (a, b, c, d) in enumerate(bias):
        L.append(f"alter Vinp dc = {a:.6g}")
        L.append(f"alter Vinn dc = {b:.6g}")
        L.append(f"alter Vop dc = {c:.6g}")
        L.append(f"alter Von dc = {d:.6g}")
        L.append("op")
        L.append(f"wrdata {out_prefix}op{j}.txt " + " ".join(f"v(xs.{n})" for n in OP_NODES))
        # the last argument keeps every source's contribution in the spectrum plot
        L.append("noise v(nzo) Vop dec 4 1k 10g 1")
        L.append(f"setplot noise{2 * j + 1}")
        L.append(f"write {out_prefix}{j}.raw")
    L.append("rusage all")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def dco_noise(codes: Codes, name="blocks_noise"):
    """DCO phase-noise coefficients at the code (codes.band, codes.fine): an estimate from the
    impulse sensitivity function and device noise, not a noise transient (ngspice's devices
    are silent in transient).
      1. ISF: one transient of the DCO core with its loads at the code, N_KICK (24) charge
         kicks of KICK_Q (0.1 fC, a 4 ps triangle) into ring node p0, KICK_SPACING (4) periods
         apart, at phases spread over the cycle; kick_steps fits every bus phase's edges (q1..q7)
         jointly and gives each kick's edge step delta; h = dphi/dq = -2 pi delta / (T q).
         The kicks are small (edge steps under about 0.3 ps) so the response is linear.
      2. Device noise: the node voltages of stage 0 (p7, p3 in; p0, p4 out) at each kick's phase,
         from the cycle before the first kick, set the bias points of a .noise run of one stage
         (noise_deck): the short-circuit noise current into p0.  Quasi-static: the noise
         density at each instant is that of the DC bias point with the same terminal
         voltages.  Per noise source
         (device) the white density at the carrier (1/T) and the flicker part at 1 MHz
         (device_noise).
      3. phase_noise_coefficients: L(f) = a_w / f^2 + a_f / f^3, all eight ring nodes.
    Left out: the phase buffers' and the bus's own noise, and the noise of the code sources.
    Returns a_w_hz, a_f_hz2, L at 1 and 10 MHz (dBc/Hz), the flicker corner, the per-second
    timing variance growth (white) and the ISF and noise samples.
    Cost (module table): the ISF transient 62 to 89 s, the .noise run 1 to 2 s a corner."""
    band, fine = codes.band, codes.fine
    T = codes.period
    t_first = T_EN + 8.0 * T
    x_nom = (np.arange(N_KICK) + 0.5) / N_KICK
    t_kicks = [t_first + (KICK_SPACING * (j + 1) + x_nom[j]) * T for j in range(N_KICK)]
    t_stop = t_first + (KICK_SPACING * (N_KICK + 1) + 1.0) * T
    ring = ("xcore.p0", "xcore.p4", "xcore.p7", "xcore.p3")
    nodes = PHASES + ring
    deck = dco_deck([(0.0, band, fine, 0)], t_stop, nodes=nodes,
                    extra=f"* charge kicks into ring node p0 (ISF)\nIkick 0 xcore.p0 "
                          f"{_kick_pwl(t_kicks)}")
    folder = _run(deck, f"{name}_isf", ["wave.txt"])
    names = list(PHASES) + ["p0", "p4", "p7", "p3"]
    w = spice.read_wrdata(folder / "wave.txt", names)
    vdd = float(spice.corner()["vdd"])
    t = w["time"]
    t_mid = np.array(t_kicks) + KICK_W / 2
    rises = [edges(t, w[p], vdd / 2, True) for p in PERIOD_PHASES]
    rises = [e[e > t_first] for e in rises]
    delta, _ = kick_steps(rises, t_mid, T)
    p0r = edges(t, w["p0"], vdd / 2, True)
    x = isf_phases(p0r, t_mid)
    h = isf_from_steps(delta, T, KICK_Q)
    # bias points: the cycle of p0 that starts at the last p0 rising edge more than one period
    # before the first kick, sampled at the kicks' phases
    e0 = p0r[p0r < t_kicks[0] - 1.2 * T]
    if e0.size == 0:
        raise MeasureError("no p0 cycle before the first kick")
    c0, c1 = e0[-1], p0r[np.searchsorted(p0r, e0[-1]) + 1]
    ts = c0 + x * (c1 - c0)
    bias = [tuple(float(np.interp(tt, t, w[n])) for n in ("p7", "p3", "p0", "p4")) for tt in ts]
    nfolder = _run(noise_deck(bias, band, fine), f"{name}_dev",
                   [f"nz{j}.raw" for j in range(len(bias))])
    per = []
    for j in range(len(bias)):
        noise_op_check(nfolder / f"nzop{j}.txt", vdd)
        f, vec = read_noise_raw(nfolder / f"nz{j}.raw")
        per.append(device_noise(f, vec, 1.0 / T, F_FLICKER))
    devs = sorted(per[0])
    if any(sorted(p) != devs for p in per):
        raise MeasureError("the noise sources differ between bias points")
    sw = np.array([[p[d][0] for p in per] for d in devs])
    kf = np.array([[p[d][1] for p in per] for d in devs])
    a_w, a_f = phase_noise_coefficients(h, sw, kf)
    share_w = np.mean(h * h * sw, axis=1)
    share_f = np.mean(h * np.sqrt(kf), axis=1) ** 2
    top_w = [(devs[i], float(share_w[i] / share_w.sum())) for i in np.argsort(-share_w)[:4]]
    top_f = [(devs[i], float(share_f[i] / share_f.sum())) for i in np.argsort(-share_f)[:4]]
    f0 = 1.0 / T
    return {"a_w_hz": a_w, "a_f_hz2": a_f,
            "L_1mhz_dbc": 10 * math.log10(a_w / 1e12 + a_f / 1e18),
            "L_10mhz_dbc": 10 * math.log10(a_w / 1e14 + a_f / 1e21),
            "flicker_corner_hz": a_f / a_w if a_w > 0 else None,
            "timing_var_per_s": a_w / f0 ** 2,
            "isf_phase": x.tolist(), "isf_rad_per_c": h.tolist(),
            "isf_rms_rad_per_c": float(np.sqrt(np.mean(h * h))),
            "isf_dc_rad_per_c": float(np.mean(h)),
            "s_white_total_a2_hz": sw.sum(0).tolist(), "k_flicker_total_a2": kf.sum(0).tolist(),
            "white_sources": top_w, "flicker_sources": top_f,
            "runs": [f"{name}_isf", f"{name}_dev"]}


# ------------------------------------------------------------------------------------------
# edge jitter of the reference buffer and the detector's input chains (an estimate)

# (name, instance lines, held node, inputs) of each stage whose output edge times the
# reference's or the feedback's rising edge at the StrongARM; the stage's input is at its
# final level and its output is held at vdd/2, so the held source carries the stage's
# switching current and its devices' noise.
EDGE_STAGES = {
    # refbuf: ref rises -> rb falls (nmos of the first inverter), then ref rises (pmos)
    "refbuf_a": ("Xea ina_ refa_ vdd vss refbuf\nVina_ ina_ 0 {vdd}", "xea.rb", "ref"),
    "refbuf_b": ("Xeb inb_ refb_ vdd vss refbuf\nVinb_ inb_ 0 {vdd}", "refb_", "ref"),
    # bbpd's fb chain: fb rises -> d1_1 falls -> g1 rises; fbb chain: fbb falls -> d2_1 rises
    # -> g2 falls (ref held low: the StrongARM precharged)
    "fb_1": ("Xec 0 vdd 0 upc_ upbc_ vdd vss bbpd", "xec.d1_1", "fb"),
    "fb_2": ("Xed 0 vdd 0 upd_ upbd_ vdd vss bbpd", "xed.g1", "fb"),
    "fbb_1": ("Xee 0 vdd 0 upe_ upbe_ vdd vss bbpd", "xee.d2_1", "fbb"),
    "fbb_2": ("Xef 0 vdd 0 upf_ upbf_ vdd vss bbpd", "xef.g2", "fbb"),
}
# the node each stage drives, in the detector bench's deck, for its slew
EDGE_NODES = {"refbuf_a": ("xrb.rb", False), "refbuf_b": ("ref", True),
              "fb_1": ("xpd.d1_1", False), "fb_2": ("xpd.g1", True),
              "fbb_1": ("xpd.d2_1", True), "fbb_2": ("xpd.g2", False)}
F_EDGE_WHITE = 1e9   # white density of a switching stage read at 1 GHz


def edge_jitter(s_i, current, slew, vdd):
    """rms time error of one switching edge from the white noise current of the stage that
    drives it: the node integrates the noise charge over the time the edge takes to reach its
    mid-swing, dt_e = (vdd / 2) / slew, and the crossing moves by that charge over the stage's
    current: sigma^2 = (S_i / 2) dt_e / I^2 (S_i one-sided, A^2/Hz; I the current with the
    output at vdd / 2; slew in V/s at the crossing).  An estimate of a single stage's edge
    jitter, leaving out the noise of the stage before it."""
    if not (s_i >= 0 and abs(current) > 0 and slew > 0 and vdd > 0):
        raise MeasureError("need a non-negative noise density, a current, a slew and a supply")
    dt_e = (vdd / 2) / slew
    return math.sqrt(s_i * dt_e / 2) / abs(current)


def slew_at(t, v, vdd, rising, t_near, span=0.3e-9):
    """|dv/dt| at the vdd/2 crossing of v (rising or falling) nearest t_near within span, from
    the samples either side of it."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    e = edges(t, v, vdd / 2, rising)
    e = e[np.abs(e - t_near) < span]
    if e.size == 0:
        raise MeasureError("no crossing near the edge")
    i = np.searchsorted(t, e[0])
    lo, hi = max(i - 2, 0), min(i + 1, t.size - 1)
    if hi <= lo or t[hi] <= t[lo]:
        raise MeasureError("too few samples at the crossing")
    return abs(float((v[hi] - v[lo]) / (t[hi] - t[lo])))


def edge_noise_deck(out_prefix="en") -> str:
    """Each stage of EDGE_STAGES as a copy of its cell, output held at vdd/2 by a source whose
    current, through a noiseless 1 V/A current-controlled source, is the .noise output."""
    L = ["* Asrota block measurement: edge noise of refbuf and the bbpd input chains "
         "(made by benches/asrota_bench/blocks.py)",
         spice.header_text(), spice.leaf_netlist_text(), ".option sparse",
         "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for k, (name, (inst, node, _)) in enumerate(EDGE_STAGES.items()):
        L.append(inst)
        L.append(f"Vh{k} {node} 0 dc {{vdd/2}} ac 1")
        L.append(f"Hn{k} nz{k} 0 Vh{k} 1")
        L.append(f"Rn{k} nz{k} 0 1g noisy=0")
    L.append(".control")
    L.append("set wr_singlescale")
    L.append("op")
    L.append("print " + " ".join(f"i(Vh{k})" for k in range(len(EDGE_STAGES))))
    for k in range(len(EDGE_STAGES)):
        L.append(f"noise v(nz{k}) Vh{k} dec 4 1e8 1e10")
        L.append(f"wrdata {out_prefix}{k}.txt noise{2 * k + 1}.onoise_spectrum")
    L.append("rusage all")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def edge_noise(slews, name="blocks_edges"):
    """Edge jitter of refbuf's two stages (the reference's rising edge) and of the bbpd's input
    chains (fb's rising and fbb's falling edge up to the StrongARM's input pair), each by
    edge_jitter from the stage's current and white noise (.noise with its output held at
    vdd/2) and the slew of its node in the detector bench (slews: {stage: V/s}).  Returns
    ref_jitter_s (refbuf, both stages), det_noise_s (both input chains), per stage values.
    An estimate: the StrongARM's own input-referred noise and div16's output stages are left
    out, and the reference source is taken as noiseless.  Cost: about 1 s (one .noise run)."""
    vdd = float(spice.corner()["vdd"])
    folder = _run(edge_noise_deck(), name, [f"en{k}.txt" for k in range(len(EDGE_STAGES))])
    log = (folder / "deck.log").read_text(errors="replace")
    out = {}
    for k, st in enumerate(EDGE_STAGES):
        m = re.search(rf"^\s*i\(vh{k}\)\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not m:
            raise spice.SimError(f"{folder}: the current of stage {st} is missing")
        cur = float(m.group(1))
        d = np.loadtxt(folder / f"en{k}.txt", ndmin=2)
        if d.shape[1] < 2 or d.shape[0] < 2:
            raise MeasureError(f"edge noise spectrum of {st} has no values")
        s_i = float(np.interp(math.log(F_EDGE_WHITE), np.log(d[:, 0]), d[:, 1] ** 2))
        out[st] = {"current_a": cur, "s_white_a2_hz": s_i, "slew_v_s": slews[st],
                   "sigma_s": edge_jitter(s_i, cur, slews[st], vdd)}
    ref = math.sqrt(sum(out[s]["sigma_s"] ** 2 for s in ("refbuf_a", "refbuf_b")))
    det = math.sqrt(sum(out[s]["sigma_s"] ** 2 for s in ("fb_1", "fb_2", "fbb_1", "fbb_2")))
    return {"ref_jitter_s": ref, "det_noise_s": det, "stages": out, "runs": [name]}
