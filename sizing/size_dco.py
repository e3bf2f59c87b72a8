"""Sizing sweeps for Asrota's DCO (dco_stage, phbuf, outbuf), by small ngspice runs.

circuits/dco_stage.sp is hand-written; this script reads it and overrides chosen values by
element name (nfin of device groups, unit capacitors) to run variants, so the sweeps always
run the file's own topology.  Runs go to build/sizing/dco/<name>/, at most SIDE (2) side by
side.  Every run takes the wire-load scale from an optional first argument `--wires N`
(spice.set_wires: the decks' .param wires; 1, the stated wire loads, when it is left out;
2 the layout step's doubled wire loads), and a run at a scale other than 1 gets its folder's
name suffixed _w<N>:

    python3 sizing/size_dco.py --wires 2 extremes ss_0p665_100c

    python3 sizing/size_dco.py drive       # band 0 / band 127 frequency for drive variants
    python3 sizing/size_dco.py extremes    # band 0 and band 127 at the three corners
    python3 sizing/size_dco.py bits        # period step at every major band transition
    python3 sizing/size_dco.py calibrate   # per-bit sizing against band 0 (superseded)
    python3 sizing/size_dco.py majors N    # per-bit sizing at the major transitions (superseded)
    python3 sizing/size_dco.py subbinary CORNER [RATIOS [CAPS]]  # carry steps at CORNER and
                                           # the redundant (sub-binary) weights (used)
    python3 sizing/size_dco.py fineunit SCALE  # fine unit scaled in effective capacitance (used)
    python3 sizing/size_dco.py dsmunit SHARE   # dsm unit a share of the fine unit's step (used)
    python3 sizing/size_dco.py nodeswing [WIRES]  # every switch node's swing and highest
                                           # point above its switch-held lowest point (used)
    python3 sizing/size_dco.py nodelevel CORNER CELL [VARIANT]  # one cell's off node from the
                                           # start over 1 us: its settled lowest point (used)
    python3 sizing/size_dco.py turnoff CORNER CELL FALL_S [PHASE [HOLD_V HOLD_S [FALL2_S
                                           [EDGE_S]]]]  # one cell's node as its switch's
                                           # gate falls in FALL_S (ideal drive, a sizing run):
                                           # lowest and highest point per window
    python3 sizing/size_dco.py bandnode CORNER BAND WITH  # period and switch nodes after a band
                                           # change that turns bits off (WITH to BAND)
    python3 sizing/size_dco.py switchbias VARIANT CORNER  # a switch-node bias variant through a
                                           # band change that turns band6 off (SWITCH_BIAS)
    python3 sizing/size_dco.py startsettle CORNER BAND FINE  # the period from the start at a code
    python3 sizing/size_dco.py carries CORNER [TAG [FINS]]  # every major carry against the
                                           # plain step, fine spans and ends, measured
    python3 sizing/size_dco.py swing CORNER [FINS]  # first-order change of the carries from
                                           # 1x to 2x wire loads (band_steps, carry_steps)
    python3 sizing/size_dco.py frontier [LIMITS]  # first-order cost of weights that hold at
                                           # both wire scales (drive, LSB, fine unit; on
                                           # the previous cell, history)
    python3 sizing/size_dco.py cellbank LSB WEIGHT FINS  # band cells of equal capacitance in
                                           # all (the design study's sizes, docs/dco-band-cells.md)
    python3 sizing/size_dco.py partbank LSB FINS LOWS  # band cells of equal R_on S' (S' in
                                           # proportion to the switch fins), weights set for
                                           # the lowest carries LOWS (the file's sizes)
    python3 sizing/size_dco.py supply CORNER BAND FINE [STAGE [TAG]]  # mean supply current and
                                           # power of the DCO deck at one code

History of the sizes in circuits/dco_stage.sp (each step a run of this script at tt):
drive and extremes set the main, enable and switch sizes; calibrate sized every bit alone
against band 0, which folded at band 63 to 64 (docs/failures/dco-per-bit-calibration.md);
majors, from the band capacitors scaled for a smaller LSB, converged in one round to steps
within 0.99 to 1.02 of the local LSB at tt, but left carries of up to 1.7 band steps at ff
(docs/failures/dco-band-carries.md); subbinary then made bits 4 to 6 redundant (carries of
0.6 step at tt) from those binary weights and majors' tt steps, and fineunit scaled the fine
unit to a span of about two band steps: the previous cell's values, checked by the DCO bench
at the three corners (docs/dco.md).  At twice the wire loads those weights open gaps: carries
(measured at 1x and 2x), swing and frontier (the first-order model) are the runs behind
docs/failures/dco-band-gaps-at-2x.md.  The design study of band cells (cellbank, supply;
docs/dco-band-cells.md) changed the bank to cells (cut D, equal S'); partbank, supply
runs of stage variants and carries then set the present cell's band cells (the same R_on S',
S' in proportion to the fins), drive and keepers for the DCO's power (cut E, the file's
present values; circuits/dco_stage.sp's header).  read_bank
reads the present cell's switched loads (every band unit as its cells, each with its
capacitor, node capacitor, switch fins and model, wire load; fine and dsm units) and
fails on any such line it can't read; file_bank, swing, nodeswing, dsmunit and the ring fit
(ring_fit on RING_ENDS, cut E's measured ends) run on it.  calibrate, majors and
subbinary size one unit a bit (stage_caps, NFIN): they are the previous cell's history and
refuse the present cell; frontier ran on the previous cell (PREVIOUS_BANK, its ring fit from
PREVIOUS_RING_ENDS) and stays as that history.  Runs at more than one corner need a folder
each (SIGNOFF_DIR): code_run names its folder by run, not by corner.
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
SIDE = 2           # ngspice runs side by side at most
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
    for r in spice.run_many(tasks, SIDE):
        print(r, flush=True)



def extremes(*corners):
    """Band 0 and band 127 (fine 16) in one transient at each corner."""
    tasks = []
    for c in corners or ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c"):
        sched = [(0, 0, 0, 0), (1.2e-9, 127, 32, 0)]
        tasks.append(freq_run(f"ext_{c}", c, sched, 4.0e-9, 1.5e-12,
                              seg=[(0.3e-9, 1.2e-9), (1.6e-9, 4.0e-9)]))
    for r in spice.run_many(tasks, SIDE):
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


STAGE = ROOT / "circuits" / "dco_stage.sp"
C_FIN = 0.06      # fF: a switch fin's off drain on its switch node (not scaled with the corner)
CWIRE = 0.15      # fF: the stated wire load of a local net (cwire) at wire scale 1

_NUM = r"([0-9]*\.?[0-9]+)"
_LOAD_LINES = (   # (kind, element-name pattern, the whole line's pattern)
    ("wire", r"Cw_m\w*", rf"Cw_(m\w+)\s+(m\w+)\s+vss\s+\{{(?:{_NUM}\*)?wires\*cwire\*cscale\}}"),
    ("cx", r"Cx_\w*", rf"Cx_(m\w+)\s+(m\w+)\s+vss\s+\{{{_NUM}f\*cscale\}}"),
    ("cap", r"C[bfd][pn]\w*", rf"(C[bfd][pn]\w*)\s+(out[pn])\s+(m\w+)\s+\{{{_NUM}f\*cscale\}}"),
    ("switch", r"N[bfd][pn]\w*",
     r"(N[bfd][pn]\w*)\s+(m\w+)\s+(\w+)\s+vss\s+vss\s+(nmos_\w+)\s+l=\S+\s+nfin=(\d+)(?:\s+.*)?"),
)


def read_bank(text: str | None = None) -> dict:
    """The switched loads of dco_stage as the cell's text has them (circuits/dco_stage.sp
    unless `text`): {"bits": for band0..band6 the list of its cells, "fine": the four fine
    units, "dsm": the dsm half unit}, all of the outp side, each cell a dict of its switch node
    ("node"), capacitor to the ring node "C" (fF, times cscale), drawn node capacitor "cx" (fF,
    times cscale; 0 without one), switch fins "nf", wire load "wire" (its multiple of
    {wires*cwire*cscale}) and the switch's model "model" (an nmos from the node to vss, whose
    leakage holds the node while it is off).  A band cell is every switch node
    mb<side><k>[letter] (blocks.switch_bit).  Raises ValueError on any switched-load line
    (C[bfd][pn]..., N[bfd][pn]..., Cw_m..., Cx_...) that does not read in full, on a cell
    without its capacitor, switch or wire load, on an element twice, on a switch whose gate is not its
    cell's code bit, on a band bit without cells, on a fine side that is not four units, and
    on an outn side that differs from the outp side."""
    text = STAGE.read_text() if text is None else text
    m = re.search(r"^\.subckt\s+dco_stage\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError("dco_stage is not in the text")
    nodes: dict[str, dict] = {}

    def put(node, key, value, line):
        cell = nodes.setdefault(node, {"node": node})
        if key in cell:
            raise ValueError(f"{key} of {node} twice: {line!r}")
        cell[key] = value
    for line in m.group(0).splitlines():
        name = line.split()[0] if line.strip() else ""
        for kind, head, pattern in _LOAD_LINES:
            if not re.fullmatch(head, name):
                continue
            g = re.fullmatch(pattern, line.strip())
            if not g:
                raise ValueError(f"switched-load line can't be read: {line!r}")
            if kind == "wire":
                if g.group(1) != g.group(2):
                    raise ValueError(f"wire load not on its own node: {line!r}")
                put(g.group(2), "wire", float(g.group(3) or 1.0), line)
            elif kind == "cx":
                if g.group(1) != g.group(2):
                    raise ValueError(f"node capacitor not on its own node: {line!r}")
                put(g.group(2), "cx", float(g.group(3)), line)
            elif kind == "cap":
                if g.group(3) != "m" + g.group(1)[1:] or g.group(2) != "out" + g.group(1)[2]:
                    raise ValueError(f"capacitor between the wrong nodes: {line!r}")
                put(g.group(3), "C", float(g.group(4)), line)
            else:
                if g.group(2) != "m" + g.group(1)[1:]:
                    raise ValueError(f"switch on the wrong node: {line!r}")
                put(g.group(2), "gate", g.group(3), line)
                put(g.group(2), "model", g.group(4), line)
                put(g.group(2), "nf", int(g.group(5)), line)
            break
    for node, cell in nodes.items():
        missing = [k for k in ("C", "nf", "wire") if k not in cell]
        if missing:
            raise ValueError(f"switch node {node} has no {', '.join(missing)}")
        if not (cell["C"] > 0 and cell["nf"] >= 1 and cell["wire"] > 0):
            raise ValueError(f"switch node {node}: a capacitor, fin count or wire load of 0")
        cell.setdefault("cx", 0.0)
    sides = {}
    for side in "pn":
        bits = [[] for _ in range(7)]
        fine, dsm = [], []
        for node in sorted(nodes):
            cell, gate = nodes[node], nodes[node]["gate"]
            b = re.fullmatch(rf"mb{side}([0-6])[a-z]?", node)
            f = re.fullmatch(rf"mf{side}([0-3])", node)
            if b:
                want = f"band{b.group(1)}"
                bits[int(b.group(1))].append(cell)
            elif f:
                want = f"f{side}{f.group(1)}"
                fine.append(cell)
            elif node == f"md{side}":
                want = "dsm" if side == "p" else "vss"
                dsm.append(cell)
            elif re.fullmatch(r"m[bfd][pn]\w*", node):
                continue          # the other side's node (or an unknown one, below)
            else:
                raise ValueError(f"switch node {node} is not a band, fine or dsm unit")
            if gate != want:
                raise ValueError(f"switch of {node} is driven by {gate}, not {want}")
        if not all(bits):
            raise ValueError(f"outp/outn side {side}: a band bit has no cells")
        if len(fine) != 4 or len(dsm) != 1:
            raise ValueError(f"side {side}: {len(fine)} fine units and {len(dsm)} dsm units")
        sides[side] = {"bits": bits, "fine": fine, "dsm": dsm[0]}
    known = {c["node"] for s in sides.values() for b in s["bits"] for c in b}
    known |= {c["node"] for s in sides.values() for c in s["fine"] + [s["dsm"]]}
    if known != set(nodes):
        raise ValueError(f"switch nodes of no unit: {sorted(set(nodes) - known)}")

    def same(a, b):
        return [(c["C"], c["cx"], c["nf"], c["wire"], c["model"]) for c in a] == \
               [(c["C"], c["cx"], c["nf"], c["wire"], c["model"]) for c in b]
    p, n = sides["p"], sides["n"]
    if not (all(same(a, b) for a, b in zip(p["bits"], n["bits"])) and same(p["fine"], n["fine"])
            and same([p["dsm"]], [n["dsm"]])):
        raise ValueError("the outn side's switched loads differ from the outp side's")
    return p


def stage_caps(text: str | None = None):
    """Band capacitors Cb0..Cb6 and the fine unit (fF) of a cell of one band unit a bit and no
    node capacitors (the previous cell, for which calibrate, majors and subbinary were
    written); raises ValueError on a cell of band cells, such as circuits/dco_stage.sp now."""
    bank = read_bank(text)
    if any(len(b) != 1 or b[0]["cx"] for b in bank["bits"]):
        raise ValueError("the cell's band units are built of cells: stage_caps reads the "
                         "previous cell's form (one unit a bit); use read_bank or file_bank")
    return [b[0]["C"] for b in bank["bits"]], bank["fine"][0]["C"]


NFIN = [1, 1, 1, 2, 3, 5, 10]     # the previous cell's band switch fins (about one per 0.8 fF)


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
    scaled, the switch's drain is not).  0.5 gave the previous cell's 0.0851 fF from its
    0.129 fF fine unit."""
    cf = float(cf) if cf is not None else read_bank()["fine"][0]["C"]
    cd = _solve_cb(float(share) * _eff(cf, 0.15 + 0.06), 0.15 + 0.06)
    print(f"Cd = {cd:.4f} fF", flush=True)
    for name, cs in (("ss", 1.15), ("ff", 0.85)):
        cx = 0.15 * cs + 0.06
        print(f"  share at {name}: {_eff(cd * cs, cx) / _eff(cf * cs, cx):.4f}", flush=True)


