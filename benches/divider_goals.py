#!/usr/bin/env python3
"""The divider bench's own figures against their bounds, read from a sign-off report.

    python3 benches/divider_goals.py REPORT_DIR      (.ci/run: build/signoff/asrota-w1)

Why this script: signoff/asrota.toml lists these figures as [[goal]] entries, but signoff's
goals check sees only the specification rows' figures ("this run measured no figure ..."),
not a bench's other printed figures, so those goals stand in signoff/pending with a reason
that starts with 'tool:', and this is the smallest own check in their place.  It reads each
corner's printed figures of bench `divider` (REPORT_DIR/spec/divider/CORNER/command.log,
lines `NAME = value`, as signoff reads them) and judges:

  gating     two_hot_cycles = 0, torn_changes = 0 (the rotator one-hot away from the
             hand-overs, every ratio change loaded whole), reset_min_phase_pct >= 40 (no
             clk_fab phase shorter than 40 % of its period through a reset at an instant the
             bench does not choose)
  printed    first_period_error_ps against its 2 ps target (the first period after a change
             as accurate as a plain one), met or missed, not gating

A corner folder or log that is missing, a figure that is missing, printed as `failed`, or not
a number, fails: a figure that can't be read is no pass.  Exit 0 when every gating bound is
met at every corner, 1 otherwise.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# (figure, kind, bound, gating): kind "eq" (equal), "min" (at least), "max" (at most)
BOUNDS = (
    ("two_hot_cycles", "eq", 0.0, True),
    ("torn_changes", "eq", 0.0, True),
    ("reset_min_phase_pct", "min", 40.0, True),
    ("first_period_error_ps", "max", 2.0, False),
)


class GoalError(RuntimeError):
    """A report that can't be read."""


def figures(log: Path) -> dict[str, float]:
    """The figures a bench printed (`NAME = value`); `failed` or a non-number raises."""
    if not log.is_file():
        raise GoalError(f"{log} is missing")
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, text = m.groups()
        try:
            value = float(text)
        except ValueError:
            raise GoalError(f"{log}: {name} = {text} is no number") from None
        if not math.isfinite(value):
            raise GoalError(f"{log}: {name} = {text} is not finite")
        out[name] = value
    return out


def met(kind: str, value: float, bound: float) -> bool:
    if kind == "eq":
        return value == bound
    if kind == "min":
        return value >= bound
    if kind == "max":
        return value <= bound
    raise GoalError(f"unknown bound kind {kind}")


def judge(report: Path, corners=CORNERS) -> tuple[bool, list[str]]:
    """(every gating bound met at every corner, the lines to print).  Raises GoalError on a
    report that can't be read."""
    lines, ok = [], True
    worst: dict[str, tuple[float, str]] = {}
    for corner in corners:
        figs = figures(report / "spec" / "divider" / corner / "command.log")
        for name, kind, bound, gating in BOUNDS:
            if name not in figs:
                raise GoalError(f"divider at {corner}: no figure {name}")
            value = figs[name]
            good = met(kind, value, bound)
            ok = ok and (good or not gating)
            word = {"eq": "=", "min": ">=", "max": "<="}[kind]
            lines.append(f"divider {corner}: {name} = {value:g} (goal {word} {bound:g}, "
                         f"{'met' if good else 'missed'}{'' if gating else ', printed only'})")
            # the worst over the corners: the largest for max and eq, the smallest for min
            key = -value if kind == "min" else value
            if name not in worst or key > worst[name][0]:
                worst[name] = (key, corner)
    for name, kind, _, _ in BOUNDS:
        key, corner = worst[name]
        lines.append(f"divider worst {name}: {(-key if kind == 'min' else key):g} at {corner}")
    return ok, lines


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: divider_goals.py REPORT_DIR", file=sys.stderr)
        return 2
    try:
        ok, lines = judge(Path(argv[0]))
    except GoalError as error:
        print(f"divider goals: not judged: {error}")
        return 1
    print("\n".join(lines))
    print("divider goals: " + ("every gating bound met" if ok else "a gating bound missed"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
