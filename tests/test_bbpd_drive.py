"""Tests of the model bench's detector measurement in the loop's drive (benches/asrota_bench/
blocks.py det_schedule, fb_rise, _analyse_tests), on synthetic inputs with known answers."""
from __future__ import annotations

import numpy as np
import pytest

from asrota_bench import blocks as B
from asrota_bench.measure import MeasureError

VDD = 0.7


def ramp(t, t_mid, rise, tr=20e-12):
    x = np.clip((t - t_mid) / tr + 0.5, 0, 1)
    return VDD * (x if rise else 1 - x)


def fb_at(k):
    return 2.0e-9 + k * 4e-9


def test_det_schedule_known_placement():
    edges, periods, t_tests, t_stop = B.det_schedule([(True, 10e-12), (False, -5e-12)], fb_at)
    # prior up: setting pulse 1.4 ns before fb's edge 0, test 10 ps before that edge
    assert edges[:4] == pytest.approx([0.6e-9, 1.1e-9, 1.99e-9, 3.99e-9], abs=1e-15)
    # prior down: setting pulse 0.7 ns after fb's edge 1 (fb high), test on edge 2, 5 ps after it
    assert edges[4:] == pytest.approx([6.7e-9, 7.2e-9, 10.005e-9, 12.005e-9], abs=1e-15)
    assert periods == [0, 2]
    assert t_tests == pytest.approx([1.99e-9, 10.005e-9], abs=1e-15)
    assert t_stop == pytest.approx(10.005e-9 + B.D_REF_EST + B.T_DECIDE + 0.08e-9, abs=1e-15)


def test_det_schedule_garbled_fails():
    with pytest.raises(MeasureError):
        B.det_schedule([], fb_at)
    with pytest.raises(MeasureError):
        B.det_schedule([(True, 0.5e-9)], fb_at)                 # not near fb's edge
    with pytest.raises(MeasureError):
        B.det_schedule([(True, 0.0)], lambda k: 1.0e-9 + k * 4e-9)   # before div16's release


def test_fb_rise_measured_then_whole_periods():
    meas = [2.2e-9, 6.2001e-9]
    assert B.fb_rise(1, meas) == pytest.approx(6.2001e-9, abs=1e-16)
    assert B.fb_rise(3, meas) == pytest.approx(6.2001e-9 + 8e-9, abs=1e-16)
    est = B.fb_rise(0, None, "ss")
    assert est == pytest.approx(B.T_EN + B.T_CK / 2 + 7 * B.T_CK + B.DIV_PRIOR["ss"], abs=1e-16)


def waves(dt, skew, up_final, t_src=1.0e-9, d_ref=35e-12, t_up=40e-12):
    """One test: ref at the pins t_src + d_ref, fb's mid-swing dt after it, fbb falling with
    its mid-swing `skew` after fb's; up rising t_up after ref (or staying low)."""
    t = np.arange(0, 3.2e-9, 0.5e-12)
    tr = t_src + d_ref
    ref = ramp(t, tr, True)
    fb = ramp(t, tr + dt, True)
    fbb = ramp(t, tr + dt + skew, False)
    up = ramp(t, tr + t_up, True) if up_final else np.zeros_like(t)
    om = np.full_like(t, VDD) - (0 if up_final else ramp(t, tr + 30e-12, True))
    op = np.full_like(t, VDD) - (ramp(t, tr + 30e-12, True) if up_final else 0)
    return {"time": t, "ref": ref, "fb": fb, "fbb": fbb, "up": up, "upb": VDD - up,
            "om": om, "op": op}


def test_analyse_tests_loop_definition_late():
    r = B._analyse_tests(waves(7e-12, 2e-12, True), [1.0e-9], VDD)[0]
    assert r["decision"] is True
    assert r["dt"] == pytest.approx(7e-12, abs=0.05e-12)          # fb at vdd/2 minus ref
    # equal ramps: fb crosses fbb halfway between their mid-swings
    assert r["dt_cross"] == pytest.approx(8e-12, abs=0.05e-12)
    assert r["x"] == pytest.approx(42e-12, abs=0.05e-12)          # fb minus the source edge
    assert r["clk_to_up"] == pytest.approx(40e-12, abs=0.05e-12)
    assert r["resolve"] is not None


def test_analyse_tests_early_sign_and_no_up_edge():
    r = B._analyse_tests(waves(-12e-12, 0.0, False), [1.0e-9], VDD)[0]
    assert r["decision"] is False
    assert r["dt"] == pytest.approx(-12e-12, abs=0.05e-12)
    assert r["clk_to_up"] is None


def test_analyse_tests_missing_edges_fail():
    w = waves(3e-12, 0.0, True)
    w["fb"] = np.zeros_like(w["time"])
    with pytest.raises(MeasureError):
        B._analyse_tests(w, [1.0e-9], VDD)
    w = waves(3e-12, 0.0, True)
    with pytest.raises(MeasureError):
        B._analyse_tests(w, [2.0e-9], VDD)                       # no reference edge there


def test_detector_deck_uses_real_div16_and_candidate_cell(monkeypatch):
    netlist = (".subckt bbpd ref fb fbb up upb vdd vss\nNold x ref vss vss nmos_rvt l=20n nfin=1\n"
               ".ends\n.subckt div16 ck rstb fb fbb vdd vss\n.ends\n")
    monkeypatch.setattr(B.spice, "leaf_netlist_text", lambda: netlist)
    monkeypatch.setattr(B.spice, "header_text", lambda seed=None: "* header\n")
    cand = ".subckt bbpd ref fb fbb up upb vdd vss\nNnew x ref vss vss nmos_rvt l=20n nfin=2\n.ends\n"
    deck = B.detector_deck([(True, 40e-12), (False, 40e-12)], bbpd=cand)
    assert "Xdiv q0 div_rstb fb fbb vdd vss div16" in deck
    assert "Xrb refin ref vdd vss refbuf" in deck
    assert "Nnew" in deck and "Nold" not in deck
    # two tests, each a setting pulse and a test pulse: 8 reference source edges
    vref = next(ln for ln in deck.splitlines() if ln.startswith("Vref "))
    assert vref.count("{vdd}") == 8
    with pytest.raises(MeasureError):
        monkeypatch.setattr(B.spice, "leaf_netlist_text", lambda: ".subckt div16 a\n.ends\n")
        B.detector_deck([(True, 40e-12)], bbpd=cand)
