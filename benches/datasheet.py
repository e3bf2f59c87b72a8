#!/usr/bin/env python3
"""Asrota's datasheet, docs/datasheet.md, generated from the sign-off reports.

    python3 benches/datasheet.py REPORT_1X REPORT_2X --run-1x TEXT --run-2x TEXT
                                 [--dco-2x FOLDER ...] [--out docs/datasheet.md]
    python3 benches/datasheet.py REPORT_1X --carry-2x docs/wire_loads.md --run-1x TEXT
                                 [--carry-sheet docs/datasheet.md] [--stale-2x ROW[,ROW]]
                                 [--dco-2x FOLDER ...] [--readme README.md]

REPORT_1X and REPORT_2X are the sign-off configuration's two variants' run folders (or their
report.json): `signoff run signoff/asrota.toml` (wires = 1, build/signoff/asrota-w1) and
`signoff run signoff/asrota.toml -D wires=2` (build/signoff/asrota-w2).  --run-1x and --run-2x
say which runs they are (command, commit, date), as the datasheet names them.

When the 2x run is not run again, --carry-2x TABLE takes the place of REPORT_2X and --run-2x:
the rows' 2x figures are carried over unchanged from the wire-load table (the committed
docs/wire_loads.md, read by benches/wire_loads_table.py's load_carried, with its checks), and
the other figures' 2x columns, the 2x node voltages and the 2x run's line, word for word, from
the datasheet this script wrote before (--carry-sheet, the committed docs/datasheet.md).  The
two must be of the same 2x run: the sheet's 2x run line must name the table's configuration
and verdict, and each row's 2x figure in the sheet must be the table's, else the script stops.
The document says that the 2x columns were carried over, not run again.  --dco-2x still stands
in for the DCO bench's 2x figures (here at every corner it is given for, since the carried ones
are of the earlier run); DCO figures that a carried sheet took from such runs are not carried
again ("not run again").  --stale-2x ROW[,ROW] names rows whose bench changed since the 2x
run: their 2x state, and the other figure that is the row's figure, carry the note "2x from
the earlier bench, not comparable".

--readme FILE also writes the rows' table into FILE (the README) between its markers
"<!-- generated: the rows' table ..." and "<!-- end of the generated table -->".

Read:
- each report and its spec/values.csv through benches/wire_loads_table.py (the same checks:
  a values file of another run, a missing or garbled report stops the script);
- each bench's printed figures, `NAME = number` lines of spec/BENCH/CORNER/command.log (the
  figures that are no specification row: node voltages, gains, the power by block, the
  divider's latency, the DCO's period jitter, the DCO's supply pushing and the model's supply
  noise density at the jitter limit);
- the project: the limits (signoff/asrota.limits.toml), the open items (signoff/pending),
  the register table (model/register_map.py), the logic's ports (rtl/asrota_ctrl.sv), the
  start-up sequence (the header of rtl/sequencer.sv), the circuits (circuits/*.sp) for the
  area estimate, and the plots in docs/plots/.

Figures computed here, each with its equation in the document:
- FOM_J = log10(sigma_T^2 / ps^2 * f / MHz * P / mW), the figure of merit of "Clock Generator
  Circuits for Low-Power Heterogeneous Multiprocessor Systems-on-Chip", Section 4.4 (Eq. 4.35,
  Table 4.5), from the model bench's period jitter of the DCO (an estimate from .noise) at the
  power row's corner, f = 4000 MHz and the power row's total (fom_j());
- the area estimate: every transistor's fins, every drawn capacitor and resistor of the analog
  blocks, counted through the subcircuit hierarchy (area_estimate()), at the densities stated
  in DENSITY, plus the logic's cell area from the flow.  Wire loads (Cw*) are wires, not
  drawn capacitors, and are left out.

A missing input (report, log, limits, pending, register table, RTL, circuit) stops the script
with a message and exit status 1, and nothing is written.  It runs no simulation and judges
nothing for the sign-off: met or missed per corner is the value against the row's limit, the
verdict is each report's own."""
from __future__ import annotations

import argparse
import ast
import math
import operator
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import wire_loads_table as wlt  # noqa: E402

OUT = Path("docs/datasheet.md")
CIRCUITS = Path("circuits")
PLOTS = Path("docs/plots")
RTL_TOP = Path("rtl/asrota_ctrl.sv")
SEQUENCER = Path("rtl/sequencer.sv")
# the transistor wake run's printed log (`make wake-start`, copied whole with a header line)
WAKE_RUN = Path("docs/runs/wake_start.tt_0p70_25c.txt")
F_OUT_MHZ = 4000.0
T_REF_NS = 4.0
SHEET_TITLE = "# Asrota datasheet"
NOT_RUN_AGAIN = "not run again"
README_START = "<!-- generated: the rows' table of docs/datasheet.md (benches/datasheet.py)"
README_END = "<!-- end of the generated table -->"

# The IP's analog blocks and how many of each it holds (the architecture document's block
# diagram: refbuf, bbpd, the DCO core with its eight phase buffers, div16, phdiv, and the two
# output buffers, clk_4g and clk_fab).
IP_BLOCKS = (("refbuf", 1), ("bbpd", 1), ("dco_core", 1), ("div16", 1), ("phdiv", 1),
             ("outbuf", 2))

# Densities of the area estimate (assumed; the kit draws no analog device here):
#   fin: one fin of a transistor at l = 20 nm takes a fin pitch (27 nm) by two contacted gate
#        pitches (2 x 54 nm, the gate and its share of the diffusion), times 2 for wells,
#        contacts and local routing;
#   capacitor: a metal finger capacitor at 2 fF/um^2;
#   resistor: a high-resistance line of 1 kOhm per square drawn 0.1 um wide (0.01 um^2 a
#        square).
DENSITY = {"fin_um2": 0.027 * 0.108 * 2.0, "cap_ff_per_um2": 2.0,
           "res_ohm_per_sq": 1.0e3, "res_um2_per_sq": 0.1 * 0.1}

SUPPLY_NOMINAL_V, SUPPLY_TOL = 0.7, 0.05     # the supply: 0.7 V +-5 % (the specification)

# The analog ports of the IP (the architecture document's block table).
ANALOG_PORTS = (
    ("ref_in", "in", "250 MHz reference, into refbuf through the source's impedance"),
    ("clk_4g", "out", "4.0 GHz output (outbuf from q0) into its stated 5 fF"),
    ("clk_fab", "out", "fabric clock, 4.0 GHz / ratio (outbuf from phdiv) into its stated 10 fF"),
    ("vdd", "supply", f"{SUPPLY_NOMINAL_V:g} V +-{SUPPLY_TOL * 100:g} %, one supply for every "
     "analog block and the logic"),
    ("vss", "ground", "ground"),
)

PLOT_CAPTIONS = {
    "dco_tuning.png": "DCO tuning curves by band at the three corners (DCO bench, schematic)",
    "lock_transient.png": "the transistor loop's lock transient at tt (loop bench, schematic)",
    "model_lock.png": "the model's lock with band search at tt (model)",
    "phase_noise.png": "phase noise by source at ss (model, an estimate from simulated noise)",
}


class SheetError(Exception):
    """An input that can't be read: the script stops and writes nothing."""


def stop(text: str):
    raise SheetError(text)


# ---------------------------------------------------------------- figures computed here

def fom_j(sigma_t_ps: float, f_mhz: float, p_mw: float) -> float:
    """FOM_J = log10(sigma_T^2 / ps^2 * f / MHz * P / mW) (Section 4.4, Eq. 4.35)."""
    for name, v in (("sigma_T", sigma_t_ps), ("f", f_mhz), ("P", p_mw)):
        if v is None or not math.isfinite(v) or v <= 0:
            stop(f"FOM_J: {name} = {v!r} is not a positive number")
    return math.log10(sigma_t_ps ** 2 * f_mhz * p_mw)


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?"
                    r"(?![A-Za-z0-9_])", re.I)
