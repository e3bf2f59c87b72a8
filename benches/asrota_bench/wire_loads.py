"""Asrota's wire loads: read them from circuit and deck text and check them.

On ASAP7 nothing analog is drawn, so every net carries a stated wire load to vss.  A wire load
is a capacitor named Cw_<net>, or any capacitor whose value holds cwire; its value is its
multiple of {wires*cwire*cscale}, `{K*wires*cwire*cscale}` (K a plain number, left out for 1),
where `wires` is the run's wire-load scale (defined once a deck by spice.header_text, from the
bench's --wires).  Pin loads (Cpin_*, the logic's 0.5 fF pins, Cdum_*), stated output loads
(Cl_*) and device capacitors are no wire loads and carry no scale.

Each subcircuit of circuits/ states, in a header line just before its .subckt,

    * Wire-loaded ports: PORT ...     (or `none`)

the ports whose net gets its wire load inside the cell (in the cell itself or in a cell it
instantiates), so that a bench or a parent puts one on every other port's net.

Functions:
  elements(text)           the element lines of a netlist by subcircuit (comments dropped,
                           continuation lines joined)
  capacitors(text)         every capacitor: (cell, name, node1, node2, value)
  wire_loads(text)         the capacitors that are wire loads by name or value
  scale_faults(text)       every capacitor whose wire-load value or name is not of the form
                           above, and every pin, output or device capacitor that carries the
                           scale or cwire
  multiple(value)          K of a wire load's value; None when it is not of the form above
  unloaded_nets(text)      nets of each subcircuit without a wire load, and mismatches between
                           a cell's stated wire-loaded ports and those it loads
  evaluate(value, params)  a capacitor value with the deck's parameters, as ngspice reads it
  deck_params(text)        the .param values of a deck
  capacitor_values(text)   every capacitor of a deck (with the circuit files it includes) and
                           its value in farads
  flat_capacitors(text)    every capacitor instance, subcircuits expanded as ngspice does
Each raises WireLoadError on text it can't read (an unknown element, an unbalanced
subcircuit, a value that can't be evaluated): a check that can't run fails.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

GROUND = {"vss", "0"}
SUPPLIES = {"vdd", "vss", "0"}
# the one form of a wire load's value
WIRE_VALUE = re.compile(r"^\{(?:([0-9]+(?:\.[0-9]+)?)\*)?wires\*cwire\*cscale\}$")
# capacitors that are no wire loads by name: pin loads, the dummy pin, stated output loads
NOT_WIRE = re.compile(r"^C(pin|dum|l)_", re.I)
STATED = re.compile(r"^\*\s*Wire-loaded ports:(.*)$", re.M)
# nodes of each element kind (first letter); X: all but the last token (the cell)
NODES = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "h": 2,
         "f": 2, "e": 4, "g": 4, "q": 3}


class WireLoadError(ValueError):
    """Netlist text that can't be read or checked."""


def _lines(text: str) -> list[str]:
    """Logical lines: comments (* lines, $ and ; tails) dropped, + continuations joined."""
    out: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise WireLoadError(f"continuation line without a line before it: {raw}")
            out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def elements(text: str) -> dict[str, dict]:
    """{cell: {"ports": [...], "lines": [element line, ...]}}; cell "" is the top level.
    Control blocks (.control to .endc) are skipped.  Fails on an unbalanced .subckt/.ends."""
    cells = {"": {"ports": [], "lines": []}}
    cur = ""
    in_control = False
    for s in _lines(text):
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if low.startswith(".subckt"):
            if cur:
                raise WireLoadError(f"nested .subckt in {cur}: {s}")
            f = s.split()
            if len(f) < 2:
                raise WireLoadError(f".subckt without a name: {s}")
            cur = f[1].lower()
            ports = [p.lower() for p in f[2:] if "=" not in p and p.lower() != "params:"]
            cells[cur] = {"ports": ports, "lines": []}
            continue
        if low.startswith(".ends"):
            if not cur:
                raise WireLoadError(f".ends without a .subckt: {s}")
            cur = ""
            continue
        if s.startswith("."):
            continue
        cells[cur]["lines"].append(s)
    if cur:
        raise WireLoadError(f".subckt {cur} has no .ends")
    return cells


