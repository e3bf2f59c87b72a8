#!/usr/bin/env python3
"""The wire-load table: every specification row at every corner with the estimated wire loads
(1x) and with every wire load doubled (2x), written to docs/wire_loads.md.

    python3 benches/wire_loads_table.py [REPORT_1X [REPORT_2X]] [--out docs/wire_loads.md]
    python3 benches/wire_loads_table.py [REPORT_1X] --carry-2x docs/wire_loads.md
                                        [--stale-2x ROW[,ROW]] [--dco-2x FOLDER ...]
    python3 benches/wire_loads_table.py ... --readme-column     also prints the 2x column that
                                                                the README's results table takes

The specification reruns every corner with every wire load doubled and asks for a table of
how each row moves; on this kit nothing analog is drawn, so the doubled loads are the layout
step.  The two runs are the sign-off configuration's two variants:

    signoff run signoff/asrota.toml                  -> build/signoff/asrota-w1/report.json
    signoff run signoff/asrota.toml -D wires=2       -> build/signoff/asrota-w2/report.json

REPORT_1X and REPORT_2X default to those two files; each may be given as a report.json or as
the run folder that holds it.  Read from each run:
- report.json: the report's name (asrota-w1, asrota-w2: pending keys narrowed to a variant
  apply to that report alone), its format version, verdict and spec figures, and its date
  and commit where it has such fields (signoff's format 1.4 has none: the file's time is
  given instead, and says so);
- spec/values.csv beside it (row, where, value, unit, netlist): each row's figure at each
  corner.  Every spec figure of report.json must be one of its row's values there, so a
  values file of another run is caught.
Read from the project: the rows, limits, units and corners from signoff/asrota.limits.toml
(tomllib), the pending reasons from signoff/pending, and the hand-written section "Why each
figure moves" from docs/wire_loads_notes.md, carried over whole so the generated file never
loses it.

--carry-2x TABLE takes the 2x column from a wire-load table this script wrote before (the
committed docs/wire_loads.md) instead of a 2x report, when the 2x run is not run again: every
2x figure and its netlist are copied unchanged, and the 2x run's line of the table's header is
copied word for word, so the run keeps the name the table gave it; the document says that the
2x column was carried over, not run again.  The table must hold every row of the limits file
at each of its corners, with the limits file's figure and limit; a table that lacks one, or
that can't be read, stops the script.  --stale-2x ROW[,ROW] names rows whose bench changed
since the 2x run (with a report or with a carried table): their 2x figure is printed with the
note "2x from the earlier bench, not comparable" and no change or margin is computed for them.
A row so marked in a carried table stays marked.

--dco-2x FOLDER (with --carry-2x, repeatable) is a run folder of the DCO bench at doubled wire
loads made beside the 1x run (`signoff sim signoff/asrota.toml -D wires=2 dco --corner C --out
FOLDER`, as .ci/run makes one a corner): the DCO bench's rows (the rows whose figure is dco.*)
take their 2x figure at that corner from its command.log, not from the carried table, since the
carried 2x run may be of another DCO cell.  Their netlist cell names the DCO bench at 2x beside
the 1x run (FRESH_NOTE), and their change and margin are computed (the two columns are of the
same commit).  A later carry does not carry such a figure as the 2x run's: at a corner that the
later run's --dco-2x does not give, the row reads "not run" and the document says why.  A
folder with no DCO log, a log that is not of doubled wire loads, a second log at a corner, a
corner the limits do not name, or a log that lacks a row's figure line stops the script.

A row or corner that a run has no value for reads "not run", never a number.  A missing or
garbled report, values file, limits file, pending file or notes file stops the script with
a message and exit status 1; nothing is written then.

What this script does not do: it runs no simulation and judges nothing for the sign-off.
Its met/missed per corner is the value against the row's limit, for the table; the verdict
is the report's own and is quoted as such."""
from __future__ import annotations

import argparse
import csv
import datetime
import fnmatch
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT_1X = Path("build/signoff/asrota-w1/report.json")
REPORT_2X = Path("build/signoff/asrota-w2/report.json")
LIMITS = Path("signoff/asrota.limits.toml")
PENDING = Path("signoff/pending")
# the project's configuration: its own [[spec]] rows (the divider bench's own figures) add to
# the specification's in signoff's report; this table is of the specification's rows, so the
# project's own are passed over by name (own_rows), and any other name not in the limits stops
CONFIG = Path("signoff/asrota.toml")
NOTES = Path("docs/wire_loads_notes.md")
OUT = Path("docs/wire_loads.md")
VALUES = Path("spec/values.csv")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# top-level report fields that date a run or name its commit, if a report has them
DATE_KEYS = ("date", "started", "finished", "time")
COMMIT_KEYS = ("commit", "git_commit", "revision")
NOTES_TITLE = "Why each figure moves"
NOT_RUN = "not run"
DASH = "-"
TITLE = "# Wire loads doubled: how each row moves"
TABLE_HEADER = ("| row | figure | corner | limit | 1x | 2x | change | change, share of 1x | "
                "margin at 2x | margin, share of limit | state 1x | state 2x | netlist |")
TABLE_RULE = "|" + "---|" * 13
RUN_1X = "1x (the estimated wire loads)"
RUN_2X = "2x (every wire load doubled)"
STALE_NOTE = "2x from the earlier bench, not comparable"
NOT_COMPARABLE = "not comparable"
VARIANT = re.compile(r"-w(\d+)$")


