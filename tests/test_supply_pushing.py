"""The DCO's supply pushing (benches/asrota_bench/supply.py, the DCO bench's step 4 and the model
bench's dco_pushing): the measure against known answers on synthetic frequency pairs (a factor
of 2 and a swapped sign are caught), missing or garbled inputs that must fail, the header's
supply moved once and only once, and the DCO bench's figure from runs that can't be measured
(failed) or can't be read (the bench stops)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from asrota_bench import spice, supply  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

HEADER = ("* tt_0p70_25c\n.include /kit/models/7nm_TT.pm\n.option seed=1\n.temp 25\n"
          ".param vdd=0.7\n.param cscale=1.0\n.param rscale=1.0\n.param cwire=1.5e-16\n"
          ".param sigvt=0.015\n")


def _pair(f0, k_per_v, vdd=0.7, dv=0.01):
    """Frequencies of a DCO whose frequency is f0 (1 + k (v - vdd)) at vdd -+ dv."""
    v_lo, v_hi = vdd - dv, vdd + dv
    return f0 * (1 + k_per_v * (v_lo - vdd)), f0 * (1 + k_per_v * (v_hi - vdd)), v_lo, v_hi


@pytest.mark.parametrize("k", [0.8, 2.5, -0.3])
def test_pushing_known_answer(k):
    # a straight line through 4 GHz at 0.7 V: the centred difference over the mean is exact
    f_lo, f_hi, v_lo, v_hi = _pair(4.0e9, k)
    assert supply.pushing_per_v(f_lo, f_hi, v_lo, v_hi) == pytest.approx(k, rel=1e-9)


def test_pushing_catches_a_factor_of_two_and_a_swapped_sign():
    f_lo, f_hi, v_lo, v_hi = _pair(4.0e9, 1.2)
    got = supply.pushing_per_v(f_lo, f_hi, v_lo, v_hi)
    # 1.2 /V: 4.0 GHz -+ 48 MHz over 20 mV (2.4 MHz/mV); half the step or twice it is another
    assert got == pytest.approx(1.2, rel=1e-9)
    assert abs(got - 0.6) > 0.5 and abs(got - 2.4) > 1.0
    assert (f_hi - f_lo) / 1e6 / 20 == pytest.approx(4.8, rel=1e-9)
    # the frequencies in the other order: the sign turns (a slower DCO at the higher supply)
    assert supply.pushing_per_v(f_hi, f_lo, v_lo, v_hi) == pytest.approx(-1.2, rel=1e-9)
    # relative to the pair's mean, not to either end: 1 % apart at 3.96 and 4.04 GHz
    assert supply.pushing_per_v(3.96e9, 4.04e9, 0.69, 0.71) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), 0.0, -4e9, "4e9", True])
def test_pushing_refuses_a_missing_or_garbled_frequency(bad):
    with pytest.raises(MeasureError):
        supply.pushing_per_v(bad, 4.0e9, 0.69, 0.71)
    with pytest.raises(MeasureError):
        supply.pushing_per_v(4.0e9, bad, 0.69, 0.71)


def test_pushing_refuses_supplies_out_of_order():
    for v_lo, v_hi in ((0.71, 0.69), (0.70, 0.70), (None, 0.71), (0.69, float("nan"))):
        with pytest.raises(MeasureError):
            supply.pushing_per_v(3.99e9, 4.01e9, v_lo, v_hi)


def test_supply_points():
    assert supply.supply_points(0.665) == pytest.approx((0.655, 0.675), abs=1e-12)
    assert supply.SUPPLY_STEP_V == 0.010
    for bad in (0.0, -0.7, None, float("nan")):
        with pytest.raises(MeasureError):
            supply.supply_points(bad)
    with pytest.raises(MeasureError):
        supply.supply_points(0.7, step=0.8)


def test_header_supply_moved_once():
    out = supply.header_at_vdd(HEADER, 0.69)
    assert ".param vdd=0.69\n" in out and ".param vdd=0.7\n" not in out
    # nothing else changes
    assert out.replace(".param vdd=0.69", ".param vdd=0.7") == HEADER
    # a header with vdd among other parameters on one line
    one = supply.header_at_vdd(".param cscale=1 vdd = 0.735 rscale=1\n", 0.745)
    assert one == ".param cscale=1 vdd = 0.745 rscale=1\n"
    # vddx is not vdd
    assert "vddx=1" in supply.header_at_vdd(".param vddx=1\n.param vdd=0.7\n", 0.71)


@pytest.mark.parametrize("text", ["* no supply\n.temp 25\n",
                                  ".param vdd=0.7\n.param vdd=0.7\n"])
def test_header_without_one_supply_fails(text):
    with pytest.raises(spice.SimError):
        supply.header_at_vdd(text, 0.69)


@pytest.mark.parametrize("bad", [None, 0.0, -0.7, float("nan")])
def test_header_refuses_a_garbled_supply(bad):
    with pytest.raises(spice.SimError):
        supply.header_at_vdd(HEADER, bad)


def test_dco_deck_moves_the_supply_and_the_switch_nodes():
    """The DCO bench's deck at a moved supply: the header's vdd is the moved one (the Vdd
    source and every source level are {vdd}), the switch nodes' initial levels follow it."""
    import dco_deck
    net = spice.merge_parallel(spice.leaf_netlist_text())
    kw = dict(nodes=("q1",))
    base = dco_deck.deck(HEADER, net, dco_deck.parents_inline(), [(0.0, 40, 16, 0)], 1e-9,
                         5e-12, **kw)
    low = dco_deck.deck(HEADER, net, dco_deck.parents_inline(), [(0.0, 40, 16, 0)], 1e-9,
                        5e-12, vdd=0.69, **kw)
    assert ".param vdd=0.69" in low and ".param vdd=0.69" not in base
    assert "Vdd vdd 0 {vdd}" in low

    def ics(text):
        out = {}
        for line in text.splitlines():
            if line.startswith(".ic") and "mb" in line:
                for item in line.split()[1:]:
                    k, v = item.split("=")
                    out[k] = float(v)
        return out
    a, b = ics(base), ics(low)
    assert a.keys() == b.keys() and a
    off = [k for k in a if a[k] > 0]
    assert off, "no switch node held off at band 40"
    # every off node's level is a share of vdd (plus a coupled part of it): lower at 0.69 V
    assert all(b[k] < a[k] for k in off)
    assert all(b[k] == 0 for k in a if a[k] == 0)


