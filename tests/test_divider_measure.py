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


# ---------------------------------------------------------------- eighths, ratio_of, split_change
E = T / 8      # an eighth of the DCO period


def test_eighths_known_answers():
    assert dm.eighths(3 * T, T) == 24
    assert dm.eighths(3 * T - 6e-12, T) == 24                  # the 6 ps short first period at ss
    assert dm.eighths(3 * T + 6e-12, T) == 24
    assert dm.eighths(3.5 * T, T) == 28                        # ratio 3.5, not 3 or 4
    assert dm.eighths(24 * T, T) == 192
    assert dm.eighths(15.75 * T, T) == 126 and dm.eighths(16 * T, T) == 128
    assert dm.eighths(3 * T, 2 * T) == 12                      # DCO period off by 2: half
    assert dm.eighths(3 * T, T / 2) == 48                      # or twice


@pytest.mark.parametrize("period", [3 * T + 0.5 * E, 3 * T - 0.3 * E, 3 * T + 0.26 * E,
                                    np.nan, np.inf, 0.0, -3 * T])
def test_eighths_fails_off_a_whole_count(period):
    # half-way between two eighths, or more than a quarter of an eighth off: no guess
    with pytest.raises(MeasureError):
        dm.eighths(period, T)


def test_eighths_margin_is_a_quarter_eighth():
    assert dm.MARGIN == 0.25
    assert dm.eighths(3 * T + 0.24 * E, T) == 24
    with pytest.raises(MeasureError):
        dm.eighths(3 * T, 0.0)
    with pytest.raises(MeasureError):
        dm.eighths(3 * T, np.nan)


def test_ratio_eighths():
    assert dm.ratio_eighths(3) == 24 and dm.ratio_eighths(15.75) == 126
    for bad in (16.06, 0, -3, np.nan):
        with pytest.raises(MeasureError):
            dm.ratio_eighths(bad)


def test_ratio_of_known_answers():
    # (cases of the test before the eighths; those whose answer was set by the 0.7 %
    # tolerance are read in eighths now: 24.096 T is 192.77 eighths, so 193, no ratio)
    assert dm.ratio_of(3 * T, T, RATIOS) == 3.0
    assert dm.ratio_of(3 * T - 6e-12, T, RATIOS) == 3.0
    assert dm.ratio_of(3.5 * T, T, RATIOS) == 3.5
    assert dm.ratio_of(24 * T * 1.004, T, RATIOS) is None      # 193 eighths: no ratio
    assert dm.ratio_of(16 * T - 5e-12, T, RATIOS) == 16.0      # not 15.75
    assert dm.ratio_of(15.75 * T, T, RATIOS) == 15.75
    with pytest.raises(MeasureError):
        dm.ratio_of(3 * T * 1.02, T, RATIOS)                   # 24.48 eighths: between
    assert dm.ratio_of(3 * T, 2 * T, RATIOS) is None            # DCO period off by 2: 1.5
    with pytest.raises(MeasureError):
        dm.ratio_of(3 * T, 0.0, RATIOS)


def test_split_change_clean_both_orders():
    r, f, st = clock([(3, 5), (24, 3)])
    take, torn = dm.split_change(r, r[2] + 1e-12, None, 3, 24, T)
    assert (take, torn) == (st[1], False)
    r, f, st = clock([(24, 3), (3, 6)])
    take, torn = dm.split_change(r, r[1] + 1e-12, None, 24, 3, T)
    assert (take, torn) == (st[1], False)


def test_split_change_takes_a_short_first_period():
    # 23 -> 3 with the first ratio-3 period 6 ps short (0.8 %, the ss bench's 5.9 ps): the
    # change is in force from that period, whole; 6 ps long after 3 -> 24 likewise
    r, f, st = clock([(23, 3), (3, 4)])
    r[st[1] + 1:] -= 6e-12
    assert dm.split_change(r, r[1], None, 23, 3, T) == (st[1], False)
    r, f, st = clock([(3, 6), (24, 3)])
    r[st[1] + 1:] += 6e-12
    assert dm.split_change(r, r[1], None, 3, 24, T) == (st[1], False)


