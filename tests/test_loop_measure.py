"""Level 3 (loop measurements): detector errors, lock verdict and locked jitter on known inputs."""
import numpy as np
import pytest

from asrota_bench import loop_measure as lm
from asrota_bench.measure import MeasureError

T = 4e-9


def test_detector_errors_sign_and_size():
    ref = np.arange(10) * T + 1e-9
    fb = ref + np.linspace(30e-12, -30e-12, 10)
    err = lm.detector_errors(ref, fb, T)
    assert err[0] == pytest.approx(30e-12, abs=1e-15)     # feedback late: positive
    assert err[-1] == pytest.approx(-30e-12, abs=1e-15)   # feedback early: negative
    half = lm.detector_errors(ref, fb * 1.0 + 0.0, 2 * T)
    assert np.allclose(half, err)


def test_detector_errors_missing_feedback_is_nan():
    ref = np.arange(5) * T
    fb = np.array([0.0 + 5e-12, 3 * T - 5e-12])
    err = lm.detector_errors(ref, fb, T)
    assert np.isnan(err[1]) and np.isnan(err[4])
    assert err[3] == pytest.approx(-5e-12)


def test_lock_verdict_cases():
    n = 60
    errors = np.full(n, 3e-12)
    flags = np.r_[np.zeros(20, int), np.ones(40, int)]
    v, first = lm.lock_verdict(errors, flags)
    assert v == 1 and first == 20
    e2 = errors.copy(); e2[-5] = 25e-12
    assert lm.lock_verdict(e2, flags)[0] == 0
    e3 = errors.copy(); e3[-5] = -25e-12
    assert lm.lock_verdict(e3, flags)[0] == 0
    f2 = flags.copy(); f2[-10] = 0
    v, first = lm.lock_verdict(errors, f2)
    assert v == 0 and first == n - 9
    e4 = errors.copy(); e4[-1] = np.nan
    assert lm.lock_verdict(e4, flags)[0] == 0
    with pytest.raises(MeasureError):
        lm.lock_verdict(errors[:10], flags[:10])
    with pytest.raises(MeasureError):
        lm.lock_verdict(errors, flags[:-1])
    with pytest.raises(MeasureError):
        lm.lock_verdict(errors, flags * 2)


def test_lock_verdict_pins_the_window_of_20_ps():
    n = 60
    flags = np.r_[np.zeros(20, int), np.ones(40, int)]
    for sign in (1, -1):
        e = np.full(n, 1e-12); e[-3] = sign * 19.9e-12
        assert lm.lock_verdict(e, flags)[0] == 1
        e[-3] = sign * 20.2e-12
        assert lm.lock_verdict(e, flags)[0] == 0
        # 40 ps (a window twice as wide) must not pass
        e[-3] = sign * 40e-12
        assert lm.lock_verdict(e, flags)[0] == 0


def test_lock_verdict_pins_the_32_cycles():
    n = 60
    flags = np.r_[np.zeros(20, int), np.ones(40, int)]
    e = np.full(n, 1e-12)
    e[-32] = 30e-12            # inside the last 32 cycles: missed
    assert lm.lock_verdict(e, flags)[0] == 0
    e[-32] = 1e-12
    e[-33] = 30e-12            # one cycle before them: not judged
    assert lm.lock_verdict(e, flags)[0] == 1
    f = flags.copy(); f[-32] = 0     # flag low in the first of the 32 cycles
    assert lm.lock_verdict(np.full(n, 1e-12), f)[0] == 0
    f = np.r_[np.zeros(n - 31, int), np.ones(31, int)]   # flag high for 31 cycles only
    assert lm.lock_verdict(np.full(n, 1e-12), f)[0] == 0
    f = np.r_[np.zeros(n - 32, int), np.ones(32, int)]   # exactly 32
    assert lm.lock_verdict(np.full(n, 1e-12), f)[0] == 1


