#!/usr/bin/env python3
"""The main job's exit status (`make loop`): read what `signoff sim` printed for one bench and
end as a whole sign-off run does with open items, 0 when every row that the run missed or
did not measure stands in signoff/pending, 1 otherwise.

    python3 benches/open_rows.py SIM_OUTPUT [--config-name asrota-w1] [--pending signoff/pending]
                                 [--status N]

SIM_OUTPUT is the file that holds signoff sim's printed lines; its lines
`row NAME, met...`, `row NAME, missed...` and `row NAME, not measured...` are read.  Each
missed or unmeasured row is looked up in the pending file as signoff's keys name it
(NAME:spec:ROW, * allowed; benches/wire_loads_table.pending_for, the same lookup the 2x table
makes) and printed with its reason.  --status is signoff sim's own exit status: a non-zero
status with no row missed (a crash, a bench that failed before its rows) is never a pass.

A missing or empty output, or one that names no row, is exit 1: a run that printed nothing
is no pass.  This judges nothing for the sign-off; it is the main job's own end."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wire_loads_table as wlt  # noqa: E402

ROW = re.compile(r"^row ([A-Za-z_][A-Za-z0-9_]*), (met|missed|not measured)\b", re.M)


def verdict(text: str, pending: list, config_name: str, status: int) -> tuple:
    """(exit status, lines to print)."""
    rows = ROW.findall(text)
    if not rows:
        return 1, ["open_rows: the run printed no row: nothing is judged, so it is no pass"]
    out, code = [], 0
    bad = [(n, k) for n, k in rows if k != "met"]
    for name, kind in dict.fromkeys(bad):
        pend = wlt.pending_for(pending, config_name, name)
        if pend is None:
            out.append(f"row {name}: {kind}, and signoff/pending does not list it")
            code = 1
        else:
            out.append(f"row {name}: {kind}, open ({pend[0]}: {pend[1][:200]})")
    met = sorted({n for n, k in rows if k == "met"} - {n for n, _ in bad})
    if met:
        out.append("met: " + ", ".join(met))
    if status != 0 and not bad:
        out.append(f"signoff sim exited {status} with no row missed: the run failed")
        code = 1
    out.append("open rows only: every miss stands in signoff/pending" if code == 0 and bad
               else "every row met" if code == 0 else "a row is missed that is not pending")
    return code, out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("output", type=Path)
    ap.add_argument("--config-name", default="asrota-w1")
    ap.add_argument("--pending", type=Path, default=wlt.ROOT / wlt.PENDING)
    ap.add_argument("--status", type=int, default=0)
    args = ap.parse_args(argv)
    try:
        text = args.output.read_text(errors="replace")
        pending = wlt.load_pending(args.pending)
    except FileNotFoundError:
        print(f"open_rows: no output file {args.output}")
        return 1
    except wlt.TableError as e:
        print(f"open_rows: {e}")
        return 1
    code, lines = verdict(text, pending, args.config_name, args.status)
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