def _net():
    return spice.merge_parallel(spice.leaf_netlist_text())


def _stub_run_many(results):
    def run_many(tasks, workers=None):
        out = results.pop(0)
        if isinstance(out, Exception):
            raise out
        return out
    return run_many


def test_dco_bench_figure_from_two_runs(monkeypatch, capsys):
    import dco
    f_lo, f_hi, v_lo, v_hi = _pair(4.0e9, 1.5)
    monkeypatch.setattr(spice, "run_many", _stub_run_many([[[1 / f_lo], [1 / f_hi]]]))
    figs = {}
    c = {"vdd": 0.7, "name": "tt_0p70_25c"}
    dco.supply_pushing(c, HEADER, _net(), 40, 17, 250e-12, figs)
    assert figs["supply_pushing_per_v"] == pytest.approx(1.5, rel=1e-6)
    out = capsys.readouterr().out
    assert "at 0.69 V" in out and "at 0.71 V" in out and "3.940000 GHz" in out and "4.060000 GHz" in out \
        and "(6.000 MHz/mV)" in out
    # the runs' cost in a note: no run here, so no rusage and no CPU record (said, not zero)
    assert "supply runs' cost: dco_supply_lo no rusage record, CPU record not read" in out


def test_dco_bench_figure_fails_on_a_run_that_cant_be_measured(monkeypatch, capsys):
    import dco
    monkeypatch.setattr(spice, "run_many",
                        _stub_run_many([MeasureError("3 rising edges of 7 phases")]))
    figs = {}
    dco.supply_pushing({"vdd": 0.7}, HEADER, _net(), 40, 17, 250e-12, figs)
    assert figs["supply_pushing_per_v"] is None
    spice.emit("supply_pushing_per_v", figs["supply_pushing_per_v"])
    out = capsys.readouterr().out
    assert "supply_pushing_per_v = failed" in out and "3 rising edges" in out
    # no lock code: no runs, failed
    figs = {}
    dco.supply_pushing({"vdd": 0.7}, HEADER, "", None, None, None, figs)
    assert figs["supply_pushing_per_v"] is None


