"""Level 5 (model): the model's figures on known answers: the settling of a model step run,
the bandwidth of a loop with a known linear bandwidth, the loop gains read from a run, the
worst lock time in both orders, the jitter estimate's parts, and missing or garbled input."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import figures, linear, params  # noqa: E402
from model.figures import FigureError  # noqa: E402
from test_model_standin import StandinLogic  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from asrota_bench import loop_measure as lm  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


def approx(value, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any
    two values in seconds."""
    return pytest.approx(value, rel=rel, abs=abs)
T = 4e-9


@pytest.fixture
def p():
    return params.load(CASES / "params_tt.json")


def test_settle_error_pct_order():
    assert figures.settle_error_pct(44.0, 40.0) == approx(10.0)
    assert figures.settle_error_pct(40.0, 44.0) == approx(100 * 4 / 44)
    assert figures.settle_error_pct(36.0, 40.0) == approx(10.0)
    with pytest.raises(FigureError):
        figures.settle_error_pct(40.0, 0.0)
    with pytest.raises(FigureError):
        figures.settle_error_pct(math.inf, 40.0)


def test_model_step_settles(p):
    writes = figures.start_writes(47, int(16.36 * 256), figures.CTRL_ENABLE | figures.CTRL_PRESET)
    tr = figures.step_trace(p, StandinLogic(), writes, 400, 300)
    assert tr.err_s[300] - tr.err_s[299] < -15e-12      # the reference came 20 ps later
    t = lm.settle_ns(tr.err_s, 300, 20e-12, T)
    # the proportional kick moves the feedback by 16 dt_fine (1.9 ps) a cycle, the integral
    # adds: 20 ps take some 5 to 12 cycles
    assert 15 <= t <= 60


def test_bandwidth_known_linear_answer(p):
    """Kbb Kp N dt_fine = 0.004 with Ki = 0 is a first-order loop of 159.2 kHz; sigma_e is
    set to give that Kbb (the detector's 0.3 ps window adds in quadrature)."""
    kbb = 0.004 / (p.n_div * p.dt_fine_s)
    sigma = math.sqrt((math.sqrt(2 / math.pi) / kbb) ** 2 - p.det_window_s ** 2)
    bw = figures.bandwidth_mhz(p, sigma_e_s=sigma, kp_units=1.0, ki_units=0.0)
    assert bw == approx(0.15915, rel=0.015)
    assert figures.bandwidth_mhz(p, sigma_e_s=sigma / 2, kp_units=1.0, ki_units=0.0) == \
        approx(2 * 0.15915, rel=0.015)


def test_loop_gains_read_from_the_run(p):
    tr = figures.locked_trace(p, StandinLogic, 3000)
    kp, ki = figures.loop_gains(tr, 1000)
    assert kp == approx(1.0, abs=1e-9) and ki == approx(1 / 16, abs=1e-9)
    tr = figures.locked_trace(p, StandinLogic, 3000, kp_reg=32, ki_reg=8)
    assert np.all(tr.locked[1000:] == 1)
    kp, ki = figures.loop_gains(tr, 1000)
    assert kp == approx(2.0, abs=1e-9) and ki == approx(1 / 32, abs=1e-9)
    tr.word_units[1500] += 0.5
    with pytest.raises(FigureError, match="PI filter"):
        figures.loop_gains(tr, 1000)


def test_bandwidth_of_a_run_agrees_with_the_time_domain_transfer(p):
    lin = figures.linearise(p, figures.locked_trace(p, StandinLogic, 6000), 2000)
    for f in (2e6, 10e6):
        h_td = figures.transfer_td(p, StandinLogic, f, 2e-12)
        h_lin = abs(linear.jitter_transfer(f, p, lin.kbb_per_s, lin.kp_units, lin.ki_units))
        assert abs(h_td) == approx(h_lin, rel=0.1)
    bw = figures.bandwidth_mhz(p, StandinLogic)
    assert 10 < bw < 125


def test_lock_us_takes_the_worst_in_both_orders(p, monkeypatch):
    for runs in ([{"lock_us": 0.4}, {"lock_us": 1.3}], [{"lock_us": 1.3}, {"lock_us": 0.4}]):
        monkeypatch.setattr(figures, "lock_runs", lambda *a, _r=runs, **k: _r)
        assert figures.lock_us(p) == 1.3
    monkeypatch.setattr(figures, "lock_runs", lambda *a, **k: [{"lock_us": 0.4},
                                                                 {"lock_us": math.inf}])
    assert figures.lock_us(p) == math.inf
    monkeypatch.setattr(figures, "lock_runs", lambda *a, **k: [])
    with pytest.raises(FigureError):
        figures.lock_us(p)


