"""Tests of sizing/size_div16.py's candidate netlists (no simulation): the committed cell is
the delay sweep's candidate c8, and a garbled candidate fails."""
from __future__ import annotations

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "sizing"))

import size_div16 as S  # noqa: E402

DEV = re.compile(r"^N\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+l=20n\s+nfin=(\d+)", re.M)


def devices(text: str) -> Counter:
    return Counter((m.group(1), int(m.group(2))) for m in DEV.finditer(text))


def cell(name: str) -> str:
    c = S.DELAY_CANDIDATES[name]
    return S.div16_text(*c[:4], name="div16", st4=c[4] if len(c) > 4 else None)


def test_committed_cell_is_candidate_c8():
    committed = (ROOT / "circuits" / "div16.sp").read_text()
    assert devices(committed) == devices(cell("c8"))
    assert sum(devices(committed).values()) == 61


def test_candidates_differ_where_they_say():
    # c8 and c44 differ only in the gate capacitor's fins (8 against 44, a side)
    a, b = devices(cell("c8")), devices(cell("c44"))
    assert a - b == Counter({("nmos_rvt", 8): 1, ("pmos_rvt", 8): 1})
    assert b - a == Counter({("nmos_rvt", 44): 1, ("pmos_rvt", 44): 1})
    # nopad is c8 without its delay: two inverters and the capacitor's two devices fewer
    n = devices(cell("nopad"))
    assert sum(a.values()) - sum(n.values()) == 6
    assert a - n == Counter({("nmos_rvt", 8): 1, ("pmos_rvt", 8): 1, ("nmos_slvt", 1): 1,
                             ("pmos_slvt", 1): 1, ("nmos_slvt", 2): 1, ("pmos_slvt", 2): 1})
    # the flavour of a (nfin, flavour) size reaches the device line
    assert ("pmos_slvt", 2) in devices(cell("c8"))
    assert ("pmos_slvt", 2) not in devices(cell("min"))


def test_odd_delay_chain_fails():
    s1, s2, s34, out = S.DELAY_CANDIDATES["p2"][:4]
    with pytest.raises(ValueError):
        S.div16_text(s1, s2, s34, dict(out, pre=[(1, "slvt")]))
