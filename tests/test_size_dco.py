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
CB = [0.4892, 0.6743, 1.3486, 1.9072]          # the file's band0..band3 cells (fF)
CX = [0.4974, 0.3122, 0.7745, 0.2159]          # their node capacitors (fF)
NF = [1, 1, 2, 2, 3, 3, 3]                      # switch fins of band0..band6's cells
BIG = 3.2597                                    # the 14.8-LSB cell (no node capacitor)
S_BIG = 3.5897                                  # its capacitance in all, tt 1x: C, 3 fins, wire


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
                      f"Cw_m{name} m{name} vss {{{wire}}}"]
    return "\n".join(lines + [".ends dco_stage", ""])


def test_read_bank_of_the_file():
    bank = sd.read_bank()
    assert [len(cells) for cells in bank["bits"]] == [1, 1, 1, 1, 1, 2, 4]
    assert [c["node"] for c in bank["bits"][6]] == ["mbp6a", "mbp6b", "mbp6c", "mbp6d"]
    assert [bank["bits"][k][0]["C"] for k in range(4)] == CB
    assert [bank["bits"][k][0]["cx"] for k in range(4)] == CX
    for k in range(4, 7):
        assert all(c["C"] == BIG and c["cx"] == 0.0 for c in bank["bits"][k])
    for cells, nf in zip(bank["bits"], NF):
        for c in cells:
            assert c["nf"] == nf and c["wire"] == 1.0
            assert c["model"] == "nmos_slvt"
            # the same R_on S' on every cell: S' (capacitor, node capacitor, fins, one wire)
            # in proportion to the fins, the large cell's S' a third of it a fin
            s = c["C"] + c["cx"] + nf * 0.06 + 0.15
            assert s / nf == pytest.approx(S_BIG / 3, abs=2e-4)
    assert [c["C"] for c in bank["fine"]] == [0.1950] * 4 and bank["dsm"]["C"] == 0.1255
    assert bank["fine"][0]["model"] == "nmos_slvt" and bank["fine"][0]["nf"] == 1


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
    lambda t: t.replace("Cbp3 outp mbp3 {1.9072f*cscale}", "Cbp3 outp mbp3 {1.90.72f*cscale}"),
    lambda t: t.replace("Cx_mbp1 mbp1 vss {0.3122f*cscale}", "Cx_mbp1 mbp1 vss {0.3122*cscale}"),
    lambda t: t.replace("Cw_mbp4 mbp4 vss {wires*cwire*cscale}", "Cw_mbp4 mbp4 vss {cwire}"),
    lambda t: t.replace("Nbp5a mbp5a band5 vss vss nmos_slvt l=20n nfin=3",
                        "Nbp5a mbp5a band5 vss vss nmos_slvt l=20n nfin=x"),
    lambda t: t.replace("Nbn5b mbn5b band5 vss vss nmos_slvt", "Nbn5b mbn5b band5 vss vss nmos_rvt"),
    lambda t: t.replace("Nbp5b mbp5b band5 vss", "Nbp5b mbp5b band6 vss"),      # wrong bit
    lambda t: t.replace("Cbn2 outn mbn2 {1.3486f", "Cbn2 outn mbn2 {1.3487f"),  # sides differ
    lambda t: t.replace("Cbp6b outp mbp6b", "Cbp6b outn mbp6b"),               # wrong node
    lambda t: without(t, "Nbp6c"),                 # a cell without its switch
    lambda t: without(t, "Cw_mbp0"),               # ... without its wire load
    lambda t: without(t, "Cbp6d"),                 # a switch node without its capacitor
    lambda t: without(t, "Cx_mbn2"),               # a node capacitor on one side only
    lambda t: without(t, "Cfp2", "Nfp2", "Cw_mfp2"),   # three fine units a side
    lambda t: without(t, *[f"{e}b{s}3" for e in ("C", "N") for s in "pn"],
                      *[f"{e}_mb{s}3" for e in ("Cw", "Cx") for s in "pn"]),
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
    assert e[0] == pytest.approx(0.20, rel=1e-3)                 # the designed LSB (fF)
    assert e[0] == pytest.approx(CB[0] ** 2 / (S_BIG / 3), rel=1e-3)
    # bits 1 to 3 a little under binary; bits 4 to 6 one, two and four cells of 14.8 LSB each
    assert [x / e[0] for x in e] == pytest.approx([1, 1.9, 3.8, 7.6, 14.8, 29.6, 59.2], rel=2e-3)
    assert sd.carry_steps(e) == pytest.approx([0.9, 0.9, 0.9, 0.5, 0.5, 0.5], abs=2e-3)


