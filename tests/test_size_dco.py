"""Level 2 (measurement code): the DCO sizing script's carry table, its reader of the cell's
switched loads and its first-order bank model (sizing/size_dco.py), on known answers (the
cell's design figures: circuits/dco_stage.sp's header, docs/dco-band-cells.md) and on garbled
input."""
import re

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



# ---- the reader of the cell's switched loads (read_bank) ----

STAGE = sd.STAGE.read_text()
CB = [0.9457, 1.3374, 1.8914, 2.6748]          # the file's band0..band3 cells (fF)
CX = [2.7895, 2.3978, 1.8438, 1.0604]          # their node capacitors (fF)
BIG = 3.7352                                    # the 15.6-LSB cell (no node capacitor)
S_PRIME = 4.065                                 # every band cell's capacitance in all, tt 1x


def without(text, *names):
    """The cell's text without the lines of the named elements (each must be there)."""
    for n in names:
        text, count = re.subn(rf"^{re.escape(n)} .*\n", "", text, flags=re.M)
        assert count == 1, n
    return text


def one_unit_cell(caps, fins, wire="wires*cwire*cscale", fine=0.129, dsm=0.0851):
    """A dco_stage text of one band unit a bit (the previous cell's form), both sides alike."""
    lines = [".subckt dco_stage inp inn outp outn en band6 band5 band4 band3 band2 band1 band0"]
    for side in "pn":
        units = [(f"b{side}{k}", c, n, f"band{k}") for k, (c, n) in enumerate(zip(caps, fins))]
        units += [(f"f{side}{i}", fine, 1, f"f{side}{i}") for i in range(4)]
        units.append((f"d{side}", dsm, 1, "dsm" if side == "p" else "vss"))
        for name, c, n, gate in units:
            lines += [f"C{name} out{side} m{name} {{{c}f*cscale}}",
                      f"N{name} m{name} {gate} vss vss nmos_rvt l=20n nfin={n} adej=1e-15",
                      f"Cw_m{name} m{name} vss {{{wire}}}",
                      f"Nc_m{name} vdd vss m{name} vss nmos_slvt l=20n nfin=1 asej=0"]
    return "\n".join(lines + [".ends dco_stage", ""])


def test_read_bank_of_the_file():
    bank = sd.read_bank()
    assert [len(cells) for cells in bank["bits"]] == [1, 1, 1, 1, 1, 2, 4]
    assert [c["node"] for c in bank["bits"][6]] == ["mbp6a", "mbp6b", "mbp6c", "mbp6d"]
    assert [bank["bits"][k][0]["C"] for k in range(4)] == CB
    assert [bank["bits"][k][0]["cx"] for k in range(4)] == CX
    for k in range(4, 7):
        assert all(c["C"] == BIG and c["cx"] == 0.0 for c in bank["bits"][k])
    for cells in bank["bits"]:
        for c in cells:
            assert c["nf"] == 3 and c["wire"] == 1.0
            assert c["clamp"] == ("nmos_slvt", 1)
            # the equal S' of every cell: capacitor, node capacitor, 3 fins, one wire
            assert c["C"] + c["cx"] + 3 * 0.06 + 0.15 == pytest.approx(S_PRIME, abs=2e-4)
    assert [c["C"] for c in bank["fine"]] == [0.2281] * 4 and bank["dsm"]["C"] == 0.1453
    assert bank["fine"][0]["clamp"] == ("nmos_slvt", 1) and bank["fine"][0]["nf"] == 1


def test_read_bank_of_a_one_unit_cell_and_its_wire_multiple():
    caps, fins = [0.191, 0.3155, 0.5575, 0.9911, 1.8333, 3.5429, 6.9206], [1, 1, 1, 2, 3, 5, 10]
    text = one_unit_cell(caps, fins)
    assert sd.stage_caps(text) == (caps, 0.129)
    assert [b[0]["nf"] for b in sd.read_bank(text)["bits"]] == fins
    two = sd.read_bank(one_unit_cell(caps, fins, wire="2*wires*cwire*cscale"))
    assert {c["wire"] for b in two["bits"] for c in b} == {2.0}
    # a wire multiple of 2 is twice the wire in the model: 1 fF against 2 x 0.15 + 0.06 fF,
    # and at wire scale 2 against 4 x 0.15 + 0.06 fF
    d = sd.file_bank(one_unit_cell([1.0] * 7, [1] * 7, wire="2*wires*cwire*cscale"))
    assert sd.band_steps(d)[0] == pytest.approx(1.0 / 1.36)
    assert sd.band_steps(d, 2)[0] == pytest.approx(1.0 / 1.66)


