"""Standby and wake on transistors (a make target, `make wake-start`; not a sign-off bench, not
in CI): Asrota's whole closed loop on transistors as the loop bench builds it
(benches/loop.py's deck: refbuf from a source with a real impedance and edges, bbpd,
dco_core, div16, phdiv with fc_req, two outbufs, every block loaded by its next stage, the
logic asrota_ctrl under d_cosim from `make build`), started as the loop bench starts (a preset
start at the lock code at the tracking gains), locked, then put in standby by a CTRL.standby
write of 1 (HOLD: the divider held with the ring running, then STANDBY: the ring parked), a
few reference cycles in standby, then woken by a CTRL.standby write of 0.

The start: the loop bench's register writes (benches/loop.py register_writes: band and fine
presets, the preset start, GAINACQ equal to GAIN, its claim window CLAIM_W / CLAIM_M and
losing window) with the fine preset the word of 4.000 GHz on the model anchored at this
corner's lock code (the block tables of tests/cases/blocks_<corner>.json, written by
benches/model.py --write-case, stand in for the loop bench's block runs, which this run does
not make: loop.py model_lock_word; 0x0A3E at tt, the loop bench's own preset in the CI run on
90ca9bf), and, in the place of the loop bench's ratio write timed from the lock flag, RATIO =
24 at cycle RATIO_CYCLE (before the loop closes; the ratio at which the sequencer's HOLD is
sized, clk_fab's high phase 3 ns).  The start's phase error is aimed at AIM_ERROR (0 ps, where
the loop bench aims +20 ps, its settling step), so that the first lock comes soon: the
reference is shifted from START_CYCLE on by the loop bench's aim (aim_start with its
START_BIAS).

The standby: register writes timed from the lock flag by the co-simulation wrapper
(benches/cosim/asrota_cosim.sv): CTRL = enable | preset | standby at the STANDBY_AFTER_LOCK-th
falling edge after the flag rose, then STANDBY_FILL writes to an unused address (ignored:
regs.sv), one a cycle, then CTRL = enable | preset (the wake).  So the wake's write comes
STANDBY_FILL + 1 edges after the standby's, whatever the cycle of the lock.

The run stops (ngspice `stop when` on two readout nodes that load nothing) WAKE_STOP_AFTER_LOCK
cycles after the lock flag rose again after the wake (the flag's first lock falls at the entry,
long before that age), or FALLBACK_STOP_NS into a third time of the ring parked (the first
is the start's, the second the standby's, a third is a wake's fallback to a band search; the
run then ends in that search's LOAD, not after its trials), or at the cap (the logic twin's
schedule plus CAP_MARGIN cycles).

Prints (noiseless run; schematic):
  start_error_ps                           the detector's input time error at the start's
                                           first comparison after the loop closed (aimed at
                                           AIM_ERROR)
  wake_band_before, wake_band_after        the band at the pins at the entry (HOLD) and at the
                                           ring's restart
  wake_fine_units_before, wake_fine_units_after   the loaded fine units there (thermometer
                                           plus the dsm unit's half)
  wake_codes_equal                         1 when both pairs are equal
  wake_code_changes                        changes of the band or the fine units from the
                                           entry to the clock edge of the wake's last
                                           divider release, from which the loop runs (0)
  standby_park_cycles                      cycles from the park to the wake's release
  wake_freq_err_pct                        clk_4g's frequency error against 4.000 GHz at the
                                           first rising reference edge after the restart (the
                                           period that spans it)
  fab_min_phase_entry_pct, fab_min_phase_wake_pct   clk_fab's shortest high or low phase as a
                                           share of its period at ratio 24, from two periods
                                           before the entry to the wake, and from the wake to
                                           the end (at least 40)
  wake_first_error_ps                      the detector's input time error at the first
                                           comparison after the wake's last divider release
  wake_lock_cycles, wake_lock_ns           from the edge that saw standby = 0 (the wake's
                                           release) to the lock flag's rise
  wake_restarts, wake_parks                divider restarts and ring parks after the wake's
                                           last release (0 and 0: no fallback, no band search)
  wake_fallback                            1 when the ring was parked again after the wake
  and notes: the first periods of clk_4g and clk_fab after the restart and the phase error
  cycle by cycle from the wake, and the logic twin's schedule on the model (model only).

  python3 benches/wake_start.py [--corner tt_0p70_25c] [--measure-only]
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
from asrota_bench import loop_bench  # noqa: E402
from asrota_bench import loop_measure as lm  # noqa: E402
from asrota_bench import measure as m  # noqa: E402
from asrota_bench import spice  # noqa: E402
from asrota_bench import wake_measure as wm  # noqa: E402


lb = loop_bench.load()
RM = lb.RM

AIM_ERROR = 0.0          # the start's phase error at the detector aimed at (transistors)
RATIO_CYCLE = 6          # RATIO = 24 written here: after the loop bench's six writes, before
                         # the loop closes (cycle 8); it goes out by the fc handshake after the
                         # start's last divider release and its hold
STANDBY_AFTER_LOCK = 6   # the standby write: at this falling edge after the one at which the
                         # lock flag rose (REL-timed), so that the ratio change is out and
                         # clk_fab has run whole periods at 24 before the entry (checked on the
                         # twin before the run)
STANDBY_FILL = 4         # writes between the standby's and the wake's: the wake's write
                         # comes 5 edges after the standby's; the sequencer sees each one edge
                         # later, so HOLD 2 edges, then the ring parked for 3 edges before the
                         # wake's release and 4 before its restart.  The first two give GAINACQ
                         # and LOCKCLAIM back their resets (the loop bench writes GAINACQ equal
                         # to GAIN and a claim window of its own for its start), so that the
                         # wake runs as the logic's reset configuration does (the gear's first
                         # stage, the reset claim windows: rtl/sequencer.sv, "wake"); the rest
                         # go to an unused address
A_UNUSED = 0xF           # an address that reads 0 and ignores writes (rtl/regs.sv)
WAKE_STOP_AFTER_LOCK = STANDBY_AFTER_LOCK + 4   # the lock stop's age (cycles): above the first
                         # lock's age at the entry (STANDBY_AFTER_LOCK + 2 at most)
FALLBACK_STOP_NS = 6.0   # the fallback stop: this far into a third park of the ring
CAP_MARGIN = 24          # cycles past the twin's predicted end
N_PERIODS_4G = 12        # clk_4g periods printed after the restart
N_PERIODS_FAB = 6        # clk_fab periods printed after the wake's release
N_ERRORS = 40            # reference cycles of the error printed from the wake
PHASE_MIN_PCT = 40.0     # no clk_fab phase shorter than this share of its period
BAND_NODES = [f"band{k}" for k in range(6, -1, -1)]
PROBES = ["en_dco", "div_rstb", "lol", "dsm"] + BAND_NODES


def writes_for(band: int, fine_word: int) -> tuple[list, list]:
    """(cycle-timed writes, lock-timed lines): the loop bench's writes without its lock-timed
    ratio write, RATIO = 24 at RATIO_CYCLE, then the standby, GAINACQ and LOCKCLAIM back at
    their resets and the fill, and the wake, each a line of the co-simulation wrapper (cycle,
    address, data) in file order."""
    base = [w for w in lb.register_writes(band, fine_word) if w[0] < lb.REL]
    if RATIO_CYCLE in {c for c, _, _ in base} or RATIO_CYCLE >= lb.ENABLE_CYCLE + lb.RUN_AFTER:
        raise ValueError("the ratio write must take a free cycle before the loop closes")
    timed = sorted(base + [(RATIO_CYCLE, RM.A_RATIO, lb.FC_RATIO24)])
    run = RM.CTRL_ENABLE | RM.CTRL_PRESET
    resets = [(0, RM.A_GAINACQ, RM.KP_ACQ | RM.KI_ACQ << 8),
              (0, RM.A_LOCKCLAIM, RM.CLAIM_W | RM.CLAIM_M << 8)]
    lines = ([(lb.REL + STANDBY_AFTER_LOCK, RM.A_CTRL, run | RM.CTRL_STANDBY)] + resets
             + [(0, A_UNUSED, 0)] * (STANDBY_FILL - len(resets)) + [(0, RM.A_CTRL, run)])
    return timed, lines


def regs_hex(timed, lines) -> str:
    """The lines as benches/cosim/asrota_cosim.sv reads them (at most 64)."""
    rows = list(timed) + list(lines)
    if len(rows) > 64:
        raise ValueError("the wrapper takes at most 64 lines")
    return "".join(f"{c:04X}{a:02X}{d:04X}\n" for c, a, d in rows)


def twin_schedule(params, timed, lines, ref_phase_s: float, n_cycles: int):
    """The logic twin (model/logic_twin.py) in the model's loop (model.loop.Plant, noiseless)
    with the wrapper's lines performed as the wrapper performs them (file order, one a cycle;
    a cycle-timed line at the first cycle at or after its own, a lock-timed one at the k-th
    falling edge after the one at which the flag rose, the flag high since).  Returns the
    trace, the cycles at which each line was written and fc after each edge."""
    from model import loop as ml
    from model.logic_twin import AsrotaLogic
    logic = AsrotaLogic()
    logic.reset()
    plant = ml.Plant(params, n_cycles, None, ref_phase_s=ref_phase_s, noise=False)
    rows = list(timed) + list(lines)
    ptr, lk, locked, written, fcs = 0, 0, 0, [], []
    for k in range(n_cycles):
        up = plant.detect()
        if ptr < len(rows):
            c, a, d = rows[ptr]
            due = (locked and lk + 1 >= c - lb.REL) if c & lb.REL else c <= k
            if due:
                logic.write(a, d)
                written.append(k)
                ptr += 1
        out = logic.clock(up, plant.fb_edges)
        fcs.append(int(out.fc))
        lk = lk + 1 if locked else 0
        locked = out.locked
        plant.apply(out)
    return plant.trace(), written, np.array(fcs)


def patch_deck(deck: str, en_low_stop_s: float) -> str:
    """The loop bench's deck with this run's probes saved and written and a second stop: a
    readout node park_t that counts the time (0.1 V a ns) the ring's enable is low, and a stop
    when it passes en_low_stop_s.  Fails when the deck's lines are not the ones expected."""
    save = "save ref fb clk_4g clk_fab locked up units lock_age"
    wr = "wrdata loop_wave.txt v(ref) v(fb) v(clk_4g) v(clk_fab) v(locked) v(up) v(units)"
    stop = next((ln for ln in deck.splitlines() if ln.startswith("stop when v(lock_age)")), None)
    for key in (save, wr, stop, ".control"):
        if key is None or deck.count(key) != 1:
            raise spice.SimError("the loop bench's deck no longer has the lines this run patches")
    deck = deck.replace(save, save + " park_t " + " ".join(PROBES))
    deck = deck.replace(wr, wr + "".join(f" v({n})" for n in PROBES))
    deck = deck.replace(stop, stop + f"\nstop when v(park_t) > {0.1e9 * en_low_stop_s:.4g}")
    deck = deck.replace(".control", "* readout only (no load on en_dco): the time the ring's "
                        "enable is low, 0.1 V a ns\nBpark 0 park_t I = v(en_dco) < {vdd/2} ? "
                        "1u : 0\nCpark park_t 0 10f\n.control")
    return deck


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
    params = md.anchored(params, band, fine0, float(codes["period_s"]))
    fine_word = int(round(lb.model_lock_word(params, band) * 256))
    timed, lines = writes_for(band, fine_word)
    process = spice.corner()["process"]
    bias = lb.START_BIAS[process]
    # aim_start aims the model at START_ERROR - bias: the bias moved so that it aims at
    # AIM_ERROR - START_BIAS, the transistors' AIM_ERROR
    base, target, (lo, hi) = lb.aim_start(params, timed, bias=bias + lb.START_ERROR - AIM_ERROR)
    shift = base - target
    spice.note(f"preset start at band {band}, fine word 0x{fine_word:04X} "
               f"({fine_word / 256:.4f} units, the model's 4.000 GHz word at the lock code "
               f"{band}/{fine0} of {case.relative_to(ROOT)}); reference shifted by "
               f"{shift * 1e12:.1f} ps from cycle {lb.START_CYCLE} on (model: "
               f"{base * 1e12:.1f} ps unshifted, aimed at {target * 1e12:+.1f} ps, the "
               f"transistors' {AIM_ERROR * 1e12:+.1f} ps less the start bias)")
    # the twin's schedule, the model started at the transistors' aim (model only)
    n_twin = 200
    phase = lb.start_phase_for(params, timed, AIM_ERROR)
    tr, written, fcs = twin_schedule(params, timed, lines, phase, n_twin)
    if len(written) != len(timed) + len(lines):
        spice.fail("on the twin the standby's lines are never all written (no lock?)")
    w_stby, w_wake = written[len(timed)], written[-1]
    en = np.asarray(tr.en_dco)
    out24 = np.nonzero(fcs == lb.FC_RATIO24)[0]
    if out24.size == 0 or out24[0] + 4 > w_stby:
        # fc out at n, fc_req toggles at n + 1, then two periods at 24 (3 cycles) at least
        spice.fail("on the twin the ratio 24 is not out 4 cycles before the standby's write")
    lock_rises = np.nonzero((tr.locked[1:] == 1) & (tr.locked[:-1] == 0))[0] + 1
    wake_lock = lock_rises[lock_rises > w_wake]
    en_r = np.nonzero((en[1:] == 1) & (en[:-1] == 0))[0] + 1
    en_f = np.nonzero((en[1:] == 0) & (en[:-1] == 1))[0] + 1
    parks = en_f[en_f > w_wake]
    e = np.asarray(tr.err_s, float)
    run_wk = np.asarray(tr.div_rstb)
    spice.note(f"twin on the model (noiseless): lock flag at cycle {lock_rises[0]}, standby "
               f"written at {w_stby} (fc at ratio 24 from {out24[0]}), ring parked at {en_f[0]}, wake written at {w_wake}, "
               f"ring restarted at {en_r[en_r > w_wake][0] if np.any(en_r > w_wake) else 'never'}; "
               + (f"lock again at cycle {wake_lock[0]}" if wake_lock.size else "no lock after the wake")
               + (f", ring parked again (fallback) at cycle {parks[0]}" if parks.size else ""))
    k_rel = int(np.nonzero(run_wk[w_wake:] == 0)[0][0]) + w_wake if np.any(run_wk[w_wake:] == 0) else None
    if k_rel is not None:
        first = e[k_rel + 1:]
        first = first[np.isfinite(first)]
        spice.note(f"twin: the model's first error after the wake's release "
                   f"{first[0] * 1e12:+.1f} ps" if first.size else "twin: no error after the wake")
    end_pred = (int(wake_lock[0]) + WAKE_STOP_AFTER_LOCK if wake_lock.size
                else int(parks[0]) + 2 if parks.size else n_twin - CAP_MARGIN)
    cycles = end_pred + CAP_MARGIN
    # the fallback stop: the start's park (t = 0 to en_dco's first rise) and the standby's,
    # from the twin's cycles, plus FALLBACK_STOP_NS
    t_fall = lambda k: lb.T_REF / 4 + (k + lb.PRE) * lb.T_REF + lb.T_REF / 2  # noqa: E731
    stby_park = en_r[en_r > w_wake][0] - en_f[0] if np.any(en_r > w_wake) else 0
    en_low_stop = t_fall(en_r[0]) + stby_park * lb.T_REF + FALLBACK_STOP_NS * 1e-9
    vdd = float(spice.corner()["vdd"])
    if not lb.COSIM.exists():
        spice.fail(f"{lb.COSIM.relative_to(ROOT)} is missing: run `make build` first")
    t_stop = lb.T_RSTN + (cycles + lb.SYNC_EDGES) * lb.T_REF
    folder = spice.run_folder("wake_start")
    hexfile = folder / "cosim_regs.hex"
    if not args.measure_only:
        hexfile.write_text(regs_hex(timed, lines))
    elif not hexfile.exists() or hexfile.read_text() != regs_hex(timed, lines):
        spice.fail(f"{hexfile} is missing or not this run's register writes")
    deck = patch_deck(lb.deck(spice.header_text(), t_stop, shift,
                              stop_after_lock=WAKE_STOP_AFTER_LOCK), en_low_stop)
    spice.note(f"run to {t_stop * 1e9:.1f} ns at most ({cycles} cycles); stops "
               f"{WAKE_STOP_AFTER_LOCK} cycles after a lock after the wake or "
               f"{FALLBACK_STOP_NS:g} ns into a third park (en_dco low for "
               f"{en_low_stop * 1e9:.1f} ns in all)")
    names = ["ref", "fb", "clk_4g", "clk_fab", "locked", "up", "units"] + PROBES
    start = time.time()
    try:
        if args.measure_only:
            old = folder / "wake.sp"
            if not old.exists() or old.read_text().split("\n.control")[0] != deck.split("\n.control")[0]:
                spice.fail(f"{old} is missing or not the deck built now: run without --measure-only")
            spice.note(f"measured from the waveforms of the run in {folder} (no ngspice run)")
        else:
            spice.run(deck, folder, "wake", needs=["loop_wave.txt"])
            spice.note(f"run took {time.time() - start:.0f} s at {args.corner}; folder {loop_bench.shown(folder)}")
        w = spice.read_wrdata(folder / "loop_wave.txt", names)
    except spice.SimError as error:
        spice.fail(str(error))
    fig = measure(w, vdd)
    for name in FIGURES:
        spice.emit(name, fig.get(name))
    spice.cost_note()
    return 0


