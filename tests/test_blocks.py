"""Tests of the block measurements behind the model (benches/asrota_bench/blocks.py), on
synthetic inputs with known answers: period steps from known edge trains, the band search on
a known binary model, div16's delay, the detector's decision, flip bracket and sigmoid, the
ISF from a known kick response, the noise fit and the phase-noise coefficients.  Each in both
orders where it picks or compares, and garbled input fails."""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from asrota_bench import blocks as B  # noqa: E402
from asrota_bench import spice  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

T = 250e-12
VDD = 0.7


def edge_train(t0, period, n, phases=7):
    """Rising edges of `phases` phases spaced T/8, n periods from t0."""
    return [t0 + k * period / 8 + period * np.arange(n) for k in range(phases)]


# ---- window_period, sandwich_steps ------------------------------------------------------

def test_window_period_known():
    e = edge_train(1e-9, T, 12)
    assert B.window_period(e, 1.5e-9, 3.5e-9) == pytest.approx(T, rel=1e-9)


def test_window_period_steps_apart():
    a = B.window_period(edge_train(0.0, T, 12), 0.5e-9, 2.8e-9)
    b = B.window_period(edge_train(0.0, T + 0.12e-12, 12), 0.5e-9, 2.8e-9)
    assert b - a == pytest.approx(0.12e-12, rel=1e-6)


def test_window_period_missing_edge_fails():
    e = edge_train(0.0, T, 12)
    e[3] = np.delete(e[3], 5)
    with pytest.raises(MeasureError):
        B.window_period(e, 0.1e-9, 2.9e-9)


def test_window_period_too_few_edges_fails():
    with pytest.raises(MeasureError):
        B.window_period(edge_train(0.0, T, 12), 0.3e-9, 0.6e-9)


def test_window_period_disagreeing_phases_fail():
    e = edge_train(0.0, T, 12)
    e[2] = e[2][0] + 1.05 * T * np.arange(12)
    with pytest.raises(MeasureError):
        B.window_period(e, 0.1e-9, 2.7e-9)


def test_window_period_nan_fails():
    e = edge_train(0.0, T, 12)
    e[0][4] = np.nan
    with pytest.raises(MeasureError):
        B.window_period(e, 0.1e-9, 2.9e-9)


def test_sandwich_steps_cancel_linear_drift():
    labels = ["base", "up", "base", "down", "base"]
    drift = 0.01e-12 * np.arange(5)
    true = np.array([T, T + 0.12e-12, T, T - 0.10e-12, T]) + drift
    s = B.sandwich_steps(labels, true)
    assert s["up"] == pytest.approx(0.12e-12, abs=1e-18)
    assert s["down"] == pytest.approx(-0.10e-12, abs=1e-18)


def test_sandwich_steps_need_bases_either_side():
    with pytest.raises(MeasureError):
        B.sandwich_steps(["base", "up", "down", "base"], [T] * 4)
    with pytest.raises(MeasureError):
        B.sandwich_steps(["up", "base"], [T] * 2)
    with pytest.raises(MeasureError):
        B.sandwich_steps(["base", "up", "base"], [T, float("nan"), T])


# ---- band search --------------------------------------------------------------------------

DT_BAND = [2.4e-12 * 2 ** k * (1 + 0.02 * k) for k in range(7)]
T_ZERO = 137e-12


def model(b):
    return T_ZERO + sum(((b >> k) & 1) * d for k, d in enumerate(DT_BAND))


@pytest.mark.parametrize("base", [0, 45, 47, 100])
def test_band_search_finds_known_band(base):
    target = model(47) + 0.3e-12
    band, t = B.band_model_search(model(base), base, DT_BAND, target)
    assert band == 47
    assert t == pytest.approx(model(47), rel=1e-12)


def test_band_search_picks_nearer_of_two_both_orders():
    lo, hi = model(47), model(48)
    assert B.band_model_search(model(47), 47, DT_BAND, lo + 0.3 * (hi - lo))[0] == 47
    assert B.band_model_search(model(47), 47, DT_BAND, lo + 0.7 * (hi - lo))[0] == 48


def test_band_search_garbled_steps_fail():
    with pytest.raises(MeasureError):
        B.band_model_search(model(47), 47, DT_BAND[:6], 250e-12)
    with pytest.raises(MeasureError):
        B.band_model_search(model(47), 47, [-x for x in DT_BAND], 250e-12)


# ---- div16 delay, start delay ---------------------------------------------------------------

def test_div_delays_known():
    q0 = 0.3e-9 + T * np.arange(60)
    fb = np.array([q0[7] + 166e-12, q0[23] + 167e-12, q0[39] + 165e-12])
    d = B.div_delays(q0, fb, 0.2e-9)
    assert [x for _, x in d] == pytest.approx([166e-12, 167e-12, 165e-12], abs=1e-18)
    assert d[1][0] == pytest.approx(q0[23])


def test_div_delays_delay_near_a_period_keeps_its_edge():
    # a delay of 0.97 period (slow corner) is still taken from the launching edge
    q0 = 0.3e-9 + T * np.arange(40)
    fb = np.array([q0[7] + 0.97 * T, q0[23] + 0.97 * T])
    assert [x for _, x in B.div_delays(q0, fb, 0.2e-9)] == pytest.approx([0.97 * T] * 2)


def test_div_delays_garbled_fail():
    q0 = 0.3e-9 + T * np.arange(20)
    with pytest.raises(MeasureError):
        B.div_delays(q0, np.array([q0[7] + 3 * T]), 0.2e-9)     # more than two periods
    with pytest.raises(MeasureError):
        B.div_delays(q0, np.array([]), 0.2e-9)
    with pytest.raises(MeasureError):
        B.div_delays(q0, np.array([q0[7] + 1e-10, q0[19] + 1e-10]), 0.2e-9)  # edge 24 missing


def ramp(t, t_edge, rise, tr=20e-12):
    x = np.clip((t - t_edge) / tr + 0.5, 0, 1)
    return VDD * (x if rise else 1 - x)


def test_start_delay_known():
    t = np.arange(0, 1e-9, 1e-13)
    en = ramp(t, 0.16e-9, True)
    q0 = VDD - ramp(t, 0.19e-9, True) + ramp(t, 0.32e-9, True)
    assert B.start_delay(t, en, q0, VDD) == pytest.approx(30e-12, abs=2e-14)
    with pytest.raises(MeasureError):
        B.start_delay(t, en, np.full_like(t, VDD), VDD)


