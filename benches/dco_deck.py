"""Deck text for Asrota's DCO benches: dco_core with its loads and code stimulus.

Code bits are bench stimulus (the logic stands outside the analog IP): each bit is a PWL
voltage source with real edges behind a source resistance, so codes can change inside one
transient.  The phase bus is loaded as the IP loads it: the phase multiplexer on every bus
node, div16's clock input and the clk_4g outbuf (into its stated 5 fF) on q0.  While
circuits/phmux.sp or circuits/div16.sp is a stub, an equivalent MOS gate load stands in for it
and the deck says so in a comment (see stand_ins()).
"""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NB, NF = 7, 32
T_EDGE = 20e-12      # code and enable edges, 0 to 100 %
R_SRC = 1e3          # code source resistance (ohm, times rscale)


def is_stub(block: str) -> bool:
    path = ROOT / "circuits" / f"{block}.sp"
    return (not path.exists()) or "not built yet" in path.read_text()


def _dev(name, d, g, s, b, model, nf):
    a, p = nf * 1.458e-15, nf * 1.08e-7
    return (f"{name} {d} {g} {s} {b} {model} l=20n nfin={nf} adej={a:.5g} asej={a:.5g} "
            f"pdej={p:.4g} psej={p:.4g}")


def stand_ins() -> list[str]:
    """Blocks not built yet whose input loads are stood in for by MOS gate loads."""
    return [b for b in ("phmux", "div16") if is_stub(b)]


def _pwl(points):
    """points: [(t, v)], steps with T_EDGE edges."""
    out = []
    for t, v in points:
        if out:
            out.append(f"{t:.6g} {out[-1].split()[1]}")
            out.append(f"{t + T_EDGE:.6g} {v:.6g}")
        else:
            out.append(f"0 {v:.6g}")
    return " ".join(out)


def code_bits(band: int, fine: int, dsm: int) -> dict[str, int]:
    bits = {f"band{k}": (band >> k) & 1 for k in range(NB)}
    bits.update({f"fine{i}": int(i < fine) for i in range(NF)})
    bits["dsm"] = int(dsm)
    return bits


def switch_ic(band: int, fine: int, dsm: int, prefix: str = "xcore.xring.",
              netlist: str | None = None, vdd: float | None = None) -> list[str]:
    """Initial conditions of every switched load's switch node for the first code: 0 where its
    switch is on; where it is off, the mean it settles at while the ring runs, the level its
    resistors hold (2/3 vdd for the band units' dividers, vdd for the fine and dsm units'
    pull-ups) shifted by the ring node's parked level through the unit's coupling
    (asrota_bench.blocks.switch_node_ic, the block runs' own initial condition), so no run starts
    with a node still settling.  netlist: the leaf cells (dco_stage's resistors and units are
    read from it), else circuits/.  Stage k's fine units: fp_j is fine[8j + k], fn_j is
    fine[8j + k + 4] (circuits/dco_ring.sp); the dsm unit is on stage 0's outp, the dummy dsm
    unit on every outn and on stages 1..3 is off.  vdd: the deck's supply when it is not the
    corner's (the supply pushing runs)."""
    from asrota_bench import blocks
    text = blocks.switch_node_ic(band, fine, dsm, netlist, vdd=vdd)
    out = text.split()[1:]
    if prefix != "xcore.xring.":
        out = [x.replace("v(xcore.xring.", f"v({prefix}", 1) for x in out]
    from asrota_bench import spice
    n_nodes = len(blocks.switch_loads(netlist if netlist is not None
                                      else spice.leaf_netlist_text()))
    if len(out) != 4 * n_nodes:
        raise ValueError(f"{len(out)} switch nodes; expected {4 * n_nodes}")
    return out


def parents_inline() -> str:
    """The levels above the leaves as text (not .include), so that a mismatch deck can give
    their transistors (dco_core's bus dummies) offsets too."""
    return "\n".join((ROOT / "circuits" / f"{p}.sp").read_text() for p in ("dco_ring", "dco_core")
                     if (ROOT / "circuits" / f"{p}.sp").exists()) + "\n"


# Element letters with two nodes (then a value); N (BSIM-CMG) and X list their nodes, then the
# model or subcircuit name, then parameters.
_TWO_NODES = "rclvi"


def subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """The subcircuits of a netlist: {name: (ports, elements)}, names and nets in lower case
    (ngspice's), each element as its tokens with continuation lines joined and comments
    dropped.  Fails on a subcircuit that does not end or an element of a kind it can't read."""
    lines = []
    for raw in text.splitlines():
        s = raw.split(";")[0].split(" $ ")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    out, cur = {}, None
    for s in lines:
        f = s.lower().split()
        if f[0] == ".subckt":
            if cur is not None:
                raise ValueError(f"subcircuit {cur[0]} does not end before {f[1]}")
            ports = [x for x in f[2:] if "=" not in x and x != "params:"]
            cur = (f[1], ports, [])
        elif f[0] == ".ends":
            if cur is None:
                raise ValueError(".ends outside a subcircuit")
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None and not f[0].startswith("."):
            if f[0][0] not in _TWO_NODES + "nx":
                raise ValueError(f"element {f[0]} of {cur[0]}: its kind is not read here")
            cur[2].append(f)
    if cur is not None:
        raise ValueError(f"subcircuit {cur[0]} does not end")
    return out


def _element_nets(f: list[str]) -> tuple[list[str], str | None]:
    """Nets of one element and, for an instance, its subcircuit's name."""
    if f[0][0] in _TWO_NODES:
        if len(f) < 3:
            raise ValueError(f"element {f[0]} has no two nodes")
        return f[1:3], None
    body = []
    for x in f[1:]:
        if "=" in x or x.startswith("{"):
            break
        body.append(x)
    if len(body) < 2:
        raise ValueError(f"element {f[0]} has no nodes and model")
    return body[:-1], (body[-1] if f[0][0] == "x" else None)


def instance_nodes(text: str, cell: str, prefix: str) -> list[str]:
    """Every node inside an instance of subcircuit `cell` (its own nets and those of every
    subcircuit under it, not its ports), as ngspice names them: prefix (the instance's path,
    e.g. "xcore.") then each level's instance name and the net, in lower case.  Device models'
    internal nodes (BSIM-CMG's, named with '#') are no nets of the netlist and are not among
    them.  text: the netlist holding cell and every subcircuit under it."""
    cells = subckts(text)

    def walk(name, path, seen):
        if name not in cells:
            raise ValueError(f"subcircuit {name} is not in the netlist")
        if name in seen:
            raise ValueError(f"subcircuit {name} instantiates itself")
        ports, elements = cells[name]
        own, below = [], []
        for f in elements:
            nets, child = _element_nets(f)
            own += [n for n in nets if n not in ports and n != "0" and n not in own]
            if child is not None:
                below.append((f[0], child))
        out = [path + n for n in own]
        for inst, child in below:
            out += walk(child, f"{path}{inst}.", seen | {name})
        return out

    nodes = walk(cell.lower(), prefix.lower(), frozenset())
    if len(set(nodes)) != len(nodes):
        raise ValueError(f"{cell}: a node name comes twice")
    return nodes


def dco_nodes(netlist: str, parents: str) -> list[str]:
    """The DCO's nodes in the bench deck: every node inside Xcore (dco_core: the ring's nodes,
    every switch node, the phase buffers' and the bus dummies' nets) and its outputs, the
    phase bus q0..q7.  Its inputs (en, the code bits, vdd, vss) are the bench's sources."""
    return instance_nodes(netlist + "\n" + parents, "dco_core", "xcore.") + \
        [f"q{k}" for k in range(8)]


# The node records of a run (deck(peaks=...)): each node's highest voltage (PEAKS_OUT) and
# lowest (MINS_OUT) from en's rise, and both again from the start of the first code's
# measurement window (deck's peaks_running_from), after the ring's start.
PEAKS_OUT = "peaks.txt"
PEAKS_RUNNING_OUT = "peaks_running.txt"
MINS_OUT = "mins.txt"
MINS_RUNNING_OUT = "mins_running.txt"
# the first line of each kind of record, which the readers check (dco_measure)
RECORD_HEAD = {"max": "# highest voltage of each node from",
               "min": "# lowest voltage of each node from"}


def peak_control(nodes, t_from: float, out: str = PEAKS_OUT, tag: str = "n",
                 kind: str = "max") -> list[str]:
    """Control lines that write, for every node, its highest voltage (kind "max") or its lowest
    (kind "min") from t_from to the end of the transient and the time of it, one line a node:
    "node NAME VALUE TIME" into `out`, after a first line RECORD_HEAD[kind] (ngspice's meas
    MAX and MAX_AT, or MIN and MIN_AT, names of their own for each node, record (tag) and kind,
    so no measure can leave an old value behind)."""
    if kind not in RECORD_HEAD:
        raise ValueError(f"kind {kind!r}: max or min")
    v, t = ("pk", "pt") if kind == "max" else ("lo", "lt")
    L = [f"echo \"{RECORD_HEAD[kind]} {t_from:.6g} s, ngspice meas\" > {out}"]
    for i, n in enumerate(nodes):
        L.append(f"meas tran {tag}{v}{i} {kind} v({n}) from={t_from:.6g}")
        L.append(f"meas tran {tag}{t}{i} {kind}_at v({n}) from={t_from:.6g}")
        L.append(f"echo \"node {n} $&{tag}{v}{i} $&{tag}{t}{i}\" >> {out}")
    return L


