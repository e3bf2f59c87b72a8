#!/usr/bin/env python3
"""Bench `model`: Asrota's block parameters measured on the transistors at the corner of the
run, then the phase-domain model's figures from them.

Block runs (benches/asrota_bench/blocks.py, each its own ngspice in its own folder under
$SIGNOFF_DIR, niced, at most three side by side):
  DCO     find_codes: calibration (band 0 and 127), the steps around the estimated lock band
          (a fine run for a fine unit and the dsm unit, one run for each band line and one
          for the base), one to four verifying runs at the lock code; div16's clock-to-fb
          delay and the ring's start delay from the same runs
  bbpd    detector: flip points after up = 0 and up = 1 by a bracketing search from dt = 0
          on the first run's measured edges, metastable window (probes; not in bench loop);
          edge_noise: refbuf's and the bbpd input chains' edge jitter (an estimate)
  noise   dco_noise: ISF from 24 charge kicks at the lock code, .noise of a stage at the
          cycle's bias points; phase noise and the per-period jitter (an estimate)
  supply  dco_pushing: the lock code held at the corner's supply - 10 mV and + 10 mV, two
          short runs side by side (the deck's one vdd moves: asrota_bench/supply.py), the
          DCO's supply pushing (df/f per volt, centred) for the model's supply source
Cost: 24 to 26 ngspice runs, 0.33 to 0.35 million iterations a corner, 8 to 9.5 CPU minutes
(the children's rusage) and 4.5 to 5 min wall on a shared machine (2026-12-20; docs/ci_cost.md,
docs/model.md, Cost of the block runs).  Each run's CPU record is <deck>.cpu.json in its
folder, the bench's own (Python and children) bench.cpu.json.
Every block these runs simulate: dco_stage, phbuf, outbuf, phmux, div16, bbpd, refbuf (the
levels above, dco_ring and dco_core, are included from circuits/).

Prints (model figures, rows model.*): lock_us, bandwidth_mhz, jitter_rms_ps (the worst over
eight lock words across a fine unit, with jitter_rms_worst_word and jitter_rms_best_ps, and a
note a word); the wake from standby of a locked loop (model.figures.wake_run, one run of some
2000 reference cycles, the twin in the loop, a fraction of a CPU second): wake_first_error_ps,
wake_lock_ns, wake_freq_err_pct, wake_trials, wake_fallback, with their targets in notes
(wake_lock_ns within 50 ns plus 2 x LOCKCLAIM.W x T_ref, |wake_freq_err_pct| within 0.1 %,
wake_trials and wake_fallback 0); and the measured
block parameters (schematic, this corner): lock_band, lock_fine, f_lock_ghz, t0_ps,
dt_band0_ps .. dt_band6_ps, dt_fine_ps, dt_dsm_ps, kfine_mhz, kdsm_mhz, det_offset_ps,
det_hyst_ps, det_window_ps, det_meta_window_ps, det_unresolved_ps, det_equiv_window_ps,
div_delay_ps, dco_start_delay_ps, dco_l1mhz_dbc, dco_sigma_period_fs, dco_flicker_corner_mhz,
ref_jitter_fs, supply_pushing_per_v (the model's block runs' own, with a note of both
frequencies), block_core_s (CPU seconds of every block run, from the children's rusage); and
the supply source (model.figures.supply_figures): jitter_supply_ps (a white supply noise of
89.4 nV/sqrt(Hz), 1 mV rms over 10 kHz to 125 MHz, through the pushing and the loop, alone,
the worst over the same eight lock words) and supply_noise_max_nv (the density at which the
device noise's jitter and the supply's reach 5 ps rms together; jitter_rms_ps stays the
device noise's).  Exits non-zero when a
simulation or a block measurement fails.  Bench `loop` makes the same block runs but the noise
runs (dco_noise, edge_noise) and the detector's metastable probes: its model runs are
noiseless and read no noise parameter and no detector window, so those are zero (the source
says so) and it prints no noise figure and no det_meta_window_ps or det_unresolved_ps; it
makes no supply runs either (dco_pushing_per_v is None, the source says so).

  python3 benches/model.py --wires N       the bench (signoff: `model`)
  python3 benches/model.py --loop --wires N   the same, then the transistor loop (bench `loop`)
  python3 benches/model.py --write-case --wires 1 [--corners a,b]   writes
                                           tests/cases/blocks_<corner>.json from a run at each
                                           corner (outside signoff; the stated wire loads only)
--wires N is the wire-load scale (required; signoff/asrota.toml passes `--wires $wires`): every
stated wire load of every deck times N (asrota_bench.spice).
"""
from __future__ import annotations

