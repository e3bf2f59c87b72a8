"""Figures of the logic's flow from its reports (flow/run_flow.py writes them; the benches flow
and power read them).  Each reader raises FlowReportError on a missing, cut-off or garbled
report, or one of the wrong corner: never a zero or a default.

  timing(text, corner)   a timing session's report (flow/sta.tcl) at corner "slow" or "fast":
                         worst setup and hold slack (ns), the derate the timing engine
                         applied (%, derate_probe), and the placed cell area (um2)
  derate_probe(text)     the derate as applied: one path reported before and after the
                         derate, each arc's delay after over before (late and early, cells
                         and nets)
  drc(text)              the detailed route's DRC report (ORFS 5_route_drc.rpt): violations
  route_log(text)        the detailed route's log: the router's last violation count
  power(text)            flow/power.tcl's report: total power (mW) and its groups, the share
                         of pins annotated from the simulated activity, and the parasitics it
                         used (extracted, or estimated from global routes)
  read_run(folder)       every figure of a whole run (the bench flow)
  read_power_run(folder) the power of a run through global routing (the bench power)
"""
from __future__ import annotations

import re
import statistics

# the library corners of the timing sessions and the tag their Liberty files carry
CORNER_TAG = {"slow": "_SS_", "fast": "_FF_"}
TIME_TO_NS = {"1ps": 1e-3, "1ns": 1.0}
PARASITICS = ("extracted", "global_routing")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(ValueError):
    """A report that is missing, cut off, garbled or of the wrong corner."""


def _need(text: str | None, what: str) -> str:
    if text is None:
        raise FlowReportError(f"{what} is missing")
    if not text.strip():
        raise FlowReportError(f"{what} is empty")
    return text


def _one(pattern: str, text: str, what: str) -> str:
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowReportError(f"{what}: {'no' if not found else len(found)} match(es) of "
                              f"{pattern!r}")
    return found[0]


def _time_scale(text: str, what: str) -> float:
    unit = _one(r"^\s*time\s+(\S+)\s*$", text, f"{what}: time unit (report_units)")
    if unit not in TIME_TO_NS:
        raise FlowReportError(f"{what}: time unit {unit!r} is not ps or ns")
    return TIME_TO_NS[unit]


# The report's times are single precision (an arrival near 6000 ps holds about 0.0005 ps), so
# an arc's delay, the difference of two arrivals, reads to about PROBE_ABS_PS: arcs of at
# least PROBE_MIN_PS are used, each group's derate is the median of its arcs, every arc must
# agree with it within its own reading (PROBE_ABS_PS over its delay) plus PROBE_TOL_PCT, and
# the figure is given to 0.1 %.
PROBE_MIN_PS = 1.0
PROBE_ABS_PS = 0.002
PROBE_TOL_PCT = 0.05
PROBE_PIN = re.compile(rf"^\s*({NUM})\s+({NUM})\s+[v^]\s+(\S+)\s+\((\S+)\)\s*$")


def _probe_arcs(block: str, what: str) -> list[tuple]:
    """(side, pin, kind, delay) of each arc of one reported path: side "late" before the data
    arrival (launch clock and data), "early" after it (capture clock); kind "cell" for a pin
    of the instance of the pin before it, "net" for one of another instance (the wire into
    it); a port line starts a new instance and is no arc."""
    if not re.search(r"^Path Type: max\s*$", block, re.M):
        raise FlowReportError(f"{what}: not a setup path report")
    if len(re.findall(r"data arrival time\s*$", block, re.M)) != 2 or \
            not re.search(r"data required time\s*$", block, re.M):
        raise FlowReportError(f"{what}: no arrival and required times")
    arcs, side, prev = [], "late", None
    for line in block.splitlines():
        if re.search(r"data arrival time\s*$", line):
            side, prev = "early", None
            continue
        if re.search(r"data required time\s*$", line):
            break
        m = PROBE_PIN.match(line)
        if not m:
            continue
        delay, pin, cell = float(m.group(1)), m.group(3), m.group(4)
        if cell in ("in", "out"):
            prev = pin
            continue
        inst = pin.rsplit("/", 1)[0] if "/" in pin else None
        if inst is None:
            raise FlowReportError(f"{what}: pin line without an instance: {line.strip()!r}")
        kind = "cell" if prev is not None and prev.rsplit("/", 1)[0] == inst else "net"
        arcs.append((side, pin, kind, delay))
        prev = pin
    if not arcs:
        raise FlowReportError(f"{what}: no arcs")
    return arcs