def test_split_change_tells_3p5_from_3_and_4():
    r, f, st = clock([(3, 5), (3.5, 3)])
    assert dm.split_change(r, r[1], None, 3, 3.5, T) == (st[1], False)
    r, f, st = clock([(4, 5), (3.5, 3)])
    assert dm.split_change(r, r[1], None, 4, 3.5, T) == (st[1], False)
    # asked for 4, made 3.5: never in force, and the 3.5 periods are torn
    r, f, st = clock([(3, 5), (3.5, 3)])
    assert dm.split_change(r, r[1], None, 3, 4, T) == (None, True)


def test_split_change_sees_a_torn_period():
    # one period of another ratio (4.5: a half-taken code) between old 3 and new 24
    r, f, st = clock([(3, 5), (4.5, 1), (24, 3)])
    take, torn = dm.split_change(r, r[1], None, 3, 24, T)
    assert torn and take == st[2]
    # a period of whole eighths of no ratio of the map (34 eighths, 4.25 T) is torn as well
    r2 = r.copy()
    r2[st[1] + 1:] -= 0.25 * T
    _, torn = dm.split_change(r2, r2[1], None, 3, 24, T)
    assert torn
    # a runt off every whole count of eighths (4.2 T, 33.6 eighths) fails the measure (it
    # was counted torn by the 0.7 % tolerance before)
    r3 = r.copy()
    r3[st[1] + 1:] -= 0.3 * T
    with pytest.raises(MeasureError):
        dm.split_change(r3, r3[1], None, 3, 24, T)


def test_split_change_old_after_new_is_torn():
    r, f, st = clock([(3, 4), (24, 1), (3, 2), (24, 2)])
    take, torn = dm.split_change(r, r[1], None, 3, 24, T)
    assert torn and take == st[1]


def test_split_change_swapped_edges_read_torn():
    # falling edges given as rising ones: the period across 3 -> 24 runs from the last old
    # fall to the first new one, 1.5 T + 12 T = 13.5 T (108 eighths), neither ratio
    r, f, st = clock([(3, 5), (24, 3)])
    assert dm.split_change(r, r[1], None, 3, 24, T) == (st[1], False)
    take, torn = dm.split_change(f, r[1], None, 3, 24, T)
    assert torn and take == st[1]


def test_split_change_not_taken_and_cannot_tell():
    r, f, st = clock([(3, 6)])
    assert dm.split_change(r, r[1], None, 3, 24, T) == (None, False)
    with pytest.raises(MeasureError):          # 16.06 is no whole count of eighths
        dm.split_change(r, r[1], None, 16.0, 16.06, T)
    with pytest.raises(MeasureError):          # the same count twice
        dm.split_change(r, r[1], None, 3.0, 3.0, T)
    with pytest.raises(MeasureError):          # no full period after the request
        dm.split_change(r, r[-1] + 1e-9, None, 3, 24, T)
    with pytest.raises(MeasureError):
        dm.split_change(r[::-1], r[1], None, 3, 24, T)


@pytest.mark.parametrize("how", ["repeat", "nan", "half"])
def test_split_change_garbled_record_fails(how):
    r, f, st = clock([(3, 5), (24, 3)])
    r = r.copy()
    if how == "repeat":
        r[3] = r[2]                            # non-increasing times
    elif how == "nan":
        r[3] = np.nan
    else:
        r[st[1] + 1:] += 0.5 * E               # a period half-way between two eighths
    with pytest.raises(MeasureError) as caught:
        dm.split_change(r, r[1], None, 3, 24, T)
    if how == "half":                          # the failure names the change and the offset
        assert "3 -> 24" in str(caught.value) and "+15.62 ps from 192" in str(caught.value)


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
    fig = dm.chain_figures(r, f, codes, T, r[0] - 1e-12)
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
    fig = dm.chain_figures(r, f, codes, T, r[0] - 1e-12)
    assert fig["torn"] == 1