def test_lock_verdict_flag_stuck_high_fails():
    n = 60
    e = np.full(n, 1e-12)
    v, first = lm.lock_verdict(e, np.ones(n, int))
    assert v == 0 and first == 0
    # high at the close, a dip, high again: it was already high when the loop closed
    f = np.ones(n, int); f[5] = 0
    assert lm.lock_verdict(e, f)[0] == 0


def test_ratio_change_ok():
    assert lm.ratio_change_ok(3.0003, 24.002)
    assert not lm.ratio_change_ok(24.0, 3.0)          # swapped: the change went the other way
    assert not lm.ratio_change_ok(3.0, 12.0)          # half the ratio after
    assert not lm.ratio_change_ok(6.0, 24.0)          # twice the ratio before
    assert not lm.ratio_change_ok(3.0, 24.0 * 1.03)   # 3 % off
    assert not lm.ratio_change_ok(None, 24.0)
    assert not lm.ratio_change_ok(3.0, float("nan"))


def test_locked_jitter_known_modulation():
    period = 250e-12
    k = np.arange(400)
    edges = k * period + 1.5e-12 * np.sin(2 * np.pi * k / 37)   # 3 ps peak to peak
    pp = lm.locked_jitter_pp(edges, 10 * period, 390 * period, period)
    assert pp == pytest.approx(3e-12, rel=0.03)
    # the same clock measured against a period 0.1 % off shows a ramp far above 3 ps
    assert lm.locked_jitter_pp(edges, 10 * period, 390 * period, period * 1.001) > 20e-12
    with pytest.raises(MeasureError):
        lm.locked_jitter_pp(edges[:50], 10 * period, 390 * period, period)


def test_levels_at_and_outside():
    t = np.linspace(0, 1e-9, 11)
    v = np.r_[np.zeros(5), np.full(6, 0.7)]
    assert list(lm.levels_at([0.1e-9, 0.9e-9], t, v, 0.7)) == [0, 1]
    with pytest.raises(MeasureError):
        lm.levels_at([2e-9], t, v, 0.7)


def test_settle_known_first_order_and_slew():
    t_ref = 4e-9
    k = np.arange(200)
    step = 20e-12
    # first order, time constant 5 cycles, after a step at cycle 40: 90 % at 5 ln 10 cycles
    e = np.full(200, 2e-12)
    e[40:] = 2e-12 - step * np.exp(-(k[40:] - 40) / 5.0)
    t = lm.settle_ns(e, 40, step, t_ref)
    assert 5 * np.log(10) * 4 * 0.97 < t < 5 * np.log(10) * 4 * 1.03
    # twice the time constant: twice the figure (within the interpolation)
    e2 = np.full(200, 2e-12); e2[40:] = 2e-12 - step * np.exp(-(k[40:] - 40) / 10.0)
    assert lm.settle_ns(e2, 40, step, t_ref) == pytest.approx(2 * t, rel=0.03)
    # a slew of 2 ps a cycle from -20 ps: 90 % taken up after 9 cycles, exactly
    e3 = np.zeros(200); e3[40:50] = -step + 2e-12 * np.arange(10)
    assert lm.settle_ns(e3, 40, step, t_ref) == pytest.approx(9 * 4, rel=1e-9)


def test_settle_sign_and_failures():
    t_ref = 4e-9
    step = 20e-12
    e = np.zeros(200); e[40:50] = -step + 2e-12 * np.arange(10)
    # a step the other way (reference earlier) moves the error up: the same time
    assert lm.settle_ns(-e, 40, -step, t_ref) == pytest.approx(36.0)
    with pytest.raises(MeasureError):
        lm.settle_ns(-e, 40, step, t_ref)       # swapped sign: the error went the other way
    never = np.zeros(200); never[40:] = -step
    with pytest.raises(MeasureError):
        lm.settle_ns(never, 40, step, t_ref)
    bad = e.copy(); bad[44] = np.nan
    with pytest.raises(MeasureError):
        lm.settle_ns(bad, 40, step, t_ref)
    bad = e.copy(); bad[35] = np.nan
    with pytest.raises(MeasureError):
        lm.settle_ns(bad, 40, step, t_ref)
    with pytest.raises(MeasureError):
        lm.settle_ns(e, 3, step, t_ref)
    with pytest.raises(MeasureError):
        lm.settle_ns(e, 40, 0.0, t_ref)