def derate_probe(text: str, what: str = "timing report") -> dict:
    """The derate the timing engine applied, in %, from the probe of flow/sta.tcl: the same
    path (same pins, same edges) reported before the derate ("underated") and after it
    ("derated").  For each arc of at least PROBE_MIN_PS before, after / before - 1 on the
    late side (launch clock and data) and 1 - after / before on the early side (capture
    clock); the least of each of late cell, late net, early cell, early net, and the least of
    the four ("pct").  A missing or garbled probe, paths that differ, or a group with no arc
    fails."""
    blocks = {}
    for name in ("underated", "derated"):
        found = re.findall(rf"^asrota_sta probe {name} begin\s*$(.*?)^asrota_sta probe "
                           rf"{name} end\s*$", text, re.M | re.S)
        if len(found) != 1:
            raise FlowReportError(f"{what}: {'no' if not found else len(found)} "
                                  f"{name} probe(s)")
        blocks[name] = _probe_arcs(found[0], f"{what}: {name} probe")
    und, der = blocks["underated"], blocks["derated"]
    if [a[:3] for a in und] != [a[:3] for a in der]:
        raise FlowReportError(f"{what}: the probe's two paths differ")
    groups = {(side, kind): [] for side in ("late", "early") for kind in ("cell", "net")}
    for (side, pin, kind, d0), (_, _, _, d1) in zip(und, der):
        if d0 < PROBE_MIN_PS:
            continue
        r = d1 / d0
        groups[(side, kind)].append((100 * (r - 1) if side == "late" else 100 * (1 - r),
                                     100 * PROBE_ABS_PS / d0, pin))
    empty = [f"{s} {k}" for (s, k), v in groups.items() if not v]
    if empty:
        raise FlowReportError(f"{what}: the probe has no {', '.join(empty)} arc of "
                              f"{PROBE_MIN_PS} ps or more")
    out = {}
    for (side, kind), v in groups.items():
        med = statistics.median(p for p, _, _ in v)
        off = [(pin, p) for p, e, pin in v if abs(p - med) > e + PROBE_TOL_PCT]
        if off:
            raise FlowReportError(f"{what}: the {side} {kind} derate is not uniform: "
                                  f"{off[0][0]} {off[0][1]:.4f} % against {med:.4f} %")
        out[f"{side}_{kind}"] = round(med, 1)
    out["pct"] = min(out.values())
    return out