# every parameter at its typical value: the estimate is of the drawn devices at tt
PARAMS = {"cscale": 1.0, "rscale": 1.0, "wires": 1.0, "cwire": 0.15e-15}
OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
       ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_value(text: str) -> float:
    """A SPICE value or brace expression ({1.19meg*rscale}, 0.9457f, 2.5e-15) at typical
    parameters; anything else (an unknown name, a function) stops the script."""
    expr = text.strip()
    if expr.startswith("{") and expr.endswith("}"):
        expr = expr[1:-1]
    elif expr.startswith("'") and expr.endswith("'"):
        expr = expr[1:-1]
    expr = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)),
                      expr)

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in PARAMS:
            return PARAMS[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPS:
            return OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPS:
            return OPS[type(node.op)](ev(node.operand))
        stop(f"value {text!r}: can't evaluate {ast.dump(node)[:60]}")

    try:
        return ev(ast.parse(expr, mode="eval"))
    except SyntaxError:
        stop(f"value {text!r} is not a SPICE value")


def read_subckts(folder: Path) -> dict:
    """{name: [element lines]} of every .subckt in the folder's *.sp files, continuation lines
    joined, comments dropped."""
    subs = {}
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        stop(f"no circuits in {folder}")
    for path in files:
        lines = []
        for raw in path.read_text().splitlines():
            s = raw.strip()
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:]
            elif s and not s.startswith("*"):
                lines.append(s)
        cur = None
        for s in lines:
            low = s.lower()
            if low.startswith(".subckt"):
                cur = s.split()[1]
                if cur in subs:
                    stop(f"subcircuit {cur} is defined twice ({path.name})")
                subs[cur] = []
            elif low.startswith(".ends"):
                cur = None
            elif cur is not None and not low.startswith("."):
                subs[cur].append(s)
    return subs


def _param(tokens, key):
    for t in tokens:
        k, _, v = t.partition("=")
        if k.lower() == key and v:
            return v
    return None


AREA_TARGET_UM2 = 800.0   # the area estimate's design target, analog and logic together


def area_estimate(subs: dict, blocks=IP_BLOCKS) -> dict:
    """Counts through the hierarchy: transistors, fins, drawn capacitance (fF) and
    resistance (Ohm, summed) of the blocks, with their areas at DENSITY (um^2)."""
    memo = {}

    def count(name, stack=()):
        if name in memo:
            return memo[name]
        if name not in subs:
            stop(f"subcircuit {name} is not in the circuits")
        if name in stack:
            stop(f"subcircuit {name} contains itself")
        c = {"devices": 0, "fins": 0.0, "cap_f": 0.0, "res_ohm": 0.0, "res_count": 0}
        for line in subs[name]:
            tok = line.split()
            kind = tok[0][0].upper()
            if kind == "N":
                nfin = _param(tok, "nfin")
                if nfin is None:
                    stop(f"{name}: transistor {tok[0]} has no nfin")
                c["devices"] += 1
                c["fins"] += spice_value(nfin)
            elif kind == "C":
                if tok[0].lower().startswith("cw"):
                    continue          # a wire load, not a drawn capacitor
                c["cap_f"] += spice_value(tok[3])
            elif kind == "R":
                c["res_ohm"] += spice_value(tok[3])
                c["res_count"] += 1
            elif kind == "X":
                plain = [t for t in tok[1:] if "=" not in t]
                sub = plain[-1]
                inner = count(sub, stack + (name,))
                for k in c:
                    c[k] += inner[k]
            else:
                stop(f"{name}: element {tok[0]} of an unknown kind")
        memo[name] = c
        return c

    out = {}
    total = {"devices": 0, "fins": 0.0, "cap_f": 0.0, "res_ohm": 0.0, "res_count": 0}
    for name, n in blocks:
        c = count(name)
        out[name] = (n, c)
        for k in total:
            total[k] += n * c[k]
    d = DENSITY
    total["fin_um2"] = total["fins"] * d["fin_um2"]
    total["cap_um2"] = total["cap_f"] * 1e15 / d["cap_ff_per_um2"]
    total["res_um2"] = total["res_ohm"] / d["res_ohm_per_sq"] * d["res_um2_per_sq"]
    return {"blocks": out, "total": total}


# ---------------------------------------------------------------- bench logs

def bench_log(folder: Path, bench: str, corner: str) -> str:
    path = Path(folder) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        stop(f"no bench log {wlt.shown(path)}: the run has no {bench} bench at {corner}")
    return path.read_text(errors="replace")


def printed(log: str) -> dict:
    """{NAME: float or None} of a log's `NAME = value` lines (wire_loads_table.log_figures: the
    last of each; `failed` or `none` is None; anything else that is not a finite number stops
    the script)."""
    try:
        return wlt.log_figures(log, "line")
    except wlt.TableError as e:
        stop(str(e))


LATENCY = re.compile(r"latency toggle to the new ratio's first clk_out edge: worst ([0-9.]+) ns "
                     r"\(([0-9.]+) -> ([0-9.]+)\)")


def latency_ns(log: str):
    m = LATENCY.findall(log)
    if not m:
        stop("the divider bench's log has no latency note")
    worst, a, b = m[-1]
    return float(worst), f"{a} -> {b}"


# ---------------------------------------------------------------- the project's own files

PORT = re.compile(r"^\s*(input|output|inout)\s+(?:logic|wire|reg)?\s*(\[[^\]]+\])?\s*(\w+)\s*,?"
                  r"\s*(?://\s*(.*))?$")


def rtl_ports(path: Path) -> list:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        stop(f"no RTL top {path}")
    m = re.search(r"module\s+asrota_ctrl\s*(?:#\s*\(.*?\))?\s*\((.*?)\);", text, re.S)
    if not m:
        stop(f"{path}: no module asrota_ctrl port list")
    ports = []
    for line in m.group(1).splitlines():
        p = PORT.match(line)
        if p:
            ports.append((p.group(3), p.group(1), p.group(2) or "", (p.group(4) or "").strip()))
    if not ports:
        stop(f"{path}: no ports read")
    return ports


def header_block(path: Path, first: str, end: str, what: str) -> list:
    """The comment lines of rtl/sequencer.sv's header from the one starting with `first` to
    the line before the one starting with `end`, the comment marks taken off; stops when the
    file or either line is missing."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        stop(f"no sequencer {path}")
    body = [ln[2:].rstrip() if ln.startswith("//") else None for ln in lines]
    try:
        a = next(i for i, t in enumerate(body) if t is not None and t.strip().startswith(first))
        b = next(i for i, t in enumerate(body) if i > a and t is not None
                 and t.strip().startswith(end))
    except StopIteration:
        stop(f"{path}: the header's {what} is not where the datasheet reads it")
    return [t for t in body[a:b] if t is not None]


def sequence_text(path: Path) -> list:
    """The start-up sequence as rtl/sequencer.sv's header gives it: from its 'After reset'
    to the line before 'Clearing enable'."""
    return header_block(path, "After reset", "Clearing enable", "start-up sequence")


def standby_text(path: Path) -> list:
    """Standby as rtl/sequencer.sv's header gives it: from its 'Standby (CTRL.standby' to the
    line before 'STATUS.state:'."""
    return header_block(path, "Standby (CTRL.standby", "STATUS.state:", "standby")


def wake_run(path: Path) -> tuple:
    """(header, figures) of the transistor wake run's record: its first line (a '# ' header
    naming the run) and its printed figures; a missing file, a missing header or a record
    without wake_lock_ns, wake_fallback and wake_first_error_ps stops the script."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        stop(f"no transistor wake record {path}")
    first = text.split("\n", 1)[0]
    if not first.startswith("# "):
        stop(f"{path}: no header line naming the run")
    fig = printed(text)
    for key in ("wake_lock_ns", "wake_fallback", "wake_first_error_ps"):
        if key not in fig:
            stop(f"{path}: no {key} line")
    return first[2:], fig


def register_map():
    """model/register_map.py, loaded by its path (benches/model.py is another module named
    model on this script's path)."""
    import importlib.util
    path = ROOT / "model" / "register_map.py"
    if not path.is_file():
        stop("no register table model/register_map.py")
    if "asrota_register_map" not in sys.modules:
        spec = importlib.util.spec_from_file_location("asrota_register_map", path)
        mod = importlib.util.module_from_spec(spec)
        sys.modules["asrota_register_map"] = mod
        spec.loader.exec_module(mod)
    return sys.modules["asrota_register_map"]


def register_rows() -> list:
    rm = register_map()
    rows = []
    for r in rm.REGISTERS:
        for f in r.fields:
            bits = f"{f.lsb + f.width - 1}:{f.lsb}" if f.width > 1 else f"{f.lsb}"
            rows.append(f"| 0x{r.addr:X} | {r.name} | {f.name} | {bits} | {f.access} | "
                        f"0x{f.reset:X} |")
    return rows


