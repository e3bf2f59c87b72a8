"""Level 2 (measurement code): edges, periods, time-interval error, phases, band table and
phase spacing, on signals with known answers."""
import numpy as np
import pytest

from asrota_bench import measure as m
from asrota_bench import spice


def square(freq, t_end, vdd=0.7, duty=0.5, delay=0.0, tr=10e-12, step=0.5e-12):
    """A trapezoid clock with linear edges: rising edge centred at delay + k/freq."""
    t = np.arange(0.0, t_end, step)
    period = 1.0 / freq
    ph = ((t - delay) % period) / period
    v = np.zeros_like(t)
    r = tr * freq
    rise = ph < r / 2
    v[rise] = vdd * (0.5 + ph[rise] / r)
    high = (ph >= r / 2) & (ph < duty - r / 2)
    v[high] = vdd
    fall = (ph >= duty - r / 2) & (ph < duty + r / 2)
    v[fall] = vdd * (0.5 - (ph[fall] - duty) / r)
    late = ph >= 1 - r / 2
    v[late] = vdd * (0.5 - (1 - ph[late]) / r)
    return t, v


def test_edges_rising_and_falling_known_times():
    t, v = square(4e9, 2e-9, delay=30e-12)
    r = m.edges(t, v, 0.35, rising=True)
    f = m.edges(t, v, 0.35, rising=False)
    assert np.allclose(r[:4], 30e-12 + np.arange(4) * 250e-12, atol=0.05e-12)
    assert np.allclose(f[:4], 30e-12 + 125e-12 + np.arange(4) * 250e-12, atol=0.05e-12)


def test_frequency_catches_factor_of_two():
    t, v = square(4e9, 3e-9)
    f = m.frequency(t, v, 0.7)
    assert abs(f - 4e9) < 1e6
    t2, v2 = square(2e9, 6e-9)
    assert abs(m.frequency(t2, v2, 0.7) - 2e9) < 1e6


def test_tie_of_ideal_clock_is_zero_and_a_step_is_seen_with_its_sign():
    e = np.arange(64) * 250e-12 + 7e-12
    assert m.tie_pp(e, 250e-12) < 1e-18
    e2 = e.copy()
    e2[32:] += 2e-12   # a 2 ps phase step half way
    err = m.tie(e2, 250e-12)
    assert abs(m.tie_pp(e2, 250e-12) - 2e-12) < 1e-15
    assert err[40] > 0 > err[10]     # later edges are late against the fitted clock


def test_tie_against_wrong_period_grows_and_missing_edge_fails():
    e = np.arange(64) * 250e-12
    assert m.tie_pp(e, 250.1e-12) > 5e-12
    with pytest.raises(m.MeasureError):
        m.tie(np.delete(e, 10), 250e-12)


def test_phases_duty():
    t, v = square(1e9, 10e-9, duty=0.4)
    highs, lows = m.phases(t, v, 0.7)
    assert np.allclose(highs[:, 1], 400e-12, atol=0.1e-12)
    assert np.allclose(lows[:, 1], 600e-12, atol=0.1e-12)


def test_band_overlap_and_gap_in_both_orders():
    bands = [(3.0, 3.5), (3.4, 3.9), (3.85, 4.3)]
    # overlaps: 0.1 of the wider 0.5 -> 20 %; 0.05 of the wider 0.5 -> 10 %
    assert abs(m.band_overlap_pct(bands) - 10.0) < 1e-9
    rev = [(b, a) for a, b in reversed(bands)]
    assert abs(m.band_overlap_pct(rev) - 10.0) < 1e-9
    gap = [(3.0, 3.5), (3.6, 4.0)]
    assert m.band_overlap_pct(gap) < 0


def test_gapfree_range_and_target_outside():
    bands = [(3.0, 3.5), (3.4, 3.9), (4.0, 4.5)]
    assert m.gapfree_range(bands, 3.7) == (3.0, 3.9)
    assert m.gapfree_range(list(reversed(bands)), 4.2) == (4.0, 4.5)
    with pytest.raises(m.MeasureError):
        m.gapfree_range(bands, 3.95)


def test_phase_spacing_error_picks_worst_either_order():
    T = 250e-12
    base = [np.arange(10) * T + k * T / 8 for k in range(8)]
    worst, means = m.phase_spacing_error(base, T)
    assert worst < 1e-18 and np.allclose(means, T / 8)
    a = [x.copy() for x in base]
    a[3] += 3e-12      # p3 late: p2->p3 spacing +3 ps, p3->p4 -3 ps
    a[6] -= 1e-12
    w, _ = m.phase_spacing_error(a, T)
    assert abs(w - 3e-12) < 1e-15
    b = [x.copy() for x in base]
    b[6] += 3e-12
    b[3] -= 1e-12
    assert abs(m.phase_spacing_error(b, T)[0] - 3e-12) < 1e-15


