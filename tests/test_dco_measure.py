"""Level 2 (measurement code): the DCO bench's own measurements (benches/dco_measure.py), on
signals and tables with known answers, and on missing or garbled ngspice output."""
import numpy as np
import pytest

import dco_measure as dm
from asrota_bench.measure import MeasureError
from asrota_bench.spice import SimError

VDD = 0.7


def phases(period, t_end, n=8, step=0.5e-12, tr=10e-12, skew=None):
    """n clock phases, phase k's rising edge at k*period/n (+ skew[k]), 50 % duty, linear
    edges of tr."""
    t = np.arange(0.0, t_end, step)
    out = []
    for k in range(n):
        d = k * period / n + (skew[k] if skew is not None else 0.0)
        ph = ((t - d) % period) / period
        r = tr / period
        v = np.where(ph < 0.5, VDD, 0.0)
        up = ph < r / 2
        v[up] = VDD * (0.5 + ph[up] / r)
        dn = (ph >= 0.5 - r / 2) & (ph < 0.5 + r / 2)
        v[dn] = VDD * (0.5 - (ph[dn] - 0.5) / r)
        late = ph >= 1 - r / 2
        v[late] = VDD * (0.5 - (1 - ph[late]) / r)
        out.append(v)
    return t, out


def test_window_period_known_and_factor_of_two():
    t, ph = phases(250e-12, 2e-9)
    assert dm.window_period(t, ph, VDD, 0.3e-9, 1.0e-9) == pytest.approx(250e-12, abs=0.02e-12)
    t2, ph2 = phases(500e-12, 4e-9)
    assert dm.window_period(t2, ph2, VDD, 0.3e-9, 2.0e-9) == pytest.approx(500e-12, abs=0.02e-12)


def test_window_period_uses_only_its_window():
    # 250 ps up to 1 ns, then 200 ps: a window after the change sees 200 ps only
    t, a = phases(250e-12, 1e-9, n=1)
    t2, b = phases(200e-12, 1e-9, n=1)
    tt = np.concatenate([t, t2 + 1e-9])
    v = np.concatenate([a[0], b[0]])
    assert dm.window_period(tt, [v], VDD, 1.05e-9, 2e-9) == pytest.approx(200e-12, abs=0.02e-12)
    assert dm.window_period(tt, [v], VDD, 0.0, 0.99e-9) == pytest.approx(250e-12, abs=0.02e-12)


def test_window_period_a_little_over_one_period_is_enough():
    t, ph = phases(250e-12, 2e-9)
    assert dm.window_period(t, ph, VDD, 0.30e-9, 0.62e-9) == pytest.approx(250e-12,
                                                                          abs=0.02e-12)


def test_window_period_rejects_phases_out_of_order():
    t, ph = phases(250e-12, 2e-9)
    with pytest.raises(MeasureError):
        dm.window_period(t, [ph[0], ph[2], ph[1]] + ph[3:], VDD, 0.3e-9, 1.5e-9)