# ---- detector -------------------------------------------------------------------------------

def test_decision_at_levels():
    t = np.linspace(0, 3e-9, 301)
    up = ramp(t, 1.5e-9, True)
    assert B.decision_at(t, up, VDD - up, VDD, 2.9e-9) is True
    assert B.decision_at(t, VDD - up, up, VDD, 2.9e-9) is False
    assert B.decision_at(t, up, VDD - up, VDD, 0.5e-9) is False
    half = np.full_like(t, VDD / 2)
    assert B.decision_at(t, half, VDD - half, VDD, 2.9e-9) is None
    with pytest.raises(MeasureError):
        B.decision_at(t, up, VDD - up, VDD, 4e-9)


def test_resolve_time_known():
    t = np.linspace(0, 1e-9, 10001)
    om = np.full_like(t, VDD)
    op = VDD - ramp(t, 0.3e-9, True, 40e-12)
    # |om - op| reaches 0.6 vdd at 0.3 ns + 0.1 * 40 ps
    assert B.resolve_time(t, om, op, VDD, 0.2e-9, 0.9e-9) == pytest.approx(0.104e-9, abs=2e-13)
    assert B.resolve_time(t, om, om, VDD, 0.2e-9, 0.9e-9) is None


def test_flip_bracket_both_orders():
    pts = [(-5e-12, False), (1e-12, False), (2e-12, True), (9e-12, True)]
    assert B.flip_bracket(pts) == (1e-12, 2e-12)
    assert B.flip_bracket(pts[::-1]) == (1e-12, 2e-12)


def test_flip_bracket_garbled_fails():
    with pytest.raises(MeasureError):
        B.flip_bracket([(-1e-12, True), (1e-12, False)])          # reversed sense
    with pytest.raises(MeasureError):
        B.flip_bracket([(-1e-12, False), (1e-12, None)])           # no valid decision
    with pytest.raises(MeasureError):
        B.flip_bracket([(-1e-12, False), (1e-12, False)])          # one side only
    with pytest.raises(MeasureError):
        B.flip_bracket([(0, False), (1e-12, True), (2e-12, False)])  # not monotone


def test_sigmoid_fit_known_both_orders():
    dt = np.linspace(-1e-12, 4e-12, 41)
    p = norm.cdf((dt - 1.55e-12) / 0.3e-12)
    off, w = B.sigmoid_fit(dt, p)
    assert off == pytest.approx(1.55e-12, abs=1e-16)
    assert w == pytest.approx(0.3e-12, rel=1e-6)
    off2, w2 = B.sigmoid_fit(dt[::-1], p[::-1])
    assert (off2, w2) == pytest.approx((off, w))
    # a width twice as large is read as such
    assert B.sigmoid_fit(dt, norm.cdf((dt - 1.55e-12) / 0.6e-12))[1] == pytest.approx(0.6e-12,
                                                                                    rel=1e-6)


def test_sigmoid_fit_garbled_fails():
    dt = np.linspace(-1e-12, 1e-12, 9)
    with pytest.raises(MeasureError):
        B.sigmoid_fit(dt, 1 - norm.cdf(dt / 0.3e-12))              # falling
    with pytest.raises(MeasureError):
        B.sigmoid_fit(dt, np.where(dt > 0, 1.0, 0.0))              # a step: no width
    with pytest.raises(MeasureError):
        B.sigmoid_fit(dt, np.full(9, 1.2))
    with pytest.raises(MeasureError):
        B.sigmoid_fit(dt[:3], [0.2, float("nan"), 0.8])


# ---- ISF from kicks ------------------------------------------------------------------------

def kicked_edges(t0, period, n, kicks, steps, phases=7, transient=0.2e-12):
    """Edges that step by steps[k] after kick k (times kicks[k]); the first period after each
    kick carries an extra transient error, which the fit must leave out."""
    out = []
    for k in range(phases):
        e = t0 + k * period / 8 + period * np.arange(n)
        shift = np.zeros_like(e)
        for tk, d in zip(kicks, steps):
            shift += np.where(e > tk, d, 0.0)
            shift += np.where((e > tk) & (e < tk + period), transient, 0.0)
        out.append(e + shift)
    return out


def isf_shape(x):
    return 2e14 * np.sin(2 * math.pi * x) + 0.3e14


def test_isf_from_known_kick_response():
    n_k, spacing = 12, 4
    t0 = 1e-9
    x = (np.arange(n_k) + 0.5) / n_k
    kicks = t0 + (spacing * (np.arange(n_k) + 1) + x) * T
    q = 0.1e-15
    h_true = isf_shape(x)
    steps = -h_true * T * q / (2 * math.pi)        # edge delay of each kick
    e = kicked_edges(t0, T, spacing * (n_k + 2), kicks, steps)
    delta, per = B.kick_steps(e, kicks, T)
    assert per == pytest.approx(T, rel=1e-9)
    h = B.isf_from_steps(delta, T, q)
    assert h == pytest.approx(h_true, rel=1e-6)
    # the phase of each kick in the cycle of a node whose rising edges are at t0 + m T
    p0 = t0 + T * np.arange(spacing * (n_k + 2))
    assert B.isf_phases(p0, kicks) == pytest.approx(x, abs=1e-9)


def test_kick_steps_sign_both_ways():
    kicks = 1e-9 + np.array([4.3, 8.7]) * T
    e = kicked_edges(1e-9, T, 16, kicks, [0.3e-12, -0.2e-12], transient=0.0)
    delta, _ = B.kick_steps(e, kicks, T)
    assert delta == pytest.approx([0.3e-12, -0.2e-12], abs=1e-18)


def test_kick_steps_garbled_fail():
    kicks = 1e-9 + np.array([4.3, 4.9]) * T       # no whole period between them
    e = kicked_edges(1e-9, T, 12, kicks, [0.3e-12, 0.1e-12])
    with pytest.raises(MeasureError):
        B.kick_steps(e, kicks, T)
    e = kicked_edges(1e-9, T, 16, kicks[:1], [0.3e-12])
    e[2] = np.delete(e[2], 7)
    with pytest.raises(MeasureError):
        B.kick_steps(e, kicks[:1], T)
    with pytest.raises(MeasureError):
        B.isf_from_steps([0.1e-12], T, 0.0)
    with pytest.raises(MeasureError):
        B.isf_phases(1e-9 + T * np.arange(4), [2e-9])            # after the last edge


