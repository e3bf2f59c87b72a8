"""Tests of the start check's period measure (benches/blocks/phdiv_start.py periods_after)."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import phdiv_start as ps  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

VDD = 0.7
T = 250e-12


def square(t, period, t0=0.0):
    """Square wave 0 / VDD with 10 ps edges, rising at t0 + k period."""
    ph = np.mod(t - t0, period) / period
    return np.where(t < t0, 0.0, np.where(ph < 0.5, VDD, 0.0))


def waves(ratio_before, ratio_after, t_rel=5e-9, t_stop=15e-9):
    t = np.arange(0.0, t_stop, 1e-12)
    q0 = square(t, T)
    # the output: ratio_before up to t_rel, held low 1 ns, then ratio_after from t_rel + 0.5 ns
    clk = np.where(t < t_rel - 1e-9, square(t, ratio_before * T),
                   np.where(t < t_rel + 0.5e-9, 0.0, square(t, ratio_after * T, t_rel + 0.5e-9)))
    return t, clk, q0, t_rel


def test_ratio_three_after_four():
    t, clk, q0, t_rel = waves(4, 3)
    t_dco, after, per = ps.periods_after(t, clk, q0, VDD, t_rel)
    assert t_dco == pytest.approx(T, rel=1e-3)
    assert after[0] == pytest.approx(t_rel + 0.5e-9, abs=2e-12)
    assert np.allclose(per, 3.0, atol=0.01)


def test_ratio_four_is_not_three():
    t, clk, q0, t_rel = waves(3, 4)
    _, _, per = ps.periods_after(t, clk, q0, VDD, t_rel)
    assert np.allclose(per, 4.0, atol=0.01) and not np.any(np.abs(per - 3.0) < 0.5)


def test_no_clock_after_release_fails():
    t, clk, q0, t_rel = waves(3, 3)
    clk = np.where(t > t_rel, 0.0, clk)
    with pytest.raises(MeasureError):
        ps.periods_after(t, clk, q0, VDD, t_rel)


def test_garbled_input_fails():
    t, clk, q0, t_rel = waves(3, 3)
    with pytest.raises(MeasureError):
        ps.periods_after(t, clk[:-5], q0, VDD, t_rel)
    bad = clk.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        ps.periods_after(t, bad, q0, VDD, t_rel)


def test_span_ends_at_t_end():
    # ratio 4 up to 10 ns, then ratio 3: with t_end at 10 ns only the ratio-4 periods count
    t = np.arange(0.0, 20e-9, 1e-12)
    q0 = square(t, T)
    clk = np.where(t < 10e-9, square(t, 4 * T, 1e-9), square(t, 3 * T, 10e-9))
    _, after, per = ps.periods_after(t, clk, q0, VDD, 1.5e-9, 10e-9)
    assert after[-1] < 10e-9
    assert np.allclose(per, 4.0, atol=0.01)
    _, _, per3 = ps.periods_after(t, clk, q0, VDD, 10.5e-9)
    assert np.allclose(per3, 3.0, atol=0.01)
    with pytest.raises(MeasureError):
        ps.periods_after(t, clk, q0, VDD, 1.5e-9, 3.5e-9)   # one edge in the span


def gated(t, highs):
    """A gck-like wave: high in each (start, end) window, 5 ps edges."""
    v = np.zeros_like(t)
    for a, b in highs:
        v = np.maximum(v, np.clip(np.minimum((t - a) / 5e-12, (b - t) / 5e-12) + 0.5, 0, 1))
    return v * VDD


def test_precharge_low_time_and_hot_level():
    t = np.arange(0.0, 1e-9, 0.5e-12)
    # gck high 100-200 ps and 230-330 ps (low 30 ps before the second edge), 500-600 ps
    # (low 170 ps before the third)
    gck = gated(t, [(100e-12, 200e-12), (230e-12, 330e-12), (500e-12, 600e-12)])
    s_hot = np.where(t < 400e-12, VDD, 0.0)      # slice A hot up to 400 ps
    s_cold = np.where(t >= 400e-12, VDD, 0.0)    # slice B hot from 400 ps
    n2_a = np.where(t < 230e-12, VDD, 0.4 * VDD)  # A's stage-2 node at 0.4 vdd from 230 ps
    n2_b = np.full_like(t, 0.9 * VDD)
    out = ps.precharge_after(t, gck, [s_hot, s_cold], [n2_a, n2_b], VDD, 0.0)
    assert [round(r * 1e12) for r, _, _ in out] == [230, 500]
    assert out[0][1] == pytest.approx(30e-12, abs=1e-12)
    assert out[1][1] == pytest.approx(170e-12, abs=1e-12)
    assert out[0][2] == pytest.approx(0.4, abs=1e-3)   # A hot at 230 ps: its low node
    assert out[1][2] == pytest.approx(0.9, abs=1e-3)   # B hot at 500 ps
    # the same with the slices' order swapped
    out2 = ps.precharge_after(t, gck, [s_cold, s_hot], [n2_b, n2_a], VDD, 0.0)
    assert [x[2] for x in out2] == pytest.approx([x[2] for x in out], abs=1e-9)


def test_precharge_bad_inputs_fail():
    t = np.arange(0.0, 1e-9, 0.5e-12)
    gck = gated(t, [(100e-12, 200e-12), (300e-12, 400e-12)])
    s = np.full_like(t, VDD)
    with pytest.raises(MeasureError):
        ps.precharge_after(t, gck, [s], [], VDD, 0.0)
    with pytest.raises(MeasureError):
        ps.precharge_after(t, gck[:-3], [s], [s], VDD, 0.0)
    with pytest.raises(MeasureError):
        ps.precharge_after(t, np.zeros_like(t), [s], [s], VDD, 0.0)
    bad = s.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        ps.precharge_after(t, gck, [s], [bad], VDD, 0.0)
