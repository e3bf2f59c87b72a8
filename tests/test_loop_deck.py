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


def test_register_writes_start_at_the_tracking_gains(loop):
    w = loop.register_writes(48, 0x1240)
    addrs = [a for _, a, _ in w]
    assert 0x2 not in addrs                                  # GAIN: its reset, the tracking gains
    assert (loop.KP, loop.KI) == (3, 4)
    # GAINACQ written equal to GAIN: the tracking gains from the first update; the claim window
    # (LOCKCLAIM, 0xC) of 4 cycles with 1 transition; ratio 24 at the 24th falling edge after
    # the lock flag rose (cycle field 0x8000 + 24)
    # the losing window (LOCKWIN, 0x3) of 10 cycles with M = 2
    assert w == [(0, 0x4, 48), (1, 0x5, 0x1240), (2, 0x0, 0x5), (3, 0x9, 0x0403),
                 (4, 0xC, 0x0104), (5, 0x3, 0x020A), (0x8018, 0x1, 0x38)]
    assert loop.regs_hex(48, 0x1240).splitlines() == ["0000040030", "0001051240", "0002000005",
                                                      "0003090403", "00040C0104", "000503020A",
                                                      "8018010038"]
    assert loop.model_writes(w) == w[:6]
    with pytest.raises(ValueError):
        loop.register_writes(48, 0x2001)                     # above 32.0 units


def test_register_writes_resets_leave_every_gain_and_window_at_reset(loop):
    w = loop.register_writes_resets(51)
    # BAND, then CTRL (enable | preset) on the enable cycle, then ratio 24 at the 8th falling
    # edge after the flag rose: no GAIN (0x2), GAINACQ (0x9), LOCKCLAIM (0xC), LOCKWIN (0x3)
    # or FINE (0x5) write
    assert w == [(0, 0x4, 51), (2, 0x0, 0x5), (0x8008, 0x1, 0x38)]
    assert not {0x2, 0x3, 0x5, 0x9, 0xC} & {a for _, a, _ in w}
    assert loop.regs_hex(51, 0, w).splitlines() == ["0000040033", "0002000005", "8008010038"]
    assert loop.model_writes(w) == w[:2]
    # the window's 16 cycles begin after the flag's rise and hold the change, 10 cycles
    # (six clk_fab periods at ratio 24) before the stop, as in the step run
    assert loop.RESETS_STOP_AFTER_LOCK - loop.JITTER_CYCLES > 0
    assert loop.RESETS_STOP_AFTER_LOCK - loop.RESETS_RATIO_AFTER_LOCK \
        == loop.STOP_AFTER_LOCK - loop.RATIO_AFTER_LOCK == 10
    for bad in (-1, 128):
        with pytest.raises(ValueError):
            loop.register_writes_resets(bad)


def test_word_step_units_is_the_largest_step_of_the_window(loop):
    # a word that steps by 0.5 in the window but 3.0 before it: 0.5; the largest either way
    u = [0.0, 3.0] + [10.0 + 0.5 * (k % 2) for k in range(17)]
    assert loop.word_step_units(u) == pytest.approx(0.5)
    u2 = list(u)
    u2[-5] = 12.0                          # between 10.5 and 10.5: a step of 1.5 each way
    assert loop.word_step_units(u2) == pytest.approx(1.5)
    u2[-4] = 9.0                           # then 12.0 to 9.0: 3.0 down, the larger
    assert loop.word_step_units(u2) == pytest.approx(3.0)
    assert loop.word_step_units(u2[:-4] + [9.0, 12.0] + u2[-2:]) == pytest.approx(3.0)
    assert loop.word_step_units(u[-16:]) is None              # 16 values: one step short
    u3 = list(u)
    u3[-3] = float("nan")
    assert loop.word_step_units(u3) is None                   # a missing value


def test_loop_deck_stops_after_the_lock(loop):
    d = loop.deck("* header", 500e-9, 12e-12, stop_after_lock=34)
    assert "Block_age 0 lock_age I = v(locked) > {vdd/2} ? 1u : -1m * v(lock_age)" in d
    assert "Clock_age lock_age 0 10f" in d
    # 0.1 V a ns: 34 cycles of 4 ns
    assert "stop when v(lock_age) > 13.6\n" in d
    save = [ln for ln in d.splitlines() if ln.startswith("save ")][0]
    assert "lock_age" in save.split()
    plain = loop.deck("* header", 500e-9, 12e-12)
    assert "lock_age" not in plain and "stop when" not in plain




def test_fine_preset_from_the_verified_periods(loop):
    # codes 10 and 11 measured at 249.8 and 250.2 ps, the dsm unit 0.2 ps: 250 ps is 10.5 units
    codes = {"find_codes": {"verified_periods_s": {"9": 249.4e-12, "10": 249.8e-12,
                                                   "11": 250.2e-12}}}
    word, units = loop.fine_preset(codes, 0.2e-12)
    assert units == pytest.approx(10.5) and word == 10 * 256 + 128
    with pytest.raises(SystemExit):
        loop.fine_preset({"find_codes": {}}, 0.2e-12)            # no verified periods
    with pytest.raises(SystemExit):
        loop.fine_preset({"find_codes": {"verified_periods_s": {"10": 251e-12, "11": 252e-12}}},
                         0.2e-12)                                 # no code pair holds 250 ps