import argparse
import datetime
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402
from scipy.stats import norm  # noqa: E402

from asrota_bench import blocks, spice  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

CORNERS = ["tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c"]
CASES = ROOT / "tests" / "cases"
CELLS = ["dco_stage", "phbuf", "outbuf", "phmux", "div16", "bbpd", "refbuf"]


def _set_corner(corner: str | None) -> str:
    """The corner of the run: signoff's (SIGNOFF_CORNER with its variables), or `corner` when
    run outside signoff."""
    if corner is None:
        return spice.corner()["name"]
    if "SIGNOFF_VDD" in os.environ and os.environ.get("SIGNOFF_CORNER") != corner:
        raise spice.SimError(f"signoff runs corner {os.environ.get('SIGNOFF_CORNER')}, "
                             f"not {corner}")
    os.environ["SIGNOFF_CORNER"] = corner
    return spice.corner()["name"]


def run_blocks(name: str = "blocks", noise: bool = True) -> dict:
    """The block runs at the corner of the run: find_codes and then dco_noise in one chain
    (its step runs four side by side), with the two supply runs (dco_pushing) beside
    dco_noise, detector and then edge_noise in the other; at most five ngspice at a time.
    noise False leaves out dco_noise, edge_noise and the supply runs (bench `loop`: its model
    runs are noiseless and read no noise parameter)."""
    blocks.COSTS.clear()
    t_start = time.time()
    schematic = schematic_id()
    edge = nz = push = None
    with ThreadPoolExecutor(2) as pool:
        # the metastable probes only where the window is read (bench model's noise figures)
        det_f = pool.submit(blocks.detector, f"{name}_det", None, noise)
        codes_f = pool.submit(blocks.find_codes, blocks.TARGET_HZ, name)
        codes, info = codes_f.result()
        if noise:
            noise_f = pool.submit(blocks.dco_noise, codes, f"{name}_noise")
            # the supply runs here, beside the noise and detector runs (two ngspice)
            push = blocks.dco_pushing(codes, name=f"{name}_supply")
        det = det_f.result()
        if noise:
            edge = blocks.edge_noise(det["slews_v_s"], f"{name}_edges")
            nz = noise_f.result()
    return {"codes": codes, "info": info, "det": det, "edge": edge, "noise": nz, "supply": push,
            "costs": [vars(c) for c in blocks.COSTS], "wall_s": time.time() - t_start,
            "schematic": schematic}


