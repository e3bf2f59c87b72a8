"""Level 3 (measures of the standby-and-wake run, benches/wake_start.py): the standby's events
on en_dco and div_rstb, the codes at the pins, the restarted clock's periods and frequency
error, the shortest phase, the lock after the wake and the restarts after it, on inputs with
known answers; missing or garbled input fails."""
import numpy as np
import pytest

from asrota_bench import wake_measure as wm
from asrota_bench.measure import MeasureError

VDD = 0.7
T_REF = 4e-9
CYC = 19e-9 + T_REF * np.arange(40)          # the logic's falling edges, cycle 0 at 19 ns


def levels(t, changes, start=0.0):
    """A digital waveform at vdd: start level, then (time, level) steps with 10 ps edges."""
    v = np.full_like(t, start * VDD)
    for tc, lv in changes:
        ramp = np.clip((t - tc) / 10e-12, 0, 1)
        v = np.where(t >= tc, v + (lv * VDD - v) * ramp, v)
    return v


def standby_waves():
    """en_dco and div_rstb of a preset start, a standby and a wake, at known cycles:
    rstb up at cycle 4, ALIGN at 7 to 8, HOLD at 20, park (en low) at 22, wake (rstb up) at
    25, restart (en up) at 26, ALIGN at 28, release at 29."""
    t = np.linspace(0, 19e-9 + 40 * T_REF, 40001)
    c = lambda k: CYC[k] + 5e-12                      # noqa: E731
    en = levels(t, [(c(5), 1), (c(22), 0), (c(26), 1)])
    rstb = levels(t, [(c(4), 1), (c(7), 0), (c(8), 1), (c(20), 0), (c(25), 1), (c(28), 0),
                      (c(29), 1)])
    return t, en, rstb


def test_standby_events_known_cycles():
    t, en, rstb = standby_waves()
    ev = wm.standby_events(t, en, rstb, VDD, CYC)
    assert [ev[k + "_cycle"] for k in ("entry", "park", "wake", "restart", "align", "release")] \
        == [20, 22, 25, 26, 28, 29]
    assert ev["wake"] == pytest.approx(CYC[25] + 10e-12, abs=2e-12)
    assert ev["entry"] < ev["park"] < ev["wake"] < ev["restart"] < ev["align"] < ev["release"]


def test_standby_events_missing_steps_fail():
    t, en, rstb = standby_waves()
    c = lambda k: CYC[k] + 5e-12                      # noqa: E731
    with pytest.raises(MeasureError):                 # the ring never parked
        wm.standby_events(t, levels(t, [(c(5), 1)]), rstb, VDD, CYC)
    with pytest.raises(MeasureError):                 # the divider never released after the park
        wm.standby_events(t, en, levels(t, [(c(4), 1), (c(7), 0), (c(8), 1), (c(20), 0)]),
                          VDD, CYC)
    with pytest.raises(MeasureError):                 # no ALIGN after the restart
        wm.standby_events(t, en, levels(t, [(c(4), 1), (c(7), 0), (c(8), 1), (c(20), 0),
                                            (c(25), 1)]), VDD, CYC)
    with pytest.raises(MeasureError):                 # ragged
        wm.standby_events(t, en[:-1], rstb, VDD, CYC)
    bad = en.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        wm.standby_events(t, bad, rstb, VDD, CYC)
    with pytest.raises(MeasureError):                 # never started
        wm.standby_events(t, np.zeros_like(t), rstb, VDD, CYC)


def test_cycle_of():
    assert wm.cycle_of(CYC[3], CYC) == 3
    assert wm.cycle_of(CYC[3] + 1e-9, CYC) == 3
    assert wm.cycle_of(CYC[4] - 1e-12, CYC) == 3
    with pytest.raises(MeasureError):
        wm.cycle_of(CYC[0] - 1e-9, CYC)
    with pytest.raises(MeasureError):
        wm.cycle_of(CYC[3], CYC[::-1])


def test_band_code_msb_first():
    # band 17 = 0b0010001, band6 first; the pins in the other order read 68
    bits = [0, 0, 1, 0, 0, 0, 1]
    assert wm.band_code([b * VDD for b in bits], VDD) == 17
    assert wm.band_code([b * VDD for b in bits[::-1]], VDD) == 68
    with pytest.raises(MeasureError):
        wm.band_code([0.7] * 6, VDD)
    with pytest.raises(MeasureError):
        wm.band_code([0.7] * 6 + [np.nan], VDD)


def test_code_changes_counts_steps():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 4e-9, 10.0, 10.5)
    assert wm.code_changes(t, v, 1e-9, 3e-9, 0.5) == 0
    assert wm.code_changes(t, v, 1e-9, 6e-9, 0.5) == 1
    # a step sampled on many points of its edge (10.5 down to 10.0 over 50 ps) counts once
    ramp = 10.5 - 0.5 * np.clip((t - 5e-9) / 50e-12, 0, 1)
    tt = np.sort(np.concatenate([t, np.linspace(5e-9, 5.05e-9, 11)]))
    assert wm.code_changes(tt, 10.5 - 0.5 * np.clip((tt - 5e-9) / 50e-12, 0, 1),
                           1e-9, 8e-9, 0.5) == 1
    assert ramp[-1] == 10.0
    v2 = np.where((t > 4e-9) & (t < 6e-9), 11.0, 10.0)      # away and back: two changes
    assert wm.code_changes(t, v2, 1e-9, 8e-9, 0.5) == 2
    # the band read in whole codes: 54 to 55 is one change, a tenth of a code none
    b = np.where(t < 4e-9, 54.0, 55.0)
    assert wm.code_changes(t, b, 1e-9, 8e-9, 1.0) == 1
    assert wm.code_changes(t, b * 0 + 54.1, 1e-9, 8e-9, 1.0) == 0
    with pytest.raises(MeasureError):
        wm.code_changes(t, v, 6e-9, 1e-9, 0.5)
    with pytest.raises(MeasureError):
        wm.code_changes(t, v, 1e-9, 20e-9, 0.5)
    with pytest.raises(MeasureError):
        wm.code_changes(t, v, 1e-9, 6e-9, 0.0)


