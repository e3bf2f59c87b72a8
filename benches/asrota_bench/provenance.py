"""Which files a committed block table (tests/cases/blocks_<corner>.json) came from, and
whether they are still the same.

A block table is the model bench's block measurement at one corner (benches/model.py
--write-case): ngspice runs of the circuits in circuits/ (the leaf cells and the levels above
that the decks include), built and measured by the bench scripts, at the corner of the locked
corner table.  The table records the SHA-256 of each of those files (a circuit's netlist lines, its comments
dropped; the other files whole) and one digest over all of them (sources()); tests/test_block_tables.py recomputes them from the files of the checkout
and fails when a circuit or a bench script has changed under a table (the table must then be
written again).  The kit's model files lie outside the project and are not in the digest.

  table_sources()      the project files a block table comes from, relative to the root
  sources(root)        {"files": {name: sha256}, "sha256": digest over them, "note": ...}
  stale(record, root)  the names whose hash differs from the record's (missing files too),
                       and those in the record or in table_sources() but not in both
"""
from __future__ import annotations

import hashlib
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[2]

# the bench scripts that build the block decks and measure them (benches/model.py's block
# runs: benches/asrota_bench/blocks.py with the runner, the measurements, the supply runs'
# header and measure, and the wire loads)
BENCH_SCRIPTS = ("benches/model.py", "benches/asrota_bench/blocks.py",
                 "benches/asrota_bench/spice.py", "benches/asrota_bench/measure.py",
                 "benches/asrota_bench/supply.py", "benches/asrota_bench/wire_loads.py")
# the corner table (supply, temperature, scales of the corner)
CORNER_TABLE = "signoff/asrota.limits.toml"


class ProvenanceError(ValueError):
    """A record that is missing or garbled."""


def table_sources() -> list[str]:
    """The project files a block table comes from: every circuit the block decks read (the
    leaf cells and the levels above them, spice.LEAF_CELLS and spice.PARENTS), the bench
    scripts and the corner table, relative to the project root, sorted."""
    cells = [f"circuits/{c}.sp" for c in (*spice.LEAF_CELLS, *spice.PARENTS)]
    return sorted({*cells, *BENCH_SCRIPTS, CORNER_TABLE})


def file_sha256(path: Path) -> str:
    """SHA-256 of a source as the block runs read it: a circuit (*.sp) by its netlist lines
    alone (comment lines, which start with '*', and blank lines dropped, trailing blanks
    stripped), so that a header's wording does not stale a table while any change to an
    element, a size or a connection does; every other file byte for byte."""
    path = Path(path)
    if path.suffix == ".sp":
        lines = [ln.rstrip() for ln in path.read_text().splitlines()]
        text = "\n".join(ln for ln in lines if ln.strip() and not ln.lstrip().startswith("*"))
        return hashlib.sha256(("netlist\n" + text + "\n").encode()).hexdigest()
    return hashlib.sha256(path.read_bytes()).hexdigest()


def combined(files: dict[str, str]) -> str:
    """One digest over the named files' hashes: SHA-256 of the lines "NAME HASH\\n", sorted by
    name (a renamed file changes it as a changed one does)."""
    text = "".join(f"{name} {files[name]}\n" for name in sorted(files))
    return hashlib.sha256(text.encode()).hexdigest()


def sources(root: Path = ROOT) -> dict:
    """The record a block table carries: each source file's SHA-256 and the digest over them.
    A missing source file raises ProvenanceError (a table can't come from a file that isn't
    there)."""
    root = Path(root)
    files = {}
    for name in table_sources():
        path = root / name
        if not path.is_file():
            raise ProvenanceError(f"{name} is missing")
        files[name] = file_sha256(path)
    return {"files": files, "sha256": combined(files),
            "note": "SHA-256 of each file the block runs came from (circuits by their netlist "
                    "lines, comments dropped; bench scripts and corner table byte for byte) "
                    "and one over the lines 'NAME HASH' sorted by name; the kit's model "
                    "files are not in it"}


def stale(record, root: Path = ROOT) -> list[str]:
    """The source names that no longer match the record: changed or missing files, and names
    in the record or in table_sources() but not in both.  A garbled record raises
    ProvenanceError."""
    if not isinstance(record, dict) or not isinstance(record.get("files"), dict) \
            or not isinstance(record.get("sha256"), str):
        raise ProvenanceError("the table records no source digest (sources: files, sha256)")
    files = record["files"]
    if combined(files) != record["sha256"]:
        raise ProvenanceError("the table's source digest does not match its own file hashes")
    want = table_sources()
    root = Path(root)
    out = set(files) ^ set(want)             # a source added or dropped since the table
    for name in set(files) & set(want):
        path = root / name
        if not path.is_file() or file_sha256(path) != files[name]:
            out.add(name)
    return sorted(out)