def test_dco_bench_stops_on_a_run_that_cant_be_read(monkeypatch):
    import dco
    monkeypatch.setattr(spice, "run_many",
                        _stub_run_many([spice.SimError("wave.txt can't be read")]))
    with pytest.raises(spice.SimError):
        dco.supply_pushing({"vdd": 0.7}, HEADER, _net(), 40, 17, 250e-12, {})


def test_wave_that_cant_be_read_fails(tmp_path):
    """The supply runs' periods come from periods_from_wave: a garbled or missing wave file
    raises (SimError), never a number."""
    import dco_measure as dm
    (tmp_path / "wave.txt").write_text("0 0.1 0.2\n1e-12 garbled\n")
    with pytest.raises(spice.SimError):
        dm.periods_from_wave(tmp_path / "wave.txt", ["q1", "q2"], 0.7, [(0, 1e-9)])
    with pytest.raises(spice.SimError):
        dm.periods_from_wave(tmp_path / "none.txt", ["q1", "q2"], 0.7, [(0, 1e-9)])


def test_model_bench_pushing_from_two_block_runs(monkeypatch):
    """blocks.dco_pushing: the two runs at vdd -+ 10 mV at the lock code, their periods into
    the measure (the lower supply's run first)."""
    from asrota_bench import blocks
    f_lo, f_hi, _, _ = _pair(4.0e9, 0.9, vdd=0.665)
    seen = []

    def fake(name, windows, extra_nodes=(), vdd=None):
        seen.append((name, vdd, windows[0].band, windows[0].fine, windows[0].dsm))
        return [1 / (f_lo if vdd < 0.665 else f_hi)], None, None
    monkeypatch.setattr(blocks, "_dco_run", fake)
    monkeypatch.setattr(spice, "corner", lambda: {"vdd": 0.665, "process": "ss"})
    out = blocks.dco_pushing(blocks.Codes(18, 13, 250e-12, 4e9))
    assert out["pushing_per_v"] == pytest.approx(0.9, rel=1e-6)
    assert sorted(v for _, v, *_ in seen) == pytest.approx([0.655, 0.675])
    assert all(s[2:] == (18, 13, 0) for s in seen)
    assert out["v_lo"] == pytest.approx(0.655) and out["f_hi_hz"] == pytest.approx(f_hi)


def test_model_bench_deck_moves_the_supply():
    """blocks.dco_deck at a moved supply: the header's one vdd is the moved one, and the switch
    nodes' initial levels follow it; at the corner's supply the deck is as before."""
    from asrota_bench import blocks
    base = blocks.dco_deck([(0.0, 48, 16, 0)], 5e-9)
    low = blocks.dco_deck([(0.0, 48, 16, 0)], 5e-9, vdd=0.69)
    vdd = spice.corner()["vdd"]
    assert f".param vdd={vdd:g}" in base and ".param vdd=0.69" in low
    assert low.count(".param vdd=") == 1
    assert low.replace(".param vdd=0.69", f".param vdd={vdd:g}") != base   # the .ic moved too
    ic = [ln for ln in low.splitlines() if ln.startswith(".ic") and "mb" in ln]
    assert ic and ic[0] == blocks.switch_node_ic(48, 16, 0, vdd=0.69)