# ---------------------------------------------------------------- a carried datasheet

STANDIN = ("The 2x columns of the DCO bench's figures above come from its runs at doubled wire "
           "loads beside the 1x run")
PEAKS = "DCO node voltages (dco.node_peak_v"
# one corner's node voltages: the highest against vdd, and (written since the DCO bench
# records minima) its distance from vdd and the lowest against vss; a sheet written before
# states the highest only
PEAK_2X = re.compile(r"(?:^|; |: )([A-Za-z0-9_]+) 2x: ((?:[0-9.]+ V against vdd [0-9.]+ V "
                     r"\([0-9.]+ vdd\)|highest not printed)(?:, [0-9]+ mV (?:above|below) vdd)?"
                     r"(?:, lowest (?:-?[0-9.]+ V, [0-9]+ mV (?:below|above) vss|not printed"
                     r"(?: by that run)?))?)")


def node_voltages(fig: dict, vdd: float):
    """One corner's node voltages against the rails (vss = 0 and the corner's vdd), from the
    DCO bench's node_peak_v and node_min_v: the highest, how far above (or below) vdd in mV,
    the lowest, how far below (or above) vss in mV; None when it printed neither."""
    peak, low = fig.get("node_peak_v"), fig.get("node_min_v")
    if peak is None and low is None:
        return None
    if peak is None:
        text = "highest not printed"
    else:
        over = (peak - vdd) * 1e3
        text = (f"{peak:.3f} V against vdd {vdd} V ({peak / vdd:.3f} vdd), {abs(over):.0f} mV "
                f"{'above' if over >= 0 else 'below'} vdd")
    if low is None:
        return text + ", lowest not printed"
    return text + (f", lowest {low:.3f} V, {abs(low) * 1e3:.0f} mV "
                   f"{'below' if low <= 0 else 'above'} vss")
SHEET_RUN = re.compile(r"; report `[^`]*`, configuration (\S+), signoff's verdict SIGNOFF "
                       r"(\S+)\.$")


def rows_header(short) -> list:
    return ["| row | source | limit | " + " | ".join(f"{s} 1x" for s in short) + " | "
            + " | ".join(f"{s} 2x" for s in short) + " | state 1x | state 2x |",
            "|---|---|---|" + "---|" * (2 * len(short)) + "---|---|"]


def extra_header(short) -> list:
    return ["| figure | source | " + " | ".join(f"{s} 1x" for s in short) + " | "
            + " | ".join(f"{s} 2x" for s in short) + " |",
            "|---|---|" + "---|" * (2 * len(short))]


def _table(lines, header, label, what) -> list:
    """The cell lists of the table under HEADER (two lines), to its first blank line."""
    for i in range(len(lines) - 1):
        if lines[i] == header[0] and lines[i + 1] == header[1]:
            break
    else:
        stop(f"carried datasheet {label} has no {what} table with this script's header")
    out = []
    for n, line in enumerate(lines[i + 2:], start=i + 3):
        if not line.strip():
            break
        cells = wlt.table_cells(line)
        if len(cells) != header[0].count(" | ") + 1:
            stop(f"carried datasheet {label} line {n}: {len(cells)} cells in the {what} table")
        out.append((n, cells))
    return out


def _figure_cell(text: str) -> bool:
    if text in ("-", wlt.NOT_RUN, NOT_RUN_AGAIN):
        return True
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def load_sheet(path: Path, corners, rows, rep2) -> dict:
    """What a datasheet this script wrote before carries into the next one with a carried 2x
    column: its 2x run line (word for word), the other figures' 2x cells, the 2x node
    voltages, and the corners whose DCO figures came from runs beside the 1x run (not the 2x
    run's, so not carried).  The sheet must be of the 2x run the carried table REP2 is of: its
    run line names the same configuration and verdict, and each row's 2x figure is the
    table's at the datasheet's four digits; else, or on a missing or garbled part, the script
    stops."""
    label = wlt.shown(path)
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        stop(f"no carried datasheet {label}")
    except IsADirectoryError:
        stop(f"carried datasheet {label} is a folder, not a datasheet")
    if not lines or lines[0] != SHEET_TITLE:
        stop(f"carried datasheet {label} is not a datasheet: its first line is not "
             f"'{SHEET_TITLE}'")
    runs = [ln for ln in lines if ln.startswith(f"- {wlt.RUN_2X}: ")]
    if len(runs) != 1:
        stop(f"carried datasheet {label} has {len(runs)} lines naming its 2x run, not one")
    m = SHEET_RUN.search(runs[0])
    if m is None:
        stop(f"carried datasheet {label}: its 2x run line names no configuration and verdict")
    if (m.group(1), m.group(2)) != (rep2.name, rep2.verdict):
        stop(f"carried datasheet {label} names its 2x run {m.group(1)}, SIGNOFF {m.group(2)}; "
             f"the carried table {wlt.shown(rep2.path)} {rep2.name}, SIGNOFF {rep2.verdict}: "
             "not the same 2x run")
    short = [c.split("_")[0] for c in corners]
    k = len(corners)
    by_name = {r.name: r for r in rows}
    seen = set()
    for n, cells in _table(lines, rows_header(short), label, "rows'"):
        row = by_name.get(cells[0])
        if row is None:
            stop(f"carried datasheet {label} line {n}: {cells[0]!r} is no row of the limits file")
        seen.add(row.name)
        for c, got in zip(corners, cells[3 + k:3 + 2 * k]):
            if c not in row.corners:
                want = "-"
            else:
                e = wlt.entry(rep2, row.name, c)
                want = _fmt(e[0] if e else rep2.fresh_old.get((row.name, c)))
            if got not in (want, f"{want} (missed)"):
                stop(f"carried datasheet {label} line {n}: {row.name}'s 2x figure at {c} is "
                     f"{got!r}, the carried table {wlt.shown(rep2.path)}'s {want!r}: not the "
                     "same 2x run")
    missing = [r.name for r in rows if r.name not in seen]
    if missing:
        stop(f"carried datasheet {label} has no row {', '.join(missing)}")
    extra = {}
    for n, cells in _table(lines, extra_header(short), label, "other figures'"):
        key = cells[0].split(":", 1)[0]
        bench, _, name = key.partition(".")
        for c, text in zip(corners, cells[2 + k:]):
            if not _figure_cell(text):
                stop(f"carried datasheet {label} line {n}: {key} at {c} 2x is {text!r}, not a "
                     "figure")
            extra[(bench, name, c)] = text
    lost = [f"{b}.{n}" for b, n, *_ in EXTRA
            if (b, n, corners[0]) not in extra and (b, n) not in EXTRA_AFTER_2X]
    if lost:
        stop(f"carried datasheet {label} has no other figure {', '.join(lost)}: a 2x figure "
             "would be lost")
    peaks_at = [ln for ln in lines if ln.startswith(PEAKS)]
    if len(peaks_at) != 1:
        stop(f"carried datasheet {label} has {len(peaks_at)} lines of DCO node voltages, not one")
    peaks = dict(PEAK_2X.findall(peaks_at[0]))
    standin = set()
    said = [ln for ln in lines if ln.startswith(STANDIN)]
    if len(said) > 1:
        stop(f"carried datasheet {label} names its DCO runs at 2x {len(said)} times")
    if said:
        items = said[0].split(": ", 1)[1].rstrip(".") if ": " in said[0] else ""
        standin = {item.split(": ", 1)[0] for item in items.split("; ")}
        if not items or not standin <= set(corners):
            stop(f"carried datasheet {label}: its DCO runs at 2x name no corner of the limits")
    return {"path": Path(path), "run_line": runs[0], "extra": extra, "peaks": peaks,
            "standin": standin}


