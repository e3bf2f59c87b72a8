"""Tests of the logic bench's code (benches/logic.py, benches/logic/): the figures from known
traces, the worst picked in both orders, the cases and tables (missing or garbled inputs
fail), the plant's decisions against a known phase, and one short run of the cocotb bench
around the RTL (Icarus)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
# the project root first: `model` is the model package (benches/model.py is a bench script)
for p in (str(ROOT / "benches"), str(ROOT / "benches" / "logic"), str(ROOT)):
    if p in sys.path:
        sys.path.remove(p)
    sys.path.insert(0, p)

import logic_loop as ll  # noqa: E402
from model.params import BlockParams  # noqa: E402

T = 250e-12


def table(band=47, fine=17.0, kband_mhz=43.0, kfine_mhz=1.89, corner="tt_0p70_25c"):
    """A linear table with binary band weights, typed in from the DCO bench's figures at the
    typical corner (docs/dco.md: lock band 47, kband -43 MHz, kfine -1.89 MHz)."""
    dtb, dtf = kband_mhz * 1e6 * T * T, kfine_mhz * 1e6 * T * T
    return BlockParams(corner=corner, t0_s=T - band * dtb - fine * dtf,
                       dt_band_s=[dtb * 2 ** k for k in range(7)], dt_fine_s=dtf, dt_dsm_s=dtf / 2,
                       det_offset_s=0.0, det_window_s=0.3e-12, div_delay_s=160e-12,
                       ref_jitter_s=0.2e-12, dco_sigma_period_s=0.1e-12,
                       dco_flicker_corner_hz=0.0)


def result(kind, locked, lol=None, ovf=None, name="x", enable=1, step=None, dt=None,
           ramp=None, word=None, en=None):
    n = len(locked)
    return {"name": name, "kind": kind, "locked": locked, "lol": lol or [0] * n,
            "ovf": ovf or [0] * n, "enable_cycle": enable, "step": step, "ramp": ramp,
            "word": word or [4096] * n, "en_dco": en or [0] + [1] * (n - 1),
            "dt_ps": dt if dt is not None else [1.0] * n}


def deadstart(locked=None, starts=2, ovf=None, lol=None):
    """A dead-start result: `starts` starts of the ring (en_dco rising), then locked."""
    locked = locked or [0] * 30 + [1] * 10
    n = len(locked)
    en = ([0, 1, 1, 0] * (starts - 1) + [0] + [1] * n)[:n] if starts else [0] * n
    return result("deadstart", locked, lol=lol, ovf=ovf, name="dead", en=en)


def test_lock_cycle_known_answers():
    assert ll.lock_cycle([0, 0, 1, 1, 1]) == 2
    assert ll.lock_cycle([1, 0, 1, 0, 1, 1]) == 4       # the last rise counts
    assert ll.lock_cycle([1, 1, 1]) == 0
    assert ll.lock_cycle([0, 1, 1, 0]) is None           # low at the end: not locked
    assert ll.lock_cycle([]) is None
    # 251 cycles after the enable edge at cycle 1: 251 x 4 ns
    assert ll.lock_us(result("lock", [0] * 252 + [1] * 10)) == pytest.approx(1.004)


def test_lock_cycle_needs_the_error_within_20_ps():
    flags = [0, 1, 1, 1, 1, 1]
    assert ll.lock_cycle(flags, [50, 1, 2, -3, 1, 0]) == 1
    assert ll.lock_cycle(flags, [50, 1, 25, -3, 1, 0]) == 3       # 25 ps: too far
    assert ll.lock_cycle(flags, [50, 1, 2, -25, 1, 0]) == 4       # either sign
    assert ll.lock_cycle(flags, [50, 1, 2, 19.9, -19.9, 0]) == 1
    assert ll.lock_cycle(flags, [50, 1, 2, 3, 1, None]) is None   # no feedback edge at the end
    assert ll.lock_cycle(flags, [50, 1, 2, 3, 1, 40]) is None     # a beat keeps the flag up
    with pytest.raises(ll.CaseError):
        ll.lock_cycle(flags, [1, 2])


def test_worst_lock_in_both_orders():
    a = result("lock", [0] * 100 + [1] * 20, name="a")
    b = result("lock", [0] * 300 + [1] * 20, name="b")
    d = deadstart()
    for order in ([a, b, d], [b, a, d], [d, b, a]):
        worst, name = ll.worst_lock_us(order)
        assert name == "b" and worst == pytest.approx(299 * 4e-3)
    never = result("lock", [0] * 50 + [1] * 5 + [0], name="never")
    assert ll.worst_lock_us([a, never, b, d]) == (None, "never")
    # the dead start's lock counts in the worst
    late = deadstart([0] * 400 + [1] * 10)
    assert ll.worst_lock_us([a, late, b]) == (pytest.approx(399 * 4e-3), "dead")
    with pytest.raises(ll.CaseError):
        ll.worst_lock_us([result("unlock", [1]), d])
    with pytest.raises(ll.CaseError):
        ll.worst_lock_us([a, b])                           # the dead start missing
    with pytest.raises(ll.CaseError):
        ll.worst_lock_us([a, d, d])


def test_lock_cases_need_lol_low_throughout():
    """A lock case (or the dead start) in which lol rises anywhere fails, locked or not at the
    end, first or last in the list."""
    a = result("lock", [0] * 100 + [1] * 20, name="a")
    d = deadstart()
    for k in (0, 60, 110, 119):
        lol = [0] * 120
        lol[k] = 1
        bad = result("lock", [0] * 100 + [1] * 20, lol=lol, name="bad")
        assert ll.lock_case(bad) == (None, f"lol rose at cycle {k}")
        assert ll.worst_lock_us([a, bad, d]) == (None, "bad")
        assert ll.worst_lock_us([bad, a, d]) == (None, "bad")
    assert ll.lock_case(a) == (pytest.approx(99 * 4e-3), "")
    dl = deadstart(lol=[0] * 39 + [1])
    assert ll.lock_case(dl)[0] is None and ll.worst_lock_us([a, dl]) == (None, "dead")


def test_deadstart_case_asserts_its_starts_and_ovf():
    """The dead start passes with two starts of the ring (the dead one and the retry), no ovf,
    no lol and the lock held; one start, three, or an ovf fail."""
    assert ll.lock_case(deadstart()) == (pytest.approx(29 * 4e-3), "")
    for n in (1, 3):
        assert ll.lock_case(deadstart(starts=n)) == (None, f"{n} starts of the ring, not 2")
    assert ll.lock_case(deadstart(ovf=[0] * 39 + [1])) == (None, "ovf rose")
    assert ll.lock_case(deadstart([0] * 40)) == (None, "not locked to its end")


def test_offrange_flag():
    good = result("offrange", [0] * 10, ovf=[0] * 5 + [1] * 5)
    assert ll.offrange_flag([good, good]) == 1
    claimed = result("offrange", [0] * 9 + [1], ovf=[0] * 5 + [1] * 5)
    no_ovf = result("offrange", [0] * 10)
    assert ll.offrange_flag([good, claimed]) == 0 and ll.offrange_flag([claimed, good]) == 0
    assert ll.offrange_flag([no_ovf, good]) == 0 and ll.offrange_flag([good, no_ovf]) == 0
    with pytest.raises(ll.CaseError):
        ll.offrange_flag([good])


K0, KO = 5, 5 + ll.RAMP_CYCLES_PER_UNIT        # a ramp's start and its ovf in ramp()


def ramp(sign=1, bad=None):
    """A slow-ramp result that passes ramp_case: locked from cycle 2, the ramp from K0, the word
    at its end (32.0 for sign +1, 0 for -1) at the ovf's rise at KO, lol the edge after; `bad`
    makes one miss."""
    n = KO + 10
    locked = [0, 0] + [1] * (KO - 1) + [0] * (n - KO - 1)
    lol = [0] * (KO + 1) + [1] * (n - KO - 1)
    ovf = [0] * KO + [1] * (n - KO)
    end = ll.WORD_MAX if sign > 0 else 0
    word = [6000] * KO + [end] * (n - KO)
    k0, ko = K0, KO
    if bad == "no_ovf":
        ovf = [0] * n
    elif bad == "lol_late":
        lol = [0] * (KO + 2) + [1] * (n - KO - 2)
    elif bad == "lol_early":                 # lol before the pin (tracking lost)
        lol = [0] * (KO - 50) + [1] * (n - KO + 50)
    elif bad == "unlocked_on_ramp":
        locked[K0 + 100] = 0
    elif bad == "word_not_at_end":
        word[KO] = end - 1 if sign > 0 else 1
    elif bad == "wrong_end":
        word = [6000] * KO + [ll.WORD_MAX - end] * (n - KO)
    elif bad == "too_soon":                   # the pin less than a unit's cycles after the start
        k0 = KO - ll.RAMP_CYCLES_PER_UNIT + 1
    elif bad == "not_locked_before":
        locked[K0 - 1] = 0
    elif bad == "still_locked":
        locked[KO + 1] = 1
    rate = -sign * 1e-16
    return result("unlock", locked, lol=lol, ovf=ovf, ramp=[k0, rate], word=word,
                  name=f"ramp{sign}")


def test_ramp_case_known_answers():
    for sign in (1, -1):
        assert ll.ramp_case(ramp(sign)) == (True, KO + 1 - K0)
        assert ll.unlock_case(ramp(sign)) == (True, KO + 1 - K0)
        for bad in ("no_ovf", "lol_late", "lol_early", "unlocked_on_ramp", "word_not_at_end",
                    "wrong_end", "too_soon", "not_locked_before", "still_locked"):
            assert ll.ramp_case(ramp(sign, bad))[0] is False, (sign, bad)
    with pytest.raises(ll.CaseError):
        ll.ramp_case(dict(ramp(), ramp=[KO + 50, -1e-16]))    # the ramp outside the run


def test_a_case_cut_short_by_an_early_lol_fails_and_is_no_garbled_record():
    # lol rose at cycle 30 and the run stopped 10 cycles after it (stop_after_lol), before
    # the ramp (cycle 80) or the step (cycle 60): a failed case, not a bench error
    n, rise, stop = 41, 30, 10
    lol = [0] * rise + [1] * (n - rise)
    cut = result("unlock", [0] * n, lol=lol, ramp=(80, -1e-16))
    cut["stop_after_lol"] = stop
    assert ll.ramp_case(cut) == (False, None)
    assert ll.unlock_case(cut) == (False, None)
    step = result("unlock", [0] * n, lol=lol, step=(60, 1e-12))
    step["stop_after_lol"] = stop
    assert ll.unlock_case(step) == (False, None)
    # the same short record with lol never high, or not stopped by lol, is garbled
    for bad in (dict(cut, lol=[0] * n), dict(cut, stop_after_lol=None),
                dict(cut, stop_after_lol=stop + 5)):
        with pytest.raises(ll.CaseError):
            ll.ramp_case(bad)


def test_ramp_rate_and_plant_drift():
    p = table()
    assert ll.ramp_rate_s(p, 1) == pytest.approx(-p.dt_fine_s / 400)    # faster: shorter
    assert ll.ramp_rate_s(p, -1) == pytest.approx(p.dt_fine_s / 400)
    with pytest.raises(ll.CaseError):
        ll.ramp_rate_s(p, 2)
    plant = ll.Plant(p, seed=1, ramp=(10, -1e-15), step=(20, 2e-12))
    got = []
    for k in (0, 10, 11, 15, 20, 30):
        plant.k = k
        got.append(plant._offset())
    assert got == pytest.approx([0, 0, -1e-15, -5e-15, 2e-12 - 10e-15, 2e-12 - 20e-15])


def test_stop_after_lol():
    case = {"stop_after_lol": 3}
    assert not ll.stop_now(case, [0, 0, 1, 1, 1])
    assert ll.stop_now(case, [0, 0, 1, 1, 1, 1])
    assert not ll.stop_now({}, [1] * 10) and not ll.stop_now(case, [0] * 10)


def _unlock_set(bad=None):
    """The unlock cases as the bench makes them (six steps at cycle 6, two ramps, the wrong
    band), each passing; `bad` names one case made to miss."""
    out = []
    for f in ll.UNLOCK_STEPS:
        name = f"unlock_{f}"
        lol = [0] * 7 + [1] * 3 if name != bad else [0] * 10
        # locked up to the step's loss (cycle 7); relocked after it when `bad` says so
        locked = [0] * 3 + [1] * 4 + ([0, 1, 1] if bad == f"relock_{f}" else [0] * 3)
        out.append(result("unlock", locked, lol=lol, step=[6, ll.step_offset_s(f)],
                          name=name))
    for sign in ll.RAMPS:
        out.append(ramp(sign, "no_ovf" if bad == f"ramp{sign}" else None))
    wl = [0] * 8 + [1] * 2 if bad != "wrong" else [0] * 10
    wlocked = [0] * 10 if bad != "wrong_locked" else [0] * 5 + [1] + [0] * 4
    out.append(result("unlock", wlocked, lol=wl, step=None, name="wrong"))
    return out


def test_unlock_case_and_flag():
    locked = [0] * 3 + [1] * 4 + [0] * 3
    ok = result("unlock", locked, lol=[0] * 7 + [1] * 3, step=[6, 1e-12])
    assert ll.unlock_case(ok) == (True, 1)
    relock = result("unlock", [0] * 3 + [1] * 4 + [0, 1, 0], lol=[0] * 7 + [1] * 3,
                    step=[6, 1e-12])
    assert ll.unlock_case(relock)[0] is False           # a beat taken for lock after lol
    early = result("unlock", locked, lol=[0] * 4 + [1] * 6, step=[6, 1e-12])   # lol before
    never = result("unlock", locked, step=[6, 1e-12])
    unlocked = result("unlock", [0] * 10, lol=[0] * 7 + [1] * 3, step=[6, 1e-12])
    assert ll.unlock_case(early)[0] is False and ll.unlock_case(never) == (False, None)
    assert ll.unlock_case(unlocked)[0] is False
    wrong = result("unlock", [0] * 10, lol=[0] * 8 + [1] * 2, step=None, enable=1)
    assert ll.unlock_case(wrong) == (True, 7)
    assert ll.unlock_flag(_unlock_set()) == 1
    # one miss anywhere (first, last, the wrong band, a lock claimed in it) gives 0
    for bad in (f"unlock_{ll.UNLOCK_STEPS[0]}", f"unlock_{ll.UNLOCK_STEPS[-1]}", "wrong",
                "wrong_locked", f"relock_{ll.UNLOCK_STEPS[0]}", "ramp1", "ramp-1"):
        cs = _unlock_set(bad)
        assert ll.unlock_flag(cs) == 0 and ll.unlock_flag(cs[::-1]) == 0, bad
    with pytest.raises(ll.CaseError):
        ll.unlock_flag(_unlock_set()[:-1])                 # the wrong band missing
    with pytest.raises(ll.CaseError):
        ll.unlock_flag(_unlock_set() + [ok])
    with pytest.raises(ll.CaseError):
        ll.unlock_flag([r for r in _unlock_set() if not r["ramp"]] + [ok, ok])   # no ramps
    with pytest.raises(ll.CaseError):
        ll.unlock_case(result("unlock", locked, step=[20, 1e-12]))   # step outside the run


def test_step_offsets():
    # a frequency step f: the period times 1 / (1 + f)
    assert ll.step_offset_s(0.25) == pytest.approx(-50e-12)
    assert ll.step_offset_s(-0.20) == pytest.approx(62.5e-12)
    assert sorted(ll.UNLOCK_STEPS) == [-0.20, -0.08, -0.03, 0.03, 0.08, 0.20]
    with pytest.raises(ll.CaseError):
        ll.step_offset_s(-0.6)


def test_plant_feedback_edges():
    """One feedback rise a cycle at the locked period; a period 3 % long loses a rise once in
    about 1 / (16 x 0.03 x 250 / 250) = 33 cycles (none in that cycle), 3 % short gains one
    (two in a cycle); each rise lies in the cycle (t_f(k-1), t_f(k)]."""
    from model import dco
    p = table()
    for fine, step, want0, want2 in ((17, None, 0, 0), (17, (0, 0.03 * T), 1, 0),
                                     (17, (0, -0.03 * T), 0, 1)):
        plant = ll.Plant(p, seed=1, step=step)
        plant.rising()
        plant.falling(0, 1, 47, fine, 0)          # divider released, ring parked
        counts, t_prev = [], plant.t_f
        for k in range(80):
            plant.rising()
            assert all(t_prev < t <= plant.t_f for t in plant.fb_times)
            t_prev = plant.t_f
            counts.append(len(plant.fb_times))
            plant.falling(1, 1, 47, fine, 0)
        tail = counts[5:]
        assert tail.count(0) in ((1, 2) if want0 else (0,)), (step, counts)
        assert tail.count(2) in ((1, 2) if want2 else (0,)), (step, counts)
        assert set(tail) <= {0, 1, 2}
    assert dco.period_s(p, 47, 17) == pytest.approx(T, abs=1e-15)


def test_tables_and_cases(tmp_path):
    p = table()
    with pytest.raises(ll.CaseError, match="missing"):
        ll.load_table(tmp_path / "blocks_tt_0p70_25c.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    with pytest.raises(ll.CaseError):
        ll.load_table(bad)
    nogen = tmp_path / "nogen.json"
    nogen.write_text(json.dumps({"params": p.to_dict()}))
    with pytest.raises(ll.CaseError, match="generator"):
        ll.load_table(nogen)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"generated": "by benches/model.py", "params": {"corner": "x"}}))
    with pytest.raises(ll.CaseError):
        ll.load_table(garbled)
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"generated": "by `python3 benches/model.py --write-case`",
                                "params": p.to_dict()}))
    assert ll.load_table(good).t0_s == p.t0_s          # no lock code recorded: as typed in
    cs = ll.cases({"tt_0p70_25c": p, "ss_0p665_100c": p})
    kinds = [c["kind"] for c in cs]
    assert kinds.count("lock") == 18 and kinds.count("offrange") == 2 and kinds.count("unlock") == 9
    ramps = [c for c in cs if c.get("ramp")]
    assert [c["name"] for c in ramps] == ["unlock_ramp_up", "unlock_ramp_down"]
    assert [c["ramp"][1] for c in ramps] == pytest.approx([-p.dt_fine_s / 400, p.dt_fine_s / 400])
    assert all(c["stop_after_lol"] == 50 and c["step"] is None for c in ramps)
    assert len({c["seed"] for c in cs}) == len(cs)
    with pytest.raises(ll.CaseError):
        ll.cases({})


CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")


@pytest.mark.parametrize("corner", CORNERS)
def test_load_table_anchors_the_committed_tables(corner):
    """The bench's table is the model bench's DCO, anchored at the lock code the table records
    (model.dco.at_lock_code): its period there is the recorded period_s to 5 fs, while the
    table's parameters as written put it over a picosecond off (8.7 to 11.6 ps); every step
    is the written one, and anchoring again moves nothing."""
    from model import dco
    path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
    raw = BlockParams.from_dict(json.loads(path.read_text())["params"])
    rec = raw.source["lock_code"]
    q = ll.load_table(path)
    at = (rec["band"], rec["fine"])
    assert dco.period_s(q, *at) == pytest.approx(rec["period_s"], rel=0, abs=5e-15)
    assert abs(dco.period_s(raw, *at) - rec["period_s"]) > 1e-12
    assert q.t0_s != raw.t0_s and q.dt_band_s == raw.dt_band_s
    assert (q.dt_fine_s, q.dt_dsm_s, q.source) == (raw.dt_fine_s, raw.dt_dsm_s, raw.source)
    assert dco.at_lock_code(q).t0_s == pytest.approx(q.t0_s, rel=0, abs=1e-24)
    # the cases carry that table: a lock case's plant runs the anchored DCO
    case = ll.cases({corner: q})[0]
    plant, _, _ = ll.plant_for(case)
    assert dco.period_s(plant.p, *at) == pytest.approx(rec["period_s"], rel=0, abs=5e-15)


def _written(tmp_path, p, lock_code):
    src = dict(p.source) if lock_code is None else dict(p.source, lock_code=lock_code)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({"generated": "by `python3 benches/model.py --write-case`",
                                "params": dict(p.to_dict(), source=src)}))
    return path


def test_load_table_lock_code_known_answers(tmp_path):
    """The typed-in table puts (47, 17) at 250.000 ps: recorded at 251 ps, t0 moves up by
    1.000 ps; recorded at 249.5 ps, down by 0.500 ps; no record, t0 as written."""
    p = table()
    assert ll.load_table(_written(tmp_path, p, None)).t0_s == p.t0_s
    for period, shift in ((251e-12, 1e-12), (249.5e-12, -0.5e-12)):
        q = ll.load_table(_written(tmp_path, p, {"band": 47, "fine": 17, "period_s": period}))
        assert q.t0_s - p.t0_s == pytest.approx(shift, rel=1e-9)
        assert q.dt_band_s == p.dt_band_s and q.dt_fine_s == p.dt_fine_s


@pytest.mark.parametrize("bad", [{"band": 47, "fine": 17}, {"fine": 17, "period_s": 250e-12},
                                 [47, 17, 250e-12], "47/17",
                                 {"band": 47, "fine": 17, "period_s": float("nan")},
                                 {"band": 47, "fine": 17, "period_s": -250e-12},
                                 {"band": 47, "fine": 17, "period_s": "250e-12"},
                                 {"band": 128, "fine": 17, "period_s": 250e-12},
                                 {"band": 47, "fine": 33, "period_s": 250e-12},
                                 {"band": 47, "fine": None, "period_s": 250e-12},
                                 {"band": 47, "fine": 17, "period_s": 100e-12}])
def test_load_table_fails_on_a_garbled_lock_code(tmp_path, bad):
    """A lock-code record that lacks a field, is not a record, holds a period that is not a
    positive number, a code outside the DCO's, or one that would leave t0 at or below zero
    (100 ps at (47, 17) of a 250 ps table): CaseError, as model.dco.at_lock_code fails."""
    with pytest.raises(ll.CaseError, match="lock code"):
        ll.load_table(_written(tmp_path, table(), bad))


@pytest.mark.parametrize("corner", CORNERS)
def test_offrange_tables_of_the_anchored_tables(corner):
    """The off-range tables of each committed table as loaded (anchored) still miss 4.0 GHz on
    their sides, equal those of the table as written (they set t0 outright) and record no lock
    code, so anchoring leaves them as they are."""
    from model import dco
    path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
    q = ll.load_table(path)
    raw = BlockParams.from_dict(json.loads(path.read_text())["params"])
    above, below = (BlockParams.from_dict(t) for t in ll.offrange_tables(q))
    assert dco.period_s(above, 127, 32) == pytest.approx(T * 0.95, rel=1e-12)
    assert dco.period_s(below, 0, 0) == pytest.approx(T * 1.05, rel=1e-12)
    assert not any(dco.period_s(above, b, 0) <= T <= dco.period_s(above, b, 32) or
                   dco.period_s(below, b, 0) <= T <= dco.period_s(below, b, 32)
                   for b in range(128))
    for mine, theirs in zip(ll.offrange_tables(q), ll.offrange_tables(raw)):
        for k in ("t0_s", "dt_fine_s", "dt_dsm_s"):
            assert mine[k] == pytest.approx(theirs[k], rel=1e-12), k
        assert mine["dt_band_s"] == pytest.approx(theirs["dt_band_s"], rel=1e-12)
        t = BlockParams.from_dict(mine)
        assert "lock_code" not in t.source and dco.at_lock_code(t) is t


def test_offrange_tables_miss_4ghz_on_their_sides():
    from model import dco
    p = table()
    above, below = (BlockParams.from_dict(t) for t in ll.offrange_tables(p))
    assert dco.period_s(above, 127, 32) == pytest.approx(T * 0.95)     # every code faster
    assert dco.period_s(below, 0, 0) == pytest.approx(T * 1.05)        # every code slower
    assert dco.period_s(p, 127, 32) > T > dco.period_s(p, 0, 0)


def test_plant_decisions_follow_the_frequency():
    """A DCO running slow gives up = 1 (speed up) a few cycles after an aligned start, a fast
    one up = 0; the recorded error grows by about 16 times the period error a cycle."""
    for fine, want in ((30, 1), (4, 0)):
        p = table()
        plant = ll.Plant(p, seed=1)
        ups, dts = [], []
        plant.rising()
        plant.falling(0, 1, 47, fine, 0)          # divider released, ring parked
        for k in range(8):
            ups.append(plant.rising())
            dts.append(plant.last_dt)
            plant.falling(1, 1, 47, fine, 0)
        from model import dco
        dT = dco.period_s(p, 47, fine) - T
        assert ups[-4:] == [want] * 4, (fine, ups)
        steps = [b - a for a, b in zip(dts[-5:], dts[-4:])]
        assert all(abs(s - 16 * dT) < 2e-12 for s in steps), (steps, 16 * dT)
    with pytest.raises(ll.CaseError):
        ll.Plant(table(), seed=1, ref_phase_s=5e-9)


def test_cocotb_bench_short_run(tmp_path):
    """The cocotb bench around the RTL: a lock case at the typical table locks and its band
    is the table's lock band; an off-range case raises ovf and never locks; the slow ramp up
    is tracked until the word pins at 32.0 and lol rises the edge after ovf (ramp_case).  The
    twin in the same plant (run_twin) gives every record of the three cycle for cycle."""
    import logic as bench
    p = table()
    every = ll.cases({"tt_0p70_25c": p})
    cs = [c for c in every if c["kind"] != "unlock"]
    cs = [cs[4], cs[-2]]                           # one lock case, offrange above
    for c in cs:
        c["cycles"] = 600
    cs.append(next(c for c in every if c["name"] == "unlock_ramp_up"))
    res = bench.run_cocotb(cs, tmp_path)
    lock, off, up = res
    assert ll.lock_us(lock) is not None and lock["band"][-1] == 47, lock["band"][-5:]
    assert max(lock["lol"]) == 0
    assert max(off["ovf"]) == 1 and max(off["locked"]) == 0
    ok, dk = ll.ramp_case(up)
    assert ok and len(up["up"]) < cs[2]["cycles"], (dk, len(up["up"]))
    k = up["ovf"].index(1)
    assert up["word"][k] == ll.WORD_MAX and up["word"][ll.RAMP_START_CYCLE] < 20 * 256
    for c, r in zip(cs, res):
        twin = ll.run_twin(c)
        for name in ll.RECORD:
            assert twin[name] == r[name], (c["name"], name)


def test_cocotb_ramp_fails_on_the_pin_slip(tmp_path):
    """The same slow ramp on a copy of the RTL without the pin's ovf
    (tests/faults/logic_slips/pin_raises_no_ovf.patch): ramp_case fails (no ovf; lol only
    later, from the transition count)."""
    import logic as bench
    sys.path.insert(0, str(ROOT / "tests"))
    from test_logic_twin import slipped_copy
    sources, _ = slipped_copy("pin_raises_no_ovf", tmp_path / "slip")
    case = next(c for c in ll.cases({"tt_0p70_25c": table()}) if c["name"] == "unlock_ramp_up")
    (tmp_path / "run").mkdir()
    (r,) = bench.run_cocotb([case], tmp_path / "run", sources=sources)
    ok, _ = ll.ramp_case(r)
    assert not ok and max(r["ovf"]) == 0


# ---- standby cases ----------------------------------------------------------------------
def standby_result(name="standby_wake", fallback_at=None, lock_at=None, trials=0, lol=None,
                   bad=None):
    """A standby result that passes: locked from cycle 300, the standby write at
    STANDBY_CYCLE (HOLD 2 edges, then STANDBY), the wake seen at WAKE_CYCLE + 1 (RELEASE,
    START 2, ALIGN, RUN), the lock flag from lock_at (default 60 edges after the wake's edge)
    to the end; fallback_at: STATUS.fallback from there, with `trials` search trials after it
    (SEARCH with div_rstb low one edge, high the next); `bad` makes one miss."""
    n = ll.WAKE_CYCLE + 400
    seen = ll.WAKE_CYCLE + 1
    st = [4] * n
    e = ll.STANDBY_CYCLE + 1
    st[e:e + 2] = [ll.S_HOLD] * 2
    st[e + 2:seen] = [ll.S_STANDBY] * (seen - e - 2)
    st[seen:seen + 5] = [ll.S_RELEASE, 3, 3, 7, 4]
    rb = [1] * n
    rb[e:seen] = [0] * (seen - e)
    fb = [0] * n
    if fallback_at is not None:
        fb[fallback_at:] = [1] * (n - fallback_at)
        k = fallback_at + 4
        for _ in range(trials):
            st[k:k + 2] = [ll.S_SEARCH] * 2
            rb[k] = 0
            k += 4
    lock_at = seen + 60 if lock_at is None else lock_at
    locked = [0] * 300 + [1] * (e - 300) + [0] * (lock_at - e) + [1] * (n - lock_at)
    if bad == "not_locked":
        locked[ll.STANDBY_CYCLE] = 0
    elif bad == "no_entry":
        st[e] = 4
    elif bad == "no_wake":
        st[seen] = ll.S_STANDBY
    elif bad == "unlocked_end":
        locked[-1] = 0
    r = result("standby", locked, lol=lol or [0] * n, name=name)
    r.update(state=st, div_rstb=rb, fallback=fb)
    return r


def test_standby_case_known_answers():
    seen = ll.WAKE_CYCLE + 1
    f = ll.standby_case(standby_result(lock_at=seen + 60))
    assert (f["lock_cycles"], f["trials"], f["fallback"], f["locked"]) == (60, 0, 0, 1)
    assert ll.standby_case(standby_result(lock_at=seen + 61))["lock_cycles"] == 61
    g = ll.standby_case(standby_result(fallback_at=seen + 70, trials=7, lock_at=seen + 300))
    assert (g["lock_cycles"], g["trials"], g["fallback"]) == (300, 7, 1)
    for bad in ("not_locked", "no_entry", "no_wake", "unlocked_end"):
        h = ll.standby_case(standby_result(bad=bad))
        assert h["lock_cycles"] is None and h["why"], bad
    with pytest.raises(ll.CaseError):                       # a record that ends before the wake
        ll.standby_case(dict(standby_result(), state=[4] * 10))


def test_standby_figures_in_both_orders():
    seen = ll.WAKE_CYCLE + 1
    w = standby_result("standby_wake", lock_at=seen + 55)
    d = standby_result("standby_drift", fallback_at=seen + 65, trials=8, lock_at=seen + 310)
    for rs in ([w, d], [d, w], [result("lock", [1]), d, w]):
        f = ll.standby_figures(rs)
        assert (f["wake_lock_cycles"], f["wake_trials"], f["wake_fallback"]) == (55, 0, 0)
        assert (f["drift_fallback"], f["drift_locked"], f["drift_lock_cycles"]) == (1, 1, 310)
    n = len(w["lol"])
    lw = dict(w, lol=[0] * (n - 1) + [1])                    # lol in the wake case: failed
    assert ll.standby_figures([lw, d])["wake_lock_cycles"] is None
    ld = dict(d, lol=[0] * (n - 1) + [1])                    # in the drift case: allowed
    assert ll.standby_figures([w, ld])["drift_lock_cycles"] == 310
    # the drift case unlocked at its end, or its error over 20 ps at the end
    dd = dict(d, dt_ps=[1.0] * (n - 1) + [25.0])
    assert ll.standby_figures([w, dd])["drift_locked"] == 0
    for bad in ([w], [w, w], [w, d, d], [d]):
        with pytest.raises(ll.CaseError):
            ll.standby_figures(bad)


def test_standby_cases_and_enable_write():
    p = table()
    cs = ll.standby_cases({"tt_0p70_25c": p})
    assert [c["name"] for c in cs] == ["standby_wake", "standby_drift"]
    assert cs[0]["step"] is None and cs[1]["step"][0] == ll.DRIFT_CYCLE
    # the drift: 32 fine units plus the band LSB of the typed-in table (slower)
    assert cs[1]["step"][1] == pytest.approx(32 * p.dt_fine_s + p.dt_band_s[0], rel=1e-9)
    assert ll.STANDBY_CYCLE < ll.DRIFT_CYCLE < ll.WAKE_CYCLE
    for c in cs:
        _, writes, enable = ll.plant_for(c)
        assert enable == ll.ENABLE_CYCLE and writes[ll.STANDBY_CYCLE][1] & ll.CTRL_STANDBY
        assert not writes[ll.WAKE_CYCLE][1] & ll.CTRL_STANDBY
    # a second enable after a disable is a second start: refused
    two = dict(cs[0], writes=cs[0]["writes"] + [[900, ll.A_CTRL, 0], [950, ll.A_CTRL, 1]])
    with pytest.raises(ll.CaseError):
        ll.plant_for(two)
    with pytest.raises(ll.CaseError):
        ll.standby_cases({})


def test_cocotb_standby_cases(tmp_path):
    """The two standby cases on the RTL under cocotb, each cut to 900 cycles (200 after the
    wake): the RTL's record equals the twin's in the same plant cycle for cycle, the entry and
    the wake's path are there, and the figures come out of both records alike."""
    import logic as bench
    cs = ll.standby_cases({"tt_0p70_25c": table()})
    for c in cs:
        c["cycles"] = 900
    res = bench.run_cocotb(cs, tmp_path)
    for c, r in zip(cs, res):
        twin = ll.run_twin(c)
        for name in ll.RECORD:
            assert twin[name] == r[name], (c["name"], name)
        seen, why = ll._wake_edge(r)
        assert seen == ll.WAKE_CYCLE + 1, why
        assert r["en_dco"][ll.STANDBY_CYCLE + 2] == 1 and r["en_dco"][ll.STANDBY_CYCLE + 3] == 0