# ---- noise -------------------------------------------------------------------------------

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 3
Variables:
	0	frequency	frequency grid=3
	1	onoise_spectrum	voltage-density
	2	onoise_n.xs.nnm_pa	voltage-density
	3	onoise_n.xs.nnm_pa_1overf	voltage-density
	4	onoise_r.xs.rb_mfp0	voltage-density
Values:
"""


def raw_text(freqs, white, k):
    """A spectrum with one device of white density `white` plus flicker k/f, and a resistor
    of white density white/4."""
    out = RAW
    for i, f in enumerate(freqs):
        dev = math.sqrt(white + k / f)
        res = math.sqrt(white / 4)
        out += f" {i}\t{f:.12e}\n\t{math.sqrt(dev ** 2 + res ** 2):.12e}\n\t{dev:.12e}\n" \
               f"\t{math.sqrt(k / f):.12e}\n\t{res:.12e}\n"
    return out


def test_read_noise_raw_and_device_noise(tmp_path):
    path = tmp_path / "nz0.raw"
    path.write_text(raw_text([1e3, 1e6, 1e10], 2e-24, 5e-18))
    f, vec = B.read_noise_raw(path)
    assert f == pytest.approx([1e3, 1e6, 1e10])
    dn = B.device_noise(f, vec, 4e9, 1e6)
    assert set(dn) == {"xs.nnm_pa", "xs.rb_mfp0"}
    assert dn["xs.nnm_pa"][0] == pytest.approx(2e-24, rel=1e-6)
    assert dn["xs.nnm_pa"][1] == pytest.approx(5e-18, rel=1e-6)
    assert dn["xs.rb_mfp0"] == pytest.approx((0.5e-24, 0.0), rel=1e-6)


def test_read_noise_raw_garbled_fails(tmp_path):
    path = tmp_path / "nz0.raw"
    path.write_text(raw_text([1e3, 1e6, 1e10], 2e-24, 5e-18).replace("No. Points: 3",
                                                                    "No. Points: 4"))
    with pytest.raises(MeasureError):
        B.read_noise_raw(path)
    path.write_text(raw_text([1e3, 1e6], 2e-24, 5e-18).replace("Noise Spectral Density Curves",
                                                              "Integrated Noise"))
    with pytest.raises(MeasureError):
        B.read_noise_raw(path)
    with pytest.raises(spice.SimError):
        B.read_noise_raw(tmp_path / "none.raw")
    path.write_text(raw_text([1e3, 1e6, 1e10], 2e-24, 5e-18))
    f, vec = B.read_noise_raw(path)
    with pytest.raises(MeasureError):
        B.device_noise(f, vec, 4e11, 1e6)        # white frequency beyond the spectrum
    with pytest.raises(MeasureError):
        B.device_noise(f, {"onoise_spectrum": vec["onoise_spectrum"]}, 4e9, 1e6)  # no source


def test_phase_noise_coefficients_known():
    x = (np.arange(24) + 0.5) / 24
    h = isf_shape(x)
    sw = np.full(24, 2e-24)
    kf = np.full(24, 1e-17)
    a_w, a_f = B.phase_noise_coefficients(h, sw, kf, n_nodes=8)
    assert a_w == pytest.approx(8 * np.mean(h ** 2) * 2e-24 / (8 * math.pi ** 2), rel=1e-12)
    # flicker up-converts only through the ISF's mean: 0.3e14 here
    assert a_f == pytest.approx(8 * (0.3e14 * math.sqrt(1e-17)) ** 2 / (8 * math.pi ** 2),
                                rel=1e-9)
    # twice the ISF gives four times the noise
    assert B.phase_noise_coefficients(2 * h, sw, kf)[0] == pytest.approx(4 * a_w)
    # noise only where the ISF is zero adds none
    h4 = np.array([0.0, 1e14, 0.0, -1e14])
    assert B.phase_noise_coefficients(h4, np.array([1e-24, 0, 1e-24, 0]), np.zeros(4))[0] == 0.0


def test_flicker_of_two_sources_adds_as_powers():
    # a pull-up's flicker acting while h > 0 and a pull-down's while h < 0: as one source they
    # would cancel; as the two independent sources they are, they add
    h = np.array([1e14, 1e14, -1e14, -1e14])
    kp = np.array([1e-17, 1e-17, 0, 0])
    kn = np.array([0, 0, 1e-17, 1e-17])
    z = np.zeros(4)
    _, a_f = B.phase_noise_coefficients(h, np.stack([z, z]), np.stack([kp, kn]), n_nodes=1)
    one = (0.5e14 * math.sqrt(1e-17)) ** 2 / (8 * math.pi ** 2)
    assert a_f == pytest.approx(2 * one, rel=1e-12)
    _, a_one = B.phase_noise_coefficients(h, z, kp + kn, n_nodes=1)
    assert a_one == pytest.approx(0.0, abs=1e-30)


def test_phase_noise_coefficients_garbled_fail():
    with pytest.raises(MeasureError):
        B.phase_noise_coefficients(np.ones(8), np.ones(7), np.ones(8))
    with pytest.raises(MeasureError):
        B.phase_noise_coefficients(np.ones(8), -np.ones(8), np.ones(8))
    with pytest.raises(MeasureError):
        B.phase_noise_coefficients(np.full(8, np.nan), np.ones(8), np.ones(8))


# ---- codes, deck and costs -------------------------------------------------------------------

def test_code_bits_thermometer_and_range():
    bits = B.code_bits(47, 18, 1)
    assert [bits[f"band{k}"] for k in range(7)] == [1, 1, 1, 1, 0, 1, 0]
    assert sum(bits[f"fine{i}"] for i in range(32)) == 18 and bits["fine17"] == 1
    assert bits["fine18"] == 0 and bits["dsm"] == 1
    for bad in ((128, 0, 0), (0, 33, 0), (0, 0, 2), (-1, 0, 0)):
        with pytest.raises(MeasureError):
            B.code_bits(*bad)


def test_run_cost_read_and_missing(tmp_path):
    """run_cost reads the CPU record that spice.run writes beside the log (the child's
    rusage), not ngspice's analysis clock; a missing or garbled record fails."""
    import json
    log = tmp_path / "deck.log"
    log.write_text("Total analysis time (seconds) = 12.5\nTransient timepoints = 3482\n"
                   "Transient iterations = 7707\n")
    rec = {"deck": "deck", "user_s": 6.0, "sys_s": 0.25, "cpu_s": 6.25, "start_unix": 10.0,
           "end_unix": 30.0, "points": 3482, "iterations": 7707, "rejected": 2,
           "analysis_s": 12.5}
    (tmp_path / "deck.cpu.json").write_text(json.dumps(rec))
    c = B.run_cost("x", log)
    assert (c.cpu_s, c.points, c.iterations, c.analysis_s) == (6.25, 3482, 7707, 12.5)
    for bad in ("{", json.dumps({**rec, "cpu_s": 12.5}), json.dumps({**rec, "points": "many"}),
                json.dumps({k: v for k, v in rec.items() if k != "sys_s"})):
        (tmp_path / "deck.cpu.json").write_text(bad)
        with pytest.raises(spice.SimError):
            B.run_cost("x", log)
    (tmp_path / "deck.cpu.json").unlink()
    with pytest.raises(spice.SimError):
        B.run_cost("x", log)


