"""DCO sign-off bench (bench "dco" of signoff/asrota.toml): Asrota's ring DCO with its phase
buffers, the phase bus and its loads (phase multiplexer, div16, clk_4g outbuf).  Every block
comes from $SIGNOFF_NETLIST (the bench fails when one is missing: its cell list must name
dco_stage, phbuf, outbuf, phmux and div16); the levels above the leaves (dco_ring, dco_core)
are given inline.

Prints, for the corner of the run:
  f_min_ghz, f_max_ghz   ends of the gap-free tuning range holding 4.0 GHz, over the bands
                         measured (band intervals from fine code 0 to 32, dsm off); the table
                         spans the bands from 3.3 to 4.8 GHz and one more at each end, and a
                         note says when the range reaches the end of the table (the figure is
                         then where the table ends: the range reaches at least that far)
  band_overlap_pct       worst overlap of adjacent measured bands, share of the wider band's
                         fine span
  kfine_mhz              frequency change per fine unit near 4.0 GHz: fit over fine codes 0,
                         8, 16, 17, 24 and 32 of the lock band (negative: a code step up adds
                         capacitance); kfine_unit_mhz one unit, 16 to 17; kdsm_mhz the dsm
                         half unit at fine 16; each twice between two holds of fine 16;
                         dsm_unit_share kdsm over kfine_unit (0.5 by design), dsm_step_ps and
                         fine_step_ps their period steps
  kband_mhz              frequency change per band LSB near the lock band: the median of the
                         plain steps (no carry into bit 3 or above) within four bands of it, at
                         the middle of the band ranges (a centred difference at the lock band
                         took a major carry at tt and ff: 48 and 96 are carries)
  lock_band, lock_fine   the band holding 4.0 GHz nearest the middle of its range, and the
                         fine code nearest 4.0 GHz in it (from the fit)
  phase_error_ps         worst deviation of the eight phase spacings at the phase bus from T/8,
                         band nearest 4.0 GHz by the calibration, fine 16, over seeds 1..30,
                         untrimmed, every transistor of the deck drawing its offset
  mismatch_seeds         30
  node_peak_v            the highest voltage on any node of the DCO (every net inside dco_core:
                         ring nodes, switch nodes, buffers' and dummies' nets; and the phase
                         bus) over the nominal code runs 1 to 3 below, from en's rise to each
                         run's end (each run's deck records every node's highest voltage and
                         its time, dco_deck.peak_control); node_peak_over_vdd_v that less the
                         corner's supply; a note names the node, its run, the band, fine and
                         dsm code held then, and the supply; a note gives the highest after
                         the ring's start (from each run's first measurement window on, a
                         second record), and one note a node family its highest in both
                         (band cells', fine units', dsm units' switch nodes, ring nodes, phase
                         bus, other nets).  The mismatch runs record none.
  node_min_v             the lowest voltage on any of the same nodes over the same runs, from
                         each run's first measurement window to its end (the second record's
                         window, dco_deck MINS_RUNNING_OUT: meas MIN and MIN_AT); a note names
                         the node, its run, the band, fine and dsm code held then, the time into
                         that code and how far below vss (0) it is; a note gives the lowest from
                         en's rise, and one note a node family its lowest in both.  Window: after
                         the ring's start, because before it the nodes carry the deck's start
                         from its initial state (transient from .ic, uic, no operating point:
                         the ring parked, then en's rise) and not a code the DCO holds; from
                         then to the end, because a switch node that its switch held at vss
                         dips below it when a code change turns the switch off (its coupling
                         to the ring node swings it about vss until its resistors bring it to
                         its level), so every code change of a run and every hold after it
                         must be inside.
  supply_pushing_per_v   the DCO's supply pushing at the lock code (lock_band, lock_fine, dsm
                         off), relative: df/f per volt, (f_hi - f_lo) / (v_hi - v_lo) over the
                         mean of f_lo and f_hi, a centred difference of the same code held at
                         the corner's vdd - 10 mV and vdd + 10 mV (run 4); a note gives both
                         frequencies.  Which supply moves: the deck's one vdd (the header's
                         .param vdd), so the DCO core (ring, keepers, switched loads' bias
                         resistors, phase buffers), the bus loads (phase multiplexer, div16, the
                         clk_4g outbuf) and every source whose level is given in vdd (code,
                         enable, reset and select sources) move together: the IP has one 0.7 V
                         supply for its analog blocks and the logic that drives the code pins
                         (asrota_bench.supply).  `failed` with a note when there is no lock code
                         or a run's periods can't be measured.
and writes the band table to $SIGNOFF_DIR/dco_band_table.csv and each run's cost (ngspice
rusage: accepted time points, analysis seconds) to $SIGNOFF_DIR/dco_cost.csv.
Command line: --wires N, the wire-load scale (required; signoff/asrota.toml passes
`--wires $wires`): every stated wire load of the deck times N (asrota_bench.spice).

Runs (each its own ngspice, in its own folder, spice.jobs() side by side; every switch node
of the ring starts at the level it settles at for its first code, benches/dco_deck.py switch_ic):
  1. calibration: bands 0, 32, 64, 96, 127 at fine 16, holds of twice the prior period;
     gives the expected period of every band, so the next runs hold each code just long
     enough and the table takes only the bands it needs;
  2. band table: the bands between 3.3 and 4.8 GHz by the calibration, one more at each end,
     at fine 0 and 32 in serpentine order, in spice.jobs() runs; codes changed inside each
     transient by PWL code sources with real edges through a source resistance, each code
     held 2.35 expected periods and its period measured on all eight bus phases after a
     guard of 1.1 period, and after a band change that turns band bits off, that guard plus
     the settling of the bits turned off (band_settle_s: NODE_SETTLE, 4 ns, for every bit:
     its switch, circuits/dco_stage.sp); 50 steps a cycle.  Beside them the 30 mismatch runs (header
     seed k) at the band nearest 4.0 GHz by the calibration, fine 16, 100 steps a cycle, three
     periods after en rises skipped and 2.2 measured;
  3. the lock band's unit steps in one run (UNIT_CODES): fine 0, 8, 16, dsm on, 16, 17, 16,
     dsm on, 16, 17, 16, 24, 32, each held 11 periods and measured over the last eight on
     q1..q7 (q0's period carries div16's pattern; at 50 steps a cycle one period of one phase
     scatters by 0.1 to 0.2 ps from the next; the dsm half unit steps 0.05 ps at ff:
     docs/failures/dco-dsm-step.md).
  4. supply: the lock code (lock_band, lock_fine, dsm off) held from the start, one run at the
     corner's vdd - 10 mV and one at vdd + 10 mV, side by side (both of the same timing, so
     the switch nodes' slow settling after the ring's start is the same in both and drops out
     of the difference); 50 steps a cycle, three periods after en, a guard of three and five
     periods measured on q1..q7; each run's cost in COST and dco_cost.csv as
     dco_supply_lo and dco_supply_hi.  They record no node peaks or minima (node_peak_v and
     node_min_v are the corner's supply's).

Cost (ngspice rusage: accepted time points and ngspice's analysis seconds, which count the
time a run waits for a core; DCO bench under signoff sim, 2026-12-20 09:47 to 10:17 UTC,
schematic, ASROTA_JOBS=1, two corners side by side on a shared machine; ss the first run):
  run                 tt_0p70_25c          ss_0p665_100c        ff_0p735_0c
  calibration         1622 points, 27 s    1614 points, 21 s    1640 points, 20 s
  band table          40 bands, one run    27 bands             58 bands
                      16762 points, 226 s  10991 points, 141 s  21266 points, 286 s
  lock-band units     7419 points, 93 s    7418 points, 87 s    7418 points, 113 s
  30 mismatch runs    17940 points, 336 s  17940 points, 318 s  17910 points, 336 s
  in all              11.4 core-min        9.4 core-min         12.6 core-min
The band table's guards after band bits turn off added 21 to 36 % to its points, the unit
run's longer windows and repeats 2.7 times (runs of 2026-12-19: 12308 / 8407 / 17576 and
2720 points, 10.2 / 9.0 / 11.7 core-min in all).
The node peak records (2 x 178 meas MAX and MAX_AT after each nominal run's transient, the
deck keeping only the DCO's nodes by .save) cost each run 0.5 to 1.1 s of wall time beyond its
analysis (calibration, band table, unit run at tt under signoff sim on a0c143c, 2026-12-21,
ASROTA_JOBS=1, beside a whole sign-off run: 0.50 / 1.08 / 0.55 s against 26 / 506 / 132 s of
analysis; a mismatch run, which records none, 0.05 to 0.08 s); the bench took 56074 time
points and 19.3 core-min of analysis, 19.4 min in all.
With the minimum records as well (2 x 178 meas MIN and MIN_AT more; tt under signoff sim on
a00c88a, 2026-12-22 15:31 UTC, two runs side by side beside other work) each nominal run took
1.0 to 1.2 s of wall time beyond its analysis (calibration 24.9 s against 23.7 s, unit run
117.8 against 116.7 s, dco_bands0 245.4 against 244.4 s); the bench 53389 time points, 18.3
core-min of analysis, 10.5 min in all.
With the supply runs (run 4; tt under signoff sim, 2026-12-23 06:46 to 06:56 UTC, the bench of
509be80, two runs side by side beside other work on a loaded machine): dco_supply_lo and
dco_supply_hi 597 time points each, 8.2 and 7.6 CPU s (the children's rusage; 8.2 and 7.7 s of
analysis), about 8 s of wall time after the unit run; the bench 54583 time points, 17.0
core-min of analysis, 9.8 min in all; its other figures as in the CI run on f56649a (f_min_ghz
3.23378, band_overlap_pct 54.78, phase_error_ps 3.244), and supply_pushing_per_v 1.455 /V at
band 54 fine 10 (3.940959 GHz at 0.69 V, 4.057354 GHz at 0.71 V).  ss and ff not run with it.
Before (2026-12-18: all 128 bands at fine 0, 16 and 32, two 17-code fine runs, mismatch runs
at 200 steps a cycle, 1178 points and 26 s each at tt): about 35 core-min a corner.  Under
load the analysis seconds grow and the time points do not: the ff run under `signoff sim`
with three runs at a time and 11 ngspice runs on 8 cores (2026-12-19, 13:40 UTC) took 38321
points and 15.3 core-min.
"""
from __future__ import annotations