def build_params(corner: str, raw: dict, when: str | None = None):
    """The model's BlockParams from the block runs' results (run_blocks), and the codes dict:
    band, fine, period_s, freq_hz and every measured detail."""
    from model.params import BlockParams
    codes, info, det, edge, nz = (raw[k] for k in ("codes", "info", "det", "edge", "noise"))
    push = raw.get("supply")
    steps = info["steps"]
    f0 = blocks.N_DIV / blocks.T_REF
    if (nz is None) != (edge is None):
        raise MeasureError("the block runs hold one noise run without the other")
    noiseless = nz is None
    if noiseless:
        # bench loop: no noise runs (its model runs are noiseless); the noise parameters are
        # zero and the source says so
        nz = {"a_w_hz": 0.0, "flicker_corner_hz": 0.0, "runs": [], "L_1mhz_dbc": None}
        edge = {"det_noise_s": 0.0, "ref_jitter_s": 0.0, "runs": []}
    # white frequency noise as the rms jitter of one period: L(f) = a_w / f^2 = f0^3 sigma^2 / f^2
    sigma_period = math.sqrt(nz["a_w_hz"] / f0 ** 3)
    # a single sigmoid for a model without the latch's memory: the decision averaged over an
    # equally likely previous decision, with the input noise, fitted as one Phi((dt-x)/w)
    xd, xu = det["flip_after_down_s"], det["flip_after_up_s"]
    if noiseless:
        equivalent = {"note": "not fitted: no edge-noise run (bench loop)"}
    else:
        sig = max(edge["det_noise_s"], 1e-15)
        grid = np.linspace(min(xd, xu) - 4 * sig, max(xd, xu) + 4 * sig, 81)
        p_up = 0.5 * (norm.cdf((grid - xd) / sig) + norm.cdf((grid - xu) / sig))
        eq_offset, eq_window = blocks.sigmoid_fit(grid, np.clip(p_up, 1e-9, 1 - 1e-9))
        equivalent = {"offset_s": eq_offset, "window_s": eq_window,
                      "note": "one sigmoid fitted to the decision averaged over the previous "
                              "decision, for a model without det_hyst_s"}
    # the detector's equivalent input noise: the edge jitter of its input chains (an estimate
    # from .noise) and its metastable span (the largest probed |dt - flip| without a right
    # decision 1.9 ns after the edge), added as powers
    window = math.hypot(edge["det_noise_s"], det["meta_window_s"] or 0.0)
    when = when or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    params = BlockParams(
        corner=corner, t0_s=info["t0_s"], dt_band_s=steps["dt_band_s"],
        dt_fine_s=steps["dt_fine_s"], dt_dsm_s=steps["dt_dsm_s"],
        det_offset_s=det["offset_s"], det_window_s=window,
        div_delay_s=blocks.div_delay(steps), ref_jitter_s=edge["ref_jitter_s"],
        dco_sigma_period_s=sigma_period,
        dco_flicker_corner_hz=nz["flicker_corner_hz"] or 0.0,
        t_ref_s=blocks.T_REF, n_div=blocks.N_DIV, det_hyst_s=det["hysteresis_s"],
        dco_start_delay_s=info["start_delay_s"],
        dco_pushing_per_v=None if push is None else push["pushing_per_v"],
        source={"made_by": "benches/model.py (benches/asrota_bench/blocks.py)",
                "from": "schematic", "corner": corner, "date_utc": when,
                "runs": info["runs"] + det["runs"] + edge["runs"] + nz["runs"]
                        + ([] if push is None else push["runs"]),
                "steps_at": {"band": info["band_estimate"], "fine": 16},
                "lock_code": {"band": codes.band, "fine": codes.fine,
                              "period_s": codes.period},
                "det_equivalent": equivalent,
                "noise": ("not measured: zero (bench loop, noiseless model runs)" if noiseless
                          else "estimate from the ISF and .noise, not a noise transient"),
                "supply_pushing": ("not measured: no supply runs (bench loop, noiseless "
                                   "model runs)" if push is None else
                                   {"note": "the lock code held at the corner's supply - and "
                                            "+ 10 mV, the deck's one vdd moved (the DCO's "
                                            "supply and every level given in vdd)",
                                    **{k: push[k] for k in ("v_lo", "v_hi", "f_lo_hz",
                                                            "f_hi_hz", "band", "fine")}}),
                "ref_jitter": "estimate: refbuf's two stages' edge jitter from .noise; the "
                              "reference source itself taken as noiseless",
                "det_window": ("not measured: zero (bench loop, noiseless model runs; no "
                               "edge-noise run and no metastable probes)" if noiseless else
                               "estimate: the bbpd input chains' edge jitter from .noise and "
                               "the probed metastable span, as powers; the StrongARM's own "
                               "noise left out")})
    out = {"band": codes.band, "fine": codes.fine, "period_s": codes.period,
           "freq_hz": codes.freq, "find_codes": info, "detector": det, "edges": edge,
           "noise": nz, "supply": push, "costs": raw["costs"], "wall_s": raw["wall_s"],
           "schematic": raw.get("schematic", {})}
    return params, out


def measure(corner: str | None = None, name: str = "blocks", noise: bool = True):
    """Measure the blocks at the corner (signoff's, or `corner` outside signoff) and build the
    model's BlockParams.  Returns (params, codes) with codes a dict: band, fine, period_s,
    freq_hz, the runs and every measured detail.  Raises SimError or MeasureError when a
    simulation or a measurement fails."""
    corner = _set_corner(corner)
    return build_params(corner, run_blocks(name, noise))