def _search(flip, guess=0.0, lo0=-13e-12, hi0=62e-12, meta=None, flip_of=None):
    """Drive next_flip_test with a made-up detector that reads up for x > flip (None within
    meta of it): points after a first run at lo0 (after down) or hi0."""
    read = flip_of or (lambda x: None if meta and abs(x - flip) < meta else x > flip)
    pts = [(lo0, read(lo0))]
    runs = 0
    while True:
        x = B.next_flip_test(pts, guess)
        if x is None:
            return pts, runs
        pts.append((x, read(x)))
        runs += 1
        assert runs < 40


@pytest.mark.parametrize("flip", [-0.49e-12, -0.81e-12, 0.3e-12, 2.6e-12, -7.3e-12, 20.1e-12,
                                  -25.3e-12])
def test_flip_search_known_answers(flip):
    pts, runs = _search(flip)
    lo, hi = B.flip_bracket(pts)
    assert lo < flip < hi and hi - lo <= B.FLIP_RESOLUTION
    if abs(flip) < 1e-12:
        assert runs == 7          # the guess, one step, five halvings of 1 ps
    assert runs <= B.MAX_FLIP_RUNS


def test_flip_search_guess_step_and_doubling():
    # from the first point (after down, read down) the guess; then 1 ps, 2 ps, 4 ps steps
    pts = [(-13e-12, False)]
    assert B.next_flip_test(pts, 0.0) == 0.0
    pts.append((0.0, True))
    assert B.next_flip_test(pts, 0.0) == pytest.approx(-1e-12, abs=1e-18)
    pts.append((-1e-12, True))
    assert B.next_flip_test(pts, 0.0) == pytest.approx(-3e-12, abs=1e-18)
    pts.append((-3e-12, True))
    # the doubled step (4 ps) is capped at half the way to the far end (-13 ps): 5 ps
    assert B.next_flip_test(pts, 0.0) == pytest.approx(-7e-12, abs=1e-18)
    pts.append((-7e-12, False))
    assert B.next_flip_test(pts, 0.0) == pytest.approx(-5e-12, abs=1e-18)   # the midpoint
    # the other way: the guess read down, the flip above it
    up = [(62e-12, True), (0.0, False)]
    assert B.next_flip_test(up, 0.0) == pytest.approx(1e-12, abs=1e-18)


def test_flip_search_stops_and_fails():
    assert B.next_flip_test([(0.0, False), (30e-15, True)], 0.0) is None      # resolved
    assert B.next_flip_test([(0.0, False), (0.5e-12, None)], 0.0) is None     # metastable
    # a made-up detector with no valid decision within 0.2 ps of its flip: the search ends
    # at the first such point, within 0.2 ps of the flip, and tests nothing after it
    pts, runs = _search(-0.4e-12, meta=0.2e-12)
    assert pts[-1][1] is None and abs(pts[-1][0] + 0.4e-12) < 0.2e-12
    assert sum(d is None for _, d in pts) == 1 and runs <= 4
    with pytest.raises(MeasureError):
        B.next_flip_test([(0.0, True), (1e-12, False)], 0.0)                  # not monotone
    with pytest.raises(MeasureError):
        B.next_flip_test([], 0.0)


# ---- edge jitter ------------------------------------------------------------------------------

def test_edge_jitter_known():
    # S_i = 2e-24 A^2/Hz, I = 30 uA, slew 0.7 V / 15 ps: dt_e = 7.5 ps
    s = B.edge_jitter(2e-24, 30e-6, 0.7 / 15e-12, 0.7)
    assert s == pytest.approx(math.sqrt(2e-24 * 7.5e-12 / 2) / 30e-6, rel=1e-12)
    # a pull-up's negative current is the same stage; four times the noise doubles the jitter
    assert B.edge_jitter(2e-24, -30e-6, 0.7 / 15e-12, 0.7) == pytest.approx(s)
    assert B.edge_jitter(8e-24, 30e-6, 0.7 / 15e-12, 0.7) == pytest.approx(2 * s)
    with pytest.raises(MeasureError):
        B.edge_jitter(2e-24, 0.0, 1e10, 0.7)
    with pytest.raises(MeasureError):
        B.edge_jitter(-1.0, 30e-6, 1e10, 0.7)