def nodeswing(wires="1"):
    """The switch nodes' swing (read_bank, outp side; circuits/dco_stage.sp): for each band
    cell, fine and dsm unit, its coupling k = C / S' (S' its capacitor, node capacitor, switch
    fins at C_FIN and wire load at the scale `wires`, all at tt), the node's swing k vdd and so
    its highest point with its lowest held at the level its switch's leakage sets
    (blocks.SWITCH_NODE_LOW_V), and its switch's off current (the kit table at tt,
    sizing/tables/devices.csv: Ioff per fin at VGS = 0), which sets how fast that level is
    reached.  Returns the rows [(node, k, highest V, switch off current A)]."""
    import kit
    from asrota_bench import blocks
    vdd, w = VDD["tt"], float(wires)
    bank = read_bank()
    rows = []
    cells = [c for cs in bank["bits"] for c in cs] + bank["fine"] + [bank["dsm"]]
    for c in cells:
        s_all = c["C"] + c["cx"] + C_FIN * c["nf"] + CWIRE * c["wire"] * w
        k = c["C"] / s_all
        ioff = c["nf"] * kit.ioff_per_fin(c["model"])
        top = blocks.SWITCH_NODE_LOW_V + k * vdd
        rows.append((c["node"], k, top, ioff))
        print(f"{c['node']}: k {k:.3f}, swing {k * vdd:.3f} V, highest {top:.3f} V against "
              f"vdd {vdd} V; switch {c['model']} nfin {c['nf']} leaks {ioff * 1e12:.0f} pA "
              f"at tt", flush=True)
    return rows


NODE_CELLS = {   # nodelevel's cells: (capacitor F, switch fins, node capacitor F), the file's
    "large": (3.2597e-15, 3, 0.0), "fine": (0.1950e-15, 1, 0.0), "band0": (0.4892e-15, 1, 0.4974e-15),
    "dsm": (0.1255e-15, 1, 0.0)}
# (the fine unit's runs of circuits/dco_stage.sp's header were made with 0.2000 fF, before it
# became 0.1950)