def figures(params, codes) -> dict:
    """The printed figures: measured parameters, then the model's."""
    p = params
    f = codes["freq_hz"]
    fig = {"lock_band": codes["band"], "lock_fine": codes["fine"], "f_lock_ghz": f / 1e9,
           "t0_ps": p.t0_s * 1e12}
    for k, d in enumerate(p.dt_band_s):
        fig[f"dt_band{k}_ps"] = d * 1e12
    fig.update({"dt_fine_ps": p.dt_fine_s * 1e12, "dt_dsm_ps": p.dt_dsm_s * 1e12,
                "kfine_mhz": -p.dt_fine_s * f * f / 1e6, "kdsm_mhz": -p.dt_dsm_s * f * f / 1e6,
                "det_offset_ps": p.det_offset_s * 1e12, "det_hyst_ps": p.det_hyst_s * 1e12,
                "det_window_ps": p.det_window_s * 1e12, "div_delay_ps": p.div_delay_s * 1e12,
                "dco_start_delay_ps": p.dco_start_delay_s * 1e12,
                "block_core_s": sum(c["cpu_s"] for c in codes["costs"])})
    if codes["detector"]["meta_window_s"] is not None:   # probed (bench model)
        fig.update({"det_meta_window_ps": codes["detector"]["meta_window_s"] * 1e12,
                    "det_unresolved_ps": codes["detector"]["unresolved_window_s"] * 1e12})
    if codes["noise"]["L_1mhz_dbc"] is not None:      # noise runs made (bench model)
        fig.update({"det_equiv_window_ps": p.source["det_equivalent"]["window_s"] * 1e12,
                    "dco_l1mhz_dbc": codes["noise"]["L_1mhz_dbc"],
                    "dco_sigma_period_fs": p.dco_sigma_period_s * 1e15,
                    "dco_flicker_corner_mhz": p.dco_flicker_corner_hz / 1e6,
                    "ref_jitter_fs": p.ref_jitter_s * 1e15})
    if codes.get("supply") is not None:               # supply runs made (bench model)
        fig["supply_pushing_per_v"] = p.dco_pushing_per_v
    return fig


def model_figures(params) -> dict:
    """lock_us, bandwidth_mhz, jitter_rms_ps from model/figures.py; None (printed as failed,
    with a note) when the model can't make one."""
    out = {}
    try:
        from model import figures as mf
    except ImportError as why:
        spice.note(f"model/figures.py can't be imported ({why}): the model's figures fail")
        return {k: None for k in ("lock_us", "bandwidth_mhz", "jitter_rms_ps",
                                  *SUPPLY_FIGURES)}
    # the tracking gains the transistor loop runs at (benches/loop.py), written to GAIN in the
    # model's locked runs; lock_us runs the logic's own start (search, acquisition gains)
    import loop
    gains = {"lock_us": {}, "bandwidth_mhz": {"kp_reg": loop.KP, "ki_reg": loop.KI},
             "jitter_rms_ps": {"kp_reg": loop.KP, "ki_reg": loop.KI}}
    for name in ("lock_us", "bandwidth_mhz", "jitter_rms_ps"):
        try:
            if name == "jitter_rms_ps":
                # the worst over eight lock words across a fine unit, its word and the best
                cpu = time.process_time()
                sweep = mf.jitter_over_words(params, **gains[name])
                out.update(mf.word_figures(sweep))
                for line in mf.word_notes(sweep):
                    spice.note(line)
                spice.note(f"jitter over {len(sweep.estimates)} lock words: "
                           f"{time.process_time() - cpu:.1f} CPU s of the model")
                out.update(supply_figures(params, sweep))
                continue
            out[name] = float(getattr(mf, name)(params, **gains[name]))
        except Exception as why:       # noqa: BLE001 - any failure of the model is a failed figure
            spice.note(f"model figure {name}: {type(why).__name__}: {str(why)[:160]}")
            out[name] = None
            if name == "jitter_rms_ps":
                out["jitter_rms_worst_word"] = out["jitter_rms_best_ps"] = None
                out.update({k: None for k in SUPPLY_FIGURES})
    return out


