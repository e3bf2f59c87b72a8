"""DCO sign-off bench (bench "dco" of signoff/asrota.toml): Asrota's ring DCO with its phase
buffers, the phase bus and its loads (phase multiplexer, div16, clk_4g outbuf).

Prints, for the corner of the run:
  f_min_ghz, f_max_ghz   ends of the gap-free tuning range holding 4.0 GHz, over all bands and
                         fine codes (band intervals from fine code 0 to 32, dsm off)
  band_overlap_pct       worst overlap of adjacent bands, share of the wider band's fine span
  kfine_mhz, kdsm_mhz, kband_mhz   frequency change per fine unit, per dsm unit and per band
                         LSB near 4.0 GHz (negative: a code step up adds capacitance)
  lock_band, lock_fine   the band holding 4.0 GHz nearest its middle fine code, and the fine
                         code nearest 4.0 GHz in it
  phase_error_ps         worst deviation of the eight phase spacings at the phase bus from T/8,
                         band nearest 4.0 GHz, middle fine code, over seeds 1..30, untrimmed
  mismatch_seeds         30
and writes the band table (every band at fine 0, 16 and 32; every fine code of the lock band,
and its middle code with dsm on) to $SIGNOFF_DIR/dco_band_table.csv.

Runs (each its own ngspice, in its own folder, spice.jobs() side by side):
  1. calibration: bands 0, 32, 64, 96, 127 at fine 16, generous holds; gives the expected
     period of every band, so the next runs hold each code just long enough;
  2. band table: bands in four runs, codes changed inside each transient by PWL code sources
     with real edges through a source resistance, each code held 2.35 expected periods, its
     period measured on all eight bus phases after a guard of 1.1 period; 50 steps a cycle;
     beside them the 30 mismatch runs (delvtrand on every leaf transistor, header seed k) at
     the band nearest 4.0 GHz by the calibration, middle fine code, 200 steps a cycle, three
     periods after en rises skipped and two measured;
  3. the lock band's fine sweep, in two runs.
"""
from __future__ import annotations

import csv
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from asrota_bench import measure, spice  # noqa: E402
import dco_deck  # noqa: E402
import dco_measure as dm  # noqa: E402

TARGET = 4.0e9
FINE = (0, 16, 32)
SEEDS = range(1, 31)
T_EN = 150e-12     # en rises after the parked state has settled from the initial condition
PHASES = tuple(f"q{k}" for k in range(8))
HOLD, GUARD = 2.35, 1.1         # code hold and measurement guard, in expected periods: a band
# change settles within the first period after it (a bit switched off clamps its floating
# node), so the guard skips more than one period
# Prior period of band b at tt before calibration (ps), used only to size the calibration run.
PRIOR = {"tt": 1.0, "ss": 1.45, "ff": 0.75}


def schedule_for(codes, periods, t_first):
    """codes [(band, fine, dsm)], expected periods: start times, first code from t=0 held
    until t_first plus its hold."""
    sched, t = [], 0.0
    for i, ((b, f, d), p) in enumerate(zip(codes, periods)):
        sched.append((t, b, f, d))
        t = (t_first if i == 0 else t) + HOLD * p
    return sched, t


def code_run(name, header, netlist, codes, periods, steps=50, guard=GUARD):
    """One transient through codes; returns a task giving the period of each code."""
    t_first = T_EN + 6.0 * periods[0]      # start-up: the switched loads settle (fine units: 1 MOhm pull-ups, 0.3 ns)
    sched, t_stop = schedule_for(codes, periods, t_first)
    t_max = min(periods) / steps
    deck = dco_deck.deck(header, netlist, spice.parents_text(), sched, t_stop, t_max,
                         nodes=PHASES, t_en=T_EN)
    win = dm.settle_windows(sched, t_stop, periods, guard)
    win[0] = (t_first + guard * periods[0], win[0][1])
    vdd = spice.corner()["vdd"]

    def task():
        folder = spice.run_folder(name)
        spice.run(deck, folder, needs=["wave.txt"], nice=spice.SIDE_NICE)
        return dm.periods_from_wave(folder / "wave.txt", PHASES, vdd, win)
    return task


def phase_run(seed, header, netlist, band, fine, period):
    """Mismatch run of one seed: start from en, skip 3 periods, measure 2."""
    t_meas = T_EN + 3.0 * period
    t_stop = t_meas + 2.2 * period
    deck = dco_deck.deck(header, netlist, spice.parents_text(), [(0.0, band, fine, 0)], t_stop,
                         period / 200, nodes=PHASES, t_en=T_EN, t_save=t_meas)
    vdd = spice.corner()["vdd"]

    def task():
        folder = spice.run_folder(f"dco_phase_seed{seed}")
        spice.run(deck, folder, needs=["wave.txt"], nice=spice.SIDE_NICE)
        return dm.phase_error_from_wave(folder / "wave.txt", PHASES, vdd)
    return task


def with_div16(netlist: str) -> str:
    """The bench's cells, plus circuits/div16.sp when built and not among them (the bench's
    cell list in signoff/asrota.toml does not name div16, whose clock input loads q0)."""
    if dco_deck.is_stub("div16") or re.search(r"^\.subckt\s+div16\s", netlist, re.M | re.I):
        return netlist
    spice.note("div16 is not among the bench's cells: circuits/div16.sp is added to its netlist")
    return netlist + "\n" + (spice.ROOT / "circuits" / "div16.sp").read_text()


