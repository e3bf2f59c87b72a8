"""Level 3 (power measurement): average supply power from a supply source's current, the
whole-period window checks and the run-cost reader, on inputs with known answers."""
import numpy as np
import pytest

from asrota_bench import power_measure as pm
from asrota_bench.measure import MeasureError

VDD = 0.7
T = 750e-12          # a 1.33 GHz clock


def pulse_train(n_periods, q=20e-15, i_dc=10e-6, width=100e-12, rng=None):
    """A supply source's current as ngspice gives it (negative while it delivers): a steady
    i_dc plus, in every period T, a triangular pulse carrying charge q, sampled on an
    uneven time grid that holds every corner of the pulses.  Known average: i_dc + q / T."""
    rng = rng or np.random.default_rng(1)
    corners = []
    for k in range(n_periods):
        a = k * T + 200e-12
        corners += [a, a + width / 2, a + width]
    fill = np.sort(rng.uniform(0, n_periods * T, 40 * n_periods))
    t = np.unique(np.concatenate(([0.0, n_periods * T], corners, fill)))
    peak = 2 * q / width
    i = np.full_like(t, i_dc)
    for k in range(n_periods):
        a = k * T + 200e-12
        x = t - a
        up = (x >= 0) & (x <= width / 2)
        down = (x > width / 2) & (x <= width)
        i[up] += peak * x[up] / (width / 2)
        i[down] += peak * (width - x[down]) / (width / 2)
    return t, -i


def test_supply_power_known_answer_and_sign():
    t, i = pulse_train(8)
    expected = VDD * (10e-6 + 20e-15 / T)           # 25.67 uW
    p = pm.supply_power(t, i, VDD, 0.0, 8 * T)
    assert p == pytest.approx(expected, rel=1e-9)
    assert p > 0                                   # a delivering supply gives positive power
    # the opposite current (a source taking power) gives the opposite sign
    assert pm.supply_power(t, -i, VDD, 0.0, 8 * T) == pytest.approx(-expected, rel=1e-9)
    # a factor of 2 in the charge or in vdd shows
    t2, i2 = pulse_train(8, q=40e-15)
    assert pm.supply_power(t2, i2, VDD, 0.0, 8 * T) == pytest.approx(
        VDD * (10e-6 + 40e-15 / T), rel=1e-9)
    assert pm.supply_power(t, i, 2 * VDD, 0.0, 8 * T) == pytest.approx(2 * expected, rel=1e-9)


def test_window_inside_whole_periods_ends_interpolated():
    t, i = pulse_train(10)
    expected = VDD * (10e-6 + 20e-15 / T)
    # any whole number of periods from any start (ends between time points) gives the same
    for t0 in (0.37 * T, 1.0 * T, 2.91 * T):
        assert pm.supply_power(t, i, VDD, t0, t0 + 6 * T) == pytest.approx(expected, rel=1e-9)


def test_window_not_whole_periods_is_caught():
    t, i = pulse_train(10)
    expected = VDD * (10e-6 + 20e-15 / T)
    # 6.5 periods, starting where half a period holds the whole pulse: the average is wrong...
    p = pm.supply_power(t, i, VDD, 0.0, 6.5 * T)
    assert abs(p / expected - 1) > 0.02
    # ...and the whole-period check refuses that window
    edges = np.arange(12) * T + 50e-12
    with pytest.raises(MeasureError):
        pm.whole_periods(edges, 0.2 * T, 6.7 * T, tol=0.05)
    assert pm.whole_periods(edges, 0.2 * T, 6.2 * T + 0.01 * T, tol=0.05) == 6
    assert pm.cycles(edges, 0.2 * T, 6.7 * T) == pytest.approx(6.5)


def test_cycles_follows_uneven_edges():
    edges = np.array([0.0, 1.0, 3.0, 4.0])
    assert pm.cycles(edges, 0.5, 2.0) == pytest.approx(1.0)      # 0.5 of the first, 0.5 of the second
    assert pm.cycles(edges, 1.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):                           # edges don't cover the window
        pm.cycles(edges, 0.5, 4.5)
    with pytest.raises(MeasureError):
        pm.cycles(edges[::-1], 0.5, 2.0)
    with pytest.raises(MeasureError):                           # no period inside
        pm.whole_periods(edges, 0.5, 0.52)