def mismatch(deck_text: str) -> str:
    """The whole deck with a threshold offset on every transistor: the leaf cells', the
    parents' (inlined) and the bench's own gate loads (spice.with_mismatch on all of it).
    Fails if a transistor line is left without one."""
    from asrota_bench import spice
    out = spice.with_mismatch(deck_text)
    for line in out.splitlines():
        if re.match(r"^\s*N\S*\s", line, re.I) and "delvtrand" not in line.lower():
            raise ValueError(f"transistor without an offset: {line}")
    if re.search(r"^\s*\.include\s+\S*(dco_ring|dco_core)\.sp", out, re.M | re.I):
        raise ValueError("a parent netlist is included, not inlined: its devices get no offset")
    return out


def deck(header: str, netlist: str, parents: str, schedule, t_stop: float, t_max: float,
         nodes=("q0",), out="wave.txt", t_en=150e-12, t_save=0.0, with_mismatch=False,
         peaks=None, peaks_running_from=None, vdd=None) -> str:
    """schedule: [(t_start, band, fine, dsm)], the code held from t_start on (first at 0).
    Returns a deck that writes `nodes` against time into `out` from t_save on.  With
    with_mismatch, every transistor of the deck draws its offset (parents given inline).
    peaks: node names (dco_nodes) whose highest and lowest voltage from en's rise on the deck
    records in PEAKS_OUT and MINS_OUT (peak_control), and from peaks_running_from on (when
    given) in PEAKS_RUNNING_OUT and MINS_RUNNING_OUT; the deck then saves only those nodes and
    `nodes` (.save, which changes no solution).  vdd: the deck's supply when it is not the
    corner's (the supply pushing runs): the header's .param vdd is set to it
    (asrota_bench.supply.header_at_vdd), so the DCO's supply and every level the deck gives in
    vdd (code, enable, reset and select sources, initial conditions) move together."""
    from asrota_bench import spice, supply
    if vdd is not None:
        header = supply.header_at_vdd(header, vdd)
    L = [f"* Asrota DCO bench deck (made by benches/dco_deck.py)", header, netlist, parents]
    L.append("Vdd vdd 0 {vdd}")
    L.append("Vss vss 0 0")
    bits_t = [(t, code_bits(b, f, d)) for t, b, f, d in schedule]
    names = [f"band{k}" for k in range(NB - 1, -1, -1)] + \
            [f"fine{i}" for i in range(NF - 1, -1, -1)] + ["dsm"]
    L.append("* code stimulus: PWL sources with real edges through a source resistance")
    for n in names:
        pts = [(t, bits[n]) for t, bits in bits_t]
        # keep only changes
        keep = [pts[0]] + [p for a, p in zip(pts[:-1], pts[1:]) if p[1] != a[1]]
        pwl = _pwl([(t, v) for t, v in keep]).split()
        pairs = " ".join(f"{pwl[i]} {{{pwl[i+1]}*vdd}}" for i in range(0, len(pwl), 2))
        L.append(f"V{n} s_{n} 0 PWL({pairs})")
        L.append(f"R{n} s_{n} {n} {{{R_SRC:g}*rscale}}")
        L.append(f"Cw_{n} {n} 0 {{wires*cwire*cscale}}")
    L.append(f"Ven s_en 0 PWL(0 0 {t_en:.6g} 0 {t_en + T_EDGE:.6g} {{vdd}})")
    L.append(f"Ren s_en en {{{R_SRC:g}*rscale}}")
    L.append("Cw_en en 0 {wires*cwire*cscale}")
    qs = " ".join(f"q{k}" for k in range(8))
    L.append(f"Xcore en {' '.join(names[:NB])}")
    L.append(f"+ {' '.join(names[NB:NB + NF])}")
    L.append(f"+ dsm {qs} vdd vss dco_core")
    L.append("* clk_4g output buffer on q0, into its stated 5 fF clock-tree input and 8x wire")
    L.append("Xob4g q0 clk4g vdd vss outbuf")
    L.append("Cl_clk4g clk4g vss {5f*cscale}")
    L.append("Cw_clk4g clk4g vss {8*wires*cwire*cscale}")
    if is_stub("div16"):
        L.append("* div16 is not built yet: its clock input stood in for by MOS gates "
                 "(1 PMOS + 1 NMOS gate, nfin 2)")
        L.append(_dev("Nd16p", "d16x", "q0", "vdd", "vdd", "pmos_slvt", 2))
        L.append(_dev("Nd16n", "d16x", "q0", "vss", "vss", "nmos_slvt", 2))
        L.append("Cw_d16x d16x vss {wires*cwire*cscale}")
    else:
        L.append("* div16 on q0; its reset is released after the ring starts (a TSPC chain has no "
                 "defined operating point when running)")
        L.append(f"Vrstb s_rstb 0 PWL(0 0 {t_en:.6g} 0 {t_en + T_EDGE:.6g} {{vdd}})")
        L.append(f"Rrstb s_rstb rstb {{{R_SRC:g}*rscale}}")
        L.append("Cw_rstb rstb 0 {wires*cwire*cscale}")
        L.append("Xdiv16 q0 rstb fb fbb vdd vss div16")
        L.append("Cw_fb fb vss {wires*cwire*cscale}")
        L.append("Cw_fbb fbb vss {wires*cwire*cscale}")
    if is_stub("phmux"):
        L.append("* phmux is not built yet: each bus input stood in for by a tristate "
                 "inverter input (1 PMOS + 1 NMOS gate, nfin 2)")
        for k in range(8):
            L.append(_dev(f"Nmxp{k}", f"mx{k}", f"q{k}", "vdd", "vdd", "pmos_slvt", 2))
            L.append(_dev(f"Nmxn{k}", f"mx{k}", f"q{k}", "vss", "vss", "nmos_slvt", 2))
            L.append(f"Cw_mx{k} mx{k} vss {{wires*cwire*cscale}}")
    else:
        L.append("* phase multiplexer on the bus, q0 selected (static one-hot select through a "
                 "source resistance); its output m into an inverter input (nfin 2), as div23's "
                 "clock input stands for its next stage")
        for k in range(8):
            on = k == 0
            L.append(f"Vs{k} s_s{k} 0 {{{'vdd' if on else '0'}}}")
            L.append(f"Rs{k} s_s{k} s{k} {{{R_SRC:g}*rscale}}")
            L.append(f"Cw_s{k} s{k} 0 {{wires*cwire*cscale}}")
            L.append(f"Vsb{k} s_sb{k} 0 {{{'0' if on else 'vdd'}}}")
            L.append(f"Rsb{k} s_sb{k} sb{k} {{{R_SRC:g}*rscale}}")
            L.append(f"Cw_sb{k} sb{k} 0 {{wires*cwire*cscale}}")
        L.append(f"Xmux {qs} {' '.join(f's{k}' for k in range(8))}")
        L.append(f"+ {' '.join(f'sb{k}' for k in range(8))} mxo vdd vss phmux")
        L.append("Cw_mxo mxo vss {wires*cwire*cscale}")
        L.append(_dev("Nmxlp", "mxl", "mxo", "vdd", "vdd", "pmos_slvt", 2))
        L.append(_dev("Nmxln", "mxl", "mxo", "vss", "vss", "nmos_slvt", 2))
        L.append("Cw_mxl mxl vss {wires*cwire*cscale}")
    L.append(spice.TRAN_OPTIONS)
    # No operating point: at some codes and corners it fails (NaN in gmin and source stepping)
    # even with the parked state as a node set.  The transient starts from the parked state
    # instead (uic), and en and div16's reset rise only after it has settled.
    L.append(".ic " + " ".join(f"v(xcore.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)))
    L.append(".ic " + " ".join(f"v(q{k})={'{vdd}' if k < 4 else '0'}" for k in range(8)))
    ic = switch_ic(*schedule[0][1:4], netlist=netlist, vdd=vdd)
    for i in range(0, len(ic), 8):
        L.append(".ic " + " ".join(ic[i:i + 8]))
    if peaks is not None:
        keep = list(dict.fromkeys(list(nodes) + list(peaks)))
        for i in range(0, len(keep), 8):
            L.append(".save " + " ".join(f"v({n})" for n in keep[i:i + 8]))
    L.append(".control")
    L.append("set wr_singlescale")
    L.append(f"tran {t_max:.4g} {t_stop:.6g} {t_save:.6g} {t_max:.4g} uic")
    L.append(f"wrdata {out} " + " ".join(f"v({n})" for n in nodes))
    if peaks is not None:
        L += peak_control(peaks, t_en)
        L += peak_control(peaks, t_en, MINS_OUT, kind="min")
        if peaks_running_from is not None:
            L += peak_control(peaks, peaks_running_from, PEAKS_RUNNING_OUT, tag="r")
            L += peak_control(peaks, peaks_running_from, MINS_RUNNING_OUT, tag="r", kind="min")
    L.append("rusage all")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    text = "\n".join(L) + "\n"
    return mismatch(text) if with_mismatch else text
