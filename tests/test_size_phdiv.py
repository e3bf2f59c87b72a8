"""Tests of the phase divider design runs' hold and threshold measures (sizing/size_phdiv.py:
high_windows, hold_low, peak_in, switch_point, stage_subckt)."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))

import size_phdiv as sp  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

VDD = 0.7
T0 = sp.T_SKIP


def held(dip, t_dip, t_stop=T0 + 2e-9):
    """A node high from T0 + 0.1 ns to T0 + 1.1 ns with a 20 ps dip to dip * VDD at t_dip,
    and a next stage's output VDD - node (low while the node is high; its peak is 1 - dip)."""
    t = np.arange(0.0, t_stop, 1e-12)
    x = np.where((t > T0 + 0.1e-9) & (t < T0 + 1.1e-9), VDD, 0.0)
    x = np.where(np.abs(t - t_dip) < 10e-12, dip * VDD, x)
    return t, x, VDD - x


def test_hold_low_known_dip():
    t, x, _ = held(0.62, T0 + 0.5e-9)
    assert sp.hold_low(t, x, VDD) == pytest.approx(0.62, abs=1e-6)


def test_hold_low_takes_the_lower_of_two_dips_either_order():
    t, x, _ = held(0.62, T0 + 0.5e-9)
    y = np.where(np.abs(t - (T0 + 0.8e-9)) < 10e-12, 0.55 * VDD, x)
    assert sp.hold_low(t, y, VDD) == pytest.approx(0.55, abs=1e-6)
    z = np.where(np.abs(t - (T0 + 0.3e-9)) < 10e-12, 0.55 * VDD, x)
    z = np.where(np.abs(t - (T0 + 0.8e-9)) < 10e-12, 0.62 * VDD, z)
    assert sp.hold_low(t, z, VDD) == pytest.approx(0.55, abs=1e-6)


def test_dip_inside_the_guard_is_not_counted():
    # 20 ps after the rise: inside the 40 ps guard, the edge itself, not a hold
    t, x, _ = held(0.3, T0 + 0.1e-9 + 25e-12)
    assert sp.hold_low(t, x, VDD) == pytest.approx(1.0, abs=1e-6)


def test_peak_in_is_the_next_stage_output_in_the_held_windows():
    t, x, out = held(0.62, T0 + 0.5e-9)
    assert sp.peak_in(t, x, out, VDD) == pytest.approx(0.38, abs=1e-6)
    # a high level of the output outside the held node's windows does not count
    out2 = np.where(t > T0 + 1.5e-9, VDD, out)
    assert sp.peak_in(t, x, out2, VDD) == pytest.approx(0.38, abs=1e-6)


def test_no_high_phase_is_nan_not_a_pass():
    t = np.arange(0.0, T0 + 2e-9, 1e-12)
    low = np.zeros_like(t)
    assert np.isnan(sp.hold_low(t, low, VDD))
    assert np.isnan(sp.peak_in(t, low, low, VDD))
    assert sp._f(sp.hold_low(t, low, VDD)) == "none"


def test_garbled_waveform_fails():
    t, x, out = held(0.62, T0 + 0.5e-9)
    with pytest.raises(MeasureError):
        sp.hold_low(t, x[:-3], VDD)
    bad = x.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        sp.hold_low(t, bad, VDD)
    with pytest.raises(MeasureError):
        sp.peak_in(t, x, out[:-3], VDD)


def inverter_curve(vm, gain=30.0):
    vin = np.arange(0.0, VDD + 1e-9, 1e-3)
    return vin, VDD / 2 * (1 - np.tanh(gain * (vin - vm)))


def test_switch_point_known_answer():
    vin, vout = inverter_curve(0.33)
    assert sp.switch_point(vin, vout, VDD) == pytest.approx(0.33, abs=1e-4)
    vin, vout = inverter_curve(0.40)
    assert sp.switch_point(vin, vout, VDD) == pytest.approx(0.40, abs=1e-4)


def test_switch_point_of_a_non_inverting_or_flat_curve_fails():
    vin, vout = inverter_curve(0.33)
    with pytest.raises(MeasureError):
        sp.switch_point(vin, VDD - vout, VDD)     # a buffer: the output rises
    with pytest.raises(MeasureError):
        sp.switch_point(vin, np.full_like(vin, 0.6), VDD)
    with pytest.raises(MeasureError):
        sp.switch_point(vin[::-1], vout[::-1], VDD)   # the sweep must rise
    with pytest.raises(MeasureError):
        sp.switch_point(vin, vout[:-1], VDD)


