"""Writes the files that the register map's one table (model/register_map.py) generates.

    python3 -m model.gen_registers            write them (`make registers`)
    python3 -m model.gen_registers --check    exit 1 when a committed file differs from what
                                              the table gives (`make registers-check`)
    python3 -m model.gen_registers --out DIR  write them under DIR instead of the project

The outputs (paths relative to the project's root):
  docs/register_map.md       the register map: model/register_map_notes.md with its @@NAME@@
                             places filled (register, reset, state and ratio tables, FC_HOLD)
  firmware/asrota_regs.h     the C99 header of the bring-up code: addresses, resets, field
                             positions and masks, the state codes, FC_HOLD, WAKE_CLAIMS and
                             the ratio table
  model/register_decode.py   the logic twin's address decode and field positions

Each output's first lines say that it is generated, by which command, and that it is not to be
edited by hand.  --table PATH and --notes PATH read another table or source text (the tests
use them on copies); a missing or garbled input, an unfilled or unknown @@NAME@@ place, or a
name that two C macros would share makes the generator exit non-zero and write nothing.
"""
from __future__ import annotations

import argparse
import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "model" / "register_map.py"
NOTES = ROOT / "model" / "register_map_notes.md"
COMMAND = "make registers (python3 -m model.gen_registers)"
OUTPUTS = ("docs/register_map.md", "firmware/asrota_regs.h", "model/register_decode.py")
F_DCO_MHZ = 4000.0       # the frequency plan's DCO frequency, for the ratio table's f_fab
T_REF_NS = 4.0           # the 250 MHz reference's period


class TableError(Exception):
    """A table or source text the generator cannot use."""


def load_table(path: Path | str | None = None):
    """The table module: model/register_map.py, or a copy of it at `path` (loaded by its path,
    under a name of its own, so that the project's table is not replaced)."""
    path = Path(path) if path is not None else TABLE
    if not path.is_file():
        raise TableError(f"register table {path} is missing")
    name = f"asrota_register_table_{abs(hash(str(path.resolve())))}"
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod               # its dataclasses look their module up there
    try:
        spec.loader.exec_module(mod)
    except Exception as exc:              # a garbled table: any error while it loads
        del sys.modules[name]
        raise TableError(f"register table {path} does not load: {exc!r}") from exc
    for attr in ("REGISTERS", "STATES", "RATIOS", "FC_HOLD", "FC_RESET", "WAKE_CLAIMS",
                 "fc_fields"):
        if not hasattr(mod, attr):
            raise TableError(f"register table {path} has no {attr}")
    return mod


# ---- names --------------------------------------------------------------------------------
def c_names(rm) -> dict[str, str]:
    """Every macro of the header with its value (text), in order; two of one name fail."""
    out: dict[str, str] = {}

    def put(name, value):
        if name in out:
            raise TableError(f"two C macros named {name}")
        out[name] = value

    for r in rm.REGISTERS:
        reg = r.name.upper()
        put(f"ASROTA_{reg}_ADDR", f"0x{r.addr:X}u")
        put(f"ASROTA_{reg}_RESET", f"0x{r.reset:04X}u")
        for f in r.fields:
            fld = f"ASROTA_{reg}_{f.name.upper()}"
            put(f"{fld}_LSB", f"{f.lsb}")
            put(f"{fld}_WIDTH", f"{f.width}")
            put(f"{fld}_MASK", f"0x{f.mask:04X}u")
    for st in rm.STATES:
        put(f"ASROTA_STATE_{st.name.upper()}", f"{st.code}")
    put("ASROTA_FC_HOLD", f"{rm.FC_HOLD}")
    put("ASROTA_FC_RESET", f"0x{rm.FC_RESET:02X}u")
    put("ASROTA_WAKE_CLAIMS", f"{rm.WAKE_CLAIMS}")
    put("ASROTA_RATIO_COUNT", f"{len(rm.RATIOS)}")
    put("ASROTA_RATIO_TABLE", "")
    return out


