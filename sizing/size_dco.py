"""Sizing sweeps for Asrota's DCO (dco_stage, phbuf, outbuf), by small ngspice runs.

circuits/dco_stage.sp is hand-written; this script reads it and overrides chosen values by
element name (nfin of device groups, unit capacitors) to run variants, so the sweeps always
run the file's own topology.  Runs go to build/sizing/dco/<name>/, at most 3 side by side.

    python3 sizing/size_dco.py drive       # band 0 / band 127 frequency for drive variants
    python3 sizing/size_dco.py extremes    # band 0 and band 127 at the three corners
    python3 sizing/size_dco.py bits        # period step at every major band transition
    python3 sizing/size_dco.py calibrate   # per-bit sizing against band 0 (superseded)
    python3 sizing/size_dco.py majors N    # per-bit sizing at the major transitions (superseded)
    python3 sizing/size_dco.py subbinary CORNER [RATIOS [CAPS]]  # carry steps at CORNER and
                                           # the redundant (sub-binary) weights (used)
    python3 sizing/size_dco.py fineunit SCALE  # fine unit scaled in effective capacitance (used)
    python3 sizing/size_dco.py dsmunit SHARE   # dsm unit a share of the fine unit's step (used)
    python3 sizing/size_dco.py pullups TAU     # band switch nodes' dividers against a time constant (used)
    python3 sizing/size_dco.py bandnode CORNER BAND WITH  # period and switch nodes after a band
                                           # change that turns bits off (WITH to BAND)
    python3 sizing/size_dco.py startsettle CORNER BAND FINE  # the period from the start at a code

History of the sizes in circuits/dco_stage.sp (each step a run of this script at tt):
drive and extremes set the main, enable and switch sizes; calibrate sized every bit alone
against band 0, which folded at band 63 to 64 (docs/failures/dco-per-bit-calibration.md);
majors, from the band capacitors scaled for a smaller LSB, converged in one round to steps
within 0.99 to 1.02 of the local LSB at tt, but left carries of up to 1.7 band steps at ff
(docs/failures/dco-band-carries.md); subbinary then made bits 4 to 6 redundant (carries of
0.6 step at tt) from those binary weights and majors' tt steps, and fineunit scaled the fine
unit to a span of about two band steps: the file's values, checked by the DCO bench at the
three corners (docs/dco.md).  Runs at more than one corner need a folder each
(SIGNOFF_DIR): code_run names its folder by run, not by corner.
"""
from __future__ import annotations

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from asrota_bench import measure, spice  # noqa: E402
import dco_deck  # noqa: E402

OUT = ROOT / "build" / "sizing" / "dco"
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def header(corner: str) -> str:
    old = os.environ.get("SIGNOFF_CORNER")
    os.environ["SIGNOFF_CORNER"] = corner
    try:
        return spice.header_text()
    finally:
        if old is None:
            os.environ.pop("SIGNOFF_CORNER")
        else:
            os.environ["SIGNOFF_CORNER"] = old


def _set_nfin(line: str, nf: int) -> str:
    a, p = nf * 1.458e-15, nf * 1.08e-7
    line = re.sub(r"nfin=\S+", f"nfin={nf}", line)
    line = re.sub(r"adej=\S+", f"adej={a:.5g}", line)
    line = re.sub(r"asej=\S+", f"asej={a:.5g}", line)
    line = re.sub(r"pdej=\S+", f"pdej={p:.4g}", line)
    return re.sub(r"psej=\S+", f"psej={p:.4g}", line)


