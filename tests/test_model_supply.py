"""The model's supply source (model.noise supply_*, model.linear.supply_psd,
model.figures.supply_figures, benches/model.py's supply figures): a known density through a
known pushing gives a known integrated jitter open loop (closed form) and through a first-order
loop, the density at the limit inverts it, a factor of 2 and the pushing's sign are caught,
and parameters without a pushing (the block tables written before it was measured) fail rather
than give zero.  Inputs: tests/cases/model/params_supply_ss.json (typed-in, with a stated test
pushing of 1.0 /V) and params_ss.json (the same without one)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import figures, linear, noise, params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
F_LO, F_HI = 1e4, 125e6


def approx(value, rel=1e-6):
    return pytest.approx(value, rel=rel, abs=0.0)


@pytest.fixture
def p():
    return params.load(CASES / "params_supply_ss.json")


def test_the_stated_density_is_1_mv_rms_over_the_band():
    d = noise.SUPPLY_DENSITY_V_RTHZ
    assert d == approx(89.4463e-9, rel=1e-5)
    assert d * math.sqrt(F_HI - F_LO) == approx(1e-3, rel=1e-12)


def test_open_loop_known_answer():
    """pushing 0.5 /V, 100 nV/sqrt(Hz): sqrt(integral (0.5 * 1e-7)^2 / (2 pi f)^2 df) over
    10 kHz .. 125 MHz = 5e-8 / (2 pi) sqrt(1e-4 - 8e-9) = 79.574 ps."""
    j = noise.supply_jitter_open_s(0.5, 100e-9, F_LO, F_HI)
    assert j == approx(79.574e-12, rel=1e-4)
    # the same as the integral of the spectrum on a grid
    f = noise.log_grid(F_LO, F_HI, 20000)
    num = math.sqrt(noise.integrate(f, noise.supply_sx(0.5, 100e-9, f), F_LO, F_HI))
    assert num == approx(j, rel=1e-4)
    # twice the density or twice the pushing is twice the jitter; the sign does not enter
    assert noise.supply_jitter_open_s(0.5, 200e-9, F_LO, F_HI) == approx(2 * j, rel=1e-12)
    assert noise.supply_jitter_open_s(1.0, 100e-9, F_LO, F_HI) == approx(2 * j, rel=1e-12)
    assert noise.supply_jitter_open_s(-0.5, 100e-9, F_LO, F_HI) == approx(j, rel=1e-12)


def test_supply_phase_noise_known_answer(p):
    """L(f) = K^2 S_v / (2 f^2): K = 1 /V x 4 GHz, S_v = (100 nV)^2/Hz, 1 MHz: 8e-8, -71 dBc/Hz."""
    sx = noise.supply_sx(1.0, 100e-9, [1e6])
    assert noise.l_from_sx(p, sx)[0] == approx(8e-8, rel=1e-9)
    assert noise.dbc(noise.l_from_sx(p, sx))[0] == pytest.approx(-70.97, abs=0.01)


@pytest.mark.parametrize("bad", [None, float("nan"), "1"])
def test_supply_spectrum_refuses_a_garbled_pushing(bad):
    with pytest.raises(ValueError):
        noise.supply_sx(bad, 100e-9, [1e6])


def test_first_order_loop_known_answer(p):
    """Ki = 0, K = Kbb Kp N dt_fine = 0.004: |1/(1+L)|^2 ~ f^2 / (f^2 + fc^2), fc = K f_ref /
    (2 pi) = 159.2 kHz, so J^2 = (pushing d / 2 pi)^2 (atan(f_hi/fc) - atan(f_lo/fc)) / fc:
    0.308 of the open loop's."""
    k = 0.004
    kbb = k / (p.n_div * p.dt_fine_s)
    fc = k * 250e6 / (2 * math.pi)
    f = noise.log_grid(F_LO, F_HI, 20000)
    d = 100e-9
    s = linear.supply_psd(f, p, d, kbb, 1.0, 0.0)
    j = math.sqrt(noise.integrate(f, s, F_LO, F_HI))
    want = 1.0 * d / (2 * math.pi) * math.sqrt((math.atan(F_HI / fc) - math.atan(F_LO / fc)) / fc)
    assert j == approx(want, rel=0.02)
    assert j / noise.supply_jitter_open_s(1.0, d, F_LO, F_HI) == pytest.approx(0.308, abs=0.01)
    # far above the bandwidth the loop passes the supply's noise as it comes
    hp = linear.dco_high_pass(np.array([1e4, 100e6]), p, kbb, 1.0, 0.0)
    assert hp[0] < 0.01 and hp[1] == pytest.approx(1.0, abs=0.05)