def write_readme(path: Path, table: list) -> str:
    """The README's text with the rows' table put between its markers; markers missing or
    out of order stop the script."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        stop(f"no README {wlt.shown(path)}")
    starts = [i for i, ln in enumerate(lines) if ln.startswith(README_START)]
    ends = [i for i, ln in enumerate(lines) if ln == README_END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        stop(f"{wlt.shown(path)} has not one pair of the generated table's markers")
    return "\n".join(lines[:starts[0] + 1] + table + lines[ends[0]:]) + "\n"


# ---------------------------------------------------------------- the document

SOURCES = {"transistors": "schematic", "model": "model", "logic": "logic", "flow": "flow",
           "transistors and flow": "schematic and flow"}


def source(about: str) -> str:
    """A row's source from its 'about' text's last parenthesis, as the limits file words it
    ("(transistors)", "(model)", ...); a row that names none compares the model with the
    transistors."""
    m = re.search(r"\(([^()]*)\)\s*$", about)
    if m is None:
        return "model and schematic"
    if m.group(1) not in SOURCES:
        stop(f"row about {about!r}: source {m.group(1)!r} is none of {sorted(SOURCES)}")
    return SOURCES[m.group(1)]


def _fmt(v):
    return "not run" if v is None else f"{v:.4g}"


def carried_note(ctx) -> str:
    """What carried 2x columns are, in the document's words."""
    return ("The 2x columns were not run again: they are carried over unchanged, the rows' 2x "
            f"figures from `{ctx['carried_table']}` (the wire-load table, of the 2x run above; "
            "but the DCO bench's rows where the section below says so) "
            "and the other figures' 2x columns, the 2x node voltages and the 2x run's line from "
            f"`{ctx['carried_sheet']}`, as both read when this file was generated; the 2x run's "
            "report and bench logs were not read.  The 1x run is another run than the 2x one "
            "and may be of another commit: what changed between them (circuits, model, "
            "benches) may move a figure between the columns as well as the wire loads.  Each "
            "row's 2x state is its carried figure against the limit, with the open items as "
            "they stand when this file is generated.")


