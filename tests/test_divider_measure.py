"""Tests of the phase-divider bench's measurements (benches/divider_measure.py)."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider_measure as dm  # noqa: E402
from asrota_bench.measure import MeasureError  # noqa: E402

T = 250e-12


def clock(segments, t0=1e-9):
    """Edges of an ideal 50 % clock: segments [(ratio, n_periods)] back to back from t0.
    Returns rises, falls and the time each segment starts."""
    rises, falls, starts = [], [], []
    t = t0
    for ratio, n in segments:
        p = ratio * T
        starts.append(t)
        for _ in range(n):
            rises.append(t)
            falls.append(t + p / 2)
            t += p
    rises.append(t)
    return np.array(rises), np.array(falls), starts


def test_period_error_known_answer():
    r, f, st = clock([(24, 5), (3, 6), (7.5, 6)])
    segs = [(24, st[0] - 0.1e-9, 0.0, st[1]), (3, st[1] - 0.1e-9, 0.0, st[2]),
            (7.5, st[2] - 0.1e-9, 0.0, r[-1] + 1e-12)]
    errs = dm.period_errors(r, segs, T)
    assert [e[0] for e in errs] == [24, 3, 7.5]
    for ratio, p, e in errs:
        assert p == pytest.approx(ratio * T, rel=1e-9)
        assert e < 1e-6
    # a DCO period off by a factor of two is a 50 % error (100 % the other way), not a pass
    assert dm.worst_period_error(dm.period_errors(r, segs, 2 * T))[0] == pytest.approx(50.0)
    assert dm.worst_period_error(dm.period_errors(r, segs, T / 2))[0] == pytest.approx(100.0)


def test_period_error_small_offset_is_seen():
    # every period 0.2 % long: the error must read 0.2 %, not zero
    r, f, st = clock([(4, 6)])
    r = st[0] + (r - st[0]) * 1.002
    errs = dm.period_errors(r, [(4, st[0] - 1e-12, 0.0, r[-1] + 1e-12)], T)
    assert errs[0][2] == pytest.approx(0.2, rel=1e-6)


def test_measurement_starts_after_the_wait():
    # the first new period after the change is 10 % long (a late take): waiting one old period
    # skips it, so the mean is exact; with no wait the 10 % shows up as 2.5 % over four periods
    r, f, st = clock([(8, 3), (4, 6)])
    k = int(np.nonzero(r >= st[1])[0][0])
    r = r.copy()
    r[k + 1:] += 0.1 * 4 * T
    segs_wait = [(4, st[1] - 0.05e-9, 8 * T + 0.1e-9, r[-1] + 1e-12)]
    segs_now = [(4, st[1] - 0.05e-9, 0.0, r[-1] + 1e-12)]
    assert dm.period_errors(r, segs_wait, T)[0][2] < 1e-6
    assert dm.period_errors(r, segs_now, T)[0][2] == pytest.approx(2.5, rel=1e-6)


def test_next_code_only_after_the_third_period():
    # four periods of ratio 4 from the change on; the next code may come once three of them
    # have ended (it is taken at the edge that ends the fourth): a change just after the third
    # period passes, one just before it (within the first three) fails
    r, f, st = clock([(4, 6)])
    t_change = st[0] - 1e-12
    ok = [(4, t_change, 0.0, r[dm.BEFORE_CHANGE] + 1e-12)]
    assert dm.period_errors(r, ok, T)[0][2] < 1e-6
    with pytest.raises(MeasureError):
        dm.period_errors(r, [(4, t_change, 0.0, r[dm.BEFORE_CHANGE] - 1e-12)], T)
    assert dm.BEFORE_CHANGE == 3 and dm.PERIODS == 4


def test_mean_is_over_four_periods_ending_at_the_take_edge():
    # the fourth period (the one during which the next code arrives) 2 % long: it is in the
    # mean, as 0.5 %; a mean over two periods would read 0, over eight 0.25 %
    r, f, st = clock([(4, 8)])
    r = r.copy()
    r[4:] += 0.02 * 4 * T
    errs = dm.period_errors(r, [(4, st[0] - 1e-12, 0.0, r[3] + 1e-12)], T)
    assert errs[0][1] == pytest.approx(4 * T * 1.005, rel=1e-9)
    assert errs[0][2] == pytest.approx(0.5, rel=1e-6)


def test_worst_period_error_both_orders():
    a = [(3.0, 0.0, 0.10), (24.0, 0.0, 0.30)]
    assert dm.worst_period_error(a) == (0.30, 24.0)
    assert dm.worst_period_error(a[::-1]) == (0.30, 24.0)


def test_change_phase_clean_change_is_half():
    r, f, st = clock([(24, 3), (3, 3)])
    share = dm.change_phase_share(r, f, st[1] - 0.2e-9, 0.0)
    # shortest phase 1.5 T against the shorter period 3 T
    assert share == pytest.approx(50.0)


def test_change_phase_sees_a_runt_and_a_swapped_edge():
    r, f, st = clock([(24, 3), (3, 3)])
    # a runt: the high phase of the last full old period (the second-last rise before the
    # change) cut to 0.9 T, against the shorter period 3 T
    f2 = f.copy()
    k = int(np.nonzero(r < st[1])[0][-2])
    f2[k] = r[k] + 0.9 * T
    share = dm.change_phase_share(r, f2, st[1] - 0.2e-9, 0.0)
    assert share == pytest.approx(30.0)
    # rises and falls swapped: the window moves by half a period, the runt falls outside it
    swapped = dm.change_phase_share(f2, r[:-1], st[1] - 0.2e-9, 0.0)
    assert swapped == pytest.approx(50.0)


def test_worst_change_phase_both_orders():
    r, f, st = clock([(6, 3), (3, 3), (12, 3)])
    f2 = f.copy()
    k = int(np.nonzero(f < st[2])[0][-1])
    f2[k] -= 0.3 * T                       # shorten one high before the second change
    c1 = (st[1] - 0.2e-9, 0.0)
    c2 = (st[2] - 0.2e-9, 0.0)
    one = dm.change_phase_share(r, f2, *c1)
    two = dm.change_phase_share(r, f2, *c2)
    assert one != pytest.approx(two)
    assert dm.worst_change_phase(r, f2, [c1, c2]) == pytest.approx(min(one, two))
    assert dm.worst_change_phase(r, f2, [c2, c1]) == pytest.approx(min(one, two))


@pytest.mark.parametrize("bad", [[], [1e-9], [1e-9, np.nan, 2e-9], [2e-9, 1e-9, 3e-9]])
def test_garbled_edges_fail(bad):
    with pytest.raises(MeasureError):
        dm.period_errors(np.array(bad), [(3, 0.0, 0.0, 1.0)], T)


def test_missing_periods_fail():
    r, f, st = clock([(24, 2)])
    with pytest.raises(MeasureError):       # four periods don't fit
        dm.period_errors(r, [(24, st[0] - 1e-12, 0.0, 1.0)], T)
    with pytest.raises(MeasureError):       # nothing after the change
        dm.period_errors(r, [(24, r[-1] + 1e-9, 0.0, 1.0)], T)
    with pytest.raises(MeasureError):       # no DCO period
        dm.period_errors(r, [(24, st[0], 0.0, 1.0)], 0.0)
    with pytest.raises(MeasureError):       # no change given
        dm.worst_change_phase(r, f, [])
    with pytest.raises(MeasureError):       # no ratio measured
        dm.worst_period_error([])


def test_change_phase_double_rise_fails():
    r, f, st = clock([(24, 3), (3, 3)])
    f2 = np.delete(f, int(np.nonzero(f < st[1])[0][-1]))   # a fall lost: two rises in a row
    with pytest.raises(MeasureError):
        dm.change_phase_share(r, f2, st[1] - 0.2e-9, 0.0)


def test_chains_cover_every_ratio_and_both_big_changes():
    sys.path.insert(0, str(ROOT / "benches" / "cosim"))
    import divider
    import ratio_table
    every = {float(r) for r, *_ in ratio_table.table()}
    for n in (2, 4):
        cs = divider.chains(n)
        assert len(cs) == n
        ratios = [[r for r, _ in c] for c in cs]
        assert {r for c in ratios for r in c} == every
        steps = {(a, b) for c in ratios for a, b in zip(c[:-1], c[1:])}
        assert (24.0, 3.0) in steps and (3.0, 24.0) in steps
        # every ratio is entered from another ratio and left to another one
        entered = {b for _, b in steps}
        left = {a for a, _ in steps}
        assert every <= entered and every <= left
        # the code of each entry is the register map's for its ratio
        codes = {float(r): fc for r, fc, *_ in ratio_table.table()}
        assert all(fc == codes[r] for c in cs for r, fc in c)


# ---- the bench's schedule against an ideal divider ----

def _divider_edges(sched, t_dco, e0, take):
    """Rising and falling edges of an ideal divider run by the bench's schedule: the first
    rising edge after reset release at e0, then each period is the ratio of the code in force
    `take` before the edge that starts it (the code registers take the code a mux cycle and a
    setup before the output edge; the schedule must hold for any take up to its wait).  Each
    code is in force from its t_change (the first from time 0), 50 % duty."""
    changes = [(tc, r) for tc, r, *_ in sched]
    t_stop = sched[-1][4]

    def ratio_at(t):
        r = changes[0][1]
        for tc, rr in changes:
            if tc <= t:
                r = rr
        return r

    rises, falls = [], []
    e = e0
    while e <= t_stop:
        p = ratio_at(e - take) * t_dco
        rises.append(e)
        if e + p / 2 <= t_stop:
            falls.append(e + p / 2)
        e += p
    return np.array(rises), np.array(falls)


def _measure(sched, rises, falls, t_dco):
    segs = [(r, tc, wait, tend) for tc, r, _, wait, tend, _ in sched[:-1]]
    errs = dm.period_errors(rises, segs, t_dco)
    chg = [(tc, wait) for tc, _, _, wait, _, _ in sched[1:]]
    return errs, dm.worst_change_phase(rises, falls, chg)


T_PRE, E0 = 250e-12, 2.06e-9


def _cases(wait):
    # the pre-run's prediction off by up to 40 ps at the first edge and 3e-4 in the DCO
    # period (3e-4 of the 118 ns of a chain is 35 ps), any take delay up to the wait
    for t_dco in (T_PRE * (1 - 3e-4), T_PRE, T_PRE * (1 + 3e-4)):
        for e0 in (E0 - 40e-12, E0, E0 + 40e-12):
            for take in (1e-12, 0.5 * wait, 0.999 * wait):
                yield t_dco, e0, take


def _chains():
    sys.path.insert(0, str(ROOT / "benches" / "cosim"))
    import divider
    return divider, divider.chains()


def test_schedule_holds_four_new_periods_near_the_prediction():
    # every chain of the bench, predicted from E0 and T_PRE, run by an ideal divider whose
    # first edge and period are off the prediction: each ratio's four periods are all of
    # that ratio, the first three end before the next change, no change is missed
    divider, cs = _chains()
    for chain in cs:
        sched = divider.schedule(chain, T_PRE, E0)
        for t_dco, e0, take in _cases(sched[1][3]):
            rises, falls = _divider_edges(sched, t_dco, e0, take)
            errs, share = _measure(sched, rises, falls, t_dco)
            assert [e[0] for e in errs] == [r for r, _ in chain[:-1]]
            assert max(e[2] for e in errs) < 1e-6
            assert share == pytest.approx(50.0)
        # with the prediction exact, every measure starts at its predicted edge
        rises, falls = _divider_edges(sched, T_PRE, E0, 0.5 * sched[1][3])
        for tc, _, _, wait, _, ts in sched:
            assert rises[dm.ratio_start(rises, tc, wait)] == pytest.approx(ts, abs=1e-15)


def test_a_schedule_short_of_four_new_periods_is_caught(monkeypatch):
    # the same harness with the schedule made for three periods: it must fail, so the test
    # above would catch a schedule that ends before four new periods; so must a prediction off
    # by more than the window allows
    divider, cs = _chains()
    for chain in cs:
        with monkeypatch.context() as m:
            m.setattr(dm, "PERIODS", dm.PERIODS - 1)
            m.setattr(dm, "BEFORE_CHANGE", dm.BEFORE_CHANGE - 1)
            short = divider.schedule(chain, T_PRE, E0)
        rises, falls = _divider_edges(short, T_PRE, E0, 0.5 * short[1][3])
        with pytest.raises(MeasureError):
            _measure(short, rises, falls, T_PRE)
    sched = divider.schedule(cs[0], T_PRE, E0)
    for e0 in (E0 - 0.2e-9, E0 + 0.2e-9):
        rises, falls = _divider_edges(sched, T_PRE, e0, 0.5 * sched[1][3])
        with pytest.raises(MeasureError):
            _measure(sched, rises, falls, T_PRE)


def test_chains_ascend_and_cost():
    # each chain steps down only after its first code and at its last: 3 -> 24 -> 3 in
    # chain 0, then ascending (the small ratios, whose windows are narrow, come early, where
    # the prediction has had little time to drift), then down to 3; the four chains'
    # simulated time at a 250 ps DCO period is four periods of each ratio, 3 and 24 twice in
    # chain 0, and the starts and ends (407 ns in all, 102 ns the longest)
    divider, cs = _chains()
    assert [r for r, _ in cs[0][:3]] == [3.0, 24.0, 3.0]
    for i, c in enumerate(cs):
        rs = [r for r, _ in c]
        body = rs[2:-1] if i == 0 else rs[:-1]
        assert body == sorted(body) and rs[-1] == 3.0
    ends = [divider.schedule(c, 250e-12)[-1][4] for c in cs]
    assert max(ends) < 104e-9 and sum(ends) < 410e-9
    # five periods a ratio (the schedule until 2026-12-20) took 508 ns, 127 ns the longest
    assert sum(ends) < 0.81 * 508e-9


def test_each_ratio_costs_four_of_its_periods():
    # known answer: from one measured start to the next, four periods of the ratio measured
    # (3 ns at ratio 3 and 250 ps, 24 ns at ratio 24); the change sits in the middle of the
    # window from the end of the third period to the wait before the fourth's end
    divider, cs = _chains()
    sched = divider.schedule(cs[0], T_PRE, E0)
    for (tc, ratio, _, _, t_end, ts), nxt in zip(sched[:-1], sched[1:]):
        p = ratio * T_PRE
        assert nxt[5] - ts == pytest.approx(4 * p, rel=1e-12)
        wait = nxt[3]
        assert t_end == pytest.approx(ts + 0.5 * (3 * p + 4 * p - wait), rel=1e-12)
    assert sched[1][5] - sched[0][5] == pytest.approx(3e-9, rel=1e-12)
    assert sched[2][5] - sched[1][5] == pytest.approx(24e-9, rel=1e-12)
    # the last code is held for one of its periods, 1 % and 0.2 ns
    assert sched[-1][4] - sched[-1][5] == pytest.approx(1.01 * 3 * T_PRE + 0.2e-9, rel=1e-12)
