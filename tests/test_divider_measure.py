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
    Returns rises, falls and the index of the rising edge each segment starts at (a
    reset_record plan with no reset)."""
    rises, falls, starts, _ = reset_record(segments, t0)
    return rises, falls, starts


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
    assert dm.reset_phase_share(r, f, t_a, t_r, 3, T)["share"] > 0   # the clean record reads


def test_reset_phase_share_counts_a_code_not_held_as_torn():
    # (these failed the measure before 2026-12-22; a reset that brings back another code than
    # the one held at the pins is now a torn change, counted in torn_changes)
    t_a = 1e-9 + 5 * P3 + 0.1 * P3
    t_r = t_a + 4e-9
    r, f = reset_clock(t_a, t_r)
    whole = dm.reset_phase_share(r, f, t_a, t_r, 3, T)
    assert not whole["torn"] and whole["after"] == [3, 3, 3, 3]
    got = dm.reset_phase_share(r, f, t_a, t_r, 3.5, T)      # ratio 3 back where 3.5 is held
    assert got["torn"] and not got["old_back"]
    got = dm.reset_phase_share(r, f, t_a, t_r, 3.5, T, old=3)   # ... and 3 was the old code
    assert got["torn"] and got["old_back"]
    bad = r.copy()
    bad[-3] = r[-4] + P3 + E                   # 25 eighths: neither the held 24 nor another
    got = dm.reset_phase_share(bad, f, t_a, t_r, 3, T)
    assert got["torn"] and got["after"] == [3, 3, 3, 25 / 8]      # the fourth period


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


# ---------------------------------------------------------------- resets in a chain (measure)
def reset_record(plan, t0=1e-9, delay=20e-12):
    """An ideal 50 % clock from a plan: (ratio, n) runs n periods of that ratio; ("reset", at,
    low, latency) asserts a reset `at` of the current ratio's period after the rise that
    starts it (that period is cut: forced low `delay` after the assertion if high then), holds
    it `low` and restarts `latency` after the release.  Returns rises, falls, starts (the
    index of each run's first rise) and resets [(t_assert, t_release)]."""
    rises, falls, starts, resets = [], [], [], []
    t, p = t0, None
    for item in plan:
        if item[0] == "reset":
            _, at, low, lat = item
            rises.append(t)
            ta = t + at * p
            falls.append(min(t + p / 2, ta + delay))
            resets.append((ta, ta + low))
            t = ta + low + lat
            continue
        ratio, n = item
        p = ratio * T
        starts.append(len(rises))
        for _ in range(n):
            rises.append(t)
            falls.append(t + p / 2)
            t += p
    rises.append(t)
    return np.array(rises), np.array(falls), starts, resets


def _pending_case(after=((10, 5),), tail=((3, 6),), plain_periods=5):
    """3 -> 7 by handshake, a reset on the pending change 7 -> 10 (rstb 0.7 of a ratio-7
    period after a rise: the low phase), then the runs `after` (10 -> 3 by handshake when they
    are 10 then 3) and a plain reset (0.3 of a ratio-3 period: the high phase, a runt)."""
    plan = [(3, 8), (7, 4), ("reset", 0.7, 4e-9, 2.5e-9)] + list(after) + list(tail) + [
        ("reset", 0.3, 4e-9, 1.4e-9), (3, plain_periods)]
    r, f, st, rs = reset_record(plan)
    (ta1, tr1), (ta2, tr2) = rs
    codes = [(3, None, False), (7, float(r[st[1]] - 1.5 * 3 * T), True),
             (10, float(ta1 - 0.5 * 7 * T), True),
             (3, float(r[st[-2]] - 1.5 * 10 * T), False)]
    return r, f, codes, [(ta1, tr1, 2), (ta2, tr2, None)]


def test_chain_with_resets_pending_change_loaded_whole():
    r, f, codes, resets = _pending_case()
    fig = dm.chain_with_resets(r, f, codes, T, r[0] - 1e-12, resets)
    assert fig["torn"] == 0 and fig["not_measured"] == []
    assert [e[0] for e in fig["errors"]] == [7, 10]          # 10 measured after the release
    assert max(e[2] for e in fig["errors"]) < 1e-6
    # the handshake changes only: 3 -> 7 and 10 -> 3 (7 -> 10 came by the reset)
    assert [x[:2] for x in fig["latency"]] == [(3, 7), (10, 3)]
    assert len(fig["shares"]) == 2
    pend, plain = fig["resets"]
    assert (pend["k"], pend["held"], pend["old"]) == (2, 10, 7)
    assert pend["after"] == [10, 10, 10, 10] and not pend["torn"] and not pend["old_back"]
    assert pend["at"] == pytest.approx(0.7) and not pend["high"]
    assert pend["share"] == pytest.approx(50.0)
    assert (plain["k"], plain["held"]) == (None, 3) and not plain["torn"]
    assert plain["high"] and plain["share"] == pytest.approx(100 * (0.3 * 3 * T + 20e-12)
                                                             / (3 * T))
    # the worst reset either way round
    assert dm.worst_reset_share(fig["resets"]) == pytest.approx(plain["share"])
    assert dm.worst_reset_share(fig["resets"][::-1]) == pytest.approx(plain["share"])


@pytest.mark.parametrize("after, old_back", [
    (((7, 1), (10, 5)), True),          # the old code back first
    (((10, 2), (7, 1), (10, 3)), True),  # the old code back after the held one
    (((10, 1), (9, 1), (10, 4)), False),  # a period of neither code
])
def test_chain_with_resets_counts_a_torn_pending_reset(after, old_back):
    r, f, codes, resets = _pending_case(after=after)
    fig = dm.chain_with_resets(r, f, codes, T, r[0] - 1e-12, resets)
    pend = fig["resets"][0]
    assert pend["torn"] and pend["old_back"] == old_back
    assert fig["torn"] == 1                     # the plain reset after it is whole
    assert fig["not_measured"] == [10, 3]       # the segment after a torn reset
    assert [e[0] for e in fig["errors"]] == [7]


def test_chain_with_resets_torn_plain_reset_counts():
    r, f, codes, resets = _pending_case(plain_periods=0)
    plan_r = np.concatenate([r, r[-1] + 3 * T * np.arange(1, 3), r[-1] + 2 * 3 * T + 3.5 * T
                             * np.arange(1, 4)])
    plan_f = np.concatenate([f, (plan_r[:-1] + np.diff(plan_r) / 2)[len(f):]])
    fig = dm.chain_with_resets(plan_r, plan_f, codes, T, r[0] - 1e-12, resets)
    assert fig["resets"][1]["after"] == [3, 3, 3.5, 3.5] and fig["resets"][1]["torn"]
    assert fig["torn"] == 1


def test_chain_with_resets_missing_or_wrong_record_fails():
    r, f, codes, resets = _pending_case(plain_periods=3)   # three periods after the last release
    with pytest.raises(MeasureError):
        dm.chain_with_resets(r, f, codes, T, r[0] - 1e-12, resets)
    r, f, codes, resets = _pending_case()
    with pytest.raises(MeasureError):          # the pending toggle after the reset's assertion
        late = list(codes)
        late[2] = (10, resets[0][0] + 1e-12, True)
        dm.chain_with_resets(r, f, late, T, r[0] - 1e-12, resets)
    with pytest.raises(MeasureError):          # a plain reset that is not the last
        dm.chain_with_resets(r, f, codes, T, r[0] - 1e-12, [(resets[0][0], resets[0][1], None),
                                                             resets[1]])
    with pytest.raises(MeasureError):          # resets out of order
        dm.chain_with_resets(r, f, codes, T, r[0] - 1e-12, resets[::-1])
    bad = r.copy()
    i = int(np.nonzero(r > resets[0][1])[0][1])
    bad[i] += 0.5 * E                           # a period after the release half-way between
    with pytest.raises(MeasureError):          # two eighths
        dm.chain_with_resets(bad, f, codes, T, r[0] - 1e-12, resets)
    with pytest.raises(MeasureError):
        dm.worst_reset_share([])


def _load_waves(fall=5e-9, take=5.3e-9, load=None, s1=4.5e-9, vdd=0.7):
    t = np.arange(0, 10e-9, 1e-12)

    def step(at, up):
        v = np.where(t >= at, vdd, 0.0) if up else np.where(t >= at, 0.0, vdd)
        return v
    rstb = step(fall, False)
    rstgb = step(take, False) if take is not None else np.full(t.size, vdd)
    ld = step(take + 10e-12, True) if take is not None else np.zeros(t.size)
    if load is not None:
        ld = np.maximum(ld, np.where((t >= load) & (t < load + 0.4e-9), vdd, 0.0))
    q1 = step(s1, True) if s1 is not None else np.zeros(t.size)
    if take is not None:
        q1 = np.where(t >= take, 0.0, q1)
    return t, rstb, rstgb, ld, q1


def test_pending_load_known_answers():
    vdd = 0.7
    got = dm.pending_load(*_load_waves(), 4e-9, vdd)
    assert got["fall"] == pytest.approx(5e-9, abs=1e-12)
    assert got["take"] == pytest.approx(5.3e-9, abs=1e-12)
    assert got["load"] is None and got["s1"] == pytest.approx(4.5e-9, abs=1e-12)
    got = dm.pending_load(*_load_waves(s1=None), 4e-9, vdd)
    assert got["s1"] is None
    # a load after rstb fell and before the take is named
    got = dm.pending_load(*_load_waves(load=5.1e-9), 4e-9, vdd)
    assert got["load"] == pytest.approx(5.1e-9, abs=1e-12)


def test_pending_load_fails_when_not_pending_or_missing():
    vdd = 0.7
    with pytest.raises(MeasureError):          # loaded before rstb fell: no pending change
        dm.pending_load(*_load_waves(load=4.6e-9), 4e-9, vdd)
    with pytest.raises(MeasureError):          # the reset never taken
        dm.pending_load(*_load_waves(take=None), 4e-9, vdd)
    with pytest.raises(MeasureError):          # rstb never falls after the request
        dm.pending_load(*_load_waves(), 6e-9, vdd)
    t, rstb, rstgb, ld, q1 = _load_waves()
    ld = ld.copy()
    ld[100] = np.nan
    with pytest.raises(MeasureError):
        dm.pending_load(t, rstb, rstgb, ld, q1, 4e-9, vdd)
    with pytest.raises(MeasureError):
        dm.pending_load(t, rstb, rstgb, ld[:-1], q1, 4e-9, vdd)


def test_request_levels_clear_at_a_reset_and_restart_from_0():
    sched = [(3, 5, None, False), (7, 0x13, 1e-9, True), (10, 0x1D, 2e-9, True),
             (3, 5, 4e-9, False)]
    # the second toggle (to 0) pending at a reset: the clear is no step; the next goes to 1
    assert bench.request_levels(sched) == [(0.0, 0), (1e-9, 1), (2e-9, 0), (4e-9, 1)]
    got = bench.request_levels(sched, [(3e-9, 3.5e-9, 2)])
    assert got == [(0.0, 0), (1e-9, 1), (2e-9, 0), (3e-9, 0), (4e-9, 1)]
    got = bench.request_levels(sched, [(1.5e-9, 1.8e-9, 1), (5e-9, 6e-9, None)])
    assert got == [(0.0, 0), (1e-9, 1), (1.5e-9, 0), (2e-9, 1), (4e-9, 0), (5e-9, 0)]


# ---------------------------------------------------------------- the resets in the schedule
def _reset_chain_times(e0, t_dco=251e-12):
    chain = bench.chains()[bench.RESET_CHAIN]
    fixed = bench.RESET_CHAIN == bench.FIXED_CHAIN
    sched, t_stop = bench.schedule(chain, t_dco, e0, fixed=fixed, reset=True)
    return chain, sched, t_stop, bench.reset_times(chain, t_dco, e0, fixed=fixed)


def test_resets_are_not_taken_from_the_divider_edges():
    # the reset chain is the fixed chain: its reset instants do not move with the predicted
    # first edge; a reset on a pending change (its toggle to 1) and a plain one at the end
    assert bench.RESET_CHAIN == bench.FIXED_CHAIN
    t_dco = 251e-12
    tp = t_dco * 1.01
    chain, sched, t_stop, resets = _reset_chain_times(bench.T_RST + 0.5e-9)
    _, sched2, t_stop2, resets2 = _reset_chain_times(bench.T_RST + 0.8e-9)
    assert resets == resets2 and t_stop == t_stop2 and sched == sched2
    assert [k is None for _, _, k in resets] == [False, True]
    for ta, tr, _ in resets:
        assert tr - ta == pytest.approx(4e-9)                   # one reference cycle
    (ta, tr, k), (ta2, tr2, _) = resets
    assert k == bench.pending_index(chain) and k % 2 == 1 and 1 <= k < len(chain) - 1
    old, new = chain[k - 1][0], chain[k][0]
    assert new != 3.0 and old != 3.0                            # neither the reset code
    t_req = sched[k][2]
    assert ta - t_req == pytest.approx(bench.PEND_AT * old * bench.T_NOM)
    # the old code's four periods at their latest before the reset
    latest_old = sched[k - 1][2] + 2.5 * chain[k - 2][0] * tp + bench.DELTA_MAX
    assert ta >= latest_old + 4 * old * tp
    # the next toggle leaves the new code four periods after its latest first edge
    late_new = tr + bench.release_latency(new, tp)
    assert sched[k + 1][2] >= late_new + 4 * new * tp - (1.5 * new * tp + bench.DELTA_MIN)
    # the plain reset after the last code's two periods at their latest
    latest_first = sched[-1][2] + 2.5 * chain[-2][0] * tp + bench.DELTA_MAX
    assert ta2 >= latest_first + 2 * chain[-1][0] * t_dco
    assert t_stop >= tr2 + bench.T_RST_LATENCY + 4 * 3 * t_dco
    # the other chains have no reset (and the predicted ones can't)
    for i, c in enumerate(bench.chains()):
        if i != bench.RESET_CHAIN:
            with pytest.raises(ValueError):
                bench.schedule(c, t_dco, bench.T_RST + bench.E0_NOMINAL, reset=True)


@pytest.mark.parametrize("t_dco", [240e-12, 251e-12, 260e-12])
def test_pending_reset_falls_after_s1_and_before_the_earliest_load(t_dco):
    # at any phase of the divider's edges: S1 takes the toggle at most an old period after
    # it, the load comes 1.5 old periods after it at the earliest
    chain = bench.chains()[bench.RESET_CHAIN]
    k = bench.pending_index(chain, t_dco)
    old = chain[k - 1][0]
    d = bench.PEND_AT * old * bench.T_NOM
    assert old * t_dco * 1.01 + 0.1e-9 <= d <= 1.5 * old * t_dco / 1.01 - 0.1e-9
    assert bench.pending_ok(old, t_dco)
    # on the nominal grid a DCO 14 % fast brings rstb's fall within 0.1 ns of the load, one
    # 20 % slow before S1's latest take
    assert not bench.pending_ok(old, 215e-12) and not bench.pending_ok(old, 300e-12)


def test_the_ideal_divider_catches_a_reset_after_the_load(monkeypatch):
    # the schedule's check against the ideal divider is live: rstb 1.6 old periods after the
    # toggle (after the earliest load) is caught at some DCO period
    monkeypatch.setattr(bench, "PEND_AT", 1.6)
    monkeypatch.setattr(bench, "pending_ok", lambda old, t_dco: old > 3)
    caught = 0
    for t_dco in np.arange(240e-12, 262e-12, 0.7e-12):
        try:
            test_reset_chain_against_an_ideal_divider(1.44e-9, 0.3e-9, t_dco)
        except AssertionError:
            caught += 1
    assert caught > 0


def test_reset_chain_does_not_set_the_longest_time():
    cs = bench.chains()
    e0 = bench.T_RST + bench.E0_NOMINAL
    lengths = [bench.schedule(c, bench.T_NOM, e0, fixed=(i == bench.FIXED_CHAIN),
                              reset=(i == bench.RESET_CHAIN))[1] for i, c in enumerate(cs)]
    others = [x for i, x in enumerate(lengths) if i != bench.RESET_CHAIN]
    assert lengths[bench.RESET_CHAIN] <= max(others)
    # the longest chain as before the pending reset (115.77 ns at a 250 ps DCO period)
    assert max(lengths) < 115.8e-9
    c = cs[bench.RESET_CHAIN]
    plain = bench.schedule(c, bench.T_NOM, e0, fixed=True)[1]
    assert lengths[bench.RESET_CHAIN] - plain < 17e-9           # the two resets' added time


def ideal_with_resets(sched, resets, t_dco, e0, delta, t_stop, latency, setup=20e-12):
    """The ideal divider (ideal_divider) with the resets of the schedule: a reset is taken at
    rstb's fall in clk_out's low phase with tq low, else at the end of the high phase (tq
    rising delta before clk_out: a rise due at most delta after the fall still comes);
    taken, it clears the request path (a pending load is lost) and clk_out stays low; the
    divider restarts latency(ratio) after the release with the code at the pins (the pending
    change's, or the last one).  Asserts that a pending change's load comes after the take."""
    rises, falls = [], []
    first, seg_e0, k_next = sched[0], e0, 1
    for ta, tr, k in list(resets) + [(None, None, None)]:
        upto = len(sched) if (ta is None or k is None) else k
        sub = [(first[0], first[1], None, False)] + list(sched[k_next:upto])
        end = t_stop if ta is None else ta
        r, f = ideal_divider(sub, t_dco, seg_e0, delta, end + 30 * t_dco)
        if ta is None:
            rises += list(r[r < t_stop])
            falls += list(f[f < t_stop])
            break
        p = (sub[-1][0] if len(sub) > 1 else first[0]) * t_dco
        rr = [x for x in r if x - delta <= ta]       # rises whose tq rose before the fall
        take = ta
        if ta < rr[-1] + p / 2:                      # tq or clk_out high: wait for the fall
            take = rr[-1] + p / 2
        ff = [x for x in f if x <= take + 1e-15]
        if k is not None:
            t_req = sched[k][2]
            tq_falls = np.array([x - delta + p / 2 for x in r])
            i = int(np.nonzero(tq_falls >= t_req + setup)[0][0])
            load = r[i + 2] - delta
            assert take < load, f"the reset taken at {take:.4g} s after the load at {load:.4g} s"
        rises += rr
        falls += ff
        held = sched[k] if k is not None else sched[-1]
        first, seg_e0 = held, tr + latency(held[0])
        k_next = (k + 1) if k is not None else len(sched)
    return np.array(rises), np.array(falls)


@pytest.mark.parametrize("base", [1.0e-9, 1.44e-9, 1.9e-9])
@pytest.mark.parametrize("delta", [0.12e-9, 0.3e-9, 0.44e-9])
@pytest.mark.parametrize("t_dco", [247e-12, 251e-12])
def test_reset_chain_against_an_ideal_divider(base, delta, t_dco):
    # every code found in force and held, the resets read whole, the pending one taken
    # before its load, for first edges after a release up to the schedule's bound
    e0 = bench.T_RST + bench.E0_NOMINAL
    chain, sched, t_stop, resets = _reset_chain_times(e0, t_dco)

    def latency(ratio):
        lat = base + 0.64 * (ratio - 3) * t_dco
        assert lat <= bench.release_latency(ratio, t_dco * 1.01)
        return lat
    r, f = ideal_with_resets(sched, resets, t_dco, e0, delta, t_stop, latency)
    codes = [(rr, t, m) for rr, _, t, m in sched]
    fig = dm.chain_with_resets(r, f, codes, t_dco, bench.T_SETTLE, resets, bench.RESET_PERIODS)
    assert fig["torn"] == 0 and fig["not_measured"] == []
    assert {e[0] for e in fig["errors"]} == {x[0] for x in chain[1:-1]}
    assert len(fig["latency"]) == len(chain) - 2               # all but the pending change
    assert [rec["torn"] for rec in fig["resets"]] == [False, False]
    assert 0 < dm.worst_reset_share(fig["resets"]) <= 50.0 + 1e-9