def test_loop_deck_resets_the_logic_at_a_clock_edge():
    """Every flop of the logic is `negedge clk_ref or negedge rst_n`: the loop deck's rst_n
    must stay low over at least one falling reference edge, else the co-simulated logic keeps
    its zero start values (docs/failures/loop-logic-never-reset.md)."""
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench", path)
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    first_fall = loop.T_REF / 4 + loop.T_REF / 2 + loop.T_EDGE     # the source's first fall
    assert loop.T_RSTN > first_fall + loop.T_EDGE
    edges = loop.ref_edges(loop.T_RSTN + loop.CYCLES_MAX * loop.T_REF, 20e-12)
    falls_before = np.sum(edges + loop.T_REF / 2 + loop.T_EDGE < loop.T_RSTN)
    assert falls_before >= 1
    # rst_n rises in the reset synchroniser's first cycle, SYNC_EDGES = 2 before the logic's
    # cycle 0, which comes PRE source cycles in: the third falling edge after rst_n rises
    assert loop.SYNC_EDGES == 2
    k = loop.PRE - loop.SYNC_EDGES
    assert edges[k] < loop.T_RSTN < edges[k] + loop.T_REF / 2
    falls = edges + loop.T_REF / 2
    assert np.sum((falls > loop.T_RSTN) & (falls < falls[loop.PRE])) == loop.SYNC_EDGES
    # the logic's cycles as the bench reads them from a reference waveform: the synchroniser's
    # two falling edges after rst_n are passed over
    t = np.linspace(0, 60e-9, 60001)
    ref = np.interp(t % loop.T_REF, [0, 0.999e-9, 1.001e-9, 2.999e-9, 3.001e-9, 4e-9],
                    [0, 0, 1, 1, 0, 0])
    cyc = loop.logic_cycles(t, ref, 1.0)
    assert cyc[0] == pytest.approx(loop.T_REF / 4 + loop.PRE * loop.T_REF + loop.T_REF / 2, abs=2e-12)
    assert np.allclose(np.diff(cyc), loop.T_REF)
    # the start's shift lands on the logic's cycle START_CYCLE, and nothing moves after it
    unshifted = loop.T_REF / 4 + (loop.START_CYCLE + loop.PRE) * loop.T_REF
    assert edges[loop.START_CYCLE + loop.PRE] - unshifted == pytest.approx(20e-12)
    assert edges[loop.START_CYCLE + loop.PRE - 1] - (unshifted - loop.T_REF) == pytest.approx(0)
    assert np.allclose(np.diff(edges[loop.START_CYCLE + loop.PRE:]), loop.T_REF)


def test_loop_steps_as_the_block_runs():
    """The model's DCO parameters (its anchor at the lock code) come from block runs at
    blocks.T_STEP; the transistor loop must run at the same maximum step, else the step's
    numerical lengthening of the period moves the loop's lock word away from the model's
    (docs/failures/loop-time-step-anchor.md)."""
    import importlib.util
    from pathlib import Path
    from asrota_bench import blocks
    path = Path(__file__).resolve().parents[1] / "benches" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench_step", path)
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    assert loop.T_STEP == blocks.T_STEP
    assert f"tran {loop.T_STEP:.4g} " in loop.deck("* header", 10e-9)


