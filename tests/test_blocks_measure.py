"""Tests of the design-time block measurements in benches/blocks/ (bbpd_char.analyse and
div16_char.divides, ripple_trace, supply_power), on synthetic waveforms with known answers."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import bbpd_char  # noqa: E402
import div16_char  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

VDD = 0.7


def ramp(t, t_edge, rise, tr=20e-12):
    """0 -> vdd (rise) or vdd -> 0 ramp centred on t_edge."""
    x = np.clip((t - t_edge) / tr + 0.5, 0, 1)
    return VDD * (x if rise else 1 - x)


def waves(dt_fb, up_final, t_up=40e-12):
    t = np.arange(0, 6.4e-9, 1e-12)
    tr0, tr1 = 0.5e-9, 4.5e-9
    ref = ramp(t, tr0, True) - ramp(t, tr0 + 2e-9, True) + ramp(t, tr1, True)
    fb = ramp(t, tr0 - 150e-12, True) - ramp(t, tr0 + 1.85e-9, True) + ramp(t, tr1 + dt_fb, True)
    fbb = VDD - fb
    up = np.zeros_like(t) if not up_final else ramp(t, tr1 + t_up, True)
    return {"time": t, "ref": ref, "fb": fb, "fbb": fbb, "up": up, "upb": VDD - up}


def test_analyse_known_late_decision():
    dec, dt, delay = bbpd_char.analyse(waves(7e-12, True, 40e-12), VDD)
    assert dec is True
    assert dt == pytest.approx(7e-12, abs=0.2e-12)
    assert delay == pytest.approx(40e-12, abs=0.5e-12)


def test_analyse_early_sign_and_no_edge():
    dec, dt, delay = bbpd_char.analyse(waves(-12e-12, False), VDD)
    assert dec is False
    assert dt == pytest.approx(-12e-12, abs=0.2e-12)
    assert delay is None


def test_analyse_unresolved_output_is_none():
    w = waves(3e-12, False)
    w["up"] = np.full_like(w["time"], VDD / 2)
    w["upb"] = np.full_like(w["time"], VDD / 2)
    assert bbpd_char.analyse(w, VDD)[0] is None


def test_analyse_missing_fb_edge_fails():
    w = waves(3e-12, True)
    w["fb"] = np.zeros_like(w["time"])
    w["fbb"] = np.full_like(w["time"], VDD)
    with pytest.raises(MeasureError):
        bbpd_char.analyse(w, VDD)


def clock(f, n, t_end):
    t = np.arange(0, t_end, 1e-12)
    ph = (t * f) % 1.0
    return t, np.where(ph < 0.5, VDD, 0.0)


def test_divides_by_16_and_not_by_8():
    f = 4e9
    t, fb16 = clock(f / 16, 3, 13e-9)
    assert div16_char.divides({"time": t, "fb": fb16}, VDD, f)
    t, fb8 = clock(f / 8, 3, 13e-9)
    assert not div16_char.divides({"time": t, "fb": fb8}, VDD, f)


def test_divides_needs_edges():
    t = np.arange(0, 2e-9, 1e-12)
    assert not div16_char.divides({"time": t, "fb": np.zeros_like(t)}, VDD, 4e9)


# ---- div16_char.ripple_trace and supply_power -------------------------------------------------

def ripple_waves(stage_delays, t_launch=1.0e-9, period=250e-12, t_end=3e-9):
    """ck rising every period from 0.1 ns; each of q1..q4 and fb rises once, the ripple
    launched by the ck edge at t_launch, with the given delays (ck->q1, ..., q4->fb)."""
    t = np.arange(0, t_end, 0.5e-12)
    ck = np.zeros_like(t)
    for k in range(int(t_end / period)):
        ck += ramp(t, 0.1e-9 + k * period, True) - ramp(t, 0.1e-9 + (k + 0.5) * period, True)
    d = {"time": t, "ck": ck}
    tn = t_launch
    for node, dt in zip(["q1", "q2", "q3", "q4", "fb"], stage_delays):
        tn += dt
        d[node] = ramp(t, tn, True)
    return d, tn


def test_ripple_trace_known_parts():
    dl = [30e-12, 34e-12, 35e-12, 40e-12, 29e-12]
    d, fb = ripple_waves(dl, t_launch=0.1e-9 + 3 * 250e-12)
    launch, parts = div16_char.ripple_trace(d["time"], d, VDD, fb)
    assert launch == pytest.approx(0.1e-9 + 3 * 250e-12, abs=0.2e-12)
    assert [x for _, x in parts] == pytest.approx(dl, abs=0.3e-12)
    assert [n for n, _ in parts] == ["ck->q1", "q1->q2", "q2->q3", "q3->q4", "q4->fb"]


def test_ripple_trace_keeps_the_launching_edge_when_d_exceeds_a_period():
    # d = 345 ps, more than the 250 ps ck period: the launch is the causal edge, not the last
    # ck edge before fb (which is one period later)
    dl = [61e-12, 70e-12, 70e-12, 82e-12, 62e-12]
    t_launch = 0.1e-9 + 3 * 250e-12
    d, fb = ripple_waves(dl, t_launch=t_launch)
    launch, parts = div16_char.ripple_trace(d["time"], d, VDD, fb)
    assert launch == pytest.approx(t_launch, abs=0.2e-12)
    assert fb - launch == pytest.approx(345e-12, abs=0.5e-12)
    assert sum(x for _, x in parts) == pytest.approx(345e-12, abs=0.5e-12)


def test_ripple_trace_missing_node_fails():
    d, fb = ripple_waves([30e-12] * 5, t_launch=0.1e-9 + 3 * 250e-12)
    d["q3"] = np.zeros_like(d["time"])
    with pytest.raises(MeasureError):
        div16_char.ripple_trace(d["time"], d, VDD, fb)


def test_supply_power_known_and_sign():
    t = np.arange(0, 2e-9, 1e-12)
    i = np.where(t < 1e-9, -2e-6, -6e-6)      # the source delivers (ngspice's negative sign)
    assert div16_char.supply_power(t, i, VDD, 0.0, 1e-9) == pytest.approx(1.4e-6, rel=1e-2)
    assert div16_char.supply_power(t, i, VDD, 1e-9 + 1e-12, 2e-9 - 1e-12) == pytest.approx(
        4.2e-6, rel=1e-3)
    assert div16_char.supply_power(t, -i, VDD, 0.0, 1e-9) < 0     # a sink reads negative


def test_supply_power_empty_or_reversed_window_fails():
    t = np.arange(0, 1e-9, 1e-12)
    i = np.full_like(t, -1e-6)
    with pytest.raises(MeasureError):
        div16_char.supply_power(t, i, VDD, 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        div16_char.supply_power(t, i, VDD, 0.6e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        div16_char.supply_power(t, i, VDD, 2e-9, 3e-9)