def test_chain_figures_fails_on_a_code_never_taken_and_a_wrong_start():
    seq = [(3, 8), (24, 4), (3, 2)]
    r, f, st, codes = _chain_edges(seq)
    never = [codes[0], (7.5, codes[1][1], True), (3, codes[2][1], False)]
    with pytest.raises(MeasureError):
        dm.chain_figures(r, f, never, T, r[0] - 1e-12)
    wrong = [(4.0, None, False)] + codes[1:]
    with pytest.raises(MeasureError):
        dm.chain_figures(r, f, wrong, T, r[0] - 1e-12)
    short = [(3, 4), (24, 3), (3, 2)]          # 24 held three periods only
    r2, f2, _, c2 = _chain_edges(short)
    with pytest.raises(MeasureError):
        dm.chain_figures(r2, f2, c2, T, r2[0] - 1e-12)


def test_chain_figures_first_period_error_and_a_short_first_period():
    # 23 -> 3 with the first ratio-3 period 6 ps short and 3 -> 24 with it 5 ps long: the
    # changes are in force there, whole, and the first-period errors read -6 and +5 ps
    seq = [(3, 8), (24, 4), (23, 4), (3, 3)]
    r, f, st, codes = _chain_edges(seq)
    r = r.copy()
    r[st[1] + 1:] += 5e-12
    r[st[3] + 1:] -= 6e-12
    f = f.copy()
    f[st[1] + 1:] += 5e-12
    f[st[3] + 1:] -= 6e-12
    fig = dm.chain_figures(r, f, codes, T, r[0] - 1e-12)
    assert fig["takes"] == st and fig["torn"] == 0
    assert [x[:2] for x in fig["first"]] == [(3, 24), (24, 23), (23, 3)]
    assert [x[2] for x in fig["first"]] == pytest.approx([5e-12, 0.0, -6e-12], abs=1e-16)
    assert dm.worst_first_period(fig["first"]) == pytest.approx((6e-12, 23, 3, -6e-12))


def test_chain_figures_holds_every_code_two_periods():
    # the last code with one period before the end fails; with two it is measured
    seq = [(3, 8), (24, 4), (3, 1)]
    r, f, st, codes = _chain_edges(seq)
    with pytest.raises(MeasureError):
        dm.chain_figures(r, f, codes, T, r[0] - 1e-12)
    seq = [(3, 8), (24, 4), (3, 2)]
    r, f, st, codes = _chain_edges(seq)
    assert dm.chain_figures(r, f, codes, T, r[0] - 1e-12)["takes"] == st
    assert dm.HOLD == 2


def test_chain_figures_end_at_a_reset():
    # edges after t_end (a reset that cuts the last code's fourth period into a runt and a
    # long low phase) are no periods of a code: the chain's figures end there
    seq = [(3, 8), (24, 4), (3, 4)]
    r, f, st, codes = _chain_edges(seq)
    t_end = r[-2] + 0.1 * 3 * T
    cut = np.concatenate([r[:-1], [t_end + 4e-9 + 1.5e-9 + k * 3 * T for k in range(6)]])
    fcut = np.concatenate([f[:-1][f[:-1] < t_end], [t_end + 20e-12],
                           [t_end + 4e-9 + 1.5e-9 + (k + 0.5) * 3 * T for k in range(5)]])
    with pytest.raises(MeasureError):          # the long period read as a code
        dm.chain_figures(cut, fcut, codes, T, r[0] - 1e-12)
    fig = dm.chain_figures(cut, fcut, codes, T, r[0] - 1e-12, t_end=t_end)
    assert fig["takes"] == st and fig["torn"] == 0
    with pytest.raises(MeasureError):          # an end before the last request
        dm.chain_figures(cut, fcut, codes, T, r[0] - 1e-12, t_end=codes[-1][1] - 1e-12)


