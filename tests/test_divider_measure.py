"""Tests of the phase-divider bench's measurements (benches/divider_measure.py) and of its
schedule (benches/divider.py chains() and schedule()) against an ideal divider."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

import divider as bench  # noqa: E402
import divider_measure as dm  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

T = 250e-12
RATIOS = [r for r, _ in bench.ratio_rows()]


def clock(segments, t0=1e-9):
    """Edges of an ideal 50 % clock: segments [(ratio, n_periods)] back to back from t0.
    Returns rises, falls and the index of the rising edge each segment starts at."""
    rises, falls, starts = [], [], []
    t = t0
    for ratio, n in segments:
        p = ratio * T
        starts.append(len(rises))
        for _ in range(n):
            rises.append(t)
            falls.append(t + p / 2)
            t += p
    rises.append(t)
    return np.array(rises), np.array(falls), starts


# ---------------------------------------------------------------- ratio_of, split_change
def test_ratio_of_known_answers():
    assert dm.ratio_of(3 * T, T, RATIOS) == 3.0
    assert dm.ratio_of(24 * T * 1.004, T, RATIOS) == 24.0
    assert dm.ratio_of(16 * T * 0.995, T, RATIOS) == 16.0      # not 15.75
    assert dm.ratio_of(15.75 * T, T, RATIOS) == 15.75
    assert dm.ratio_of(3 * T * 1.02, T, RATIOS) is None         # between ratios
    assert dm.ratio_of(3 * T, 2 * T, RATIOS) is None            # DCO period off by 2: 1.5
    with pytest.raises(MeasureError):
        dm.ratio_of(3 * T, 0.0, RATIOS)


def test_split_change_clean_both_orders():
    r, f, st = clock([(3, 5), (24, 3)])
    take, torn = dm.split_change(r, r[2] + 1e-12, None, 3, 24, T, RATIOS)
    assert (take, torn) == (st[1], False)
    r, f, st = clock([(24, 3), (3, 6)])
    take, torn = dm.split_change(r, r[1] + 1e-12, None, 24, 3, T, RATIOS)
    assert (take, torn) == (st[1], False)


def test_split_change_sees_a_torn_period():
    # one period of another ratio (4.5: a half-taken code) between old 3 and new 24
    r, f, st = clock([(3, 5), (4.5, 1), (24, 3)])
    take, torn = dm.split_change(r, r[1], None, 3, 24, T, RATIOS)
    assert torn and take == st[2]
    # a runt period (matching no ratio) is torn as well
    r2 = r.copy()
    r2[st[1] + 1:] -= 0.3 * T                 # 4.2 T: no ratio of the map
    _, torn = dm.split_change(r2, r2[1], None, 3, 24, T, RATIOS)
    assert torn


def test_split_change_old_after_new_is_torn():
    r, f, st = clock([(3, 4), (24, 1), (3, 2), (24, 2)])
    take, torn = dm.split_change(r, r[1], None, 3, 24, T, RATIOS)
    assert torn and take == st[1]


def test_split_change_not_taken_and_cannot_tell():
    r, f, st = clock([(3, 6)])
    assert dm.split_change(r, r[1], None, 3, 24, T, RATIOS) == (None, False)
    with pytest.raises(MeasureError):          # 16 and 16.06: can't be told apart
        dm.split_change(r, r[1], None, 16.0, 16.06, T, RATIOS)
    with pytest.raises(MeasureError):          # no full period after the request
        dm.split_change(r, r[-1] + 1e-9, None, 3, 24, T, RATIOS)
    with pytest.raises(MeasureError):
        dm.split_change(r[::-1], r[1], None, 3, 24, T, RATIOS)


# ---------------------------------------------------------------- periods
def test_segment_error_known_answer_and_factor_two():
    r, f, st = clock([(4, 6)])
    p, e = dm.segment_error(r, 4, 0, 6, T)
    assert p == pytest.approx(4 * T) and e < 1e-6
    assert dm.segment_error(r, 4, 0, 6, 2 * T)[1] == pytest.approx(50.0)
    assert dm.segment_error(r, 4, 0, 6, T / 2)[1] == pytest.approx(100.0)


def test_segment_error_worst_of_first_and_last_four_both_orders():
    # six periods: the first 0.8 % long (first four read 0.2 %), or the last 1.2 % long
    # (last four read 0.3 %); the worse is taken either way
    r, f, st = clock([(4, 6)])
    a = r.copy()
    a[1:] += 0.008 * 4 * T
    assert dm.segment_error(a, 4, 0, 6, T)[1] == pytest.approx(0.2, rel=1e-6)
    b = r.copy()
    b[6:] += 0.012 * 4 * T
    assert dm.segment_error(b, 4, 0, 6, T)[1] == pytest.approx(0.3, rel=1e-6)
    c = r.copy()
    c[1:] += 0.008 * 4 * T
    c[6:] += 0.012 * 4 * T
    assert dm.segment_error(c, 4, 0, 6, T)[1] == pytest.approx(0.3, rel=1e-6)


def test_segment_error_needs_four_periods():
    r, f, st = clock([(4, 6)])
    with pytest.raises(MeasureError):
        dm.segment_error(r, 4, 0, 3, T)
    assert dm.PERIODS == 4


def test_worst_period_error_both_orders():
    a = [(3.0, 0.0, 0.10), (24.0, 0.0, 0.30)]
    assert dm.worst_period_error(a) == (0.30, 24.0)
    assert dm.worst_period_error(a[::-1]) == (0.30, 24.0)
    with pytest.raises(MeasureError):
        dm.worst_period_error([])


# ---------------------------------------------------------------- phase across a change
def test_change_phase_clean_change_is_half():
    r, f, st = clock([(24, 3), (3, 3)])
    assert dm.change_phase_share(r, f, st[1]) == pytest.approx(50.0)


def test_change_phase_sees_a_runt_and_a_swapped_edge():
    r, f, st = clock([(24, 3), (3, 3)])
    f2 = f.copy()
    f2[st[1] - 1] = r[st[1] - 1] + 0.9 * T      # the old period's high phase cut to 0.9 T
    assert dm.change_phase_share(r, f2, st[1]) == pytest.approx(30.0)
    # rises and falls swapped: the window moves by half a period, the runt falls outside it
    assert dm.change_phase_share(f2, r[:-1], st[1]) == pytest.approx(50.0)


def test_change_phase_double_rise_and_missing_fail():
    r, f, st = clock([(24, 3), (3, 3)])
    with pytest.raises(MeasureError):
        dm.change_phase_share(r, f[f < r[st[1] - 1]], st[1])
    with pytest.raises(MeasureError):
        dm.change_phase_share(r, f, 0)


# ---------------------------------------------------------------- chain figures
def _chain_edges(seq, lat_periods=1.5, t0=1e-9):
    """An ideal divider's rising edges for [(ratio, n_periods)] and requests placed so that
    each new code starts lat_periods old periods after its request."""
    r, f, st = clock(seq, t0)
    codes = [(seq[0][0], None, False)]
    for k in range(1, len(seq)):
        old = seq[k - 1][0]
        codes.append((seq[k][0], float(r[st[k]] - lat_periods * old * T), k < len(seq) - 1))
    return r, f, st, codes


def test_chain_figures_known_answers():
    seq = [(3, 8), (24, 4), (3, 8), (7.5, 5), (3, 2)]
    r, f, st, codes = _chain_edges(seq)
    fig = dm.chain_figures(r, f, codes, T, RATIOS, r[0] - 1e-12)
    assert fig["takes"] == st
    assert [e[0] for e in fig["errors"]] == [24, 3, 7.5]
    assert max(e[2] for e in fig["errors"]) < 1e-6
    assert fig["torn"] == 0
    assert min(fig["shares"]) == pytest.approx(50.0)
    assert [x[2] for x in fig["latency"]] == pytest.approx([1.5 * 3 * T, 1.5 * 24 * T,
                                                            1.5 * 3 * T, 1.5 * 7.5 * T])


def test_chain_figures_counts_a_torn_change():
    seq = [(3, 8), (4.5, 1), (24, 4), (3, 2)]
    r, f, st, codes = _chain_edges(seq)
    # the 4.5 period is not a requested code: the request for 24 comes before it
    codes = [codes[0], (24, codes[1][1], True), (3, codes[3][1], False)]
    fig = dm.chain_figures(r, f, codes, T, RATIOS, r[0] - 1e-12)
    assert fig["torn"] == 1


def test_chain_figures_fails_on_a_code_never_taken_and_a_wrong_start():
    seq = [(3, 8), (24, 4), (3, 2)]
    r, f, st, codes = _chain_edges(seq)
    never = [codes[0], (7.5, codes[1][1], True), (3, codes[2][1], False)]
    with pytest.raises(MeasureError):
        dm.chain_figures(r, f, never, T, RATIOS, r[0] - 1e-12)
    wrong = [(4.0, None, False)] + codes[1:]
    with pytest.raises(MeasureError):
        dm.chain_figures(r, f, wrong, T, RATIOS, r[0] - 1e-12)
    short = [(3, 4), (24, 3), (3, 2)]          # 24 held three periods only
    r2, f2, _, c2 = _chain_edges(short)
    with pytest.raises(MeasureError):
        dm.chain_figures(r2, f2, c2, T, RATIOS, r2[0] - 1e-12)


# ---------------------------------------------------------------- select counts
def _mux(n=12, period=T, dt=1e-12, vdd=0.7):
    t = np.arange(0, n * period, dt)
    m = np.where((t % period) < period / 2, vdd, 0.0)     # m falls at k*period + period/2
    return t, m


def test_select_counts_ignores_the_hand_over_and_sees_two_hot():
    vdd = 0.7
    t, m = _mux()
    sel = np.zeros((8, t.size))
    sel[0] = vdd
    # a hand-over overlap of 30 ps right after each m falling edge: never sampled
    ph = t % T
    sel[1] = np.where((ph >= T / 2) & (ph < T / 2 + 30e-12), vdd, 0.0)
    rises = np.arange(1, 11) * T + T / 2 + 60e-12          # clk edges after m's falls
    c = dm.select_counts(t, sel, m, rises, vdd, 20e-12)
    assert c.size == 10 and np.all(c == 1)
    # a second select on for good from the sixth cycle: counted in every cycle after it
    sel[2] = np.where(t > 6 * T, vdd, 0.0)
    c = dm.select_counts(t, sel, m, rises, vdd, 20e-12)
    assert np.sum(c > 1) == 5
    sel[:] = 0.0
    assert np.all(dm.select_counts(t, sel, m, rises, vdd, 20e-12) == 0)


def test_select_counts_garbled_input_fails():
    vdd = 0.7
    t, m = _mux()
    sel = np.zeros((8, t.size))
    rises = np.arange(1, 11) * T
    with pytest.raises(MeasureError):
        dm.select_counts(t, sel[:7], m, rises, vdd, 20e-12)
    with pytest.raises(MeasureError):
        dm.select_counts(t, sel, np.zeros_like(m), rises, vdd, 20e-12)   # m never falls
    bad = sel.copy()
    bad[3, 5] = np.nan
    with pytest.raises(MeasureError):
        dm.select_counts(t, bad, m, rises, vdd, 20e-12)
    with pytest.raises(MeasureError):
        dm.select_counts(t, sel, m, rises, vdd, 0.0)


@pytest.mark.parametrize("bad", [[1.0, np.nan, 2.0], [2.0, 1.0], [[1.0, 2.0]]])
def test_garbled_edges_fail(bad):
    with pytest.raises(MeasureError):
        dm.mean_period(bad, 0, 1)


# ---------------------------------------------------------------- schedule vs ideal divider
def ideal_divider(sched, t_dco, e0, delta, t_stop, setup=20e-12):
    """An ideal divider with the request path of circuits/syncdiv.sp: tq rises delta before
    each clk_out rising edge E_i (R_i = E_i - delta) and falls half a period after.  A toggle
    is captured at the first R_i at least `setup` after it, the latches load at R_(i+1) (so
    the period from E_(i+1) has the new ratio) and stay open until tq falls, half a new period
    later.  Returns clk_out's rising and falling edges; raises AssertionError when fc changes
    while a latch is open (or before reset release), or a toggle comes while a load is
    pending."""
    reqs = [(s[0], s[2]) for s in sched if s[2] is not None]
    fc_changes = [t - bench.T_LEAD for _, t in reqs]
    assert all(t > bench.T_RST for t in fc_changes), "fc changes before reset release"
    rises, falls = [e0], []
    cur, nxt, pending = sched[0][0], 0, None
    while rises[-1] < t_stop:
        i = len(rises) - 1
        if pending is not None and pending[0] == i:
            cur = pending[1]
            r_load = rises[i] - delta
            for t_fc in fc_changes:
                assert not (r_load - 1e-12 <= t_fc <= r_load + cur * t_dco / 2), \
                    f"fc changes at {t_fc:.4g} s while the latches are open"
            pending = None
        r_i = rises[i] - delta
        if nxt < len(reqs) and reqs[nxt][1] + setup <= r_i:
            assert pending is None, "a toggle while a load is pending"
            pending = (i + 1, reqs[nxt][0])
            nxt += 1
        falls.append(rises[i] + cur * t_dco / 2)
        rises.append(rises[i] + cur * t_dco)
    return np.array(rises), np.array(falls)


def _run_schedule(idx, t_dco, e0_true, e0_pred, delta):
    chain = bench.chains()[idx]
    sched, t_stop = bench.schedule(chain, t_dco, e0_pred, fixed=(idx == bench.FIXED_CHAIN))
    r, f = ideal_divider(sched, t_dco, e0_true, delta, t_stop)
    codes = [(rr, t, m) for rr, _, t, m in sched]
    return dm.chain_figures(r, f, codes, t_dco, RATIOS, bench.T_SETTLE), sched


def test_chains_cover_every_ratio_and_both_big_changes():
    cs = bench.chains()
    assert len(cs) == bench.N_CHAINS
    got = {r for c in cs for r, _ in c[1:-1]}
    assert got == set(RATIOS)
    pairs = {(a[0], b[0]) for c in cs for a, b in zip(c, c[1:])}
    assert (3.0, 24.0) in pairs and (24.0, 3.0) in pairs
    assert all(c[0] == (3.0, bench.RESET_FC) and c[-1][0] == 3.0 for c in cs)
    fixed = cs[bench.FIXED_CHAIN]
    assert len(fixed) - 1 >= 8
    offs = bench.FIXED_OFFSETS
    assert len(offs) == 8 and sorted(offs) == [i / 8 for i in range(8)]


@pytest.mark.parametrize("idx", range(bench.N_CHAINS))
@pytest.mark.parametrize("delta", [0.12e-9, 0.2e-9, 0.3e-9])
@pytest.mark.parametrize("e0_off", [-60e-12, 0.0, 60e-12])
def test_schedule_against_an_ideal_divider(idx, delta, e0_off):
    # every code is found in force, held four periods, loaded whole, with fc never changing
    # while a latch is open, for a prediction off by 60 ps and the request path's delay off
    t_dco = 251e-12
    e0 = bench.T_RST + bench.E0_NOMINAL
    fig, sched = _run_schedule(idx, t_dco, e0 + e0_off, e0, delta)
    assert fig["torn"] == 0
    assert max(e[2] for e in fig["errors"]) < 1e-6
    assert len(fig["takes"]) == len(sched)
    assert max(x[2] for x in fig["latency"]) < 32e-9


def test_fixed_toggles_are_not_on_the_predicted_edges():
    # the fixed chain's schedule does not move with the predicted first edge: its toggles are
    # on the nominal grid from reset release plus the fixed offsets
    chain = bench.chains()[bench.FIXED_CHAIN]
    a, _ = bench.schedule(chain, 251e-12, bench.T_RST + 0.5e-9, fixed=True)
    b, _ = bench.schedule(chain, 251e-12, bench.T_RST + 0.8e-9, fixed=True)
    assert [x[2] for x in a] == [x[2] for x in b]
    for i, (_, _, t, _) in enumerate(a[1:]):
        old = a[i][0]
        pn = old * bench.T_NOM
        frac = ((t - bench.T_RST) / pn) % 1.0
        assert frac == pytest.approx(bench.FIXED_OFFSETS[i % 8], abs=1e-6) or \
            abs(frac - 1.0) < 1e-6


def test_a_short_schedule_is_caught():
    # the predicted schedule with the take one period earlier than the divider makes it (a
    # latency off by a whole period) leaves three periods of a ratio: the measure fails
    chain = bench.chains()[1]
    t_dco = 251e-12
    e0 = bench.T_RST + bench.E0_NOMINAL
    sched, t_stop = bench.schedule(chain, t_dco, e0)
    # requests moved one old period later: each ratio then starts a period late and the next
    # still comes on time
    moved = [sched[0]] + [(r, fc, t + sched[k][0] * t_dco, m)
                          for k, (r, fc, t, m) in enumerate(sched[1:])]
    with pytest.raises((MeasureError, AssertionError)):
        r, f = ideal_divider(moved, t_dco, e0, 0.2e-9, t_stop)
        dm.chain_figures(r, f, [(rr, t, m) for rr, _, t, m in moved], t_dco, RATIOS,
                         bench.T_SETTLE)