class TableError(Exception):
    """An input that can't be read: the script stops and writes nothing."""


def stop(text: str):
    raise TableError(text)


def shown(path: Path) -> str:
    """A path as the doc may print it: relative to the project, never a machine path."""
    p = Path(path)
    try:
        return p.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        pass
    if not p.is_absolute():
        return p.as_posix()
    return "(outside the project)/" + "/".join(p.parts[1:][-3:])


def project_path(path: Path) -> Path:
    """Defaults are the project's paths; a path given on the command line is the caller's."""
    return path if path.is_absolute() else ROOT / path


# ---------------------------------------------------------------- limits

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    corners: list
    about: str
    stretch: bool
    min: float | None = None
    max: float | None = None

    def limit_text(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.min is not None:
            parts.append(f"at least {num(self.min)}{unit}")
        if self.max is not None:
            parts.append(f"at most {num(self.max)}{unit}")
        text = " and ".join(parts) if parts else "no limit" + (f" ({self.unit})" if self.unit else "")
        return text + (" (stretch)" if self.stretch else "")


def load_limits(path: Path):
    """(corner names in the file's order, rows in the file's order)."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        stop(f"no limits file {shown(path)}")
    except tomllib.TOMLDecodeError as e:
        stop(f"limits file {shown(path)} is not TOML: {e}")
    corners = [c.get("name") for c in data.get("corner", [])]
    if not corners or not all(isinstance(c, str) for c in corners):
        stop(f"limits file {shown(path)} has no [[corner]] with a name")
    rows = []
    for spec in data.get("spec", []):
        try:
            name, figure = spec["name"], spec["figure"]
        except KeyError as e:
            stop(f"limits file {shown(path)}: a [[spec]] row has no {e.args[0]}")
        row_corners = spec.get("corners", corners)
        unknown = [c for c in row_corners if c not in corners]
        if unknown:
            stop(f"limits file {shown(path)}: row {name} names unknown corners {unknown}")
        bounds = {}
        for key in ("min", "max"):
            if key in spec:
                if isinstance(spec[key], bool) or not isinstance(spec[key], (int, float)):
                    stop(f"limits file {shown(path)}: row {name}'s {key} is not a number")
                bounds[key] = float(spec[key])
        rows.append(Row(name=name, figure=figure, unit=spec.get("unit", ""),
                        corners=list(row_corners), about=spec.get("about", ""),
                        stretch=bool(spec.get("stretch", False)), **bounds))
    if not rows:
        stop(f"limits file {shown(path)} has no [[spec]] row")
    names = [r.name for r in rows]
    if len(set(names)) != len(names):
        stop(f"limits file {shown(path)} names a row twice")
    return corners, rows


# ---------------------------------------------------------------- reports

@dataclass
class Report:
    path: Path
    name: str
    version: str
    verdict: str
    dated: list            # (field, value) of the report's own date and commit fields
    written: str           # the file's time, UTC
    inputs: dict
    values: dict = field(default_factory=dict)   # (row, corner) -> (value, netlist)
    logged: dict = field(default_factory=dict)   # (row, corner) -> (value, note), bench logs
    carried: str = ""      # a carried 2x column: the run's line, word for word, of its table
    stale: set = field(default_factory=set)      # rows marked stale in the carried table
    # (row, corner) -> the DCO bench run at 2x beside the 1x run that gave the 2x figure
    fresh: dict = field(default_factory=dict)
    # (row, corner) -> value: a carried table's 2x figures that were of such a DCO run of an
    # earlier 1x run (FRESH_NOTE), not of the carried 2x run: not carried as its figures
    fresh_old: dict = field(default_factory=dict)


def report_file(arg: Path) -> Path:
    return arg / "report.json" if arg.is_dir() else arg


def own_rows(config: Path = CONFIG) -> set:
    """The names of the project configuration's own [[spec]] rows (not the specification's)."""
    path = project_path(config)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        stop(f"no configuration {shown(path)}")
    except tomllib.TOMLDecodeError as e:
        stop(f"configuration {shown(path)} is not TOML: {e}")
    names = set()
    for spec in data.get("spec", []):
        if not isinstance(spec, dict) or not isinstance(spec.get("name"), str):
            stop(f"configuration {shown(path)}: a [[spec]] row has no name")
        names.add(spec["name"])
    return names


def load_report(arg: Path, rows: list, own: set | None = None) -> Report:
    path = report_file(Path(arg))
    label = shown(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        stop(f"no report {label}: run the sign-off variant first, or give the report's path")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        stop(f"report {label} is not JSON: {e}")
    if not isinstance(data, dict):
        stop(f"report {label} is not a JSON object")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(data.get(key), kind):
            stop(f"report {label} has no {key} of type {kind.__name__}")
    spec = data["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        stop(f"report {label} has no spec check with items")
    dated = [(k, str(data[k])) for k in DATE_KEYS + COMMIT_KEYS
             if isinstance(data.get(k), (str, int, float)) and not isinstance(data.get(k), bool)]
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    inputs = data.get("inputs", {})
    if not isinstance(inputs, dict):
        stop(f"report {label}: inputs is not an object")
    rep = Report(path=path, name=data["name"], version=str(data.get("version", "unknown")),
                 verdict=data["verdict"], dated=dated,
                 written=written.strftime("%Y-%m-%d %H:%M UTC"), inputs=inputs)
    own = own_rows() if own is None else own
    clash = own & {r.name for r in rows}
    if clash:
        stop(f"the configuration's own rows {sorted(clash)} are also rows of the limits file")
    rep.values = load_values(path.parent / VALUES, rows, own)
    figures = data["figures"]
    rep.logged = load_logged(path.parent, rows, rep.values)
    by_name = {r.name: r for r in rows}
    for key, value in figures.items():
        if not key.startswith("spec."):
            continue
        row = key[len("spec."):]
        if row in own:
            continue
        if row not in by_name:
            stop(f"report {label}: figure {key} is no row of the limits file")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            stop(f"report {label}: figure {key} is not a finite number: {value!r}")
        seen = [v for (r, _), (v, _) in rep.values.items() if r == row]
        if not any(math.isclose(value, v, rel_tol=1e-5, abs_tol=1e-12) for v in seen):
            stop(f"report {label}: figure {key} = {value} is none of the row's values in "
                 f"{shown(path.parent / VALUES)} ({seen or 'none'}): the values file is not this run's")
    for (row, _) in rep.values:
        if f"spec.{row}" not in figures:
            stop(f"report {label} has no figure spec.{row}, which {shown(path.parent / VALUES)} "
                 "holds: the values file is not this run's")
    return rep


def load_values(path: Path, rows: list, own: set = frozenset()) -> dict:
    label = shown(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        stop(f"no values file {label} beside the report: the run left no per-corner figures")
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        stop(f"values file {label}: header {header} is not {','.join(VALUES_HEADER)}")
    by_name = {r.name: r for r in rows}
    values = {}
    for n, line in enumerate(reader, start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            stop(f"values file {label} line {n}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = line
        if row in own:
            continue
        if row not in by_name:
            stop(f"values file {label} line {n}: {row!r} is no row of the limits file")
        if where not in by_name[row].corners:
            stop(f"values file {label} line {n}: {where!r} is no corner of row {row}")
        if (row, where) in values:
            stop(f"values file {label} line {n}: {row} at {where} a second time")
        if unit != by_name[row].unit:
            stop(f"values file {label} line {n}: unit {unit!r} of {row} is not the limits' "
                 f"{by_name[row].unit!r}")
        try:
            v = float(value)
        except ValueError:
            stop(f"values file {label} line {n}: value {value!r} of {row} is not a number")
        if not math.isfinite(v):
            stop(f"values file {label} line {n}: value {value!r} of {row} is not finite")
        if not netlist:
            stop(f"values file {label} line {n}: {row} at {where} names no netlist")
        values[(row, where)] = (v, netlist)
    return values


LOG_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)
LOGGED_NOTE = "schematic, from the bench's log"
# the netlist cell of a DCO row's 2x figure taken from a DCO bench run at doubled wire loads
# beside the 1x run (--dco-2x), not from the 2x run
FRESH_NOTE = "schematic, the DCO bench at 2x beside the 1x run"
DOUBLED = "wire loads at 2 times"        # the DCO bench's note of a run at doubled wire loads


def load_logged(folder: Path, rows: list, values: dict) -> dict:
    """Figures that the values file leaves out: signoff writes no value of a row when one of
    its runs gave none (an error at another corner), though the other corners' benches printed
    theirs.  Each such (row, corner) is read from the run's own bench log,
    spec/BENCH/CORNER/command.log, line `NAME = VALUE` for the row's figure BENCH.NAME, and is
    marked as taken from the log.  A printed `failed` or a missing log leaves it not run; a
    value that is not a number stops the script."""
    out = {}
    for row in rows:
        bench, _, name = row.figure.partition(".")
        if not name:
            stop(f"row {row.name}: figure {row.figure!r} is not BENCH.NAME")
        for corner in row.corners:
            if (row.name, corner) in values:
                continue
            log = folder / "spec" / bench / corner / "command.log"
            if not log.is_file():
                continue
            found = [v for k, v in LOG_LINE.findall(log.read_text(errors="replace")) if k == name]
            if not found or found[-1] in ("failed", "none"):
                continue
            try:
                v = float(found[-1])
            except ValueError:
                stop(f"bench log {shown(log)}: {name} = {found[-1]!r} is not a number")
            if not math.isfinite(v):
                stop(f"bench log {shown(log)}: {name} = {found[-1]!r} is not finite")
            out[(row.name, corner)] = (v, LOGGED_NOTE)
    return out


def check_loads(rep1: Report, rep2: Report):
    """A report named for a variant must be the load it is given as (no swapped arguments)."""
    for rep, wires in ((rep1, 1), (rep2, 2)):
        m = VARIANT.search(rep.name)
        if m and int(m.group(1)) != wires:
            stop(f"report {shown(rep.path)} is named {rep.name}, given as the {wires}x run")
    if report_file(rep1.path).resolve() == report_file(rep2.path).resolve():
        stop("the 1x and 2x reports are the same file")


# ---------------------------------------------------------------- a carried 2x column

CELL_SPLIT = re.compile(r"(?<!\\) \| ")
CARRIED_RUN = re.compile(r"configuration name (\S+), report format (\S+), signoff's verdict "
                         r"SIGNOFF (\S+?);")


def table_cells(line: str) -> list:
    """The cells of a markdown table line as cell() wrote them, "\\|" read back as "|"."""
    if not (line.startswith("| ") and line.endswith(" |")):
        return []
    return [c.replace("\\|", "|") for c in CELL_SPLIT.split(line[2:-2])]


def netlist_2x(text: str):
    """The 2x run's netlist from a netlist cell: "A (1x) / B (2x)" where the two differed,
    else the one name both runs (or the 2x run alone) gave; None for a cell that is neither."""
    parts = text.split(" / ")
    tagged = [p[:-len(" (2x)")] for p in parts if p.endswith(" (2x)")]
    if len(parts) == 2 and len(tagged) == 1 and parts[0].endswith(" (1x)"):
        return tagged[0]
    if len(parts) == 1 and not text.endswith((" (1x)", " (2x)")) and text not in ("", DASH):
        return text
    return None


def load_carried(path: Path, rows: list) -> Report:
    """The 2x column of a wire-load table that this script wrote (the committed
    docs/wire_loads.md), as a Report whose values are that column's figures and netlists and
    whose carried line is the table's 2x run line, word for word.  The table must hold every
    row of the limits file at each of its corners, once, with the limits file's figure and
    limit; anything else stops the script."""
    label = shown(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        stop(f"no carried table {label}")
    except IsADirectoryError:
        stop(f"carried table {label} is a folder, not a wire-load table")
    lines = text.splitlines()
    if not lines or lines[0] != TITLE:
        stop(f"carried table {label} is not a wire-load table: its first line is not '{TITLE}'")
    runs = [ln for ln in lines if ln.startswith(f"- {RUN_2X}: ")]
    if len(runs) != 1:
        stop(f"carried table {label} has {len(runs)} lines naming its 2x run, not one")
    m = CARRIED_RUN.search(runs[0])
    if m is None:
        stop(f"carried table {label}: its 2x run line names no configuration, format and "
             "verdict")
    try:
        start = lines.index(TABLE_HEADER)
    except ValueError:
        stop(f"carried table {label} has no table with the header this script writes")
    if start + 1 >= len(lines) or lines[start + 1] != TABLE_RULE:
        stop(f"carried table {label}: the table's header has no rule line under it")
    by_name = {r.name: r for r in rows}
    values, stale, seen, fresh_old = {}, set(), set(), {}
    for n, line in enumerate(lines[start + 2:], start=start + 3):
        if not line.strip():
            break
        cells = table_cells(line)
        if len(cells) != 13:
            stop(f"carried table {label} line {n}: {len(cells)} cells, not 13")
        name, figure, corner, limit, _, v2, *_, netlist = cells
        row = by_name.get(name)
        if row is None:
            stop(f"carried table {label} line {n}: {name!r} is no row of the limits file")
        if corner not in row.corners:
            stop(f"carried table {label} line {n}: {corner!r} is no corner of row {name}")
        if (name, corner) in seen:
            stop(f"carried table {label} line {n}: {name} at {corner} a second time")
        seen.add((name, corner))
        if figure != row.figure or limit != row.limit_text():
            stop(f"carried table {label} line {n}: row {name} is {figure}, {limit}; the limits "
                 f"file's is {row.figure}, {row.limit_text()}")
        if v2.endswith(f" ({STALE_NOTE})"):
            v2 = v2[:-len(f" ({STALE_NOTE})")]
            stale.add(name)
        if v2 == NOT_RUN:
            continue
        try:
            v = float(v2)
        except ValueError:
            stop(f"carried table {label} line {n}: 2x figure {v2!r} of {name} is not a number")
        if not math.isfinite(v):
            stop(f"carried table {label} line {n}: 2x figure {v2!r} of {name} is not finite")
        net = netlist_2x(netlist)
        if net is None:
            stop(f"carried table {label} line {n}: netlist cell {netlist!r} names no 2x netlist")
        if net == FRESH_NOTE:
            fresh_old[(name, corner)] = v
            continue
        values[(name, corner)] = (v, net)
    missing = [f"{r.name} at {c}" for r in rows for c in r.corners if (r.name, c) not in seen]
    if missing:
        stop(f"carried table {label} has no line for {', '.join(missing)}: a 2x figure would "
             "be lost")
    return Report(path=Path(path), name=m.group(1), version=m.group(2), verdict=m.group(3),
                  dated=[], written="", inputs={}, values=values, carried=runs[0], stale=stale,
                  fresh_old=fresh_old)


# ---------------------------------------------------------------- the DCO bench at 2x

@dataclass
class DcoRuns:
    """DCO bench runs at doubled wire loads made beside the 1x run (--dco-2x)."""
    values: dict        # (row, corner) -> (value, FRESH_NOTE); a printed failed/none left out
    paths: dict         # corner -> the log, as the document names it
    figures: dict       # corner -> {NAME: float or None}, every `NAME = value` line of the log


def dco_rows(rows: list) -> list:
    """The rows whose figure the DCO bench prints."""
    return [r for r in rows if r.figure.partition(".")[0] == "dco"]


def log_figures(text: str, label: str) -> dict:
    """{NAME: float or None} of a bench log's `NAME = value` lines, the last of each: `failed`
    or `none` is None; a value that is not a finite number stops the script."""
    figs = {}
    for k, v in LOG_LINE.findall(text):
        if v in ("failed", "none"):
            figs[k] = None
            continue
        try:
            figs[k] = float(v)
        except ValueError:
            stop(f"bench log {label}: {k} = {v!r} is not a number")
        if not math.isfinite(figs[k]):
            stop(f"bench log {label}: {k} = {v!r} is not finite")
    return figs


def load_dco_2x(folders, rows: list, corners) -> DcoRuns:
    """The DCO bench's runs at doubled wire loads in FOLDERS, one a corner: every figure each
    log prints, and the figures of ROWS (the DCO rows; none for the figures alone)."""
    runs = DcoRuns(values={}, paths={}, figures={})
    for folder in folders:
        found = sorted(Path(folder).glob("spec/dco/*/command.log"))
        if not found:
            stop(f"no DCO bench log under {shown(Path(folder))}")
        for log in found:
            c = log.parent.name
            if c not in corners:
                stop(f"{shown(log)}: {c} is no corner of the limits")
            if c in runs.paths:
                stop(f"{shown(log)}: a second DCO run at 2x at {c}")
            text = log.read_text(errors="replace")
            if DOUBLED not in text:
                stop(f"{shown(log)} is not a run at doubled wire loads")
            figs = log_figures(text, shown(log))
            for row in dco_rows(rows):
                if c not in row.corners:
                    continue
                name = row.figure.partition(".")[2]
                if name not in figs:
                    stop(f"bench log {shown(log)} prints no {name} (row {row.name})")
                if figs[name] is not None:
                    runs.values[(row.name, c)] = (figs[name], FRESH_NOTE)
            runs.paths[c] = shown(log)
            runs.figures[c] = figs
    return runs


def apply_dco_2x(rep2: Report, runs: DcoRuns, rows: list):
    """The DCO rows' 2x figures at the corners of RUNS in place of the carried ones: the run's
    figure, or none (not run) where it printed failed."""
    for row in dco_rows(rows):
        for c in runs.paths:
            if c not in row.corners:
                continue
            rep2.values.pop((row.name, c), None)
            rep2.fresh_old.pop((row.name, c), None)
            if (row.name, c) in runs.values:
                rep2.values[(row.name, c)] = runs.values[(row.name, c)]
            rep2.fresh[(row.name, c)] = runs.paths[c]


def stale_rows(names, rows: list, rep2: Report) -> set:
    """The rows named stale on the command line (each a row of the limits file) and those the
    carried table marked."""
    known = {r.name for r in rows}
    unknown = [n for n in names if n not in known]
    if unknown:
        stop(f"--stale-2x names {', '.join(unknown)}, no row of the limits file")
    return set(names) | rep2.stale


# ---------------------------------------------------------------- pending

def load_pending(path: Path) -> list:
    """(key, reason) of every row whose key has a colon (signoff's); the project's own rows
    (keys with no colon) are not about a run."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        stop(f"no pending file {shown(path)}")
    rows = []
    for n, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        key = parts[0]
        if ":" not in key:
            continue
        if len(parts) < 2 or not parts[1].strip():
            stop(f"pending file {shown(path)} line {n}: key {key} has no reason")
        rows.append((key, parts[1].strip()))
    return rows


def pending_for(pending: list, report_name: str, row: str):
    """The pending row that covers spec row ROW in the report named REPORT_NAME, or None.
    A key is NAME:CHECK or NAME:CHECK:ITEM, * allowed in NAME and ITEM; the configuration's
    name covers all its variants (asrota covers asrota-w2), NAME-VARIANT only that variant.
    Of several, the one named most narrowly wins (the report's own name, then a pattern, then
    the configuration's name)."""
    best, best_rank = None, -1
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) not in (2, 3) or parts[1] != "spec":
            continue
        name, item = parts[0], (parts[2] if len(parts) == 3 else "*")
        if not fnmatch.fnmatchcase(row, item):
            continue
        if name == report_name:
            rank = 3
        elif "*" in name and fnmatch.fnmatchcase(report_name, name):
            rank = 2
        elif report_name.startswith(name + "-"):
            rank = 1
        else:
            continue
        rank = 2 * rank + (item != "*")
        if rank > best_rank:
            best, best_rank = (key, reason), rank
    return best