def test_worst_first_period_both_orders_and_garbled():
    a = [(3.0, 24.0, 4e-12), (23.0, 3.0, -6e-12), (18.0, 3.0, -5e-12)]
    assert dm.worst_first_period(a) == (6e-12, 23.0, 3.0, -6e-12)
    assert dm.worst_first_period(a[::-1]) == (6e-12, 23.0, 3.0, -6e-12)
    b = [(3.0, 24.0, 7e-12), (23.0, 3.0, -6e-12)]
    assert dm.worst_first_period(b) == (7e-12, 3.0, 24.0, 7e-12)
    assert dm.worst_first_period(b[::-1]) == (7e-12, 3.0, 24.0, 7e-12)
    with pytest.raises(MeasureError):
        dm.worst_first_period([])
    with pytest.raises(MeasureError):
        dm.worst_first_period([(3.0, 24.0, np.nan)])


# ---------------------------------------------------------------- reset
P3 = 3 * T


def reset_clock(t_assert, t_release, latency=1.5e-9, n_after=6, delay=20e-12, t0=1e-9):
    """A 50 % ratio-3 clock from t0, forced low `delay` after t_assert (if high then) and
    held low until its first rise `latency` after t_release; n_after periods follow."""
    rises, falls = [], []
    t = t0
    while t < t_assert:
        rises.append(t)
        falls.append(min(t + P3 / 2, t_assert + delay))
        t += P3
    t = t_release + latency
    for k in range(n_after + 1):
        rises.append(t + k * P3)
        if k < n_after:
            falls.append(t + k * P3 + P3 / 2)
    return np.array(rises), np.array(falls)


def test_reset_phase_share_sees_a_runt():
    # the reset 0.1 of a period after a rise: the high phase ends 20 ps later, at
    # 0.1 * 750 + 20 = 95 ps, 12.67 % of the 750 ps periods either side
    t_a = 1e-9 + 5 * P3 + 0.1 * P3
    r, f = reset_clock(t_a, t_a + 4e-9)
    got = dm.reset_phase_share(r, f, t_a, t_a + 4e-9, 3, T)
    assert got["share"] == pytest.approx(100 * (0.1 * P3 + 20e-12) / P3)
    assert got["at"] == pytest.approx(0.1) and got["high"]
    assert got["p_before"] == pytest.approx(P3) and got["p_after"] == pytest.approx(P3)


def test_reset_phase_share_no_runt():
    # the reset in the low phase (0.7 of a period after a rise): every phase is half a
    # period or longer
    t_a = 1e-9 + 5 * P3 + 0.7 * P3
    r, f = reset_clock(t_a, t_a + 4e-9)
    got = dm.reset_phase_share(r, f, t_a, t_a + 4e-9, 3, T)
    assert got["share"] == pytest.approx(50.0)
    assert got["at"] == pytest.approx(0.7) and not got["high"]


def test_reset_phase_share_runt_after_release_and_worst_in_both_orders():
    # a runt high phase after the release (80 ps) beside one before it (95 ps): the shorter
    # counts, whichever comes first; and the other way round
    t_a = 1e-9 + 5 * P3 + 0.1 * P3
    t_r = t_a + 4e-9
    r, f = reset_clock(t_a, t_r)
    after = r[r > t_r]
    f2 = f.copy()
    k = int(np.nonzero(f2 > after[2])[0][0])
    f2[k] = after[2] + 80e-12
    assert dm.reset_phase_share(r, f2, t_a, t_r, 3, T)["share"] == pytest.approx(
        100 * 80e-12 / P3)
    f3 = f.copy()
    f3[k] = after[2] + 110e-12
    assert dm.reset_phase_share(r, f3, t_a, t_r, 3, T)["share"] == pytest.approx(
        100 * (0.1 * P3 + 20e-12) / P3)


def test_reset_phase_share_swapped_edges():
    # falls given as rises: the last "rise" before the reset is the fall half a period
    # before the last true rise, so the reset reads 0.6 of the period after it, in a "low"
    # phase, and the 95 ps runt reads as a low phase of the same length
    t_a = 1e-9 + 5 * P3 + 0.1 * P3
    r, f = reset_clock(t_a, t_a + 4e-9)
    right = dm.reset_phase_share(r, f, t_a, t_a + 4e-9, 3, T)
    swapped = dm.reset_phase_share(f, r, t_a, t_a + 4e-9, 3, T)
    assert swapped["at"] == pytest.approx(0.6)
    assert not swapped["high"] and right["high"]
    assert swapped["share"] == pytest.approx(right["share"])


