"""Level 5 (model): the wake from standby (model.figures.wake_run, wake_figures): the figures
read from a hand-made record at known cycles, the twin's wake on a stand-in parameter set
where the stored point holds and where the DCO's table moved by more than a band during
standby, the targets, the bench's printing, and missing or garbled input.

The stand-in parameter set is tests/cases/blocks_tt_0p70_25c.json with the ring's start delay
233.00 ps longer (STANDIN_DELAY_S), so that the aligned restart's first feedback edge lands
within about 2 ps of the reference edge, and the model's noise off: a case where the stored
point holds.  The start delay moves the whole run before the standby too, so the first error
scatters by about 3 ps about its one-for-one trend and the delta-sigma bit at the restart
changes with it: the delay is a point of a scan (0.25 ps steps, 200 to 260 ps, on the table of
2026-12-23 12:41 UTC, the DCO's cut F with the fine unit of 0.1950 fF, with the logic whose
lock flag waits for the gear's end) at which the wake holds the stored point (no trial, no
fallback, the first error within 3 ps, the frequency within 0.1 %, the lock within 178 ns) and
a 10 ps move of the start either way moves the first error by 10 ps within 0.5 ps; such points
are isolated (three in that scan: 226.50, 228.00 and 233.00 ps); at 233.00 (first error
+2.23 ps) the delta-sigma bit at the restart is also the one held at the standby's entry,
which test_wake_of_the_stored_point checks (at the other two it is not).  It follows the table
and the logic: 232.50 ps on the same table with the lock flag at the claim, 198 ps on the
table of 2026-12-22, 481 ps on the first table of 2026-12-23 (div16's 8-fin delay, the DCO
before its clamps), 230.75 ps on cut E's with the 0.2000 fF unit; the scan:
tests/cases/model/scan_wake_standin.py.  test_wake_at_tt_meets_its_targets runs the table's
own parameters, noise on, at the tracking gains (the model bench's run; docs/model.md,
"Standby and wake")."""
import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import dco, figures, loop, params  # noqa: E402
from model import register_map as rm  # noqa: E402
from model.figures import FigureError  # noqa: E402
from test_model_standin import StandinLogic  # noqa: E402

TT = ROOT / "tests" / "cases" / "blocks_tt_0p70_25c.json"
T = 4e-9
STANDIN_DELAY_S = 233.00e-12    # added to the tt table's start delay (module docstring)
S = rm.STATE