def _bits(f) -> str:
    hi = f.lsb + f.width - 1
    return f"[{f.lsb}]" if f.width == 1 else f"[{hi}:{f.lsb}]"


def _access(r) -> str:
    kinds = {f.access for f in r.fields}
    parts = []
    if kinds & {"rw", "w1p"}:
        parts.append("rw")
    if "r" in kinds:
        parts.append("r")
    if "w1c" in kinds:
        parts.append("w1c")
    if "olw" in kinds:
        parts.append("r, w (open loop)")
    return ", ".join(parts)


# ---- the C header -------------------------------------------------------------------------
def render_header(rm) -> str:
    names = c_names(rm)                  # the collision check
    w = max(len(n) for n in names) + 1
    L = ["/* asrota_regs.h: Asrota's register map for the C bring-up code.",
         " *",
         f" * Generated by {COMMAND} from model/register_map.py:",
         " * do not edit by hand; change the table and run the command again.",
         " *",
         " * The logic's register port: 16 addresses of 16 bits (reg_addr[3:0], reg_wdata[15:0],",
         " * reg_we, reg_rdata[15:0]); the register map document gives each field's meaning.",
         " * Per register ASROTA_<REG>_ADDR and ASROTA_<REG>_RESET (reg_rdata after reset); per",
         " * field ASROTA_<REG>_<FIELD>_LSB, _WIDTH and _MASK (the mask in place).  Access: rw",
         " * read and write, r read only, w1c write 1 to clear, w1p write 1 (a pulse, reads 0),",
         " * olw written in open-loop mode only (reads the value in use).",
         " */",
         "#ifndef ASROTA_REGS_H",
         "#define ASROTA_REGS_H",
         ""]

    def d(name):
        L.append(f"#define {name:<{w}}{names[name]}".rstrip())

    for r in rm.REGISTERS:
        reg = r.name.upper()
        L.append(f"/* 0x{r.addr:X} {r.name} ({_access(r)}) */")
        d(f"ASROTA_{reg}_ADDR")
        d(f"ASROTA_{reg}_RESET")
        for f in r.fields:
            L.append(f"/* {r.name}.{f.name} {_bits(f)} {f.access}, reset {f.reset} */")
            for part in ("LSB", "WIDTH", "MASK"):
                d(f"ASROTA_{reg}_{f.name.upper()}_{part}")
        L.append("")
    L.append("/* STATUS.state: the sequencer's state codes */")
    for st in rm.STATES:
        d(f"ASROTA_STATE_{st.name.upper()}")
    L += ["",
          "/* fc to the phase divider: reference cycles fc and fc_req hold after a toggle, and",
          " * RATIO.fc's reset (ratio 3) */"]
    d("ASROTA_FC_HOLD")
    d("ASROTA_FC_RESET")
    L += ["",
          "/* standby: claim windows (LOCKCLAIM.W) a wake has to claim lock in before it falls",
          " * back to a band search (STATUS.fallback) */"]
    d("ASROTA_WAKE_CLAIMS")
    L += ["",
          "/* The fabric-clock ratios, ascending: {T_fab / T_dco in eighths, fc code} */"]
    d("ASROTA_RATIO_COUNT")
    rows = [f"{{{r8}, 0x{fc:02X}u}}" for r8, fc in rm.RATIOS]
    L.append("#define ASROTA_RATIO_TABLE { \\")
    for i in range(0, len(rows), 6):
        chunk = ", ".join(rows[i:i + 6])
        tail = "," if i + 6 < len(rows) else ""
        L.append(f"    {chunk}{tail} \\")
    L.append("}")
    L += ["", "#endif /* ASROTA_REGS_H */", ""]
    return "\n".join(L)