FIGURES = ("start_error_ps", "wake_band_before", "wake_band_after", "wake_fine_units_before",
           "wake_fine_units_after", "wake_codes_equal", "wake_code_changes",
           "standby_park_cycles", "wake_freq_err_pct", "fab_min_phase_entry_pct",
           "fab_min_phase_wake_pct", "wake_first_error_ps", "wake_lock_cycles", "wake_lock_ns",
           "wake_restarts", "wake_parks", "wake_fallback")


def measure(w: dict, vdd: float) -> dict:
    """The run's figures from its waveforms (the module docstring's names)."""
    t = w["time"]
    fig: dict = {}
    cyc = lb.logic_cycles(t, w["ref"], vdd)
    try:
        ev = wm.standby_events(t, w["en_dco"], w["div_rstb"], vdd, cyc)
    except m.MeasureError as why:
        spice.note(f"standby: {why}")
        return fig
    lk = m.edges(t, w["locked"], vdd / 2, True)
    first_lock = (wm.cycle_of(float(lk[0]), cyc) if lk.size and lk[0] >= cyc[0] else None)
    spice.note(f"cycles: the lock flag first raised at {first_lock}; " + "entry (HOLD) "
               "{entry_cycle}, park {park_cycle}, wake {wake_cycle}, restart {restart_cycle}, "
               "ALIGN {align_cycle}, release {release_cycle}".format(**ev))
    fig["standby_park_cycles"] = ev["wake_cycle"] - ev["park_cycle"]
    # the codes at the pins: at the entry's edge (just after it: the filter's last update is
    # at the edge before) and at the ring's restart
    def codes_at(tx):
        bits = [np.interp(tx, t, w[n]) for n in BAND_NODES]
        return wm.band_code(bits, vdd), float(np.interp(tx, t, w["units"]))
    try:
        b0, u0 = codes_at(ev["entry"] + 0.2e-9)
        b1, u1 = codes_at(ev["restart"] + 0.2e-9)
        fig.update(wake_band_before=b0, wake_band_after=b1, wake_fine_units_before=u0,
                   wake_fine_units_after=u1,
                   wake_codes_equal=int(b0 == b1 and abs(u0 - u1) < 0.05))
        band_v = sum((w[n] > vdd / 2).astype(float) * (1 << (6 - i))
                     for i, n in enumerate(BAND_NODES))
        # to the release's clock edge: the loop runs from that edge on (its dsm and filter)
        t_run = cyc[ev["release_cycle"]]
        fig["wake_code_changes"] = (wm.code_changes(t, band_v, ev["entry"] + 0.2e-9, t_run, 1.0)
                                    + wm.code_changes(t, w["units"], ev["entry"] + 0.2e-9,
                                                      t_run, 0.5))
    except m.MeasureError as why:
        spice.note(f"codes: {why}")
    ref_r = m.edges(t, w["ref"], vdd / 2, True)
    out_r = m.edges(t, w["clk_4g"], vdd / 2, True)
    try:
        p4 = wm.first_periods(out_r, ev["restart"], N_PERIODS_4G)
        spice.note("first clk_4g periods after the restart (ps): "
                   + " ".join(f"{x * 1e12:.2f}" for x in p4))
        t_ref1 = ref_r[ref_r > ev["restart"]][0]
        fig["wake_freq_err_pct"] = wm.freq_error_pct(out_r, t_ref1, lb.T_DCO)
    except (m.MeasureError, IndexError) as why:
        spice.note(f"clk_4g after the restart: {why}")
    fab_r = m.edges(t, w["clk_fab"], vdd / 2, True)
    fab_f = m.edges(t, w["clk_fab"], vdd / 2, False)
    t_fab = 24 * lb.T_DCO
    try:
        before = fab_r[fab_r < ev["entry"]]
        if before.size >= 3:
            spice.note("clk_fab periods before the entry (DCO periods): "
                       + " ".join(f"{x / lb.T_DCO:.3f}" for x in np.diff(before[-3:])))
        pf = wm.first_periods(fab_r, ev["release"], N_PERIODS_FAB)
        spice.note("first clk_fab periods after the wake's release (DCO periods): "
                   + " ".join(f"{x / lb.T_DCO:.3f}" for x in pf))
    except m.MeasureError as why:
        spice.note(f"clk_fab periods: {why}")
    for name, t0, t1 in (("fab_min_phase_entry_pct", ev["entry"] - 2 * t_fab, ev["wake"]),
                         ("fab_min_phase_wake_pct", ev["wake"], float(t[-1]))):
        try:
            share, kind, at = wm.shortest_phase(fab_r, fab_f, t0, t1, t_fab)
            fig[name] = share * 100
            spice.note(f"{name}: shortest phase {kind}, {share * 100:.1f} % of 24 DCO periods, "
                       f"from {at * 1e9:.3f} ns")
        except m.MeasureError as why:
            spice.note(f"{name}: {why}")
    fb_r = m.edges(t, w["fb"], vdd / 2, True)
    # the start, judged as the loop bench judges it: from the rising edge after the edge at
    # which the loop closes
    first = ref_r[(ref_r > cyc[lb.ENABLE_CYCLE + lb.RUN_AFTER]) & (ref_r < ev["entry"])]
    e0 = lm.detector_errors(first, fb_r, lb.T_REF) if first.size else np.array([])
    e0 = e0[np.isfinite(e0)]
    fig["start_error_ps"] = float(e0[0] * 1e12) if e0.size else None
    refs = ref_r[ref_r > ev["wake"]]
    if refs.size:
        errs = lm.detector_errors(refs, fb_r, lb.T_REF)
        spice.note("detector error a cycle from the wake (ps; nan: no feedback edge): "
                   + " ".join("nan" if not np.isfinite(x) else f"{x * 1e12:.1f}"
                              for x in errs[:N_ERRORS]))
        after_rel = np.isfinite(errs) & (refs > ev["release"])
        if np.any(after_rel):
            fig["wake_first_error_ps"] = float(errs[after_rel][0] * 1e12)
    try:
        fig["wake_lock_cycles"], dt = wm.lock_after(ev["wake"], lk, cyc)
        fig["wake_lock_ns"] = dt * 1e9
    except m.MeasureError as why:
        spice.note(f"lock after the wake: {why}")
    fig["wake_restarts"], fig["wake_parks"] = wm.restarts_after(
        m.edges(t, w["div_rstb"], vdd / 2, False), m.edges(t, w["en_dco"], vdd / 2, False),
        ev["release"])
    fig["wake_fallback"] = int(fig["wake_parks"] > 0)
    en_f = m.edges(t, w["en_dco"], vdd / 2, False)
    en_f = en_f[en_f > ev["release"]]
    if en_f.size:
        spice.note(f"the ring parked again (a fallback's LOAD) at cycle "
                   f"{wm.cycle_of(float(en_f[0]), cyc)}, {wm.cycle_of(float(en_f[0]), cyc) - ev['release_cycle']} "
                   f"edges after the wake's release")
    lol = lm.levels_at(np.array([t[-1]]), t, w["lol"], vdd)[0]
    spice.note(f"run ended at {t[-1] * 1e9:.1f} ns (logic cycle {cyc.size - 1}); lol at the "
               f"end {lol}; band at the end {wm.band_code([w[n][-1] for n in BAND_NODES], vdd)}")
    return fig


if __name__ == "__main__":
    sys.exit(main())