def _loop_bench():
    import importlib.util
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root))                 # the model package before benches/model.py
    if "model" in sys.modules and not hasattr(sys.modules["model"], "__path__"):
        del sys.modules["model"]
    spec = importlib.util.spec_from_file_location("loop_bench_start", root / "benches" / "loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    return loop, root


def test_model_start_matches_a_given_first_error():
    """start_phase_for puts the model's first comparison on the transistors' measured error
    (known answer: the model's own first error at the phase found), for a late and an early
    start in reach, and fails on a start out of reach or missing."""
    loop, root = _loop_bench()
    from model.params import load
    p = load(root / "tests" / "cases" / "blocks_tt_0p70_25c.json")
    writes = loop.model_writes(loop.register_writes(48, 18 << 8))
    from model import loop as ml
    from model.logic_twin import AsrotaLogic
    closed = loop.ENABLE_CYCLE + loop.RUN_AFTER
    n = closed + 3
    for target in (49.5e-12, -40e-12):
        ph = loop.start_phase_for(p, writes, target)
        run = ml.simulate(p, AsrotaLogic(), n, [w for w in writes if w[0] < n],
                          np.random.default_rng(1), ref_phase_s=ph, noise=False)
        e = np.asarray(run.err_s, float)[closed:]
        assert e[np.isfinite(e)][0] == pytest.approx(target, abs=0.05e-12)
    with pytest.raises(SystemExit):
        loop.start_phase_for(p, writes, 1e-9)          # beyond the divider's delay: no start
    with pytest.raises(SystemExit):
        loop.start_phase_for(p, writes, float("nan"))


# ---- the step at the loop's start: take-up on the error averaged over the limit cycle ------

def _ramp_then_cycle(step=20e-12, slew_cycles=20, n=80, offset=0.5e-12, amp=1e-12, p=4):
    """A known answer: the error slews linearly from offset + step to offset over slew_cycles,
    then rides a square limit cycle of period p and amplitude amp about offset."""
    k = np.arange(n, dtype=float)
    e = offset + step * np.clip(1 - k / slew_cycles, 0, None)
    sq = np.where((k.astype(int) // (p // 2)) % 2 == 0, amp, -amp)
    return np.where(k >= slew_cycles, offset + sq, e)


def test_limit_cycle_cycles_known_periods():
    assert lm.limit_cycle_cycles([0, 0, 1, 1] * 8) == 4
    assert lm.limit_cycle_cycles([0, 0, 0, 1, 1, 1] * 6) == 6
    assert lm.limit_cycle_cycles([0, 1] * 8) == 2
    with pytest.raises(MeasureError):
        lm.limit_cycle_cycles([1] * 16)            # no change: not settled
    with pytest.raises(MeasureError):
        lm.limit_cycle_cycles([1] * 8 + [0] * 8)   # one change: not a cycle
    with pytest.raises(MeasureError):
        lm.limit_cycle_cycles([0, 1, 2, 0, 1, 0, 1, 0])
    with pytest.raises(MeasureError):
        lm.limit_cycle_cycles([0, 1, 0])


def test_take_up_known_ramp():
    # 90 % of a 20 ps step taken up at cycle 18 of a 20-cycle linear slew: 72 ns
    e = _ramp_then_cycle()
    t = lm.take_up_ns(e, slice(40, 80), 4, T)
    assert t == pytest.approx(72.0, abs=1.0)
    # twice the slew time, twice the take-up (a factor of 2 is caught)
    e2 = _ramp_then_cycle(slew_cycles=40, n=120)
    assert lm.take_up_ns(e2, slice(80, 120), 4, T) == pytest.approx(144.0, abs=1.5)
    # the 80 % point of the same ramp comes earlier
    assert lm.take_up_ns(e, slice(40, 80), 4, T, fraction=0.8) == pytest.approx(64.0, abs=1.0)


def test_take_up_either_sign_of_step():
    e = _ramp_then_cycle()
    neg = 2 * 0.5e-12 - e                       # the mirror image: a -20 ps step about 0.5 ps
    assert lm.take_up_ns(neg, slice(40, 80), 4, T) == pytest.approx(
        lm.take_up_ns(e, slice(40, 80), 4, T), abs=1e-9)


def test_take_up_averages_the_limit_cycle_out():
    # a limit cycle of +-4 ps riding on the slew: unaveraged its first dip would cross the 10 %
    # level early; averaged over its period the take-up stays the ramp's
    k = np.arange(80, dtype=float)
    ramp = 20e-12 * np.clip(1 - k / 20, 0, None)
    sq = np.where((k.astype(int) // 2) % 2 == 0, 4e-12, -4e-12)
    assert lm.take_up_ns(ramp + sq, slice(40, 80), 4, T) == pytest.approx(72.0, abs=2.0)


def test_take_up_failures():
    e = _ramp_then_cycle()
    with pytest.raises(MeasureError):
        lm.take_up_ns(np.full(80, 1e-12), slice(40, 80), 4, T)      # no step
    bad = e.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        lm.take_up_ns(bad, slice(40, 80), 4, T)                     # a missing error
    held = np.r_[np.full(30, 20e-12), np.tile([1e-12, -1e-12], 5)]
    with pytest.raises(MeasureError):
        lm.take_up_ns(held, slice(30, 40), 16, T)                   # never taken up
    with pytest.raises(MeasureError):
        lm.take_up_ns(e, slice(40, 40), 4, T)                       # no settled span
    with pytest.raises(MeasureError):
        lm.take_up_ns(e, slice(40, 80), 0, T)
    with pytest.raises(MeasureError):
        lm.take_up_ns(e, slice(40, 80), 4, T, fraction=1.0)


def test_preset_word_known_staircase():
    # codes 10 and 11 at 249.8 and 250.2 ps, the dsm unit 0.2 ps: half-unit steps equal
    periods = {10: 249.8e-12, 11: 250.2e-12, 12: 250.6e-12}
    assert lm.preset_word(periods, 0.2e-12, 250.0e-12) == pytest.approx(10.5, abs=1e-9)
    assert lm.preset_word(periods, 0.2e-12, 249.9e-12) == pytest.approx(10.25, abs=1e-9)
    # a dsm unit of 0.3 ps (a staircase): 250.0 ps is 2/3 of the way to the half level
    assert lm.preset_word(periods, 0.3e-12, 250.0e-12) == pytest.approx(10 + 1 / 3, abs=1e-9)
    # above the half level the slope is the rest of the code's step: 0.1 ps a half unit
    assert lm.preset_word(periods, 0.3e-12, 250.15e-12) == pytest.approx(10.75, abs=1e-9)
    # the same in the next pair, and the order of the dict does not matter
    rev = dict(reversed(list(periods.items())))
    assert lm.preset_word(rev, 0.2e-12, 250.4e-12) == pytest.approx(11.5, abs=1e-9)


def test_preset_word_failures():
    with pytest.raises(MeasureError):
        lm.preset_word({10: 249.8e-12, 11: 250.2e-12}, 0.2e-12, 251e-12)   # outside
    with pytest.raises(MeasureError):
        lm.preset_word({10: 249.8e-12, 12: 250.6e-12}, 0.2e-12, 250e-12)   # no neighbours
    with pytest.raises(MeasureError):
        lm.preset_word({10: 250.2e-12, 11: 249.8e-12}, 0.2e-12, 250e-12)   # falling
    with pytest.raises(MeasureError):
        lm.preset_word({10: 249.8e-12}, 0.2e-12, 249.8e-12)
    with pytest.raises(MeasureError):
        lm.preset_word({10: 249.8e-12, 11: 250.2e-12}, 0.0, 250e-12)
    with pytest.raises(MeasureError):
        lm.preset_word({"x": 1}, 0.2e-12, 250e-12)


def test_model_lock_word_known_placement():
    """The model placed at a word (model.dco.at_word) locks there: model_lock_word gives the
    word back, on both halves of a unit; a band whose range misses the locked period fails."""
    loop, root = _loop_bench()
    from model import dco as md
    from model.params import load
    p = load(root / "tests" / "cases" / "blocks_tt_0p70_25c.json")
    for w in (10.31, 10.77, 24.6):
        assert loop.model_lock_word(md.at_word(p, 54, w), 54) == pytest.approx(w, abs=1e-5)
    with pytest.raises(SystemExit):
        loop.model_lock_word(md.at_word(p, 54, 10.3), 0)