import argparse
import csv
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from asrota_bench import measure, spice, supply  # noqa: E402
import dco_deck  # noqa: E402
import dco_measure as dm  # noqa: E402

TARGET = 4.0e9
F_LO, F_HI = 3.3e9, 4.8e9   # the band table spans the bands from below 3.6 to above 4.4 GHz
FINE = (0, 32)              # each band's fine range: its two end codes
SEEDS = range(1, 31)
T_EN = 150e-12     # en rises after the parked state has settled from the initial condition
PHASES = tuple(f"q{k}" for k in range(8))
HOLD, GUARD = 2.35, 1.1         # band table: code hold and measurement guard, in expected
# periods; a change that turns no band bit off settles within the first period after it (a
# unit switched on discharges its node at once, and every switch node starts at its settled
# level), so the guard skips more than one period; one that turns bits off waits for their
# nodes as well (band_guards, NODE_SETTLE below)
# The lock band's unit steps, on q1..q7 (q0's period moves with div16's state by 0.12 ps rms
# in a 16-period pattern: docs/failures/model-bench-dsm-step.md), windows of eight periods
# after a guard of three (a fine or dsm unit's node settles with 0.3 to 0.45 ns when it turns
# off); the dsm unit and one fine unit each twice between two holds of fine 16.
UNIT_HOLD, UNIT_GUARD = 11.0, 3.0
UNIT_PHASES = tuple(f"q{k}" for k in range(1, 8))
UNIT_CODES = [("f0", (0, 0)), ("f8", (8, 0)), ("base", (16, 0)), ("dsm", (16, 1)),
              ("base", (16, 0)), ("fine17", (17, 0)), ("base", (16, 0)), ("dsm", (16, 1)),
              ("base", (16, 0)), ("fine17", (17, 0)), ("base", (16, 0)), ("f24", (24, 0)),
              ("f32", (32, 0))]
