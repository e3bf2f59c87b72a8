"""The fabric-clock ratio table of Asrota's register map: one fc code for each ratio.

T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8) (the cited dissertation, Section 5.1.2,
Eq. 5.1), with the fc fields of the architecture document: fc[5:4] = Nsync/2 - 1,
fc[3] = N23 - 2, fc[2:1] = nsw (at most N23), fc[0] = nstep - 1.  Where several codes give the
same ratio, the table takes the one with the fewest phase switchings per divide-by-2/3 cycle
(nsw), then the smallest Nsync, then nstep = 1 (fc[0] = 0).

`python3 benches/cosim/ratio_table.py` prints the table as Markdown; docs/register_map.md
holds that output between its `ratio-table` markers, and tests/test_rtl.py checks that they
agree.
"""
from __future__ import annotations

from fractions import Fraction


def codes() -> dict[Fraction, list[tuple[int, int, int, int, int]]]:
    """Every valid fc code, grouped by ratio: (fc, Nsync, N23, nsw, nstep)."""
    out: dict[Fraction, list[tuple[int, int, int, int, int]]] = {}
    for fc in range(64):
        nsync = 2 * ((fc >> 4) + 1)
        n23 = ((fc >> 3) & 1) + 2
        nsw = (fc >> 1) & 3
        nstep = (fc & 1) + 1
        if nsw > n23:
            continue
        ratio = nsync * (n23 - Fraction(nsw * nstep, 8))
        out.setdefault(ratio, []).append((fc, nsync, n23, nsw, nstep))
    return out


def table() -> list[tuple[Fraction, int, int, int, int, int]]:
    """One row a ratio, ascending: (ratio, fc, Nsync, N23, nsw, nstep)."""
    rows = []
    for ratio, options in sorted(codes().items()):
        fc, nsync, n23, nsw, nstep = min(options, key=lambda c: (c[3], c[1], c[4]))
        rows.append((ratio, fc, nsync, n23, nsw, nstep))
    return rows


def markdown() -> str:
    lines = ["| ratio (T_fab / T_dco) | f_fab at 4.0 GHz (MHz) | fc | Nsync | N23 | nsw | nstep |",
             "|---|---|---|---|---|---|---|"]
    for ratio, fc, nsync, n23, nsw, nstep in table():
        r = f"{float(ratio):g}"
        lines.append(f"| {r} | {4000 / float(ratio):.1f} | 0x{fc:02X} | {nsync} | {n23} | "
                     f"{nsw} | {nstep} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    rows = table()
    assert len(rows) == 33 and rows[0][0] == 3 and rows[-1][0] == 24
    print(markdown(), end="")