def test_doubled_wire_moves_the_carries_of_the_file_bank_within_its_design():
    """The file's band cells have the same R_on S', not the same S' (partbank): a cell of
    smaller S' loses a larger share of its step to a doubled wire (S' / (S' + 0.15)), so the
    carries move from 1x to 2x, and the weights are set so that their lowest over the corners'
    cscale and both wire scales is 0.9 (bits 1 to 3) and 0.5 (bits 4 to 6) band steps; by the
    first-order model the highest is then 1.13 and 1.02."""
    d = sd.file_bank()
    one, two = sd.band_steps(d, 1, 1.0), sd.band_steps(d, 2, 1.0)
    s = [S_BIG / 3 * n for n in NF]
    assert [b / a for a, b in zip(one, two)] == pytest.approx(
        [x / (x + 0.15) for x in s], rel=1e-3)
    table = [sd.carry_steps(sd.band_steps(d, w, cs)) for w in (1, 2) for cs in (1.0, 1.15, 0.85)]
    lows = [min(r[k] for r in table) for k in range(6)]
    highs = [max(r[k] for r in table) for k in range(6)]
    assert lows == pytest.approx([0.9, 0.9, 0.9, 0.5, 0.5, 0.5], abs=3e-3)
    assert max(highs[:3]) == pytest.approx(1.1254, abs=2e-3)
    assert max(highs[3:]) == pytest.approx(1.0187, abs=2e-3)
    assert sd.carry_steps(two)[3:] == pytest.approx([1.0154] * 3, abs=2e-3)
    # without band0's node capacitor its node is small (0.3423 fF step against 0.36 fF of node)
    # and its step falls more at 2x (to 0.8234 of it), so the carry into bit 1, in band0 steps,
    # moves by +0.088 from 1x to 2x
    bare = sd.file_bank(without(STAGE, "Cx_mbp0", "Cx_mbn0"))
    e1, e2 = sd.band_steps(bare, 1, 1.0), sd.band_steps(bare, 2, 1.0)
    assert e2[0] / e1[0] == pytest.approx(0.8234, rel=1e-3)
    assert sd.carry_steps(e2)[0] - sd.carry_steps(e1)[0] == pytest.approx(0.088, rel=0.02)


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
    dsm_off = 0.1255 * 0.21 / (0.1255 + 0.21)
    fine_off = 0.1950 * 0.21 / (0.1950 + 0.21)
    # band 127 fine 32: every band cell and fine unit on, the dsm unit off, the loop wire
    assert sd.node_load(d, 127, 32, 1, 1.0) == pytest.approx(0.3 + all_on + 4 * 0.1950 + dsm_off,
                                                            rel=1e-6)
    # band 0 fine 0: every cell off, C - C^2 / S' each (the steps: 14.3 + 7 x 14.8 LSB of 0.20
    # fF)
    off = all_on - 0.20 * (1 + 1.9 + 3.8 + 7.6 + 7 * 14.8)
    assert sd.node_load(d, 0, 0, 1, 1.0) == pytest.approx(0.3 + off + 4 * fine_off + dsm_off,
                                                          rel=1e-3)
    # band 1 minus band 0: band0's step
    assert sd.node_load(d, 1, 0, 1, 1.0) - sd.node_load(d, 0, 0, 1, 1.0) == pytest.approx(
        0.20, rel=1e-3)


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
    assert sd.RING_ENDS[("tt", 1)] == pytest.approx((119.4647, 459.0095))
    assert sd.RING_ENDS[("ss", 1)] == pytest.approx((173.6374, 730.2130))
    fit = sd.ring_fit()
    assert fit["tt"] == pytest.approx((56.480, 14.165), rel=2e-3)     # ps, ps a fF
    _check_fit(fit, sd.RING_ENDS, sd.file_bank(), 0.007, 0.001)
    # ff takes tt's b / a times cscale: its two band-127 ends agree with one slope
    assert fit["ff"][0] / fit["ff"][1] == pytest.approx(fit["tt"][0] / fit["tt"][1] * 0.85)
    assert fit["ff"][1] == pytest.approx(10.865, rel=1e-3)


def test_ring_fit_of_cut_d_is_the_one_partbank_uses():
    """Cut D's bank and ends (before the clamps), the reference of partbank's drive."""
    fit = sd.ring_fit(sd.CUT_D_RING_ENDS, sd.CUT_D_BANK)
    assert fit["tt"] == pytest.approx((60.04, 11.062), rel=2e-3)
    _check_fit(fit, sd.CUT_D_RING_ENDS, sd.CUT_D_BANK, 0.006, 0.001)
    assert sd.bank_figures(sd.CUT_D_BANK, 1.0, fit)[1] == pytest.approx(4.549, rel=1e-3)
    # cut D's cells are cellbank's construction: the same S' on every cell
    for cells in sd.CUT_D_BANK["cells"]:
        for c, cx, nf, _ in cells:
            assert c + cx + nf * 0.06 + 0.15 == pytest.approx(4.065, abs=2e-4)