# A band bit's switch node, after its switch turns off, starts at vss and follows its ring node
# until its switch (slvt, gate at vss) has brought its lowest point back up to the level the
# switch's leakage holds (circuits/dco_stage.sp; asrota_bench.blocks.NODE_SETTLE_S, 4 ns from
# the clamped cell's settling runs, `python3 sizing/size_dco.py [--wires 2] switchbias clamp
# CORNER`: band 48 -> 112 -> 48 at fine 16, so that band6's four cells turn off; not run again
# on the present cell).  Each cell's node settles through its own switch alike; the bit with the most cells (band6) moves the period most.  NODE_SETTLE is added
# to the guard of the code after a change that turns a band bit off.
from asrota_bench.blocks import NODE_SETTLE_S as NODE_SETTLE  # noqa: E402
PH_SKIP, PH_MEAS, PH_STEPS = 3.0, 2.2, 100   # mismatch runs: periods skipped, measured; steps
# a cycle (100: within 0.01 ps of 200 on seeds 1 to 3 at tt, at half the cost)
START = 3.0        # periods of the first code before its window (switch nodes start settled)
# The supply runs (step 4): the lock code held from the start, windows of five periods on
# q1..q7 after a guard of three (the unit run's guard), both runs with the same timing
SUPPLY_GUARD, SUPPLY_HOLD = 3.0, 8.0
# Prior period of band b at tt before calibration (ps), used only to size the calibration run.
PRIOR = {"tt": 1.0, "ss": 1.45, "ff": 0.75}
COST = []          # (run, time points, analysis seconds) of every ngspice run of the bench
PEAKS = []         # (run, {node: (highest voltage, time)}, schedule) of every nominal code run
PEAKS_RUNNING = [] # the same from the first code's measurement window on (after the start)
PEAK_FAILS = []    # the nominal code runs whose node peak record could not be read
MINS = []          # (run, {node: (lowest voltage, time)}, schedule), from en's rise
MINS_RUNNING = []  # the same after the ring's start: node_min_v's window
MIN_FAILS = []     # the nominal code runs whose node minimum record could not be read