def test_lock_runs_from_every_start(p):
    """A search start ignores the band preset (the search loads band 64): one preset, the
    default 24 starts distinct (12 reference phases a twelfth of the period apart x 2 seeds);
    a preset start runs every preset of LOCK_BANDS."""
    assert len(figures.LOCK_PHASES_S) * len(figures.LOCK_SEEDS) == 24
    ph = np.asarray(figures.LOCK_PHASES_S)
    assert ph[0] == 0.0 and np.allclose(np.diff(ph), T / 12, rtol=0, atol=1e-15) and ph[-1] < T
    runs = figures.lock_runs(p, StandinLogic, phases_s=(0.0, 2e-9), seeds=(1,))
    assert len(runs) == 2
    assert {r["band"] for r in runs} == {figures.LOCK_SEARCH_BAND} == {64}
    assert all(0.1 < r["lock_us"] < 4 for r in runs)
    pre = figures.lock_runs(p, StandinLogic, phases_s=(0.0,), seeds=(1,), fine_word=0x1000,
                            ctrl=figures.CTRL_ENABLE | figures.CTRL_PRESET)
    assert [r["band"] for r in pre] == [0, 64, 127]
    # a start the fine word cannot pull in (band 64, no search) gives inf, not a number,
    # though the slipping loop's transitions raise the flag
    never = figures.lock_runs(p, StandinLogic, bands=(64,), phases_s=(0.0,), seeds=(1,),
                              fine_word=0, ctrl=figures.CTRL_ENABLE | figures.CTRL_PRESET)
    assert never[0]["lock_us"] == math.inf


def test_figures_run_the_dco_anchored_at_the_recorded_lock_code(p, monkeypatch):
    """lock_runs and locked_trace run the DCO anchored at the lock code the parameters record
    (model.dco.at_lock_code): with (47, 18) recorded 1.5 ps slower than the model's sum, the
    runs see t0 1.5 ps higher and the locked run's preset is the anchored lock code."""
    from model import dco
    q = params.BlockParams.from_dict(dict(p.to_dict(), source=dict(
        p.source, lock_code={"band": 47, "fine": 18,
                             "period_s": dco.period_s(p, 47, 18) + 1.5e-12})))
    seen = []

    def fake(pp, logic, n, writes, rng, **kw):
        seen.append((pp, writes))
        raise RuntimeError("stop")

    monkeypatch.setattr(figures.loop, "simulate", fake)
    for call in (lambda: figures.lock_runs(q, StandinLogic),
                 lambda: figures.locked_trace(q, StandinLogic)):
        with pytest.raises(RuntimeError, match="stop"):
            call()
    assert [pp.t0_s - p.t0_s for pp, _ in seen] == [approx(1.5e-12), approx(1.5e-12)]
    band, units = dco.lock_code(dco.at_lock_code(q))
    assert (band, units) != dco.lock_code(p)
    writes = {a: d for _, a, d in seen[1][1]}
    assert writes[figures.A_BAND] == band and writes[figures.A_FINE] == round(units * 256)


W2_FF = CASES / "blocks_w2_ff_0p735_0c.json"