# ---------------------------------------------------------------- figures

def meets(row: Row, value: float) -> bool:
    return (row.min is None or value >= row.min) and (row.max is None or value <= row.max)


def margin(row: Row, value: float):
    """(margin left in the row's unit, as a share of the limit in %, or None), the nearer
    bound for a row with both; None for a row with no limit.  Negative: the limit is missed."""
    left = []
    if row.min is not None:
        left.append((value - row.min, row.min))
    if row.max is not None:
        left.append((row.max - value, row.max))
    if not left:
        return None
    m, limit = min(left, key=lambda t: t[0])
    return m, (100.0 * m / abs(limit) if limit != 0 else None)


def change(row: Row, v1: float, v2: float):
    """(2x minus 1x in the row's unit, relative to 1x in %, or None where that means nothing:
    a 1x of zero, or a count or flag with no unit)."""
    d = v2 - v1
    rel = 100.0 * d / abs(v1) if (v1 != 0 and row.unit) else None
    return d, rel


def num(x: float) -> str:
    return f"{x:.6g}"


def signed(x: float, digits: int = 4) -> str:
    s = f"{x:+.{digits}g}"
    return "0" if float(s) == 0 else s


def state(row: Row, value, pend, refs: dict) -> tuple:
    """(kind, text): kind is met, missed, measured (a row with no limit) or not run; the text
    adds the pending row that covers a miss or a figure not run, by its note number."""
    if value is None:
        kind = NOT_RUN
    elif row.min is None and row.max is None:
        kind = "measured"
    else:
        kind = "met" if meets(row, value) else "missed"
    text = "measured (no limit)" if kind == "measured" else kind
    if pend is not None and kind in ("missed", NOT_RUN):
        if pend not in refs:
            refs[pend] = f"P{len(refs) + 1}"
        text += f", pending ({refs[pend]})"
    if row.stretch and value is not None:
        text += " (stretch)"
    return kind, text