def main() -> int:
    t_start = time.time()
    c = spice.corner()
    header = spice.header_text()
    netlist = with_div16(spice.leaf_netlist_text())
    mism = spice.with_mismatch(netlist)
    # nominal runs: parallel instances merged (exact for BSIM-CMG, 1.5x faster); the mismatch
    # runs keep every instance with its own offset
    nominal = spice.merge_parallel(netlist)
    for b in dco_deck.stand_ins():
        spice.note(f"{b} is not built yet: an equivalent MOS gate load stands in for its input")
    out_dir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "benches")
    out_dir.mkdir(parents=True, exist_ok=True)

    # 1. calibration
    cal_bands = [0, 32, 64, 96, 127]
    prior = [PRIOR[c["process"]] * (120e-12 + 2.6e-12 * b) for b in cal_bands]
    cal = spice.run_many([code_run("dco_cal", header, nominal, [(b, 16, 0) for b in cal_bands],
                                   [2.0 * p for p in prior], steps=50, guard=1.0)])[0]
    t_est = np.interp(np.arange(128), cal_bands, cal) * 1.05

    # 2. band table and the mismatch runs, side by side.  The mismatch runs take the band
    # nearest 4.0 GHz by the calibration (its middle fine code), so they need not wait for
    # the band table; the lock band from the table is the same or a neighbour.
    b_ph = int(np.argmin(np.abs(t_est / 1.05 - 1.0 / TARGET)))
    groups = [range(0, 32), range(32, 64), range(64, 96), range(96, 128)]
    tasks, layout = [], []
    for g, bands in enumerate(groups):
        codes = [(b, f, 0) for b in bands for f in FINE]
        per = [t_est[b] for b, _, _ in codes]
        tasks.append(code_run(f"dco_bands{g}", header, nominal, codes, per))
        layout.append(codes)
    for s in SEEDS:
        tasks.append(phase_run(s, spice.header_text(seed=s), mism, b_ph, 16, t_est[b_ph] / 1.05))
    res = spice.run_many(tasks)
    errs = res[len(groups):]
    period = {}
    for codes, ps in zip(layout, res[:len(groups)]):
        for code, p in zip(codes, ps):
            period[code] = p
    freq = {k: 1.0 / p for k, p in period.items()}
    table = {b: tuple(freq[(b, f, 0)] for f in FINE) for b in range(128)}
    intervals = [(table[b][0], table[b][2]) for b in range(128)]

    figures = {}
    try:
        lo, hi = measure.gapfree_range(intervals, TARGET)
        figures["f_min_ghz"], figures["f_max_ghz"] = lo / 1e9, hi / 1e9
    except measure.MeasureError as why:
        spice.note(f"gap-free range: {why}")
        figures["f_min_ghz"] = figures["f_max_ghz"] = None
    figures["band_overlap_pct"] = measure.band_overlap_pct(intervals)
    figures["phase_error_ps"] = dm.worst(errs) * 1e12
    figures["mismatch_seeds"] = len(errs)
    spice.note(f"phase spacing runs at band {b_ph}, fine 16, "
               f"{1e-9 / period[(b_ph, 16, 0)]:.4f} GHz nominal")
    try:
        lock = dm.lock_band(table, TARGET)
    except measure.MeasureError as why:
        spice.note(f"lock band: {why}")
        lock = None

    # 3. fine sweep in the lock band, in two runs side by side; the dsm pair first and
    # adjacent: a code's period depends a little on the codes before it (settling of the
    # switched loads, about 0.05 ps), so kdsm is one step of one run
    if lock is not None:
        runs = [[(lock, 16, 0), (lock, 16, 1)] + [(lock, f, 0) for f in range(0, 17)],
                [(lock, f, 0) for f in range(16, 33)]]
        res = spice.run_many([code_run(f"dco_fine{i}", header, nominal, codes,
                                       [t_est[lock]] * len(codes))
                              for i, codes in enumerate(runs)])
        figures["kdsm_mhz"] = (1.0 / res[0][1] - 1.0 / res[0][0]) / 1e6
        fine_p = {}
        for codes, ps in zip(runs, res):
            for code, p in zip(codes, ps):
                fine_p.setdefault(code, []).append(p)
        # fine 16 is measured in both runs (and dsm off twice in the first): their mean
        for code, ps in fine_p.items():
            period[code] = float(np.mean(ps))
            freq[code] = 1.0 / period[code]
        ff = [freq[(lock, f, 0)] for f in range(33)]
        figures["kfine_mhz"] = dm.gain_per_code(range(33), ff) / 1e6
        figures["kband_mhz"] = dm.band_gain(table, lock) / 1e6
        figures["lock_band"] = lock
        figures["lock_fine"] = dm.nearest_code(range(33), ff, TARGET)

    with open(out_dir / "dco_band_table.csv", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["# DCO band table, corner " + c["name"] + ", written by benches/dco.py"])
        wr.writerow(["band", "fine", "dsm", "f_ghz", "period_ps"])
        for (b, f, d) in sorted(period):
            wr.writerow([b, f, d, f"{freq[(b, f, d)] / 1e9:.6f}", f"{period[(b, f, d)] * 1e12:.4f}"])

    for name in ("f_min_ghz", "f_max_ghz", "band_overlap_pct", "kfine_mhz", "kdsm_mhz",
                 "kband_mhz", "lock_band", "lock_fine", "phase_error_ps", "mismatch_seeds"):
        spice.emit(name, figures.get(name))
    spice.note(f"band table in {out_dir / 'dco_band_table.csv'}; bench time "
               f"{(time.time() - t_start) / 60:.1f} min, {spice.jobs()} runs side by side")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError) as why:
        spice.fail(str(why))