def test_reset_phase_share_fails_on_missing_and_garbled_input():
    t_a = 1e-9 + 5 * P3 + 0.1 * P3
    t_r = t_a + 4e-9
    r, f = reset_clock(t_a, t_r)
    with pytest.raises(MeasureError):          # three periods after release, four needed
        dm.reset_phase_share(r[:-3], f[f < r[-4]], t_a, t_r, 3, T)
    with pytest.raises(MeasureError):          # the forced fall missing: two rises in a row
        dm.reset_phase_share(r, f[np.abs(f - (t_a + 20e-12)) > 1e-15], t_a, t_r, 3, T)
    with pytest.raises(MeasureError):          # ratio 3.5 after the release, not the reset's 3
        dm.reset_phase_share(r, f, t_a, t_r, 3.5, T)
    with pytest.raises(MeasureError):          # released before asserted
        dm.reset_phase_share(r, f, t_r, t_a, 3, T)
    with pytest.raises(MeasureError):          # no full period before the reset
        dm.reset_phase_share(r, f, r[0] + 0.1 * P3, t_r, 3, T)
    bad = r.copy()
    bad[-2] = np.nan
    with pytest.raises(MeasureError):
        dm.reset_phase_share(bad, f, t_a, t_r, 3, T)
    bad = r.copy()
    bad[-3] = r[-4] + P3 + 0.5 * E             # the fourth period after release half-way
    with pytest.raises(MeasureError):          # between two eighths
        dm.reset_phase_share(bad, f, t_a, t_r, 3, T)
    bad[-3] = r[-4] + P3 + E                   # 25 eighths: not the reset code's 24
    with pytest.raises(MeasureError):
        dm.reset_phase_share(bad, f, t_a, t_r, 3, T)
    assert dm.reset_phase_share(r, f, t_a, t_r, 3, T)["share"] > 0   # the clean record reads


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
    each clk_out rising edge E_i (R_i = E_i - delta) and falls half a period after (F_i).  A
    toggle is captured by S1 at the first F_i at least `setup` after it, passed to S2 at
    F_(i+1), and the latches load at R_(i+2) (so the period from E_(i+2) has the new ratio)
    and stay open until tq falls, half a new period later.  Returns clk_out's rising and falling edges; raises AssertionError when fc changes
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
        f_i = rises[i] - delta + cur * t_dco / 2
        if nxt < len(reqs) and reqs[nxt][1] + setup <= f_i:
            assert pending is None, "a toggle while a load is pending"
            pending = (i + 2, reqs[nxt][0])
            nxt += 1
        falls.append(rises[i] + cur * t_dco / 2)
        rises.append(rises[i] + cur * t_dco)
    return np.array(rises), np.array(falls)


def _run_schedule(idx, t_dco, e0_true, e0_pred, delta):
    chain = bench.chains()[idx]
    sched, t_stop = bench.schedule(chain, t_dco, e0_pred, fixed=(idx == bench.FIXED_CHAIN))
    r, f = ideal_divider(sched, t_dco, e0_true, delta, t_stop)
    codes = [(rr, t, m) for rr, _, t, m in sched]
    return dm.chain_figures(r, f, codes, t_dco, bench.T_SETTLE), sched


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
        dm.chain_figures(r, f, [(rr, t, m) for rr, _, t, m in moved], t_dco, bench.T_SETTLE)


# ---------------------------------------------------------------- the reset in the schedule
def _reset_chain_times(e0):
    chain = bench.chains()[bench.RESET_CHAIN]
    fixed = bench.RESET_CHAIN == bench.FIXED_CHAIN
    sched, t_stop = bench.schedule(chain, 251e-12, e0, fixed=fixed, reset=True)
    return chain, sched, t_stop, bench.reset_times(chain, 251e-12, e0, fixed=fixed)