# ---------------------------------------------------------------- the document

def notes_section(path: Path) -> str:
    """The hand-written notes below their own title, each heading one level down."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        stop(f"no notes file {shown(path)}: the section '{NOTES_TITLE}' would be lost")
    lines = text.splitlines()
    if lines and lines[0].startswith("# "):
        lines = lines[1:]
    out, fenced = [], False
    for line in lines:
        if line.lstrip().startswith("```"):
            fenced = not fenced
        if not fenced and re.match(r"#{1,5} ", line):
            line = "#" + line
        out.append(line)
    body = "\n".join(out).strip()
    if not body:
        stop(f"notes file {shown(path)} is empty")
    return body


def cell(text: str) -> str:
    return text.replace("|", "\\|")


def entry(rep: Report, row: str, corner: str):
    """(value, netlist or note) of a row at a corner: the values file's, else the bench log's."""
    return rep.values.get((row, corner)) or rep.logged.get((row, corner))


def table_rows(corners, rows, rep1, rep2, pending, refs, tally, stale=frozenset()):
    """stale: rows whose 2x figure is of an earlier bench: printed with STALE_NOTE, and no
    change or margin is computed for them."""
    out = []
    for row in rows:
        p1 = pending_for(pending, rep1.name, row.name)
        p2 = pending_for(pending, rep2.name, row.name)
        for corner in [c for c in corners if c in row.corners]:
            e1 = entry(rep1, row.name, corner)
            e2 = entry(rep2, row.name, corner)
            v1 = e1[0] if e1 else None
            v2 = e2[0] if e2 else None
            k1, s1 = state(row, v1, p1, refs)
            k2, s2 = state(row, v2, p2, refs)
            for load, kind in (("1x", k1), ("2x", k2)):
                tally[load][kind] = tally[load].get(kind, 0) + 1
            old = row.name in stale and (row.name, corner) not in rep2.fresh
            if v1 is not None and v2 is not None:
                if old:
                    ch = chp = NOT_COMPARABLE
                else:
                    d, rel = change(row, v1, v2)
                    ch, chp = signed(d), (f"{signed(rel, 3)} %" if rel is not None else DASH)
            else:
                ch = chp = NOT_RUN
            if v2 is None:
                mg = mgp = NOT_RUN
            elif old:
                mg = mgp = NOT_COMPARABLE
            else:
                m = margin(row, v2)
                if m is None:
                    mg = mgp = "no limit"
                else:
                    mg = signed(m[0])
                    mgp = f"{signed(m[1], 3)} %" if m[1] is not None else "limit 0"
            netlists = list(dict.fromkeys(f"{e[1]} ({load})" if e1 and e2 and e1[1] != e2[1] else e[1]
                                          for e, load in ((e1, "1x"), (e2, "2x")) if e))
            out.append("| " + " | ".join(cell(t) for t in (
                row.name, row.figure, corner, row.limit_text(),
                num(v1) if v1 is not None else NOT_RUN,
                (num(v2) if v2 is not None else NOT_RUN) + (f" ({STALE_NOTE})" if old else ""),
                ch, chp, mg, mgp, s1, s2, " / ".join(netlists) or DASH)) + " |")
    return out


def run_lines(label: str, rep: Report) -> list:
    own = "; ".join(f"{k} {v}" for k, v in rep.dated)
    when = (f"the report's own fields: {own}" if own else
            f"the report holds no date or commit field; the file was written {rep.written}")
    return [f"- {label}: `{shown(rep.path)}` and its `{VALUES.as_posix()}`, configuration name "
            f"{rep.name}, report format {rep.version}, signoff's verdict SIGNOFF {rep.verdict}; "
            f"{when}."]


def inputs_note(rep1: Report, rep2: Report) -> str:
    if not rep1.inputs and not rep2.inputs:
        return "Neither report lists the digests of its input files."
    keys = sorted(set(rep1.inputs) | set(rep2.inputs))
    differ = [k for k in keys if rep1.inputs.get(k) != rep2.inputs.get(k)]
    if differ:
        return ("The two runs' input files differ (sha256 in each report's inputs): "
                + ", ".join(f"`{k}`" for k in differ)
                + ".  A figure that moves between the columns may move with them, not only "
                "with the wire loads.")
    return (f"The two runs read the same {len(keys)} input files (equal sha256 in each report's "
            "inputs).")


def carried_note(rep2: Report, stale: set) -> str:
    """What a carried 2x column is, in the document's words."""
    text = (f"The 2x column was not run again: every 2x figure and its netlist, and the 2x "
            f"run's line above, are carried over unchanged from `{shown(rep2.path)}` as it read "
            "when this file was generated (a table of that run; the run's report was not "
            "read).  The 1x run is another run than the 2x one and may be of another commit, so "
            "a figure that moves between the columns may move with what changed between the "
            "two runs (circuits, model, benches), not only with the wire loads; the two runs' "
            "input files are not compared here.")
    if stale:
        text += (f"  Rows whose bench changed since the 2x run: {', '.join(sorted(stale))}.  "
                 f"Their 2x figure is the earlier bench's, printed with \"{STALE_NOTE}\"; no "
                 f"change or margin is computed for them (\"{NOT_COMPARABLE}\"), and their 2x "
                 "state is that figure's against the limit.")
    return text + fresh_note(rep2)


