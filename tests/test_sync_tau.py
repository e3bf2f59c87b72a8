"""Tests of the synchroniser's regeneration measures (benches/blocks/sync_tau.py: fit_tau,
resolve_time, next_bracket, mtbf, flop_lines) on signals with known answers."""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import sync_tau as st  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

VDD = 0.7


def curve(tau, a=40e-12, n=30):
    """t_res = a - tau ln|d| at offsets from 1e-17 to 1e-12 s, both signs."""
    d = np.logspace(-17, -12, n)
    d = np.concatenate([d, -d])
    return d, a - tau * np.log(np.abs(d))


@pytest.mark.parametrize("tau", [8e-12, 16e-12, 32e-12])
def test_fit_gives_back_a_known_tau(tau):
    d, t = curve(tau)
    got, a, n, rms = st.fit_tau(d, t, t.min(), t.max())
    assert got == pytest.approx(tau, rel=1e-6)
    assert a == pytest.approx(40e-12, abs=1e-15)
    assert n == d.size and rms < 1e-15


def test_fit_tells_a_factor_of_two():
    d, t = curve(12e-12)
    got = st.fit_tau(d, t, t.min(), t.max())[0]
    assert abs(got / 12e-12 - 1) < 0.01 and abs(got / 24e-12 - 1) > 0.4


def test_fit_uses_only_the_window():
    # points outside the window follow another law and must not move the fit
    d, t = curve(10e-12)
    d2 = np.concatenate([d, [1e-11, 2e-11, 5e-11]])
    t2 = np.concatenate([t, [5e-12, 4e-12, 3e-12]])
    got = st.fit_tau(d2, t2, 100e-12, 1e-9)[0]
    assert got == pytest.approx(10e-12, rel=1e-6)


def test_fit_with_noise_stays_close():
    rng = np.random.default_rng(3)
    d, t = curve(15e-12)
    got = st.fit_tau(d, t + rng.normal(0, 0.3e-12, t.size), 0, 1)[0]
    assert got == pytest.approx(15e-12, rel=0.03)


def test_fit_garbled_inputs_fail():
    d, t = curve(12e-12)
    with pytest.raises(MeasureError):
        st.fit_tau(d[:-1], t, 0, 1)                       # unequal lengths
    with pytest.raises(MeasureError):
        st.fit_tau(d[:4], t[:4], 0, 1)                    # too few points
    bad = d.copy()
    bad[3] = 0.0
    with pytest.raises(MeasureError):
        st.fit_tau(bad, t, 0, 1)                          # zero offset
    with pytest.raises(MeasureError):
        st.fit_tau(d, -t, -1, 1)                          # rising with |d|: tau < 0
    with pytest.raises(MeasureError):
        st.fit_tau(np.full(10, 1e-15), np.linspace(1e-10, 2e-10, 10), 0, 1)  # one offset
    rng = np.random.default_rng(1)
    with pytest.raises(MeasureError):                     # not an exponential at all
        st.fit_tau(d, rng.uniform(0, 300e-12, d.size), 0, 1)
    with pytest.raises(MeasureError):
        st.fit_tau(d, t, 1.0, 2.0)                        # nothing in the window


def test_resolve_time_known_answer():
    t = np.arange(0, 500e-12, 0.1e-12)
    tc = 100e-12
    # two latch nodes at vdd/2 +- a growing split: |a - b| = 1e-3 VDD exp((t - tc) / 10 ps)
    split = np.minimum(1e-3 * VDD * np.exp(np.clip(t - tc, 0, None) / 10e-12), VDD)
    a, b = VDD / 2 + split / 2, VDD / 2 - split / 2
    want = tc + 10e-12 * math.log(0.5 / 1e-3)
    assert st.resolve_time(t, a, b, VDD, tc) == pytest.approx(want - tc, abs=0.2e-12)
    # the nodes swapped: the same time
    assert st.resolve_time(t, b, a, VDD, tc) == pytest.approx(want - tc, abs=0.2e-12)
    # apart from the start: 0; never apart: nan
    assert st.resolve_time(t, np.full_like(t, VDD), np.zeros_like(t), VDD, tc) == 0.0
    assert math.isnan(st.resolve_time(t, np.full_like(t, 0.4), np.full_like(t, 0.3), VDD, tc))


def test_resolve_time_garbled_fails():
    t = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(MeasureError):
        st.resolve_time(t, t[:-1], t, VDD, 0)
    bad = np.zeros_like(t)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        st.resolve_time(t, bad, np.zeros_like(t), VDD, 0)
    with pytest.raises(MeasureError):
        st.resolve_time(t, t, t, VDD, 1e-9)               # nothing after the edge


def test_next_bracket_known_and_bad():
    off = [3.0, -1.0, 1.0, 2.0, -2.0]
    out = [False, True, True, False, True]                 # flips between 1 and 2
    assert st.next_bracket(off, out) == (1.0, 2.0)
    assert st.next_bracket(off, [not x for x in out]) == (1.0, 2.0)
    with pytest.raises(MeasureError):
        st.next_bracket(off, [True] * 5)                   # never flips
    with pytest.raises(MeasureError):
        st.next_bracket(off, [True, False, True, False, True])   # flips more than once
    with pytest.raises(MeasureError):
        st.next_bracket(off[:-1], out)


def test_mtbf_known_answer():
    # exp(10) / (1e-11 * 1e9 * 1e7) = 22026.47 / 1e5 s
    assert st.mtbf(100e-12, 10e-12, 1e-11, 1e9, 1e7) == pytest.approx(math.exp(10) / 1e5,
                                                                        rel=1e-12)
    # twice tau: exp(5) instead of exp(10)
    assert st.mtbf(100e-12, 20e-12, 1e-11, 1e9, 1e7) == pytest.approx(math.exp(5) / 1e5,
                                                                        rel=1e-12)
    for bad in ((100e-12, 0, 1e-11, 1e9, 1e7), (100e-12, 1e-11, -1, 1e9, 1e7),
                (float("nan"), 1e-11, 1e-11, 1e9, 1e7), (1e-10, 1e-11, 1e-11, 1e9, 0)):
        with pytest.raises(MeasureError):
            st.mtbf(*bad)


def test_flop_lines_are_the_circuits_s1_and_s2():
    text = st.flop_lines()
    devs = [ln for ln in text.splitlines() if ln.startswith("N")]
    assert len(devs) == 40
    # S1 samples at tq's falling edge: its master's pass gate nmos is gated by tq
    assert any(ln.startswith("Nsatmn sa_mi tq fc_req") for ln in devs)
    assert "Cw_q1 q1 vss" in text and "Cw_sa_mi sa_mi vss" in text


def test_slave_lines_are_s1s_slave_and_s2():
    text = st.slave_lines()
    devs = [ln for ln in text.splitlines() if ln.startswith("N")]
    assert len(devs) == 30
    assert text.startswith(".subckt slave2 mo tq tqn")
    # the slave's pass gate takes the port mo in place of the master's sa_mo
    assert any(ln.startswith("Nsatsn sa_si tqn mo ") for ln in devs)
    assert not any(" sa_mo " in ln for ln in devs)