# ---- the twin's decode --------------------------------------------------------------------
def render_decode(rm) -> str:
    L = ['"""Asrota\'s register decode for the logic twin (model/logic_twin.py).',
         "",
         f"Generated by {COMMAND} from model/register_map.py:",
         "do not edit by hand; change the table and run the command again.",
         "",
         "A_<REG>: the register's address; <REG>_<FIELD>_LSB, _WIDTH and _MASK (in place);",
         "FIELDS: each register's fields (name, lsb, width, access, reset); S_<NAME>: the",
         "sequencer's state codes; FC_HOLD and FC_RESET of the fc handshake; WAKE_CLAIMS of",
         "the standby's wake.",
         '"""', ""]
    L.append("# register addresses")
    for r in rm.REGISTERS:
        L.append(f"A_{r.name.upper()} = 0x{r.addr:X}")
    L += ["", "# field positions"]
    for r in rm.REGISTERS:
        for f in r.fields:
            n = f"{r.name.upper()}_{f.name.upper()}"
            L.append(f"{n}_LSB, {n}_WIDTH, {n}_MASK = {f.lsb}, {f.width}, 0x{f.mask:04X}")
    L += ["", "# name -> address; address -> name; reset of each register (reg_rdata)"]
    L.append("ADDR = {")
    L += [f'    "{r.name}": 0x{r.addr:X},' for r in rm.REGISTERS]
    L.append("}")
    L.append("NAME = {v: k for k, v in ADDR.items()}")
    L.append("RESET = {")
    for r in rm.REGISTERS:
        L.append(f'    "{r.name}": 0x{r.reset:04X},')
    L.append("}")
    L += ["", "# each register's fields: (name, lsb, width, access, reset)", "FIELDS = {"]
    for r in rm.REGISTERS:
        L.append(f'    "{r.name}": (')
        L += [f'        ("{f.name}", {f.lsb}, {f.width}, "{f.access}", {f.reset}),'
              for f in r.fields]
        L.append("    ),")
    L.append("}")
    L += ["", "# the sequencer's states (STATUS.state)"]
    for st in rm.STATES:
        L.append(f"S_{st.name.upper()} = {st.code}")
    L += ["", "# fc handshake", f"FC_HOLD = {rm.FC_HOLD}", f"FC_RESET = 0x{rm.FC_RESET:02X}",
          "", "# standby: claim windows a wake has to claim lock in",
          f"WAKE_CLAIMS = {rm.WAKE_CLAIMS}", ""]
    return "\n".join(L)


# ---- the document -------------------------------------------------------------------------
def register_table(rm) -> str:
    L = ["| addr | name | access | bits | reset | meaning |", "|---|---|---|---|---|---|"]
    for r in rm.REGISTERS:
        for i, f in enumerate(r.fields):
            head = f"| 0x{r.addr:X} | {r.name} | {_access(r)} |" if i == 0 else "| | | |"
            reset = f.reset_doc or f"{f.reset}"
            if not f.doc:
                raise TableError(f"{r.name}.{f.name} has no meaning")
            L.append(f"{head} {_bits(f)} {f.name} | {reset} | {f.doc} |")
    return "\n".join(L)


def reset_table(rm) -> str:
    L = ["| register | reset |", "|---|---|"]
    L += [f"| {r.name} | 0x{r.reset:04X} |" for r in rm.REGISTERS]
    return "\n".join(L)


def state_table(rm) -> str:
    L = ["| code | state | RTL | header | meaning |", "|---|---|---|---|---|"]
    for st in sorted(rm.STATES, key=lambda s: s.code):
        L.append(f"| {st.code} | {st.name} | S_{st.name.upper()} | "
                 f"ASROTA_STATE_{st.name.upper()} | {st.doc} |")
    return "\n".join(L)