def fresh_note(rep2: Report) -> str:
    """What the DCO rows' 2x figures are when DCO bench runs at 2x beside the 1x run stand in
    for the carried ones (and when a carried table's such figures were not made again)."""
    text = ""
    if rep2.fresh:
        rows = list(dict.fromkeys(r for r, _ in rep2.fresh))
        at = list(dict.fromkeys(rep2.fresh.values()))
        text += (f"  Not carried: the DCO bench's rows ({', '.join(rows)}) at "
                 f"{', '.join(dict.fromkeys(c for _, c in rep2.fresh))} take their 2x "
                 "figures from the DCO bench's runs at doubled wire loads made beside the 1x run "
                 f"({'; '.join(at)}), so they are of the 1x run's commit and DCO cell, not of the "
                 f"carried 2x run; their netlist cell says \"{FRESH_NOTE}\", and their change "
                 "and margin are computed.")
    if rep2.fresh_old:
        rows = list(dict.fromkeys(r for r, _ in rep2.fresh_old))
        text += (f"  The carried table's 2x figures of {', '.join(rows)} at "
                 f"{', '.join(dict.fromkeys(c for _, c in rep2.fresh_old))} were of a DCO bench run "
                 "at 2x beside an earlier 1x run, not of the carried 2x run, and that run was "
                 f"not made again: they read \"{NOT_RUN}\".")
    return text