def test_stage_subckts_are_the_circuits_devices():
    inv = sp.stage_subckt("c23_inv")
    assert inv.startswith(".subckt c23_inv in out vdd vss")
    assert "Ncap out in vdd vdd pmos_slvt" in inv and "Ncan out in vss vss nmos_slvt" in inv
    nor = sp.stage_subckt("fab_nor")
    # rsyncb low: the series pmos on (gate at vss), the parallel nmos off
    assert "Nop1 x vss vdd vdd" in nor and "Nop2 out in x vdd" in nor
    assert "Non1 out in vss vss" in nor and "Non2 out vss vss vss" in nor


def test_stage_subckt_missing_device_fails(monkeypatch):
    monkeypatch.setitem(sp.NEXT_STAGES, "bad", ("div23", ("Nnothere",), {}))
    with pytest.raises(MeasureError):
        sp.stage_subckt("bad")


T = 250e-12


def sq(t, t0, period=T, width=None, rising=True):
    """0 / VDD square wave: rises at t0 + n period, high for `width` (half a period)."""
    w = period / 2 if width is None else width
    ph = np.mod(t - t0, period)
    hi = ph < w
    return np.where(hi if rising else ~hi, VDD, 0.0)


def path_waves(k_sel=2, d_pm=30e-12, d_mo=40e-12, d_oo=50e-12):
    t = np.arange(0.0, 3e-9, 0.5e-12)
    q = [sq(t, 100e-12 + k * T / 8) for k in range(8)]
    sels = [np.full_like(t, VDD if k == k_sel else 0.0) for k in range(8)]
    m = VDD - sq(t, 100e-12 + k_sel * T / 8 + d_pm)          # m = not p<k>, d_pm later
    # ob falls d_mo after every fourth mux fall, the output rises d_oo after it (ratio 4)
    t_fall = 100e-12 + k_sel * T / 8 + d_pm + d_mo
    ob = VDD - sq(t, t_fall, 4 * T, width=2 * T)
    out = sq(t, t_fall + d_oo, 4 * T, width=2 * T)
    return t, q, sels, m, ob, out


def test_edge_path_known_delays():
    t, q, sels, m, ob, out = path_waves()
    rows = sp.edge_path(t, q, sels, m, ob, out, VDD)
    assert len(rows) >= 2
    for r in rows:
        assert r["k"] == 2
        assert r["phase_to_m"] == pytest.approx(30e-12, abs=1e-12)
        assert r["m_to_ob"] == pytest.approx(40e-12, abs=1e-12)
        assert r["ob_to_out"] == pytest.approx(50e-12, abs=1e-12)
        assert r["ob_start"] == pytest.approx(1.0, abs=1e-6)
    assert rows[1]["t"] - rows[0]["t"] == pytest.approx(4 * T, abs=1e-12)


def test_edge_path_other_phase_and_delays():
    t, q, sels, m, ob, out = path_waves(k_sel=5, d_pm=12e-12, d_mo=70e-12, d_oo=20e-12)
    r = sp.edge_path(t, q, sels, m, ob, out, VDD)[0]
    assert r["k"] == 5
    assert (r["phase_to_m"], r["m_to_ob"], r["ob_to_out"]) == pytest.approx(
        (12e-12, 70e-12, 20e-12), abs=1e-12)


def test_edge_path_two_selects_is_no_phase():
    t, q, sels, m, ob, out = path_waves()
    sels[6] = np.full_like(t, VDD)
    r = sp.edge_path(t, q, sels, m, ob, out, VDD)[0]
    assert r["k"] is None and np.isnan(r["phase_to_m"])


def test_edge_path_garbled_fails():
    t, q, sels, m, ob, out = path_waves()
    with pytest.raises(MeasureError):
        sp.edge_path(t, q[:7], sels, m, ob, out, VDD)
    with pytest.raises(MeasureError):
        sp.edge_path(t, q, sels, m, ob, out[:-2], VDD)
    with pytest.raises(MeasureError):
        sp.edge_path(t, q, sels, np.full_like(t, VDD), ob, out, VDD)


# ------------------------------------------------------------------------------------------
# reset runs (--reset): shortest_phase, pulse_rows, reset_schedule

P3 = 3 * sp.T


def clock(t, period, t0=0.0, duty=0.5):
    ph = np.mod(t - t0, period) / period
    return np.where(t < t0, 0.0, np.where(ph < duty, VDD, 0.0))