def nodelevel(corner="tt_0p70_25c", cell="large", variant="file", t_stop="1.01e-6", start="0"):
    """One switched cell alone (NODE_CELLS; its capacitor to a node driven by a ring-like
    square wave, 0 to vdd, 250 ps, 20 ps edges, an ideal source: a sizing run, not a bench),
    its switch's gate at vss and the node started at `start` V (vss unless given; the benches'
    start is blocks.SWITCH_NODE_LOW_V) with the drive low: the node's lowest
    and highest point and its effective capacitance C (1 - swing / vdd) over one period at
    times from 0.5 ns to t_stop.  variant "file": the file's switch (slvt, nothing else on the
    node); "clamp": the earlier cell (rvt switch and an slvt clamp from vdd, gate at vss).
    Folder build/sizing/dco/nodelevel_<corner>_<cell>_<variant>[_<start>]."""
    import numpy as np
    vdd = VDD[corner[:2]]
    cb, nf, cx = NODE_CELLS[cell]
    t_stop = float(t_stop)

    sw = "nmos_slvt" if variant == "file" else "nmos_rvt"
    lines = [header(corner), "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vdrv drv 0 PULSE(0 {vdd} 0 20p 20p 105p 250p)", f"Cb drv x {cb:.5g}",
             "Cw x vss 1.5e-16", _dev("Ns", "x", "vss", "vss", "vss", sw, nf)]
    if cx:
        lines.append(f"Cx x vss {cx:.5g}")
    if variant == "clamp":
        lines.append(_dev("Nc", "vdd", "vss", "x", "vss", "nmos_slvt", 1, False))
    elif variant != "file":
        raise ValueError(f"no nodelevel variant {variant!r}: file, clamp")
    lines += [spice.TRAN_OPTIONS, f".ic v(x)={float(start):g}", ".control", f"tran 2p {t_stop:g} uic",
              "wrdata wave.txt v(x)", "quit", ".endc", ".end"]
    folder = OUT / (f"nodelevel_{corner}_{cell}_{variant}"
                    + (f"_{float(start):g}" if float(start) else ""))
    log = spice.run("\n".join(lines), folder, needs=["wave.txt"])
    d = np.loadtxt(folder / "wave.txt")
    t, x = d[:, 0], d[:, 1]
    print(f"nodelevel {corner} {cell} {variant} from {float(start):g} V: t ns, lowest mV, highest "
          f"mV, C_eff aF", flush=True)
    rows = []
    for t0 in (0.5e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6):
        if t0 + 250e-12 > t_stop:
            break
        sel = (t >= t0) & (t < t0 + 250e-12)
        lo, hi = float(x[sel].min()), float(x[sel].max())
        rows.append((t0, lo, hi, cb * (1 - (hi - lo) / vdd)))
        print(f"  {t0 * 1e9:7.1f}  {lo * 1e3:8.2f}  {hi * 1e3:8.2f}  {rows[-1][3] * 1e18:8.2f}",
              flush=True)
    print(spice.run_cost(log.read_text()), flush=True)
    return rows


def turnoff(corner="tt_0p70_25c", cell="large", fall_s="20e-12", phase="high", hold_v="",
            hold_s="0", fall2_s="20e-12", edge_s="20e-12"):
    """A switch's turn-off with a slow gate fall: one cell of NODE_CELLS (its capacitor to a
    node driven by nodelevel's ring-like square wave, 0 to vdd, 250 ps, 20 ps edges, an ideal
    source: a sizing run with an ideal square-wave drive, not a bench), the node started at
    0 V with the switch on (gate at vdd) for 2 ns, then the gate falling by an ideal PWL from
    vdd to 0 in fall_s (s, linear), the fall starting at `phase` of the drive ("high": at the
    start of its high plateau, the worst case for a fast fall; "low": of its low plateau; or a
    number: ps after a drive rise begins).  With hold_v (V) given the fall has two steps: vdd
    to hold_v in fall_s, held for hold_s (s), then hold_v to 0 in fall2_s (s); hold_v 0 is the
    plain ramp.  edge_s: the drive's edges (20 ps unless given; a check of how the figures
    depend on them, the period and the 50 % duty kept).  Prints the node's lowest and highest
    point over 250 ps windows from the fall's start (the first 20, then at 5, 20 and 50 ns),
    and its lowest point from the fall on, with its time after the fall's start and the gate's
    level there, and its lowest before the fall (the on state's).  Wire load at the run's scale
    (spice.wires()), node capacitor and switch as nodelevel's.  Folder
    build/sizing/dco/turnoff_<corner>_<cell>_<fall ps>_<phase>[_h<hold mV>_<hold ps>_<fall2
    ps>][_e<edge ps>].  Returns (rows [(window start after the fall ns, lowest V, highest V)],
    lowest V, its time after the fall's start s)."""
    import numpy as np
    vdd = VDD[corner[:2]]
    cb, nf, cx = NODE_CELLS[cell]
    fall, hold, fall2, edge = float(fall_s), float(hold_s), float(fall2_s), float(edge_s)
    # the fall's start after a drive rise begins: "high" the start of the drive's high plateau
    # (the worst case: the switch opens while its ring node is high), "low" of its low plateau
    starts = {"high": edge, "low": 125e-12 + edge}
    tf = 2e-9 + (starts[phase] if phase in starts else float(phase) * 1e-12)
    gate = [(0.0, vdd), (tf, vdd)]
    if hold_v:
        hv = float(hold_v)
        gate += [(tf + fall, hv), (tf + fall + hold, hv), (tf + fall + hold + fall2, 0.0)]
    else:
        gate.append((tf + fall, 0.0))
    t_stop = tf + 50.25e-9 + 50e-12
    if t_stop > 60e-9:
        raise ValueError(f"turnoff: t_stop {t_stop:g} s over 60 ns")
    pwl = " ".join(f"{a:.6g} {v:.6g}" for a, v in gate)
    lines = [header(corner), "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vdrv drv 0 PULSE(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {125e-12 - edge:.4g} 250p)",
             f"Vg g 0 PWL({pwl})",
             f"Cb drv x {cb:.5g}", f"Cw x vss {1.5e-16 * spice.wires():.5g}",
             _dev("Ns", "x", "g", "vss", "vss", "nmos_slvt", nf)]
    if cx:
        lines.append(f"Cx x vss {cx:.5g}")
    lines += [spice.TRAN_OPTIONS, ".ic v(x)=0", ".control", f"tran 2p {t_stop:g} uic",
              "wrdata wave.txt v(x) v(g)", "quit", ".endc", ".end"]
    name = f"turnoff_{corner}_{cell}_{fall * 1e12:g}_{phase}"
    if hold_v:
        name += f"_h{float(hold_v) * 1e3:g}_{hold * 1e12:g}_{fall2 * 1e12:g}"
    if edge != 20e-12:
        name += f"_e{edge * 1e12:g}"
    folder = OUT / name
    log = spice.run("\n".join(lines), folder, needs=["wave.txt"], nice=spice.SIDE_NICE)
    d = np.loadtxt(folder / "wave.txt")
    t, x, g = d[:, 0], d[:, 1], d[:, 3]
    step = (f", held at {float(hold_v):g} V for {hold * 1e9:g} ns, then to 0 in "
            f"{fall2 * 1e9:g} ns" if hold_v else "")
    print(f"turnoff {corner} {cell}: gate vdd to {'0' if not hold_v else hold_v} in "
          f"{fall * 1e9:g} ns{step}, fall from {tf * 1e9:.3f} ns (phase {phase}); window start "
          f"after the fall ns, lowest mV, highest mV", flush=True)
    rows = []
    wins = [n * 250e-12 for n in range(20)] + [5e-9, 20e-9, 50e-9]
    for dt in wins:
        sel = (t >= tf + dt) & (t < tf + dt + 250e-12)
        lo, hi = float(x[sel].min()), float(x[sel].max())
        rows.append((dt * 1e9, lo, hi))
        print(f"  {dt * 1e9:6.2f}  {lo * 1e3:8.2f}  {hi * 1e3:8.2f}", flush=True)
    run = t >= tf
    i = int(np.argmin(np.where(run, x, np.inf)))
    print(f"lowest from the fall on {x[i] * 1e3:.2f} mV at {(t[i] - tf) * 1e9:.3f} ns after "
          f"the fall's start, gate {g[i] * 1e3:.1f} mV; highest {x[run].max() * 1e3:.2f} mV; "
          f"lowest before the fall {x[~run].min() * 1e3:.2f} mV", flush=True)
    print(spice.run_cost(log.read_text()), flush=True)
    return rows, float(x[i]), float(t[i] - tf)


def _settle_report(per, t0, t1, dts, half):
    """The mean period (ps) of the windows per [(start, period)] within half of each time dt
    (ns) after t0, while dt + half stays before t1: [(dt, period in ps)]."""
    out = []
    for dt in dts:
        if t0 + dt * 1e-9 + half > t1:
            break
        m = (per[:, 0] > t0 + dt * 1e-9 - half) & (per[:, 0] < t0 + dt * 1e-9 + half)
        out.append((dt, per[m, 1].mean() * 1e12))
    return out


