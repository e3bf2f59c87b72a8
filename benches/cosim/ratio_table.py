"""The fabric-clock ratio table of Asrota's register map: one fc code for each ratio.

The 33 ratios and their codes are rows of the register map's one table
(model/register_map.py, RATIOS: the ratio in eighths and the fc code, checked there against
Eq. 5.1 and the choice of code); this module reads them and spells out each code's fields.
T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8) (the cited dissertation, Section 5.1.2,
Eq. 5.1), with the fc fields of the architecture document: fc[5:4] = Nsync/2 - 1,
fc[3] = N23 - 2, fc[2:1] = nsw (at most N23), fc[0] = nstep - 1.

`python3 benches/cosim/ratio_table.py` prints the table as Markdown, as `make registers`
(model/gen_registers.py, whose rendering it uses) writes it into docs/register_map.md.
"""
from __future__ import annotations

import importlib.util
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def _load(name: str, rel: str):
    """A module of model/ loaded by its path (benches/ holds a script named model.py, so
    `import model` from a bench could find that)."""
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / rel)
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod           # its dataclasses look their module up there
        spec.loader.exec_module(mod)
    return sys.modules[name]


RM = _load("asrota_register_map", "model/register_map.py")


def codes() -> dict[Fraction, list[tuple[int, int, int, int, int]]]:
    """Every valid fc code, grouped by ratio: (fc, Nsync, N23, nsw, nstep)."""
    out: dict[Fraction, list[tuple[int, int, int, int, int]]] = {}
    for fc in range(64):
        if RM.fc_valid(fc):
            out.setdefault(Fraction(RM.ratio_eighths(fc), 8), []).append((fc, *RM.fc_fields(fc)))
    return out


def table() -> list[tuple[Fraction, int, int, int, int, int]]:
    """One row a ratio, ascending: (ratio, fc, Nsync, N23, nsw, nstep), the register map's."""
    return [(Fraction(r8, 8), fc, *RM.fc_fields(fc)) for r8, fc in RM.RATIOS]


def markdown() -> str:
    """The table as Markdown: the register map document's rows (model/gen_registers.py)."""
    return _load("asrota_gen_registers", "model/gen_registers.py").ratio_markdown(RM)


if __name__ == "__main__":
    rows = table()
    assert len(rows) == 33 and rows[0][0] == 3 and rows[-1][0] == 24
    print(markdown(), end="")
