"""Level 5 (model): the loop stepped one reference cycle at a time, on known open-loop
answers (start error, drift, step, divider restart), noise injection against its spectrum,
a closed loop around the stand-in logic, and bad input."""
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import dco, figures, loop, noise, params  # noqa: E402
from test_model_standin import StandinLogic  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


def approx(value, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any
    two values in seconds."""
    return pytest.approx(value, rel=rel, abs=abs)
OPEN = 0x7          # CTRL: enable, open loop, presets (the codes hold)


@pytest.fixture
def p():
    return params.load(CASES / "params_tt.json")


def open_writes(band=47, word=0x1000):
    return [(0, 0x4, band), (1, 0x5, word), (2, 0x0, OPEN)]


class Scripted:
    """Fixed codes; en_dco and div_rstb from a per-cycle script (cycle -> (en, rstb))."""

    def __init__(self, script, band=47, fine=16):
        self.script, self.band, self.fine = script, band, fine

    def reset(self):
        self.k = 0
        self.state = (0, 0)

    def write(self, addr, data):
        pass

    def clock(self, up, fb=1):
        self.state = self.script.get(self.k, self.state)
        self.k += 1
        en, rstb = self.state
        return SimpleNamespace(en_dco=en, div_rstb=rstb, band=self.band, fine=self.fine, dsm=0,
                               fc=5, locked=0, lol=0, ovf=0, word=self.fine * 256)


def test_open_loop_start_error_and_drift(p):
    tr = loop.simulate(p, StandinLogic(), 40, open_writes(), None, noise=False,
                       ref_phase_s=0.5e-9)
    t = dco.period_s(p, 47, 16)
    k_en = int(np.nonzero(tr.en_dco)[0][0])
    # first feedback edge: 7.5 periods + div delay + ref phase after the falling edge that
    # started the ring, compared at the next rising edge, T_ref/2 later
    first = k_en + 1
    assert np.isnan(tr.err_s[k_en])
    assert tr.err_s[first] == approx(7.5 * t + p.div_delay_s + 0.5e-9 - 2e-9, abs=1e-16)
    # then every cycle adds 16 T - T_ref (slower ring: later feedback, positive)
    d = np.diff(tr.err_s[first:])
    assert np.allclose(d, 16 * t - 4e-9, atol=1e-17)
    assert 16 * t - 4e-9 < 0


def test_slow_ring_drifts_late_and_reads_up(p):
    tr = loop.simulate(p, StandinLogic(), 30, open_writes(band=48), None, noise=False)
    d = np.diff(tr.err_s[-10:])
    assert np.all(d > 0)                          # longer period: feedback later each cycle
    assert np.all(tr.up[-10:][tr.err_s[-10:] > p.det_offset_s + 1e-12] == 1)


def test_reference_step_moves_the_error_by_minus_the_step(p):
    base = loop.simulate(p, StandinLogic(), 40, open_writes(), None, noise=False)
    step = loop.simulate(p, StandinLogic(), 40, open_writes(), None, noise=False,
                         ref_step=(30, 20e-12))
    delta = step.err_s - base.err_s
    assert np.allclose(delta[:30][np.isfinite(delta[:30])], 0, atol=1e-18)
    assert np.allclose(delta[30:], -20e-12, atol=1e-17)   # reference later: feedback early


def test_divider_restart_counts_from_the_release(p):
    script = {0: (0, 1), 1: (1, 1), 20: (1, 0), 21: (1, 1)}
    tr = loop.simulate(p, Scripted(script), 30, (), None, noise=False, record_edges=True)
    assert np.isnan(tr.err_s[21])                          # divider in reset: no feedback
    assert tr.up[21] == 1                                  # fb low reads late
    t_f21 = tr.t_ref_s[21] + 2e-9
    after = tr.edges_s[tr.edges_s > t_f21]
    assert tr.err_s[22] == approx(after[7] + p.div_delay_s - tr.t_ref_s[22], abs=1e-16)


def test_closed_loop_locks_at_the_detector_offset(p):
    band, units = dco.lock_code(p)
    w = [(0, 0x4, band), (1, 0x5, int(units * 256) - 3 * 256), (2, 0x0, 0x5)]
    tr = loop.simulate(p, StandinLogic(), 1500, w, np.random.default_rng(1))
    e = tr.err_s[500:]
    assert np.all(np.isfinite(e)) and np.all(np.abs(e) < 20e-12)
    assert abs(np.mean(e) - p.det_offset_s) < 1.5e-12
    assert tr.flag_cycle() is not None and tr.locked[-1] == 1
    assert np.mean(tr.word_units[500:]) == approx(units, abs=0.5)


def test_period_offset_moves_the_lock_point(p):
    band, units = dco.lock_code(p)
    w = [(0, 0x4, band), (1, 0x5, int(units * 256)), (2, 0x0, 0x5)]
    tr = loop.simulate(p, StandinLogic(), 1500, w, None, noise=False,
                       period_offset_s=2 * p.dt_fine_s)
    # a ring 2 units slower needs 2 units fewer
    assert np.mean(tr.word_units[500:]) == approx(units - 2, abs=0.3)


def test_white_period_jitter_has_its_spectrum(p):
    """Open loop, white DCO noise alone: S_x = sigma_T^2 / (2 pi^2 f^2 T0) (model.noise);
    the integral over 1 to 10 MHz of the run's TIE spectrum matches it (half or twice
    sigma_T^2 would not)."""
    n = 2 ** 13
    tr = loop.simulate(p, StandinLogic(), n, open_writes(), np.random.default_rng(4),
                       noise=["dco_white"], record_edges=True)
    x = figures.tie_s(tr.edges_s[tr.edges_s > tr.t_ref_s[8]], p.t_out_s)
    f, s = noise.psd(x, p.f0_hz, 2 ** 15)
    got = noise.integrate(f, s, 1e6, 10e6)
    want = p.dco_sigma_period_s ** 2 / (2 * math.pi ** 2 * p.t_out_s) * (1 / 1e6 - 1 / 10e6)
    assert got == approx(want, rel=0.15)


def test_flicker_noise_has_its_spectrum(p):
    n = 2 ** 14
    tr = loop.simulate(p, StandinLogic(), n, open_writes(), np.random.default_rng(6),
                       noise=["dco_flicker"], record_edges=True)
    x = figures.tie_s(tr.edges_s[tr.edges_s > tr.t_ref_s[8]], p.t_out_s)
    f, s = noise.psd(x, p.f0_hz, 2 ** 16)
    fl = noise.log_grid(0.5e6, 5e6)
    want = noise.integrate(fl, noise.dco_sx(p, fl, white=False), 0.5e6, 5e6)
    assert noise.integrate(f, s, 0.5e6, 5e6) == approx(want, rel=0.25)


def test_sources_draw_independently(p):
    a = loop.simulate(p, StandinLogic(), 200, open_writes(), np.random.default_rng(9),
                      noise=["ref"])
    b = loop.simulate(p, StandinLogic(), 200, open_writes(), np.random.default_rng(9))
    assert np.array_equal(a.t_ref_s, b.t_ref_s)
    assert np.std(a.t_ref_s - np.arange(200) * 4e-9) == approx(p.ref_jitter_s, rel=0.15)


def test_bad_input_fails(p):
    lg = StandinLogic()
    with pytest.raises(ValueError, match="rng"):
        loop.simulate(p, lg, 10, open_writes(), None)                 # noise on, no generator
    with pytest.raises(ValueError, match="unknown noise"):
        loop.simulate(p, lg, 10, open_writes(), np.random.default_rng(1), noise=["dco"])
    with pytest.raises(ValueError, match="two writes"):
        loop.simulate(p, lg, 10, [(1, 0, 1), (1, 4, 3)], None, noise=False)
    with pytest.raises(ValueError):
        loop.simulate(p, lg, 10, [(1, 0)], None, noise=False)
    with pytest.raises(ValueError):
        loop.simulate(p, lg, 10, [(12, 0, 1)], None, noise=False)
    with pytest.raises(ValueError):
        loop.simulate(p, lg, 10, (), None, noise=False, ref_phase_s=-1e-9)
    with pytest.raises(ValueError):
        loop.simulate(p, lg, 0, (), None, noise=False)

    class Wide(Scripted):
        def clock(self, up, fb=1):
            o = super().clock(up, fb)
            o.fine = 40
            return o
    with pytest.raises(ValueError, match="fine"):
        loop.simulate(p, Wide({0: (1, 1)}), 5, (), None, noise=False)

    class Missing(Scripted):
        def clock(self, up, fb=1):
            return SimpleNamespace(en_dco=1, div_rstb=1)
    with pytest.raises(TypeError, match="band"):
        loop.simulate(p, Missing({}), 5, (), None, noise=False)


def test_reference_phase_moves_the_first_start_only(p):
    script = {0: (0, 1), 1: (1, 1), 10: (0, 0), 11: (0, 1), 12: (1, 1)}
    a = loop.simulate(p, Scripted(script), 20, (), None, noise=False)
    b = loop.simulate(p, Scripted(script), 20, (), None, noise=False, ref_phase_s=0.3e-9)
    assert b.err_s[2] - a.err_s[2] == approx(0.3e-9, rel=1e-9)
    assert b.err_s[13] == approx(a.err_s[13], rel=1e-9)          # the restart: no phase
    t = dco.period_s(p, 47, 16)
    assert a.err_s[13] == approx(7.5 * t + p.div_delay_s - 2e-9, rel=1e-9)


def test_plant_stepped_by_hand_is_simulate(p):
    band, units = dco.lock_code(p)
    w = {0: (0x4, band), 1: (0x5, int(units * 256)), 2: (0x0, 0x5)}
    ref = loop.simulate(p, StandinLogic(), 300, [(k, a, d) for k, (a, d) in w.items()],
                        np.random.default_rng(3), ref_step=(200, 20e-12))
    plant = loop.Plant(p, 300, np.random.default_rng(3), ref_step=(200, 20e-12))
    lg = StandinLogic()
    for k in range(300):
        up = plant.detect()
        if k in w:
            lg.write(*w[k])
        plant.apply(lg.clock(up, plant.fb_edges))
    tr = plant.trace()
    assert np.array_equal(tr.up, ref.up) and np.array_equal(tr.word_units, ref.word_units)
    assert np.allclose(tr.err_s, ref.err_s, equal_nan=True, rtol=0, atol=0)
    with pytest.raises(RuntimeError):
        plant.detect()                      # made for 300 cycles
    fresh = loop.Plant(p, 10, None, noise=False)
    with pytest.raises(RuntimeError):
        fresh.apply(lg.clock(0, 0))          # apply before detect