def test_density_for_limit_inverts():
    per = noise.supply_jitter_open_s(1.0, 1.0, F_LO, F_HI)    # s at 1 V/sqrt(Hz)
    d = noise.density_for_limit(3e-12, per, 5e-12)
    assert noise.supply_jitter_open_s(1.0, d, F_LO, F_HI) == approx(4e-12, rel=1e-9)
    assert math.hypot(3e-12, per * d) == approx(5e-12, rel=1e-9)
    # twice the jitter per density: half the density
    assert noise.density_for_limit(3e-12, 2 * per, 5e-12) == approx(d / 2, rel=1e-12)
    # the device noise alone at or over the limit leaves no room
    assert noise.density_for_limit(5e-12, per, 5e-12) == 0.0
    assert noise.density_for_limit(6e-12, per, 5e-12) == 0.0
    for bad in ((-1e-12, per, 5e-12), (3e-12, 0.0, 5e-12), (3e-12, per, None),
                (float("nan"), per, 5e-12)):
        with pytest.raises(ValueError):
            noise.density_for_limit(*bad)


def _estimate(p, word, total_ps, k=0.004, s_lin=True):
    lin = figures.Linearised(2e-12, k / (p.n_div * p.dt_fine_s), 1.0, 0.0)
    f = noise.log_grid(F_LO, F_HI, 4000)
    return figures.JitterEstimate(total_ps, total_ps, {}, lin, F_LO, F_HI, np.array([]),
                                  np.array([]), f, {"dco_white": np.zeros_like(f)} if s_lin
                                  else {}, p.corner, word=word, k_t_s=p.dt_fine_s)


def test_supply_figures_over_words_in_both_orders(p):
    a, b = _estimate(p, 13.0, 3.0), _estimate(p, 13.5, 4.0, k=0.008)
    per_a = figures.supply_at_word(p, a, 1.0)
    per_b = figures.supply_at_word(p, b, 1.0)
    assert per_b < per_a                        # the wider loop suppresses more
    for order in ((a, b), (b, a)):
        sweep = figures.worst_over_words(order)
        est = figures.supply_figures(p, sweep, density_v_rthz=100e-9)
        # the worst supply jitter is the narrower loop's word; the lowest density at the limit
        assert est.jitter_ps == approx(per_a * 100e-9, rel=1e-9) and est.worst_word == 13.0
        d_a, d_b = math.sqrt(25 - 9) / per_a, math.sqrt(25 - 16) / per_b
        assert est.density_max_v_rthz == approx(min(d_a, d_b), rel=1e-9)
        assert est.max_word == (13.0 if d_a < d_b else 13.5)
        assert est.gain_hz_per_v == approx(4e9, rel=1e-12)
        figs, notes = figures.supply_lines(est)
        assert figs["supply_noise_max_nv"] == approx(min(d_a, d_b) * 1e9, rel=1e-9)
        assert figs["jitter_supply_ps"] == approx(est.jitter_ps, rel=1e-12)
        assert any("BSIM-CMG" in n for n in notes)
    # at the density found, the worst word's device and supply jitter reach 5 ps together
    w = a if est.max_word == 13.0 else b
    j_s = figures.supply_at_word(p, w, est.density_max_v_rthz)
    assert math.hypot(w.total_ps, j_s) == approx(5.0, rel=1e-9)


def test_supply_figures_fail_without_a_pushing_or_a_linear_loop(p):
    bare = params.load(CASES / "params_ss.json")
    assert bare.dco_pushing_per_v is None
    sweep = figures.worst_over_words([_estimate(bare, 13.0, 3.0)])
    with pytest.raises(params.ParamError, match="no supply pushing"):
        figures.supply_figures(bare, sweep)
    with pytest.raises(params.ParamError):
        bare.supply_gain_hz_per_v
    with pytest.raises(params.ParamError):
        linear.supply_psd([1e6], bare, 100e-9, 1e11, 1.0, 0.0)
    flat = figures.worst_over_words([_estimate(p, 13.0, 3.0, s_lin=False)])
    with pytest.raises(figures.FigureError, match="no linearised loop"):
        figures.supply_figures(p, flat)