def element_nodes(line: str) -> list[str]:
    """The nodes of one element line (lower case)."""
    f = line.split()
    kind = f[0][0].lower()
    if kind == "x":
        toks = [t for t in f[1:] if "=" not in t]
        if len(toks) < 2:
            raise WireLoadError(f"instance without nodes: {line}")
        return [t.lower() for t in toks[:-1]]
    if kind == "a":
        # XSPICE: [vectors] or nodes, then the model; the nodes are read without brackets
        body = " ".join(f[1:-1]).replace("[", " ").replace("]", " ")
        return [t.lower() for t in body.split() if t.lower() != "null"]
    if kind not in NODES:
        raise WireLoadError(f"element kind {f[0][0]!r} can't be read: {line}")
    n = NODES[kind]
    if len(f) < n + 1:
        raise WireLoadError(f"element with fewer than {n} nodes: {line}")
    return [t.lower() for t in f[1:n + 1]]


def capacitors(text: str) -> list[tuple[str, str, str, str, str]]:
    """Every capacitor: (cell, name, node1, node2, value) with the value as written."""
    out = []
    for cell, body in elements(text).items():
        for line in body["lines"]:
            if line[0] not in "Cc":
                continue
            f = line.split()
            if len(f) < 4:
                raise WireLoadError(f"capacitor without a value: {line}")
            out.append((cell, f[0], f[1].lower(), f[2].lower(), " ".join(f[3:])))
    return out


def is_wire_load(name: str, value: str) -> bool:
    """A wire load by name (Cw...) or by value (cwire in it)."""
    return name.lower().startswith("cw") or "cwire" in value.lower()


def wire_loads(text: str) -> list[tuple[str, str, str, str, str]]:
    return [c for c in capacitors(text) if is_wire_load(c[1], c[4])]


def multiple(value: str) -> float | None:
    """K of `{K*wires*cwire*cscale}` (1 for `{wires*cwire*cscale}`); None for any other form."""
    m = WIRE_VALUE.match(value.strip())
    if not m:
        return None
    return float(m.group(1)) if m.group(1) else 1.0


def scale_faults(text: str) -> list[str]:
    """One line for each capacitor that breaks the rule: a wire load (by name or value) whose
    value is not its multiple of {wires*cwire*cscale}, or that is not to ground, or that is
    named as a pin or output load; any other capacitor whose value holds wires or cwire."""
    bad = []
    for cell, name, a, b, value in capacitors(text):
        where = f"{cell or 'top level'}: {name} {a} {b} {value}"
        v = value.lower()
        if NOT_WIRE.match(name):
            if "cwire" in v or re.search(r"\bwires\b", v):
                bad.append(f"{where}: a pin or output load carries the wire scale")
            continue
        if is_wire_load(name, value):
            k = multiple(value)
            if k is None or not k > 0:
                bad.append(f"{where}: not a multiple of {{wires*cwire*cscale}}")
            elif a not in GROUND and b not in GROUND:
                bad.append(f"{where}: a wire load not to ground")
        elif re.search(r"\bwires\b", v):
            bad.append(f"{where}: carries the wire scale but is not a wire load (Cw_ or cwire)")
    return bad