SUPPLY_FIGURES = ("jitter_supply_ps", "supply_noise_max_nv")


def supply_figures(params, sweep) -> dict:
    """jitter_supply_ps and supply_noise_max_nv (model.figures.supply_figures) over the jitter
    sweep's words, with notes; None for both (printed as failed, with a note) when the model
    can't make them, as when the parameters hold no supply pushing."""
    try:
        from model import figures as mf
        figs, notes = mf.supply_lines(mf.supply_figures(params, sweep))
        for line in notes:
            spice.note(line)
        return figs
    except Exception as why:       # noqa: BLE001 - any failure of the model is a failed figure
        spice.note(f"supply figures: {type(why).__name__}: {str(why)[:200]}")
        return {k: None for k in SUPPLY_FIGURES}


WAKE_FIGURES = ("wake_first_error_ps", "wake_lock_ns", "wake_freq_err_pct", "wake_trials",
                "wake_fallback")


def wake_figures(params) -> dict:
    """The wake figures of model/figures.py (wake_run, wake_figures) from this run's block
    parameters, the loop locked at the tracking gains the transistor loop runs at (as the
    locked runs of model_figures), with notes: the run, the targets, the figures against them.
    None for every figure (printed as failed, with a note) when the model can't make them."""
    try:
        from model import figures as mf
        import loop
        cpu = time.process_time()
        run = mf.wake_run(params, kp_reg=loop.KP, ki_reg=loop.KI)
        out = mf.wake_figures(run)
        for line in mf.wake_notes(run, out):
            spice.note(line)
        spice.note(f"wake run: {time.process_time() - cpu:.1f} CPU s of the model")
        if tuple(out) != WAKE_FIGURES:
            raise ValueError(f"the wake figures came as {tuple(out)}, not {WAKE_FIGURES}")
        return out
    except Exception as why:       # noqa: BLE001 - any failure of the model is a failed figure
        spice.note(f"wake figures: {type(why).__name__}: {str(why)[:160]}")
        return {k: None for k in WAKE_FIGURES}


def schematic_id() -> dict:
    """Which schematic the runs simulated: the project's commit, whether circuits/ differs from
    it, and a hash of the netlist text the decks read (leaf cells and the levels above)."""
    import hashlib
    import subprocess
    text = spice.leaf_netlist_text() + "".join(
        (ROOT / "circuits" / f"{p}.sp").read_text() for p in spice.PARENTS
        if (ROOT / "circuits" / f"{p}.sp").exists())
    out = {"netlist_sha256": hashlib.sha256(text.encode()).hexdigest()[:16]}
    try:
        out["commit"] = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                       capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "circuits"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        out["circuits_changed_since_commit"] = bool(dirty)
    except (OSError, subprocess.CalledProcessError):
        out["commit"] = "unknown (no git)"
    return out


def _rel(path: Path) -> str:
    """A path relative to the project root when it lies inside it (no machine paths in the
    committed case files)."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


def write_case(corner: str) -> Path:
    """Run the blocks at the corner and write tests/cases/blocks_<corner>.json, with the SHA-256
    of every circuit, bench script and the corner table the runs came from
    (asrota_bench.provenance; tests/test_block_tables.py fails when they change).  The runs go
    to a folder of the corner's own (under $SIGNOFF_DIR, else build/model_cases)."""
    from asrota_bench import provenance
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model_cases")
    # the files the runs come from, before the runs; the same again after them, or the table
    # would name files that the runs did not read
    src = provenance.sources()
    os.environ["SIGNOFF_DIR"] = str(base / corner)
    try:
        params, codes = measure(corner)
    finally:
        os.environ["SIGNOFF_DIR"] = str(base)
    if provenance.sources()["sha256"] != src["sha256"]:
        raise spice.SimError("a circuit or bench script changed during the block runs: no "
                             "table written")
    when = params.source["date_utc"]
    case = {"generated": "by `python3 benches/model.py --write-case` from the block runs "
                         "named in run; do not edit by hand",
            "run": {"date_utc": when, "bench": "model (block runs)", "corner": corner,
                    "from": "schematic", "schematic": codes["schematic"],
                    "folder": _rel(base / corner),
                    "runs": params.source["runs"], "wall_s": codes["wall_s"]},
            "sources": src,
            "params": params.to_dict(),
            "codes": {"band": codes["band"], "fine": codes["fine"],
                      "period_s": codes["period_s"], "freq_hz": codes["freq_hz"]},
            "costs": codes["costs"]}
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"blocks_{corner}.json"
    path.write_text(json.dumps(case, indent=1) + "\n")
    return path