def test_committed_block_tables_load_without_a_pushing():
    """The block tables written before the pushing was measured load, and hold none: the
    supply source then fails (above); a table written again holds the model bench's own."""
    for c in ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c"):
        q = params.load(ROOT / "tests" / "cases" / f"blocks_{c}.json")
        if q.dco_pushing_per_v is None:
            with pytest.raises(params.ParamError):
                q.supply_gain_hz_per_v
        else:
            assert math.isfinite(q.dco_pushing_per_v)


def test_pushing_round_trip_and_garbled(tmp_path, p):
    path = tmp_path / "p.json"
    p.save(path)
    assert params.load(path).dco_pushing_per_v == 1.0
    d = p.to_dict()
    for bad in ("1.0", float("nan"), True):
        with pytest.raises(params.ParamError):
            params.BlockParams.from_dict({**d, "dco_pushing_per_v": bad})


# ---- the model bench's supply parameter and figures ----------------------------------------

def _bench():
    import importlib.util
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _raw(supply=True):
    from asrota_bench import blocks as B
    steps = {"dt_band_s": [2.4e-12 * 2 ** k for k in range(7)], "dt_fine_s": 0.118e-12,
             "dt_dsm_s": 0.117e-12, "div_delays_base_s": [166e-12, 168e-12],
             "div_delays_s": [150e-12, 166e-12, 168e-12]}
    info = {"t0_s": 135.5e-12, "steps": steps, "runs": ["c"], "band_estimate": 45,
            "start_delay_s": 48e-12}
    det = {"flip_after_down_s": 2.15e-12, "flip_after_up_s": 0.95e-12, "offset_s": 1.55e-12,
           "hysteresis_s": 1.2e-12, "meta_window_s": 0.0, "unresolved_window_s": 0.3e-12,
           "runs": ["d"]}
    edge = {"det_noise_s": 0.2e-12, "ref_jitter_s": 0.09e-12, "runs": ["e"]}
    nz = {"a_w_hz": 2900.0, "flicker_corner_hz": 5e5, "L_1mhz_dbc": -83.8, "runs": ["n"]}
    push = {"pushing_per_v": 0.85, "v_lo": 0.69, "v_hi": 0.71, "f_lo_hz": 3.966e9,
            "f_hi_hz": 4.034e9, "band": 47, "fine": 18, "runs": ["s_lo", "s_hi"]}
    return {"codes": B.Codes(47, 18, 250e-12, 4e9), "info": info, "det": det, "edge": edge,
            "noise": nz, "supply": push if supply else None,
            "costs": [{"name": "c", "cpu_s": 20.0}], "wall_s": 100.0}


def test_bench_takes_its_own_pushing(capsys):
    mb = _bench()
    p, codes = mb.build_params("tt_0p70_25c", _raw(), when="2026-12-23 10:00")
    assert p.dco_pushing_per_v == 0.85
    assert "s_lo" in p.source["runs"] and p.source["supply_pushing"]["v_hi"] == 0.71
    assert mb.figures(p, codes)["supply_pushing_per_v"] == 0.85
    # written into a block table by --write-case: the parameters' dict holds it
    assert p.to_dict()["dco_pushing_per_v"] == 0.85
    # without supply runs (bench loop): none, said so, not printed
    q, codes_q = mb.build_params("tt_0p70_25c", _raw(supply=False))
    assert q.dco_pushing_per_v is None and "not measured" in q.source["supply_pushing"]
    assert "supply_pushing_per_v" not in mb.figures(q, codes_q)


def test_bench_supply_figures_fail_without_a_pushing(capsys):
    mb = _bench()
    bare = params.load(CASES / "params_ss.json")
    sweep = figures.worst_over_words([_estimate(bare, 13.0, 3.0)])
    out = mb.supply_figures(bare, sweep)
    assert out == {"jitter_supply_ps": None, "supply_noise_max_nv": None}
    assert "no supply pushing" in capsys.readouterr().out
    p = params.load(CASES / "params_supply_ss.json")
    got = mb.supply_figures(p, figures.worst_over_words([_estimate(p, 13.0, 3.0)]))
    assert got["jitter_supply_ps"] > 0 and got["supply_noise_max_nv"] > 0