def schedule_for(codes, periods, t_first, hold=HOLD):
    """codes [(band, fine, dsm)], expected periods: start times, first code from t=0 held
    until t_first plus its hold; hold in periods, one number or one for each code."""
    holds = list(hold) if np.ndim(hold) else [hold] * len(codes)
    sched, t = [], 0.0
    for i, ((b, f, d), p, h) in enumerate(zip(codes, periods, holds)):
        sched.append((t, b, f, d))
        t = (t_first if i == 0 else t) + h * p
    return sched, t


def band_guards(codes, periods, settle_s, guard=GUARD):
    """Guard of each code of a run, in periods: `guard`, plus the settling of the band bits
    that the change into the code turns off (dco_measure.band_off_settle) in periods."""
    out = [guard]
    for (b0, _, _), (b1, _, _), p in zip(codes[:-1], codes[1:], periods[1:]):
        out.append(guard + dm.band_off_settle(b0, b1, settle_s) / p)
    return out


def code_run(name, header, netlist, codes, periods, steps=50, guard=GUARD, hold=HOLD,
             phases=PHASES, peak_nodes=None, vdd=None):
    """One transient through codes; returns a task giving the period of each code (on
    `phases`).  guard and hold in periods: one number, or one for each code.  peak_nodes: the
    nodes whose highest and lowest voltages the run records (dco_deck.deck peaks), read into
    PEAKS and MINS (or PEAK_FAILS, MIN_FAILS when a record can't be read: the periods stand
    without it).  vdd: the deck's supply when it is not the corner's (the supply runs, step 4:
    dco_deck.deck vdd)."""
    t_first = T_EN + START * periods[0]
    guards = list(guard) if np.ndim(guard) else [guard] * len(codes)
    holds = list(hold) if np.ndim(hold) else [hold] * len(codes)
    sched, t_stop = schedule_for(codes, periods, t_first, holds)
    t_max = min(periods) / steps
    win = dm.settle_windows(sched, t_stop, periods, guards)
    win[0] = (t_first + guards[0] * periods[0], win[0][1])
    deck = dco_deck.deck(header, netlist, dco_deck.parents_inline(), sched, t_stop, t_max,
                         nodes=phases, t_en=T_EN, peaks=peak_nodes, peaks_running_from=win[0][0],
                         vdd=vdd)
    vdd = spice.corner()["vdd"] if vdd is None else vdd

    def task():
        folder = spice.run_folder(name)
        records = [folder / dco_deck.PEAKS_OUT, folder / dco_deck.PEAKS_RUNNING_OUT]
        lows = [folder / dco_deck.MINS_OUT, folder / dco_deck.MINS_RUNNING_OUT]
        for rec in records + lows:
            rec.unlink(missing_ok=True)
        log = spice.run(deck, folder, needs=["wave.txt"], nice=spice.SIDE_NICE)
        COST.append((name, *dm.read_cost(log)))
        if peak_nodes is not None:
            try:
                got = [dm.read_node_peaks(rec, peak_nodes) for rec in records]
                PEAKS.append((name, got[0], sched))
                PEAKS_RUNNING.append((name, got[1], sched))
            except measure.MeasureError as why:
                PEAK_FAILS.append(f"{name}: {why}")
            try:
                got = [dm.read_node_mins(rec, peak_nodes) for rec in lows]
                MINS.append((name, got[0], sched))
                MINS_RUNNING.append((name, got[1], sched))
            except measure.MeasureError as why:
                MIN_FAILS.append(f"{name}: {why}")
        return dm.periods_from_wave(folder / "wave.txt", phases, vdd, win)
    return task


def phase_run(seed, header, netlist, band, fine, period):
    """Mismatch run of one seed (every transistor of the deck draws its offset): start from
    en, skip PH_SKIP periods, measure PH_MEAS."""
    t_meas = T_EN + PH_SKIP * period
    t_stop = t_meas + PH_MEAS * period
    deck = dco_deck.deck(header, netlist, dco_deck.parents_inline(), [(0.0, band, fine, 0)],
                         t_stop, period / PH_STEPS, nodes=PHASES, t_en=T_EN, t_save=t_meas,
                         with_mismatch=True)
    vdd = spice.corner()["vdd"]

    def task():
        folder = spice.run_folder(f"dco_phase_seed{seed}")
        log = spice.run(deck, folder, needs=["wave.txt"], nice=spice.SIDE_NICE)
        COST.append((f"dco_phase_seed{seed}", *dm.read_cost(log)))
        return dm.phase_error_from_wave(folder / "wave.txt", PHASES, vdd)
    return task


