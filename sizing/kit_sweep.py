#!/usr/bin/env python3
"""Kit tables for Asrota's sizing: ngspice sweeps of the ASAP7 transistors and inverters at the
typical corner (7nm_TT models, 25 C, vdd 0.70 V), written as small CSV tables in sizing/tables/.

What is swept (all devices with the junction areas of the architecture page, section Loads):
- DC, devices nmos/pmos rvt, lvt, slvt, nfin 1 2 4 8, L 20 and 40 nm: |VGS| 0..vdd in 5 mV steps
  at |VDS| = 50 mV, vdd/2 - 10 mV, vdd/2, vdd/2 + 10 mV and vdd.  gm is the VGS derivative and
  gds the VDS difference around vdd/2; tables gmid_<device>.csv (every 25 mV) and devices.csv
  (Ion, Ioff, thresholds, subthreshold slope).
- AC at 1 and 2 GHz, the same devices: Cgg (small signal on the gate) and Cdd (on the drain) at
  a few bias points; table caps.csv.
- Transient, inverters (nmos and pmos of the same nfin and flavour) rvt and lvt, nfin 1..4,
  L 20 nm: FO1..FO8 delay in a fan-out chain (inv_fanout.csv) and delay against an added load
  capacitance 0..10 fF (inv_load.csv); an 11-stage rvt nfin=2 ring (ring.csv).

Run: python3 sizing/kit_sweep.py [--jobs N]   (two ngspice runs side by side by default)
Run folders are under build/kit_sweep/; nothing there is kept.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

# The tables are the typical corner's: drop any corner signoff or a shell left behind, so that
# header_text() builds the tt_0p70_25c header from the locked corner table.
for _var in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_TEMP",
             "SIGNOFF_CSCALE", "SIGNOFF_RSCALE", "SIGNOFF_CWIRE", "SIGNOFF_SIGVT", "SIGNOFF_DIR"):
    os.environ.pop(_var, None)

from asrota_bench import measure, spice  # noqa: E402

TABLES = ROOT / "sizing" / "tables"
RUNS = ROOT / "build" / "kit_sweep"
CORNER = spice.corner()
VDD = float(CORNER["vdd"])
FLAVOURS = ["rvt", "lvt", "slvt"]
DEVICES = [f"{p}_{f}" for p in ("nmos", "pmos") for f in FLAVOURS]
NFINS = [1, 2, 4, 8]
LENGTHS_NM = [20, 40]
VGS_STEP = 0.005          # DC sweep step (V)
VGS_BELOW = 0.02          # the sweep starts this far below 0 so that gm at VGS = 0 is central
TABLE_VGS_STEP = 0.025    # gm/ID table row spacing (V)
VDS_LIN = 0.05
DVDS = 0.01               # half the VDS difference used for gds
# "ac lin 2" gives ngspice one point only, so three points from 1 to 2 GHz.
AC_FREQS = (1e9, 1.5e9, 2e9)
# Cgg and Cdd bias points, (|VGS|, |VDS|) in units of vdd.
CGG_BIAS = [(0, 0), (1, 0), (0, 1), (1, 1), (0.5, 0.5)]
CDD_BIAS = [(0, 0), (0, 0.5), (0, 1), (1, 0), (1, 0.5)]
# Effective electrical width of one fin (2 hfin + tfin of the kit's card): 70.5 nm.
WEFF_FIN_NM = 2 * 32 + 6.5
INV_FLAVOURS = ["rvt", "lvt"]
INV_NFINS = [1, 2, 3, 4]
FANOUTS = list(range(1, 9))
LOADS_FF = [0, 0.5, 1, 2, 3, 5, 7, 10]
LOAD_INPUT_FANOUT = 4     # the load table's DUT input edge is that of an FO4 stage
RING_STAGES = 11
RING_NFIN = 2


def command_line() -> str:
    return "python3 sizing/kit_sweep.py"


def fins(k: int) -> str:
    """Junction areas of a k-fin device (architecture page, Loads)."""
    a = f"{k * 1.458e-15:.6g}"
    p = f"{k * 1.08e-7:.6g}"
    return f"nfin={k} adej={a} asej={a} pdej={p} psej={p}"


# ngspice's default tolerances (abstol 1 pA).  A tighter abstol (1e-14 or less) makes the
# rvt DC sweeps hang in gmin and source stepping near VGS = 0, so currents below about 1 nA
# per fin carry an absolute error of the order of 1 pA (about 1 % of an rvt fin's Ioff).
PRECISE = "* default tolerances"


def header() -> str:
    return spice.header_text()


# ---------------------------------------------------------------- DC: gm/ID, Ion, Ioff, Vth
def vds_set():
    return [VDS_LIN, VDD / 2 - DVDS, VDD / 2, VDD / 2 + DVDS, VDD]


def dc_deck(device: str) -> tuple[str, list[tuple]]:
    """One deck a device: every (L, nfin, VDS) a transistor of its own with its own drain source;
    one gate source swept.  Returns the deck and the column keys of its wrdata file."""
    pmos = device.startswith("pmos")
    lines = [f"* kit_sweep DC {device}", header(), PRECISE, "vsup sup 0 {vdd}"]
    # nmos: V(g) = vgs; pmos: V(sup) - V(g) = |VGS|.
    lines.append("vg g 0 0" if not pmos else "vg sup g 0")
    keys, vecs = [], []
    for l_nm in LENGTHS_NM:
        for k in NFINS:
            for j, vds in enumerate(vds_set()):
                tag = f"l{l_nm}k{k}d{j}"
                if pmos:
                    lines.append(f"vd{tag} sup d{tag} {vds:.6g}")
                    lines.append(f"N{tag} d{tag} g sup sup {device} l={l_nm}n {fins(k)}")
                else:
                    lines.append(f"vd{tag} d{tag} 0 {vds:.6g}")
                    lines.append(f"N{tag} d{tag} g 0 0 {device} l={l_nm}n {fins(k)}")
                keys.append((l_nm, k, j))
                vecs.append(f"i(vd{tag})")
    sweep = f"dc vg {-VGS_BELOW:.6g} {VDD:.6g} {VGS_STEP:.6g}"
    lines += [".control", "set wr_singlescale", "set numdgt=12", sweep,
              "wrdata dc.txt " + " ".join(vecs), ".endc", ".end", ""]
    return "\n".join(lines), keys


def run_dc(device: str) -> dict:
    deck, keys = dc_deck(device)
    folder = RUNS / f"dc_{device}"
    spice.run(deck, folder, "dc", minutes=1, needs=["dc.txt"])
    data = spice.read_wrdata(folder / "dc.txt", [str(k) for k in keys])
    return {"vgs": data["time"], "id": {key: np.abs(data[str(key)]) / key[1] for key in keys}}


def crossing(x, y, level):
    """First x where y (increasing) reaches level, by interpolation in log(y)."""
    y = np.asarray(y)
    idx = np.nonzero(y >= level)[0]
    if idx.size == 0 or idx[0] == 0:
        return float("nan")
    i = idx[0]
    f = (math.log(level) - math.log(y[i - 1])) / (math.log(y[i]) - math.log(y[i - 1]))
    return float(x[i - 1] + f * (x[i] - x[i - 1]))


def dc_tables(results: dict) -> tuple[dict, list]:
    """gm/ID rows per device and the device summary rows."""
    gm_rows, dev_rows = {}, []
    stride = round(TABLE_VGS_STEP / VGS_STEP)
    for device in DEVICES:
        r = results[device]
        vgs = r["vgs"]
        zero = int(np.argmin(np.abs(vgs)))      # VGS = 0: the first table row
        if abs(vgs[zero]) > 1e-9:
            raise spice.SimError(f"DC {device}: no sweep point at VGS = 0")
        rows = []
        for l_nm in LENGTHS_NM:
            for k in NFINS:
                i_mid = r["id"][(l_nm, k, 2)]
                gm = np.gradient(i_mid, vgs, edge_order=2)
                gds = (r["id"][(l_nm, k, 3)] - r["id"][(l_nm, k, 1)]) / (2 * DVDS)
                for n in range(zero, vgs.size, stride):
                    rows.append([l_nm, k, round(vgs[n], 4), i_mid[n], gm[n], gm[n] / i_mid[n],
                                 gds[n], gm[n] / gds[n] if gds[n] > 0 else float("nan")])
                i_lin = r["id"][(l_nm, k, 0)]
                i_sat = r["id"][(l_nm, k, 4)]
                gm_lin = np.gradient(i_lin, vgs, edge_order=2)
                m = int(np.argmax(gm_lin))
                vth_elr = vgs[m] - i_lin[m] / gm_lin[m] - VDS_LIN / 2
                vth_cc = crossing(vgs, i_sat, 1e-7 * WEFF_FIN_NM / l_nm)
                # subthreshold slope: smallest mV/decade at vdd over 0..0.2 V
                lo = (vgs >= 0) & (vgs <= 0.2)
                slope = np.gradient(np.log10(i_sat[lo]), vgs[lo], edge_order=2)
                ss = 1e3 / float(np.max(slope))
                ion, ioff = float(i_sat[-1]), float(i_sat[zero])
                dev_rows.append([device, l_nm, k, ion * 1e6, ioff * 1e12, ion / ioff,
                                 ion * 1e6 / (WEFF_FIN_NM * 1e-3), vth_elr, vth_cc, ss])
        gm_rows[device] = rows
    return gm_rows, dev_rows


# ---------------------------------------------------------------- AC: Cgg, Cdd
def ac_deck(device: str) -> tuple[str, list[tuple]]:
    pmos = device.startswith("pmos")
    lines = [f"* kit_sweep AC {device}", header(), PRECISE, "vsup sup 0 {vdd}"]
    keys, lets = [], []
    n = 0
    for l_nm in LENGTHS_NM:
        for k in NFINS:
            for what, biases in (("cgg", CGG_BIAS), ("cdd", CDD_BIAS)):
                for fg, fd in biases:
                    vgs, vds = fg * VDD, fd * VDD
                    tag = f"x{n}"
                    n += 1
                    ac_g = " ac 1" if what == "cgg" else ""
                    ac_d = " ac 1" if what == "cdd" else ""
                    if pmos:
                        lines.append(f"vg{tag} sup g{tag} dc {vgs:.6g}{ac_g}")
                        lines.append(f"vd{tag} sup d{tag} dc {vds:.6g}{ac_d}")
                        lines.append(f"N{tag} d{tag} g{tag} sup sup {device} l={l_nm}n {fins(k)}")
                    else:
                        lines.append(f"vg{tag} g{tag} 0 dc {vgs:.6g}{ac_g}")
                        lines.append(f"vd{tag} d{tag} 0 dc {vds:.6g}{ac_d}")
                        lines.append(f"N{tag} d{tag} g{tag} 0 0 {device} l={l_nm}n {fins(k)}")
                    src = f"vg{tag}" if what == "cgg" else f"vd{tag}"
                    lets.append(f"let c{tag} = abs(imag(i({src}))) / (2 * pi * real(frequency))")
                    keys.append((l_nm, k, what, fg, fd, tag))
    lines += [".control", "set wr_singlescale",
              f"ac lin {len(AC_FREQS)} {AC_FREQS[0]:.6g} {AC_FREQS[-1]:.6g}", *lets,
              "wrdata ac.txt " + " ".join(f"c{key[-1]}" for key in keys), ".endc", ".end", ""]
    return "\n".join(lines), keys


def run_ac(device: str) -> list:
    deck, keys = ac_deck(device)
    folder = RUNS / f"ac_{device}"
    spice.run(deck, folder, "ac", minutes=1, needs=["ac.txt"])
    data = spice.read_wrdata(folder / "ac.txt", [k[-1] for k in keys])
    rows = []
    for l_nm, k, what, fg, fd, tag in keys:
        c = data[tag]
        if not np.all(np.isfinite(c)) or np.min(c) <= 0:
            raise spice.SimError(f"AC {device} {tag}: no capacitance read")
        spread = (np.max(c) - np.min(c)) / np.mean(c)
        if spread > 0.02:
            raise spice.SimError(f"AC {device} {tag}: capacitance moves {spread:.1%} from "
                                 f"{AC_FREQS[0]:.0e} to {AC_FREQS[-1]:.0e} Hz")
        rows.append([device, l_nm, k, what, round(fg * VDD, 4), round(fd * VDD, 4),
                     float(c[0]) / k * 1e15])
    return rows


# ---------------------------------------------------------------- transient: inverters
def inv_subckt(flavour: str, k: int) -> str:
    name = f"inv_{flavour}_{k}"
    return (f".subckt {name} a y vdd vss\n"
            f"Np y a vdd vdd pmos_{flavour} l=20n {fins(k)}\n"
            f"Nn y a vss vss nmos_{flavour} l=20n {fins(k)}\n"
            f".ends {name}\n")


T_EDGE = 20e-12     # the ideal source's edges, into the pre-driver
T_HIGH = 150e-12    # fan-out decks; the load decks (up to 10 fF on one fin) take LOAD_T_HIGH
T_START = 20e-12
LOAD_T_HIGH = 450e-12
T_MAX_STEP = 0.25e-12


def stop_time(t_high: float) -> float:
    return 2 * (T_START + T_EDGE + t_high)


def stimulus(t_high: float) -> str:
    t1, t2 = T_START, T_START + T_EDGE
    t3, t4 = t2 + t_high, t2 + t_high + T_EDGE
    return f"vin in 0 pwl(0 0 {t1:.4g} 0 {t2:.4g} {{vdd}} {t3:.4g} {{vdd}} {t4:.4g} 0)"


def chain_lines(inv: str, tag: str, fan_in: int, load: str) -> list[str]:
    """in -> pre-driver -> driver -> DUT (b -> y).  The pre-driver and the driver each drive
    fan_in inverters (the next stage and fan_in - 1 dummies), so the DUT's input edge is that of
    a stage in an FO-fan_in chain.  load: lines loading the DUT output y<tag>."""
    out = [f"Xp{tag} in a{tag} vdd 0 {inv}", f"Xd{tag} a{tag} b{tag} vdd 0 {inv}",
           f"Xu{tag} b{tag} y{tag} vdd 0 {inv}"]
    for j in range(fan_in - 1):
        out.append(f"Xpa{tag}_{j} a{tag} pa{tag}_{j} vdd 0 {inv}")
        out.append(f"Xdb{tag}_{j} b{tag} db{tag}_{j} vdd 0 {inv}")
    return out + load


def tran_control(vecs: list[str], t_high: float) -> list[str]:
    return [".control", "set wr_singlescale",
            f"tran 0.1p {stop_time(t_high):.4g} 0 {T_MAX_STEP:.4g}",
            "wrdata tran.txt " + " ".join(vecs), ".endc", ".end", ""]


def edge_figures(t, vin, vout):
    """DUT figures: tphl (output falls after the input rises), tplh, at vdd/2; output 20-80 %
    fall and rise times."""
    def first(e, after):
        e = e[e > after]
        return float(e[0]) if e.size else float("nan")
    in_rise = measure.edges(t, vin, VDD / 2, True)
    in_fall = measure.edges(t, vin, VDD / 2, False)
    if in_rise.size != 1 or in_fall.size != 1:
        raise spice.SimError(f"DUT input has {in_rise.size} rising and {in_fall.size} falling edges")
    tphl = first(measure.edges(t, vout, VDD / 2, False), in_rise[0]) - in_rise[0]
    tplh = first(measure.edges(t, vout, VDD / 2, True), in_fall[0]) - in_fall[0]
    t80f = first(measure.edges(t, vout, 0.8 * VDD, False), in_rise[0])
    t20f = first(measure.edges(t, vout, 0.2 * VDD, False), in_rise[0])
    t20r = first(measure.edges(t, vout, 0.2 * VDD, True), in_fall[0])
    t80r = first(measure.edges(t, vout, 0.8 * VDD, True), in_fall[0])
    return tphl, tplh, t20f - t80f, t80r - t20r


def inv_fanout_deck(flavour: str, k: int) -> str:
    inv = f"inv_{flavour}_{k}"
    lines = [f"* kit_sweep inverter fan-out {flavour} nfin={k}", header(), inv_subckt(flavour, k),
             "vdd vdd 0 {vdd}", stimulus(T_HIGH)]
    for n in FANOUTS:
        load = [f"Xl{n}_{j} y{n} z{n}_{j} vdd 0 {inv}" for j in range(n)]
        lines += chain_lines(inv, str(n), n, load)
    vecs = [f"v(b{n}) v(y{n})" for n in FANOUTS]
    return "\n".join(lines + tran_control(vecs, T_HIGH))


def inv_load_deck(flavour: str, k: int) -> str:
    inv = f"inv_{flavour}_{k}"
    lines = [f"* kit_sweep inverter load {flavour} nfin={k}", header(), inv_subckt(flavour, k),
             "vdd vdd 0 {vdd}", stimulus(LOAD_T_HIGH)]
    for n, c in enumerate(LOADS_FF):
        load = [f"Cl{n} y{n} 0 {c:.6g}f"] if c > 0 else []
        lines += chain_lines(inv, str(n), LOAD_INPUT_FANOUT, load)
    vecs = [f"v(b{n}) v(y{n})" for n in range(len(LOADS_FF))]
    return "\n".join(lines + tran_control(vecs, LOAD_T_HIGH))


def run_inv(kind: str, flavour: str, k: int) -> list:
    deck = inv_fanout_deck(flavour, k) if kind == "fanout" else inv_load_deck(flavour, k)
    points = FANOUTS if kind == "fanout" else LOADS_FF
    folder = RUNS / f"inv_{kind}_{flavour}_{k}"
    spice.run(deck, folder, "tran", minutes=10, needs=["tran.txt"])
    names = []
    for n in range(len(points)):
        tag = str(points[n]) if kind == "fanout" else str(n)
        names += [f"b{tag}", f"y{tag}"]
    data = spice.read_wrdata(folder / "tran.txt", names)
    rows = []
    for n, p in enumerate(points):
        tag = str(p) if kind == "fanout" else str(n)
        tphl, tplh, tf, tr = edge_figures(data["time"], data[f"b{tag}"], data[f"y{tag}"])
        if not all(np.isfinite([tphl, tplh, tf, tr])):
            raise spice.SimError(f"inverter {kind} {flavour} nfin={k} point {p}: an edge is missing")
        rows.append([f"inv_{flavour}", k, p, tphl * 1e12, tplh * 1e12, (tphl + tplh) / 2 * 1e12,
                     tf * 1e12, tr * 1e12])
    return rows


# ---------------------------------------------------------------- ring sanity check
def ring_deck(wire: bool) -> str:
    inv = f"inv_rvt_{RING_NFIN}"
    lines = [f"* kit_sweep {RING_STAGES}-stage ring rvt nfin={RING_NFIN}", header(),
             inv_subckt("rvt", RING_NFIN), "vdd vdd 0 {vdd}"]
    for s in range(RING_STAGES):
        lines.append(f"Xr{s} r{s} r{(s + 1) % RING_STAGES} vdd 0 {inv}")
        if wire:
            lines.append(f"Cw{s} r{s} 0 {{wires*cwire*cscale}}")
    # start from a set state (uic): two neighbouring nodes low and high, the rest at 0
    lines.append(".ic v(r0)=0 v(r1)={vdd}")
    lines += [".control", "set wr_singlescale", "tran 0.1p 1.5n 0 0.25p uic",
              "wrdata ring.txt v(r0)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ring(wire: bool) -> list:
    folder = RUNS / f"ring_{'wire' if wire else 'bare'}"
    spice.run(ring_deck(wire), folder, "ring", minutes=10, needs=["ring.txt"])
    data = spice.read_wrdata(folder / "ring.txt", ["r0"])
    f = measure.frequency(data["time"], data["r0"], VDD, skip=3)
    return [f"inv_rvt", RING_NFIN, RING_STAGES, "cwire" if wire else "none",
            0.15 if wire else 0.0, f / 1e9, 1e12 / f / (2 * RING_STAGES)]


# ---------------------------------------------------------------- writing tables
def write_table(name: str, about: str, columns: list[str], rows: list[list]) -> Path:
    path = TABLES / name
    lines = [f"# generated by sizing/kit_sweep.py (command: {command_line()}); do not edit",
             f"# {about}; corner {CORNER['name']}: 7nm_{CORNER['process'].upper()}.pm, "
             f"{CORNER['temp']:g} C, vdd {VDD:.2f} V",
             ",".join(columns)]
    for row in rows:
        cells = []
        for v in row:
            if isinstance(v, float):
                cells.append("nan" if not math.isfinite(v) else f"{v:.6g}")
            else:
                cells.append(str(v))
        lines.append(",".join(cells))
    path.write_text("\n".join(lines) + "\n")
    return path


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--only", choices=["dc", "ac", "inv", "ring"], action="append",
                        help="run only these parts (default: all)")
    args = parser.parse_args()
    parts = args.only or ["dc", "ac", "inv", "ring"]
    TABLES.mkdir(parents=True, exist_ok=True)
    RUNS.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        if "dc" in parts:
            t0 = time.monotonic()
            res = spice.run_many([lambda d=d: run_dc(d) for d in DEVICES], args.jobs)
            gm_rows, dev_rows = dc_tables(dict(zip(DEVICES, res)))
            for device in DEVICES:
                write_table(f"gmid_{device}.csv",
                            f"{device}: per fin at |VDS| = vdd/2, |VGS| every {TABLE_VGS_STEP * 1e3:g} mV; "
                            "gm from a 5 mV VGS sweep, gds from VDS +-10 mV",
                            ["l_nm", "nfin", "vgs_v", "id_per_fin_a", "gm_per_fin_s", "gm_id_per_v",
                             "gds_per_fin_s", "gm_gds"], gm_rows[device])
            write_table("devices.csv",
                        "per fin: Ion at |VGS| = |VDS| = vdd, Ioff at VGS = 0 and |VDS| = vdd; "
                        "vth_elr by max-gm extrapolation at |VDS| = 50 mV, vth_cc where ID per fin = "
                        f"100 nA * {WEFF_FIN_NM:g} nm / L at |VDS| = vdd; ss at |VDS| = vdd",
                        ["device", "l_nm", "nfin", "ion_per_fin_ua", "ioff_per_fin_pa", "ion_ioff",
                         "ion_ua_per_um_weff", "vth_elr_v", "vth_cc_v", "ss_mv_per_dec"], dev_rows)
            print(f"dc: {time.monotonic() - t0:.1f} s", flush=True)
        if "ac" in parts:
            t0 = time.monotonic()
            res = spice.run_many([lambda d=d: run_ac(d) for d in DEVICES], args.jobs)
            write_table("caps.csv",
                        "small-signal capacitance per fin at 1 GHz (checked at 2 GHz): cgg with the "
                        "signal on the gate, cdd on the drain, source and bulk at ac ground; "
                        "vgs_v and vds_v are magnitudes",
                        ["device", "l_nm", "nfin", "quantity", "vgs_v", "vds_v", "c_per_fin_ff"],
                        [row for rows in res for row in rows])
            print(f"ac: {time.monotonic() - t0:.1f} s", flush=True)
        if "inv" in parts:
            t0 = time.monotonic()
            cols = ["inverter", "nfin", "fanout", "tphl_ps", "tplh_ps", "tp_ps", "tf_out_ps",
                    "tr_out_ps"]
            combos = [(f, k) for f in INV_FLAVOURS for k in INV_NFINS]
            res = spice.run_many([lambda f=f, k=k: run_inv("fanout", f, k) for f, k in combos],
                                 args.jobs)
            write_table("inv_fanout.csv",
                        "inverter (nmos and pmos of nfin each, L 20 nm) driving `fanout` copies of "
                        "itself; input edge from a driver of the same size in the same FO chain; "
                        "delays at vdd/2, output edges 20-80 %; no wire load",
                        cols, [row for rows in res for row in rows])
            res = spice.run_many([lambda f=f, k=k: run_inv("load", f, k) for f, k in combos],
                                 args.jobs)
            cols[2] = "cload_ff"
            write_table("inv_load.csv",
                        "inverter (nmos and pmos of nfin each, L 20 nm) driving only an added "
                        "capacitor cload_ff; input edge from a driver of the same size in an FO4 "
                        "chain; delays at vdd/2, output edges 20-80 %",
                        cols, [row for rows in res for row in rows])
            print(f"inv: {time.monotonic() - t0:.1f} s", flush=True)
        if "ring" in parts:
            t0 = time.monotonic()
            res = spice.run_many([lambda w=w: run_ring(w) for w in (False, True)], args.jobs)
            write_table("ring.csv",
                        f"{RING_STAGES}-stage inverter ring, no load besides the next stage, "
                        "with and without cwire on every node; stage delay = 1 / (2 N f)",
                        ["inverter", "nfin", "stages", "wire", "cwire_ff", "f_ghz", "t_stage_ps"],
                        res)
            for row in res:
                print(f"ring {row[3]}: {row[5]:.2f} GHz", flush=True)
            print(f"ring: {time.monotonic() - t0:.1f} s", flush=True)
    except (spice.SimError, measure.MeasureError) as error:
        spice.fail(str(error))
    print(f"sweep time: {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