def _node_report(t, w, nodes, late_from, run_from):
    """Each switch node's lowest, mean and highest level from late_from on and its lowest and
    highest from run_from on (V): [(node, low, mean, high, run low, run high)]."""
    late, run = t > late_from, t > run_from
    return [(n.split(".")[-1], w[n][late].min(), w[n][late].mean(), w[n][late].max(),
             w[n][run].min(), w[n][run].max()) for n in nodes]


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
    sw = [f"xcore.xring.xs0.{n}" for n in ("mbp6a", "mbn6a", "mbp5a", "mbn5a", "mbp4", "mbp0",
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
    for dt, p in _settle_report(per, t_off, t_stop, (0.5, 1, 2, 4, 8, 12, 16, 20, 25), 0.6e-9):
        print(f"{dt:5.1f} ns after the change: period {p:.3f} ps", flush=True)
    for n, lo, mean, hi, run_lo, _ in _node_report(t, w, sw, t_stop - 3e-9, t_off + 0.2e-9):
        print(f"{n}: last 3 ns low {lo:.3f} mean {mean:.3f} high {hi:.3f} V; lowest after the "
              f"change {run_lo:.3f} V", flush=True)
    print(spice.run_cost(log.read_text()), flush=True)


SWITCH_BIAS = {    # the switch-node bias variants of `switchbias` (docs/failures/dco-switch-node-bias.md);
    # every variant but "file" on rvt switches, the earlier cell's
    "file": "the file's: slvt switches, nothing else on a node (circuits/dco_stage.sp)",
    "clamp": "the earlier cell: rvt switches and an slvt clamp a node from vdd, gate at vss",
    "dividers": "the previous dividers: 595 k to vdd and 1.19 MOhm to vss on a band cell, 1 MOhm "
                "to vdd on a fine or dsm unit (times rscale)",
    "mid": "the dividers re-centred: 794 k either side on a band cell, 794 k to vdd on the rest",
    "pair_slvt": "an off slvt nmos to vdd (gate vss) and an off slvt pmos to vss (gate vdd)",
    "pair_lvt": "the same pair in lvt",
    "rvt_gate_0.10": "an rvt clamp with its gate at an ideal 0.10 V",
    "rvt_gate_0.15": "the same at 0.15 V",
    "rvt_gate_0.20": "the same at 0.20 V",
    "pmos_0.20": "a pmos current source to vdd, its gate at an ideal vdd - 0.20 V",
    "pmos_0.26": "the same at vdd - 0.26 V",
}


def _dev(name, d, g, s_, b, model, nf, src_junction=True):
    a, p = nf * 1.458e-15, nf * 1.08e-7
    sj = f"asej={a:.5g} psej={p:.4g}" if src_junction else "asej=0 psej=0"
    return f"{name} {d} {g} {s_} {b} {model} l=20n nfin={nf} adej={a:.5g} pdej={p:.4g} {sj}"


def bias_variant(kind: str) -> str:
    """dco_stage's text with its switch nodes held by the variant `kind` (SWITCH_BIAS): the
    file's cell, or the earlier cell's rvt switches with the variant's devices on every switch
    node; the node list is the file's (blocks.switch_loads)."""
    if kind not in SWITCH_BIAS:
        raise ValueError(f"no switch-bias variant {kind!r}: {', '.join(SWITCH_BIAS)}")
    text = STAGE.read_text()
    if kind == "file":
        return text
    nodes = list(read_bank_nodes(text))
    rvt = r"^(N[bfd][pn]\w*\s+m\w+\s+\w+\s+vss\s+vss\s+)nmos_slvt"
    text = "\n".join(re.sub(rvt, r"\1nmos_rvt", ln) for ln in text.splitlines())
    add = []
    for node in nodes:
        band = node.startswith("mb")
        if kind == "clamp":
            add.append(_dev(f"Nc_{node}", "vdd", "vss", node, "vss", "nmos_slvt", 1, False))
        elif kind == "dividers":
            add.append(f"Rb_{node} {node} vdd {{{'595k' if band else '1meg'}*rscale}}")
            if band:
                add.append(f"Rd_{node} {node} vss {{1.19meg*rscale}}")
        elif kind == "mid":
            add.append(f"Rb_{node} {node} vdd {{794k*rscale}}")
            if band:
                add.append(f"Rd_{node} {node} vss {{794k*rscale}}")
        elif kind.startswith("pair_"):
            vt = kind[5:]
            add.append(_dev(f"Nu_{node}", "vdd", "vss", node, "vss", f"nmos_{vt}", 1, False))
            add.append(_dev(f"Nd_{node}", "vss", "vdd", node, "vdd", f"pmos_{vt}", 1))
        elif kind.startswith("rvt_gate_"):
            add.append(_dev(f"Nu_{node}", "vdd", "vgn", node, "vss", "nmos_rvt", 1, False))
        elif kind.startswith("pmos_"):
            add.append(_dev(f"Nu_{node}", node, "vgp", "vdd", "vdd", "pmos_rvt", 1))
    if kind.startswith("rvt_gate_"):
        add.append(f"Vgn_ideal vgn vss {kind[9:]}")
    if kind.startswith("pmos_"):
        add.append(f"Vgp_ideal vgp vss {{vdd-{kind[5:]}}}")
    return text.replace(".ends dco_stage", "\n".join(add) + "\n.ends dco_stage")


def read_bank_nodes(text: str) -> list[str]:
    """Every switch node of both sides (blocks.switch_loads: each capacitor to a ring node with
    its switch)."""
    from asrota_bench import blocks
    return list(blocks.switch_loads(text))


def switchbias(kind="file", corner="tt_0p70_25c"):
    """A switch-node bias variant (SWITCH_BIAS) on the DCO bench's deck (benches/dco_deck.py,
    nominal devices, 5 ps step): fine 16 at band 48 for 3 ns, band 112 (band6's four cells on)
    for 5 ns, band 48 again to 20 ns (band6 off), fine 24 to 26 ns, fine 16 to 34 ns; every off
    switch node started with its lowest point at vss (the file's switch_node_ic), the dividers'
    at their own mean (the share of vdd they hold, shifted by k).  Prints each code's period
    (q1..q7, windows of a period averaged over 1 ns about 0.5 to 8 ns after it), stage 0's
    band6, band5, band4, band3, band0, fine and dsm switch nodes over the last 2 ns and over the
    run, and the deck's mean supply power.  Folder build/sizing/dco[_w<N>]/switchbias_<kind>_<corner>."""
    import numpy as np
    import dco_measure
    from asrota_bench import blocks
    os.environ["SIGNOFF_CORNER"] = corner
    stage = bias_variant(kind)
    net = spice.merge_parallel(netlist(stage))
    c = spice.corner()
    vdd = float(c["vdd"])
    share = {"dividers": (2 / 3, 1.0), "mid": (0.5, 1.0)}.get(kind)   # (band cell, fine/dsm)
    saved = dco_deck.switch_ic

    def ic(band, fine, dsm, prefix="xcore.xring.", netlist=None, **kw):
        """The file's initial conditions (lowest point at vss); for the resistor variants an
        off node at the share of vdd its resistors hold, shifted by k (v_ring - vdd / 2)."""
        clamped = STAGE.read_text()
        out = saved(band, fine, dsm, netlist=clamped, **kw)
        if share is None:
            return out
        loads, cx = blocks.switch_loads(clamped), blocks.switch_node_caps(clamped)
        wires = blocks.switch_wires(clamped)
        fixed = []
        for x in out:
            node, v = x[2:].split(")=")
            name = node.split(".")[-1]
            cap, nfin = loads[name]
            cc = cap * c["cscale"]
            k = cc / (cc + cx[name] * c["cscale"] + nfin * blocks.C_OFF_FIN + wires[name])
            v_ring = 0.0 if name[2] == "p" else vdd
            if name[2] == "n" and float(v) == 0.0:      # an on switch on an outn side
                fixed.append(x)
                continue
            if name[2] == "p" and float(v) == 0.0 and not _off(name, band, fine, dsm, node):
                fixed.append(x)
                continue
            lv = share[0] if name.startswith("mb") else share[1]
            fixed.append(f"v({node})={lv * vdd + k * (v_ring - vdd / 2):.4f}")
        return fixed

    def _off(name, band, fine, dsm, node):
        bits = dco_deck.code_bits(band, fine, dsm)
        if blocks.switch_bit(name):
            return not bits[blocks.switch_bit(name)]
        stage = int(node.split(".")[-2][2:])
        if name.startswith("mf"):
            j = int(name[3])
            return not bits[f"fine{8 * j + stage + (4 if name[2] == 'n' else 0)}"]
        return not (name == "mdp" and stage == 0 and dsm)
    sched = [(0.0, 48, 16, 0), (3e-9, 112, 16, 0), (8e-9, 48, 16, 0), (20e-9, 48, 24, 0),
             (26e-9, 48, 16, 0)]
    t_stop = 34e-9
    sw = [f"xcore.xring.xs0.{n}" for n in ("mbp6a", "mbn6a", "mbp5a", "mbp4", "mbp3", "mbp0",
                                             "mfp0", "mfn0", "mdp")]
    nodes = tuple(f"q{k}" for k in range(8)) + tuple(sw)
    dco_deck.switch_ic = ic
    try:
        d = dco_deck.deck(header(corner), net, dco_deck.parents_inline(), sched, t_stop, 5e-12,
                          nodes=nodes)
    finally:
        dco_deck.switch_ic = saved
    d = d.replace(".control", f".meas tran iavg avg i(vdd) from=1n to={t_stop:g}\n.control", 1)
    folder = OUT / f"switchbias_{kind}_{corner}"
    log = spice.run(d, folder, needs=["wave.txt"])
    w = spice.read_wrdata(folder / "wave.txt", list(nodes))
    t = w["time"]
    q = [w[f"q{k}"] for k in range(1, 8)]
    rise = measure.edges(t, w["q1"], vdd / 2, True)
    per = np.array([(a, dco_measure.window_period(t, q, vdd, a, b + 1e-14))
                    for a, b in zip(rise[:-1], rise[1:]) if a > 0.5e-9])
    print(f"switchbias {kind} ({SWITCH_BIAS[kind]}) at {corner}, wires {spice.wires():g}",
          flush=True)
    for i, (t0, b, f, ds) in enumerate(sched):
        t1 = sched[i + 1][0] if i + 1 < len(sched) else t_stop
        pts = [f"{dt:g} ns {p:.3f}" for dt, p in _settle_report(per, t0, t1, (0.5, 1, 2, 4, 8),
                                                                   0.5e-9)]
        print(f"  band {b} fine {f} from {t0 * 1e9:.1f} ns: " + ", ".join(pts) + " ps", flush=True)
    for n, lo, mean, hi, run_lo, run_hi in _node_report(t, w, sw, t_stop - 2e-9, 0.5e-9):
        print(f"  {n}: last 2 ns low {lo:+.3f} mean {mean:+.3f} high {hi:+.3f} V; over the run "
              f"(from 0.5 ns) low {run_lo:+.3f} high {run_hi:+.3f} V", flush=True)
    m = re.search(r"^iavg\s*=\s*([-+0-9.eE]+)", (folder / "deck.log").read_text(), re.M)
    if not m:
        raise measure.MeasureError(f"no supply current in {folder / 'deck.log'}")
    print(f"  supply {-float(m.group(1)) * vdd * 1e6:.1f} uW; {spice.run_cost(log.read_text())}",
          flush=True)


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


def carry_codes():
    """The codes of `carries`, in the order of its run: band 0 at fine 0; for k = 1..6 the
    bands 2^k - 1, 2^k and 2^k + 1 at fine 16 (the carry into bit k and the plain step after
    it), with fine 0 and 32 of band 17 and of band 65 after their triples; band 127 at fine 32
    last.  In this order no change turns a band bit off but the carries themselves, which
    turn off only bits below the one they set."""
    codes = [(0, 0, 0)]
    for k in range(1, 7):
        codes += [((1 << k) - 1, 16, 0), (1 << k, 16, 0), ((1 << k) + 1, 16, 0)]
        if k in (4, 6):
            codes += [((1 << k) + 1, 0, 0), ((1 << k) + 1, 32, 0)]
    return codes + [(127, 32, 0)]


def carry_table(codes, per):
    """From the periods of carry_codes(): rows (k, carry step, the plain step after it, their
    ratio) for k = 1..6, the fine spans (band, span over that plain step), and the band 0
    fine 0 and band 127 fine 32 frequencies.  Raises ValueError on a step that is not
    positive where it must be (the plain steps) or a code missing."""
    p = dict(zip(codes, per))
    rows = []
    for k in range(1, 7):
        lo, c, hi = ((1 << k) - 1, 16, 0), (1 << k, 16, 0), ((1 << k) + 1, 16, 0)
        carry, lsb = p[c] - p[lo], p[hi] - p[c]
        if not lsb > 0:
            raise ValueError(f"the plain step at band {1 << k} is not positive")
        rows.append((k, carry, lsb, carry / lsb))
    spans = []
    for k in (4, 6):
        b = (1 << k) + 1
        lsb = p[(b, 16, 0)] - p[(1 << k, 16, 0)]
        spans.append((b, (p[(b, 32, 0)] - p[(b, 0, 0)]) / lsb))
    return rows, spans, 1 / p[(0, 0, 0)], 1 / p[(127, 32, 0)]


def parse_fins(spec: str | None) -> dict[str, int]:
    """A fin override for stage_variant from `NAME=N,NAME=N` (element-name regexes, e.g.
    `Nb[pn]0=8,Nb[pn]1=8`); '' or None gives none.  Fails on a malformed entry or a count
    that is not a whole number of 1 or more."""
    out = {}
    for item in (spec or "").split(","):
        if not item.strip():
            continue
        name, sep, count = item.partition("=")
        if not sep or not name.strip() or not count.strip().isdigit() or int(count) < 1:
            raise ValueError(f"fin override {item!r} is not NAME=N with N a whole number >= 1")
        out[name.strip()] = int(count)
    return out


def carries(corner="tt_0p70_25c", tag="", fins=""):
    """Measured carries of the band code at CORNER and this run's wire-load scale (--wires):
    the period step of every major carry 2^k - 1 to 2^k (k = 1..6) against the plain step
    after it (2^k to 2^k + 1), both at fine 16, the fine span (fine 0 to 32) at bands 17 and
    65 in the same plain steps, and the ends band 0 fine 0 and band 127 fine 32: the DCO
    bench's deck (circuits/ as they are, nominal devices, parallel instances merged, every
    switch node started settled), one calibration run (bands 0, 32, 64, 96, 127) for the
    expected periods, then one run through carry_codes() with the bench's guards (1.1 period,
    plus the settling of the band bits a carry turns off), 50 steps a cycle.  Folder
    build/sizing/dco[_w<N>]/carries_<corner><tag>.  fins: a fin override of the switches
    (parse_fins) run on a variant of the cell, the file's capacitors kept."""
    sys.path.insert(0, str(ROOT / "benches"))
    import numpy as np
    import dco  # noqa: E402
    os.environ["SIGNOFF_CORNER"] = corner
    hdr = header(corner)
    over = parse_fins(fins)
    net = spice.merge_parallel(netlist(stage_variant(nfin=over) if over else None))
    cal_bands = [0, 32, 64, 96, 127]
    prior = [dco.PRIOR[corner[:2]] * (1 + 0.2 * (spice.wires() - 1)) *
             (120e-12 + 2.6e-12 * b) for b in cal_bands]
    name = f"carries_{corner}{tag}"
    cal = dco.code_run(f"{name}_cal", hdr, net, [(b, 16, 0) for b in cal_bands],
                       [2.0 * x for x in prior], guard=1.0)()
    t_est = np.interp(np.arange(128), cal_bands, cal) * 1.05
    codes = carry_codes()
    ps = [t_est[b] for b, _, _ in codes]
    guards = dco.band_guards(codes, ps, dco.band_settle_s(net))
    t0 = time.time()
    per = dco.code_run(name, hdr, net, codes, ps, guard=guards,
                       hold=[g + dco.HOLD - dco.GUARD for g in guards])()
    rows, spans, f0, f127 = carry_table(codes, per)
    print(f"{corner} wires {spice.wires():g}{tag}: run {time.time() - t0:.0f} s", flush=True)
    for k, carry, lsb, r in rows:
        print(f"  carry into bit {k} ({(1 << k) - 1:3d} -> {1 << k:3d}): {carry * 1e12:7.3f} ps, "
              f"plain step {lsb * 1e12:6.3f} ps, {r:6.3f} band steps", flush=True)
    for b, s in spans:
        print(f"  fine span at band {b}: {s:.3f} band steps", flush=True)
    print(f"  band 0 fine 0 {f0 / 1e9:.4f} GHz, band 127 fine 32 {f127 / 1e9:.4f} GHz", flush=True)
    for c, x in zip(codes, per):
        print(f"  period {c}: {x * 1e12:.4f} ps", flush=True)
    print("  " + "; ".join(f"{n} {pts:.0f} points {s:.0f} s" for n, pts, s in dco.COST[-2:]),
          flush=True)


def bank_steps(caps, fins, cscale=1.0, wire=0.15, c_fin=0.06):
    """First-order steps of the band units (fF, bit 0 first): a unit of capacitor C whose
    switch node carries its switch's off capacitance (c_fin a fin, not scaled with the corner)
    and its wire load (`wire`, the wire-load scale times cwire; both the capacitor and the
    wire times cscale) adds C^2 / (C + C_node) to its ring node when its switch turns on
    (_eff).  caps in fF at cscale 1."""
    if len(caps) != len(fins) or not caps:
        raise ValueError("one fin count for each capacitor")
    return [_eff(c * cscale, wire * cscale + n * c_fin) for c, n in zip(caps, fins)]


def carry_steps(steps):
    """The carry into each bit k >= 1 (band 2^k - 1 to 2^k) in units of bit 0's step, from
    the steps of the bits (a period step taken as proportional to the load step, first
    order): (e_k - sum(e_i, i < k)) / e_0."""
    if len(steps) < 2 or not steps[0] > 0:
        raise ValueError("at least two steps, the first positive")
    return [(steps[k] - sum(steps[:k])) / steps[0] for k in range(1, len(steps))]


def swing(corner="tt_0p70_25c", fins=""):
    """First-order change of every carry (in plain band steps) when the wire loads double,
    for the file's band bank (or with a fin override, parse_fins) at CORNER's cscale:
    carry_steps of band_steps at wire scale 2 minus at 1, every cell of a band unit with its
    own capacitor, node capacitor, fins and wire (read_bank).  Measured against the DCO's own
    carries (`carries` at both scales) this is the part of the 2x carries that the switch
    nodes' wire explains."""
    d = file_bank(stage_variant(nfin=parse_fins(fins)))
    nf = [[c[2] for c in cells] for cells in d["cells"]]
    os.environ["SIGNOFF_CORNER"] = corner
    cs = spice.corner()["cscale"]
    one = carry_steps(band_steps(d, 1, cs))
    two = carry_steps(band_steps(d, 2, cs))
    print(f"{corner}, fins {nf}: carries at 1x " + " ".join(f"{x:.2f}" for x in one)
          + "; at 2x " + " ".join(f"{x:.2f}" for x in two) + "; change "
          + " ".join(f"{b - a:+.2f}" for a, b in zip(one, two)), flush=True)
    return one, two


CSCALE = {"tt": 1.0, "ss": 1.15, "ff": 0.85}

# Measured ends of the ring with cut E (circuits/dco_stage.sp's history: rvt switches and
# clamps, the fine unit of 0.2000 fF; not measured again with cut F), periods in ps at (corner, wire scale): band 0 at fine 0 and band 127 at
# fine 32, schematic, nominal devices, the DCO bench's deck, 2026-12-23, on 837ba24 with the
# cell's fine unit of 0.2000 fF.  tt and ss 1x: the design runs `carries tt_0p70_25c _F` and
# `carries ss_0p665_100c _F` (08:35 to 08:53 UTC); ss 2x band 0 (4.7709 GHz) and ff band 127
# (3.3419 GHz at 1x, 3.3089 at 2x): the DCO bench's f_max and f_min where they are those ends
# (`signoff sim signoff/asrota.toml [-D wires=2] dco`, 08:34 to 09:05 UTC; the cell's header).
# None: not measured.  With cut D's fine unit (0.2281 fF) the same ends were 8.3324 / 2.1699
# GHz at tt 1x, 5.7303 / 1.3640 GHz at ss 1x, 4.7408 GHz at ss 2x, 3.3288 / 3.2958 GHz at ff.
RING_ENDS = {("tt", 1): (119.4647, 459.0095),
             ("ss", 1): (173.6374, 730.2130), ("ss", 2): (1e3 / 4.7709, None),
             ("ff", 1): (None, 1e3 / 3.3419), ("ff", 2): (None, 1e3 / 3.3089)}

# History: the previous cell (one band unit a bit on one switch node each, no node
# capacitors; its sizes in the history paragraph of circuits/dco_stage.sp's header) in
# bank_design's form, and its measured ends (ps), schematic, 2026-12-20: tt from `carries
# tt_0p70_25c` at 1x and 2x (15:38), ss and ff from `extremes` at 1x (15:26) and 2x (15:25);
# ss's band 127 was not read there (None).  `frontier`, the study that led to the band cells
# (docs/failures/dco-band-gaps-at-2x.md), ran on these: its drive and LSB are relative to
# that cell.
PREVIOUS_BANK = {"C": [0.191, 0.3155, 0.5575, 0.9911, 1.8333, 3.5429, 6.9206], "m": [1] * 7,
                 "cx": [0.0] * 7, "nf": [1, 1, 1, 2, 3, 5, 10], "Cf": 0.129, "Cd": 0.0851,
                 "cxf": 0.0}
PREVIOUS_RING_ENDS = {("tt", 1): (132.49, 454.63), ("tt", 2): (156.65, 462.67),
                      ("ss", 1): (187.6, None), ("ss", 2): (227.3, None),
                      ("ff", 1): (99.72, 300.81), ("ff", 2): (114.64, 305.88)}


def _solve_unit(e, cn):
    """The capacitor whose step C^2 / (C + cn) is e (fF)."""
    return 0.5 * (e + (e * e + 4 * e * cn) ** 0.5)


def bank_design(lsb=0.0910, units=(1,) * 7, cnode=(0.0,) * 7, fins=None, fine=0.0494,
                fine_cnode=0.0):
    """A band bank for the first-order model: bit k of 2^k steps of `lsb` fF (at 1x, tt) made
    of units[k] equal units, each with its own switch node carrying the wire (0.15 fF),
    fins[k] switch fins (default: one per 1.2 fF of its capacitor) and an added node
    capacitor cnode[k] (fF, with the corner's cscale); the fine unit of step `fine` with an
    added node capacitor fine_cnode; the dsm unit half of it.  0.0910 and 0.0494 are the
    previous cell's band 0 and fine unit by the model (frontier's starting point)."""
    caps, nf = [], []
    for k in range(7):
        e = lsb * 2 ** k / units[k]
        n = fins[k] if fins else 1
        c = _solve_unit(e, 0.15 + cnode[k] + n * 0.06)
        if not fins:
            n = max(1, -(-c // 1.2))
            c = _solve_unit(e, 0.15 + cnode[k] + n * 0.06)
        caps.append(c)
        nf.append(int(n))
    cf = _solve_unit(fine, 0.15 + fine_cnode + 0.06)
    cd = _solve_unit(fine / 2, 0.15 + fine_cnode + 0.06)
    return {"C": caps, "m": list(units), "cx": list(cnode), "nf": nf, "Cf": cf, "Cd": cd,
            "cxf": fine_cnode}


def bank_cells(d):
    """A bank in the cells form of the first-order model: {"cells": for bits 0..6 the list of
    its cells, "fine": the fine unit, "dsm": the dsm unit}, each cell (C, cx, nf, wire): its
    capacitor and node capacitor (fF at cscale 1), its switch fins and its wire load's
    multiple of cwire.  A bank in bank_design's form (m[k] equal units of C[k]) is turned into
    it; a bank in it is returned as it is."""
    if "cells" in d:
        return d
    return {"cells": [[(d["C"][k], d["cx"][k], d["nf"][k], 1.0)] * d["m"][k] for k in range(7)],
            "fine": (d["Cf"], d["cxf"], 1, 1.0), "dsm": (d["Cd"], d["cxf"], 1, 1.0)}


def file_bank(text: str | None = None):
    """The file's bank (read_bank of circuits/dco_stage.sp, or of `text`) in the cells form."""
    b = read_bank(text)

    def cell(c):
        return (c["C"], c["cx"], c["nf"], c["wire"])
    return {"cells": [[cell(c) for c in cells] for cells in b["bits"]],
            "fine": cell(b["fine"][0]), "dsm": cell(b["dsm"])}


def _cell_node(cell, wires, cs):
    """A cell's switch-node capacitance when its switch is off (fF): its wire load and node
    capacitor times cscale and its switch's fins."""
    _, cx, nf, w = cell
    return (w * wires * CWIRE + cx) * cs + nf * C_FIN


def cell_step(cell, wires=1, cs=1.0):
    """The load a cell adds to its ring node when its switch turns on (fF): C^2 / (C + C_node)
    (_eff), C times cscale."""
    return _eff(cell[0] * cs, _cell_node(cell, wires, cs))


def band_steps(d, wires=1, cs=1.0):
    """The first-order step of each band unit (fF, bit 0 first): the sum of its cells' steps."""
    d = bank_cells(d)
    return [sum(cell_step(c, wires, cs) for c in cells) for cells in d["cells"]]


def node_load(d, band, fine, wires, cs):
    """First-order load of one ring node (fF): its loop wire (2 cwire) and its switched cells,
    on (C) or off (C in series with the switch node: its wire, node capacitor and fins); the
    fine units fine / 8 on, the dsm unit off."""
    d = bank_cells(d)
    load = 2 * CWIRE * wires * cs

    def off(c):
        cap, cn = c[0] * cs, _cell_node(c, wires, cs)
        return cap * cn / (cap + cn)
    for k in range(7):
        for c in d["cells"][k]:
            load += c[0] * cs if (band >> k) & 1 else off(c)
    on = fine / 8.0
    return load + on * d["fine"][0] * cs + (4 - on) * off(d["fine"]) + off(d["dsm"])


def ring_fit(ends=None, bank=None):
    """Per corner (b, a) of the linear ring T = b + a * node_load (ps, fF): at a corner with
    both ends measured, least squares on them; at a corner with one end only (ss and ff of
    RING_ENDS, ss of PREVIOUS_RING_ENDS), b / a is tt's times cscale and a the mean fit.
    ends: {(corner, wire scale): (band 0 fine 0, band 127 fine 32)} (RING_ENDS by default,
    with the file's bank; the previous cell's with PREVIOUS_BANK); bank: the bank whose
    node_load the ends were measured on (the file's by default).  Raises ValueError when tt
    lacks both ends."""
    import numpy as np
    ends = RING_ENDS if ends is None else ends
    d = file_bank() if bank is None else bank
    pts = {}
    for (c, w), pair in ends.items():
        for band, fine, t in ((0, 0, pair[0]), (127, 32, pair[1])):
            if t is not None:
                pts.setdefault(c, []).append((band, node_load(d, band, fine, w, CSCALE[c]), t))
    if len({b for b, _, _ in pts.get("tt", [])}) < 2:
        raise ValueError("the ring fit needs both ends at tt")
    fit = {}
    for c in sorted(pts, key=lambda c: c != "tt"):
        rows = [r for _, r, _ in pts[c]]
        ys = [t for _, _, t in pts[c]]
        if len({b for b, _, _ in pts[c]}) == 2:
            a, b = np.polyfit(rows, ys, 1)
            fit[c] = (float(b), float(a))
        else:
            x = fit["tt"][0] / fit["tt"][1] * CSCALE[c]
            a = float(np.mean([y / (x + r) for r, y in zip(rows, ys)]))
            fit[c] = (a * x, a)
    return fit


def bank_figures(d, drive=1.0, fit=None, rho=0.8):
    """First-order figures of bank d: the carries' spread (largest change of a carry over the
    wire scales 1, 2 and the corners' cscale, in plain band steps), the band 0 fine 0 frequency
    at ss and 2x and the band 127 fine 32 one at ff and 1x (GHz) with the ring's drive times
    `drive` (rho of its own load grows with it), and the 2x fine span over the 1x one.  fit:
    ring_fit's (the file's cell's by default; frontier passes the previous cell's)."""
    import numpy as np
    d = bank_cells(d)
    fit = fit or ring_fit()
    if not {"ss", "ff"} <= set(fit):
        raise ValueError("the ring fit has no ss or no ff")
    table, spans = [], {}
    for w in (1, 2):
        for c, cs in CSCALE.items():
            e = band_steps(d, w, cs)
            table.append(carry_steps(e))
            spans[(w, c)] = 4 * cell_step(d["fine"], w, cs) / e[0]
    spread = float((np.max(table, 0) - np.min(table, 0)).max())

    def period(c, band, fine, w):
        b, a = fit[c]
        return (b * (rho * drive + 1 - rho) + a * node_load(d, band, fine, w, CSCALE[c])) / drive
    return (spread, 1e3 / period("ss", 0, 0, 2), 1e3 / period("ff", 127, 32, 1),
            min(spans[(2, c)] / spans[(1, c)] for c in CSCALE))


def frontier(limits="0.8,1.0,1.3"):
    """What band weights that hold at both wire scales cost, by the first-order model: over
    banks of LSB 1 to 1.5 times the previous cell's, bit 6 (and 5) drawn as 1, 2 or 4 units
    with their own switch nodes, added node capacitors on bits 0 to 4 and on the fine units, the
    fine unit scaled to keep a 2x span of 2.3 band steps, and the ring's drive raised until
    band 0 at ss and 2x reaches 4.55 GHz: the cheapest banks (least drive, then fine) whose
    carries spread by at most each limit and whose band 127 at ff and 1x stays at or under
    3.48 GHz: for each limit the one of least drive and the one of least fine unit.  History:
    the study that led to the band cells, on the previous cell (PREVIOUS_BANK, its ring fit
    from PREVIOUS_RING_ENDS; drive and LSB relative to that cell).  Prints that bank first."""
    import itertools
    fit = ring_fit(PREVIOUS_RING_ENDS, PREVIOUS_BANK)
    s, fmax, fmin, sr = bank_figures(PREVIOUS_BANK, 1.0, fit)
    print(f"previous cell's bank: carry spread {s:.2f} band steps, ss 2x band 0 {fmax:.3f} GHz, "
          f"ff 1x band 127 {fmin:.3f} GHz, 2x/1x fine span {sr:.3f}", flush=True)
    grid, found = (0.0, 0.2, 0.45, 0.8, 1.2), []
    for r in (1.0, 1.15, 1.3, 1.5):
        for units in ((1,) * 7, (1, 1, 1, 1, 1, 1, 2), (1, 1, 1, 1, 1, 2, 4)):
            for cx in itertools.product(grid, grid, grid, grid, (0.0, 0.2)):
                for cxf in (0.0, 0.45):
                    d = bank_design(0.091 * r, units, cx + (0.0, 0.0), None, 0.0494 * r, cxf)
                    s, _, _, sr = bank_figures(d, 1.0, fit)
                    if s > max(float(x) for x in limits.split(",")):
                        continue
                    fs = max(1.0, 2.3 / (2.16 * sr))
                    d = bank_design(0.091 * r, units, cx + (0.0, 0.0), None, 0.0494 * r * fs, cxf)
                    lo, hi = 0.8, 2.5
                    for _ in range(25):
                        mid = 0.5 * (lo + hi)
                        lo, hi = (lo, mid) if bank_figures(d, mid, fit)[1] >= 4.55 else (mid, hi)
                    s, fmax, fmin, sr = bank_figures(d, hi, fit)
                    if fmin <= 3.48:
                        found.append((s, hi, r * fs, r, units, cx, cxf))
    for lim in (float(x) for x in limits.split(",")):
        ok = [f for f in found if f[0] <= lim]
        best = (sorted(ok, key=lambda f: (f[1], f[2]))[:1]
                + sorted(ok, key=lambda f: (f[2], f[1]))[:1])
        for s, drive, fine, r, units, cx, cxf in best:
            print(f"spread <= {lim}: spread {s:.2f}, drive x{drive:.2f}, LSB x{r:.2f}, fine unit "
                  f"x{fine:.2f}, units {units}, node capacitors {cx} fF, fine node {cxf} fF",
                  flush=True)
        if not best:
            print(f"spread <= {lim}: none in the grid", flush=True)


def cellbank(lsb="0.16", cell_weight="15.6", fins="1,1,1,2,2", fine_ratio="0.54", tau_ns="2.2"):
    """A band bank of cells whose steps scale alike with the wire load (first order): bits 0 to
    3 one cell each, bits 4, 5, 6 one, two and four equal cells of `cell_weight` LSB (a little
    under 16, so that every carry into bits 4 to 6 is 16 - cell_weight band steps short of one
    step of overshoot: 1 - (16 - cell_weight) step), each cell with its own capacitor, switch
    (fins: bits 0 to 3 and the 16-LSB cell) and switch node with its own wire.  Every cell gets
    the same capacitance in all at tt and 1x, S' = C + C_node (capacitor, switch drain 0.06 fF a
    fin, wire 0.15 fF, and a drawn node capacitor Cx on the smaller cells), so each cell's
    step C^2 / (S' + dw) keeps its share at any wire load dw: the 16-LSB cell's node has no Cx
    and sets S'.  Prints each cell's capacitor, node capacitor, fins, its divider (R_th for
    tau_ns at ss and 2x, Rb = 1.5 R_th, Rd = 3 R_th) and the fine and dsm units of the same
    construction as the file's (the fine step fine_ratio LSB: the file's 0.54, a fine span of
    2.16 band steps at 1x; the dsm half of it)."""
    lsb, w, fr = float(lsb), float(cell_weight), float(fine_ratio)
    nf = [int(x) for x in fins.split(",")]
    if len(nf) != 5 or min(nf) < 1:
        raise ValueError("five fin counts: bits 0 to 3 and the 16-LSB cell")
    cn = nf[4] * 0.06 + 0.15
    cbig = _solve_unit(w * lsb, cn)
    sp = cbig + cn
    rows = []
    for k in range(7):
        wk = 2 ** k if k < 4 else w
        n = nf[k] if k < 4 else nf[4]
        c = (wk * lsb * sp) ** 0.5
        cx = sp - c - n * 0.06 - 0.15
        count = 1 if k < 4 else 2 ** (k - 4)
        c_ss2 = 1.15 * (c + cx) + n * 0.06 + 1.15 * 0.30
        r_th = float(tau_ns) * 1e-9 / (1.15 * c_ss2 * 1e-15)
        rows.append((k, count, c, cx, n, r_th))
        print(f"band{k}: {count} cell(s) of {c:.4f} fF, node capacitor {max(cx, 0):.4f} fF, "
              f"switch nfin {n}, step {c * c / sp:.4f} fF at 1x ({c * c / (sp + 0.15):.4f} at 2x), "
              f"R_th {r_th / 1e3:.0f} k for {tau_ns} ns at ss and 2x", flush=True)
    cf = _solve_unit(fr * lsb, 0.21)
    cd = _solve_unit(fr * lsb / 2, 0.21)
    print(f"S' {sp:.4f} fF; fine unit {cf:.4f} fF, dsm unit {cd:.4f} fF (nfin 1, no node "
          f"capacitor, as the file's)", flush=True)
    return rows, cf, cd


# The equal-S' cell (cut D, the band cells before partbank; circuits/dco_stage.sp's history
# paragraph) in the cells form, and its measured ends (RING_ENDS' sources, before the clamps):
# partbank's ring fit and the reference of its drive.
CUT_D_BANK = {"cells": [[(0.9457, 2.7895, 3, 1.0)], [(1.3374, 2.3978, 3, 1.0)],
                        [(1.8914, 1.8438, 3, 1.0)], [(2.6748, 1.0604, 3, 1.0)],
                        [(3.7352, 0.0, 3, 1.0)], [(3.7352, 0.0, 3, 1.0)] * 2,
                        [(3.7352, 0.0, 3, 1.0)] * 4],
              "fine": (0.2281, 0.0, 1, 1.0), "dsm": (0.1453, 0.0, 1, 1.0)}
CUT_D_RING_ENDS = {("tt", 1): (1e3 / 7.6166, 1e3 / 2.2766), ("tt", 2): (1e3 / 6.7507, 1e3 / 2.2572),
                   ("ss", 2): (1e3 / 4.549, None),
                   ("ff", 1): (None, 1e3 / 3.464), ("ff", 2): (None, 1e3 / 3.436)}


def partbank(lsb="0.20", fins="1,1,2,2,3", lows="0.9,0.9,0.9,0.5", fine="0.1950", dsm="0.1255"):
    """Band cells of equal on-state time constant R_on S' (the present cell): bits 0 to 3 one
    cell each, bits 4, 5, 6 one, two and four equal cells (no node capacitor: they set S' =
    C + 0.15 fF of wire + 0.06 fF a fin), every cell on rvt switches of `fins` (bits 0 to 3 and
    the large cells) with its own switch node and wire; every smaller cell's S' is the
    large cell's times its fins over the large cell's, made up by a node capacitor Cx, so
    that R_on S' is the same on every cell (an on cell loses the same share of its step at
    every corner) while the small cells carry less off capacitance than with cut D's equal S'
    (cellbank).  Their steps then lose a little more than the large cells' at 2x (S' + dw):
    the weights are set by the first-order model (band_steps, carry_steps) so that over tt,
    ss, ff (cscale) and wire scales 1 and 2 the lowest carry into bits 1, 2, 3 and into bits 4
    to 6 is `lows` (band steps).  The fine and dsm units (fF) are the file's: sized for the
    loop's fine step, not by this command (circuits/dco_stage.sp; cut E was sized with cut D's
    0.2281 and 0.1453 fF).  Prints each cell, the
    carries' lowest and highest, the fine span (band steps) at each scale and corner, band 0's
    node load (fF) against cut D's, and the drive (relative to cut D's) for cut D's band 0 at
    ss and 2x with ring_fit on cut D's ends (bank_figures)."""
    import numpy as np
    lsb = float(lsb)
    nf = [int(x) for x in fins.split(",")]
    low = [float(x) for x in lows.split(",")]
    if len(nf) != 5 or min(nf) < 1 or len(low) != 4:
        raise ValueError("five fin counts (bits 0 to 3, the large cells) and four lowest carries")
    cf, cd = float(fine), float(dsm)

    def bank(w):
        cn = [n * C_FIN + CWIRE for n in nf]
        big = _solve_unit(w[4] * lsb, cn[4])
        sp = [(big + cn[4]) * n / nf[4] for n in nf]
        cells = []
        for k in range(4):
            c = (w[k] * lsb * sp[k]) ** 0.5
            cx = sp[k] - c - cn[k]
            if cx < 0:
                raise ValueError(f"band{k}: no node capacitor reaches S' {sp[k]:.3f} fF")
            cells.append([(c, cx, nf[k], 1.0)])
        cb = (big, 0.0, nf[4], 1.0)
        return {"cells": cells + [[cb], [cb] * 2, [cb] * 4],
                "fine": (cf, 0.0, 1, 1.0), "dsm": (cd, 0.0, 1, 1.0)}

    def table(d):
        return np.array([carry_steps(band_steps(d, w, cs)) for w in (1, 2)
                         for cs in CSCALE.values()])
    w = [1.0, 2.0, 4.0, 8.0, 15.6]
    for _ in range(80):
        lo = table(bank(w)).min(0)
        for k in (1, 2, 3):
            w[k] += 0.5 * (low[k - 1] - lo[k - 1])
        w[4] += 0.5 * (low[3] - lo[3:].min())
    d = bank(w)
    t = table(d)
    for k in range(5):
        c = d["cells"][k][0]
        print(f"band{k}{' to 6' if k == 4 else ''}: {c[0]:.4f} fF, node capacitor {c[1]:.4f} "
              f"fF, switch nfin {c[2]}, S' {c[0] + c[1] + c[2] * C_FIN + CWIRE:.4f} fF, weight "
              f"{w[k]:.3f} LSB", flush=True)
    print("carries (band steps) lowest " + " ".join(f"{x:.2f}" for x in t.min(0))
          + ", highest " + " ".join(f"{x:.2f}" for x in t.max(0)), flush=True)
    for wi in (1, 2):
        print(f"fine span at {wi}x: " + ", ".join(
            f"{c} {4 * cell_step(d['fine'], wi, cs) / band_steps(d, wi, cs)[0]:.2f}"
            for c, cs in CSCALE.items()), flush=True)
    fit = ring_fit(CUT_D_RING_ENDS, CUT_D_BANK)
    target = bank_figures(CUT_D_BANK, 1.0, fit)[1]
    lo_, hi_ = 0.3, 1.5
    for _ in range(40):
        mid = 0.5 * (lo_ + hi_)
        lo_, hi_ = (lo_, mid) if bank_figures(d, mid, fit)[1] >= target else (mid, hi_)
    print(f"band 0 node load at tt 1x {node_load(d, 0, 0, 1, 1.0):.3f} fF (cut D "
          f"{node_load(CUT_D_BANK, 0, 0, 1, 1.0):.3f}), at ss 2x {node_load(d, 0, 0, 2, 1.15):.3f}"
          f" ({node_load(CUT_D_BANK, 0, 0, 2, 1.15):.3f}); drive x{hi_:.3f} of cut D's for its "
          f"band 0 at ss 2x ({target:.3f} GHz), band 127 at ff 1x then "
          f"{bank_figures(d, hi_, fit)[2]:.3f} GHz (first order)", flush=True)
    return d, w


def supply(corner="tt_0p70_25c", band="0", fine="0", stage_file="", tag=""):
    """Mean supply current and power of the DCO bench's deck (the four stages, eight phbuf,
    the phase multiplexer, div16 and the clk_4g outbuf, nominal devices) at one code and this
    run's wire-load scale, with q0's frequency over the same window (2 to 6 ns): the ring's
    share is what changes between two cells.  stage_file: another dco_stage cell to run (a
    file), else circuits/.  Folder build/sizing/dco[_w<N>]/supply_<corner>_<band>_<fine><tag>;
    fails when the measure is missing from the log."""
    import numpy as np
    os.environ["SIGNOFF_CORNER"] = corner
    stage = Path(stage_file).read_text() if stage_file else None
    net = spice.merge_parallel(netlist(stage))
    t0, t1 = 2e-9, 6e-9
    d = dco_deck.deck(header(corner), net, spice.parents_text(),
                      [(0.0, int(band), int(fine), 0)], t1, 1e-12, nodes=("q0",))
    d = d.replace(".control", f".meas tran iavg avg i(vdd) from={t0:g} to={t1:g}\n.control", 1)
    folder = OUT / f"supply_{corner}_{band}_{fine}{tag}"
    spice.run(d, folder, needs=["wave.txt"])
    m = re.search(r"^iavg\s*=\s*([-+0-9.eE]+)", (folder / "deck.log").read_text(), re.M)
    if not m:
        raise measure.MeasureError(f"no supply current in {folder / 'deck.log'}")
    w = spice.read_wrdata(folder / "wave.txt", ["q0"])
    sel = (w["time"] >= t0) & (w["time"] <= t1)
    vdd = VDD[corner[:2]]
    f = measure.frequency(w["time"][sel], w["q0"][sel], vdd, skip=1)
    i = -float(m.group(1))
    print(f"{corner} wires {spice.wires():g} band {band} fine {fine}{tag}: {f / 1e9:.4f} GHz, "
          f"supply {i * 1e6:.1f} uA, {i * vdd * 1e6:.1f} uW, {i * vdd / f * 1e15:.1f} fJ a cycle",
          flush=True)
    return f, i


def _suffix() -> str:
    """Folder-name suffix of the run's wire-load scale: '' at 1, else _w<N>."""
    w = spice.wires()
    return "" if w == 1.0 else f"_w{w:g}"


def main(argv: list[str]) -> None:
    global OUT
    if argv[:1] == ["--wires"]:
        spice.set_wires(argv[1])
        argv = argv[2:]
    else:
        spice.set_wires(spice.DESIGN_WIRES)
    OUT = OUT.with_name(OUT.name + _suffix()) if _suffix() else OUT
    os.environ.setdefault("SIGNOFF_DIR", str(OUT))   # code_run folders under OUT
    globals()[argv[0]](*argv[1:])


if __name__ == "__main__":
    main(sys.argv[1:])
