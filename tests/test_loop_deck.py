"""Level 3 (loop deck): the text of the transistor loop's deck around the co-simulated logic
(benches/loop.py), held to the fixed interfaces: the d_cosim instance's 4 inputs and 52
outputs in their order, the logic's fb input behind the stated pin load, the phase divider's
port with fc_req, and the register writes at the registers' reset gains.  The transistor loop
itself is not run here."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def loop():
    spec = importlib.util.spec_from_file_location("loop_bench_deck", ROOT / "benches" / "loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _lines(text, start):
    """The deck's logical line (continuations joined) that starts with `start`."""
    joined = re.sub(r"\n\+ ?", " ", text)
    hits = [l for l in joined.splitlines() if l.startswith(start)]
    assert len(hits) == 1, (start, hits)
    return hits[0]


def test_cosim_nodes_in_the_fixed_order(loop):
    want = (["en_dco", "div_rstb"] + [f"band{k}" for k in range(6, -1, -1)]
            + [f"fine{i}" for i in range(31, -1, -1)] + ["dsm"]
            + [f"fc{k}" for k in range(5, -1, -1)] + ["fc_req", "locked", "lol", "ovf"])
    assert list(loop.DOUT) == want and len(want) == 52
    deck = loop.deck("* header", 10e-9)
    ctrl = _lines(deck, "Actrl ")
    ins, outs = re.findall(r"\[([^\]]*)\]", ctrl)
    assert ins.split() == ["d_rst_n", "d_fb", "d_up", "d_clk"]
    assert outs.split() == [f"d_{n}" for n in want]
    assert _lines(deck, "Ain ") == "Ain [rst_n fb up ref] [d_rst_n d_fb d_up d_clk] abr"
    # fb read behind the logic's pin load, as every other logic input
    assert _lines(deck, "Cpin_fb ") == f"Cpin_fb fb vss {{{loop.C_PIN:g}*cscale}}"
    for n in want:                       # every output through its source resistance
        assert _lines(deck, f"Rl_{n} ") == f"Rl_{n} s_{n} {n} {{{loop.R_LOGIC:g}*rscale}}"


def test_phdiv_instance_takes_fc_req(loop):
    deck = loop.deck("* header", 10e-9)
    qs = " ".join(f"q{k}" for k in range(8))
    fcs = " ".join(f"fc{k}" for k in range(5, -1, -1))
    assert _lines(deck, "Xphdiv ") == f"Xphdiv {qs} {fcs} fc_req div_rstb fab vdd vss phdiv"


def test_register_writes_keep_the_signed_off_start(loop):
    """GAIN at its reset (3, 4), GAINACQ written 96 / 128 and LOCKCLAIM written equal to
    LOCKWIN (10 cycles, 2 transitions): the start the loop bench was signed off with."""
    w = loop.register_writes(48, 18)
    addrs = [a for _, a, _ in w]
    assert 0x2 not in addrs                                  # GAIN: reset values
    assert (loop.KP, loop.KI, loop.KP_ACQ, loop.KI_ACQ) == (3, 4, 96, 128)
    assert w == [(0, 0x4, 48), (1, 0x5, 18 << 8), (2, 0x0, 0x5), (3, 0x9, 0x8060),
                 (4, 0xC, 0x020A), (5, 0x3, 0x020A), (78, 0x1, 0x38)]
    assert loop.regs_hex(48, 18).splitlines() == ["0000040030", "0001051200", "0002000005",
                                                  "0003098060", "00040C020A", "000503020A",
                                                  "004E010038"]