def render(corners, rows, rep1, rep2, pending, logs, area, ctx) -> str:
    short = [c.split("_")[0] for c in corners]
    refs = {}
    sheet = ctx.get("sheet")
    stale = ctx.get("stale", set())
    if sheet is None:
        run_2x = [f"- {wlt.RUN_2X}: {ctx['run_2x']}; report `{wlt.shown(rep2.path)}`, "
                  f"configuration {rep2.name}, signoff's verdict SIGNOFF {rep2.verdict}.", ""]
    else:
        run_2x = [sheet["run_line"], "", carried_note(ctx), ""]
    L = [SHEET_TITLE, "",
         f"Generated by `{ctx['command']}`; do not edit by hand.  Every figure names its source "
         "(schematic: transistors with the stated wire loads, or with every wire load doubled; "
         "model: the phase-domain model with parameters from the block benches at the same "
         "corner; logic: the RTL closed around the model; flow: the kit's stock OpenROAD flow) "
         "and its run.  Nothing here is from an extracted layout: on this kit nothing analog "
         "is drawn, and the doubled wire loads stand in for the layout step.", "",
         "Runs:", "",
         f"- 1x (the stated wire loads): {ctx['run_1x']}; report `{wlt.shown(rep1.path)}`, "
         f"configuration {rep1.name}, signoff's verdict SIGNOFF {rep1.verdict}.",
         *run_2x,
         "Asrota is a per-router clock generator for a network on chip: a bang-bang "
         "all-digital PLL at 4.0 GHz from a 250 MHz reference (feedback by 16) on ASAP7, with "
         "an open-loop phase-switching divider that gives the fabric clock at 33 ratios from 3 "
         "to 24 (1.33 GHz to 167 MHz) and changes ratio at once, without relocking.  "
         "Pre-layout, on predictive models.", "",
         "## Conditions", "",
         "| corner | process | vdd (V) | temperature (C) | resistors, capacitors |",
         "|---|---|---|---|---|"]
    for c in ctx["corner_rows"]:
        p = c.get("params", {})
        L.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | "
                 f"x{p.get('rscale', 1)}, x{p.get('cscale', 1)} |")
    L += ["", "Every local net carries 0.15 fF of wire (x cscale); mismatch is a threshold "
          "offset of 15 mV sigma on every transistor.  The band is found at these conditions "
          "and then held: how far temperature and supply may move after the band search is "
          f"under \"{DRIFT_TITLE}\", below the start-up sequence.", "",
          "## Ports", "", "| port | direction | width | function |", "|---|---|---|---|"]
    for name, d, what in ANALOG_PORTS:
        L.append(f"| {name} | {d} | 1 | {what} |")
    for name, d, width, what in ctx["ports"]:
        L.append(f"| {name} (logic) | {d} | {width or 1} | {wlt.cell(what) or '-'} |")
    L += ["", "## Specification rows", "",
          "Each row at each of its corners, 1x and 2x; limits and rows are the "
          "specification's (signoff/asrota.limits.toml).  A missed or unmeasured row names its "
          "open item (signoff/pending) below the table."
          + (f"  Rows whose bench changed since the 2x run ({', '.join(sorted(stale))}) say "
             f"\"{wlt.STALE_NOTE}\" in their 2x state: their 2x figure is the earlier "
             "bench's." if stale else "") + fresh_rows_note(rep2), "",
          *rows_header(short)]
    for row in rows:
        src = source(row.about)
        vals, kinds = {"1x": [], "2x": []}, {"1x": set(), "2x": set()}
        for load, rep in (("1x", rep1), ("2x", rep2)):
            pend = wlt.pending_for(pending, rep.name, row.name)
            for c in corners:
                if c not in row.corners:
                    vals[load].append("-")
                    continue
                e = wlt.entry(rep, row.name, c)
                v = e[0] if e else None
                kind, text = wlt.state(row, v, pend, refs)
                kinds[load].add(text)
                vals[load].append(_fmt(v) + (" (missed)" if kind == "missed" else ""))
        fresh_at = [c for c in corners if (row.name, c) in rep2.fresh]
        state_2x = "; ".join(sorted(kinds["2x"])) + (f"; {wlt.STALE_NOTE}" if row.name in stale
                                                     and len(fresh_at) < len(row.corners)
                                                     else "")
        if fresh_at:
            state_2x += "; " + FRESH_STATE + ("" if len(fresh_at) == len(row.corners) else
                                              f" at {', '.join(fresh_at)}")
        if any((row.name, c) in rep2.fresh_old for c in corners):
            state_2x += f"; {NOT_RUN_AGAIN} beside this 1x run"
        L.append(f"| {row.name} | {src} | {row.limit_text()} | " + " | ".join(vals["1x"])
                 + " | " + " | ".join(vals["2x"]) + " | "
                 + "; ".join(sorted(kinds["1x"])) + " | " + state_2x + " |")
    if refs:
        L += ["", "Open items:", ""]
        for (key, reason), ref in sorted(refs.items(), key=lambda t: int(t[1][1:])):
            L.append(f"- {ref}, `{key}`: {wlt.cell(reason)}")
    L += ["", ctx["loop_writes"]]
    # -- figures beyond the rows
    fresh = ctx.get("fresh_dco", set())
    L += ["", "## Other figures", "",
          "Printed by the benches of the same runs (their command.log), schematic unless "
          "said." + ("" if sheet is None else
                     f"  The 2x columns are carried over from `{ctx['carried_sheet']}` (the 2x "
                     "run named above), not run again"
                     + (f"; DCO figures that it took from the DCO bench's runs beside an "
                        f"earlier 1x run ({', '.join(sorted(sheet['standin'] - fresh))}) read "
                        f"\"{NOT_RUN_AGAIN}\"" if sheet["standin"] - fresh else "") + "."), "",
          *extra_header(short)]
    stale_figures = {r.figure for r in rows if r.name in stale}

    def carried(bench, c):
        return sheet is not None and not (bench == "dco" and c in fresh)

    for bench, name, src, what in ctx["extra"]:
        cells = []
        for load in ("1x", "2x"):
            for c in corners:
                if load == "2x" and carried(bench, c):
                    if bench == "dco" and c in sheet["standin"]:
                        cells.append(NOT_RUN_AGAIN)
                    elif (bench, name) in EXTRA_AFTER_2X:
                        cells.append(sheet["extra"].get((bench, name, c), wlt.NOT_RUN))
                    else:
                        cells.append(sheet["extra"][(bench, name, c)])
                    continue
                fig = logs[load].get((bench, c))
                cells.append("-" if fig is None else _fmt(fig.get(name)))
        mark = f" ({wlt.STALE_NOTE})" if f"{bench}.{name}" in stale_figures else ""
        L.append(f"| {bench}.{name}: {what}{mark} | {src} | " + " | ".join(cells) + " |")
    vdd = {c["name"]: c["vdd"] for c in ctx["corner_rows"]}
    peaks = []
    for load in ("1x", "2x"):
        for c in corners:
            if load == "2x" and carried("dco", c):
                if c in sheet["peaks"] and c not in sheet["standin"]:
                    kept = sheet["peaks"][c]
                    peaks.append(f"{c} 2x: {kept}" + ("" if ", lowest " in kept else
                                                      ", lowest not printed by that run"))
                continue
            entry = node_voltages(logs[load].get(("dco", c)) or {}, vdd[c])
            if entry is not None:
                peaks.append(f"{c} {load}: {entry}")
    if ctx.get("extra_2x"):
        L += ["", STANDIN + (", not from the 2x report: " if sheet is None else
                             ", not from the carried 2x run: ")
              + "; ".join(ctx["extra_2x"]) + "."]
    L += ["", "DCO node voltages (dco.node_peak_v, the highest voltage on any node from en's "
          "rise, and dco.node_min_v, the lowest after the ring's start, over the band and fine "
          "codes the DCO bench runs; against the rails, vss = 0 and each corner's vdd): "
          + ("; ".join(peaks) if peaks else "not printed by these runs") + ".  Every switch "
          "node is held by its own slvt switch (circuits/dco_stage.sp), whose leakage keeps an "
          "off node's minimum about 30 mV below vss and its maximum k vdd above that, under vdd. "
          " Further below vss: a node whose switch has just opened follows its ring node from "
          "vss in its first cycles (to about -0.35 V, where the switch conducts), and an on band "
          "cell's node swings about vss by its switch's on-resistance; neither is removed by a "
          "bias (docs/failures/dco-switch-node-bias.md), and the bench's notes name the node, "
          "code and time into the code of each minimum."]
    L += ["", "## Supply", "", *supply_text(corners, logs["1x"], ctx["jitter_corner"])]
    # -- power, area, FOM
    p1 = logs["1x"].get(("power", ctx["power_corner"])) or {}
    blocks = sorted((k[:-3], v) for k, v in p1.items() if k.endswith("_mw")
                    and k not in ("analog_mw", "logic_mw", "total_mw") and v is not None)
    L += ["", "## Power", "",
          f"At {ctx['power_corner']}, fabric clock at 1.33 GHz (power bench, 1x run; analog: "
          "schematic, logic: OpenROAD's report_power at 250 MHz of the power bench's own flow "
          "run with its own switching activity, with the parasitics that the bench's note "
          "names: since 2026-12-21 the flow through global routing and the global routes' "
          "estimate, 4.6 % above the routed extraction, docs/flow.md):", "",
          "| part | mW |", "|---|---|"]
    L += [f"| {k} (schematic) | {v:.4f} |" for k, v in blocks]
    for k in ("analog_mw", "logic_mw", "total_mw"):
        L.append(f"| {k[:-3]} | {_fmt(p1.get(k))} |")
    t = area["total"]
    logic_area = ctx["logic_area_um2"]
    analog_um2 = t["fin_um2"] + t["cap_um2"] + t["res_um2"]
    d = DENSITY
    L += ["", "## Area estimate", "",
          "Counted here from circuits/*.sp through the subcircuit hierarchy (benches/"
          "datasheet.py, area_estimate), at stated densities, since the kit draws no analog "
          f"device: a fin {d['fin_um2']:.5f} um^2 (fin pitch 27 nm by two contacted gate "
          "pitches of 54 nm, times 2 for wells, contacts and local routing), capacitors at "
          f"{d['cap_ff_per_um2']:g} fF/um^2 (metal fingers), resistors at "
          f"{d['res_ohm_per_sq'] / 1e3:g} kOhm a square drawn 0.1 um wide.  Wire loads are "
          "left out.  The logic's area is the flow's placed cell area.", "",
          "| block | count | transistors | fins | capacitance (fF) | resistors | resistance (MOhm) |",
          "|---|---|---|---|---|---|---|"]
    for name, (n, c) in area["blocks"].items():
        L.append(f"| {name} | {n} | {c['devices']} | {c['fins']:.0f} | {c['cap_f'] * 1e15:.2f} | "
                 f"{c['res_count']} | {c['res_ohm'] / 1e6:.2f} |")
    L += ["", f"- Analog: {t['devices']} transistors, {t['fins']:.0f} fins, {t['fin_um2']:.1f} "
          f"um^2; capacitors {t['cap_f'] * 1e15:.1f} fF, {t['cap_um2']:.1f} um^2; resistors "
          f"{t['res_ohm'] / 1e6:.1f} MOhm in all, {t['res_um2']:.1f} um^2; "
          f"{analog_um2:.1f} um^2 together.",
          f"- Logic: {_fmt(logic_area)} um^2 of placed cells (flow, 1x run).",
          f"- Estimate in all: {analog_um2 + (logic_area or 0):.1f} um^2 "
          f"({(analog_um2 + (logic_area or 0)) / 1e6:.5f} mm^2), before any routing or "
          "spacing of the blocks.",
          "- Target: at most " + f"{AREA_TARGET_UM2:g} um^2 in all (a design target, not a "
          "specification row): " + ("not judged (the logic's area not printed)"
                                    if logic_area is None else
                                    ("met" if analog_um2 + logic_area <= AREA_TARGET_UM2
                                     else "missed")) + "."]
    L += ["", "## Figure of merit", "",
          "FOM_J = log10(sigma_T^2 / ps^2 * f / MHz * P / mW), the figure of merit of \"Clock "
          "Generator Circuits for Low-Power Heterogeneous Multiprocessor Systems-on-Chip\", "
          "Section 4.4 (Eq. 4.35, Table 4.5; lower is better).  sigma_T is the model's white "
          "period jitter of the DCO, an estimate from .noise (model bench, "
          f"model.dco_sigma_period_fs at {ctx['power_corner']}, 1x run); f = 4000 MHz; P the "
          "power row's total.", ""]
    if ctx["fom"] is None:
        L.append(f"- Not computed: {ctx['fom_why']}.")
    else:
        s, p, fom = ctx["fom"]
        L.append(f"- sigma_T {s:.4f} ps, P {p:.4f} mW: FOM_J = {fom:.2f}.  Table 4.5's ADPLLs "
                 "of that work: 5.2 (65 nm) and 4.1 (28 nm).")
    L += ["", "## Start-up sequence", "",
          "As the sequencer's header gives it (rtl/sequencer.sv; one reference cycle is "
          f"{T_REF_NS:g} ns):", "", "```", *ctx["sequence"], "```", "",
          "Lock from enable, band search included: logic bench "
          f"{_fmt(ctx['logic_lock'])} us (worst case of its corner tables); model "
          + ", ".join(f"{c} {_fmt(v)} us" for c, v in ctx["model_lock"]) + " (1x run).", "",
          *drift_text(corners, logs["1x"], ctx["fine_units"]), "",
          "## Standby", "",
          "CTRL.standby = 1 parks the ring and holds both dividers with every code kept; 0 wakes "
          "it at the stored codes (the register map's \"Standby\").  As the sequencer's header "
          f"gives it (rtl/sequencer.sv; one reference cycle is {T_REF_NS:g} ns):", "", "```",
          *ctx["standby"], "```", ""]
    pw = logs["1x"].get(("power", ctx["power_corner"])) or {}
    sb = sorted((k[:-len("_standby_uw")], v) for k, v in pw.items()
                if k.endswith("_standby_uw") and v is not None)
    L += [f"Standby power at {ctx['power_corner']} (power bench, 1x run, schematic: the ring "
          "parked, both dividers held, the reference running through refbuf and the detector; "
          "the logic's own standby power is not in it): "
          f"{_fmt(pw.get('standby_uw'))} uW in all"
          + (" (" + ", ".join(f"{k} {v:.4g}" for k, v in sb) + " uW)" if sb else "") + ".", "",
          "Wake (model bench, 1x run, model: a loop locked at the tracking gains, 64 cycles "
          "in standby, woken; every noise source on, seed 1):", "",
          "| corner | first detector error (ps) | DCO frequency error at the first reference "
          "edge (%) | wake to lock flag (ns) | band-search trials | fallback |",
          "|---|---|---|---|---|---|"]
    for c in corners:
        m = logs["1x"].get(("model", c)) or {}
        L.append(f"| {c} | {_fmt(m.get('wake_first_error_ps'))} | "
                 f"{_fmt(m.get('wake_freq_err_pct'))} | {_fmt(m.get('wake_lock_ns'))} | "
                 f"{_fmt(m.get('wake_trials'))} | {_fmt(m.get('wake_fallback'))} |")
    lg = ctx.get("logic_fig") or {}
    L += ["", "Targets: the lock flag within 50 ns plus the claim windows (178 ns at the reset "
          "LOCKCLAIM), the 4 GHz output within 0.1 % by the first reference edge after the "
          "restart.  Logic bench (RTL around the model, typical table, 1x run): wake to lock "
          f"{_fmt(lg.get('wake_lock_cycles'))} reference cycles, "
          f"{_fmt(lg.get('wake_trials'))} trials, fallback {_fmt(lg.get('wake_fallback'))}; "
          "after the DCO's table moved by more than a band in standby: fallback "
          f"{_fmt(lg.get('drift_fallback'))}, locked {_fmt(lg.get('drift_locked'))} after "
          f"{_fmt(lg.get('drift_lock_cycles'))} cycles.", ""]
    head, wf = ctx["wake_run"]
    L += ["The transistor run of a wake at tt (`make wake-start`, not part of the sign-off; "
          f"schematic, noiseless; docs/loop.md, \"Standby and wake on transistors\"; {WAKE_RUN}: "
          f"{head}): band {_fmt(wf.get('wake_band_before'))} and "
          f"{_fmt(wf.get('wake_fine_units_before'))} fine units before standby, "
          f"{_fmt(wf.get('wake_band_after'))} and {_fmt(wf.get('wake_fine_units_after'))} "
          f"after the wake; the DCO {_fmt(wf.get('wake_freq_err_pct'))} % off 4 GHz at the "
          "first reference edge after the restart; clk_fab's shortest phase "
          f"{_fmt(wf.get('fab_min_phase_entry_pct'))} % on the way in and "
          f"{_fmt(wf.get('fab_min_phase_wake_pct'))} % on the way out; first detector error "
          f"{_fmt(wf.get('wake_first_error_ps'))} ps; lock {_fmt(wf.get('wake_lock_ns'))} ns "
          f"after the wake ({_fmt(wf.get('wake_lock_cycles'))} cycles); fallback "
          f"{_fmt(wf.get('wake_fallback'))}.", ""]
    L += ["## Ratio change", "",
          "The logic writes fc, toggles fc_req one reference edge later and holds both for "
          f"FC_HOLD = {ctx['fc_hold']} reference cycles; the divider synchronises the toggle on "
          "its own clock and loads the whole code at once.  Latency from the toggle to the new "
          "ratio's first clk_fab edge (divider bench, 1x run, schematic): "
          + "; ".join(f"{c} {ns:.3f} ns = {ns / T_REF_NS:.2f} reference cycles, worst at {w}"
                      for c, ns, w in ctx["latency"]) + ".", "",
          "## Register map", "",
          "From the register table (model/register_map.py; docs/register_map.md is the whole "
          "map).", "", "| address | register | field | bits | access | reset |",
          "|---|---|---|---|---|---|", *register_rows(), "",
          "## Plots", ""]
    for name in ctx["plots"]:
        L.append(f"- [{name}](plots/{name}): {PLOT_CAPTIONS.get(name, 'no caption')}")
    L.append("")
    return "\n".join(L)