def test_slew_at_both_directions():
    t = np.linspace(0, 1e-9, 2001)
    up = ramp(t, 0.5e-9, True, 20e-12)
    assert B.slew_at(t, up, VDD, True, 0.5e-9) == pytest.approx(VDD / 20e-12, rel=1e-6)
    assert B.slew_at(t, VDD - up, VDD, False, 0.5e-9) == pytest.approx(VDD / 20e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        B.slew_at(t, up, VDD, False, 0.5e-9)          # no falling crossing


# ---- the bench's assembly of the model's parameters -----------------------------------------

def _bench():
    import importlib.util
    sys.path.insert(0, str(ROOT))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _raw(a_w=2900.0):
    steps = {"dt_band_s": [2.4e-12 * 2 ** k for k in range(7)], "dt_fine_s": 0.118e-12,
             "dt_dsm_s": 0.117e-12, "div_delays_base_s": [166e-12, 168e-12],
             "div_delays_s": [150e-12, 166e-12, 168e-12]}
    info = {"t0_s": 135.5e-12, "steps": steps, "runs": ["c"], "band_estimate": 45,
            "start_delay_s": 48e-12}
    det = {"flip_after_down_s": 2.15e-12, "flip_after_up_s": 0.95e-12, "offset_s": 1.55e-12,
           "hysteresis_s": 1.2e-12, "meta_window_s": 0.0, "unresolved_window_s": 0.3e-12,
           "runs": ["d"]}
    edge = {"det_noise_s": 0.2e-12, "ref_jitter_s": 0.09e-12, "runs": ["e"]}
    nz = {"a_w_hz": a_w, "flicker_corner_hz": 5e5, "L_1mhz_dbc": -83.8, "runs": ["n"]}
    return {"codes": B.Codes(47, 18, 250e-12, 4e9), "info": info, "det": det, "edge": edge,
            "noise": nz, "costs": [{"name": "c", "cpu_s": 20.0}, {"name": "d", "cpu_s": 3.0}],
            "wall_s": 100.0}


def test_bench_params_units_and_signs():
    mb = _bench()
    p, codes = mb.build_params("tt_0p70_25c", _raw(), when="2026-12-19 13:00")
    assert p.dco_sigma_period_s == pytest.approx(math.sqrt(2900.0 / 4e9 ** 3), rel=1e-12)
    assert p.det_window_s == pytest.approx(0.2e-12, rel=1e-12)
    assert p.div_delay_s == pytest.approx(167e-12, rel=1e-12)      # the base windows' edges
    assert p.det_hyst_s == pytest.approx(1.2e-12)
    fig = mb.figures(p, codes)
    assert fig["kfine_mhz"] == pytest.approx(-0.118e-12 * 16e18 / 1e6, rel=1e-9)
    assert fig["dt_band6_ps"] == pytest.approx(153.6, rel=1e-9)
    assert fig["block_core_s"] == pytest.approx(23.0)
    # the single-sigmoid equivalent sits between the two flips and is wider than the noise
    eq = p.source["det_equivalent"]
    assert 0.95e-12 < eq["offset_s"] < 2.15e-12 and eq["window_s"] > 0.2e-12
    # four times the white noise doubles the period jitter
    p4, _ = mb.build_params("tt_0p70_25c", _raw(4 * 2900.0))
    assert p4.dco_sigma_period_s == pytest.approx(2 * p.dco_sigma_period_s)


def test_bench_loop_params_without_noise_or_probes():
    """Bench loop: no noise runs and no metastable probes; the window and the noise parameters
    are zero and say so, the detector's flips are kept, and no window figure is printed."""
    mb = _bench()
    raw = _raw()
    raw["edge"] = raw["noise"] = None
    raw["det"]["meta_window_s"] = raw["det"]["unresolved_window_s"] = None
    p, codes = mb.build_params("tt_0p70_25c", raw)
    assert p.det_window_s == 0.0 and p.ref_jitter_s == 0.0 and p.dco_sigma_period_s == 0.0
    assert p.det_offset_s == pytest.approx(1.55e-12) and p.det_hyst_s == pytest.approx(1.2e-12)
    assert "not measured" in p.source["det_window"] and "not measured" in p.source["noise"]
    fig = mb.figures(p, codes)
    assert "det_meta_window_ps" not in fig and "det_unresolved_ps" not in fig
    assert "dco_l1mhz_dbc" not in fig and fig["det_offset_ps"] == pytest.approx(1.55)
    # bench model prints the probed windows
    p2, codes2 = mb.build_params("tt_0p70_25c", _raw())
    assert mb.figures(p2, codes2)["det_unresolved_ps"] == pytest.approx(0.3)


def test_bench_params_garbled_fail():
    mb = _bench()
    raw = _raw()
    raw["info"]["steps"]["dt_band_s"] = raw["info"]["steps"]["dt_band_s"][:6]
    from model.params import ParamError
    with pytest.raises(ParamError):
        mb.build_params("tt_0p70_25c", raw)
    raw = _raw()
    raw["info"]["steps"]["div_delays_base_s"] = []
    raw["info"]["steps"]["div_delays_s"] = []
    with pytest.raises(MeasureError):
        mb.build_params("tt_0p70_25c", raw)


def test_shared_deck_loads():
    """The loads the divider and phdiv-start decks share with the loop: the real div16 on q0
    with the divider's reset, the clk_4g outbuf with 5 fF and 8x wire, the fabric output's 10 fF
    and wires; the code sources hold the code's bits and follow a ramp when asked."""
    q0 = B.q0_side_loads("div_rstb")
    assert "Xd16 q0 div_rstb d16_fb d16_fbb vdd vss div16" in q0
    assert "Cl_clk_4g clk_4g vss {5f*cscale}" in q0
    assert "Cw_clk_4g clk_4g vss {8*wires*cwire*cscale}" in q0
    fab = B.fab_output("fab", "clk_fab")
    assert "Xobfab fab clk_fab vdd vss outbuf" in fab
    assert "Cl_clk_fab clk_fab vss {10f*cscale}" in fab
    assert "Cw_fab fab vss {wires*cwire*cscale}" in fab
    src = B.code_sources(5, 3, 1, 2e3)
    assert "Vband0 s_band0 0 {1*vdd}" in src and "Vband1 s_band1 0 {0*vdd}" in src
    assert "Vfine2 s_fine2 0 {1*vdd}" in src and "Vfine3 s_fine3 0 {0*vdd}" in src
    assert "Vdsm s_dsm 0 {1*vdd}" in src and "Rdsm s_dsm dsm {2000*rscale}" in src
    assert len(src) == 3 * (7 + 32 + 1)
    assert "Vband0 s_band0 0 PWL(0 0 1e-09 {1*vdd})" in B.code_sources(5, 3, 0, 1e3, 1e-9)
    with pytest.raises(MeasureError):
        B.code_sources(128, 0)



# ---- find_codes on a stand-in ring --------------------------------------------------------

def _fake_period(band, fine, dsm):
    """A linear stand-in ring: 120 ps + 2.6 ps a band + 0.17 ps a fine or dsm unit."""
    return 120e-12 + 2.6e-12 * band + 0.17e-12 * fine + 0.17e-12 * dsm


def _fake_find_codes(monkeypatch, offset=0.0):
    """find_codes' runs replaced by the stand-in ring; the verifying runs' periods `offset`
    longer than the model its steps give (a ring whose absolute period the steps miss)."""
    calls = []

    def dco_run(name, windows, extra_nodes=()):
        calls.append((name, [(w.band, w.fine) for w in windows], windows[0].guard * windows[0].period))
        add = offset if "verify" in name else 0.0
        w = {"time": None, "en": None, "q0": None}
        return [_fake_period(x.band, x.fine, x.dsm) + add for x in windows], w, []

    def steps(band, fine, t_band=None, name="x"):
        return {"t_base_band_run_s": _fake_period(band, fine, 0),
                "dt_band_s": [2.6e-12 * 2 ** k for k in range(B.NB)],
                "dt_fine_s": 0.17e-12, "runs": [f"{name}_fine"]}

    monkeypatch.setattr(B, "_dco_run", dco_run)
    monkeypatch.setattr(B, "dco_steps", steps)
    monkeypatch.setattr(B, "start_delay", lambda *a: 50e-12)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0p70_25c")
    return calls


def test_find_codes_known_lock_code(monkeypatch):
    """Band 49 at fine 16 is nearest 250 ps (250.12 ps against band 48's 247.52); fine 15
    gives 249.95 ps, the nearest: the lock code and its period are the verifying run's."""
    calls = _fake_find_codes(monkeypatch)
    codes, info = B.find_codes(4.0e9, name="t")
    assert (codes.band, codes.fine) == (49, 15)
    assert codes.period == pytest.approx(_fake_period(49, 15, 0), abs=1e-18)
    assert [c[0] for c in calls if "verify" in c[0]] == ["t_verify0"]
    assert info["verified_periods_s"][14] < codes.period < info["verified_periods_s"][16]
    # every verifying run holds its first code while the band units' switch nodes settle
    assert all(c[2] >= B.VERIFY_SETTLE_S for c in calls if "verify" in c[0])


def test_verify_hold_covers_the_band_nodes_settling():
    """The verifying runs' hold is longer than a switch node's settling after a band bit turns
    off (NODE_SETTLE_S, circuits/dco_stage.sp), and the cell has its 32 switch nodes."""
    from asrota_bench import spice
    assert len(B.switch_loads(spice.leaf_netlist_text())) == 32
    assert 3e-9 < B.NODE_SETTLE_S <= B.VERIFY_SETTLE_S

def test_find_codes_follows_the_verifying_runs(monkeypatch):
    """Verifying runs 0.5 ps shorter than the steps' model (about 3 units): the search moves
    on to the code they measure, fine 18 (250.01 ps), not the model's fine 15."""
    calls = _fake_find_codes(monkeypatch, offset=-0.5e-12)
    codes, _ = B.find_codes(4.0e9, name="t")
    assert (codes.band, codes.fine) == (49, 18)
    assert codes.period == pytest.approx(_fake_period(49, 18, 0) - 0.5e-12, abs=1e-18)
    assert len([c for c in calls if "verify" in c[0]]) >= 2


def test_find_codes_moves_a_band_off_the_top_of_the_fine_range(monkeypatch):
    """Verifying runs 2.38 ps shorter than the steps' model: band 49 needs fine 29, within
    FINE_ROOM of the top, so the search moves one band slower and finds band 50 at fine 14
    (250.0 - 2.38 + 0.17 * 14 = 250.00 ps); the second band's runs have names of their own."""
    calls = _fake_find_codes(monkeypatch, offset=-2.38e-12)
    codes, info = B.find_codes(4.0e9, name="t")
    assert (codes.band, codes.fine) == (50, 14)
    assert [m["band"] for m in info["band_moves"]] == [49]
    assert info["band_moves"][0]["fine"] == 29
    names = [c[0] for c in calls if "verify" in c[0]]
    assert len(names) == len(set(names)) and len(names) >= 2
    assert {b for c in calls if "verify" in c[0] for b, _ in c[1]} == {49, 50}


def test_find_codes_moves_a_band_off_the_bottom_of_the_fine_range(monkeypatch):
    """The other way: verifying runs 2.38 ps longer, band 49 needs fine 1, so the search moves
    one band faster, band 48 at fine 17 (244.8 + 2.38 + 2.89 = 250.07 ps, against fine 16's
    249.90)."""
    _fake_find_codes(monkeypatch, offset=2.38e-12)
    codes, info = B.find_codes(4.0e9, name="t")
    assert (codes.band, codes.fine) == (48, 17)
    assert [m["band"] for m in info["band_moves"]] == [49]


def test_find_codes_no_room_after_the_band_moves_fails(monkeypatch):
    """A ring 10 ps faster than its steps say: every band near the model's needs a fine code
    beyond the top, and after MAX_BAND_MOVES moves the search fails, never returns an end."""
    _fake_find_codes(monkeypatch, offset=-10e-12)
    with pytest.raises(MeasureError):
        B.find_codes(4.0e9, name="t")


def test_find_codes_target_out_of_range_fails(monkeypatch):
    _fake_find_codes(monkeypatch)
    with pytest.raises(MeasureError):
        B.find_codes(20e9, name="t")


# ---- the lock code alone (lock_code_search, find_lock_code) on synthetic period tables ----

def _table_runs(table, verify_offset=0.0):
    """Runs that read each code's period from table(band, fine) (the verifying runs'
    verify_offset longer); every run is logged, and one whose codes switch a unit off fails."""
    log = []

    def run(tag, codes, settle):
        assert B.turns_units_on(codes), (tag, codes)
        log.append((tag, list(codes), settle))
        return [table(b, f) + (verify_offset if settle else 0.0) for b, f in codes]
    return run, log


def _fine(band, fine):
    return _fake_period(band, fine, 0)


def _carry_table(band, fine):
    """The stand-in ring with a carry into band 32 that falls: 3 ps taken off from band 32 on,
    so band 32 at fine 16 (202.92 ps) is faster than band 31 (203.32 ps)."""
    return _fake_period(band, fine, 0) - (3e-12 if band >= 32 else 0.0)


def _subbinary(carry=0.6, curv=1.6e-3):
    """A ring with sub-binary band weights (bits 4 to 6 each `carry` LSB over the sum of the
    bits below, as the DCO's), a period that grows faster than linearly with the load (curv
    ps a squared LSB) and a fine unit of 0.068 LSB: 136 ps at band 0, about 452 ps at 127."""
    w = [1.0, 2.0, 4.0, 8.0]
    for _ in range(3):
        w.append(sum(w) + carry)

    def table(band, fine):
        c = sum(w[k] for k in range(B.NB) if (band >> k) & 1) + 0.068 * (fine - 16)
        return (135.6 + 2.3 * c + curv * c * c) * 1e-12
    return table


def test_lock_code_search_known_answer():
    """Stand-in ring (120 ps + 2.6 ps a band + 0.17 ps a fine unit): bands 48 (247.52 ps) and
    49 (250.12 ps) at fine 16 enclose 250 ps, band 49 the nearer; its fine code by the fine
    slope is 15 (249.95 ps).  Three runs: the calibration, one probe (48, 49, and 49 at fine
    24) and one verifying run (fine 14, 15, 16)."""
    run, log = _table_runs(_fine)
    band, fine, period, info = B.lock_code_search(250e-12, run)
    assert (band, fine) == (49, 15)
    assert period == pytest.approx(249.95e-12, abs=1e-18)
    assert info["pairs"] == [(48, 49)]
    assert info["fine_slope_s"] == pytest.approx(0.17e-12, rel=1e-9)
    assert info["fine_estimate"] == 15
    assert [t for t, _, _ in log] == ["cal", "probe0", "verify0"]
    assert log[0][1] == [(0, 16), (64, 16), (127, 16)] and not log[0][2]
    assert log[1][1] == [(48, 16), (49, 16), (49, 24)] and not log[1][2]
    assert log[2][1] == [(49, 14), (49, 15), (49, 16)] and log[2][2]


def test_lock_code_search_picks_the_nearer_band_either_way():
    """The same pair: at 248.5 ps band 48 (0.98 ps away at fine 16) is nearer than band 49
    (1.62 ps), fine 22 (248.54 ps); at 249.0 ps band 49 (1.12 ps against 1.48), fine 9
    (248.93 ps)."""
    run, _ = _table_runs(_fine)
    assert B.lock_code_search(248.5e-12, run)[:2] == (48, 22)
    run, _ = _table_runs(_fine)
    assert B.lock_code_search(249.0e-12, run)[:2] == (49, 9)


def test_lock_code_search_subbinary_ring():
    """Sub-binary bands at carries of 0.46 and 1.0 LSB and a curved period: at each target
    the band is the one of the adjacent pair enclosing it at fine 16 that is nearer there,
    the code the nearest of that band's, found in at most five runs, none switching a unit
    off."""
    for carry in (0.46, 1.0):
        table = _subbinary(carry)
        for target in np.arange(240e-12, 262e-12, 1.3e-12):
            run, log = _table_runs(table)
            band, fine, period, info = B.lock_code_search(target, run)
            (lo, hi), = info["pairs"]
            t_lo, t_hi = table(lo, B.FINE_MID), table(hi, B.FINE_MID)
            assert hi == lo + 1 and min(t_lo, t_hi) <= target <= max(t_lo, t_hi)
            assert band == (lo if abs(t_lo - target) <= abs(t_hi - target) else hi)
            best = min(range(B.NF + 1), key=lambda f: abs(table(band, f) - target))
            assert fine == best and period == table(band, best)
            assert len(log) <= 5


def test_lock_code_search_non_monotone_carry():
    """A carry whose period falls (band 31 at fine 16 203.32 ps, band 32 202.92 ps): 203.05 ps
    lies between them, and between bands 30 and 31 and bands 32 and 33 too.  The search takes
    the falling pair 31, 32 as measured, band 32 the nearer (0.13 ps against 0.27), and gives
    fine 17 (203.09 ps); the pair's two bands are in two runs (31 to 32 switches units off)."""
    run, log = _table_runs(_carry_table)
    band, fine, period, info = B.lock_code_search(203.05e-12, run)
    assert (band, fine) == (32, 17)
    assert period == pytest.approx(203.09e-12, abs=1e-18)
    assert info["pairs"] == [(31, 32)]
    assert info["band_periods_s"][31] > info["band_periods_s"][32]
    probes = [c for t, c, _ in log if t.startswith("probe")]
    assert all(B.turns_units_on(c) for c in probes) and len(probes) == 2
    assert sorted(b for c in probes for b, f in c if f == 16) == [31, 32]


def test_lock_code_search_out_of_range_fails():
    """Targets outside band 0 (122.72 ps) to band 127 (452.92 ps) at fine 16 fail after the
    calibration run alone."""
    for target in (100e-12, 500e-12):
        run, log = _table_runs(_fine)
        with pytest.raises(MeasureError, match="outside band 0"):
            B.lock_code_search(target, run)
        assert [t for t, _, _ in log] == ["cal"]


def test_lock_code_search_no_convergence_fails():
    """A band search that needs two probe runs (the carry's pair) with one allowed fails, and
    so do verifying runs whose nearest is still an end after the runs allowed (verifying runs
    2 ps, 12 fine units, faster than the probes)."""
    run, _ = _table_runs(_carry_table)
    with pytest.raises(MeasureError, match="did not converge"):
        B.lock_code_search(203.05e-12, run, max_probe_runs=1)
    run, _ = _table_runs(_fine, verify_offset=-2e-12)
    with pytest.raises(MeasureError, match="converged"):
        B.lock_code_search(250e-12, run, max_verify=1)
    # allowed more runs, the same verifying offset converges on the code it measures
    run, _ = _table_runs(_fine, verify_offset=-2e-12)
    band, fine, period, _ = B.lock_code_search(250e-12, run, max_verify=3)
    assert abs(period - 250e-12) <= 0.085e-12


def test_lock_code_search_garbled_runs_fail():
    """A run giving too few periods, or a period that is not a number, fails; so does a fine
    unit too small for either band to reach the target (a code outside 0..32)."""
    with pytest.raises(MeasureError):
        B.lock_code_search(250e-12, lambda tag, codes, settle: [250e-12] * (len(codes) - 1))
    with pytest.raises(MeasureError):
        B.lock_code_search(250e-12, lambda tag, codes, settle:
                           [float("nan")] + [_fine(b, f) for b, f in codes[1:]])
    # bands 49 (247.416 ps) and 50 (250.016 ps) at fine 16 with 1 fs a fine unit: 249 ps needs
    # fine 1600 in band 49 and -1000 in band 50
    run, _ = _table_runs(lambda b, f: 120e-12 + 2.6e-12 * b + 0.001e-12 * f)
    with pytest.raises(MeasureError, match="outside 0..32"):
        B.lock_code_search(249e-12, run)


def test_lock_search_helpers():
    assert B.turns_units_on([(48, 16), (49, 16), (49, 24)])
    assert not B.turns_units_on([(47, 16), (48, 16)])      # the carry switches bits 0..3 off
    assert not B.turns_units_on([(48, 24), (49, 16)])      # fine units off
    chains = B.on_chains([47, 48, 49])
    assert sorted(sorted(c) for c in chains) == [[47], [48, 49]]
    assert all(B.turns_units_on([(b, 16) for b in c]) for c in chains)
    assert B.on_chains([0, 64, 127]) == [[0, 64, 127]]
    pts = {10: 1.0, 11: 3.0, 12: 2.0, 13: 4.0}
    assert B.crossing_pairs(pts, 2.5) == [(10, 11), (11, 12), (12, 13)]
    assert B.crossing_pairs(pts, 0.5) == []
    lin = lambda b: 100.0 + b                              # noqa: E731
    assert B.band_estimate(150.0, {0: 100.0, 100: 200.0}, 0, 100, lin) == pytest.approx(50.0)
    # offsets of +2 at 0 and -2 at 100 from the shape, between them in a straight line: the
    # curve 102 + 0.96 b, 150 at 50 still and 149 at 47 / 0.96 = 48.96
    assert B.band_estimate(150.0, {0: 102.0, 100: 198.0}, 0, 100, lin) == pytest.approx(50.0)
    assert B.band_estimate(149.0, {0: 102.0, 100: 198.0}, 0, 100, lin) == pytest.approx(
        47.0 / 0.96)
    assert B.band_estimate(2.5, pts, 11, 12, lambda b: 0.0) == pytest.approx(11.5)
    with pytest.raises(MeasureError):
        B.band_estimate(5.0, pts, 10, 11, lin)
    assert B.probe_bands(48.12, 0, 64, {0: 1, 64: 2}) == [48, 49]
    assert B.probe_bands(63.9, 0, 64, {0: 1, 64: 2}) == [63]


def test_find_lock_code_runs(monkeypatch):
    """find_lock_code on the stand-in ring: the lock code of lock_code_search, the calibration
    run's holds from the prior, the verifying run's first code held VERIFY_SETTLE_S, the
    probe's not; three runs."""
    calls = _fake_find_codes(monkeypatch)
    codes, info = B.find_lock_code(4.0e9, name="t")
    assert (codes.band, codes.fine) == (49, 15)
    assert codes.period == pytest.approx(249.95e-12, abs=1e-18)
    assert [c[0] for c in calls] == ["t_cal", "t_probe0", "t_verify0"]
    assert sorted(codes.runs) == sorted(c[0] for c in calls)
    for name, wins, hold in calls:
        assert (hold >= B.VERIFY_SETTLE_S) == ("verify" in name)
    cal = next(c for c in calls if c[0] == "t_cal")
    assert cal[1] == [(0, 16), (64, 16), (127, 16)]
    assert cal[2] == pytest.approx(2.0 * B.prior_period(0, "tt"))


def test_dco_deck_time_step(monkeypatch):
    """dco_deck writes its step as the transient's step and maximum step: T_STEP, the step
    the loop bench runs at too (tests/test_loop_measure.py), unless given another."""
    monkeypatch.setattr(spice, "header_text", lambda seed=None: "* header")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0p70_25c")
    assert B.T_STEP == 5e-12
    assert "tran 5e-12 5e-09 0 5e-12 uic" in B.dco_deck([(0.0, 48, 18, 0)], 5e-9)
    assert "tran 2.5e-12 5e-09 0 2.5e-12 uic" in B.dco_deck([(0.0, 48, 18, 0)], 5e-9,
                                                              t_step=2.5e-12)
    with pytest.raises(MeasureError):
        B.dco_deck([(0.0, 48, 33, 0)], 5e-9)


def test_bench_params_without_noise_runs():
    """Bench loop leaves out the noise runs: the parameters its noiseless model reads are the
    same as with them, the noise parameters are zero with the source saying so, no noise
    figure is printed, and one noise run without the other fails."""
    mb = _bench()
    full, codes_full = mb.build_params("tt_0p70_25c", _raw(), when="2026-12-19 13:00")
    raw = _raw()
    raw["noise"] = raw["edge"] = None
    bare, codes_bare = mb.build_params("tt_0p70_25c", raw, when="2026-12-19 13:00")
    for name in ("t0_s", "dt_band_s", "dt_fine_s", "dt_dsm_s", "det_offset_s", "det_hyst_s",
                 "div_delay_s", "dco_start_delay_s"):
        assert getattr(bare, name) == getattr(full, name)
    assert bare.dco_sigma_period_s == 0.0 and bare.ref_jitter_s == 0.0
    assert bare.dco_flicker_corner_hz == 0.0
    assert bare.det_window_s == pytest.approx(0.0)          # meta window 0, no edge noise
    assert "not measured" in bare.source["noise"]
    fig = mb.figures(bare, codes_bare)
    assert "dco_l1mhz_dbc" not in fig and "ref_jitter_fs" not in fig
    assert "dco_l1mhz_dbc" in mb.figures(full, codes_full)
    raw = _raw()
    raw["noise"] = None
    with pytest.raises(MeasureError):
        mb.build_params("tt_0p70_25c", raw)


def test_noise_op_check(tmp_path):
    """A noise bias point's operating point: every checked node within 0.1 V of the rails
    passes; one garbage node (the -4.8e25 V an unshunted operating point gave at ss), a node
    just outside, a short or garbled file, and a missing one fail."""
    good = tmp_path / "good.txt"
    good.write_text(" 0.665 3.7e-06 0.665 0.6648 0.665 0.0097 0.665 0.6441 0.665 3.7e-05\n")
    B.noise_op_check(good, 0.665)
    for name, text in (("garbage", " 0.665 -4.8e+25 0.665 0.66 0.665 0.01 0.665 0.64 0.665 0.0\n"),
                       ("above", " 0.665 0.0 0.665 0.7700 0.665 0.01 0.665 0.64 0.665 0.0\n"),
                       ("below", " 0.665 0.0 0.665 0.66 0.665 -0.11 0.665 0.64 0.665 0.0\n"),
                       ("short", " 0.665 0.0 0.665 0.66\n"),
                       ("garbled", " 0.665 x 0.665 0.66 0.665 0.01 0.665 0.64 0.665 0.0\n"),
                       ("two", " 0.665 0 0.665 0.66 0.665 0.01 0.665 0.64 0.665 0.0\n" * 2)):
        bad = tmp_path / f"{name}.txt"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            B.noise_op_check(bad, 0.665)
    with pytest.raises(MeasureError):
        B.noise_op_check(tmp_path / "missing.txt", 0.665)