def approx(value, rel=1e-9, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12."""
    return pytest.approx(value, rel=rel, abs=abs)


@pytest.fixture(scope="module")
def tt():
    return params.load(TT)


@pytest.fixture(scope="module")
def standin(tt):
    return dataclasses.replace(tt, dco_start_delay_s=tt.dco_start_delay_s + STANDIN_DELAY_S)


# ---- the figures from a hand-made record ---------------------------------------------------

N = 200
K_SB, K_WK = 20, 50             # the writes' cycles
K0 = 51                         # the edge that sees standby = 0


def record(p, **over):
    """A wake run's record with known cycles: locked to 20, HOLD at 21 and 22, STANDBY to 50,
    RELEASE at 51 (+0), START at 52 and 53, ALIGN at 54, RUN from 55; the ring parked from 23
    to 51 and restarted at 52 (+1) at 250.125 ps; an error at 53 (before RUN, not the first),
    the first after RUN at 57 (+6, -12.5 ps); the lock flag high at 70 to 72, low again, and
    from 90 (+39) to the end."""
    state = np.full(N, S["RUN"])
    state[21:23] = S["HOLD"]
    state[23:51] = S["STANDBY"]
    state[51] = S["RELEASE"]
    state[52:54] = S["START"]
    state[54] = S["ALIGN"]
    err = np.full(N, np.nan)
    err[:20] = 1e-12
    err[53] = 300e-12
    err[57:] = -12.5e-12
    err[58:] = 0.5e-12
    locked = np.zeros(N, int)
    locked[:21] = 1
    locked[70:73] = 1
    locked[90:] = 1
    rstb = np.ones(N, int)
    rstb[21:51] = 0
    rstb[54] = 0
    period = np.full(N, 250e-12)
    period[23:52] = np.nan
    period[52:] = 250.125e-12
    status = np.zeros(N, int)
    z = np.zeros(N, int)
    arrays = dict(t_ref_s=np.arange(N) * T, err_s=err, up=z, band=z + 54, fine=z + 10, dsm=z,
                  word_units=z + 10.0, locked=locked, lol=z, ovf=z, en_dco=z + 1,
                  div_rstb=rstb, fb=z + 1)
    for k in list(over):
        if k in arrays:
            arrays[k] = over.pop(k)
    tr = loop.Trace(enable_cycle=0, edges_s=None, params=p, **arrays)
    run = dict(trace=tr, state=state, status=status, period_s=period, standby_cycle=K_SB,
               wake_cycle=K_WK, claim_w=16)
    run.update(over)
    return figures.WakeRun(**run)


def test_figures_at_known_cycles(tt):
    r = record(tt)
    c = figures.wake_cycles(r)
    assert c == {"seen": K0, "run": 55, "first": 57, "start": 52, "lock": 90}
    f = figures.wake_figures(r)
    assert tuple(f) == figures.WAKE_FIGURES
    assert f["wake_first_error_ps"] == approx(-12.5)          # not the START cycle's 300 ps
    assert f["wake_lock_ns"] == approx(39 * 4.0)             # from +0 to the flag that stays
    assert f["wake_freq_err_pct"] == approx((250 / 250.125 - 1) * 100)   # slow: negative
    assert f["wake_freq_err_pct"] == approx(-0.04998, rel=1e-3)
    assert f["wake_trials"] == 0 and f["wake_fallback"] == 0
    # a fast ring: the sign turns
    fast = np.where(np.isfinite(r.period_s), 249.875e-12, np.nan)
    assert figures.wake_figures(record(tt, period_s=fast))["wake_freq_err_pct"] == \
        approx((250 / 249.875 - 1) * 100)


def test_trials_and_fallback_counted(tt):
    r = record(tt)
    st, rstb = r.state.copy(), r.trace.div_rstb.copy()
    # after RUN at 55: a fallback's search, 3 comparisons (a release staying in SEARCH) and
    # its last release into RUN (not a trial), then a band correction (RUN -> SEARCH: one)
    st[97:100] = S["LOAD"], S["RELEASE"], S["START"]
    st[100:130] = S["SEARCH"]
    rstb[100:130] = 1
    rstb[[100, 110, 120]] = 0                    # restarts; releases at 101, 111, 121
    rstb[129] = 0                                # the last restart; released into RUN at 130
    st[150] = S["SEARCH"]
    rstb[150] = 0
    status = r.status.copy()
    status[-1] = rm.STATUS_FALLBACK | rm.STATUS_LOCKED
    f = figures.wake_figures(dataclasses.replace(
        r, state=st, status=status, trace=dataclasses.replace(r.trace, div_rstb=rstb)))
    assert f["wake_trials"] == 4 and f["wake_fallback"] == 1
    # searches before the wake do not count
    st2 = r.state.copy()
    st2[5:8] = S["SEARCH"]
    assert figures.wake_figures(dataclasses.replace(r, state=st2))["wake_trials"] == 0


def test_no_lock_at_the_end_is_inf(tt):
    locked = np.zeros(N, int)
    locked[:21] = 1
    locked[90:N - 5] = 1
    assert figures.wake_figures(record(tt, locked=locked))["wake_lock_ns"] == math.inf
    locked[N - 5:] = 1
    locked[N - 20:N - 19] = 0                     # high for fewer than LOCK_HOLD at the end
    assert figures.wake_figures(record(tt, locked=locked))["wake_lock_ns"] == math.inf


def test_garbled_records_fail(tt):
    r = record(tt)
    bad = [
        dataclasses.replace(r, state=r.state[:-1]),                       # short array
        dataclasses.replace(r, period_s=list(r.period_s)),                # not an array
        dataclasses.replace(r, wake_cycle=N),                             # outside the run
        dataclasses.replace(r, wake_cycle=K_SB, standby_cycle=K_WK),      # wake first
        dataclasses.replace(r, state=np.full(N, S["RUN"])),               # no standby at all
        dataclasses.replace(r, state=np.where(r.state == S["RELEASE"], S["STANDBY"],
                                              r.state)),                  # no wake
        dataclasses.replace(r, state=np.where(np.arange(N) > 54, S["ALIGN"], r.state)),
        dataclasses.replace(r, period_s=np.where(np.arange(N) >= 23, np.nan, r.period_s)),
        record(tt, err_s=np.where(np.arange(N) > 55, np.nan, r.trace.err_s)),
        record(tt, locked=np.ones(N, int)),                               # flag high at +0
    ]
    for b in bad:
        with pytest.raises(FigureError):
            figures.wake_figures(b)
    for w in (0, 257, True, 16.0):
        with pytest.raises(FigureError):
            figures.wake_targets(dataclasses.replace(r, claim_w=w))


def test_targets(tt):
    r = record(tt)
    assert figures.wake_targets(r) == {"wake_lock_ns": approx(50 + 2 * 16 * 4),
                                       "wake_freq_err_pct": 0.1, "wake_trials": 0,
                                       "wake_fallback": 0}
    assert figures.wake_targets(dataclasses.replace(r, claim_w=4))["wake_lock_ns"] == \
        approx(82.0)
    notes = figures.wake_notes(r)
    assert any("within 178 ns" in n for n in notes)
    assert notes[-1].endswith("met")
    missed = figures.wake_notes(r, dict(figures.wake_figures(r), wake_lock_ns=178.5))
    assert missed[-1].endswith("missed: wake_lock_ns")


# ---- the twin's wake ---------------------------------------------------------------------

def test_wake_of_the_stored_point(standin):
    """The stand-in set, noise off: the wake runs from the stored codes and locks within the
    claim windows' bound, no search, no fallback; the frequency error is that of the DCO's
    period at the held codes."""
    r = figures.wake_run(standin, noise=False)
    f = figures.wake_figures(r)
    c = figures.wake_cycles(r)
    assert f["wake_trials"] == 0 and f["wake_fallback"] == 0
    assert f["wake_lock_ns"] <= figures.wake_targets(r)["wake_lock_ns"] == approx(178.0)
    assert f["wake_lock_ns"] >= 2 * 16 * 4      # two whole claim windows at least
    assert abs(f["wake_first_error_ps"]) < 3.0
    assert abs(f["wake_freq_err_pct"]) < 0.1
    # the sequencer's counts from +0: ring restarted at +1, RUN at +4, first decision at +5
    assert (c["start"] - c["seen"], c["run"] - c["seen"], c["first"] - c["seen"]) == (1, 4, 5)
    assert c["seen"] == r.wake_cycle + 1
    tr, k = r.trace, c["start"]
    t = dco.period_s(dco.at_lock_code(standin), int(tr.band[k]), int(tr.fine[k]),
                     int(tr.dsm[k]))
    assert f["wake_freq_err_pct"] == approx((T / 16 / t - 1) * 100)
    # the codes at the restart are those held from the standby's entry
    k_hold = int(np.nonzero(r.state == S["HOLD"])[0][0])
    assert (tr.band[k], tr.fine[k], tr.dsm[k]) == (tr.band[k_hold], tr.fine[k_hold],
                                                   tr.dsm[k_hold])


def test_first_error_follows_the_restart_phase(standin):
    """A ring that starts 10 ps later puts the first feedback edge about 10 ps later (the
    error's sign: t_fb - t_ref)."""
    base = figures.wake_figures(figures.wake_run(standin, noise=False))["wake_first_error_ps"]
    for d in (10e-12, -10e-12):
        q = dataclasses.replace(standin, dco_start_delay_s=standin.dco_start_delay_s + d)
        e = figures.wake_figures(figures.wake_run(q, noise=False))["wake_first_error_ps"]
        assert e - base == pytest.approx(d * 1e12, abs=0.5)


@pytest.mark.parametrize("drift_ps", [8.0, -8.0])
def test_table_moved_in_standby_falls_back(standin, drift_ps):
    """The DCO's table moved by 8 ps (more than three bands, 2.49 ps a band at tt, and more
    than the fine word can take up from the stored point) while the ring is parked: the
    stored point fails, the wake falls back to a band search (8 trials), which locks; the
    frequency error at the restart is the moved period's, its sign with the move's."""
    r = figures.wake_run(standin, noise=False, drift_s=drift_ps * 1e-12)
    f = figures.wake_figures(r)
    assert f["wake_fallback"] == 1 and f["wake_trials"] == 8
    tr, k = r.trace, figures.wake_cycles(r)["start"]
    t = dco.period_s(dco.at_lock_code(standin), int(tr.band[k]), int(tr.fine[k]),
                     int(tr.dsm[k])) + drift_ps * 1e-12
    assert f["wake_freq_err_pct"] == approx((T / 16 / t - 1) * 100)
    assert f["wake_freq_err_pct"] == pytest.approx(-100 * drift_ps / (250 + drift_ps),
                                                   rel=0.02)
    lock = f["wake_lock_ns"]
    assert figures.wake_targets(r)["wake_lock_ns"] < lock < 4000.0
    assert r.trace.locked[-1] == 1


def test_wake_run_input_fails(tt, tmp_path):
    for kw in ({"standby_cycles": 2}, {"lock_cycles": True}, {"after_cycles": 10.5},
               {"drift_s": math.nan}, {"drift_s": "8e-12"}):
        with pytest.raises(FigureError):
            figures.wake_run(tt, **kw)
    with pytest.raises(FigureError, match="no read"):
        figures.wake_run(tt, StandinLogic)            # a logic without STATUS or standby
    with pytest.raises(FigureError, match="not locked"):
        figures.wake_run(tt, lock_cycles=100, noise=False, kp_reg=3, ki_reg=4,
                         standby_cycles=4, after_cycles=100,
                         logic_factory=_never_locks)
    missing = tmp_path / "none.json"
    with pytest.raises(params.ParamError):
        params.load(missing)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(TT.read_text()[:500])
    with pytest.raises(params.ParamError):
        params.load(garbled)


def _never_locks():
    from model.logic_twin import AsrotaLogic

    class NeverLocks(AsrotaLogic):
        """The twin with its claim threshold above any window's count."""

        def reset(self, synchroniser=False):
            super().reset(synchroniser)
            self.cm_thr = 255
    return NeverLocks()


def test_gains_checked_at_the_standby(tt):
    """The standby is written at the tracking gains; a run whose gear is not there fails.  With
    GAIN.KP = 0 the gear's last stage (7) runs at max(0, 192 >> 7) = 1: the lock flag rises
    there (the gear at its end) but the gains are (1, 4), not GAIN's (0, 4)."""
    with pytest.raises(FigureError, match="tracking gains"):
        figures.wake_run(tt, lock_cycles=400, noise=False, kp_reg=0)


def test_wake_at_tt_meets_its_targets(tt):
    """The model bench's run at tt (every noise source on, seed 1, the tracking gains):
    wake_trials 0, wake_fallback 0 and wake_lock_ns within the claim windows' bound."""
    r = figures.wake_run(tt, kp_reg=rm.KP_TRACK, ki_reg=rm.KI_TRACK)
    f = figures.wake_figures(r)
    assert f["wake_trials"] == 0 and f["wake_fallback"] == 0
    assert f["wake_lock_ns"] <= figures.wake_targets(r)["wake_lock_ns"]
    assert abs(f["wake_freq_err_pct"]) <= 0.1


# ---- the bench's printing -------------------------------------------------------------------

def _bench():
    spec = importlib.util.spec_from_file_location("bench_model", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_bench_prints_the_wake_figures(tt, capsys):
    bench = _bench()
    out = bench.wake_figures(tt)
    assert tuple(out) == bench.WAKE_FIGURES == figures.WAKE_FIGURES
    direct = figures.wake_figures(figures.wake_run(tt, kp_reg=rm.KP_TRACK, ki_reg=rm.KI_TRACK))
    assert out == direct
    text = capsys.readouterr().out
    assert "note: wake_lock_ns target: within 178 ns" in text
    assert "note: wake_freq_err_pct target: within 0.1 %" in text
    for line in text.splitlines():
        assert line.startswith("note: ")


def test_bench_wake_failure_prints_failed(tt, capsys, monkeypatch):
    bench = _bench()

    def broken(*a, **k):
        raise FigureError("no wake")
    monkeypatch.setattr(figures, "wake_run", broken)
    out = bench.wake_figures(tt)
    assert out == {k: None for k in figures.WAKE_FIGURES}
    assert "note: wake figures: FigureError: no wake" in capsys.readouterr().out