def supply_text(corners, logs: dict, jitter_corner: str) -> list:
    """The supply paragraph from the 1x run's bench logs: the DCO bench's
    supply_pushing_per_v at each corner (schematic) and, at the jitter row's corner, the model
    bench's supply_noise_max_nv and jitter_supply_ps (model, an estimate); a figure the run did
    not print (a run before the figures existed, or `failed`) says so."""
    def push(c):
        v = (logs.get(("dco", c)) or {}).get("supply_pushing_per_v")
        return (f"{c} not printed by this run" if v is None else
                f"{c} {v:.4g} /V ({v * F_OUT_MHZ / 1e3:.3g} MHz/mV at 4 GHz)")
    m = logs.get(("model", jitter_corner)) or {}
    dmax, jsup = m.get("supply_noise_max_nv"), m.get("jitter_supply_ps")
    lines = ["Supply pushing of the DCO at its lock code, df/f per volt (dco.supply_pushing_per_v, "
             "DCO bench, 1x run, schematic: the lock code held at each corner's vdd - 10 mV and "
             "vdd + 10 mV, a centred difference; the deck's one supply moves, the ring's with "
             "the code sources' level, as the IP has one supply for its analog blocks and the "
             "logic): " + "; ".join(push(c) for c in corners) + "."]
    if dmax is None:
        model = (f"The supply noise density that keeps jitter_rms within the specification's "
                 f"5 ps at {jitter_corner} (model.supply_noise_max_nv) was not printed by this "
                 f"run.")
    else:
        model = (f"At {jitter_corner} a white supply noise of at most {dmax:.3g} nV/sqrt(Hz) "
                 f"keeps jitter_rms within the specification's 5 ps, the device noise's jitter "
                 f"and the supply's added as powers (model.supply_noise_max_nv, model bench, 1x "
                 f"run, model: the supply noise through the pushing the model bench measures in "
                 f"its own block runs at that corner and the loop's high-pass, worst over its "
                 f"eight lock words; an estimate from simulated sensitivities and device noise, "
                 f"the kit's model cards having empty noise sections, so the devices' noise is "
                 f"BSIM-CMG's defaults).")
    if jsup is not None:
        model += (f"  At 1 mV rms over 10 kHz to 125 MHz (89.4 nV/sqrt(Hz), a stated budget) "
                  f"the supply source alone gives {jsup:.3g} ps rms there "
                  f"(model.jitter_supply_ps, model).")
    model += "  jitter_rms in the rows above is the device noise's alone."
    return lines + ["", model]


FRESH_STATE = "2x from the DCO bench beside the 1x run"


def fresh_rows_note(rep2) -> str:
    """The rows' table's words on DCO rows whose 2x figures are the DCO bench's runs at
    doubled wire loads beside the 1x run (wire_loads_table.apply_dco_2x), not the carried 2x
    run's."""
    text = ""
    if rep2.fresh:
        rows = list(dict.fromkeys(r for r, _ in rep2.fresh))
        text += (f"  The DCO bench's rows ({', '.join(rows)}) say \"{FRESH_STATE}\" where their "
                 "2x figure is not carried: it is the DCO bench's run at doubled wire loads made "
                 "beside the 1x run, of its commit and DCO cell (the runs are named under "
                 "\"Other figures\").")
    if rep2.fresh_old:
        text += (f"  \"{NOT_RUN_AGAIN} beside this 1x run\": the carried 2x figure was of a DCO "
                 "bench run at 2x beside an earlier 1x run, which this run did not make again.")
    return text


DRIFT_TITLE = "Drift after the band search"


def fine_units(ports) -> int:
    """The fine thermometer's units: the width of the logic's `fine` port."""
    for name, _, width, _ in ports:
        if name == "fine":
            m = re.fullmatch(r"\[(\d+):0\]", width)
            if m is None:
                stop(f"the logic's fine port has the width {width!r}, not [N:0]")
            return int(m.group(1)) + 1
    stop("the logic has no fine port")


def drift_span(units: int, kfine_mhz, kband_mhz, push_per_v):
    """The fine word's whole span at the lock code: (MHz, % of 4 GHz, band steps, mV of supply
    through the pushing); None where a figure is missing.  span = units |kfine|; the pushing
    df/f per volt gives push * f MHz per V, so the span is span / (push f / 1000) mV."""
    if kfine_mhz is None:
        return None
    span = units * abs(kfine_mhz)
    steps = None if not kband_mhz else span / abs(kband_mhz)
    mv = None if not push_per_v else span / (abs(push_per_v) * F_OUT_MHZ / 1e3)
    return span, 100.0 * span / F_OUT_MHZ, steps, mv