def timing(text: str | None, corner: str) -> dict:
    """Worst setup slack (report_worst_slack -max) and hold slack (-min) in ns, the derate
    (the least of the four: early and late, cells and nets, in %), the placed cell area and
    the report's Liberty files, from a flow/sta.tcl report that must name `corner` and load
    only that corner's Liberty."""
    what = f"timing report ({corner})"
    text = _need(text, what)
    if corner not in CORNER_TAG:
        raise FlowReportError(f"unknown corner {corner!r}")
    if not re.search(r"^asrota_sta end\s*$", text, re.M):
        raise FlowReportError(f"{what} is cut off (no end line)")
    got = _one(r"^asrota_sta corner (\S+)\s*$", text, what)
    if got != corner:
        raise FlowReportError(f"{what} is the timing of corner {got!r}")
    libs = re.findall(r"^asrota_sta liberty (\S+)\s*$", text, re.M)
    if not libs:
        raise FlowReportError(f"{what} names no Liberty file")
    wrong = [lib for lib in libs if CORNER_TAG[corner] not in lib]
    if wrong:
        raise FlowReportError(f"{what} loads Liberty of another corner: {', '.join(wrong)}")
    scale = _time_scale(text, what)
    setup = float(_one(rf"^worst slack max ({NUM})\s*$", text, f"{what}: setup slack"))
    hold = float(_one(rf"^worst slack min ({NUM})\s*$", text, f"{what}: hold slack"))
    der = {}
    for when in ("early", "late"):
        for kind in ("cell", "net"):
            der[(when, kind)] = float(_one(rf"^asrota_sta derate {when} {kind} ({NUM})\s*$",
                                           text, f"{what}: {when} {kind} derate"))
    declared = min([100 * (1 - der[("early", k)]) for k in ("cell", "net")]
                   + [100 * (der[("late", k)] - 1) for k in ("cell", "net")])
    probe = derate_probe(text, what)
    pct = probe["pct"]
    if abs(pct - declared) > 0.1:
        raise FlowReportError(f"{what}: the derate applied, {pct:.4f} %, is not the one the "
                              f"session set, {declared:.4f} %")
    m = re.findall(rf"^asrota_area cells (\d+) area_um2 ({NUM})\s*$", text, re.M)
    if len(m) != 1:
        raise FlowReportError(f"{what}: no cell area line")
    n_cells, area = int(m[0][0]), float(m[0][1])
    if n_cells <= 0 or not area > 0:
        raise FlowReportError(f"{what}: cell area {area} um2 of {n_cells} cells")
    return {"setup_ns": setup * scale, "hold_ns": hold * scale, "derate_pct": pct,
            "derate": probe,
            "cells": n_cells, "area_um2": area, "libs": libs}


def drc(text: str | None) -> int:
    """Violations in the detailed route's DRC report: its 'violation type:' entries.  An
    empty report is a clean route; a missing one, or one with text but no entry, fails."""
    if text is None:
        raise FlowReportError("the route's DRC report is missing")
    if not text.strip():
        return 0
    n = len(re.findall(r"^\s*violation type:", text, re.M))
    if n == 0:
        raise FlowReportError("the route's DRC report has text but no violation entry")
    return n


def route_log(text: str | None) -> int:
    """The detailed router's last 'Number of violations = N' (its final count)."""
    text = _need(text, "the detailed route's log")
    found = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not found:
        raise FlowReportError("the detailed route's log gives no violation count")
    return int(found[-1])


def power(text: str | None) -> dict:
    """From flow/power.tcl's report: total power (mW), each group's (mW), the pins annotated
    from the VCD and the share of all pins (%), and its parasitics (PARASITICS: "extracted"
    from the routed design's SPEF, or "global_routing", estimated from the global routes).
    The report must load the typical Liberty (_TT_) alone, name its parasitics once, and its
    groups must add up to the total within 0.1 %."""
    what = "power report"
    text = _need(text, what)
    if not re.search(r"^asrota_power end\s*$", text, re.M):
        raise FlowReportError(f"{what} is cut off (no end line)")
    _one(r"^asrota_power liberty corner (typical)\s*$", text, what)
    libs = re.findall(r"^asrota_power liberty (\S+\.lib\S*)\s*$", text, re.M)
    if not libs or any("_TT_" not in lib for lib in libs):
        raise FlowReportError(f"{what}: not the typical Liberty alone ({', '.join(libs)})")
    parasitics = _one(r"^asrota_power parasitics (\S+)\s*$", text, f"{what}: parasitics")
    if parasitics not in PARASITICS:
        raise FlowReportError(f"{what}: parasitics {parasitics!r} are neither of "
                              f"{', '.join(PARASITICS)}")
    _time_scale(text, what)
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, re.M):
        raise FlowReportError(f"{what}: no report_power table in Watts")
    # report_activity_annotation: one 'origin count' row each, after 'Annotated N pin ...'
    ann = re.search(r"^Annotated (\d+) pin activities\.\s*$(.*?)^Group\b", text, re.M | re.S)
    if not ann:
        raise FlowReportError(f"{what}: no activity annotation")
    rows = dict((k, int(v)) for k, v in re.findall(r"^(\w+)\s+(\d+)\s*$", ann.group(2), re.M))
    if "vcd" not in rows or "unannotated" not in rows:
        raise FlowReportError(f"{what}: the annotation has no vcd or unannotated row")
    if rows["vcd"] != int(ann.group(1)):
        raise FlowReportError(f"{what}: {ann.group(1)} pins annotated, the table says "
                              f"{rows['vcd']}")
    total_pins = sum(rows.values())
    groups = {}
    for g in POWER_GROUPS + ("Total",):
        vals = _one(rf"^{g}\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+{NUM}%\s*$", text,
                    f"{what}: {g} row")
        groups[g] = [float(v) * 1e3 for v in vals]    # W (report_power's column) to mW
    total = groups["Total"][3]
    parts = sum(groups[g][3] for g in POWER_GROUPS)
    if not total > 0 or abs(parts - total) > 1e-3 * total:
        raise FlowReportError(f"{what}: groups add up to {parts:.6g} mW, total {total:.6g}")
    return {"total_mw": total, "groups_mw": {g: groups[g][3] for g in POWER_GROUPS},
            "annotated": rows["vcd"], "pins": total_pins,
            "annotated_pct": 100.0 * rows["vcd"] / total_pins, "libs": libs,
            "parasitics": parasitics}