def test_reset_is_not_taken_from_the_divider_edges():
    # the reset chain is the fixed chain: its reset instant does not move with the predicted
    # first edge, and comes after the last code's two periods at their latest
    assert bench.RESET_CHAIN == bench.FIXED_CHAIN
    chain, sched, t_stop, (ta, tr) = _reset_chain_times(bench.T_RST + 0.5e-9)
    _, _, t_stop2, (ta2, tr2) = _reset_chain_times(bench.T_RST + 0.8e-9)
    assert (ta, tr, t_stop) == (ta2, tr2, t_stop2)
    assert tr - ta == pytest.approx(4e-9)                       # one reference cycle
    last_toggle = sched[-1][2]
    po = chain[-2][0] * 251e-12 * 1.01
    latest_first = last_toggle + 2.5 * po + bench.DELTA_MAX
    assert ta >= latest_first + 2 * chain[-1][0] * 251e-12
    # the record holds the reset code's four periods after the latest first edge
    assert t_stop >= tr + bench.T_RST_LATENCY + 4 * 3 * 251e-12
    # the other chains have no reset
    for i, c in enumerate(bench.chains()):
        if i != bench.RESET_CHAIN:
            s1 = bench.schedule(c, 251e-12, bench.T_RST + bench.E0_NOMINAL,
                                fixed=(i == bench.FIXED_CHAIN))
            assert s1[1] < bench.schedule(c, 251e-12, bench.T_RST + bench.E0_NOMINAL,
                                          fixed=(i == bench.FIXED_CHAIN), reset=True)[1]


def test_reset_chain_does_not_set_the_longest_time():
    cs = bench.chains()
    e0 = bench.T_RST + bench.E0_NOMINAL
    lengths = [bench.schedule(c, bench.T_NOM, e0, fixed=(i == bench.FIXED_CHAIN),
                              reset=(i == bench.RESET_CHAIN))[1] for i, c in enumerate(cs)]
    others = [x for i, x in enumerate(lengths) if i != bench.RESET_CHAIN]
    assert lengths[bench.RESET_CHAIN] <= max(others)
    c = cs[bench.RESET_CHAIN]
    plain = bench.schedule(c, bench.T_NOM, e0, fixed=True)[1]
    assert lengths[bench.RESET_CHAIN] - plain < 11e-9           # the reset's added time


def ideal_reset(r, f, ta, tr, latency, ratio=3.0, t_dco=251e-12, t_stop=None, delay=20e-12):
    """An ideal divider's edges with a reset: clk_fab forced low `delay` after ta when high,
    held low, and restarted at `latency` after tr with the reset code's ratio."""
    rr = [x for x in r if x < ta]
    ff = [x for x in f if x < ta]
    if ff[-1] < rr[-1]:                         # high at the reset: forced low
        ff.append(ta + delay)
    t, p = tr + latency, ratio * t_dco
    while t < t_stop:
        rr.append(t)
        ff.append(t + p / 2)
        t += p
    return np.array(rr), np.array(ff[:len(rr)])


@pytest.mark.parametrize("latency", [1.0e-9, 1.44e-9, 1.9e-9])
@pytest.mark.parametrize("delta", [0.12e-9, 0.3e-9])
def test_reset_chain_against_an_ideal_divider(latency, delta):
    t_dco = 251e-12
    e0 = bench.T_RST + bench.E0_NOMINAL
    chain, sched, t_stop, (ta, tr) = _reset_chain_times(e0)
    r, f = ideal_divider(sched, t_dco, e0, delta, t_stop)
    r2, f2 = ideal_reset(r, f, ta, tr, latency, t_dco=t_dco, t_stop=t_stop)
    codes = [(rr, t, m) for rr, _, t, m in sched]
    fig = dm.chain_figures(r2, f2, codes, t_dco, bench.T_SETTLE, t_end=ta)
    assert fig["torn"] == 0 and len(fig["takes"]) == len(sched)
    got = dm.reset_phase_share(r2, f2, ta, tr, chain[0][0], t_dco, bench.RESET_PERIODS)
    assert 0 < got["share"] <= 50.0 + 1e-9