def test_stage_caps_refuses_the_band_cells():
    with pytest.raises(ValueError, match="cells"):
        sd.stage_caps()


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("Cbp3 outp mbp3 {2.6748f*cscale}", "Cbp3 outp mbp3 {2.67.48f*cscale}"),
    lambda t: t.replace("Cx_mbp1 mbp1 vss {2.3978f*cscale}", "Cx_mbp1 mbp1 vss {2.3978*cscale}"),
    lambda t: t.replace("Cw_mbp4 mbp4 vss {wires*cwire*cscale}", "Cw_mbp4 mbp4 vss {cwire}"),
    lambda t: t.replace("Nc_mbp5a vdd vss mbp5a vss nmos_slvt l=20n nfin=1",
                        "Nc_mbp5a vdd vss mbp5a vss nmos_slvt l=20n nfin=x"),
    lambda t: t.replace("Nc_mbp5b vdd vss mbp5b", "Nc_mbp5b vdd vss mbp5a"),  # on another node
    lambda t: t.replace("Nbp5b mbp5b band5 vss", "Nbp5b mbp5b band6 vss"),      # wrong bit
    lambda t: t.replace("Cbn2 outn mbn2 {1.8914f", "Cbn2 outn mbn2 {1.8915f"),  # sides differ
    lambda t: t.replace("Cbp6b outp mbp6b", "Cbp6b outn mbp6b"),               # wrong node
    lambda t: without(t, "Nbp6c"),                 # a cell without its switch
    lambda t: without(t, "Cw_mbp0"),               # ... without its wire load
    lambda t: without(t, "Nc_mbn4"),               # ... without its clamp
    lambda t: without(t, "Cbp6d"),                 # a switch node without its capacitor
    lambda t: without(t, "Cx_mbn2"),               # a node capacitor on one side only
    lambda t: without(t, "Cfp2", "Nfp2", "Cw_mfp2", "Nc_mfp2"),   # three fine units a side
    lambda t: without(t, *[f"{e}b{s}3" for e in ("C", "N") for s in "pn"],
                      *[f"{e}_mb{s}3" for e in ("Cw", "Cx", "Nc") for s in "pn"]),
    lambda t: t.replace(".subckt dco_stage", ".subckt dco_stage2"),
])
def test_read_bank_fails_on_a_garbled_or_missing_line(garble):
    text = garble(STAGE)
    assert text != STAGE
    with pytest.raises(ValueError):
        sd.read_bank(text)
    with pytest.raises(ValueError):
        sd.file_bank(text)


# ---- the first-order model of the file's bank ----

def test_file_bank_gives_the_designed_lsb_and_carries_at_1x():
    d = sd.file_bank()
    e = sd.band_steps(d, 1, 1.0)
    assert e[0] == pytest.approx(0.22, rel=1e-3)                 # the designed LSB (fF)
    assert e[0] == pytest.approx(CB[0] ** 2 / S_PRIME, rel=1e-4)
    # bits 4 to 6: one, two and four cells of 15.6 LSB each
    assert [x / e[0] for x in e] == pytest.approx([1, 2, 4, 8, 15.6, 31.2, 62.4], rel=2e-3)
    assert sd.carry_steps(e) == pytest.approx([1, 1, 1, 0.6, 0.6, 0.6], abs=2e-3)


