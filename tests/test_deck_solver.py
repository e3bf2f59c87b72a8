"""The solver of each deck the signed-off benches run: the transient decks of benches dco,
divider, model, loop and power take KLU (asrota_bench.spice.TRAN_OPTIONS, the same equations
and tolerances, a faster factorisation), and no .noise deck does (KLU breaks .noise here).
The decks come from tests/deck_catalog.py (their own deck functions, no simulation)."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))

import deck_catalog  # noqa: E402
from asrota_bench import spice  # noqa: E402

TRANSIENT = ("dco_nominal", "dco_mismatch", "blocks_dco", "blocks_detector", "divider", "loop",
             "power")
NOISE = ("blocks_noise", "blocks_edge_noise")


@pytest.fixture(scope="module")
def decks():
    return deck_catalog.decks()


def _options(text: str) -> list[str]:
    return [ln.strip() for ln in text.splitlines() if re.match(r"\s*\.options?\s", ln, re.I)
            and "seed=" not in ln]


def test_options_line():
    assert spice.TRAN_OPTIONS == ".option method=trap klu"


@pytest.mark.parametrize("name", TRANSIENT)
def test_transient_decks_take_klu(decks, name):
    opts = _options(decks[name])
    assert spice.TRAN_OPTIONS in opts, (name, opts)
    assert not any("sparse" in o for o in opts), (name, opts)


@pytest.mark.parametrize("name", NOISE)
def test_noise_decks_never_take_klu(decks, name):
    text = decks[name]
    assert re.search(r"^\s*\.?noise\b", text, re.M | re.I), name
    assert not any("klu" in o.lower() for o in _options(text)), name


def test_the_check_sees_a_deck_without_klu():
    # a known answer: the plain trap line alone is not the transient decks' options
    assert spice.TRAN_OPTIONS not in _options("* deck\n.option method=trap\n.end\n")
    assert _options("* deck\n.option method=trap klu\n.end\n") == [spice.TRAN_OPTIONS]