def test_window_period_needs_enough_edges_and_an_ordered_window():
    t, ph = phases(250e-12, 2e-9)
    with pytest.raises(MeasureError):
        dm.window_period(t, ph, VDD, 0.30e-9, 0.45e-9)
    with pytest.raises(MeasureError):
        dm.window_period(t, ph, VDD, 1.0e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        dm.window_period(t, [np.zeros_like(t)], VDD, 0.0, 2e-9)


def test_settle_windows():
    sched = [(0.0, 0, 0, 0), (1e-9, 0, 16, 0), (1.5e-9, 0, 32, 0)]
    w = dm.settle_windows(sched, 2e-9, [200e-12, 250e-12, 100e-12], 0.5)
    assert w == [(pytest.approx(100e-12), 1e-9), (pytest.approx(1.125e-9), 1.5e-9),
                 (pytest.approx(1.55e-9), 2e-9)]
    with pytest.raises(MeasureError):
        dm.settle_windows(sched, 2e-9, [200e-12, 250e-12, 2e-9], 0.5)
    with pytest.raises(MeasureError):
        dm.settle_windows(sched, 2e-9, [200e-12], 0.5)


def test_lock_band_picks_nearest_middle_in_both_orders():
    # bands 5 and 6 both hold 4.0; band 6's middle is nearer
    a = {5: (4.02, 3.99, 3.96), 6: (4.03, 4.001, 3.97), 7: (3.98, 3.95, 3.92)}
    assert dm.lock_band(a, 4.0) == 6
    b = {6: (4.03, 3.99, 3.96), 5: (4.02, 4.001, 3.97), 7: (3.98, 3.95, 3.92)}
    assert dm.lock_band(b, 4.0) == 5
    with pytest.raises(MeasureError):
        dm.lock_band({1: (4.5, 4.4, 4.3), 2: (3.9, 3.8, 3.7)}, 4.0)


def test_gain_per_code_sign_and_scale():
    codes = np.arange(33)
    f = 4.0e9 - 1.7e6 * codes
    assert dm.gain_per_code(codes, f) == pytest.approx(-1.7e6, rel=1e-9)
    assert dm.gain_per_code(codes, 4.0e9 + 3.4e6 * codes) == pytest.approx(3.4e6, rel=1e-9)
    with pytest.raises(MeasureError):
        dm.gain_per_code([1, 2], [1.0])
    with pytest.raises(MeasureError):
        dm.gain_per_code([1, 1], [1.0, 2.0])
    with pytest.raises(MeasureError):
        dm.gain_per_code([1, 2, 3], [1.0, np.nan, 2.0])


def test_band_gain_centred_and_at_the_ends():
    table = {b: (0.0, 5.0e9 - 40e6 * b, 0.0) for b in range(4)}
    assert dm.band_gain(table, 1) == pytest.approx(-40e6)
    assert dm.band_gain(table, 0) == pytest.approx(-40e6)
    assert dm.band_gain(table, 3) == pytest.approx(-40e6)
    with pytest.raises(MeasureError):
        dm.band_gain(table, 9)
    with pytest.raises(MeasureError):
        dm.band_gain({0: (1, 2, 3)}, 0)


def test_nearest_code_and_worst_in_both_orders():
    assert dm.nearest_code([0, 1, 2], [4.2, 4.01, 3.9], 4.0) == 1
    assert dm.nearest_code([2, 1, 0], [3.9, 4.01, 4.2], 4.0) == 1
    assert dm.worst([1.0, 3.0, 2.0]) == 3.0
    assert dm.worst([3.0, 1.0, 2.0]) == 3.0
    with pytest.raises(MeasureError):
        dm.worst([])
    with pytest.raises(MeasureError):
        dm.worst([1.0, np.nan])


def write_wave(path, t, cols):
    np.savetxt(path, np.column_stack([t] + list(cols)))


def test_phase_error_from_wave_known_skew(tmp_path):
    period = 250e-12
    skew = [0.0] * 8
    skew[3] = 1.5e-12          # phase 3 late by 1.5 ps: spacing 2->3 long, 3->4 short
    t, ph = phases(period, 1.5e-9, skew=skew)
    write_wave(tmp_path / "w.txt", t, ph)
    names = [f"q{k}" for k in range(8)]
    err = dm.phase_error_from_wave(tmp_path / "w.txt", names, VDD)
    # the mean period is unchanged; the worst spacing error is the skew
    assert err == pytest.approx(1.5e-12, abs=0.05e-12)
    t, ph = phases(period, 1.5e-9)
    write_wave(tmp_path / "w0.txt", t, ph)
    assert dm.phase_error_from_wave(tmp_path / "w0.txt", names, VDD) < 0.05e-12
    # phases in the wrong order can't be judged: it fails
    write_wave(tmp_path / "wr.txt", t, ph[::-1])
    with pytest.raises(MeasureError):
        dm.phase_error_from_wave(tmp_path / "wr.txt", names, VDD)


def test_periods_from_wave_known(tmp_path):
    t, ph = phases(250e-12, 2e-9)
    write_wave(tmp_path / "w.txt", t, ph)
    names = [f"q{k}" for k in range(8)]
    p = dm.periods_from_wave(tmp_path / "w.txt", names, VDD, [(0.2e-9, 1e-9), (1e-9, 2e-9)])
    assert p == [pytest.approx(250e-12, abs=0.02e-12)] * 2


def test_missing_or_garbled_output_fails(tmp_path):
    names = [f"q{k}" for k in range(8)]
    with pytest.raises(SimError):
        dm.periods_from_wave(tmp_path / "none.txt", names, VDD, [(0, 1e-9)])
    (tmp_path / "garbled.txt").write_text("0 0.1 0.2\n1e-12 x y\n")
    with pytest.raises(SimError):
        dm.periods_from_wave(tmp_path / "garbled.txt", ["q0", "q1"], VDD, [(0, 1e-9)])
    t, ph = phases(250e-12, 2e-9)
    write_wave(tmp_path / "short.txt", t, ph[:7])       # a column missing
    with pytest.raises(SimError):
        dm.phase_error_from_wave(tmp_path / "short.txt", names, VDD)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises((SimError, MeasureError)):
        dm.phase_error_from_wave(tmp_path / "empty.txt", names, VDD)
    write_wave(tmp_path / "flat.txt", t, [np.zeros_like(t)] * 8)   # no oscillation
    with pytest.raises(MeasureError):
        dm.phase_error_from_wave(tmp_path / "flat.txt", names, VDD)


def test_merge_parallel_sums_fins_and_keeps_the_rest():
    from asrota_bench import spice
    net = """.subckt a x y vdd vss
Na1 y x vss vss nmos_slvt l=20n nfin=1 adej=1e-15 asej=1e-15 pdej=1e-7 psej=1e-7
Na2 y x vss vss nmos_slvt l=20n nfin=2 adej=2e-15 asej=2e-15 pdej=2e-7 psej=2e-7
Nb1 y x vdd vdd pmos_slvt l=20n nfin=1 adej=1e-15 asej=1e-15 pdej=1e-7 psej=1e-7
Nc1 y x vss vss nmos_slvt l=40n nfin=1 adej=1e-15 asej=1e-15 pdej=1e-7 psej=1e-7
Nd1 y x vss vss nmos_slvt l=20n nfin=1 adej=1e-15 asej=1e-15 pdej=1e-7 psej=1e-7 delvtrand=0.01
Cw y vss 1f
.ends a
.subckt b x y vdd vss
Na1 y x vss vss nmos_slvt l=20n nfin=1 adej=1e-15 asej=1e-15 pdej=1e-7 psej=1e-7
.ends b
"""
    out = spice.merge_parallel(net)
    lines = [ln for ln in out.splitlines() if ln.startswith("N")]
    # Na1 + Na2 merged (3 fins, areas summed); the pmos, the 40 nm device, the device with
    # an offset and the device of another subcircuit stay
    assert len(lines) == 5
    merged = [ln for ln in lines if ln.startswith("Na1 y x vss vss nmos_slvt l=20n")][0]
    assert "nfin=3" in merged and "adej=3e-15" in merged and "psej=3e-07" in merged
    assert any("delvtrand" in ln for ln in lines)
    assert any("l=40n" in ln for ln in lines)
    assert out.count("Cw y vss 1f") == 1
    b = out[out.index(".subckt b"):]
    assert "nfin=1" in b


def test_merge_parallel_needs_the_areas():
    from asrota_bench import spice
    net = ".subckt a x y\nNa1 y x 0 0 nmos_slvt l=20n nfin=1\nNa2 y x 0 0 nmos_slvt l=20n nfin=1\n.ends a\n"
    with pytest.raises(ValueError):
        spice.merge_parallel(net)


def test_read_cost_reads_rusage_and_fails_without_it(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Total iterations = 6583\nAccepted timepoints = 1624\n"
                   "Rejected timepoints = 1\nTotal analysis time (seconds) = 22.9355\n")
    assert dm.read_cost(log) == (1624.0, pytest.approx(22.9355))
    with pytest.raises(MeasureError):
        dm.read_cost(tmp_path / "none.log")
    log.write_text("Accepted timepoints = 1624\n")
    with pytest.raises(MeasureError):
        dm.read_cost(log)
    log.write_text("Accepted timepoints = x\nTotal analysis time (seconds) = 1\n")
    with pytest.raises(MeasureError):
        dm.read_cost(log)


def test_fine_span_lsb_in_band_steps():
    # band step 2 ps everywhere, fine span 4 ps: two band steps; a span of 3 ps at band 11
    period = {}
    for b in range(10, 14):
        period[(b, 0, 0)] = 200e-12 + 2e-12 * b
        period[(b, 32, 0)] = period[(b, 0, 0)] + (3e-12 if b == 11 else 4e-12)
    spans = dm.fine_span_lsb(period, range(10, 14))
    assert spans == [pytest.approx(2.0), pytest.approx(1.5), pytest.approx(2.0),
                     pytest.approx(2.0)]
    with pytest.raises(MeasureError):
        dm.fine_span_lsb({(10, 0, 0): 1e-10}, [10])


def test_mismatch_deck_gives_every_transistor_an_offset():
    import dco_deck
    # the leaf as it is: the deck reads its switched loads for the switch nodes' start
    net = (dco_deck.ROOT / "circuits" / "dco_stage.sp").read_text()
    text = dco_deck.deck("* header\n", net, dco_deck.parents_inline(), [(0.0, 5, 3, 1)], 1e-9,
                         1e-12, with_mismatch=True)
    devs = [ln for ln in text.splitlines() if ln.strip()[:1] in ("N", "n")]
    # the leaf's device, dco_core's bus dummies (parents inline) and the bench's gate loads
    assert len(devs) >= 1 + 28 + 2
    assert all("delvtrand" in ln for ln in devs)
    assert any(ln.startswith("Ndvp1 ") for ln in devs)          # a dco_core dummy
    assert any(ln.startswith("Nmxlp ") or ln.startswith("Nd16p ") for ln in devs)
    # a parent brought in by .include would hide its devices from the offsets: refused
    with pytest.raises(ValueError):
        dco_deck.mismatch("* x\n.include circuits/dco_core.sp\n")
    nominal = dco_deck.deck("* header\n", net, dco_deck.parents_inline(), [(0.0, 5, 3, 1)],
                            1e-9, 1e-12)
    assert "delvtrand" not in nominal


def test_switch_ic_follows_the_first_code():
    import dco_deck
    from asrota_bench import spice
    vdd = spice.corner()["vdd"]
    ic = {k: float(v) for k, v in (x.split("=") for x in dco_deck.switch_ic(5, 9, 1))}
    from asrota_bench import blocks
    low = blocks.SWITCH_NODE_LOW_V
    # band 5 = bits 0 and 2 on
    assert ic["v(xcore.xring.xs2.mbp0)"] == 0 and ic["v(xcore.xring.xs2.mbn2)"] == 0
    # an off node's switch holds its lowest point at low: low + k v_ring, so low on outp
    # (parked low) and low + k vdd on outn (parked high); a 14.8-LSB cell of band6 has
    # k = 3.2597 / 3.5897
    assert ic["v(xcore.xring.xs2.mbp1)"] == pytest.approx(low, abs=1e-4)
    k6 = 3.2597 / (3.2597 + 3 * 0.06 + 0.15)
    assert ic["v(xcore.xring.xs1.mbn6a)"] == pytest.approx(low + k6 * vdd, abs=1e-4)
    # band1 (nfin 1, with its Cx) has a third of the large cell's S': k = 0.6743 / 1.1966
    assert ic["v(xcore.xring.xs2.mbn1)"] == pytest.approx(low + 0.6743 / (3.5897 / 3) * vdd,
                                                         abs=1e-4)
    # fine 9: fine[0..8] on; fine[8] is stage 0's fp1, fine[4] stage 0's fn0, fine[12] off
    assert ic["v(xcore.xring.xs0.mfp1)"] == 0 and ic["v(xcore.xring.xs0.mfn0)"] == 0
    # an off fine unit on outn: k of 0.1950 fF over 0.1950 + 0.06 + 0.15 fF, times vdd
    assert ic["v(xcore.xring.xs0.mfn1)"] == pytest.approx(low + 0.1950 / 0.4050 * vdd,
                                                         abs=1e-4)
    assert ic["v(xcore.xring.xs1.mfp1)"] == pytest.approx(low, abs=1e-4) and ic["v(xcore.xring.xs1.mdn)"] > 0.3 * vdd
    assert ic["v(xcore.xring.xs0.mdp)"] == 0
    # band 5 = bits 0 and 2 on; bit 6's four cells and bit 5's two off, each its own node
    for cell in "abcd":
        assert ic[f"v(xcore.xring.xs1.mbn6{cell})"] > 0.8 * vdd
    assert ic["v(xcore.xring.xs1.mbn5b)"] > 0.8 * vdd
    assert max(ic.values()) < vdd
    # 11 band cells (bits 0 to 3, one of bit 4, two of bit 5, four of bit 6), 4 fine and the
    # dsm (or its dummy) on each side, 4 stages
    assert len(ic) == 4 * (2 * 11 + 2 * 4 + 2)


def test_switch_bit_and_node_caps():
    from asrota_bench import blocks
    assert blocks.switch_bit("mbp6c") == "band6" and blocks.switch_bit("mbn0") == "band0"
    assert blocks.switch_bit("mfp3") is None and blocks.switch_bit("mdp") is None
    assert blocks.switch_bit("mbp6cc") is None
    import dco_deck
    net = (dco_deck.ROOT / "circuits" / "dco_stage.sp").read_text()
    cx = blocks.switch_node_caps(net)
    assert cx["mbp0"] == pytest.approx(0.4974e-15) and cx["mbn3"] == pytest.approx(0.2159e-15)
    assert cx["mbp6a"] == 0.0 and cx["mfp0"] == 0.0
    assert cx["mbp2"] > cx["mbp0"] > cx["mbp1"] > cx["mbp3"] > 0
    with pytest.raises(MeasureError):     # a node capacitor on a net that is no switch node
        blocks.switch_node_caps(net.replace("Cx_mbp0 mbp0 ", "Cx_mbp0 mbq0 "))


def test_band_settle_is_the_nodes_for_every_bit(monkeypatch):
    """Every band bit's switch nodes settle through their switches in NODE_SETTLE after the bit
    turns off; a bit with no cell, or a cell without its switch, fails."""
    import importlib.util
    import os
    import dco_deck
    spec = importlib.util.spec_from_file_location("dco_bench",
                                                  dco_deck.ROOT / "benches" / "dco.py")
    dco = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(dco)
    for key in [k for k in os.environ if k.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0p70_25c")
    net = (dco_deck.ROOT / "circuits" / "dco_stage.sp").read_text()
    s = dco.band_settle_s(net)
    assert s == [pytest.approx(4e-9)] * 7 and dco.NODE_SETTLE == pytest.approx(4e-9)
    with pytest.raises(MeasureError):
        dco.band_settle_s(net.replace("mbp4", "mzp4"))
    with pytest.raises(MeasureError):                          # a band6 cell's switch missing
        dco.band_settle_s(net.replace("\nNbp6b ", "\n* Nbp6b "))


def test_switch_ic_at_the_switch_held_level(monkeypatch):
    """Known answer: an off node starts at SWITCH_NODE_LOW_V + k v_ring (k = C / S' from the
    cell's text), an on node at 0; band 5 = bits 0 and 2 on, fine 9, dsm on.  A cell without
    a switch, or no dco_stage, fails."""
    import os
    from asrota_bench import blocks
    import dco_deck
    for key in [k for k in os.environ if k.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0p70_25c")
    net = (dco_deck.ROOT / "circuits" / "dco_stage.sp").read_text()
    ic = dict(x.split("=") for x in dco_deck.switch_ic(5, 9, 1, netlist=net))
    low = blocks.SWITCH_NODE_LOW_V
    assert low == pytest.approx(-0.030)
    assert float(ic["v(xcore.xring.xs0.mbp0)"]) == 0.0              # band bit 0 on
    assert float(ic["v(xcore.xring.xs0.mbp2)"]) == 0.0              # band bit 2 on
    assert float(ic["v(xcore.xring.xs0.mdp)"]) == 0.0               # dsm on, stage 0
    # band6's large cell off on outp (parked low): its lowest point
    assert float(ic["v(xcore.xring.xs1.mbp6a)"]) == pytest.approx(low, abs=1e-4)
    # the same cell on outn (parked high, vdd 0.70): k = 3.2597 / (3.2597 + 3 x 0.06 + 0.15)
    k = 3.2597 / (3.2597 + 0.18 + 0.15)
    assert float(ic["v(xcore.xring.xs1.mbn6a)"]) == pytest.approx(low + k * 0.70, abs=1e-4)
    with pytest.raises(MeasureError):
        dco_deck.switch_ic(5, 9, 1, netlist=net.replace("\nNbp3 ", "\n* Nbp3 "))
    with pytest.raises(MeasureError):
        dco_deck.switch_ic(5, 9, 1, netlist="* no dco_stage here\n")


def _offset_run(tmp_path, seed, name):
    """Two instances of a one-transistor cell biased near threshold, in a mismatch deck of
    the DCO bench's kind: their drain voltages show the offsets drawn."""
    import dco_deck
    from asrota_bench import spice
    net = (".subckt cell d g vdd\nNn d g 0 0 nmos_rvt l=20n nfin=1\nR1 vdd d 100k\n"
           ".ends cell\n")
    deck = dco_deck.mismatch(
        spice.header_text(seed=seed) + net + "Xa da g vdd cell\nXb db g vdd cell\n"
        "Vdd vdd 0 {vdd}\nVg g 0 0.3\n.control\nop\nprint v(da) v(db)\nquit\n.endc\n.end\n")
    log = spice.run(deck, tmp_path / name)
    return tuple(spice.read_meas(log, ["v(da)", "v(db)"]).values())


def test_offsets_differ_between_seeds_and_repeat_with_one(tmp_path):
    a1 = _offset_run(tmp_path, 1, "s1")
    a1b = _offset_run(tmp_path, 1, "s1b")
    a2 = _offset_run(tmp_path, 2, "s2")
    assert a1 == a1b                              # one seed, the same offsets
    assert abs(a1[0] - a2[0]) > 1e-4 or abs(a1[1] - a2[1]) > 1e-4   # two seeds differ
    assert abs(a1[0] - a1[1]) > 1e-4              # each instance draws its own


def test_settle_windows_one_guard_for_each_entry():
    sched = [(0.0, 0, 0, 0), (1e-9, 0, 16, 0), (2e-9, 0, 32, 0)]
    w = dm.settle_windows(sched, 3e-9, [200e-12, 250e-12, 100e-12], [0.5, 2.0, 1.0])
    assert w[0][0] == pytest.approx(100e-12) and w[1][0] == pytest.approx(1.5e-9)
    assert w[2][0] == pytest.approx(2.1e-9)
    with pytest.raises(MeasureError):
        dm.settle_windows(sched, 3e-9, [200e-12, 250e-12, 100e-12], [0.5, 2.0])


def test_band_off_settle_takes_the_bits_turned_off():
    settle = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9]
    assert dm.band_off_settle(15, 16, settle) == pytest.approx(4e-9)    # bits 0..3 off
    assert dm.band_off_settle(16, 15, settle) == pytest.approx(5e-9)    # bit 4 off
    assert dm.band_off_settle(79, 15, settle) == pytest.approx(7e-9)    # bit 6 off
    assert dm.band_off_settle(15, 79, settle) == 0.0                    # bit 6 on only
    assert dm.band_off_settle(3, 2, settle) == pytest.approx(1e-9)
    with pytest.raises(MeasureError):
        dm.band_off_settle(128, 0, settle)


def test_unit_step_needs_base_either_side_and_cancels_a_drift():
    labels = ["base", "dsm", "base", "u", "base"]
    # a linear drift of 1 a window plus steps of 5 (dsm) and 10 (u)
    f = [0.0, 1.0 + 5.0, 2.0, 3.0 + 10.0, 4.0]
    assert dm.unit_step(f, labels, "dsm") == pytest.approx(5.0)
    assert dm.unit_step(f, labels, "u") == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        dm.unit_step(f, ["dsm", "base", "base", "u", "base"], "dsm")
    with pytest.raises(MeasureError):
        dm.unit_step(f, labels, "missing")
    with pytest.raises(MeasureError):
        dm.unit_step(f[:4], labels, "dsm")


def _coded_phases(periods_by_window, n_per, phases_n=8, step=5e-12, tr=15e-12, jitter=0.0,
                  seed=1):
    """Eight phases whose period is periods_by_window[i] through window i (n_per periods
    each), linear edges of tr, sampled every `step` (the bench's 50 steps a cycle), each
    edge moved by a seeded gaussian of sigma `jitter`.  Returns t, the phases and the
    windows' (start, end)."""
    rng = np.random.default_rng(seed)
    rises, t, wins = [], 0.0, []
    for p in periods_by_window:
        t0 = t
        for _ in range(n_per):
            rises.append((t, p))
            t += p
        wins.append((t0, t))
    t_grid = np.arange(0.0, t, step)
    out = []
    for k in range(phases_n):
        xs, ys = [], []
        for r, p in rises:
            e_up = r + k * p / phases_n + rng.normal(0, jitter)
            e_dn = e_up + p / 2 + rng.normal(0, jitter)
            xs += [e_up - tr / 2, e_up + tr / 2, e_dn - tr / 2, e_dn + tr / 2]
            ys += [0.0, VDD, VDD, 0.0]
        out.append(np.interp(t_grid, xs, ys))
    return t_grid, out, wins


def test_the_bench_resolves_a_half_unit_step_at_ff():
    # the ff corner's fine unit is 0.100 ps of period at 250 ps, the dsm half unit 0.050 ps:
    # windows of 11 periods read over the last 8 after a guard of 3 on q1..q7 at 5 ps steps,
    # edges scattered by 0.01 ps rms and a drift of 0.002 ps a window, as the bench runs them
    base, fine, half = 250e-12, 0.100e-12, 0.050e-12
    labels = ["base", "dsm", "base", "fine17", "base", "dsm", "base", "fine17", "base"]
    step = {"base": 0.0, "dsm": half, "fine17": fine}
    per = [base + step[lab] + 0.002e-12 * i for i, lab in enumerate(labels)]
    t, ph, wins = _coded_phases(per, 11, jitter=0.01e-12)
    q = ph[1:]
    ps = [dm.window_period(t, q, VDD, a + 3 * p, b) for (a, b), p in zip(wins, per)]
    f = [1 / p for p in ps]
    kd, kf = dm.unit_step(f, labels, "dsm"), dm.unit_step(f, labels, "fine17")
    assert 1e12 * dm.unit_step(ps, labels, "dsm") == pytest.approx(0.050, abs=0.005)
    assert 1e12 * dm.unit_step(ps, labels, "fine17") == pytest.approx(0.100, abs=0.005)
    assert kd / kf == pytest.approx(0.5, abs=0.05)
    assert kd < 0 and kf < 0                       # a loaded unit slows the ring
    # a whole unit on the dsm line reads as a whole unit: a factor of two is seen
    per2 = [base + (fine if lab != "base" else 0.0) for lab in labels]
    t2, ph2, wins2 = _coded_phases(per2, 11, jitter=0.01e-12)
    ps2 = [dm.window_period(t2, ph2[1:], VDD, a + 3 * p, b) for (a, b), p in zip(wins2, per2)]
    assert 1e12 * dm.unit_step(ps2, labels, "dsm") == pytest.approx(0.100, abs=0.005)


def test_band_lsb_gain_leaves_out_the_carries():
    # plain steps of -30 MHz, carries into bit 3 and up (into 48 and 40) of -15: the median
    # of the plain steps around band 48 is -30 whichever way round
    table = {}
    f = 4.4e9
    for b in range(40, 57):
        f += -15e6 if b % 8 == 0 else -30e6
        table[b] = (f + 50e6, f, f - 50e6)
    assert dm.band_lsb_gain(table, 48) == pytest.approx(-30e6)
    assert dm.band_gain(table, 48) == pytest.approx(-22.5e6)     # the centred difference
    with pytest.raises(MeasureError):
        dm.band_lsb_gain({47: (1, 1, 1), 48: (1, 1, 1)}, 48)