PEAK_FAMILIES = ("band cell switch node", "fine unit switch node", "dsm unit switch node",
                 "ring node", "phase bus", "other net")


def node_peaks(c) -> None:
    """Print node_peak_v, the highest voltage on any node of the DCO over the nominal code runs
    (PEAKS, from en's rise), node_peak_over_vdd_v (it less the corner's supply), and notes
    naming the node, its run and code, the highest after the ring's start (PEAKS_RUNNING) and
    the highest of each node family; both figures `failed` when a run's record could not be
    read or no run recorded one."""
    if PEAK_FAILS or not PEAKS or len(PEAKS_RUNNING) != len(PEAKS):
        for why in PEAK_FAILS or ["no nominal code run recorded its node peaks"]:
            spice.note(f"node peaks: {why}")
        spice.emit("node_peak_v", None)
        spice.emit("node_peak_over_vdd_v", None)
        return
    vdd = c["vdd"]
    top = dm.highest_node(PEAKS)
    spice.emit("node_peak_v", top["peak"])
    spice.emit("node_peak_over_vdd_v", top["peak"] - vdd)
    b, f, d = top["code"]
    spice.note(f"node_peak_v: {top['peak']:.4f} V on {top['node']} "
               f"({dm.node_family(top['node'])}), run {top['run']}, band {b} fine {f} dsm {d}, "
               f"{top['since'] * 1e9:.3f} ns into that code (t = {top['time'] * 1e9:.3f} ns, en rising "
               f"at {T_EN * 1e9:g} ns); "
               f"supply {vdd:g} V ({c['name']}); over the runs "
               f"{', '.join(sorted(r for r, _, _ in PEAKS))}, every node of the DCO "
               f"({len(PEAKS[0][1])}) from en's rise")
    run = dm.highest_node(PEAKS_RUNNING)
    b, f, d = run["code"]
    spice.note(f"after the ring's start (from each run's first measurement window): "
               f"{run['peak']:.4f} V on {run['node']}, run {run['run']}, band {b} fine {f} "
               f"dsm {d}, {run['since'] * 1e9:.3f} ns into that code")
    for fam in PEAK_FAMILIES:
        try:
            h = dm.highest_node(PEAKS, fam)
            r = dm.highest_node(PEAKS_RUNNING, fam)
        except measure.MeasureError:
            continue
        spice.note(f"highest {fam}: {h['peak']:.4f} V ({h['node']}, run {h['run']}, band "
                   f"{h['code'][0]} fine {h['code'][1]} dsm {h['code'][2]}, t = "
                   f"{h['time'] * 1e9:.3f} ns); after the start {r['peak']:.4f} V ({r['node']}, "
                   f"run {r['run']}, band {r['code'][0]} fine {r['code'][1]} dsm "
                   f"{r['code'][2]})")


def node_mins(c) -> None:
    """Print node_min_v, the lowest voltage on any node of the DCO over the nominal code runs
    after the ring's start (MINS_RUNNING: from each run's first measurement window to its end,
    so every code change of the run and the holds between them), and notes naming the node,
    its run and code and how far below vss (0) it is, the lowest from en's rise (MINS, with the
    ring's start from the deck's initial state) and the lowest of each node family; `failed`
    when a run's record could not be read or no run recorded one."""
    if MIN_FAILS or not MINS_RUNNING or len(MINS) != len(MINS_RUNNING):
        for why in MIN_FAILS or ["no nominal code run recorded its node minima"]:
            spice.note(f"node minima: {why}")
        spice.emit("node_min_v", None)
        return
    low = dm.lowest_node(MINS_RUNNING)
    spice.emit("node_min_v", low["min"])
    b, f, d = low["code"]
    spice.note(f"node_min_v: {low['min']:.4f} V ({-low['min'] * 1e3:.0f} mV below vss) on "
               f"{low['node']} ({dm.node_family(low['node'])}), run {low['run']}, band {b} "
               f"fine {f} dsm {d}, {low['since'] * 1e9:.3f} ns into that code (t = "
               f"{low['time'] * 1e9:.3f} ns); over the runs "
               f"{', '.join(sorted(r for r, _, _ in MINS_RUNNING))}, every node of the DCO "
               f"({len(MINS_RUNNING[0][1])}) from each run's first measurement window (after the "
               f"ring's start) to its end")
    st = dm.lowest_node(MINS)
    b, f, d = st["code"]
    spice.note(f"from en's rise (the ring's start included): {st['min']:.4f} V on {st['node']}, "
               f"run {st['run']}, band {b} fine {f} dsm {d}, t = {st['time'] * 1e9:.3f} ns")
    for fam in PEAK_FAMILIES:
        try:
            r = dm.lowest_node(MINS_RUNNING, fam)
            h = dm.lowest_node(MINS, fam)
        except measure.MeasureError:
            continue
        spice.note(f"lowest {fam}: {r['min']:.4f} V ({r['node']}, run {r['run']}, band "
                   f"{r['code'][0]} fine {r['code'][1]} dsm {r['code'][2]}, "
                   f"{r['since'] * 1e9:.3f} ns into that code); from en's rise {h['min']:.4f} V "
                   f"({h['node']}, run {h['run']})")