def test_partbank_gives_the_file_cells():
    d, w = sd.partbank("0.20", "1,1,2,2,3", "0.9,0.9,0.9,0.5")
    assert w == pytest.approx([1.0, 1.9, 3.8, 7.6, 14.8], abs=2e-3)
    file = sd.file_bank()
    for k in range(7):
        got, want = d["cells"][k], file["cells"][k]
        assert len(got) == len(want)
        for (c, cx, nf, _), (fc, fcx, fnf, _) in zip(got, want):
            assert (c, cx, nf) == pytest.approx((fc, fcx, fnf), abs=6e-5)
    with pytest.raises(ValueError):
        sd.partbank("0.20", "1,1,2,3", "0.9,0.9,0.9,0.5")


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
    # the carries move with the wire scale (the same R_on S', not the same S'): 0.52 step
    assert spread == pytest.approx(0.5183, abs=2e-3)
    assert fmax == pytest.approx(4.797, rel=2e-3)     # ss 2x band 0 (measured 4.7709)
    assert fmin == pytest.approx(3.3414, rel=2e-3)    # ff 1x band 127 fine 32 (3.3419)
    assert span == pytest.approx(0.8175, rel=2e-3)    # the fine unit's one wire on a small node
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


def test_nodeswing_of_the_file():
    """Every switch node's swing: k and the highest point above the switch-held lowest point
    (band6's cell k = 3.2597 / 3.5897), the slvt switch's off current from the kit table at tt
    (3 x 1373 pA on a large cell, 1373 on a fine unit), within the rails at both wire scales."""
    from asrota_bench import blocks
    rows = {r[0]: r for r in sd.nodeswing()}
    assert set(rows) >= {"mbp6a", "mbp0", "mfp0", "mdp"}
    node, k, top, ioff = rows["mbp6a"]
    assert k == pytest.approx(3.2597 / 3.5897, rel=1e-3)
    assert top == pytest.approx(blocks.SWITCH_NODE_LOW_V + 0.7 * k)
    assert ioff == pytest.approx(3 * 1373e-12, rel=0.02)
    assert rows["mfp0"][3] == pytest.approx(ioff / 3, rel=1e-3)     # a one-fin switch
    assert all(r[2] < 0.7 for r in rows.values())
    assert all(r2[1] < r1[1] for r1, r2 in zip(rows.values(),
                                               {r[0]: r for r in sd.nodeswing("2")}.values()))


def test_settle_report_known_answer():
    import numpy as np
    """Windows every 0.25 ns (from 0.125 ns) whose period rises 1 fs a window: the means over 0.5 ns either
    side of 0.5, 1 and 2 ns after 10 ns; the report stops where a window would pass t1."""
    per = np.array([(0.25e-9 * i + 0.125e-9, 250e-12 + 1e-15 * i) for i in range(200)])
    got = sd._settle_report(per, 10e-9, 12.4e-9, (0.5, 1, 2, 4), 0.5e-9)
    assert [d for d, _ in got] == [0.5, 1]
    assert got[0][1] == pytest.approx(250.0415) and got[1][1] == pytest.approx(250.0435)
    later = sd._settle_report(per, 20e-9, 40e-9, (1,), 0.5e-9)[0][1]
    assert later == pytest.approx(250.0835)     # a later change, a later window: not swapped


def test_turnoff_reads_the_lowest_point_after_the_fall(monkeypatch, tmp_path):
    """turnoff's readout on a node wave with a known answer: a dip of -0.2 V 1.3 ns after the
    fall's start and a deeper one (-0.4 V) before it (the on state's), which must not count;
    the gate's PWL starts its fall at the drive's high plateau (2.020 ns); a wave without the
    node's column fails."""
    import numpy as np
    monkeypatch.setattr(sd, "OUT", tmp_path)
    tf = 2e-9 + 20e-12

    def fake_run(deck, folder, name="deck", **kw):
        assert f"Vg g 0 PWL(0 0.7 {tf:.6g} 0.7 {tf + 1e-9:.6g} 0)" in deck
        t = np.arange(0, tf + 50.35e-9, 5e-12)
        x = 0.1 * np.sin(2 * np.pi * t / 250e-12)
        x[np.argmin(abs(t - 1.0e-9))] = -0.4
        x[np.argmin(abs(t - (tf + 1.3e-9)))] = -0.2
        g = np.interp(t, [0, tf, tf + 1e-9], [0.7, 0.7, 0.0])
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "wave.txt", np.column_stack([t, x, t, g]))
        (folder / f"{name}.log").write_text("")
        return folder / f"{name}.log"
    monkeypatch.setattr(sd.spice, "run", fake_run)
    monkeypatch.setattr(sd.spice, "run_cost", lambda text: "cost")
    rows, low, when = sd.turnoff("tt_0p70_25c", "fine", "1e-9")
    assert low == pytest.approx(-0.2) and when == pytest.approx(1.3e-9, abs=6e-12)
    assert rows[5][1] == pytest.approx(-0.2)          # the window 1.25 to 1.5 ns
    assert rows[0][1] == pytest.approx(-0.1, abs=2e-3)

    def garbled(deck, folder, name="deck", **kw):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "wave.txt").write_text("1e-12\n")
        (folder / f"{name}.log").write_text("")
        return folder / f"{name}.log"
    monkeypatch.setattr(sd.spice, "run", garbled)
    with pytest.raises(Exception):
        sd.turnoff("tt_0p70_25c", "fine", "1e-9")
