"""Level 5 (model): the dithered DCO's staircase against the word and the jitter figure's worst
over the lock word: known answers for the mean period and its local slope, the logic's own
dither against them, the placement of the lock at a word, the worst picked in both orders, a
falling staircase seen by a run, and missing or garbled input."""
import dataclasses
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import dco, figures, linear, params  # noqa: E402
from model.figures import FigureError  # noqa: E402
from model.logic_twin import AsrotaLogic  # noqa: E402
from test_model_standin import StandinLogic  # noqa: E402

CASES = Path(__file__).parent / "cases"


def approx(value, rel=1e-9, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any
    two values in seconds."""
    return pytest.approx(value, rel=rel, abs=abs)


@pytest.fixture
def p():
    return params.load(CASES / "model" / "params_tt.json")


def share(p, s):
    """p with the dsm unit's step s times the fine unit's."""
    return dataclasses.replace(p, dt_dsm_s=s * p.dt_fine_s)


def test_half_unit_dither_gives_equal_slopes(p):
    q = share(p, 0.5)
    for w in (13.0, 13.1, 13.49, 13.5, 13.6, 13.99):
        assert dco.fine_slope_s(q, w) == approx(q.dt_fine_s)
        assert dco.fine_mean_s(q, w) == approx(w * q.dt_fine_s)
        assert dco.dither_step_s(q, w) == approx(0.5 * q.dt_fine_s)


def test_whole_unit_dsm_gives_twice_the_step_and_none_alternately(p):
    q = share(p, 1.0)
    for n in (0, 13, 31):
        assert dco.fine_slope_s(q, n + 0.25) == approx(2 * q.dt_fine_s)
        assert dco.fine_slope_s(q, n + 0.75) == approx(0.0, abs=1e-9 * q.dt_fine_s)
        assert dco.fine_mean_s(q, n + 0.25) == approx((n + 0.5) * q.dt_fine_s)
        assert dco.fine_mean_s(q, n + 0.75) == approx((n + 1) * q.dt_fine_s)
        assert dco.fine_mean_s(q, n) == approx(n * q.dt_fine_s)


def test_unequal_halves_are_not_swapped(p):
    """dt_dsm = 0.3 dt_fine: the lower half of each unit (dsm on) rises by 0.6 dt_fine a
    unit, the upper half (dsm off, thermometer unit on) by 1.4; the staircase meets itself at
    the half and at the whole unit."""
    q = share(p, 0.3)
    assert dco.fine_slope_s(q, 13.2) == approx(0.6 * q.dt_fine_s)
    assert dco.fine_slope_s(q, 13.7) == approx(1.4 * q.dt_fine_s)
    assert dco.dither_step_s(q, 13.2) == approx(0.3 * q.dt_fine_s)
    assert dco.dither_step_s(q, 13.7) == approx(0.7 * q.dt_fine_s)
    assert dco.fine_mean_s(q, 13.5) == approx(13.3 * q.dt_fine_s)
    assert dco.fine_mean_s(q, 13.5 - 1e-9) == approx(13.3 * q.dt_fine_s, rel=1e-8)
    assert dco.fine_mean_s(q, 14 - 1e-9) == approx(14 * q.dt_fine_s, rel=1e-8)
    assert dco.fine_mean_s(q, 32) == approx(32 * q.dt_fine_s)
    # a whole-unit dither onto the dsm unit (1 level a unit): the slope is dt_dsm throughout
    assert dco.fine_slope_s(q, 13.7, levels=1) == approx(0.3 * q.dt_fine_s)
    assert dco.fine_mean_s(q, 13.7, levels=1) == approx((13 + 0.7 * 0.3) * q.dt_fine_s)


@pytest.mark.parametrize("cls", [AsrotaLogic, StandinLogic])
@pytest.mark.parametrize("w", [13.25, 13.75])
def test_the_logic_dithers_as_its_staircase_says(p, cls, w):
    """Each logic held at a fine word (CTRL.open_loop with the FINE preset): the mean over 256
    cycles of the fine bank's period share at its outputs is fine_mean_s at the logic's
    DSM_LEVELS, with dt_dsm = 0.3 dt_fine so that either half or level count told apart."""
    q = share(p, 0.3)
    logic = cls()
    logic.reset()
    regs = [(figures.A_FINE, int(w * 256)),
            (figures.A_CTRL, figures.CTRL_ENABLE | figures.CTRL_PRESET | 2)]
    share_s = []
    for k in range(600):
        if k < len(regs):
            logic.write(*regs[k])
        out = logic.clock(k % 2, 1)
        fine, dsm = getattr(out, "fine"), getattr(out, "dsm")
        share_s.append(fine * q.dt_fine_s + dsm * q.dt_dsm_s)
    mean = float(np.mean(share_s[-256:]))
    assert mean == approx(dco.fine_mean_s(q, w, cls.DSM_LEVELS), rel=1e-9)
    other = 1 if cls.DSM_LEVELS == 2 else 2
    assert abs(mean - dco.fine_mean_s(q, w, other)) > 0.05 * q.dt_fine_s


def test_at_word_places_the_lock(p):
    q = share(p, 0.3)
    band, _ = dco.lock_code(q)
    for w in (13.0, 13.625):
        r = dco.at_word(q, band, w)
        assert dco.period_s(r, band, 0) + dco.fine_mean_s(r, w) == approx(r.t_out_s, rel=1e-12)
        assert r.dt_band_s == q.dt_band_s and r.dt_fine_s == q.dt_fine_s
        assert r.source["placed_at"]["band"] == band and r.source["placed_at"]["word"] == w
    rec = dict(q.source, lock_code={"band": band, "fine": 13, "period_s": 250e-12})
    r = dco.at_word(dataclasses.replace(q, source=rec), band, 13.625)
    assert "lock_code" not in r.source
    assert dco.at_lock_code(r).t0_s == r.t0_s


def test_lock_words_across_one_unit(p):
    band, units = dco.lock_code(dco.at_lock_code(p))
    b, words = figures.lock_words(p)
    assert b == band and len(words) == 8
    assert words == [math.floor(units) + j / 8 for j in range(8)]
    assert figures.lock_words(p, 3)[1] == [math.floor(units) + j / 3 for j in range(3)]


@pytest.mark.parametrize("bad", [math.nan, math.inf, -0.1, 32.5, "13", True, None])
def test_garbled_words_fail(p, bad):
    with pytest.raises(ValueError):
        dco.fine_mean_s(p, bad)
    with pytest.raises(ValueError):
        dco.fine_slope_s(p, bad)
    with pytest.raises(ValueError):
        dco.at_word(p, 40, bad)


def test_garbled_staircase_inputs_fail(p):
    with pytest.raises(ValueError, match="no level above"):
        dco.dither_step_s(p, 32)
    with pytest.raises(ValueError, match="no level above"):
        dco.fine_slope_s(p, 32, levels=1)
    for levels in (0, 3, True, 1.5, None):
        with pytest.raises(ValueError, match="levels"):
            dco.fine_mean_s(p, 13.2, levels=levels)
    with pytest.raises(ValueError):
        dco.level_period_s(p, 65)
    with pytest.raises(ValueError, match="t0"):
        dco.at_word(p, 127, 13.0)                 # band 127 is far slower than 250 ps
    for positions in (1, 0, 2.5, True, "8"):
        with pytest.raises(FigureError):
            figures.lock_words(p, positions)
    for logic in (object, SimpleNamespace(DSM_LEVELS=3), SimpleNamespace(DSM_LEVELS="2")):
        with pytest.raises(FigureError, match="DSM_LEVELS"):
            figures.dsm_levels(logic)
    for k_t in (0.0, -1e-13, math.nan, True):
        with pytest.raises(ValueError, match="K_t"):
            linear.output_psds([1e6], p, 1e11, 0.13, 0.008, k_t_s=k_t)
    with pytest.raises(ValueError, match="step"):
        linear.output_psds([1e6], p, 1e11, 0.13, 0.008, dsm_step_s=math.nan)


def test_linear_parts_take_the_given_gain(p):
    """G is linear in K_t: twice dt_fine doubles the open loop; the dither's term scales with
    its step alone at a fixed K_t; the defaults are dt_fine and dt_dsm."""
    f = np.array([1e5, 1e6, 1e7])
    base = linear.open_loop(f, p, 1e11, 0.13, 0.008)
    assert np.allclose(linear.open_loop(f, p, 1e11, 0.13, 0.008, 2 * p.dt_fine_s), 2 * base,
                       rtol=1e-12, atol=0)
    d0 = linear.output_psds(f, p, 1e11, 0.13, 0.008)
    d1 = linear.output_psds(f, p, 1e11, 0.13, 0.008, k_t_s=p.dt_fine_s, dsm_step_s=p.dt_dsm_s)
    d2 = linear.output_psds(f, p, 1e11, 0.13, 0.008, dsm_step_s=2 * p.dt_dsm_s)
    for k in linear.SOURCES:
        assert np.allclose(d0[k], d1[k], rtol=1e-12, atol=0)
    assert np.allclose(d2["dsm"], 4 * d0["dsm"], rtol=1e-12, atol=0)
    assert np.allclose(d2["bb"], d0["bb"], rtol=1e-12, atol=0)


def est(word, total):
    return SimpleNamespace(word=word, total_ps=total)


def test_worst_over_words_in_both_orders():
    a, b, c = est(13.0, 2.1), est(13.375, 9.6), est(13.75, 2.0)
    for order in ([a, b, c], [c, b, a], [b, a, c]):
        r = figures.worst_over_words(order)
        assert r.worst is b and r.best is c
        assert figures.word_figures(r) == {"jitter_rms_ps": 9.6, "jitter_rms_worst_word": 13.375,
                                           "jitter_rms_best_ps": 2.0}
    with pytest.raises(FigureError, match="no lock words"):
        figures.worst_over_words([])
    for bad in (math.nan, math.inf, 0.0, -1.0, None, "2.0"):
        with pytest.raises(FigureError):
            figures.worst_over_words([a, est(13.5, bad)])
    with pytest.raises(FigureError):
        figures.worst_over_words([a, SimpleNamespace(word=13.5)])


def test_jitter_rms_is_the_worst_over_every_word(p, monkeypatch):
    band, words = figures.lock_words(p)
    seen = []
    totals = dict(zip(words, (2.0, 2.1, 2.5, 9.6, 3.6, 2.0, 2.0, 2.0)))

    def fake(pp, logic_factory=None, word=None, **kw):
        seen.append((word, kw))
        return est(word, totals[word])

    monkeypatch.setattr(figures, "jitter_breakdown", fake)
    assert figures.jitter_rms_ps(p, kp_reg=3, ki_reg=4) == 9.6
    assert [w for w, _ in seen] == words
    assert all(kw == {"kp_reg": 3, "ki_reg": 4} for _, kw in seen)
    r = figures.jitter_over_words(p)
    assert r.worst.word == words[3] and r.best.total_ps == 2.0
    # a word whose run fails fails the figure
    def broken(pp, logic_factory=None, word=None, **kw):
        if word == words[5]:
            raise FigureError("the locked error has missing cycles")
        return est(word, 2.0)
    monkeypatch.setattr(figures, "jitter_breakdown", broken)
    with pytest.raises(FigureError, match="missing cycles"):
        figures.jitter_rms_ps(p)


SHORT = {"n_cycles": 2 ** 14, "skip_cycles": 1000, "f_lo_hz": 1e5, "nperseg": 2 ** 17}


def test_a_placed_run_locks_at_its_word(p):
    """The stand-in (whole-unit dither, slope dt_dsm) placed a quarter unit into the lock
    word's unit: the run's mean word is the placed one, the linear part takes K_t = dt_dsm."""
    _, words = figures.lock_words(p)
    j = figures.jitter_breakdown(p, StandinLogic, word=words[2], **SHORT)
    assert j.word == words[2] and abs(j.mean_word - words[2]) < 0.05
    assert j.k_t_s == approx(p.dt_dsm_s)
    assert math.isfinite(j.linear_ps) and 0 < j.bandwidth_mhz < 125
    assert 0.7 < j.total_ps / j.linear_ps < 1.6


def test_a_falling_staircase_is_seen_at_its_word():
    """The twin on the ss block table with the dsm unit at 1.035 fine units (the dither doubled):
    on the rising half of a unit the loop holds its word; placed on the falling half it can't
    (no linear part there), and the run's jitter is several times the rising half's."""
    ss = params.load(CASES / "blocks_ss_0p665_100c.json")
    q = dataclasses.replace(ss, dt_dsm_s=1.035 * ss.dt_fine_s)
    _, words = figures.lock_words(q)
    rise = figures.jitter_breakdown(q, word=words[2], kp_reg=3, ki_reg=4, **SHORT)
    fall = figures.jitter_breakdown(q, word=words[6], kp_reg=3, ki_reg=4, **SHORT)
    assert rise.k_t_s == approx(2 * 1.035 * ss.dt_fine_s)
    assert math.isfinite(rise.linear_ps) and abs(rise.mean_word - words[2]) < 0.05
    assert fall.k_t_s < 0 and math.isnan(fall.linear_ps) and fall.by_source_ps == {}
    assert "falls" in fall.note and math.isnan(fall.bandwidth_mhz)
    assert fall.total_ps > 2.5 * rise.total_ps