def supply_pushing(c, header, netlist, band, fine, period, figures) -> None:
    """Step 4: the code (band, fine, dsm 0) held at c's supply - SUPPLY_STEP_V and + SUPPLY_STEP_V
    (asrota_bench.supply: the deck's one vdd moves, the DCO's supply with every level given in
    vdd), in two runs side by side (code_run with vdd; period: the expected period sizing the
    holds); figures["supply_pushing_per_v"] the centred difference relative to the two
    frequencies' mean (supply.pushing_per_v), with a note giving both.  None, with a note,
    when there is no lock code or a run's periods can't be measured (MeasureError); a run that
    fails or leaves no readable wave (SimError) stops the bench, as every run of it does."""
    figures["supply_pushing_per_v"] = None
    if band is None or fine is None:
        spice.note("supply_pushing_per_v: no lock code, so no supply runs")
        return
    v_lo, v_hi = supply.supply_points(c["vdd"])
    tasks = [code_run(f"dco_supply_{tag}", header, netlist, [(band, int(fine), 0)], [period],
                      guard=SUPPLY_GUARD, hold=SUPPLY_HOLD, phases=UNIT_PHASES, vdd=v)
             for tag, v in (("lo", v_lo), ("hi", v_hi))]
    try:
        (p_lo,), (p_hi,) = spice.run_many(tasks, workers=min(2, spice.jobs()))
        f_lo, f_hi = 1.0 / p_lo, 1.0 / p_hi
        figures["supply_pushing_per_v"] = supply.pushing_per_v(f_lo, f_hi, v_lo, v_hi)
    except measure.MeasureError as why:
        spice.note(f"supply_pushing_per_v: {why}")
        return
    spice.note(f"supply_pushing_per_v: band {band} fine {int(fine)} dsm 0 at {v_lo:.4g} V "
               f"{f_lo / 1e9:.6f} GHz, at {v_hi:.4g} V {f_hi / 1e9:.6f} GHz "
               f"({(f_hi - f_lo) / 1e6 / ((v_hi - v_lo) * 1e3):.3f} MHz/mV); the whole deck's "
               f"vdd moved (the DCO's supply and the code, enable and select sources' level)")
    spice.note("supply runs' cost: " + "; ".join(supply_cost(n) for n in
                                                   ("dco_supply_lo", "dco_supply_hi")))


def supply_cost(name) -> str:
    """One supply run's cost for its note: time points and analysis seconds (COST) and its CPU
    seconds (the ngspice child's rusage, deck.cpu.json in its folder)."""
    got = [x for x in COST if x[0] == name]
    work = (f"{got[-1][1]:.0f} points, {got[-1][2]:.1f} s of analysis" if got
            else "no rusage record")
    try:
        base = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "benches")
        rec = spice.read_cpu_record(base / name / f"deck{spice.CPU_SUFFIX}")
        cpu = f"{rec['cpu_s']:.1f} CPU s"
    except spice.SimError as why:
        cpu = f"CPU record not read ({why})"
    return f"{name} {work}, {cpu}"


def band_settle_s(netlist: str) -> list[float]:
    """Settling time of each band bit's switch nodes after the bit turns off, bit 0 first:
    NODE_SETTLE for every bit, once dco_stage's text shows a cell of every bit (mbp<k>) among
    its switched loads (blocks.switch_loads, which fails when they can't be read)."""
    from asrota_bench import blocks
    nodes = blocks.switch_loads(netlist)
    out = []
    for k in range(dco_deck.NB):
        cells = [n for n in nodes if n.startswith("mbp") and blocks.switch_bit(n) == f"band{k}"]
        if not cells:
            raise measure.MeasureError(f"no switch node of band{k} (mbp{k}) in dco_stage")
        out.append(NODE_SETTLE)
    return out