def test_doubled_wire_keeps_the_carries_of_the_file_bank():
    """The band cells' purpose: every cell has the same S', so a doubled wire takes the same
    share from every step (each falls to S' / (S' + 0.15)) and the carries stay within a small
    fraction of a step, at every corner's cscale."""
    d = sd.file_bank()
    one, two = sd.band_steps(d, 1, 1.0), sd.band_steps(d, 2, 1.0)
    assert two[0] == pytest.approx(CB[0] ** 2 / (S_PRIME + 0.15), rel=1e-4)     # 0.2122 fF
    assert [b / a for a, b in zip(one, two)] == pytest.approx([S_PRIME / (S_PRIME + 0.15)] * 7,
                                                              rel=1e-3)
    for cs in (1.0, 1.15, 0.85):
        c1 = sd.carry_steps(sd.band_steps(d, 1, cs))
        c2 = sd.carry_steps(sd.band_steps(d, 2, cs))
        assert c2[3:] == pytest.approx([0.6] * 3, abs=5e-3)
        assert max(abs(b - a) for a, b in zip(c1, c2)) < 0.02
    # without band0's node capacitor its node is small (1.2757 fF in all) and its step falls
    # more at 2x than the others' (to 0.8948 of it against 0.9631), so the carry into bit 1,
    # in band0 steps, moves by +0.049
    bare = sd.file_bank(without(STAGE, "Cx_mbp0", "Cx_mbn0"))
    e1, e2 = sd.band_steps(bare, 1, 1.0), sd.band_steps(bare, 2, 1.0)
    assert e2[0] / e1[0] == pytest.approx(1.2757 / 1.4257, rel=1e-4)
    assert sd.carry_steps(e2)[0] - sd.carry_steps(e1)[0] == pytest.approx(0.0488, rel=0.02)


def test_doubled_wire_widens_the_upper_carries_of_the_previous_bank():
    """History: the previous cell (one unit a bit, PREVIOUS_BANK): a small unit loses more of
    its step to a doubled switch-node wire than a large one, so the carries into the upper
    bits grow (the first-order cause of the gaps at twice the wire loads,
    docs/failures/dco-band-gaps-at-2x.md)."""
    cb, nf = sd.PREVIOUS_BANK["C"], sd.PREVIOUS_BANK["nf"]
    assert nf == sd.NFIN
    one = sd.carry_steps(sd.bank_steps(cb, nf, 1.0, 0.15))
    two = sd.carry_steps(sd.bank_steps(cb, nf, 1.0, 0.30))
    grow = [b - a for a, b in zip(one, two)]
    assert grow == sorted(grow) and grow[-1] > 4.0 and grow[0] < 0.3
    # the cells form of the same bank gives the same steps
    assert sd.band_steps(sd.PREVIOUS_BANK, 2, 1.0) == pytest.approx(
        sd.bank_steps(cb, nf, 1.0, 0.30), rel=1e-12)


def test_node_load_of_the_file_bank_known_answer():
    d = sd.file_bank()
    all_on = sum(CB) + 7 * BIG
    dsm_off = 0.1453 * 0.21 / (0.1453 + 0.21)
    fine_off = 0.2281 * 0.21 / (0.2281 + 0.21)
    # band 127 fine 32: every band cell and fine unit on, the dsm unit off, the loop wire
    assert sd.node_load(d, 127, 32, 1, 1.0) == pytest.approx(0.3 + all_on + 4 * 0.2281 + dsm_off,
                                                            rel=1e-6)
    # band 0 fine 0: every cell off, C - C^2 / S' each (the steps: 15 + 7 x 15.6 LSB of 0.22 fF)
    off = all_on - 0.22 * (15 + 7 * 15.6)
    assert sd.node_load(d, 0, 0, 1, 1.0) == pytest.approx(0.3 + off + 4 * fine_off + dsm_off,
                                                          rel=1e-3)
    # band 1 minus band 0: band0's step
    assert sd.node_load(d, 1, 0, 1, 1.0) - sd.node_load(d, 0, 0, 1, 1.0) == pytest.approx(
        0.22, rel=1e-3)


# ---- the ring fit: the file's cell, and the previous cell's as a history fixture ----

def _check_fit(fit, ends, bank, rel0, rel127):
    for (c, w), (t0, t127) in ends.items():
        b, a = fit[c]
        if t0 is not None:
            assert b + a * sd.node_load(bank, 0, 0, w, sd.CSCALE[c]) == pytest.approx(t0, rel=rel0)
        if t127 is not None:
            t = b + a * sd.node_load(bank, 127, 32, w, sd.CSCALE[c])
            assert t == pytest.approx(t127, rel=rel127)