def test_reference_window():
    ref = np.arange(20) * 4e-9 + 1.02e-9
    t0, t1 = pm.window(ref, 11e-9, 6)
    assert t0 == pytest.approx(13.02e-9) and t1 == pytest.approx(37.02e-9)
    with pytest.raises(MeasureError):
        pm.window(ref, 11e-9, 30)
    with pytest.raises(MeasureError):
        pm.window(ref, 11e-9, 0)


def test_split_powers_sees_a_start_that_has_not_settled():
    t, i = pulse_train(8)
    settled = pm.split_powers(t, i, VDD, 0.0, 8 * T, 2)
    assert np.ptp(settled) / settled.mean() < 1e-9
    drift = i * (1 + t / t[-1])                   # the current still growing
    h = pm.split_powers(t, drift, VDD, 0.0, 8 * T, 2)
    assert h[1] > h[0] * 1.2


def test_missing_or_bad_input_fails():
    t, i = pulse_train(4)
    with pytest.raises(MeasureError):
        pm.supply_power(t, i, VDD, 0.0, 5 * T)           # past the end of the data
    with pytest.raises(MeasureError):
        pm.supply_power(t, i, VDD, -1e-12, 2 * T)        # before its start
    with pytest.raises(MeasureError):
        pm.supply_power(t, i, VDD, 2 * T, T)             # reversed
    with pytest.raises(MeasureError):
        pm.supply_power(t, i[:-1], VDD, 0.0, 2 * T)      # ragged
    with pytest.raises(MeasureError):
        pm.supply_power(np.array([]), np.array([]), VDD, 0.0, T)
    bad = i.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        pm.supply_power(t, bad, VDD, 0.0, 2 * T)
    with pytest.raises(MeasureError):
        pm.supply_power(t, i, 0.0, 0.0, 2 * T)           # no supply value
    with pytest.raises(MeasureError):
        pm.supply_power(t, i, VDD, 0.0, t[1] * 0.5)      # no time point inside
    with pytest.raises(MeasureError):
        pm.cycles(np.array([1e-9]), 0.0, 1e-9)


RUSAGE_LOG = """No. of Data Rows : 16571
Total elapsed time (seconds) = 412.5 
Total iterations = 40211
Transient iterations = 40208
Transient timepoints = 16571
Accepted timepoints = 16571
Rejected timepoints = 3
Total analysis time (seconds) = 401.2
"""


def test_read_rusage(tmp_path):
    log = tmp_path / "power.log"
    log.write_text(RUSAGE_LOG)
    r = pm.read_rusage(log)
    assert r == {"elapsed_s": 412.5, "analysis_s": 401.2, "points": 16571.0,
                 "rejected": 3.0, "iterations": 40208.0}
    with pytest.raises(MeasureError):
        pm.read_rusage(tmp_path / "missing.log")
    log.write_text(RUSAGE_LOG.replace("Accepted timepoints = 16571\n", ""))
    with pytest.raises(MeasureError):
        pm.read_rusage(log)
    log.write_text(RUSAGE_LOG.replace("= 401.2", "= 4o1.2"))
    with pytest.raises(MeasureError):
        pm.read_rusage(log)