def stated_ports(text: str) -> dict[str, set[str]]:
    """{cell: ports its header line states wire-loaded}, for every .subckt of the text.  Fails
    when a subcircuit has no such line before it or names a port it does not have."""
    out = {}
    pending = None
    for raw in text.splitlines():
        m = STATED.match(raw.strip())
        if m:
            pending = m.group(1).split()
            continue
        s = raw.strip().lower()
        if s.startswith(".subckt"):
            name = s.split()[1]
            if pending is None:
                raise WireLoadError(f"{name} has no '* Wire-loaded ports:' line before .subckt")
            ports = set(p.lower() for p in pending)
            out[name] = set() if ports == {"none"} else ports
            pending = None
    cells = elements(text)
    for name, ports in out.items():
        extra = ports - set(cells[name]["ports"])
        if extra:
            raise WireLoadError(f"{name} states wire-loaded ports it does not have: "
                                f"{', '.join(sorted(extra))}")
    return out


def unloaded_nets(text: str) -> list[str]:
    """Every net of every subcircuit of `text` (the circuits, all of them, so instances can be
    followed) that carries no wire load: an internal net (not a port, not vdd or vss) with no
    wire load on it in the cell and none on the port of a cell it connects to that the cell
    loads; and each cell whose stated wire-loaded ports differ from the ports it loads (in
    itself or through its instances).  Instances of cells not in the text fail."""
    cells = {k: v for k, v in elements(text).items() if k}
    stated = stated_ports(text)
    missing = sorted(set(cells) - set(stated))
    if missing:
        raise WireLoadError(f"no '* Wire-loaded ports:' line for {', '.join(missing)}")
    loaded: dict[str, set[str]] = {}

    def nets_loaded(cell: str, stack=()) -> set[str]:
        if cell in loaded:
            return loaded[cell]
        if cell in stack:
            raise WireLoadError(f"{cell} instantiates itself")
        if cell not in cells:
            raise WireLoadError(f"cell {cell} is not in the circuits")
        got = set()
        for line in cells[cell]["lines"]:
            kind = line[0].lower()
            if kind == "c":
                f = line.split()
                if is_wire_load(f[0], " ".join(f[3:])):
                    got |= {n.lower() for n in f[1:3]} - GROUND
            elif kind == "x":
                nodes = element_nodes(line)
                sub = line.split()
                sub = [t for t in sub[1:] if "=" not in t][-1].lower()
                ports = cells.get(sub, {}).get("ports")
                if ports is None:
                    raise WireLoadError(f"{cell}: instance of {sub}, which is not in the circuits")
                if len(ports) != len(nodes):
                    raise WireLoadError(f"{cell}: {line.split()[0]} has {len(nodes)} nodes, "
                                        f"{sub} {len(ports)} ports")
                inner = nets_loaded(sub, stack + (cell,))
                got |= {n for n, p in zip(nodes, ports) if p in inner}
        loaded[cell] = got
        return got

    out = []
    for cell, body in cells.items():
        got = nets_loaded(cell)
        ports = set(body["ports"])
        nets = set()
        for line in body["lines"]:
            nets |= set(element_nodes(line))
        for net in sorted(nets - ports - SUPPLIES):
            if net not in got:
                out.append(f"{cell}: internal net {net} has no wire load")
        port_loaded = (got & ports) - SUPPLIES
        for p in sorted(stated[cell] - port_loaded):
            out.append(f"{cell}: port {p} is stated wire-loaded but has no wire load")
        for p in sorted(port_loaded - stated[cell]):
            out.append(f"{cell}: port {p} carries a wire load that the header does not state")
    return out


# ------------------------------------------------------------------------------------------
# values

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_TOKEN = re.compile(r"\s*(?:(?P<num>(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)"
                    r"(?P<suf>meg|[tgkmunpfa])?[a-z]*|(?P<id>[A-Za-z_][A-Za-z0-9_]*)"
                    r"|(?P<op>[-+*/()]))", re.I)