def stale_note(stale: set) -> str:
    """The stale rows of a table from two reports."""
    return (f"Rows whose bench changed since the 2x run: {', '.join(sorted(stale))}.  Their 2x "
            f"figure is the earlier bench's, printed with \"{STALE_NOTE}\"; no change or margin "
            f"is computed for them (\"{NOT_COMPARABLE}\").")


def render(corners, rows, rep1, rep2, pending, notes: str, paths: dict, command: str,
           stale=frozenset()) -> str:
    """paths: how the doc names the limits, pending and notes files it read; rep2 a report or
    a carried 2x column (load_carried); stale the rows whose 2x figure is not comparable."""
    refs, tally = {}, {"1x": {}, "2x": {}}
    body = table_rows(corners, rows, rep1, rep2, pending, refs, tally, stale)
    if rep2.carried:
        about = [rep2.carried, "", carried_note(rep2, stale)]
    else:
        about = [*run_lines(RUN_2X, rep2), "", inputs_note(rep1, rep2)]
        if stale:
            about += ["", stale_note(stale)]
    lines = [
        TITLE,
        "",
        f"Generated by `{command}`; do not edit by hand.  The section \"{NOTES_TITLE}\" is "
        f"carried over from `{paths['notes']}`: edit it there and run the script again.",
        "",
        "The specification reruns every corner with every wire load doubled and asks how each "
        "row moves.  Nothing analog is drawn on this kit, so the doubled wire loads are the "
        "layout step: both columns are simulated on the schematic (transistors with estimated "
        "wire loads), the model or the logic, as each row's name says; the netlist column is "
        "the one the values file names.  No figure here comes from an extracted layout.",
        "",
        "The two runs are the sign-off configuration's variants, `signoff run "
        "signoff/asrota.toml` (wires = 1) and `signoff run signoff/asrota.toml -D wires=2`:",
        "",
        *run_lines(RUN_1X, rep1),
        *about,
        "",
        f"Limits, units and corners are the specification's, from `{paths['limits']}`; "
        f"pending reasons are those of `{paths['pending']}` as it stands when this file is "
        "generated.  "
        "Change is 2x minus 1x in the row's unit, and as a share of the 1x figure where that "
        "means something (not for a 1x of zero, nor for a count or flag).  Margin is what the "
        "2x figure leaves to the limit in the row's unit (negative: missed), and as a share of "
        "the limit (not for a limit of zero).  A row or corner a run has no value for reads "
        f"\"{NOT_RUN}\".  Met or missed is each corner's value against the row's limit; the "
        "sign-off's verdict is the report's own.",
        "",
        TABLE_HEADER,
        TABLE_RULE,
        *body,
        "",
    ]
    for load in ("1x", "2x"):
        counts = ", ".join(f"{k} {v}" for k, v in sorted(tally[load].items()))
        lines.append(f"- {load}: {counts} (rows at corners).")
    lines.append("")
    if refs:
        lines += ["## Pending reasons", ""]
        for (key, reason), ref in sorted(refs.items(), key=lambda t: int(t[1][1:])):
            lines.append(f"- {ref}, `{key}`: {reason}")
        lines.append("")
    lines += ["## Rows", ""]
    lines += [f"- {r.name} ({r.figure}): {r.about or 'no description'}" for r in rows]
    lines += ["", f"## {NOTES_TITLE}", "", notes, ""]
    return "\n".join(lines)