def _read(path) -> str | None:
    try:
        return path.read_text()
    except FileNotFoundError:
        return None


def read_run(folder) -> dict:
    """Every figure of one flow/run_flow.py run folder: the route's violations (its DRC
    report, which must agree with the router's log), each corner's timing, the cell area (the
    same in both sessions), the derate (the least of both sessions) and the power."""
    from pathlib import Path
    folder = Path(folder)
    base = folder / "orfs"
    rep = base / "reports" / "asap7" / "asrota_ctrl" / "base"
    logs = base / "logs" / "asap7" / "asrota_ctrl" / "base"
    n_drc = drc(_read(rep / "5_route_drc.rpt"))
    n_log = route_log(_read(logs / "5_2_route.log"))
    if n_drc != n_log:
        raise FlowReportError(f"the route's DRC report lists {n_drc} violations, its log "
                              f"{n_log}")
    t = {c: timing(_read(folder / f"sta_{c}.rpt"), c) for c in ("slow", "fast")}
    if t["slow"]["cells"] != t["fast"]["cells"] or \
            abs(t["slow"]["area_um2"] - t["fast"]["area_um2"]) > 1e-6 * t["slow"]["area_um2"]:
        raise FlowReportError("the two timing sessions read different designs")
    p = power(_read(folder / "power.rpt"))
    if p["parasitics"] != "extracted":
        raise FlowReportError(f"the routed run's power report used {p['parasitics']} "
                              f"parasitics, not the extracted ones")
    return {"route_violations": n_drc,
            "setup_slack_ss_ns": t["slow"]["setup_ns"], "hold_slack_ss_ns": t["slow"]["hold_ns"],
            "setup_slack_ff_ns": t["fast"]["setup_ns"], "hold_slack_ff_ns": t["fast"]["hold_ns"],
            "derate_pct": min(t["slow"]["derate_pct"], t["fast"]["derate_pct"]),
            "cell_area_um2": t["slow"]["area_um2"], "cells": t["slow"]["cells"],
            "logic_mw": p["total_mw"], "power": p}


def read_power_run(folder) -> dict:
    """The power of one flow/run_flow.py --through grt run folder (the bench power): its
    power report, which must have used the parasitics estimated from the global routes."""
    from pathlib import Path
    p = power(_read(Path(folder) / "power.rpt"))
    if p["parasitics"] != "global_routing":
        raise FlowReportError(f"the globally routed run's power report used {p['parasitics']} "
                              f"parasitics, not the global routes' estimate")
    return {"logic_mw": p["total_mw"], "power": p}