def need_cells(netlist: str) -> str:
    """Every block the bench simulates must be in its netlist ($SIGNOFF_NETLIST, the bench's
    cell list): the DCO's leaves, the phase multiplexer, the outbuf and div16 (on q0)."""
    for cell in ("dco_stage", "phbuf", "outbuf", "phmux", "div16"):
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.M | re.I):
            raise spice.SimError(f"{cell} is not in the bench's netlist (its cell list in "
                                 f"signoff/asrota.toml)")
    return netlist


def chunks(items, n):
    """items in n runs of about equal length, in order."""
    k = -(-len(items) // n)
    return [items[i:i + k] for i in range(0, len(items), k)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    spice.add_wires_option(ap)
    args = ap.parse_args(argv)
    spice.set_wires(args.wires)
    t_start = time.time()
    c = spice.corner()
    spice.note(f"wire loads at {spice.wires():g} times the stated ones")
    header = spice.header_text()
    netlist = need_cells(spice.leaf_netlist_text())
    # nominal runs: parallel instances merged (exact for BSIM-CMG, 1.5x faster); the mismatch
    # runs keep every instance with its own offset
    nominal = spice.merge_parallel(netlist)
    # every node of the DCO (dco_core's nets and the phase bus), whose highest voltage each
    # nominal code run records
    peak_nodes = dco_deck.dco_nodes(nominal, dco_deck.parents_inline())
    out_dir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "benches")
    out_dir.mkdir(parents=True, exist_ok=True)

    # 1. calibration
    cal_bands = [0, 32, 64, 96, 127]
    prior = [PRIOR[c["process"]] * (120e-12 + 2.6e-12 * b) for b in cal_bands]
    cal = spice.run_many([code_run("dco_cal", header, nominal, [(b, 16, 0) for b in cal_bands],
                                   [2.0 * p for p in prior], steps=50, guard=1.0,
                                   peak_nodes=peak_nodes)])[0]
    t_est = np.interp(np.arange(128), cal_bands, cal) * 1.05
    f_est = 1.05 / t_est

    # 2. band table over the bands from F_LO to F_HI (one more at each end), each band at its
    # two end fine codes in serpentine order (one of band or fine changes at a time), beside
    # the 30 mismatch runs at the band nearest 4.0 GHz by the calibration (middle fine code)
    inside = [b for b in range(128) if F_LO <= f_est[b] <= F_HI]
    if not inside:
        raise measure.MeasureError("no band between F_LO and F_HI by the calibration")
    bands = list(range(max(0, inside[0] - 1), min(127, inside[-1] + 1) + 1))
    b_ph = int(np.argmin(np.abs(f_est - TARGET)))
    tasks, layout = [], []
    settle_s = band_settle_s(nominal)
    spice.note("band bits' settling after turning off (ns): "
               + ", ".join(f"{x * 1e9:.2f}" for x in settle_s))
    for g, part in enumerate(chunks(bands, spice.jobs())):
        codes = []
        for i, b in enumerate(part):
            codes += [(b, f, 0) for f in (FINE if i % 2 == 0 else FINE[::-1])]
        ps = [t_est[b] for b, _, _ in codes]
        guards = band_guards(codes, ps, settle_s)
        tasks.append(code_run(f"dco_bands{g}", header, nominal, codes, ps, guard=guards,
                              hold=[g_ + HOLD - GUARD for g_ in guards],
                              peak_nodes=peak_nodes))
        layout.append(codes)
    for s in SEEDS:
        tasks.append(phase_run(s, spice.header_text(seed=s), netlist, b_ph, 16,
                               t_est[b_ph] / 1.05))
    res = spice.run_many(tasks)
    errs = res[len(layout):]
    period = {}
    for codes, ps in zip(layout, res[:len(layout)]):
        for code, p in zip(codes, ps):
            period[code] = p
    freq = {k: 1.0 / p for k, p in period.items()}
    # a band's entry: lowest fine code, the middle of its range, highest fine code
    table = {b: (freq[(b, 0, 0)], 0.5 * (freq[(b, 0, 0)] + freq[(b, 32, 0)]), freq[(b, 32, 0)])
             for b in bands}
    intervals = [(table[b][0], table[b][2]) for b in bands]

    figures = {}
    try:
        lo, hi = measure.gapfree_range(intervals, TARGET)
        figures["f_min_ghz"], figures["f_max_ghz"] = lo / 1e9, hi / 1e9
        if lo == min(min(iv) for iv in intervals) and bands[-1] < 127:
            spice.note(f"the gap-free range reaches the last band measured ({bands[-1]}): "
                       f"f_min_ghz is where the table ends")
        if hi == max(max(iv) for iv in intervals) and bands[0] > 0:
            spice.note(f"the gap-free range reaches the first band measured ({bands[0]}): "
                       f"f_max_ghz is where the table ends")
    except measure.MeasureError as why:
        spice.note(f"gap-free range: {why}")
        figures["f_min_ghz"] = figures["f_max_ghz"] = None
    figures["band_overlap_pct"] = measure.band_overlap_pct(intervals)
    figures["phase_error_ps"] = dm.worst(errs) * 1e12
    figures["mismatch_seeds"] = len(errs)
    spans = dm.fine_span_lsb(period, bands)
    spice.note(f"bands {bands[0]} to {bands[-1]} measured; fine span {min(spans):.2f} to "
               f"{max(spans):.2f} band steps; phase spacing runs at band {b_ph}, fine 16")
    try:
        lock = dm.lock_band(table, TARGET)
    except measure.MeasureError as why:
        spice.note(f"lock band: {why}")
        lock = None

    # 3. the lock band's unit steps in one run, held UNIT_HOLD periods each (UNIT_CODES):
    # fine 0, 8, 16, 17, 24, 32 for the fine gain, and the dsm half unit and one fine unit each
    # twice between two holds of fine 16, so a slow drift of the switch nodes cancels from both
    # steps; periods on q1..q7
    if lock is not None:
        labels = [c for c, _ in UNIT_CODES]
        codes = [(lock, f, d) for _, (f, d) in UNIT_CODES]
        ps = spice.run_many([code_run("dco_units", header, nominal, codes,
                                      [t_est[lock]] * len(codes), guard=UNIT_GUARD,
                                      hold=UNIT_HOLD, phases=UNIT_PHASES,
                                      peak_nodes=peak_nodes)])[0]
        f = [1.0 / p for p in ps]
        figures["kdsm_mhz"] = dm.unit_step(f, labels, "dsm") / 1e6
        figures["kfine_unit_mhz"] = dm.unit_step(f, labels, "fine17") / 1e6
        figures["dsm_unit_share"] = figures["kdsm_mhz"] / figures["kfine_unit_mhz"]
        figures["dsm_step_ps"] = 1e12 * dm.unit_step(ps, labels, "dsm")
        figures["fine_step_ps"] = 1e12 * dm.unit_step(ps, labels, "fine17")
        sel = [i for i, (_, (ff, d)) in enumerate(UNIT_CODES) if d == 0]
        fine_codes = [UNIT_CODES[i][1][0] for i in sel]
        fine_f = [f[i] for i in sel]
        figures["kfine_mhz"] = dm.gain_per_code(fine_codes, fine_f) / 1e6
        figures["kband_mhz"] = dm.band_lsb_gain(table, lock) / 1e6
        figures["lock_band"] = lock
        fit = np.polyfit(fine_codes, fine_f, 1)
        figures["lock_fine"] = dm.nearest_code(range(33), np.polyval(fit, np.arange(33)), TARGET)
        for code, p in zip(codes, ps):
            period.setdefault(code, p)
            freq.setdefault(code, 1.0 / p)

    # 4. the supply pushing at the lock code (lock_band, lock_fine, dsm off): the same code
    # held from the start at the corner's supply - and + SUPPLY_STEP_V, two runs side by side
    supply_pushing(c, header, nominal, lock, figures.get("lock_fine"),
                   None if lock is None else t_est[lock], figures)

    with open(out_dir / "dco_band_table.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["# DCO band table, corner " + c["name"] + ", written by benches/dco.py"])
        wr.writerow(["band", "fine", "dsm", "f_ghz", "period_ps"])
        for (b, f, d) in sorted(period):
            wr.writerow([b, f, d, f"{freq[(b, f, d)] / 1e9:.6f}", f"{period[(b, f, d)] * 1e12:.4f}"])

    for name in ("f_min_ghz", "f_max_ghz", "band_overlap_pct", "kfine_mhz", "kfine_unit_mhz",
                 "kdsm_mhz", "dsm_unit_share", "dsm_step_ps", "fine_step_ps", "kband_mhz",
                 "lock_band", "lock_fine", "phase_error_ps",
                 "mismatch_seeds", "supply_pushing_per_v"):
        spice.emit(name, figures.get(name))
    node_peaks(c)
    node_mins(c)
    pts = sum(x[1] for x in COST)
    cpu = sum(x[2] for x in COST)
    spice.note(f"cost: {len(COST)} ngspice runs, {pts:.0f} time points, {cpu / 60:.1f} core-min "
               f"of analysis; bench time {(time.time() - t_start) / 60:.1f} min, "
               f"{spice.jobs()} runs side by side")
    with open(out_dir / "dco_cost.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["# ngspice cost of each run of the DCO bench (rusage), corner " + c["name"]])
        wr.writerow(["run", "time_points", "analysis_s"])
        for row in sorted(COST):
            wr.writerow([row[0], f"{row[1]:.0f}", f"{row[2]:.2f}"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as why:
        spice.fail(str(why))