def run_loop(params, codes) -> int:
    """The transistor loop at the measured codes and its comparison with the model (bench
    `loop`): benches/loop.py's run_with_model."""
    import loop
    return loop.run_with_model(params, codes)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--loop", action="store_true", help="go on to the transistor loop")
    ap.add_argument("--write-case", action="store_true",
                    help="write tests/cases/blocks_<corner>.json at each corner")
    ap.add_argument("--corners", default=",".join(CORNERS))
    spice.add_wires_option(ap)
    args = ap.parse_args(argv)
    spice.set_wires(args.wires)
    spice.note(f"wire loads at {spice.wires():g} times the stated ones")
    if args.write_case:
        if spice.wires() != 1:
            # the committed cases are the stated wire loads' (the logic bench reads them)
            raise spice.SimError("--write-case writes the cases of the stated wire loads: "
                                 "--wires 1")
        for c in args.corners.split(","):
            path = write_case(c)
            spice.note(f"wrote {path.relative_to(ROOT)}")
        return 0
    if args.loop:
        # bench loop: its block runs come before its one long run, the critical path of a
        # whole sign-off run, so they are not niced as the other benches' side runs are
        # (priority only, no result changes)
        blocks.NICE = 0
    # bench loop: no noise runs (its model runs are noiseless)
    params, codes = measure(noise=not args.loop)
    # the parameters the model's figures come from, beside the runs (for reading them again)
    params.save(spice.run_folder("model") / "block_params.json")
    for name, value in figures(params, codes).items():
        spice.emit(name, value)
    if codes.get("supply") is not None:
        sp = codes["supply"]
        spice.note(f"supply_pushing_per_v: band {sp['band']} fine {sp['fine']} dsm 0 at "
                   f"{sp['v_lo']:.4g} V {sp['f_lo_hz'] / 1e9:.6f} GHz, at {sp['v_hi']:.4g} V "
                   f"{sp['f_hi_hz'] / 1e9:.6f} GHz; the deck's one vdd moved")
    if not args.loop:
        # bench `model`; bench `loop` (the same block runs) prints the loop's figures instead
        spice.note("lock_us, bandwidth_mhz, jitter_rms_ps: the model's, from this run's block "
                   "parameters (schematic, this corner); noise figures are estimates")
        for name, value in model_figures(params).items():
            spice.emit(name, value)
        for name, value in wake_figures(params).items():
            spice.emit(name, value)
    for c in blocks.COSTS:
        spice.note(c.line())
    spice.note(f"block runs {codes['wall_s'] / 60:.1f} min wall, at most "
               f"{blocks.STEP_WORKERS + 1} ngspice side by side")
    if args.loop:
        return run_loop(params, codes)
    return 0


def write_process_cpu(t_start: float) -> None:
    """The bench's whole CPU time from the operating system, written to bench.cpu.json in its
    folder (benches/ci_cost.py reads it): this process (Python: the model's runs, the
    measurements) and its reaped children (every ngspice run), user plus system seconds."""
    import resource
    me = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "benches")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.cpu.json").write_text(json.dumps({
        "self_cpu_s": round(me.ru_utime + me.ru_stime, 3),
        "children_cpu_s": round(kids.ru_utime + kids.ru_stime, 3),
        "wall_s": round(time.time() - t_start, 3)}) + "\n")


if __name__ == "__main__":
    from model.params import ParamError
    T_START = time.time()
    try:
        code = main()
    except (spice.SimError, MeasureError, ParamError) as why:
        spice.fail(str(why))
    write_process_cpu(T_START)
    sys.exit(code)