def test_source_power_of_a_clock_source_into_rc():
    """A 0-to-V square source charging C through R: it gives C V^2 (1 - exp(-T_high / RC))
    a period, taken only while it is high (it gives nothing while at 0 V)."""
    v0, r, c, period = 0.7, 50e3, 2e-15, 4e-9     # tau 100 ps
    tau, t_high = r * c, period / 2
    t = np.linspace(0, 5 * period, 200001)
    ph = np.mod(t, period)
    high = ph < t_high
    v = np.where(high, v0, 0.0)
    # capacitor voltage at the start of each high phase is 0 (fully discharged: tau << T)
    since = np.where(high, ph, ph - t_high)     # time since the last edge
    i_into_c = np.where(high, 1.0, -1.0) * v0 / r * np.exp(-since / tau)
    i_src = -i_into_c                           # ngspice's sign: negative while delivering
    expected = c * v0 ** 2 * (1 - np.exp(-t_high / tau)) / period
    p = pm.source_power(t, v, i_src, period, 4 * period)
    assert p == pytest.approx(expected, rel=2e-3)
    # the supply formula with a constant v0 would see the charge in and out cancel
    assert abs(pm.supply_power(t, i_src, v0, period, 4 * period)) < 0.05 * expected
    with pytest.raises(MeasureError):
        pm.source_power(t, v[:-1], i_src, period, 4 * period)


def test_standby_powers_known_answer_by_block():
    """Two blocks: a steady leakage of 2 uA and a block that draws 20 fC every reference-like
    period T on top of 10 uA.  Known powers, by block, and their sum."""
    t, i_b = pulse_train(8)
    i_a = np.full_like(t, -2e-6)
    powers, (worst, spread) = pm.standby_powers(t, {"a": i_a, "b": i_b}, VDD, 0.0, 8 * T, 1.0)
    assert powers["a"] == pytest.approx(VDD * 2e-6, rel=1e-9)
    assert powers["b"] == pytest.approx(VDD * (10e-6 + 20e-15 / T), rel=1e-9)
    assert spread < 1e-6
    # the blocks' names keep their own currents (swapped in, swapped out)
    p2, _ = pm.standby_powers(t, {"a": i_b, "b": i_a}, VDD, 0.0, 8 * T, 1.0)
    assert p2["a"] == pytest.approx(powers["b"]) and p2["b"] == pytest.approx(powers["a"])


def test_standby_powers_refuses_a_drift_or_no_power():
    t, i_b = pulse_train(8)
    drift = np.full_like(t, -2e-6) * (1 + 2 * t / t[-1])    # leakage still growing: not settled
    with pytest.raises(MeasureError):
        pm.standby_powers(t, {"a": drift, "b": i_b}, VDD, 0.0, 8 * T, 1.0)
    # the same drift in a block far below the sum passes only under a looser bound
    pm.standby_powers(t, {"a": drift * 1e-3, "b": i_b}, VDD, 0.0, 8 * T, 1.0)
    with pytest.raises(MeasureError):                        # sources taking power: no sum
        pm.standby_powers(t, {"a": -i_b}, VDD, 0.0, 8 * T, 1.0)
    with pytest.raises(MeasureError):
        pm.standby_powers(t, {}, VDD, 0.0, 8 * T, 1.0)
    bad = i_b.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        pm.standby_powers(t, {"b": bad}, VDD, 0.0, 8 * T, 1.0)


def test_parked_sees_a_running_clock():
    still = np.array([1e-9, 2e-9])                  # edges before the window
    pm.parked({"clk_4g": still, "fb": np.array([])}, 5e-9, 9e-9)
    with pytest.raises(MeasureError):
        pm.parked({"clk_4g": still, "clk_fab": np.array([6e-9])}, 5e-9, 9e-9)
    with pytest.raises(MeasureError):
        pm.parked({}, 5e-9, 9e-9)
    with pytest.raises(MeasureError):
        pm.parked({"fb": np.array([np.nan])}, 5e-9, 9e-9)
    with pytest.raises(MeasureError):
        pm.parked({"fb": still}, 9e-9, 5e-9)


def test_analog_target_note():
    from asrota_bench import power_measure as pmx
    assert pmx.analog_target_note(0.4999).startswith("analog_mw target: at or below 0.5 mW: met")
    assert pmx.analog_target_note(0.5).endswith("met (0.5000 mW)")
    assert "missed (0.6360 mW)" in pmx.analog_target_note(0.636)
    assert "missed" in pmx.analog_target_note(1.0) and "met" in pmx.analog_target_note(0.25)
    for bad in (None, "0.4", float("nan"), True):
        with pytest.raises(ValueError):
            pmx.analog_target_note(bad)