def drift_text(corners, logs: dict, units: int) -> list:
    """The paragraph on drift after the band search, from the 1x run's DCO bench logs: the
    fine word's span in frequency, band steps and supply at each corner (drift_span), and the
    stated supply range against it."""
    parts, wider, within = [], [], []
    tol_mv = SUPPLY_NOMINAL_V * SUPPLY_TOL * 1e3
    for c in corners:
        fig = logs.get(("dco", c)) or {}
        span = drift_span(units, fig.get("kfine_mhz"), fig.get("kband_mhz"),
                          fig.get("supply_pushing_per_v"))
        if span is None:
            parts.append(f"{c} not printed by this run (dco.kfine_mhz)")
            continue
        mhz, pct, steps, mv = span
        text = f"{c} {mhz:.1f} MHz ({pct:.2f} % of 4 GHz"
        text += "" if steps is None else f", {steps:.2f} band steps"
        text += ")" if mv is None else f", {mv:.1f} mV of supply)"
        if mv is not None:
            (wider if mv < tol_mv else within).append(c)
        parts.append(text)
    supply = f"the stated supply range, +-{SUPPLY_TOL * 100:g} % (+-{tol_mv:.0f} mV at " \
             f"{SUPPLY_NOMINAL_V:g} V), is "
    if wider and len(wider) == len(corners):
        supply += "wider than the span at every corner"
    elif wider:
        supply += f"wider than the span at {', '.join(wider)}"
    else:
        supply = ""
    return [f"**{DRIFT_TITLE}.**  After the band search the band is held while the loop runs, and "
            f"the fine word follows a drift only within its span of {units} units (the fine "
            "port's width): at the lock code " + ", ".join(parts) + " (1x run, schematic: "
            f"{units} times dco.kfine_mhz under \"Other figures\", divided by dco.kband_mhz "
            "there and by the supply pushing under \"Supply\").  The lock word sits inside the "
            "span, so the room either way is less.  A change of temperature within the stated "
            "range can exceed that span at the slow and fast corners"
            + (f", and {supply}" if supply else "") + ": past the span the word pins, ovf and "
            "lol rise, and the bring-up code's recovery (asrota_watch_lock, docs/firmware.md) "
            "searches the band again.  No run here gives the temperature case a figure: the "
            "sign-off's corners hold each temperature fixed.  The logic bench's slow ramps "
            "(logic, the RTL around the model; unlock_flag) run that path: a drift tracked to "
            "the end of the word's range, then ovf, and lol the edge after."]


# the registers that the loop's runs depend on, named with their resets where a run leaves
# them at reset
LOOP_REGS = ("GAIN", "GAINACQ", "LOCKCLAIM", "LOCKWIN", "FINE", "SCHED")


def loop_bench():
    """benches/loop.py (bench `loop`), for its register writes; a missing file stops."""
    import importlib
    if not (ROOT / "benches" / "loop.py").is_file():
        stop("no loop bench benches/loop.py")
    return importlib.import_module("loop")


def _fields_text(rm, reg, data: int) -> str:
    """A register write's fields, as the register map names them."""
    r = rm.BY_NAME[reg]
    if reg == "FINE":
        return f"{data / 256:g} units"
    if reg == "RATIO":
        return f"fc 0x{data:02X} (ratio {rm.ratio_eighths(data) / 8:g})"
    if reg == "CTRL":
        on = [f.name for f in r.fields if f.width == 1 and data & f.mask]
        return " and ".join(on) if on else "all 0"
    return ", ".join(f"{f.name} {(data & f.mask) >> f.lsb}" for f in r.fields)


def writes_text(rm, lp, writes, meaning: dict) -> str:
    """One run's writes in order: the register, its fields or its meaning, and when."""
    out = []
    for cycle, addr, data in writes:
        reg = rm.BY_ADDR[addr].name
        what = meaning.get(reg) or _fields_text(rm, reg, data)
        if cycle >= lp.REL:
            out.append(f"{reg} {what} {cycle - lp.REL} falling edges after the flag's rise")
        else:
            out.append(f"{reg} {what}")
    return "; ".join(out)


def at_reset_text(rm, writes) -> str:
    written = {rm.BY_ADDR[a].name for _, a, _ in writes}
    kept = [r for r in LOOP_REGS if r not in written]
    return ", ".join(f"{r} ({_fields_text(rm, r, rm.reset_value(r))})" for r in kept)


def gear_off(rm, writes) -> bool:
    """True when the writes leave GAINACQ equal to GAIN (the last write of each, else its
    reset)."""
    last = {rm.BY_ADDR[a].name: d for _, a, d in writes}
    return (last.get("GAINACQ", rm.reset_value("GAINACQ"))
            == last.get("GAIN", rm.reset_value("GAIN")))


