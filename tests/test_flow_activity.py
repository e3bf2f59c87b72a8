"""The activity run's own checks (flow/activity.py): the events it writes for the testbench and
the comparison of the netlist's record with the twin's outputs, on small known inputs; a
differing, unknown, missing or unlocked record must fail."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_activity", ROOT / "flow" / "activity.py")
act = importlib.util.module_from_spec(spec)
spec.loader.exec_module(act)


def expect(n, locked_from=0):
    return [{"en_dco": 1, "div_rstb": 1, "band": 54, "fine": (1 << 10) - 1, "dsm": k % 2,
             "locked": int(k >= locked_from), "lol": 0, "ovf": 0, "fc": 5, "fc_req": 0}
            for k in range(n)]


def record(exp):
    rows = [" ".join(str(v) for v in [k] + [e[n] for n in act.OUTS]) for k, e in
            enumerate(exp)]
    return rows + ["end"]


def test_compare_passes_an_equal_record():
    e = expect(6)
    act.compare(record(e), e, window_start=2)


def test_compare_catches_one_bit_in_either_direction():
    e = expect(6)
    for k, name, v in ((3, "dsm", 1 - e[3]["dsm"]), (0, "fine", (1 << 11) - 1),
                       (5, "band", 53)):
        r = record(e)
        cells = r[k].split()
        cells[1 + act.OUTS.index(name)] = str(v)
        r[k] = " ".join(cells)
        with pytest.raises(act.ActivityError, match=f"cycle {k}"):
            act.compare(r, e, window_start=0)


def test_compare_unknown_missing_and_unlocked_fail():
    e = expect(6)
    r = record(e)
    r[2] = r[2].replace(" 54 ", " x ")
    with pytest.raises(act.ActivityError, match="unknown"):
        act.compare(r, e, 0)
    with pytest.raises(act.ActivityError, match="end line"):
        act.compare(record(e)[:-1], e, 0)                  # the run stopped
    with pytest.raises(act.ActivityError, match="recorded"):
        act.compare(record(e)[:3] + ["end"], e, 0)         # short
    e2 = expect(6, locked_from=3)
    act.compare(record(e2), e2, window_start=3)            # locked through the window
    with pytest.raises(act.ActivityError, match="not locked"):
        act.compare(record(e2), e2, window_start=2)


def test_events_clock_edges_fb_and_window():
    # two cycles: up 1 then 0, a write in cycle 0, one fb rise 1500 ps before each falling
    # edge, high 2000 ps; window from cycle 1 for 1 cycle
    stim = [(1, (4, 64), [-1500], 2000), (0, None, [-1500], 2000)]
    ev = act.events(stim, window_start=1, window_cycles=1)
    times = [e[0] for e in ev]
    assert times == sorted(times)
    s_r0 = act.T0_PS + 1000
    clk = [(t, a) for t, c, a, *_ in ev if c == act.CLK]
    idle = [(5000, 1), (7000, 0), (9000, 1), (11000, 0), (13000, 1), (15000, 0)]
    assert act.IDLE_CYCLES == 3 and s_r0 == 17000
    assert clk == [(0, 1)] + idle + [(s_r0, 1), (s_r0 + 2000, 0), (s_r0 + 4000, 1),
                                     (s_r0 + 6000, 0), (s_r0 + 8000, 1)]  # 4000 ps, falls +2000
    fb = [(t, a) for t, c, a, *_ in ev if c == act.FB]
    assert fb == [(s_r0 + 500, 1), (s_r0 + 2500, 0), (s_r0 + 4500, 1), (s_r0 + 6500, 0)]
    up = [(t, a) for t, c, a, *_ in ev if c == act.UP]
    assert up == [(s_r0 + 1, 1), (s_r0 + 4001, 0)]
    reg = [e for e in ev if e[1] == act.REG]
    assert reg[0] == (s_r0 + 1, act.REG, 1, 4, 64) and reg[1][2] == 0
    assert [(t, c) for t, c, *_ in ev if c in (act.DUMP, act.STOP)] == \
        [(s_r0 + 4000, act.DUMP), (s_r0 + 8000, act.STOP)]
    rec = [(t, a) for t, c, a, *_ in ev if c == act.RECORD]
    assert rec == [(s_r0 + 2002, 0), (s_r0 + 6002, 1)]     # after each falling edge


def test_no_write_or_decision_within_two_edges_of_the_reset_release():
    # the reset synchroniser holds the logic in reset for two falling edges after rst_n
    # rises: the case's first write and decision come after the third
    stim = [(1, (4, 64), [-1500], 2000), (0, (0, 1), [-1500], 2000)]
    ev = act.events(stim, window_start=0, window_cycles=2)
    release = [t for t, c, a, *_ in ev if c == act.RST and a == 1]
    assert release == [2000]
    falls = [t for t, c, a, *_ in ev if c == act.CLK and a == 0 and t > release[0]]
    first_write = min(t for t, c, a, *_ in ev if c == act.REG and a == 1)
    first_up = min(t for t, c, a, *_ in ev if c == act.UP)
    first_fb = min(t for t, c, a, *_ in ev if c == act.FB)
    assert falls[2] < first_write and falls[2] < first_up and falls[2] < first_fb
    assert sum(1 for t in falls if t < first_write) == 3