def test_garbled_inputs_fail():
    with pytest.raises(m.MeasureError):
        m.edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(m.MeasureError):
        m.edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(m.MeasureError):
        m.edges([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(m.MeasureError):
        m.frequency(np.arange(10.0), np.zeros(10), 0.7)


def test_wrdata_reader_rejects_missing_and_garbled(tmp_path):
    good = tmp_path / "ok.txt"
    good.write_text("0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    d = spice.read_wrdata(good, ["a"])
    assert d["a"][2] == pytest.approx(0.3)
    with pytest.raises(spice.SimError):
        spice.read_wrdata(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1\n1e-12 zz\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(bad, ["a"])
    with pytest.raises(spice.SimError):
        spice.read_wrdata(good, ["a", "b"])


def test_meas_reader_fails_on_missing_measure(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("tper                =   2.50000e-10 targ= 1 trig= 0\n")
    assert spice.read_meas(log, ["tper"])["tper"] == pytest.approx(2.5e-10)
    with pytest.raises(spice.SimError):
        spice.read_meas(log, ["tdel"])


def test_mismatch_rewrite_touches_every_transistor_once():
    text = "Nn1 a b c d nmos_rvt l=20n nfin=1\n* Nfoo comment\nC1 a 0 1f\nNp2 a b c d pmos_rvt l=20n nfin=2\n"
    out = spice.with_mismatch(text)
    assert out.count("delvtrand") == 2
    assert spice.with_mismatch(out).count("delvtrand") == 2


# ---- the runner's cost reading (spice.run_cost) ----
RUSAGE = """Total iterations = 20131
Transient iterations = 20128
Transient timepoints = 10065
Accepted timepoints = 10065
Rejected timepoints = 7
Total analysis time (seconds) = 0.0535224
"""


def test_run_cost_reads_rusage():
    from asrota_bench import spice
    c = spice.run_cost(RUSAGE)
    assert c == {"points": 10065, "iterations": 20128, "rejected": 7, "cpu_s": 0.0535224}
    assert spice.run_cost("no rusage here\n") is None


def test_run_cost_partial_fails():
    import pytest
    from asrota_bench import spice
    with pytest.raises(spice.SimError):
        spice.run_cost(RUSAGE.replace("Transient timepoints = 10065\n", ""))


# ---- the runner's CPU record (spice.cpu_record, read_cpu_record, run) ----

def test_cpu_record_known_answer_and_garbled(tmp_path):
    import json
    from types import SimpleNamespace

    import pytest
    from asrota_bench import spice
    rec = spice.cpu_record("deck", SimpleNamespace(ru_utime=1.5, ru_stime=0.25), 100.0, 103.0,
                           spice.run_cost(RUSAGE))
    assert rec["cpu_s"] == 1.75 and rec["user_s"] == 1.5 and rec["sys_s"] == 0.25
    assert (rec["points"], rec["iterations"], rec["rejected"]) == (10065, 20128, 7)
    assert rec["analysis_s"] == 0.0535224        # ngspice's clock kept beside, not as CPU
    path = tmp_path / "deck.cpu.json"
    spice.write_cpu_record(path, rec)
    assert spice.read_cpu_record(path) == rec
    noise_run = spice.cpu_record("nz", SimpleNamespace(ru_utime=0.5, ru_stime=0.0), 1.0, 2.0, None)
    assert noise_run["points"] == 0 and noise_run["cpu_s"] == 0.5
    for bad in ("", "[1, 2]", json.dumps({**rec, "cpu_s": 3.5}), json.dumps({**rec, "end_unix": 50.0}),
                json.dumps({**rec, "iterations": -1}), json.dumps({**rec, "extra": 1})):
        path.write_text(bad)
        with pytest.raises(spice.SimError):
            spice.read_cpu_record(path)
    with pytest.raises(spice.SimError):
        spice.read_cpu_record(tmp_path / "absent.cpu.json")


def test_run_writes_the_childs_cpu(tmp_path):
    """A real ngspice run: its record holds the child's CPU (user plus system, at most its wall
    time, one thread) and the time points and iterations of its rusage lines."""
    import os
    import shutil

    import pytest
    from asrota_bench import spice
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the runner test needs ngspice and PDK_ROOT")
    deck = ("* rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 200n\n"
            ".control\nrun\nwrdata out.txt v(b)\nquit\n.endc\n.end\n")
    log = spice.run(deck, tmp_path / "rc", needs=["out.txt"])
    rec = spice.read_cpu_record(log.with_name("deck" + spice.CPU_SUFFIX))
    cost = spice.run_cost(log.read_text())
    assert rec["points"] == cost["points"] > 20000 and rec["iterations"] == cost["iterations"]
    assert 0 < rec["cpu_s"] <= rec["end_unix"] - rec["start_unix"] + 0.05
    assert spice.COSTS[-1]["cpu_os_s"] == rec["cpu_s"]