def test_shortest_phase_finds_a_runt_either_order():
    t = np.arange(0.0, 10e-9, 0.5e-12)
    clk = clock(t, P3, 1e-9)
    share, kind, _ = sp.shortest_phase(t, clk, VDD, P3, 0.5e-9)
    assert share == pytest.approx(0.5, abs=0.01)
    # cut one high phase to 100 ps at 4.0 ns: the runt is 13.3 % of the period
    a = 1e-9 + 4 * P3
    cut = np.where((t > a + 100e-12) & (t < a + P3 / 2), 0.0, clk)
    share, kind, at = sp.shortest_phase(t, cut, VDD, P3, 0.5e-9)
    assert share == pytest.approx(100e-12 / P3, abs=0.005) and kind == "high"
    assert at == pytest.approx(a, abs=1e-12)
    # a short low phase instead (the high phase stretched to 650 ps): 100 ps low
    longer = np.where((t > a) & (t < a + 650e-12), VDD, clk)
    share, kind, _ = sp.shortest_phase(t, longer, VDD, P3, 0.5e-9)
    assert share == pytest.approx(100e-12 / P3, abs=0.005) and kind == "low"


def test_shortest_phase_bad_input_fails():
    t = np.arange(0.0, 10e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        sp.shortest_phase(t, np.zeros_like(t), VDD, P3, 0.0)
    with pytest.raises(MeasureError):
        sp.shortest_phase(t, clock(t, P3)[:-2], VDD, P3, 0.0)
    with pytest.raises(MeasureError):
        sp.shortest_phase(t, clock(t, P3), VDD, 0.0, 0.0)


def test_pulse_rows_known_answers():
    t = np.arange(0.0, 12e-9, 0.5e-12)
    clk0 = clock(t, P3, 1e-9)
    # rstb low 4.1 to 5.0 ns (falls 0.1 ns after the rising edge at 4.0 ns: phase 0.133),
    # taken at the low phase (4.375 ns): rstgb low 4.375 to 5.02 ns; clk held low from the
    # take, restarting at 6.0 ns
    edge = 1e-9 + 4 * P3
    rstb = np.where((t > edge + 0.1e-9) & (t < 5.0e-9), 0.0, VDD)
    rstgb = np.where((t > edge + P3 / 2) & (t < 5.02e-9), 0.0, VDD)
    clk = np.where((t > edge + P3 / 2) & (t < 6.0e-9), 0.0, clk0)
    clk = np.where(t >= 6.0e-9, clock(t, P3, 6.0e-9), clk)
    rows = sp.pulse_rows(t, rstb, rstgb, clk, VDD, P3, [(edge + 0.09e-9, 5.0e-9)])
    (x,) = rows
    assert x["phase"] == pytest.approx(0.1e-9 / P3, abs=0.003)
    assert x["taken"] and x["take_delay"] == pytest.approx(P3 / 2 - 0.1e-9, abs=2e-12)
    assert x["held_peak"] == pytest.approx(0.0, abs=1e-9)
    assert x["first_periods"] == pytest.approx([1.0, 1.0], abs=0.005)
    # not taken (rstgb stays high): taken False, no held level
    y = sp.pulse_rows(t, rstb, np.full_like(t, VDD), clk0, VDD, P3,
                      [(edge + 0.09e-9, 5.0e-9)])[0]
    assert not y["taken"] and np.isnan(y["held_peak"])


def test_pulse_rows_garbled_fails():
    t = np.arange(0.0, 5e-9, 1e-12)
    v = np.full_like(t, VDD)
    with pytest.raises(MeasureError):                      # rstb never falls in the pulse
        sp.pulse_rows(t, v, v, clock(t, P3), VDD, P3, [(1e-9, 2e-9)])
    with pytest.raises(MeasureError):
        sp.pulse_rows(t, v[:-1], v, clock(t, P3), VDD, P3, [(1e-9, 2e-9)])


def test_reset_schedule_releases_on_the_phase_grid():
    for fc in sp.RESET_PLANS:
        pulses, t_stop = sp.reset_schedule(fc)
        length = sp.RESET_PLANS[fc][0]
        for fall, rise, _ in pulses:
            m = (rise - sp.T_REL0) / sp.T
            assert abs(m - round(m)) < 1e-6
            assert length <= rise - fall < length + sp.T
        assert t_stop > pulses[-1][1]