def evaluate(value: str, params: dict[str, float]) -> float:
    """A value as written in a deck ({expression} or a number with a SPICE suffix), with the
    parameters `params`, in the order written (ngspice's double arithmetic).  Fails on an
    unknown parameter or anything else it can't read."""
    s = value.strip()
    if s.startswith("{") and s.endswith("}"):
        s = s[1:-1]
    elif s.startswith("'") and s.endswith("'"):
        s = s[1:-1]
    py, pos = [], 0
    while pos < len(s):
        m = _TOKEN.match(s, pos)
        if not m or m.end() == pos:
            if s[pos:].strip() == "":
                break
            raise WireLoadError(f"value {value!r} can't be read at {s[pos:]!r}")
        pos = m.end()
        if m.group("num") is not None:
            x = float(m.group("num"))
            if m.group("suf"):
                x *= _SUFFIX[m.group("suf").lower()]
            py.append(repr(x))
        elif m.group("id") is not None:
            name = m.group("id").lower()
            if name not in params:
                raise WireLoadError(f"value {value!r}: parameter {name} is not defined")
            py.append(repr(float(params[name])))
        else:
            py.append(m.group("op"))
    if not py:
        raise WireLoadError(f"empty value {value!r}")
    try:
        out = eval(" ".join(py), {"__builtins__": {}}, {})  # noqa: S307 (numbers and operators only)
    except (SyntaxError, ZeroDivisionError, TypeError) as why:
        raise WireLoadError(f"value {value!r} can't be evaluated: {why}") from None
    if not isinstance(out, float) or not math.isfinite(out):
        raise WireLoadError(f"value {value!r} is not a finite number")
    return out


def deck_params(text: str) -> dict[str, float]:
    """The .param values of a deck (top level), each evaluated in turn."""
    params: dict[str, float] = {}
    for s in _lines(text):
        if not s.lower().startswith(".param"):
            continue
        for name, val in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", s[6:]):
            params[name.lower()] = evaluate(val, params)
    return params


def with_includes(text: str, root: Path) -> str:
    """The deck with every .include of a file under root's circuits/ put in its place (kit
    model files and others stay as they are)."""
    circuits = (Path(root) / "circuits").resolve()

    def inline(m):
        path = Path(m.group(1).strip("'\""))
        if path.suffix == ".sp" and path.resolve().parent == circuits:
            if not path.exists():
                raise WireLoadError(f"included circuit {path.name} is missing")
            return path.read_text()
        return m.group(0)
    return re.sub(r"^\s*\.include\s+(\S+)\s*$", inline, text, flags=re.M | re.I)


def capacitor_values(text: str, root: Path, extra: dict[str, float] | None = None) -> dict:
    """{(cell, name): (node1, node2, value in F)} of every capacitor of a deck and the circuit
    files it includes, with the deck's .param values (and `extra`).  A name met twice in one
    cell fails."""
    full = with_includes(text, root)
    params = deck_params(full)
    params.update(extra or {})
    out = {}
    for cell, name, a, b, value in capacitors(full):
        key = (cell, name.lower())
        if key in out:
            raise WireLoadError(f"capacitor {name} twice in {cell or 'the top level'}")
        out[key] = (a, b, evaluate(value, params))
    return out


def flat_capacitors(text: str) -> list[tuple[str, bool, str]]:
    """Every capacitor instance of a deck, its subcircuits expanded from the top level as
    ngspice flattens them: (instance path, is a wire load, value as written).  Fails on an
    instance of a cell the text does not hold."""
    cells = elements(text)
    out = []

    def walk(cell: str, path: str, stack=()):
        if cell in stack:
            raise WireLoadError(f"{cell} instantiates itself")
        for line in cells[cell]["lines"]:
            kind = line[0].lower()
            f = line.split()
            if kind == "c":
                out.append((path + f[0].lower(), is_wire_load(f[0], " ".join(f[3:])),
                            " ".join(f[3:])))
            elif kind == "x":
                sub = [t for t in f[1:] if "=" not in t][-1].lower()
                if sub not in cells:
                    raise WireLoadError(f"instance {f[0]} of {sub}, which the deck does not hold")
                walk(sub, f"{path}{f[0].lower()}.", stack + (cell,))
    walk("", "")
    return out