def test_first_periods_and_frequency_error():
    # a clock starting at 10 ns whose first period is 300 ps, then 250 ps and then 249.75 ps
    e = np.concatenate([[10e-9], 10.3e-9 + 250e-12 * np.arange(4),
                        10.3e-9 + 750e-12 + 249.75e-12 * np.arange(1, 20)])
    p = wm.first_periods(e, 9e-9, 3)
    assert p == pytest.approx([300e-12, 250e-12, 250e-12])
    # at 11.2 ns the spanning period is 249.75 ps: +0.1 % against 250 ps
    assert wm.freq_error_pct(e, 11.2e-9, 250e-12) == pytest.approx(0.1001, abs=1e-3)
    # at 10.1 ns the first period: 250 / 300 - 1 = -16.7 % (slow, negative)
    assert wm.freq_error_pct(e, 10.1e-9, 250e-12) == pytest.approx(-16.667, abs=1e-2)
    with pytest.raises(MeasureError):
        wm.freq_error_pct(e, 5e-9, 250e-12)           # before the clock's first edge
    with pytest.raises(MeasureError):
        wm.first_periods(e, 9e-9, 100)
    with pytest.raises(MeasureError):
        wm.first_periods(e[::-1], 9e-9, 2)


def test_shortest_phase_finds_the_runt_either_kind():
    period = 6e-9
    rise = np.array([0.0, 6e-9, 12e-9, 18e-9])
    fall = np.array([3e-9, 9e-9, 12.5e-9, 21e-9])     # a 0.5 ns high phase at 12 ns
    share, kind, at = wm.shortest_phase(rise, fall, -1e-9, 25e-9, period)
    assert (share, kind, at) == (pytest.approx(0.5 / 6), "high", pytest.approx(12e-9))
    rise2 = np.array([0.0, 3.4e-9, 9e-9])             # a 0.4 ns low phase at 3 ns
    fall2 = np.array([3e-9, 6e-9, 12e-9])
    share, kind, at = wm.shortest_phase(rise2, fall2, -1e-9, 13e-9, period)
    assert kind == "low" and share == pytest.approx(0.4 / 6) and at == pytest.approx(3e-9)
    # a window that holds no whole phase, or edges that don't alternate, fail
    with pytest.raises(MeasureError):
        wm.shortest_phase(rise, fall, 0.5e-9, 2e-9, period)
    with pytest.raises(MeasureError):
        wm.shortest_phase(np.array([0.0, 1e-9]), np.array([3e-9]), -1e-9, 4e-9, period)
    with pytest.raises(MeasureError):
        wm.shortest_phase(rise, fall, -1e-9, 25e-9, 0.0)


def test_lock_after_and_restarts():
    wake = CYC[25] + 10e-12
    rises = np.array([CYC[16] + 20e-12, CYC[37] + 20e-12])
    n, dt = wm.lock_after(wake, rises, CYC)
    assert n == 12 and dt == pytest.approx(12 * T_REF + 20e-12)
    with pytest.raises(MeasureError):
        wm.lock_after(wake, rises[:1], CYC)           # no rise after the wake
    assert wm.restarts_after([CYC[7], CYC[28], CYC[33]], [CYC[22], CYC[33]], CYC[29]) == (1, 1)
    assert wm.restarts_after([CYC[7], CYC[28]], [CYC[22]], CYC[29]) == (0, 0)
    with pytest.raises(MeasureError):
        wm.restarts_after([np.nan], [], CYC[29])


def _wake_start():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "wake_start.py"
    spec = importlib.util.spec_from_file_location("asrota_wake_start", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_wake_run_writes_and_deck_patch():
    ws = _wake_start()
    timed, lines = ws.writes_for(54, 0x0A3E)
    rows = ws.regs_hex(timed, lines).split()
    # the standby write timed from the lock flag (cycle 0x8000 + 6), CTRL = enable | preset |
    # standby (0x15), GAINACQ (0x9) back at its reset 0xFFC0 and LOCKCLAIM (0xC) at 0x0310, the
    # rest of the fill at an unused address, then the wake: CTRL = enable | preset
    assert rows[len(timed)] == "800600" + "0015"
    assert rows[len(timed) + 1:len(timed) + 3] == ["000009FFC0", "00000C0310"]
    assert rows[len(timed) + 3:-1] == ["00000F0000"] * (ws.STANDBY_FILL - 2)
    assert rows[-1] == "0000000005"
    assert (ws.RATIO_CYCLE, ws.RM.A_RATIO, ws.lb.FC_RATIO24) in timed
    # the deck patch refuses a deck whose lines it does not know
    from asrota_bench import spice
    with pytest.raises(spice.SimError):
        ws.patch_deck("* not the loop deck\n.control\nquit\n.endc\n", 60e-9)