def loop_writes_text(rows, root=ROOT) -> str:
    """What the transistor loop bench's two runs write (benches/loop.py, register_writes and
    register_writes_resets), and which rows each gives."""
    import tomllib
    rm, lp = register_map(), loop_bench()
    band, word = 54, 4096        # placeholders: the texts below name what the bench writes
    meaning = {"BAND": "(the corner's lock band, from the block runs)",
               "FINE": "(the fine preset whose mean period is 4.000 GHz's, from the block runs)"}
    step, resets = lp.register_writes(band, word), lp.register_writes_resets(band)
    loop_rows = [r.name for r in rows if r.figure.startswith("loop.")]
    try:
        own = tomllib.loads((root / wlt.CONFIG).read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as e:
        stop(f"configuration {wlt.CONFIG}: {e}")
    reset_rows = [s["name"] for s in own if str(s.get("figure", "")).startswith("loop.reset_")]
    return ("What the loop runs write (benches/loop.py, noiseless transistors with the logic "
            "co-simulated; one write a reference cycle from the logic's cycle 0, every "
            "register not named at its reset).  The step run, of the rows "
            f"{', '.join(loop_rows)}: " + writes_text(rm, lp, step, meaning)
            + ("; GAINACQ equal to GAIN, so the filter runs GAIN's tracking gains from its "
               "first update (no gear) and the flag rises one edge after the claim"
               if gear_off(rm, step) else "")
            + f"; at reset {at_reset_text(rm, step)}.  The run from the register resets, of the "
            f"project's row{'s' if len(reset_rows) != 1 else ''} {', '.join(reset_rows)} "
            "(signoff/asrota.toml): " + writes_text(rm, lp, resets, meaning) + "; at reset "
            + at_reset_text(rm, resets) + ": the filter starts at GAINACQ's acquisition gains "
            "and the flag waits for the gear's end.")


EXTRA = (
    ("dco", "f_min_ghz", "schematic", "lowest frequency of the gap-free range (GHz)"),
    ("dco", "f_max_ghz", "schematic", "highest frequency of the gap-free range (GHz)"),
    ("dco", "kfine_mhz", "schematic", "fine step at the lock point (MHz)"),
    ("dco", "kband_mhz", "schematic", "band step at the lock point (MHz)"),
    ("dco", "node_peak_v", "schematic", "highest node voltage (V)"),
    ("divider", "first_period_error_ps", "schematic", "first period after a change (ps)"),
    ("divider", "reset_min_phase_pct", "schematic", "shortest clk_fab phase through a reset (%)"),
    ("divider", "two_hot_cycles", "schematic", "cycles with two selects on"),
    ("divider", "torn_changes", "schematic", "changes with a period of neither ratio"),
    ("model", "dco_sigma_period_fs", "model (estimate from .noise)", "DCO period jitter (fs)"),
    ("model", "dco_l1mhz_dbc", "model (estimate from .noise)", "DCO phase noise at 1 MHz (dBc/Hz)"),
    ("model", "lock_band", "schematic", "lock band"),
    ("loop", "jitter_pp_ps", "schematic, noiseless", "deterministic jitter p-p (ps)"),
    ("loop", "reset_jitter_pp_ps", "schematic, noiseless",
     "deterministic jitter p-p, the run from the register resets (ps; det_jitter_resets)"),
    ("loop", "reset_lock_ns", "schematic", "lock flag after enable, the run from the register "
     "resets (ns)"),
)
# Figures of EXTRA that the benches print since the carried 2x run was made (the loop bench's run
# from the register resets): a carried sheet may lack them, and their carried 2x cells are then
# wlt.NOT_RUN; any other figure that a carried sheet lacks stops the script.
EXTRA_AFTER_2X = {("loop", "reset_jitter_pp_ps"), ("loop", "reset_lock_ns")}


def build(report1, report2, run_1x, run_2x, command, limits=wlt.LIMITS, pending=wlt.PENDING,
          circuits=CIRCUITS, root=ROOT, dco_2x=(), carry_2x=None, carry_sheet=None,
          stale=()) -> str:
    """dco_2x: run folders of the DCO bench at 2x made apart from the 2x report (`signoff sim
    ... -D wires=2 dco --corner C --out FOLDER`, as .ci/run makes them); their figures stand
    in the 2x columns of the DCO bench where the 2x report has no DCO log at that corner (with
    a carried 2x column: at every corner they are given for), and the document names them.
    carry_2x, carry_sheet: the wire-load table and the datasheet to carry the 2x columns from,
    in place of report2 and run_2x (both None then).  stale: rows whose bench changed since
    the 2x run."""
    import tomllib
    carry = carry_2x is not None
    if carry and (report2 is not None or run_2x is not None or carry_sheet is None):
        stop("a carried 2x column takes a wire-load table and a datasheet in place of the 2x "
             "report and its run's name")
    if not carry and (report2 is None or run_2x is None):
        stop("no 2x report or no name of its run: give both, or a table to carry the 2x "
             "columns from")
    corners, rows = wlt.load_limits(root / limits)
    rep1 = wlt.load_report(report1, rows)
    rep2 = wlt.load_carried(carry_2x, rows) if carry else wlt.load_report(report2, rows)
    wlt.check_loads(rep1, rep2)
    old = wlt.stale_rows(stale, rows, rep2)
    sheet = load_sheet(carry_sheet, corners, rows, rep2) if carry else None
    pend = wlt.load_pending(root / pending)
    corner_rows = tomllib.loads((root / limits).read_text())["corner"]
    by_row = {r.name: r for r in rows}
    power_corner = by_row["power"].corners[0]
    jitter_corner = by_row["jitter_rms"].corners[0]
    logs = {"1x": {}, "2x": {}}
    for load, rep in (("1x", rep1),) if carry else (("1x", rep1), ("2x", rep2)):
        folder = rep.path.parent
        for bench in sorted({b for b, *_ in EXTRA} | {"power", "flow", "logic"}):
            for c in corners:
                path = folder / "spec" / bench / c / "command.log"
                if path.is_file():
                    logs[load][(bench, c)] = printed(path.read_text(errors="replace"))
    extra_2x, fresh = [], set()
    if dco_2x:
        # the DCO bench's runs at 2x beside the 1x run (wire_loads_table.load_dco_2x, with its
        # checks): with a carried 2x column, the DCO rows' 2x figures and the DCO figures at
        # every corner they are given for; with a 2x report, the figures where its own DCO log
        # printed no node voltage
        try:
            runs = wlt.load_dco_2x(dco_2x, rows if carry else [], corners)
        except wlt.TableError as e:
            stop(str(e))
        if carry:
            wlt.apply_dco_2x(rep2, runs, rows)
        for c, path in runs.paths.items():
            old_fig = logs["2x"].get(("dco", c))
            if carry:
                logs["2x"][("dco", c)] = runs.figures[c]
                fresh.add(c)
            elif old_fig is None or old_fig.get("node_peak_v") is None:
                logs["2x"][("dco", c)] = {**(old_fig or {}), **runs.figures[c]}
            else:
                continue
            extra_2x.append(f"{c}: {path}")
    p1 = logs["1x"].get(("power", power_corner))
    m1 = logs["1x"].get(("model", power_corner))
    if p1 is None or m1 is None:
        stop(f"the 1x run has no power or model bench log at {power_corner}")
    sigma_fs, total = m1.get("dco_sigma_period_fs"), p1.get("total_mw")
    if sigma_fs is None or total is None:
        fom, why = None, (f"the 1x run printed dco_sigma_period_fs {sigma_fs!r} and total_mw "
                          f"{total!r}")
    else:
        fom, why = (sigma_fs / 1e3, total, fom_j(sigma_fs / 1e3, F_OUT_MHZ, total)), ""
    flow = next((v for (b, _), v in logs["1x"].items() if b == "flow"), None)
    logic = next((v for (b, _), v in logs["1x"].items() if b == "logic"), None)
    latency = []
    for c in corners:
        lat, where = latency_ns(bench_log(rep1.path.parent, "divider", c))
        latency.append((c, lat, where))
    rm = register_map()
    ports = rtl_ports(root / RTL_TOP)
    ctx = {"command": command, "run_1x": run_1x, "run_2x": run_2x, "corner_rows": corner_rows,
           "ports": ports, "extra": EXTRA, "power_corner": power_corner,
           "jitter_corner": jitter_corner,
           "logic_area_um2": None if flow is None else flow.get("cell_area_um2"),
           "fom": fom, "fom_why": why, "sequence": sequence_text(root / SEQUENCER),
           "standby": standby_text(root / SEQUENCER),
           "wake_run": wake_run(root / WAKE_RUN),
           "logic_lock": None if logic is None else logic.get("lock_us"),
           "logic_fig": logic,
           "model_lock": [(c, (logs["1x"].get(("model", c)) or {}).get("lock_us"))
                          for c in corners],
           "fc_hold": rm.FC_HOLD, "latency": latency, "extra_2x": extra_2x,
           "sheet": sheet, "stale": old, "fresh_dco": fresh,
           "carried_table": wlt.shown(carry_2x) if carry else None,
           "carried_sheet": wlt.shown(carry_sheet) if carry else None,
           "plots": sorted(p.name for p in (root / PLOTS).glob("*.png")),
           "fine_units": fine_units(ports),
           "loop_writes": loop_writes_text(rows, root)}
    area = area_estimate(read_subckts(root / circuits))
    return render(corners, rows, rep1, rep2, pend, logs, area, ctx)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("report_1x", type=Path)
    ap.add_argument("report_2x", type=Path, nargs="?")
    ap.add_argument("--run-1x", required=True, help="which run the 1x report is")
    ap.add_argument("--run-2x", help="which run the 2x report is (not with --carry-2x)")
    ap.add_argument("--carry-2x", type=Path, metavar="TABLE",
                    help="carry the 2x columns from this wire-load table (the committed "
                         "docs/wire_loads.md) instead of REPORT_2X")
    ap.add_argument("--carry-sheet", type=Path, metavar="DATASHEET",
                    help=f"with --carry-2x: the datasheet to carry the other 2x figures and the "
                         f"2x run's line from (default {OUT})")
    ap.add_argument("--stale-2x", action="append", default=[], metavar="ROW[,ROW]",
                    help="rows whose bench changed since the 2x run")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--readme", type=Path,
                    help="also write the rows' table into this README between its markers")
    ap.add_argument("--dco-2x", type=Path, action="append", default=[],
                    help="a run folder of the DCO bench at 2x (repeatable)")
    args = ap.parse_args(argv)
    carry = args.carry_2x is not None
    if carry and (args.report_2x is not None or args.run_2x is not None):
        ap.error("--carry-2x takes the place of REPORT_2X and --run-2x: the 2x run is named "
                 "as the carried datasheet names it")
    if not carry and (args.report_2x is None or args.run_2x is None):
        ap.error("give REPORT_2X and --run-2x, or --carry-2x")
    if args.carry_sheet is not None and not carry:
        ap.error("--carry-sheet goes with --carry-2x")
    stale = wlt.row_list(args.stale_2x)
    if carry:
        sheet = args.carry_sheet or ROOT / OUT
        command = (f"python3 benches/datasheet.py REPORT_1X --carry-2x {wlt.shown(args.carry_2x)} "
                   f"--carry-sheet {wlt.shown(sheet)} --run-1x ...")
    else:
        sheet = None
        command = "python3 benches/datasheet.py REPORT_1X REPORT_2X --run-1x ... --run-2x ..."
    if stale:
        command += f" --stale-2x {','.join(stale)}"
    if args.dco_2x:
        command += " --dco-2x ..."
    try:
        text = build(args.report_1x, args.report_2x, args.run_1x, args.run_2x, command,
                     dco_2x=args.dco_2x, carry_2x=args.carry_2x, carry_sheet=sheet, stale=stale)
        readme = None
        if args.readme is not None:
            readme = write_readme(args.readme, rows_table(text))
    except (SheetError, wlt.TableError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    out = args.out if args.out.is_absolute() else ROOT / args.out
    out.write_text(text)
    print(f"wrote {wlt.shown(out)}")
    if readme is not None:
        args.readme.write_text(readme)
        print(f"wrote the rows' table into {wlt.shown(args.readme)}")
    return 0


def rows_table(text: str) -> list:
    """The rows' table of a datasheet's text: its header to the line before the first blank."""
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.startswith("| row | source | limit |")),
                 None)
    if start is None:
        stop("the datasheet has no rows' table")
    end = next((i for i in range(start, len(lines)) if not lines[i].strip()), len(lines))
    return lines[start:end]


if __name__ == "__main__":
    sys.exit(main())