def test_lock_at_twice_the_wire_loads_needs_the_anchor():
    """The model bench's parameters at ff with every wire load doubled (sign-off run on
    d01d7a1): from band 0's measured t0 with the steps measured at band 99, the model's table
    puts 250 ps 9.7 ps (six band steps) below the measured lock code (band 101, fine 25), at the
    carry into band 96, and the band search of a start at phase 0 runs into ovf; anchored at
    the lock code, the same start locks (docs/failures/model-lock-2x.md).  That failure was
    the single-window logic's (the claim window equal to the lock window, 64 / 4, and the
    acquisition gains 96 / 128): the test runs the twin with those registers.  The present
    resets lock this start from either table."""
    from model import dco
    from model.logic_twin import AsrotaLogic

    class SingleWindow(AsrotaLogic):
        def reset(self):
            super().reset()
            self.cwin, self.cm_thr, self.kpa, self.kia = 64, 4, 96, 128
    w2 = params.load(W2_FF)
    lc = w2.source["lock_code"]
    assert (lc["band"], lc["fine"]) == (101, 25)
    assert dco.period_s(w2, 101, 25) - lc["period_s"] == approx(9.709e-12, rel=1e-3)
    bare = params.BlockParams.from_dict(dict(w2.to_dict(), source={
        k: v for k, v in w2.source.items() if k != "lock_code"}))
    assert dco.lock_code(bare)[0] == 94 and dco.lock_code(dco.at_lock_code(w2))[0] == 101
    start = {"bands": (0,), "phases_s": (0.0,), "seeds": (1,)}
    before = figures.lock_runs(bare, SingleWindow, **start)[0]
    after = figures.lock_runs(w2, SingleWindow, **start)[0]
    assert before["ovf"] == 1 and before["lock_us"] == math.inf
    assert after["ovf"] == 0 and 0.5 < after["lock_us"] < 2.0
    assert all(figures.lock_runs(q, **start)[0]["ovf"] == 0 for q in (bare, w2))

def test_lock_cycle_needs_flag_and_error():
    from types import SimpleNamespace
    n = 60
    flag = np.r_[np.zeros(20, int), np.ones(40, int)]
    err = np.r_[np.full(30, 50e-12), np.full(30, 3e-12)]
    tr = SimpleNamespace(locked=flag, err_s=err)
    assert figures.lock_cycle(tr) == 30                  # the error enters later: it counts
    tr = SimpleNamespace(locked=flag, err_s=np.full(n, 3e-12))
    assert figures.lock_cycle(tr) == 20                  # the flag rises later: it counts
    err2 = np.full(n, 3e-12); err2[-1] = -21e-12
    assert figures.lock_cycle(SimpleNamespace(locked=flag, err_s=err2)) is None
    err2[-1] = np.nan
    assert figures.lock_cycle(SimpleNamespace(locked=flag, err_s=err2)) is None


def test_jitter_estimate_parts(p):
    j = figures.jitter_breakdown(p, StandinLogic, n_cycles=2 ** 14, skip_cycles=1000,
                                 f_lo_hz=1e5, nperseg=2 ** 17)
    assert set(j.by_source_ps) == set(linear.SOURCES)
    assert all(v > 0 for v in j.by_source_ps.values())
    assert j.linear_ps == approx(math.sqrt(sum(v ** 2 for v in j.by_source_ps.values())))
    # the run's own spectrum and the linearised sum agree within the limit cycle's share
    assert 0.7 < j.total_ps / j.linear_ps < 1.6
    with pytest.raises(FigureError, match="starts at"):
        figures.jitter_breakdown(p, StandinLogic, n_cycles=2 ** 14, skip_cycles=1000,
                                 f_lo_hz=1e4, nperseg=2 ** 17)
    with pytest.raises(FigureError, match="fewer than one segment"):
        figures.jitter_breakdown(p, StandinLogic, n_cycles=2 ** 12, skip_cycles=1000,
                                 f_lo_hz=1e5, nperseg=2 ** 17)


def test_missing_twin_fails(p, monkeypatch):
    monkeypatch.setitem(sys.modules, "model.logic_twin", None)
    with pytest.raises(FigureError, match="twin"):
        figures.lock_us(p)


def test_jitter_of_a_reference_dominated_loop_matches_its_linearisation(p):
    """With a 3 ps reference jitter alone the detector's error is near Gaussian and the
    linearised loop holds: the run's integral and the linearised sum agree within 20 %
    (a factor of 2 in a spectrum would be 41 % in the rms)."""
    q = params.BlockParams.from_dict(dict(p.to_dict(), ref_jitter_s=3e-12,
                                          dco_sigma_period_s=0.0, det_window_s=0.0))
    j = figures.jitter_breakdown(q, StandinLogic, n_cycles=2 ** 15, skip_cycles=1000,
                                 f_lo_hz=1e5, nperseg=2 ** 18)
    assert j.by_source_ps["dco_white"] == 0.0 and j.by_source_ps["det"] == 0.0
    assert j.total_ps == approx(j.linear_ps, rel=0.2)
    assert j.by_source_ps["ref"] > 1.0


def test_figures_command_fails_on_a_garbled_file(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    assert figures.main([str(bad)]) == 1
    assert "not JSON" in capsys.readouterr().out