def ratio_markdown(rm) -> str:
    """The ratio table's Markdown rows (between the ratio-table markers)."""
    L = ["| ratio (T_fab / T_dco) | f_fab at 4.0 GHz (MHz) | fc | Nsync | N23 | nsw | nstep |",
         "|---|---|---|---|---|---|---|"]
    for r8, fc in rm.RATIOS:
        nsync, n23, nsw, nstep = rm.fc_fields(fc)
        ratio = r8 / 8
        L.append(f"| {ratio:g} | {F_DCO_MHZ / ratio:.1f} | 0x{fc:02X} | {nsync} | {n23} | "
                 f"{nsw} | {nstep} |")
    return "\n".join(L) + "\n"


def render_doc(rm, notes: str) -> str:
    # the source text's leading comment is for its editors only
    notes = re.sub(r"\A<!--.*?-->\n", "", notes, flags=re.S)
    invalid = [fc for fc in range(64) if not rm.fc_valid(fc)]
    places = {
        "REGISTER_TABLE": register_table(rm),
        "RESET_TABLE": reset_table(rm),
        "STATE_TABLE": state_table(rm),
        "RATIO_TABLE": ("<!-- ratio-table start: generated by model/gen_registers.py -->\n"
                        + ratio_markdown(rm) + "<!-- ratio-table end -->"),
        "FC_HOLD": f"{rm.FC_HOLD}",
        "FC_HOLD_NS": f"{rm.FC_HOLD * T_REF_NS:g}",
        "FC_RESET": f"0x{rm.FC_RESET:02X}",
        "WAKE_CLAIMS": f"{rm.WAKE_CLAIMS}",
        "INVALID_FC": ", ".join(f"0x{fc:02X}" for fc in invalid),
    }
    found = set(re.findall(r"@@([A-Z_]+)@@", notes))
    if found - places.keys():
        raise TableError(f"unknown places in the source text: {sorted(found - places.keys())}")
    for once in ("REGISTER_TABLE", "RESET_TABLE", "STATE_TABLE", "RATIO_TABLE"):
        if len(re.findall(f"@@{once}@@", notes)) != 1:
            raise TableError(f"the source text must hold @@{once}@@ once")
    body = re.sub(r"@@([A-Z_]+)@@", lambda m: places[m.group(1)], notes)
    head = (f"<!-- Generated by {COMMAND}\n"
            "from model/register_map.py and model/register_map_notes.md: do not edit by hand;\n"
            "change the table or the source text and run the command again. -->\n")
    return head + body


# ---- driver -------------------------------------------------------------------------------
def render_all(table: Path | str | None = None, notes: Path | str | None = None) -> dict:
    """{relative path: text} of every output."""
    rm = load_table(table)
    notes = Path(notes) if notes is not None else NOTES
    if not notes.is_file():
        raise TableError(f"source text {notes} is missing")
    return {"docs/register_map.md": render_doc(rm, notes.read_text()),
            "firmware/asrota_regs.h": render_header(rm),
            "model/register_decode.py": render_decode(rm)}


def stale(outputs: dict, root: Path) -> list[str]:
    """The outputs whose file under root is missing or differs."""
    bad = []
    for rel, text in outputs.items():
        p = root / rel
        if not p.is_file() or p.read_text() != text:
            bad.append(rel)
    return bad


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="compare, write nothing")
    ap.add_argument("--out", type=Path, default=ROOT, help="root to write under")
    ap.add_argument("--table", type=Path, default=None, help="the table (model/register_map.py)")
    ap.add_argument("--notes", type=Path, default=None,
                    help="the document's source text (model/register_map_notes.md)")
    a = ap.parse_args(argv)
    try:
        outputs = render_all(a.table, a.notes)
    except TableError as exc:
        print(f"gen_registers: {exc}", file=sys.stderr)
        return 2
    if a.check:
        bad = stale(outputs, a.out)
        for rel in bad:
            print(f"gen_registers: {rel} is not what the table gives (run make registers)")
        if not bad:
            print(f"gen_registers: {len(outputs)} generated files agree with the table")
        return 1 if bad else 0
    for rel, text in outputs.items():
        p = a.out / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        print(f"gen_registers: wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
