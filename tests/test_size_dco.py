"""Level 2 (measurement code): the DCO sizing script's carry table and first-order bank model
(sizing/size_dco.py), on known answers and on garbled input."""
import pytest

import size_dco as sd


def periods_for(carry_ps, lsb_ps=2.0, span_lsb=2.2):
    """Periods of sd.carry_codes() for a bank whose plain steps are lsb_ps, whose carry into
    bit k is carry_ps[k - 1] and whose fine span is span_lsb plain steps (fine 16 in the middle
    of the span)."""
    out = []
    for band, fine, _ in sd.carry_codes():
        p = 100.0
        for b in range(1, band + 1):
            k = (b & -b).bit_length() - 1           # the bit that this count sets
            p += carry_ps[k - 1] if k >= 1 else lsb_ps
        p += (fine - 16) / 32 * span_lsb * lsb_ps
        out.append(p * 1e-12)
    return out


def test_carry_codes_turn_off_only_the_carries_bits():
    codes = sd.carry_codes()
    assert codes[0] == (0, 0, 0) and codes[-1] == (127, 32, 0)
    for (b0, _, _), (b1, _, _) in zip(codes[:-1], codes[1:]):
        off = b0 & ~b1
        assert off == 0 or (b1 & (b1 - 1)) == 0      # only a carry into 2^k turns bits off


def test_carry_table_known_answer():
    carry = [2.0, 1.8, 1.0, 1.2, 3.0, 0.4]          # ps; plain steps 2.0 ps
    codes = sd.carry_codes()
    rows, spans, f0, f127 = sd.carry_table(codes, periods_for(carry))
    assert [k for k, *_ in rows] == [1, 2, 3, 4, 5, 6]
    for (k, c, lsb, r), want in zip(rows, carry):
        assert c == pytest.approx(want * 1e-12) and lsb == pytest.approx(2e-12)
        assert r == pytest.approx(want / 2.0)
    assert [b for b, _ in spans] == [17, 65] and all(s == pytest.approx(2.2) for _, s in spans)
    assert f0 == pytest.approx(1 / ((100.0 - 0.5 * 2.2 * 2.0) * 1e-12))
    assert f127 > 0 and f127 < f0


def test_carry_table_order_of_codes_matters():
    # a swapped pair of periods (carry into bit 5 read backwards) gives a negative carry
    codes = sd.carry_codes()
    per = periods_for([2.0] * 6)
    i, j = codes.index((31, 16, 0)), codes.index((32, 16, 0))
    per[i], per[j] = per[j], per[i]
    rows, *_ = sd.carry_table(codes, per)
    assert rows[4][1] < 0


def test_carry_table_fails_on_garbled_input():
    codes = sd.carry_codes()
    per = periods_for([2.0] * 6)
    with pytest.raises(KeyError):
        sd.carry_table(codes[1:], per[1:])
    flat = list(per)
    flat[codes.index((9, 16, 0))] = flat[codes.index((8, 16, 0))]
    with pytest.raises(ValueError):
        sd.carry_table(codes, flat)


def test_bank_steps_known_answer_and_scale():
    # 1 fF against 0.15 fF of wire and one 0.06 fF fin: 1 / 1.21 fF
    assert sd.bank_steps([1.0], [1])[0] == pytest.approx(1.0 / 1.21)
    # doubled wire: 1 / 1.36; a corner's cscale scales the capacitor and the wire, not the fin
    assert sd.bank_steps([1.0], [1], wire=0.30)[0] == pytest.approx(1.0 / 1.36)
    assert sd.bank_steps([1.0], [1], cscale=2.0)[0] == pytest.approx(4.0 / 2.36)
    with pytest.raises(ValueError):
        sd.bank_steps([1.0, 2.0], [1])


def test_carry_steps_known_answer_both_orders():
    assert sd.carry_steps([1.0, 1.5, 3.0]) == pytest.approx([0.5, 0.5])
    assert sd.carry_steps([1.0, 0.5, 3.0]) == pytest.approx([-0.5, 1.5])
    with pytest.raises(ValueError):
        sd.carry_steps([0.0, 1.0])
    with pytest.raises(ValueError):
        sd.carry_steps([1.0])


def test_doubled_wire_widens_the_upper_carries_of_the_file_bank():
    """The file's bank: a small unit loses more of its step to a doubled switch-node wire
    than a large one, so the carries into the upper bits grow (the first-order cause of the
    gaps at twice the wire loads, docs/failures/dco-band-gaps-at-2x.md)."""
    cb, _ = sd.stage_caps()
    one = sd.carry_steps(sd.bank_steps(cb, sd.NFIN, 1.0, 0.15))
    two = sd.carry_steps(sd.bank_steps(cb, sd.NFIN, 1.0, 0.30))
    grow = [b - a for a, b in zip(one, two)]
    assert grow == sorted(grow) and grow[-1] > 4.0 and grow[0] < 0.3


def test_parse_fins():
    assert sd.parse_fins("Nb[pn]4=2, Nb[pn]6=5") == {"Nb[pn]4": 2, "Nb[pn]6": 5}
    assert sd.parse_fins("") == {} and sd.parse_fins(None) == {}
    for bad in ("Nb[pn]4", "Nb[pn]4=0", "Nb[pn]4=x", "=3"):
        with pytest.raises(ValueError):
            sd.parse_fins(bad)


def test_bank_design_is_binary_at_1x_tt():
    d = sd.bank_design()
    e = [d["m"][k] * sd._eff(d["C"][k], 0.15 + d["cx"][k] + 0.06 * d["nf"][k]) for k in range(7)]
    assert e[0] == pytest.approx(0.091, rel=1e-6)
    assert sd.carry_steps(e) == pytest.approx([1.0] * 6, rel=1e-6)
    two = sd.bank_design(units=(1, 1, 1, 1, 1, 1, 2))
    assert two["C"][6] < d["C"][6] and two["m"][6] == 2


def test_node_load_known_answer():
    d = sd.bank_design()
    off, on = sd.node_load(d, 0, 0, 1, 1.0), sd.node_load(d, 1, 0, 1, 1.0)
    assert on - off == pytest.approx(0.091, rel=1e-6)          # band 0's step
    assert sd.node_load(d, 0, 0, 2, 1.0) > off + 0.3            # the loop wire alone adds 0.3 fF


def test_ring_fit_reproduces_the_measured_ends():
    fit = sd.ring_fit()
    d = sd.file_bank()
    for (c, w), (t0, t127) in sd.RING_ENDS.items():
        b, a = fit[c]
        assert b + a * sd.node_load(d, 0, 0, w, sd.CSCALE[c]) == pytest.approx(t0, rel=0.015)
        if t127 is not None:
            t = b + a * sd.node_load(d, 127, 32, w, sd.CSCALE[c])
            assert t == pytest.approx(t127, rel=0.01)


def test_bank_figures_of_the_file_bank():
    spread, fmax, fmin, span = sd.bank_figures(sd.file_bank())
    assert 4.5 < spread < 5.5                 # 4.97 measured for the carry into bit 6 at tt
    assert fmax == pytest.approx(4.399, rel=0.02) and fmin == pytest.approx(3.324, rel=0.01)
    faster = sd.bank_figures(sd.file_bank(), drive=1.1)
    assert faster[1] > fmax and faster[2] > fmin and faster[0] == pytest.approx(spread)