def stage_variant(nfin: dict[str, int] | None = None, caps: dict[str, float] | None = None,
                  model: dict[str, str] | None = None, length: dict[str, str] | None = None) -> str:
    """The stage file with overrides.  Keys are regexes on element names:
    nfin {'N[PN]m_': 6}, caps {'Cb[pn]3': 1.2e-15}, model {'N[PN]m_': 'slvt'}."""
    out = []
    for line in (ROOT / "circuits" / "dco_stage.sp").read_text().splitlines():
        name = line.split()[0] if line.strip() and not line.startswith(("*", "+", ".")) else ""
        for pat, nf in (nfin or {}).items():
            if name and re.fullmatch(pat + r".*", name):
                line = _set_nfin(line, nf)
        for pat, c in (caps or {}).items():
            if name and re.fullmatch(pat + r".*", name):
                line = re.sub(r"\{[0-9.eE+-]+f?\*cscale\}", f"{{{c:.4g}*cscale}}", line)
        for pat, vt in (model or {}).items():
            if name and re.fullmatch(pat + r".*", name):
                line = re.sub(r"(nmos|pmos)_\w+", rf"\1_{vt}", line)
        for pat, l in (length or {}).items():
            if name and re.fullmatch(pat + r".*", name):
                line = re.sub(r"l=\S+", f"l={l}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def netlist(stage: str | None = None) -> str:
    """Leaf cells from circuits/, with the stage replaced by a variant."""
    parts = []
    for c in spice.LEAF_CELLS:
        path = ROOT / "circuits" / f"{c}.sp"
        if not path.exists():
            continue
        parts.append(stage if (c == "dco_stage" and stage) else path.read_text())
    return "\n".join(parts)


def freq_run(name, corner, schedule, t_stop, t_max, stage=None, seg=None, nodes=("q0",)):
    """One transient; returns the frequency of q0 in each segment [(t0, t1)] (GHz)."""
    folder = OUT / name
    d = dco_deck.deck(header(corner), netlist(stage), spice.parents_text(), schedule, t_stop,
                      t_max, nodes=nodes)

    def task():
        t0 = time.time()
        spice.run(d, folder, needs=["wave.txt"])
        w = spice.read_wrdata(folder / "wave.txt", list(nodes))
        vdd = VDD[corner[:2]]
        fs = []
        for a, b in seg or [(0.5e-9, t_stop)]:
            m = (w["time"] >= a) & (w["time"] <= b)
            try:
                fs.append(measure.frequency(w["time"][m], w["q0"][m], vdd, skip=1) / 1e9)
            except measure.MeasureError:
                fs.append(float("nan"))
        return name, fs, time.time() - t0
    return task


def drive():
    variants = {
        "a": {},
        "b": {"nfin": {"N[PN]en_": 8, "N[PN]m_": 6}},
        "c": {"nfin": {"N[PN]en_": 8, "N[PN]m_": 6, "N[PN]k_": 2}},
    }
    tasks = []
    for v, kw in variants.items():
        st = stage_variant(**kw)
        sched = [(0, 0, 16, 0), (1.5e-9, 127, 16, 0)]
        tasks.append(freq_run(f"drive_{v}", "tt_0p70_25c", sched, 4e-9, 2e-12, st,
                              seg=[(0.3e-9, 1.5e-9), (2.0e-9, 4e-9)]))
    for r in spice.run_many(tasks, 3):
        print(r, flush=True)



def extremes(*corners):
    """Band 0 and band 127 (fine 16) in one transient at each corner."""
    tasks = []
    for c in corners or ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c"):
        sched = [(0, 0, 0, 0), (1.2e-9, 127, 32, 0)]
        tasks.append(freq_run(f"ext_{c}", c, sched, 4.0e-9, 1.5e-12,
                              seg=[(0.3e-9, 1.2e-9), (1.6e-9, 4.0e-9)]))
    for r in spice.run_many(tasks, 3):
        print(r, flush=True)



def bits(corner="tt_0p70_25c"):
    """Measured sensitivity per code: the period step at every major band transition
    (2^k - 1 to 2^k, k = 0..6, at fine 16) against the LSB, and the fine span at band 48.
    Binary weights are right when every major step equals one LSB (no gap or fold)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import dco  # noqa: E402
    pairs = [(0, 1)] + [((1 << k) - 1, 1 << k) for k in range(1, 7)]
    codes = []
    for a, b in pairs:
        codes += [(a, 16, 0), (b, 16, 0)]
    codes += [(48, 0, 0), (48, 32, 0), (127, 16, 0)]
    est = [125e-12 + 2.55e-12 * c[0] for c in codes]
    os.environ["SIGNOFF_CORNER"] = corner
    task = dco.code_run("size_bits", header(corner), dco.with_div16(netlist()), codes, est)
    t0 = time.time()
    per = task()
    print(f"run {time.time() - t0:.0f} s")
    lsb = per[1] - per[0]
    for i, (a, b) in enumerate(pairs):
        step = per[2 * i + 1] - per[2 * i]
        print(f"band {a:3d} -> {b:3d}: step {step * 1e12:7.3f} ps = {step / lsb:6.3f} LSB")
    span = per[-2] - per[-3]
    print(f"band 0 {per[0] * 1e12:.2f} ps, band 127 {per[-1] * 1e12:.2f} ps, "
          f"mean LSB {(per[-1] - per[0]) / 127 * 1e12:.3f} ps")
    print(f"fine span at band 48: {span * 1e12:.3f} ps = {span / 32 * 1e12:.4f} ps a unit")


def _eff(cb, cx):
    """Change of capacitance on the node when a unit of capacitor cb, whose switch side sees
    cx to ground when off, is switched on: cb - series(cb, cx) = cb^2 / (cb + cx)."""
    return cb * cb / (cb + cx)


def _solve_cb(target_eff, cx):
    lo, hi = 1e-3, 100.0
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if _eff(mid, cx) < target_eff else (lo, mid)
    return 0.5 * (lo + hi)


def stage_caps():
    """Band capacitors Cb0..Cb6 and the fine unit (fF) as circuits/dco_stage.sp has them."""
    text = (ROOT / "circuits" / "dco_stage.sp").read_text()
    cb = [float(re.search(rf"^Cbp{k} \S+ \S+ \{{([0-9.]+)f\*cscale\}}", text, re.M).group(1))
          for k in range(7)]
    cf = float(re.search(r"^Cfp0 \S+ \S+ \{([0-9.]+)f\*cscale\}", text, re.M).group(1))
    return cb, cf


NFIN = [1, 1, 1, 2, 3, 5, 10]     # band switch fins, about one per 0.8 fF (RC 5 ps or less)


def calibrate(rounds="2", lsb_ps="2.55", fine_ps="0.115", corner="tt_0p70_25c"):
    """Per-code calibration at tt: measure the period step of every band bit alone (against
    band 0, fine 16) and the fine unit at band 48, then resize each capacitor so that bit k
    steps 2^k band LSBs of lsb_ps and a fine unit steps fine_ps.  Each capacitor's off-state
    ground capacitance cx is fitted from its own measured step (the sensitivity s in ps per fF
    of effective capacitance on all eight nodes is taken from the two largest bits, where cx
    hardly matters), so the sizes come from measured sensitivities, not from a hand estimate.
    Prints the capacitors of each round; the chosen ones go into circuits/dco_stage.sp."""
    sys.path.insert(0, str(ROOT / "benches"))
    import dco  # noqa: E402
    cb, cf = stage_caps()
    lsb, fine = float(lsb_ps) * 1e-12, float(fine_ps) * 1e-12
    os.environ["SIGNOFF_CORNER"] = corner
    for r in range(int(rounds) + 1):
        caps = {f"Cb[pn]{k}": cb[k] * 1e-15 for k in range(7)}
        caps.update({"Cf[pn]": cf * 1e-15, "Cd[pn]": cf * 1e-15})
        st = stage_variant(caps=caps)
        codes = [(0, 16, 0)] + [(1 << k, 16, 0) for k in range(7)] + [(48, 0, 0), (48, 32, 0)]
        est = [125e-12 + 2.55e-12 * c[0] for c in codes]
        task = dco.code_run(f"size_cal{r}", header(corner), dco.with_div16(netlist(st)), codes,
                            est)
        per = task()
        steps = [per[k + 1] - per[0] for k in range(7)]
        unit = (per[9] - per[8]) / 32
        print(f"round {r}: Cb = {[round(c, 3) for c in cb]} fF, Cf = {cf:.4f} fF", flush=True)
        print("  bit steps / (2^k LSB): " +
              " ".join(f"{s / ((1 << k) * lsb):.3f}" for k, s in enumerate(steps)) +
              f"; fine unit {unit * 1e12:.4f} ps", flush=True)
        if r == int(rounds):
            break
        # sensitivity from bits 5 and 6 (cx small against cb there, first order in cx)
        s6 = steps[6] / _eff(cb[6], 0.15 + 0.06 * NFIN[6])
        s5 = steps[5] / _eff(cb[5], 0.15 + 0.06 * NFIN[5])
        s = 0.5 * (s5 + s6)                       # s per fF of eff on all eight nodes
        new = []
        for k in range(7):
            e_meas = steps[k] / s
            # fit cx from the measured step, then solve cb for the wanted step
            lo, hi = 1e-4, 50.0
            for _ in range(80):
                mid = 0.5 * (lo + hi)
                lo, hi = (mid, hi) if _eff(cb[k], mid) > e_meas else (lo, mid)
            cx = 0.5 * (lo + hi)
            new.append(_solve_cb((1 << k) * lsb / s, cx))
        e_f = unit / (s / 8)                      # one node
        lo, hi = 1e-4, 50.0
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if _eff(cf, mid) > e_f else (lo, mid)
        cf = _solve_cb(fine / (s / 8), 0.5 * (lo + hi))
        cb = new


def majors(rounds="3", corner="tt_0p70_25c"):
    """Per-code calibration of the binary band weights at the major transitions, at tt:
    resize Cb1..Cb6 until the period step from band 2^k - 1 to 2^k equals the local LSB, the
    step from 2^k to 2^k + 1 (bit 0 switched on there).  The period grows faster than linearly
    with the load (a single-bit calibration against band 0 left band 63 to 64 folding back by
    3 LSB), so each weight is set where it acts.  Bit 0 sets the LSB and is kept.
    Prints each round's capacitors and steps; the chosen ones go into circuits/dco_stage.sp."""
    sys.path.insert(0, str(ROOT / "benches"))
    import dco  # noqa: E402
    cb, cf = stage_caps()
    os.environ["SIGNOFF_CORNER"] = corner
    for r in range(int(rounds) + 1):
        caps = {f"Cb[pn]{k}": cb[k] * 1e-15 for k in range(7)}
        caps.update({"Cf[pn]": cf * 1e-15, "Cd[pn]": cf * 1e-15})
        st = stage_variant(caps=caps, nfin={f"Nb[pn]{k}": NFIN[k] for k in range(7)})
        codes = []
        for k in range(1, 7):
            codes += [((1 << k) - 1, 16, 0), (1 << k, 16, 0), ((1 << k) + 1, 16, 0)]
        codes += [(48, 0, 0), (48, 32, 0), (127, 0, 0), (127, 32, 0)]
        est = [128e-12 + 2.7e-12 * c[0] for c in codes]
        task = dco.code_run(f"size_major{r}", header(corner), dco.with_div16(netlist(st)),
                            codes, est)
        per = task()
        print(f"round {r}: Cb = {[round(c, 3) for c in cb]} fF, Cf = {cf:.4f} fF", flush=True)
        ratio = []
        for i, k in enumerate(range(1, 7)):
            a, b, c = per[3 * i:3 * i + 3]
            ratio.append((b - a) / (c - b))
            print(f"  {(1 << k) - 1:3d} -> {1 << k:3d}: {(b - a) * 1e12:6.3f} ps, local LSB "
                  f"{(c - b) * 1e12:6.3f} ps, ratio {ratio[-1]:.3f}", flush=True)
        print(f"  fine unit at band 48 {(per[-3] - per[-4]) / 32 * 1e12:.4f} ps, at band 127 "
              f"{(per[-1] - per[-2]) / 32 * 1e12:.4f} ps; band 127 fine 32 {per[-1] * 1e12:.1f} ps",
              flush=True)
        if r == int(rounds):
            break
        # step k = eff_k - sum(eff_i, i < k) in units of the local sensitivity, so a change
        # d_i of a lower weight also moves every higher step by -d_i: solve bottom up
        e0 = _eff(cb[0], 0.15 + 0.06 * NFIN[0])
        below = 0.0
        for i, k in enumerate(range(1, 7)):
            cx = 0.15 + 0.06 * NFIN[k]
            slope = 1 - cx * cx / (cb[k] + cx) ** 2          # d eff / d cb
            d = (1 - ratio[i]) * e0 + below
            cb[k] += d / slope
            below += d


# Carry step wanted at each major transition 2^k - 1 to 2^k (k = 1..6), in local band steps,
# at tt.  Bits 1 to 3 stay binary (their carries carry few LSBs: 0.95 to 1.16 steps at ff
# from base 0, majors at ff, and about 1.3 above band 96, within the fine span of two); bits
# 4 to 6 are redundant, a little under binary: their carries moved by +0.05 to +0.22 step at
# ff against tt from base 0 and by about +0.7 at 95 to 96, so a carry of 0.6 step at tt keeps
# them between 0 and one step at all corners (0.4 to 1.0 measured, docs/dco.md).
CARRY = [1.0, 1.0, 1.0, 0.6, 0.6, 0.6]


def subbinary(corner="tt_0p70_25c", ratios=None, caps=None):
    """Redundant band weights: measure (or take, as six comma-separated ratios) the carry step
    at each major transition against the local band step at CORNER, then change Cb1..Cb6,
    bottom up, so that each carry steps CARRY[k - 1] local band steps (the step from
    2^k - 1 to 2^k is eff_k - sum(eff_i, i < k), so a change of a lower weight moves every
    higher carry).  caps: the starting Cb0..Cb6 in fF (comma-separated), else the file's.
    Prints the capacitors; the chosen ones go into circuits/dco_stage.sp.  The file's came
    from the binary weights and the carry steps that majors measured with them at tt:
        subbinary tt_0p70_25c 0.986,0.999,1.007,1.002,0.996,1.024 \
                  0.191,0.314,0.556,0.989,1.866,3.607,7.051"""
    sys.path.insert(0, str(ROOT / "benches"))
    import dco  # noqa: E402
    cb, cf = stage_caps()
    if caps is not None:
        cb = [float(x) for x in caps.split(",")]
    if ratios is None:
        os.environ["SIGNOFF_CORNER"] = corner
        scale = {"tt": 1.0, "ss": 1.45, "ff": 0.75}[corner[:2]]
        codes = []
        for k in range(1, 7):
            codes += [((1 << k) - 1, 16, 0), (1 << k, 16, 0), ((1 << k) + 1, 16, 0)]
        est = [scale * (128e-12 + 2.7e-12 * c[0]) for c in codes]
        per = dco.code_run(f"size_sub_{corner}", header(corner), netlist(), codes, est)()
        ratios = [(per[3 * i + 1] - per[3 * i]) / (per[3 * i + 2] - per[3 * i + 1])
                  for i in range(6)]
    else:
        ratios = [float(x) for x in ratios.split(",")]
    print(f"{corner}: carry steps 1..6 in local band steps: "
          + " ".join(f"{r:.3f}" for r in ratios), flush=True)
    e0 = _eff(cb[0], 0.15 + 0.06 * NFIN[0])
    below = 0.0
    for i, k in enumerate(range(1, 7)):
        cx = 0.15 + 0.06 * NFIN[k]
        slope = 1 - cx * cx / (cb[k] + cx) ** 2
        d = (CARRY[i] - ratios[i]) * e0 + below
        cb[k] += d / slope
        below += d
    print("Cb0..Cb6 = " + ", ".join(f"{c:.4g}" for c in cb) + " fF", flush=True)


def fineunit(scale="1.45", cf="0.1026"):
    """The fine unit capacitor whose change of effective capacitance, cf^2 / (cf + cx) with
    cx = 0.21 fF (wire load and one switch fin), is `scale` times that of unit cf (fF).  The
    file's 0.129 fF is 1.45 times the previous 0.1026 fF, whose fine span was 1.4 band steps
    at tt: a span of about two band steps."""
    target = float(scale) * _eff(float(cf), 0.15 + 0.06)
    print(f"Cf = {_solve_cb(target, 0.15 + 0.06):.4f} fF", flush=True)


def dsmunit(share="0.5", cf=None):
    """The dsm unit capacitor whose change of effective capacitance, cd^2 / (cd + cx) with the
    same switch (nfin 1) and wire load (cx = 0.21 fF), is `share` of the fine unit's (the
    file's, or cf fF), and that share at the slow and fast corners' cscale (the wire load is
    scaled, the switch's drain is not).  0.5 gives the file's 0.0851 fF."""
    cf = float(cf) if cf is not None else stage_caps()[1]
    cd = _solve_cb(float(share) * _eff(cf, 0.15 + 0.06), 0.15 + 0.06)
    print(f"Cd = {cd:.4f} fF", flush=True)
    for name, cs in (("ss", 1.15), ("ff", 0.85)):
        cx = 0.15 * cs + 0.06
        print(f"  share at {name}: {_eff(cd * cs, cx) / _eff(cf * cs, cx):.4f}", flush=True)


def pullups(tau_ns="2.2", corner_rc="1.15"):
    """Band switch nodes' dividers: for each band bit, the Thevenin resistance R_th that settles
    its off node with tau_ns at the slow corner (rscale = cscale = corner_rc):
    R_th rc (C rc + C_node) = tau, C_node one switch fin's 0.06 fF each and the wire's
    0.15 fF x rc, capped at the fine units' 1 MOhm; then the file's dividers (Rb_mbp<k> to
    vdd, Rd_mbp<k> to vss), their R_th, the share of vdd they hold, their time constant at
    the slow corner and R_th over the node's reactance at 4 GHz (at least about 5, so that
    the off unit stays the series capacitance: docs/dco.md)."""
    import math
    cb, _ = stage_caps()
    rc = float(corner_rc)
    text = (ROOT / "circuits" / "dco_stage.sp").read_text()

    def ohm(v):
        m = re.fullmatch(r"([0-9.]+)(meg|k)?", v.lower())
        return float(m.group(1)) * {"meg": 1e6, "k": 1e3, None: 1.0}[m.group(2)]
    for k in range(7):
        cnode = 0.06 * NFIN[k] + 0.15 * rc
        want = min(1e6, float(tau_ns) * 1e-9 / (rc * (rc * cb[k] + cnode) * 1e-15))
        up = ohm(re.search(rf"^Rb_mbp{k} \S+ vdd \{{(\S+)\*rscale\}}", text, re.M).group(1))
        dn = ohm(re.search(rf"^Rd_mbp{k} \S+ vss \{{(\S+)\*rscale\}}", text, re.M).group(1))
        r_th = up * dn / (up + dn)
        tau = rc * r_th * (rc * cb[k] + cnode) * 1e-15
        x = 1 / (2 * math.pi * 4e9 * cnode * 1e-15)
        print(f"band{k}: R_th for {tau_ns} ns {want / 1e3:.0f} k; the file's {up / 1e3:.0f} k up, "
              f"{dn / 1e3:.0f} k down: R_th {r_th / 1e3:.0f} k, {dn / (up + dn):.3f} vdd, "
              f"tau {tau * 1e9:.2f} ns at the slow corner, R_th / X(4 GHz) {rc * r_th / x:.1f}",
              flush=True)


def bandnode(corner="ss_0p665_100c", band="15", with_band="79", hold_ns="30"):
    """A band change that turns bits off: the DCO bench's deck (the circuit files, nominal
    devices, every switch node started at its settled level) at `band`, fine 16, for 3 ns,
    then `with_band` (band with more bits set: their switches turn on) for 5 ns, then `band`
    again for hold_ns (the extra bits' switches turn off); 5 ps step.  Prints the period
    (q1..q7, a window a period, averaged over 1.2 ns) at 0.5 to 25 ns after the last change
    and the band6, band5, band4, band0 and fine switch nodes of stage 0: their lowest, mean and
    highest level over the last 3 ns, and their lowest after the change.  Run folder
    build/sizing/dco/bandnode_<corner>_<band>_<with>."""
    import numpy as np
    import dco_measure
    os.environ["SIGNOFF_CORNER"] = corner
    b1, b2, hold3 = int(band), int(with_band), float(hold_ns) * 1e-9
    t1, t2 = 3e-9, 5e-9
    sched = [(0.0, b1, 16, 0), (t1, b2, 16, 0), (t1 + t2, b1, 16, 0)]
    t_stop = t1 + t2 + hold3
    sw = [f"xcore.xring.xs0.{n}" for n in ("mbp6", "mbn6", "mbp5", "mbn5", "mbp4", "mbp0",
                                             "mfp0", "mfn0")]
    nodes = tuple(f"q{k}" for k in range(8)) + tuple(sw)
    net = spice.merge_parallel(netlist())
    d = dco_deck.deck(header(corner), net, dco_deck.parents_inline(), sched, t_stop, 5e-12,
                      nodes=nodes)
    folder = OUT / f"bandnode_{corner}_{b1}_{b2}"
    log = spice.run(d, folder, needs=["wave.txt"])
    w = spice.read_wrdata(folder / "wave.txt", list(nodes))
    t, vdd = w["time"], VDD[corner[:2]]
    q = [w[f"q{k}"] for k in range(1, 8)]
    rise = measure.edges(t, w["q1"], vdd / 2, True)
    per = np.array([(a, dco_measure.window_period(t, q, vdd, a, b + 1e-14))
                    for a, b in zip(rise[:-1], rise[1:]) if a > 0.5e-9])
    t_off = t1 + t2
    for dt in (0.5, 1, 2, 4, 8, 12, 16, 20, 25):
        if dt * 1e-9 + 0.6e-9 > hold3:
            break
        m = (per[:, 0] > t_off + dt * 1e-9 - 0.6e-9) & (per[:, 0] < t_off + dt * 1e-9 + 0.6e-9)
        print(f"{dt:5.1f} ns after the change: period {per[m, 1].mean() * 1e12:.3f} ps", flush=True)
    late = t > t_stop - 3e-9
    for n in sw:
        v = w[n]
        print(f"{n.split('.')[-1]}: last 3 ns low {v[late].min():.3f} mean {v[late].mean():.3f} "
              f"high {v[late].max():.3f} V; lowest after the change "
              f"{v[t > t_off + 0.2e-9].min():.3f} V", flush=True)
    print(spice.run_cost(log.read_text()), flush=True)


def startsettle(corner="ss_0p665_100c", band="16", fine="13"):
    """The period from the start at one code in the model bench's deck
    (asrota_bench.blocks._dco_run: the loop's loads, switch nodes started by switch_node_ic),
    nine windows of 8 periods after half a period each, about 23 ns."""
    os.environ["SIGNOFF_CORNER"] = corner
    os.environ["SIGNOFF_DIR"] = str(OUT / f"startsettle_{corner}_{band}_{fine}")
    from asrota_bench import blocks
    wins = [blocks.Window(f"w{i}", int(band), int(fine), 0, 250e-12, guard=0.5, meas=8.0)
            for i in range(9)]
    p, _, iv = blocks._dco_run("startsettle", wins)
    for (a, b), x in zip(iv, p):
        print(f"{a * 1e9:6.2f} to {b * 1e9:6.2f} ns: {x * 1e12:.3f} ps", flush=True)
    print(spice.COSTS[-1] if spice.COSTS else "", flush=True)


if __name__ == "__main__":
    globals()[sys.argv[1]](*sys.argv[2:])
