#!/usr/bin/env python3
"""Design runs of the phase divider (phdiv): the hand-over timing of the phase switches.

A bench-only eight-phase source (PULSE voltage sources with 15 ps 10-90 % edges, through a
resistor into an inverter like phbuf, 4x wire load on each bus node; never used in a signed-off
bench) drives circuits/phdiv.sp.  For ratio 3 (fc 0x05: a step of 2 on every mux cycle) and
ratio 5.25 (fc 0x0E: a step of 1 on every mux cycle) it measures, for every switch, the times
from the old phase's rising edge (vdd/2) to:
  gck rising, old nmos enable s<k> falling, new nmos enable s<j> rising, new pmos enable sb<j>
  falling, old pmos enable sb<k> rising,
and the new phase's next rising edge (T - nstep*T/8 later).  The order the rotator needs is
  old pull-down off < new pull-up on (order margin a = sb<j> fall - s<k> fall),
  new pull-up on < old pull-up off (b = sb<k> rise - sb<j> fall: no gap in the pull-up),
  old pull-up off and new pull-down on before the new phase rises (c, d),
and it prints the smallest of each over all switches, with the output periods, and the share
of the time (from T_SKIP on) with exactly one nmos enable s<k> high and with two: the rotator
must stay one-hot apart from the hand-overs (docs/failures/phdiv-keeper-two-hot.md).

It also checks the two TSPC nodes left that hold a high level on a dynamic stage-3 node
through clock edges (the stage-2 node precharged and discharged under it, and its stack node
sharing charge with it): FA's ab in the divide-by-2/3 and the retiming flop FO's ob in
syncdiv (the counter's flip-flops are static).  It prints the lowest level each reaches
inside its high phases (40 ps after each rise to 40 ps before the next fall, from T_SKIP on)
as a share of vdd (hold_ab, hold_ob; none when no such phase is in the record), the highest
level the next stage's output (c23 for ab, clk_fab for ob; low while the held node is high)
reaches in the same windows (c23_peak, clk_fab_peak: how much of a dip carried on), and the
c23 rising edges in that time against the ck edges divided by N23 (c23_edges, c23_expected;
the two windows differ by up to one edge).  A threshold run (--vm) gives those next stages'
DC switching thresholds (the input level at which the output crosses vdd/2: c23's inverter,
and clk_fab's nor with rsyncb low), nominal and over N_VM copies with mismatch, at each
corner: a held level above the highest of them can't switch the next stage even at DC.
fc_req is tied to 0 through 1 kohm: the code is the one the latches take while rstb is low.

A start-order run (--start) releases the reset while the phases are parked (q0..q3 high,
q4..q7 low, as the ring parks with en low) and starts them 1 ns later, as the loop's sequencer
does (rtl/sequencer.sv): it prints clk_out's highest level before the phases start, whether
the select stays one-hot on p0 while parked, and the output periods (fc 0x05: ratio 3 from
the first period, the code the latches take in reset).

A code-load run (--load) changes fc from the reset code to LOAD_SEQ's codes, each with a
toggle of fc_req T_LEAD (4 ns) later, as the logic does: it prints, for each load, when the
load gate ld rises and when the last loaded output (n3, w1b, w0b, st1, st1b) settles, from the
mux node's falling edge before it and to the next one (the rotate enable and the
divide-by-2/3's next state must see the new code by then), the latency from each toggle to
the new ratio's first output edge, and the output periods; and for every output rising edge
where it comes from (edge_path): the phase in use, the delay from its rising edge to the mux
node's fall, from there to the retiming flop's ob falling, from ob to clk_out, and ob's level
where its fall starts.  --seq T:FC,... replaces LOAD_SEQ (fc changes at T seconds to code FC
in hex, each toggle T_LEAD later) and --stop T the record's end.

It also prints, for the rotator's gated clock gck, its shortest low phase before an enabled
edge (gck_low_ps: after a switch with a step of two it is m's short high phase, from the end
of the hand-over to the new phase's rising edge, less gck's fall) and the lowest level of a
hot slice's stage-2 node at such an edge (hot_stage2: the slice that must drop precharges that
node in gck's low phase; docs/failures/phdiv-gck-low-phase.md).
--wires N (first on the command line) sets the wire-load scale of every deck (default 1, the
stated loads; 2 doubles them).
Run: python3 sizing/size_phdiv.py [--wires N] [--seeds N] [--fc 05,0E,3E] [--stop T] [corner ...]
(default: the three corners, fc 0x05 and 0x0E, nominal, T_STOP 7 ns; --stop T simulates to
T seconds: a ratio-21 record of 12 ns holds a whole low half period of clk_fab, FO's longest
hold of ob, after T_SKIP); python3 sizing/size_phdiv.py --start [corner ...];
python3 sizing/size_phdiv.py --load [--seq T:FC,...] [--stop T] [corner ...];
python3 sizing/size_phdiv.py --vm [corner ...];
python3 sizing/size_phdiv.py --reset FC [--reuse] [corner ...] (rstb pulses across the output
period at code FC, 05 or 38: reset_schedule, shortest_phase, pulse_rows);
python3 sizing/size_phdiv.py --reuse [--seeds N] [--fc ...] [corner ...] analyses the run
folders' waves of an earlier run again (no simulation).
--seeds N runs seeds 1..N (--seeds A-B: seeds A..B) with mismatch: delvtrand drawn with
sigma sigvt on every transistor (benches/asrota_bench/spice.py with_mismatch; the header's
seed), unmerged.
Three ngspice runs at a time (ASROTA_JOBS sets another count), niced.
Run folders: build/benches/size_phdiv_<corner>_<fc>[_s<seed>]; nothing there is kept.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from asrota_bench import measure, spice  # noqa: E402
from phdiv_start import precharge_after  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

T = 250e-12
CORNERS = ["ss_0p665_100c", "tt_0p70_25c", "ff_0p735_0c"]
JOBS = int(os.environ.get("ASROTA_JOBS", "3"))   # ngspice runs at a time
# fc: nstep.  0x05 (ratio 3) steps 2 every mux cycle; 0x0E (5.25) steps 1 every cycle; 0x3E
# (21: Nsync 8, N23 3, nsw 3, step 1) also holds FA's ab high through a ck edge in every C23
# cycle and FO's ob through the ck edges of each low half period (12 mux cycles).
CASES = {0x05: 2, 0x0E: 1, 0x3E: 1}
DEFAULT_CASES = (0x05, 0x0E)
T_STOP = 7e-9
# Switches before T_SKIP are left out: the start, where the reset is released at 0.32 ns, the
# synchronized reset at the second c23 edge after it (about 1 ns) and the first output
# periods after it.
T_SKIP = 2.6e-9


def dev(name, d, g, s, b, model, nf):
    a, p = nf * 1.458e-15, nf * 1.08e-7
    return (f"{name} {d} {g} {s} {b} {model} l=20n nfin={nf} adej={a:.4g} asej={a:.4g} "
            f"pdej={p:.4g} psej={p:.4g}")


T_PARK = 2.0e-9     # start-order run: phases held parked until here, reset released at 1 ns
# Code-load run (--load): fc from the reset code 0x05 to each code at its time, fc_req
# toggling T_LEAD later (the logic's protocol): 3 -> 4.5 -> 3 -> 5.25, each load into a code
# that switches on the mux cycle after the load (step 2, 2, 1).
# fc changes only once the load before has surely happened and its latches have closed
# (at most two old periods, a mux cycle and half a new period after the toggle).
LOAD_SEQ = [(2e-9, 0x0F), (10e-9, 0x05), (17.5e-9, 0x0E)]
T_LEAD = 4e-9
T_STOP_LOAD = 26e-9


def _pwl(points):
    out = [f"0 {{{points[0][1]}*vdd}}"]
    last = points[0][1]
    for tt, v in points[1:]:
        if v != last:
            out.append(f"{tt:.6g} {{{last}*vdd}} {tt + 20e-12:.6g} {{{v}*vdd}}")
            last = v
    return "PWL(" + " ".join(out) + ")"


def deck(header: str, fc: int, mismatch: bool = False, start: bool = False,
         load: bool = False, t_stop: float | None = None,
         pulses=None) -> tuple[str, list[str]]:
    cells = "\n".join((ROOT / "circuits" / f"{c}.sp").read_text()
                      for c in ("phmux", "rotator", "div23", "syncdiv", "outbuf"))
    if mismatch:
        cells = spice.with_mismatch(cells)
    L = ["* phdiv hand-over timing (made by sizing/size_phdiv.py; bench-only phase source)",
         header, cells, f".include {ROOT / 'circuits' / 'phdiv.sp'}",
         "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for k in range(8):
        td = (T_PARK if start else 100e-12) + k * T / 8
        if start and k < 4:     # parked high (q0..q3, as the ring parks), same waveform after
            L.append(f"Vp{k} pr{k} 0 PULSE(0 {{vdd}} {td + T / 2:.5g} 18.75p 18.75p "
                     f"{T / 2 - 18.75e-12:.5g} {T:.5g})")
        else:
            L.append(f"Vp{k} pr{k} 0 PULSE({{vdd}} 0 {td:.5g} 18.75p 18.75p "
                     f"{T / 2 - 18.75e-12:.5g} {T:.5g})")
        L.append(f"Rp{k} pr{k} pi{k} {{200*rscale}}")
        L.append(f"Cpi{k} pi{k} 0 {{wires*cwire*cscale}}")
        L.append(dev(f"Npbp{k}", f"q{k}", f"pi{k}", "vdd", "vdd", "pmos_slvt", 2))
        L.append(dev(f"Npbn{k}", f"q{k}", f"pi{k}", "vss", "vss", "nmos_slvt", 2))
        L.append(f"Cq{k} q{k} 0 {{4*wires*cwire*cscale}}")
    seq = [(0.0, fc)] + (list(load) if isinstance(load, (list, tuple)) else
                         LOAD_SEQ if load else [])
    for b in range(6):
        L.append(f"Vfc{b} sfc{b} 0 {_pwl([(tt, (c >> b) & 1) for tt, c in seq])}")
        L.append(f"Rfc{b} sfc{b} fc{b} {{1k*rscale}}")
        L.append(f"Cfc{b} fc{b} 0 {{wires*cwire*cscale}}")
    req = [(0.0, 0)] + [(tt + T_LEAD, (k + 1) % 2) for k, (tt, _) in enumerate(seq[1:])]
    L.append(f"Vfc_req sfc_req 0 {_pwl(req)}\nRfc_req sfc_req fc_req {{1k*rscale}}\n"
             "Cfc_req fc_req 0 {wires*cwire*cscale}")
    rel = "0.98n 0 1n" if start else "0.3n 0 0.32n"
    # --reset: rstb pulses (fall, rise) after the first release, 20 ps edges
    extra = "".join(f" {a:.6g} {{vdd}} {a + 20e-12:.6g} 0 {b:.6g} 0 {b + 20e-12:.6g} {{vdd}}"
                    for a, b in (pulses or []))
    L.append(f"Vrst srst 0 PWL(0 0 {rel} {{vdd}}{extra})\nRrst srst rstb {{1k*rscale}}\n"
             "Crst rstb 0 {wires*cwire*cscale}")
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xdiv {qs} fc5 fc4 fc3 fc2 fc1 fc0 fc_req rstb clk_fab vdd vss phdiv")
    L.append("Xob clk_fab clk_out vdd vss outbuf\nCload clk_out 0 {10f*cscale}")
    L.append(".option method=trap")
    if t_stop is None:
        t_stop = T_STOP_LOAD if load else T_STOP + (T_PARK if start else 0)
    L.append(f".tran 1p {t_stop:.4g} 0 2p uic")
    nodes = ([f"q{k}" for k in range(8)] + ["xdiv.m", "xdiv.xrot.gck", "clk_out", "xdiv.ck",
                                            "xdiv.xd23.ab", "xdiv.c23", "xdiv.xsd.ob",
                                            "clk_fab"]
             + [f"xdiv.s{k}" for k in range(8)] + [f"xdiv.sb{k}" for k in range(8)]
             + [f"xdiv.xrot.f{k}_n2" for k in range(8)]
             + (["xdiv.xsd.ld", "xdiv.xsd.tq", "xdiv.n3", "xdiv.w1b", "xdiv.w0b", "xdiv.st1",
                 "xdiv.st1b", "xdiv.erot", "xdiv.xrot.lb"] if load else [])
             + (["rstb", "xdiv.rstgb", "xdiv.rsyncb", "xdiv.xsd.tq"] if pulses else []))
    L.append(".control\nrun\nrusage all\nset wr_singlescale\nwrdata wave.txt "
             + " ".join(f"v({n})" for n in nodes) + "\n.endc\n.end")
    return "\n".join(L), nodes


def first_after(edges, t):
    e = edges[edges > t]
    return float(e[0]) if e.size else np.nan


def high_windows(t, node, vdd, guard=40e-12, t_skip=T_SKIP):
    """The high phases of a node from t_skip on: [(a + guard, b - guard)] for each rise a at
    vdd/2 after t_skip and the next fall b (the record's end when it does not fall again); a
    phase no longer than two guards gives no window.  Fails (MeasureError) on a garbled waveform."""
    t, node = measure._check(t, node)
    rises = measure.edges(t, node, vdd / 2, True)
    falls = measure.edges(t, node, vdd / 2, False)
    out = []
    for a in rises[rises > t_skip]:
        nxt = falls[falls > a]
        b = float(nxt[0]) if nxt.size else float(t[-1])
        if b - guard > a + guard:
            out.append((float(a) + guard, b - guard))
    return out


def _levels_in(t, x, windows):
    t, x = measure._check(t, x)
    vals = []
    for a, b in windows:
        sel = (t > a) & (t < b)
        if np.any(sel):
            vals.append(x[sel])
    return vals


def hold_low(t, node, vdd, guard=40e-12):
    """Lowest level of a node inside its high phases (high_windows: guard after each rise at
    vdd/2 to guard before the next fall, from T_SKIP on), as a share of vdd; nan when it has no
    high phase long enough (printed as none: nothing was measured)."""
    vals = _levels_in(t, node, high_windows(t, node, vdd, guard))
    return float(min(v.min() for v in vals) / vdd) if vals else float("nan")


def peak_in(t, held, out, vdd, guard=40e-12):
    """Highest level of `out`, the next stage's output (low while `held` is high), inside the
    high phases of `held` (the windows of hold_low), as a share of vdd: how far a dip of the
    held node carried into the next stage.  nan when `held` has no high phase long enough."""
    t, held = measure._check(t, held)
    vals = _levels_in(t, out, high_windows(t, held, vdd, guard))
    return float(max(v.max() for v in vals) / vdd) if vals else float("nan")


def switch_point(vin, vout, vdd):
    """The input level at which an inverting gate's DC transfer curve crosses vdd/2 (its
    switching threshold), by linear interpolation; vin a rising sweep.  Fails (MeasureError)
    unless the output starts above vdd/2, ends below it and crosses it once."""
    vin, vout = measure._check(vin, vout)
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the input sweep must rise")
    fall = measure.edges(vin, vout, vdd / 2, False)
    rise = measure.edges(vin, vout, vdd / 2, True)
    if not (vout[0] > vdd / 2 > vout[-1]) or fall.size != 1 or rise.size:
        raise MeasureError("the transfer curve does not fall through vdd/2 once")
    return float(fall[0])


def analyse(w, vdd, nstep, n23):
    t = w["time"]
    h = vdd / 2
    rise = {k: measure.edges(t, w[f"q{k}"], h, True) for k in range(8)}
    s_up = {k: measure.edges(t, w[f"xdiv.s{k}"], h, True) for k in range(8)}
    s_dn = {k: measure.edges(t, w[f"xdiv.s{k}"], h, False) for k in range(8)}
    sb_up = {k: measure.edges(t, w[f"xdiv.sb{k}"], h, True) for k in range(8)}
    sb_dn = {k: measure.edges(t, w[f"xdiv.sb{k}"], h, False) for k in range(8)}
    gck = measure.edges(t, w["xdiv.xrot.gck"], h, True)
    rows = []
    for k in range(8):
        j = (k - nstep) % 8
        for tk in s_dn[k]:                       # old slice k turns off at tk
            if tk < T_SKIP:
                continue
            t0 = rise[k][rise[k] < tk]
            if t0.size == 0:
                continue
            t0 = float(t0[-1])                   # old phase rising edge that started it
            row = {"gck": first_after(gck, t0) - t0, "s_old_off": tk - t0,
                   "s_new_on": first_after(s_up[j], t0) - t0,
                   "sb_new_on": first_after(sb_dn[j], t0) - t0,
                   "sb_old_off": first_after(sb_up[k], t0) - t0,
                   "p_new_rise": first_after(rise[j], t0 + 10e-12) - t0}
            rows.append(row)
    if not rows:
        raise measure.MeasureError("no switch found")
    a = min(r["sb_new_on"] - r["s_old_off"] for r in rows)
    b = min(r["sb_old_off"] - r["sb_new_on"] for r in rows)
    c = min(r["p_new_rise"] - r["sb_old_off"] for r in rows)
    d = min(r["p_new_rise"] - r["s_new_on"] for r in rows)
    late = max(r["sb_old_off"] for r in rows)
    per = np.diff(measure.edges(t, w["clk_out"], h, True))[2:] / T
    sel = t > T_SKIP
    n_on = sum((w[f"xdiv.s{k}"][sel] > h).astype(int) for k in range(8))[:-1]
    dt = np.diff(t[sel])
    one, two = (float(np.sum(dt[n_on == n]) / np.sum(dt)) for n in (1, 2))
    zero = float(np.sum(dt[n_on == 0]) / np.sum(dt))
    hab = hold_low(t, w["xdiv.xd23.ab"], vdd)
    htq = hold_low(t, w["xdiv.xsd.ob"], vdd)
    pab = peak_in(t, w["xdiv.xd23.ab"], w["xdiv.c23"], vdd)
    pob = peak_in(t, w["xdiv.xsd.ob"], w["clk_fab"], vdd)
    win = t > T_SKIP
    n_ck = measure.edges(t[win], w["xdiv.ck"][win], vdd / 2, True).size
    n_c23 = measure.edges(t[win], w["xdiv.c23"][win], vdd / 2, True).size
    # the gated clock's low phase before each enabled edge, and the hot slice's stage-2 node
    # at that edge (it must be precharged, or the slice stays hot: phdiv_start.precharge_after)
    pre = precharge_after(t, w["xdiv.xrot.gck"], [w[f"xdiv.s{k}"] for k in range(8)],
                          [w[f"xdiv.xrot.f{k}_n2"] for k in range(8)], vdd, T_SKIP)
    g_low = min(x[1] for x in pre)
    hot = [x[2] for x in pre if np.isfinite(x[2])]
    n2_hot = min(hot) if hot else float("nan")
    return (len(rows), a, b, c, d, late, per, one, two, zero, hab, htq, pab, pob, n_c23,
            n_ck / n23, g_low, n2_hot)


def run(corner, fc, seed, text, nodes):
    folder = spice.run_folder(f"size_phdiv_{corner}_{fc:02x}" + (f"_s{seed}" if seed else ""))
    spice.run(text, folder, needs=["wave.txt"], nice=spice.SIDE_NICE)
    return spice.read_wrdata(folder / "wave.txt", nodes)


def start_check(w, vdd):
    """Start-order run: the reset is released while the phases are parked and they start at
    T_PARK.  Returns the highest clk_out level before the first phase edge plus 0.3 ns (a
    pulse there is a runt out of reset), the share of the parked time with exactly one select
    high, whether that one is s0, and the output periods after the start, in T."""
    t = w["time"]
    h = vdd / 2
    pre = t < T_PARK + 0.3e-9
    park = (t > 0.1e-9) & (t < T_PARK)
    n_on = sum((w[f"xdiv.s{k}"][park] > h).astype(int) for k in range(8))
    s0 = bool(np.all(w["xdiv.s0"][park] > h))
    per = np.diff(measure.edges(t, w["clk_out"], h, True)) / T
    return float(np.max(w["clk_out"][pre]) / vdd), float(np.mean(n_on == 1)), s0, per


def load_check(w, vdd, seq=None):
    """Code-load run: for each load (ld rising after reset), the time from the mux node's
    falling edge before it to ld's rise and to the last of the loaded outputs (n3, w1b, w0b,
    st1, st1b) that changes, and the margin from that to the next mux falling edge (the
    rotate enable and the divide-by-2/3's next state must see the new code by then); the
    latency from each toggle to the first rising edge of the new ratio; the output periods."""
    t = w["time"]
    h = vdd / 2
    mf = measure.edges(t, w["xdiv.m"], h, False)
    lds = measure.edges(t, w["xdiv.xsd.ld"], h, True)
    lds = lds[lds > 0.5e-9]
    rows = []
    for x in lds:
        m0 = float(mf[mf < x][-1])
        ch = []
        for n in ("xdiv.n3", "xdiv.w1b", "xdiv.w0b", "xdiv.st1", "xdiv.st1b"):
            e = np.concatenate([measure.edges(t, w[n], h, True), measure.edges(t, w[n], h, False)])
            e = e[(e > x - 50e-12) & (e < x + 300e-12)]
            if e.size:
                ch.append(float(e.max()))
        last = max(ch) if ch else np.nan
        m1 = first_after(mf, last) if ch else np.nan
        rows.append((x, x - m0, last - m0, m1 - last))
    rises = measure.edges(t, w["clk_out"], h, True)
    per = np.diff(rises) / T
    lat = []
    for tt, code in (LOAD_SEQ if seq is None else seq):
        tr = tt + T_LEAD
        after = [i for i in range(len(per)) if rises[i] > tr and abs(per[i] - ratio_of(code)) < 0.01]
        lat.append(rises[after[0]] - tr if after else np.nan)
    return rows, lat, rises, per


def edge_path(t, phases, selects, m, ob, out, vdd):
    """Where each rising edge of the output `out` comes from: the mux node's last falling edge
    m_f before it (the phase edge that times it, through ck and the retiming flop), the one
    select high at m_f (the phase k in use), the last rising edge of phase k before m_f, and
    ob's last falling edge before the output edge.  Returns a list of dicts, one an output
    edge after the first mux falling edge: t (the output edge), k, phase_to_m (m_f minus the
    phase edge), m_to_ob (ob's fall minus m_f), ob_to_out (the output edge minus ob's fall),
    ob_start (ob's level as a share of vdd at m_f: where its fall starts).  A cycle with no
    select or more than one high at m_f gets k None and phase_to_m nan.  Fails (MeasureError)
    on garbled waveforms or when m never falls."""
    t, m = measure._check(t, m)
    if len(phases) != 8 or len(selects) != 8:
        raise MeasureError("eight phases and eight selects are needed")
    phases = [measure._check(t, q)[1] for q in phases]
    selects = [measure._check(t, x)[1] for x in selects]
    ob = measure._check(t, ob)[1]
    out = measure._check(t, out)[1]
    h = vdd / 2
    mf = measure.edges(t, m, h, False)
    if mf.size == 0:
        raise MeasureError("the mux node never falls")
    q_up = [measure.edges(t, q, h, True) for q in phases]
    ob_dn = measure.edges(t, ob, h, False)
    rows = []
    for r in measure.edges(t, out, h, True):
        before = mf[mf < r]
        if before.size == 0:
            continue
        x = float(before[-1])
        on = [k for k in range(8) if np.interp(x, t, selects[k]) > h]
        k = on[0] if len(on) == 1 else None
        pm = np.nan
        if k is not None:
            e = q_up[k][q_up[k] < x]
            pm = float(x - e[-1]) if e.size else np.nan
        fo = ob_dn[(ob_dn > x) & (ob_dn < r)]
        f = float(fo[-1]) if fo.size else np.nan
        rows.append({"t": float(r), "k": k, "phase_to_m": pm, "m_to_ob": f - x,
                     "ob_to_out": float(r) - f, "ob_start": float(np.interp(x, t, ob)) / vdd})
    return rows


# Reset runs (--reset FC): rstb pulses at instants spread over the output period, the divider
# at a fixed code (the latches take fc in reset).  The divider restarts the same way after each
# release (releases on the phase source's grid, T_REL0 + m T), its first output edge about
# d0 after the release; each pulse falls at a guessed phase of the output period after
# that restart, and the run measures the phase it really fell at.
T_REL0 = 0.32e-9
RESET_PLANS = {   # fc: (pulse length, guessed phases of the period at which the pulses fall,
                  #      whole periods to wait after each restart first, the first output
                  #      edge's delay after a release, periods recorded after the last release)
    # d0: 1.28 ns at ratio 3 (rsyncb's release at the second c23 edge, K = 1) and 4.64 ns at
    # ratio 24 (K = 4 C23 cycles more), from the first reset runs at ss (2026-12-21 06:07 to
    # 06:27; the ratio-24 run of 06:16 had guessed 1.5 ns and put three of its four pulses
    # before the first edge)
    0x05: (1.0e-9, [k / 8 + 1 / 16 for k in range(8)], 1, 1.28e-9, 1.6),
    0x38: (4.0e-9, [0.1, 0.25, 0.4, 0.75], 0, 4.64e-9, 1.1),
}


def reset_schedule(fc):
    """[(fall, rise, guessed phase)] of RESET_PLANS[fc] and the record's end."""
    length, phis, wait, d0, tail = RESET_PLANS[fc]
    period = ratio_of(fc) * T
    rel, out = T_REL0, []
    for phi in phis:
        fall = rel + d0 + (wait + phi) * period
        rise = T_REL0 + np.ceil((fall + length - T_REL0) / T) * T
        out.append((fall, rise, phi))
        rel = rise
    return out, rel + d0 + tail * period


def shortest_phase(t, clk, vdd, period, t_from):
    """The shortest whole high or low phase of clk (vdd/2 crossings) that starts after t_from,
    as a share of period: (share, 'high' or 'low', its start).  Fails (MeasureError) on a
    garbled waveform or fewer than two whole phases after t_from."""
    if not period > 0:
        raise MeasureError("period must be above 0")
    highs, lows = measure.phases(t, clk, vdd)
    rows = [(d, "high", a) for a, d in highs if a > t_from] + \
           [(d, "low", a) for a, d in lows if a > t_from]
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} whole phases after {t_from:.3g} s; need 2")
    d, kind, a = min(rows)
    return float(d / period), kind, float(a)


def pulse_rows(t, rstb, rstgb, clk, vdd, period, pulses):
    """For each rstb pulse (fall, rise) of the deck: the phase of clk's period at which rstb
    fell at vdd/2 (from clk's last rising edge before it, a share of period: below 0.5 is
    the high phase; nan before the first edge), whether the divider took it (rstgb below
    vdd/2 before rstb rose again), the delay from rstb's fall to rstgb's, clk's highest level
    from the take to the release (vdd), and the first two
    periods after the release (in period; one when only two edges follow, none with fewer).  The held level is looked at from the take to
    rstb's rise (the release; the restart after it is the divider's own).  Fails (MeasureError) on garbled waveforms or when
    rstb does not fall once in a pulse."""
    t, rstb = measure._check(t, rstb)
    rstgb = measure._check(t, rstgb)[1]
    clk = measure._check(t, clk)[1]
    h = vdd / 2
    rf, rr = measure.edges(t, rstb, h, False), measure.edges(t, rstb, h, True)
    gf = measure.edges(t, rstgb, h, False)
    cr = measure.edges(t, clk, h, True)
    rows = []
    for a, b in pulses:
        f = rf[(rf > a - 50e-12) & (rf < b)]
        if f.size != 1:
            raise MeasureError(f"rstb falls {f.size} times in the pulse at {a:.4g} s")
        f = float(f[0])
        r = rr[rr > f]
        r = float(r[0]) if r.size else float(t[-1])
        before = cr[cr < f]
        phi = float((f - before[-1]) / period) if before.size else float("nan")
        g = gf[(gf >= f - 1e-12) & (gf < r + 100e-12)]
        taken = bool(g.size)
        after = cr[cr > r]
        if taken:
            sel = (t > g[0]) & (t < r)
            peak = float(np.max(clk[sel]) / vdd)
        else:
            peak = float("nan")
        per = (np.diff(after[:3]) / period).tolist() if after.size >= 2 else []
        rows.append({"fall": f, "phase": phi, "taken": taken,
                     "take_delay": float(g[0] - f) if taken else float("nan"),
                     "held_peak": peak, "first_periods": per})
    return rows


def ratio_of(code):
    nsync = 2 * ((code >> 4) + 1)
    n23 = 2 + ((code >> 3) & 1)
    nsw = (code >> 1) & 3
    nstep = (code & 1) + 1
    return nsync * (n23 - min(nsw, n23) * nstep / 8)


def _mode_runs(kind: str, corners, **deck_kw):
    """One design run of `kind` (the --load or --start deck, fc 0x05) a corner: [(corner, vdd,
    waves)].  Headers and supplies are read one corner at a time (spice.corner)."""
    decks, vdds = [], []
    for c in corners:
        os.environ["SIGNOFF_CORNER"] = c
        decks.append(deck(spice.header_text(), 0x05, **deck_kw))
        vdds.append(float(spice.corner()["vdd"]))
    results = spice.run_many([lambda c=c, d=d: run(c, 0x05, kind, *d)
                              for c, d in zip(corners, decks)], workers=JOBS)
    return list(zip(corners, vdds, results))


# The next stages of the two TSPC holds (--vm): FA's ab drives div23's c23 inverter (a dip
# of ab below its switching threshold is a false c23 edge), FO's ob drives syncdiv's clk_fab
# nor, whose other input rsyncb is low while the divider runs.  Device lines are taken from
# the circuits, their nodes renamed: (file, devices, {node: new node}).
NEXT_STAGES = {
    "c23_inv": ("div23", ("Ncap", "Ncan"), {"ab": "in", "c23": "out"}),
    "fab_nor": ("syncdiv", ("Non1", "Non2", "Nop1", "Nop2"),
                {"ob": "in", "clk_fab": "out", "rsyncb": "vss", "o_x": "x"}),
}
N_VM = 20     # mismatch copies of each next stage in one --vm run (agauss drawn per instance)
VM_SEED = 1


def stage_subckt(name: str) -> str:
    """The next stage `name` of NEXT_STAGES as a subcircuit (in out vdd vss), its device lines
    copied from the circuit file with their nodes renamed; fails when a device is missing."""
    cell, devs, nodes = NEXT_STAGES[name]
    lines = {}
    for line in (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
        tok = line.split()
        if tok and tok[0] in devs:
            tok[1:5] = [nodes.get(x, x) for x in tok[1:5]]
            lines[tok[0]] = " ".join(tok)
    missing = [d for d in devs if d not in lines]
    if missing:
        raise MeasureError(f"{cell}.sp holds no {', '.join(missing)}")
    return "\n".join([f".subckt {name} in out vdd vss"] + [lines[d] for d in devs]
                      + [f".ends {name}"])


def vm_deck(header: str, vdd: float, copies: int, mismatch: bool) -> tuple[str, list[str]]:
    """DC transfer curves of `copies` instances of each next stage (nominal or with
    delvtrand drawn with sigma sigvt on every transistor), the input swept 0 to vdd in 1 mV."""
    cells = "\n".join(stage_subckt(n) for n in NEXT_STAGES)
    if mismatch:
        cells = spice.with_mismatch(cells)
    L = ["* next stages of the TSPC holds: DC switching thresholds (made by "
         "sizing/size_phdiv.py --vm)", header, cells, "Vdd vdd 0 {vdd}", "Vss vss 0 0",
         "Vin in 0 0"]
    outs = []
    for n in NEXT_STAGES:
        for k in range(copies):
            L.append(f"X{n}_{k} in o_{n}_{k} vdd vss {n}")
            outs.append(f"o_{n}_{k}")
    L.append(f".dc Vin 0 {vdd:.4g} 1m")
    L.append(".control\nrun\nset wr_singlescale\nwrdata vm.txt "
             + " ".join(f"v({o})" for o in outs) + "\n.endc\n.end")
    return "\n".join(L), outs


def vm_runs(corners):
    """--vm: each next stage's switching threshold as a share of vdd at each corner, nominal
    and over N_VM mismatch copies (seed VM_SEED): {(corner, stage): (nominal, lowest,
    highest)}."""
    tasks = []
    for c in corners:
        os.environ["SIGNOFF_CORNER"] = c
        vdd = float(spice.corner()["vdd"])
        for mm in (False, True):
            text, outs = vm_deck(spice.header_text(seed=VM_SEED if mm else None), vdd,
                                 N_VM if mm else 1, mm)
            tasks.append((c, vdd, mm, text, outs))

    def one(c, mm, text, outs):
        folder = spice.run_folder(f"size_phdiv_vm_{c}" + ("_mm" if mm else ""))
        spice.run(text, folder, needs=["vm.txt"], nice=spice.SIDE_NICE)
        return spice.read_wrdata(folder / "vm.txt", outs)
    waves = spice.run_many([lambda c=c, mm=mm, t=t, o=o: one(c, mm, t, o)
                            for c, _, mm, t, o in tasks], workers=JOBS)
    res = {}
    for (c, vdd, mm, _, outs), w in zip(tasks, waves):
        for n in NEXT_STAGES:
            vm = [switch_point(w["time"], w[o], vdd) / vdd for o in outs if o.startswith(f"o_{n}_")]
            nom, lo, hi = res.get((c, n), (np.nan, np.nan, np.nan))
            res[(c, n)] = (nom, min(vm), max(vm)) if mm else (vm[0], lo, hi)
    return res


def _f(x):
    return "none" if not np.isfinite(x) else f"{x:.3f}"


def main() -> int:
    args = sys.argv[1:]
    spice.set_wires(spice.DESIGN_WIRES)
    if args[:1] == ["--wires"]:            # wire-load scale of every deck (default 1)
        spice.set_wires(args[1])
        args = args[2:]
    if args[:1] == ["--load"]:
        args, seq, kw = args[1:], None, {}
        if args[:1] == ["--seq"]:          # T:FC,T:FC,...: fc changes (s, hex code)
            seq = [(float(a), int(b, 16)) for a, b in
                   (x.split(":") for x in args[1].split(","))]
            args = args[2:]
        if args[:1] == ["--stop"]:
            kw["t_stop"] = float(args[1])
            args = args[2:]
        kind = "load" + ("_" + "_".join(f"{c:02x}" for _, c in seq) if seq else "")
        for c, vdd, w in _mode_runs(kind, args or CORNERS, load=seq or True, **kw):
            rows, lat, rises, per = load_check(w, vdd, seq)
            for x, a, b, m in rows:
                print(f"{c} load at {x * 1e9:.3f} ns: ld {a * 1e12:.0f} ps and the last code "
                      f"output {b * 1e12:.0f} ps after the mux falling edge, {m * 1e12:.0f} ps "
                      f"before the next")
            print(f"{c} latency toggle to the new ratio's first edge (ns): "
                  f"{[round(x * 1e9, 3) for x in lat]}")
            print(f"{c} periods/T: {np.round(per, 4).tolist()}")
            print(f"{c} output edges: t_ns period_before/T phase k, phase_to_m_ps m_to_ob_ps "
                  "ob_to_out_ps ob_start/vdd")
            path = edge_path(w["time"], [w[f"q{k}"] for k in range(8)],
                             [w[f"xdiv.s{k}"] for k in range(8)], w["xdiv.m"],
                             w["xdiv.xsd.ob"], w["clk_out"], vdd)
            for i, e in enumerate(path):
                pb = (e["t"] - path[i - 1]["t"]) / T if i else np.nan
                print(f"  {e['t'] * 1e9:.4f} {pb:.4f} {e['k']} {e['phase_to_m'] * 1e12:.2f} "
                      f"{e['m_to_ob'] * 1e12:.2f} {e['ob_to_out'] * 1e12:.2f} "
                      f"{e['ob_start']:.3f}")
        return 0
    if args[:1] == ["--reset"]:            # FC: rstb pulses across the output period
        fc = int(args[1], 16)
        reuse_r = args[2:3] == ["--reuse"]     # analyse the run folder's wave again
        if reuse_r:
            args = args[:2] + args[3:]
        pulses, t_stop = reset_schedule(fc)
        period = ratio_of(fc) * T
        for c in args[2:] or CORNERS:
            os.environ["SIGNOFF_CORNER"] = c
            vdd = float(spice.corner()["vdd"])
            text, nodes = deck(spice.header_text(), fc, t_stop=t_stop,
                               pulses=[(a, b) for a, b, _ in pulses])
            if reuse_r:
                w = spice.read_wrdata(spice.run_folder(f"size_phdiv_{c}_{fc:02x}_sreset")
                                      / "wave.txt", nodes)
            else:
                w = run(c, fc, "reset", text, nodes)
            t = w["time"]
            rows = pulse_rows(t, w["rstb"], w["xdiv.rstgb"], w["clk_fab"], vdd, period,
                              [(a, b) for a, b, _ in pulses])
            share, kind, at = shortest_phase(t, w["clk_fab"], vdd, period, T_REL0)
            print(f"{c} fc 0x{fc:02X} ratio {ratio_of(fc):g}: shortest clk_fab phase "
                  f"{share * 100:.2f} % of the period ({kind}, at {at * 1e9:.3f} ns)")
            print(f"{c} pulse fall_ns phase taken take_delay_ps held_peak/vdd "
                  "first_periods/ratio")
            for x in rows:
                print(f"  {x['fall'] * 1e9:.3f} {x['phase']:.3f} {x['taken']} "
                      f"{x['take_delay'] * 1e12:.1f} {x['held_peak']:.3f} "
                      f"{[round(v, 4) for v in x['first_periods']]}")
            per = np.diff(measure.edges(t, w["clk_fab"], vdd / 2, True)) / period
            print(f"{c} all periods/ratio: {np.round(per, 4).tolist()}")
        return 0
    if args[:1] == ["--start"]:
        print("corner clk_out_max_before_start/vdd one_hot_parked s0_parked periods/T")
        for c, vdd, w in _mode_runs("start", args[1:] or CORNERS, start=True):
            hi, one, s0, per = start_check(w, vdd)
            print(f"{c} {hi:.3f} {one:.3f} {s0} {np.round(per, 3).tolist()}")
        return 0
    if args[:1] == ["--vm"]:
        print(f"corner stage vm_nominal/vdd vm_lowest/vdd vm_highest/vdd (of {N_VM} mismatch "
              f"copies, seed {VM_SEED})")
        for (c, n), (nom, lo, hi) in vm_runs(args[1:] or CORNERS).items():
            print(f"{c} {n} {nom:.3f} {lo:.3f} {hi:.3f}")
        return 0
    reuse = args[:1] == ["--reuse"]        # analyse the run folders' waves again, no run
    if reuse:
        args = args[1:]
    seeds = [0]
    if args[:1] == ["--seeds"]:            # N: seeds 1..N; A-B: seeds A..B
        lo, _, hi = args[1].partition("-")
        seeds = list(range(int(lo), int(hi) + 1)) if hi else list(range(1, int(lo) + 1))
        args = args[2:]
    cases = DEFAULT_CASES
    if args[:1] == ["--fc"]:
        cases = tuple(int(x, 16) for x in args[1].split(","))
        args = args[2:]
    t_stop = T_STOP
    if args[:1] == ["--stop"]:             # a longer record (s): more holds in it
        t_stop = float(args[1])
        args = args[2:]
    corners = args or CORNERS
    tasks = [(c, fc, s) for c in corners for fc in cases for s in seeds]
    decks = []
    for c, fc, s in tasks:                    # headers built one corner at a time
        os.environ["SIGNOFF_CORNER"] = c
        decks.append(deck(spice.header_text(seed=s or None), fc, mismatch=bool(s),
                          t_stop=t_stop))
    if reuse:
        results = [spice.read_wrdata(spice.run_folder(
            f"size_phdiv_{c}_{fc:02x}" + (f"_s{s}" if s else "")) / "wave.txt", d[1])
            for (c, fc, s), d in zip(tasks, decks)]
    else:
        results = spice.run_many([lambda c=c, fc=fc, s=s, d=d: run(c, fc, s, *d)
                                  for (c, fc, s), d in zip(tasks, decks)], workers=JOBS)
    print("corner fc seed switches order_a_ps gap_b_ps margin_c_ps margin_d_ps last_event_ps "
          "one_hot two_hot none hold_ab c23_peak hold_ob clk_fab_peak c23_edges c23_expected "
          f"gck_low_ps hot_stage2/vdd periods/T (wires {spice.wires():g})")
    for (c, fc, s), w in zip(tasks, results):
        os.environ["SIGNOFF_CORNER"] = c
        vdd = float(spice.corner()["vdd"])
        n23 = 3 if fc & 0x08 else 2
        (n, a, b, cc, d, late, per, one, two, zero, hab, htq, pab, pob, n_c23, exp, g_low,
         n2_hot) = analyse(w, vdd, CASES[fc], n23)
        print(f"{c} 0x{fc:02X} {s} {n} {a * 1e12:.1f} {b * 1e12:.1f} {cc * 1e12:.1f} "
              f"{d * 1e12:.1f} {late * 1e12:.1f} {one:.3f} {two:.3f} {zero:.3f} {_f(hab)} "
              f"{_f(pab)} {_f(htq)} {_f(pob)} {n_c23} {exp:.1f} {g_low * 1e12:.1f} "
              f"{_f(n2_hot)} {np.round(per, 3).tolist()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
