"""Level 3 (latched-start run): the measures of benches/latched_start.py on known inputs (the
common-mode separation, the retry's park and restart cycles, the time to relock), the logic
twin's prediction of the retry, and the deck's latched start against the loop bench's deck.
The transistor run itself is not made here (`make latched-start`)."""
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from asrota_bench import latch_measure as lam
from asrota_bench.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
T = 4e-9


@pytest.fixture(scope="module")
def bench():
    sys.path.insert(0, str(ROOT))          # `model` is the model package for the twin
    spec = importlib.util.spec_from_file_location("latched_start_bench",
                                                  ROOT / "benches" / "latched_start.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _rails(t, seps):
    """Eight ring nodes: stage k's p(k) at 0.1 V plus seps[k](t), p(k + 4) at 0.1 V."""
    p = [np.full_like(t, 0.1) for _ in range(8)]
    for k in range(4):
        p[k] = 0.1 + seps[k](t)
    return p


def test_cm_separation_known_answer_and_window():
    t = np.linspace(0, 10e-9, 1001)
    # stage 2 separates by 30 mV; stage 1 swings by 0.7 V from 6 ns on only
    seps = [lambda t: 0 * t, lambda t: np.where(t >= 6e-9, 0.7, 0.0),
            lambda t: 0.03 + 0 * t, lambda t: -0.01 + 0 * t]
    sep, k = lam.cm_separation(t, _rails(t, seps), 1e-9, 5e-9)
    assert sep == pytest.approx(0.03) and k == 2
    sep, k = lam.cm_separation(t, _rails(t, seps), 1e-9, 8e-9)
    assert sep == pytest.approx(0.7) and k == 1


def test_cm_separation_picks_the_worst_in_both_orders():
    t = np.linspace(0, 1e-9, 11)
    a = [lambda t: 0.02 + 0 * t, lambda t: -0.05 + 0 * t, lambda t: 0 * t, lambda t: 0 * t]
    b = [a[1], a[0], a[2], a[3]]
    assert lam.cm_separation(t, _rails(t, a), 0, 1e-9) == (pytest.approx(0.05), 1)
    assert lam.cm_separation(t, _rails(t, b), 0, 1e-9) == (pytest.approx(0.05), 0)


def test_cm_separation_bad_input_fails():
    t = np.linspace(0, 1e-9, 11)
    good = _rails(t, [lambda t: 0 * t] * 4)
    with pytest.raises(MeasureError):
        lam.cm_separation(t, good[:7], 0, 1e-9)            # a node missing
    bad = [v.copy() for v in good]
    bad[3][4] = np.nan
    with pytest.raises(MeasureError):
        lam.cm_separation(t, bad, 0, 1e-9)                 # garbled sample
    with pytest.raises(MeasureError):
        lam.cm_separation(t, good, 1e-9, 0)                # empty window
    with pytest.raises(MeasureError):
        lam.cm_separation(t, [v[:5] for v in good], 0, 1e-9)   # lengths differ


def _cycles(n=30):
    """The logic's clock edges: falling reference edges, cycle 0 at 11 ns."""
    return 11e-9 + T * np.arange(n)


def _enable(t, t_fall, t_rise, edge=15e-12):
    """The ring's enable: high, falling at t_fall, rising again at t_rise (linear edges)."""
    v = np.full_like(t, VDD)
    v = np.where((t > t_fall) & (t < t_fall + edge), VDD * (1 - (t - t_fall) / edge), v)
    v = np.where((t >= t_fall + edge) & (t <= t_rise), 0.0, v)
    v = np.where((t > t_rise) & (t < t_rise + edge), VDD * (t - t_rise) / edge, v)
    return v


def test_park_and_restart_known_cycles():
    c = _cycles()
    t = np.arange(0, 140e-9, 1e-12)
    # the retry's edge at cycle 20 takes en low 40 ps later; cycle 23's edge raises it
    en = _enable(t, c[20] + 40e-12, c[23] + 40e-12)
    park, restart, t_park, t_restart = lam.park_and_restart(t, en, VDD, c)
    assert (park, restart) == (20, 23)
    assert t_park == pytest.approx(c[20] + 47.5e-12, abs=1e-12)
    assert t_restart == pytest.approx(c[23] + 47.5e-12, abs=1e-12)
    # a restart one cycle later is read one cycle later (not rounded to the nearest edge)
    en = _enable(t, c[20] + 40e-12, c[24] - 40e-12)
    assert lam.park_and_restart(t, en, VDD, c)[:2] == (20, 23)


def test_park_and_restart_reads_from_the_logics_first_edge():
    c = _cycles()
    t = np.arange(0, 140e-9, 1e-12)
    # the bridges' dip in the first picoseconds (seen in the run: 0.27 V at 8 ps) is not a park
    en = _enable(t, c[20] + 40e-12, c[23] + 40e-12)
    en = np.where(t < 12e-12, VDD * (1 - 0.6 * np.sin(np.pi * t / 12e-12)), en)
    assert lam.edges(t, en, VDD / 2, False)[0] < 12e-12
    assert lam.park_and_restart(t, en, VDD, c)[:2] == (20, 23)


def test_park_and_restart_fails_without_a_retry():
    c = _cycles()
    t = np.arange(0, 140e-9, 1e-12)
    with pytest.raises(MeasureError):                     # never parked
        lam.park_and_restart(t, np.full_like(t, VDD), VDD, c)
    with pytest.raises(MeasureError):                     # parked for good
        lam.park_and_restart(t, _enable(t, c[20], 1.0), VDD, c)
    with pytest.raises(MeasureError):                     # low at the start: not latched
        lam.park_and_restart(t, VDD - _enable(t, c[20], c[23]), VDD, c)
    with pytest.raises(MeasureError):                     # low at cycle 0: not latched
        lam.park_and_restart(t, _enable(t, 5e-9, c[3]), VDD, c)
    with pytest.raises(MeasureError):                     # cycle 0 after the run's end
        lam.park_and_restart(t, _enable(t, c[20], c[23]), VDD, c + 1.0)
    en = _enable(t, c[20], c[23])
    en[100] = np.nan
    with pytest.raises(MeasureError):                     # garbled
        lam.park_and_restart(t, en, VDD, c)
    with pytest.raises(MeasureError):                     # cycle edges out of order
        lam.park_and_restart(t, _enable(t, c[20], c[23]), VDD, c[::-1])


def test_relock_known_answer_and_bad_input():
    assert lam.relock_s(100e-9, 234e-9) == pytest.approx(134e-9)
    with pytest.raises(MeasureError):
        lam.relock_s(100e-9, None)
    with pytest.raises(MeasureError):
        lam.relock_s(100e-9, 90e-9)                       # before the restart
    with pytest.raises(MeasureError):
        lam.relock_s(np.nan, 90e-9)


def test_twin_predicts_the_retry_of_a_dead_preset_start(bench):
    # the loop bench's writes: en_dco at cycle 5 (its docstring), the lock window of 10
    # cycles armed from the close's third edge (cycle 10): no feedback edge on 10 edges, the
    # retry at 19's successor edge 20, the restart three edges later
    writes = bench.lb.model_writes(bench.lb.register_writes(54, 13 << 8))
    assert bench.predicted_restart(writes) == (5, 20, 23)
    # with SEARCH.R = 0 (a write of 0 to SEARCH) there is no retry: it fails
    no_retry = sorted(writes + [(6, 0xB, 0x0000)])
    with pytest.raises(MeasureError):
        bench.predicted_restart(no_retry)


def test_latched_deck_and_the_loop_deck(bench):
    lb = bench.lb
    plain = lb.deck("* header", 40e-9, 12e-12)
    # the defaults give the loop bench's deck
    assert plain == lb.deck("* header", 40e-9, 12e-12, start_cycle=lb.START_CYCLE,
                            stop_after_lock=None, latched_start=None)
    ls = {"ic": bench.latched_ic(), "hold_until": 37e-9, "probes": bench.PROBES}
    d = lb.deck("* header", 40e-9, 12e-12, latched_start=ls)
    assert "Vdd vdd 0 PWL(0 0 1n {vdd})" in plain and "Vdd vdd 0 {vdd}\n" in d
    # the ring's enable: the logic's en_dco ORed with the hold, through the same dac_bridge
    aout = [ln for ln in d.splitlines() if ln.startswith("Aout ")][0]
    ins = re.findall(r"\[([^\]]*)\]", aout)[0].split()
    assert ins[0] == "d_en_ring" and ins[1:] == [f"d_{n}" for n in lb.DOUT[1:]]
    assert "Aen_or [d_en_dco d_hold] d_en_ring or_hold" in d
    assert "Vhold s_hold 0 PWL(0 {vdd} 3.7e-08 {vdd} 3.703e-08 0)" in d
    # the common-mode state: even nodes low, odd high, the enable node high
    ic = " ".join(ln for ln in d.splitlines() if ln.startswith(".ic "))
    assert "v(xcore.p0)=0" in ic and "v(xcore.p4)=0" in ic and "v(xcore.p1)={vdd}" in ic
    assert "v(en_dco)={vdd}" in ic and "v(en)=" not in ic.replace("v(en_dco)", "")
    assert "v(xcore.p0)" in [ln for ln in d.splitlines() if ln.startswith("wrdata")][0]
    # the rest of the deck is the loop bench's, line for line
    extra = {ln for ln in d.splitlines()} - {ln for ln in plain.splitlines()}
    assert all(ln.startswith((".ic ", "Vhold", "Ahold", "Aen_or", ".model or_hold", "Aout",
                              "Vdd", "save", "wrdata")) for ln in extra), extra


def test_loop_bench_starts_the_dco_as_the_block_runs(bench, monkeypatch, tmp_path):
    """settled_start: the supply at vdd from t = 0, the ring and the phase bus parked by .ic as
    the block runs park them, and every switch node at its settled level at the preset's codes
    (blocks.switch_node_ic); the rest of the deck is the default one.  The bench's own run
    passes the preset's band and the fine word's whole units."""
    from asrota_bench import blocks, spice
    lb = bench.lb
    plain = lb.deck("* header", 40e-9, 12e-12)
    d = lb.deck("* header", 40e-9, 12e-12, settled_start=(51, 15))
    assert "Vdd vdd 0 PWL(0 0 1n {vdd})" in plain and "Vdd vdd 0 {vdd}\n" in d
    ics = [ln for ln in d.splitlines() if ln.startswith(".ic ")]
    assert not [ln for ln in plain.splitlines() if ln.startswith(".ic ")]
    assert ".ic v(xcore.p0)=0 v(xcore.p1)=0 v(xcore.p2)=0 v(xcore.p3)=0 v(xcore.p4)={vdd}" in ics[0]
    assert ics[1].startswith(".ic v(q0)={vdd}") and "v(q4)=0" in ics[1]
    assert ics[2] == blocks.switch_node_ic(51, 15, 0)
    # another code gives other levels: the deck takes the code it is given
    other = lb.deck("* header", 40e-9, 12e-12, settled_start=(52, 15))
    assert [ln for ln in other.splitlines() if ln.startswith(".ic ")][2] != ics[2]
    extra = set(d.splitlines()) - set(plain.splitlines())
    assert all(ln.startswith((".ic ", "Vdd")) for ln in extra), extra
    # the bench's run: the deck it hands to ngspice carries the preset's codes
    seen = {}

    class Stop(Exception):
        pass

    def fake_run(deck, folder, name="deck", **kw):
        seen["deck"] = deck
        raise Stop
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(lb, "COSIM", tmp_path / "cosim.so")
    (tmp_path / "cosim.so").write_text("")
    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(Stop):
        lb.transistor_loop(51, (15 << 8) + 0x47, 12e-12)
    assert blocks.switch_node_ic(51, 15, 0) in seen["deck"].splitlines()


def test_reference_shift_from_a_later_cycle(bench):
    lb = bench.lb
    e0 = lb.ref_edges(120e-9, 0.0, 24)
    e1 = lb.ref_edges(120e-9, 90e-12, 24)
    k = np.arange(e0.size) - lb.PRE
    assert np.allclose(e1[k < 24], e0[k < 24]) and np.allclose(e1[k >= 24] - e0[k >= 24], 90e-12)
    assert np.allclose(lb.ref_edges(200e-9, 0.0), lb.ref_edges(200e-9, 0.0, lb.START_CYCLE))