def test_ring_fit_reproduces_the_measured_ends_of_the_file_cell():
    assert sd.RING_ENDS[("tt", 1)] == pytest.approx((1e3 / 7.6166, 1e3 / 2.2766))
    assert sd.RING_ENDS[("tt", 2)] == pytest.approx((1e3 / 6.7507, 1e3 / 2.2572))
    fit = sd.ring_fit()
    assert fit["tt"] == pytest.approx((60.04, 11.062), rel=2e-3)     # ps, ps a fF
    _check_fit(fit, sd.RING_ENDS, sd.file_bank(), 0.006, 0.001)
    # ss and ff take tt's b / a times cscale: ff's two band-127 ends agree with one slope
    assert fit["ss"][0] / fit["ss"][1] == pytest.approx(fit["tt"][0] / fit["tt"][1] * 1.15)
    assert fit["ff"][1] == pytest.approx(8.5505, rel=1e-3)


def test_ring_fit_reproduces_the_measured_ends_of_the_previous_cell():
    """History fixture: the previous cell's bank and ends, on which frontier ran."""
    fit = sd.ring_fit(sd.PREVIOUS_RING_ENDS, sd.PREVIOUS_BANK)
    assert fit["tt"] == pytest.approx((65.727, 25.544), rel=2e-3)
    _check_fit(fit, sd.PREVIOUS_RING_ENDS, sd.PREVIOUS_BANK, 0.015, 0.01)


def test_ring_fit_fails_without_both_ends_at_tt():
    with pytest.raises(ValueError):
        sd.ring_fit({("tt", 1): (130.0, None), ("tt", 2): (150.0, None)})
    with pytest.raises(ValueError):
        sd.bank_figures(sd.file_bank(), fit={"tt": (60.0, 11.0), "ss": (90.0, 14.5)})


def test_bank_figures_of_the_file_bank():
    spread, fmax, fmin, span = sd.bank_figures(sd.file_bank())
    assert spread < 0.02                      # the carries hold over wire scales and corners
    assert fmax == pytest.approx(4.549, rel=1e-3)     # ss 2x band 0, the end the fit took
    assert fmin == pytest.approx(3.464, rel=2e-3)     # ff 1x band 127 fine 32
    assert span == pytest.approx(0.769, rel=2e-3)     # the fine unit's one wire on a small node
    faster = sd.bank_figures(sd.file_bank(), drive=1.1)
    assert faster[1] > fmax and faster[2] > fmin and faster[0] == pytest.approx(spread)


def test_bank_figures_of_the_previous_bank():
    """History fixture: the previous cell's figures with its own ring fit (frontier's first
    line)."""
    fit = sd.ring_fit(sd.PREVIOUS_RING_ENDS, sd.PREVIOUS_BANK)
    spread, fmax, fmin, span = sd.bank_figures(sd.PREVIOUS_BANK, fit=fit)
    assert spread == pytest.approx(5.093, rel=2e-3)   # the carry into bit 6 over scales, corners
    assert fmax == pytest.approx(4.4495, rel=2e-3) and fmin == pytest.approx(3.3238, rel=2e-3)
    assert span == pytest.approx(0.9508, rel=2e-3)


def test_clamps_of_the_file():
    """Every switch node's clamp: k and the highest point with the lowest at vss (band6's cell
    k = 3.7352 / 4.065), the slvt clamp's leakage against the rvt switch's (1373 / (3 x 16.6)
    at tt from the kit table), within the rails at both wire scales."""
    rows = {r[0]: r for r in sd.clamps()}
    assert set(rows) >= {"mbp6a", "mbp0", "mfp0", "mdp"}
    node, k, top, ratio = rows["mbp6a"]
    assert k == pytest.approx(3.7352 / 4.065, rel=1e-3) and top == pytest.approx(0.7 * k)
    assert ratio == pytest.approx(1373 / (3 * 16.5983), rel=0.02)
    assert rows["mfp0"][3] == pytest.approx(3 * ratio, rel=1e-3)     # a one-fin switch
    assert all(r[2] < 0.7 for r in rows.values())
    assert all(r2[1] < r1[1] for r1, r2 in zip(rows.values(), {r[0]: r for r in sd.clamps("2")}.values()))