def readme_column(corners, rows, rep2, stale=frozenset()) -> str:
    """A compact column for the README's results table: each row's 2x figure at its corners."""
    short = " / ".join(c.split("_")[0] for c in corners)
    out = [f"| row | wire loads doubled ({short}) |", "|---|---|"]
    for row in rows:
        vals = []
        for c in [c for c in corners if c in row.corners]:
            e = entry(rep2, row.name, c)
            vals.append(f"{e[0]:.4g}" if e else NOT_RUN)
        text = " / ".join(vals)
        if len(row.corners) < len(corners):
            text += " (" + ", ".join(c.split("_")[0] for c in row.corners) + " only)"
        if row.name in stale:
            text += f" ({STALE_NOTE})"
        out.append(f"| {row.name} | {text} |")
    return "\n".join(out)


def build(report1: Path, report2, limits: Path, pending: Path, notes: Path,
          command: str, carry_2x=None, stale=(), dco_2x=()) -> tuple:
    """The document and the README's column, from the 1x report and either the 2x report
    (report2) or a carried table (carry_2x, with report2 None); dco_2x: DCO bench runs at 2x
    beside the 1x run, for the DCO rows' 2x figures (with carry_2x only)."""
    if (report2 is None) == (carry_2x is None):
        stop("give either the 2x report or a table to carry the 2x column from, not both")
    if dco_2x and carry_2x is None:
        stop("DCO runs at 2x stand in for a carried 2x column only: the 2x report has its own")
    corners, rows = load_limits(limits)
    rep1 = load_report(report1, rows)
    rep2 = load_carried(carry_2x, rows) if carry_2x is not None else load_report(report2, rows)
    check_loads(rep1, rep2)
    if dco_2x:
        apply_dco_2x(rep2, load_dco_2x(dco_2x, rows, corners), rows)
    old = stale_rows(stale, rows, rep2)
    paths = {"limits": shown(limits), "pending": shown(pending), "notes": shown(notes)}
    text = render(corners, rows, rep1, rep2, load_pending(pending), notes_section(notes),
                  paths, command, old)
    return text, readme_column(corners, rows, rep2, old)


def row_list(texts) -> list:
    """ROW[,ROW] arguments, each repeatable, as one list of names."""
    return [n.strip() for t in texts for n in t.split(",") if n.strip()]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("report_1x", nargs="?", type=Path, help=f"default {REPORT_1X}")
    ap.add_argument("report_2x", nargs="?", type=Path, help=f"default {REPORT_2X}")
    ap.add_argument("--limits", type=Path, help=f"default {LIMITS}")
    ap.add_argument("--pending", type=Path, help=f"default {PENDING}")
    ap.add_argument("--notes", type=Path, help=f"default {NOTES}")
    ap.add_argument("--out", type=Path, help=f"default {OUT}")
    ap.add_argument("--readme-column", action="store_true",
                    help="also print the 2x column for the README's results table")
    ap.add_argument("--carry-2x", type=Path, metavar="TABLE",
                    help="take the 2x column from this wire-load table (the committed "
                         f"{OUT}) instead of REPORT_2X")
    ap.add_argument("--stale-2x", action="append", default=[], metavar="ROW[,ROW]",
                    help="rows whose bench changed since the 2x run: no change or margin")
    ap.add_argument("--dco-2x", type=Path, action="append", default=[], metavar="FOLDER",
                    help="with --carry-2x: a run folder of the DCO bench at 2x beside the 1x "
                         "run, for the DCO rows' 2x figures (repeatable)")
    a = ap.parse_args(argv)
    if a.carry_2x is not None and a.report_2x is not None:
        ap.error("--carry-2x takes the place of REPORT_2X: give one of them")
    if a.dco_2x and a.carry_2x is None:
        ap.error("--dco-2x goes with --carry-2x")
    stale = row_list(a.stale_2x)
    given = [shown(p) for p in (a.report_1x, a.report_2x) if p is not None]
    if a.carry_2x is not None:
        given += ["--carry-2x", shown(a.carry_2x)]
    if stale:
        given += ["--stale-2x", ",".join(stale)]
    for folder in a.dco_2x:
        given += ["--dco-2x", shown(folder)]
    command = " ".join(["python3 benches/wire_loads_table.py", *given])
    try:
        text, column = build(a.report_1x or project_path(REPORT_1X),
                             None if a.carry_2x else a.report_2x or project_path(REPORT_2X),
                             a.limits or project_path(LIMITS),
                             a.pending or project_path(PENDING),
                             a.notes or project_path(NOTES), command,
                             carry_2x=a.carry_2x, stale=stale, dco_2x=a.dco_2x)
    except TableError as e:
        print(f"wire_loads_table: {e}", file=sys.stderr)
        return 1
    out = a.out or project_path(OUT)
    out.write_text(text)
    print(f"wrote {shown(out)}")
    if a.readme_column:
        print(column)
    return 0


if __name__ == "__main__":
    sys.exit(main())
