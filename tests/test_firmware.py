"""Level 6 (firmware): the C bring-up code (firmware/asrota_bringup.c, build/firmware/ from
`make build`) through its ctypes shim (firmware/shim.py) against the model closed around the
logic's twin, one reference cycle an access, on the block tables of all three corners
(tests/cases/blocks_<corner>.json, loaded by the logic bench's loader: the DCO anchored at the
lock code each table records, model.dco.at_lock_code).

Cases, each held to its expectation by a check of firmware/shim.py that raises when it is not
met: power-up with band search and lock; all 33 ratios (each loaded fc's fabric period from the
model's divider equation); a RATIO write inside the fc hold taken after it; a frequency step
(lol seen, cleared, relocked); a ring that does not start (restarted); a failed calibration (a
table whose range misses 4.0 GHz: error code, no lock claimed).  Then the bounds, bad
arguments, a callback's error raised by the shim, wrong expectations that must fail, and
deliberate bugs patched into a copy of the code that the checks must catch.

Standby (asrota_standby, asrota_wake): a wake at each corner's table at four seeds (the stored
point kept: no band search, lol and STATUS.fallback 0), and one more at ff that falls back (a
listed miss, WAKE_FALLBACK_MISS below);
a wake after the DCO's table moved in standby by its fine range and a band step, up and down
(the fallback's band search and its lock, fell_back 1); RATIO written just before standby (the
code lands whole through the divider's reset and is fc after the wake) and in standby (held,
sent after the wake's release hold); standby refused where the loop does not run (the request
withdrawn), a wake outside standby, and their bounds.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT / "benches" / "logic", ROOT / "firmware", ROOT):
    if str(path) in sys.path:
        sys.path.remove(str(path))
    sys.path.insert(0, str(path))

import logic_loop  # noqa: E402  (the logic bench's table loader and off-range tables)
import shim  # noqa: E402
from model import divider  # noqa: E402
from model import register_map as rm  # noqa: E402
from model.params import BlockParams  # noqa: E402

CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")
FW_FLAGS = ["-std=c99", "-Wall", "-Wextra", "-Werror"]
STEPS = (0.03, -0.03)        # frequency steps beyond the loop's reach (logic bench's smallest)
# Listed misses among the frequency steps, (corner, step): none (firmware/report.py's LISTED
# holds the same rows).
STEP_MISSES: set[tuple[str, float]] = set()


@pytest.fixture(scope="module")
def tables():
    return {c: logic_loop.load_table(ROOT / "tests" / "cases" / f"blocks_{c}.json")
            for c in CORNERS}


@pytest.fixture(scope="module")
def table():
    return shim.ratio_table()


def seed_of(corner, case):
    return 1 + 10 * CORNERS.index(corner) + case


def locked_shim(p, seed, **kw):
    s = shim.Shim(p, seed=seed, **kw)
    rc, rep = s.power_up()
    shim.check_lock(s, rc, rep)
    return s


STANDBY_CALLS = 30           # asrota_standby calls that keep a standby (3 accesses each)


def started_shim(p, seed):
    """Powered up and locked (rc OK, lock claimed); the claim's own checks are the power-up
    cases' (check_lock); test_power_up_claim_tt_seed_13 runs them on one of these seeds."""
    s = shim.Shim(p, seed=seed)
    rc, rep = s.power_up()
    assert rc == shim.OK and rep["locked"] == 1 and rep["searched"] == 1
    return s


def test_power_up_claim_tt_seed_13(tables):
    """The power-up at the typical table with seed 13 (the first start of the standby case
    seed_of(tt, 12)) meets the checks of a lock."""
    s = shim.Shim(tables["tt_0p70_25c"], seed=13)
    rc, rep = s.power_up()
    shim.check_lock(s, rc, rep)


def into_standby(s):
    """asrota_standby on a locked shim, checked (check_standby), then kept for STANDBY_CALLS
    more calls (each returns OK at once: 90 accesses, 360 ns); the stored (band, word)."""
    c0, n0 = s.logic.read(rm.A_CTRL), s.n
    rc = s.standby()
    e = shim.check_standby(s, rc, n0, c0)
    stored = (int(s.col("band")[e - 1]), int(s.col("word")[e - 1]))
    for _ in range(STANDBY_CALLS):
        assert s.standby() == shim.OK
    return stored


def wake(s):
    """asrota_wake: (rc, report, fell_back, access it started at, CTRL before it)."""
    c1, n1 = s.logic.read(rm.A_CTRL), s.n
    rc, rep, fb = s.wake()
    return rc, rep, fb, n1, c1


# ---- build and tables -----------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_tables_are_anchored_at_the_lock_code(tables, corner):
    """The shim runs the model bench's DCO: the table's period at its recorded lock code is
    the recorded period_s (to 5 fs), not the written parameters' (over 1 ps off), and the
    model's own lock code of the 250 ps target lies in the recorded band."""
    import json
    from model import dco
    p = tables[corner]
    rec = p.source["lock_code"]
    raw = BlockParams.from_dict(json.loads(
        (ROOT / "tests" / "cases" / f"blocks_{corner}.json").read_text())["params"])
    assert dco.period_s(p, rec["band"], rec["fine"]) == pytest.approx(rec["period_s"], rel=0,
                                                                       abs=5e-15)
    assert abs(dco.period_s(raw, rec["band"], rec["fine"]) - rec["period_s"]) > 1e-12
    assert abs(dco.lock_code(p)[0] - rec["band"]) <= 1


def test_standalone_object_compiles(tmp_path):
    """The code alone, with the project's flags (no -march=native): make build's object is
    there and a fresh compile of the source is clean."""
    assert (ROOT / "build" / "firmware" / "asrota_bringup.o").is_file()
    out = tmp_path / "a.o"
    r = subprocess.run(["gcc", *FW_FLAGS, "-c", str(ROOT / "firmware" / "asrota_bringup.c"),
                        "-o", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert out.stat().st_size > 0


def test_ratio_table_compiled_in(table):
    """The library's 33 rows are the register map's, ascending from 3 to 24, and the model's
    divider equation gives each code its ratio."""
    assert table == [(e, fc) for e, fc in rm.RATIOS]
    assert len(table) == 33 and table[0] == (24, rm.FC_RESET) and table[-1][0] == 192
    assert [e for e, _ in table] == sorted({e for e, _ in table})
    for e, fc in table:
        assert divider.fabric_eighths(fc) == e


def test_divider_equation_known_answers():
    """T_fab = T_dco Nsync (N23 - nsw nstep / 8): ratio 3, 24 and 15.75 (a 3/2 pair of
    eighths, so a swapped nsw and nstep or a factor 2 in Nsync shows); invalid codes fail."""
    assert divider.fabric_period_s(250e-12, 0x05) == pytest.approx(750e-12, rel=1e-12, abs=0)
    assert divider.fabric_period_s(250e-12, 0x38) == pytest.approx(6e-9, rel=1e-12, abs=0)
    assert divider.fabric_eighths(0x2E) == 126          # 6 (3 - 3/8)
    assert divider.fabric_eighths(0x2B) == 132          # 6 (3 - 2/8)
    assert divider.phase_divider_fields(0x3D) == (8, 3, 2, 2)
    for bad in (0x06, 0x37, 64, -1, True, 1.5):
        with pytest.raises(ValueError):
            divider.fabric_eighths(bad)


# ---- the cases, on every corner's table --------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_power_up_searches_and_locks(tables, corner):
    """Power-up with a band search from enable: lock claimed only over a window where the
    twin is locked and the detector's error within 20 ps, in a band that reaches 4.0 GHz,
    within the bounded wait."""
    s = shim.Shim(tables[corner], seed=seed_of(corner, 0))
    rc, rep = s.power_up()
    shim.check_lock(s, rc, rep)
    assert rep["restarts"] == 0 and rep["retries"] == 0 and rep["ovf"] == 0
    assert rep["lock_accesses"] <= shim.default_config().lock_wait + 8


@pytest.mark.parametrize("corner", CORNERS)
def test_walk_all_ratios(tables, table, corner):
    """All 33 ratios through RATIO: each fc loaded, its fabric period the ratio's by the
    model's divider equation, lock held, the handshake kept."""
    s = locked_shim(tables[corner], seed_of(corner, 1))
    rc, rep = s.walk()
    shim.check_walk(s, rc, rep, table)
    # each ratio as soon as STATUS.fc_busy allowed: its write, the read-back (fc_req's toggle),
    # FC_HOLD polls of STATUS (the last sees the hold over), the walk's lock read, the next
    # set_ratio's one poll: FC_HOLD + 4 accesses a ratio
    loads = shim.fc_loads(s)
    assert len(loads) == shim.RATIO_COUNT   # 32 changes and the way back to ratio 3
    gaps = {b[0] - a[0] for a, b in zip(loads, loads[1:])}
    assert gaps == {rm.FC_HOLD + 4}, gaps


@pytest.mark.parametrize("corner", CORNERS)
def test_write_inside_hold_taken_after(tables, corner):
    """RATIO 24 (0x38), then 16.5 (0x2B) two edges later, inside the hold: fc keeps 0x38
    through the hold and takes 0x2B at its end; RATIO read back each value at once."""
    s = locked_shim(tables[corner], seed_of(corner, 2))
    assert s.ratio_write(0x38) == shim.OK
    first = s.dev.accesses - 1              # the write; the read-back after it
    assert s.ratio_write(0x2B) == shim.OK
    assert s.ratio_settle() == shim.OK
    shim.check_hold(s, first, 0x38, 0x2B)
    assert shim.loaded_fc(s, s.n) == 0x2B
    t = divider.fabric_period_s(s.rec["period_s"][-1], 0x2B)
    assert t == pytest.approx(16.5 * 250e-12, rel=0.005, abs=0)


def test_set_ratio_waits_for_the_divider_and_gives_up_bounded(tables):
    """set_ratio only where the write can land: with the loop idle (div_rstb low, the divider
    held: STATUS.fc_busy 1) it polls STATUS 4 (FC_HOLD + 1) times, writes nothing and returns
    ERR_RATIO; during a start (div_rstb pulsed, its release hold) it waits, and once the loop
    runs its write reaches fc at its own edge and the divider loads it."""
    s = shim.Shim(tables["tt_0p70_25c"], seed=53)
    assert s.set_ratio(0x38) == shim.ERR_RATIO
    assert s.n == 4 * (rm.FC_HOLD + 1) and set(s.rec["kind"]) == {"r"}
    assert all(a == rm.A_STATUS for a in s.rec["addr"])
    assert shim.loaded_fc(s, s.n) == rm.FC_RESET and s.col("fc")[-1] == rm.FC_RESET
    rc, rep = s.power_up()
    shim.check_lock(s, rc, rep)
    first = s.n
    assert s.set_ratio(0x38) == shim.OK
    w = next(i for i in range(first, s.n) if s.rec["kind"][i] == "w")
    assert s.col("fc")[w] == 0x38 and s.col("fc")[w - 1] == rm.FC_RESET
    assert shim.fc_loads(s)[-1] == (w + 1, 0x38)
    shim.check_handshake(s)


def _step_params():
    return [pytest.param(c, st, id=f"{st}-{c}", marks=(
        [pytest.mark.xfail(strict=True, reason="listed miss: the relock's claim window over 20 ps "
                           "at ss (STEP_MISSES)")] if (c, st) in STEP_MISSES else []))
        for c in CORNERS for st in STEPS]


@pytest.mark.parametrize("corner,step", _step_params())
def test_loss_of_lock_recovered(tables, corner, step):
    """A frequency step of the DCO beyond the loop's reach after lock: lol seen, cleared, the
    band searched again and locked; the stepped table still reaches 4.0 GHz (the case's
    premise, checked)."""
    p = tables[corner]
    s = locked_shim(p, seed_of(corner, 3 if step > 0 else 4))
    at = s.n + 50
    s.step_at(at, step)
    assert shim.reaches_target(p, s.steps[at])
    rc, rep = s.watch(3000)
    shim.check_lol_recovery(s, rc, rep, at)
    assert rep["relock"]["band"] != rep["band_before"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("dead", (1, 2))
def test_dead_ring_restarted(tables, corner, dead):
    """A ring that latches at its first start (the logic's own retry restarts it) or at its
    first two (the logic's retry is spent: ovf; the code's CTRL.restart starts it again)."""
    s = shim.Shim(tables[corner], seed=seed_of(corner, 5 + dead), dead_starts=dead)
    rc, rep = s.power_up()
    shim.check_restart(s, rc, rep, dead, logic_retries=1)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", ("above", "below"))
def test_failed_calibration_reported(tables, corner, side):
    """The corner's table shifted so that its range misses 4.0 GHz (above: every code
    faster, below: every code slower; the logic bench's off-range tables): ERR_CAL, no lock
    claimed, the twin never locked, the DCO stopped."""
    above, below = logic_loop.offrange_tables(tables[corner])
    p = BlockParams.from_dict(above if side == "above" else below)
    assert not shim.reaches_target(p)
    s = shim.Shim(p, seed=seed_of(corner, 8))
    rc, rep = s.power_up()
    shim.check_failed_cal(s, rc, rep)
    assert rep["restarts"] == shim.default_config().restarts


# ---- bounds and arguments ----------------------------------------------------------------
def test_no_loss_without_step(tables):
    """Locked with no step: the watch sees no loss for its whole count and stops there."""
    s = locked_shim(tables["tt_0p70_25c"], 40)
    n0 = s.n
    rc, rep = s.watch(600)
    assert rc == shim.OK and rep["lol_seen"] == 0 and rep["clears"] == 0
    assert s.n - n0 == 600 and max(s.rec["lol"]) == 0


def test_lock_wait_bounded(tables):
    """A lock wait shorter than any lock: ERR_NO_LOCK within its count of accesses, no lock
    claimed, the DCO stopped."""
    s = shim.Shim(tables["tt_0p70_25c"], seed=41)
    cfg = shim.default_config(lock_wait=40, restarts=1)
    rc, rep = s.power_up(cfg)
    assert rc == shim.ERR_NO_LOCK and rep["locked"] == 0 and rep["restarts"] == 1
    # set-up 5, then per start 8 + 40 reads at most, a restart write, the stop 1 + 8
    assert s.n <= 5 + 2 * (8 + 40) + 1 + 9
    assert max(s.rec["locked"]) == 0 and s.rec["en_dco"][-1] == 0


def test_bad_arguments_make_no_access(tables):
    s = shim.Shim(tables["tt_0p70_25c"], seed=42)
    assert s.set_ratio(0x06) == shim.ERR_ARG          # not a valid code
    assert s.ratio_write(0x40) == shim.ERR_ARG
    assert s.power_up(shim.default_config(logic_retries=4))[0] == shim.ERR_ARG
    assert s.power_up(shim.default_config(lock_wait=0))[0] == shim.ERR_ARG
    assert s.n == 0


# ---- callback errors -------------------------------------------------------------------------
def test_callback_error_raised_by_the_shim(tables):
    """An exception inside the read callback: the C code gets a defined failure, stops at
    once (ERR_IO, no further access), and the shim raises it after the call."""
    s = shim.Shim(tables["tt_0p70_25c"], seed=43)
    real, calls = s.logic.read, []

    def failing_read(addr):
        calls.append(addr)
        if len(calls) == 10:
            raise ValueError("planted read failure")
        return real(addr)

    s.logic.read = failing_read
    with pytest.raises(shim.CallbackError) as exc:
        s.power_up()
    assert isinstance(exc.value.__cause__, ValueError)
    assert s.last_rc == shim.ERR_IO
    assert len(calls) == 10 and s.dev.accesses == s.n
    n = s.n
    s.logic.read = real                      # the device works again after the error
    rc, rep = s.power_up()
    assert s.n > n
    shim.check_lock(s, rc, rep, since=n)


def test_write_callback_error_raised(tables):
    s = shim.Shim(tables["tt_0p70_25c"], seed=44)

    def failing_write(addr, data):
        raise KeyError("planted write failure")

    s.logic.write = failing_write
    with pytest.raises(shim.CallbackError) as exc:
        s.power_up()
    assert isinstance(exc.value.__cause__, KeyError)
    assert s.last_rc == shim.ERR_IO and s.n == 0


def test_plant_exhausted_raised(tables):
    """A run longer than the plant was made for: the model's own error, raised by the shim."""
    s = shim.Shim(tables["tt_0p70_25c"], seed=45, n_cycles=100)
    with pytest.raises(shim.CallbackError) as exc:
        s.power_up()
    assert isinstance(exc.value.__cause__, RuntimeError)
    assert "100 cycles" in str(exc.value.__cause__)
    assert s.n == 100 and s.last_rc == shim.ERR_IO


# ---- wrong expectations fail -------------------------------------------------------------
def test_wrong_expectations_fail(tables, table):
    p = tables["tt_0p70_25c"]
    s = locked_shim(p, 46)
    rc, rep = s.walk()
    shim.check_walk(s, rc, rep, table)
    swapped = list(table)
    swapped[5], swapped[6] = swapped[6], swapped[5]
    with pytest.raises(shim.ExpectationError):
        shim.check_walk(s, rc, rep, swapped)
    wrong_fc = [(e, fc) if i != 20 else (e, 0x2E) for i, (e, fc) in enumerate(table)]
    with pytest.raises(shim.ExpectationError):
        shim.check_walk(s, rc, rep, wrong_fc)
    with pytest.raises(shim.ExpectationError):
        shim.check_failed_cal(s, rc, {"locked": 1, "lock_at": 10, "ovf": 0})

    u = shim.Shim(p, seed=58)
    rc, urep = u.power_up()
    shim.check_lock(u, rc, urep)
    with pytest.raises(shim.ExpectationError, match="read high before"):     # a read late
        shim.check_lock(u, rc, {**urep, "lock_at": urep["lock_at"] + 1})
    with pytest.raises(shim.ExpectationError, match="not locked over"):      # a read early
        shim.check_lock(u, rc, {**urep, "lock_at": urep["lock_at"] - 1})

    above, _ = logic_loop.offrange_tables(p)
    f = shim.Shim(BlockParams.from_dict(above), seed=47)
    rc, frep = f.power_up()
    shim.check_failed_cal(f, rc, frep)
    with pytest.raises(shim.ExpectationError):
        shim.check_lock(f, rc, frep)
    with pytest.raises(shim.ExpectationError):       # the right code but a claim
        shim.check_failed_cal(f, rc, {**frep, "locked": 1})

    h = locked_shim(p, 48)
    h.ratio_write(0x38)
    first = h.dev.accesses - 1
    h.ratio_write(0x2B)
    h.ratio_settle()
    shim.check_hold(h, first, 0x38, 0x2B)
    with pytest.raises(shim.ExpectationError):
        shim.check_hold(h, first, 0x2B, 0x38)
    with pytest.raises(shim.ExpectationError):
        shim.check_hold(h, first + 1, 0x38, 0x2B)

    d = shim.Shim(p, seed=49, dead_starts=2)
    rc, drep = d.power_up()
    shim.check_restart(d, rc, drep, 2, 1)
    with pytest.raises(shim.ExpectationError):
        shim.check_restart(d, rc, drep, 1, 1)

    g = locked_shim(p, 50)
    at = g.n + 50
    g.step_at(at, 0.03)
    rc, lrep = g.watch(3000)
    shim.check_lol_recovery(g, rc, lrep, at)
    with pytest.raises(shim.ExpectationError):       # a step placed after the loss
        shim.check_lol_recovery(g, rc, lrep, lrep["lol_at"] + 1)
    with pytest.raises(shim.ExpectationError):
        shim.check_lol_recovery(g, rc, {**lrep, "relocked": 0}, at)


# ---- deliberate bugs in a copy of the code ------------------------------------------------
BUGS = {
    # the lock claimed at the first read with STATUS.locked, without the lock windows
    "claim_at_once": ("            if (held >= CLAIM_WINDOWS * (uint32_t)d->lock_window) {",
                      "            if (held >= 1u) {"),
    # the claim's reads counted from the loop's closing (every read of the running state), not
    # from the flag's first high read: lock claimed at the first read of the flag once two
    # lock windows of the running loop have passed, on reads from before the flag rose
    "claim_before_flag": ("        if (st_bit(d, ASROTA_STATUS_LOCKED_MASK)) {\n            held++;\n"
                          "            if (held >= CLAIM_WINDOWS * (uint32_t)d->lock_window) {\n",
                          "        if (st_state(d) == ASROTA_STATE_RUN) {\n            held++;\n"
                          "            if (held >= CLAIM_WINDOWS * (uint32_t)d->lock_window\n"
                          "                && st_bit(d, ASROTA_STATUS_LOCKED_MASK)) {\n"),
    # the recovery's clear of lol left out before its restart: lol cleared only after the
    # relock (by the clear of a lol raised while it reacquired)
    "late_lol_clear": ("    TRY(clear_lol(dev, rep));\n    /* the loop's reach",
                       "    /* the loop's reach"),
    # standby reported once the entry is seen (HOLD), before the ring has parked
    "standby_at_hold": ("        if (st_state(dev) == ASROTA_STATE_STANDBY) {",
                        "        if (st_state(dev) == ASROTA_STATE_HOLD) {"),
    # the fallback read before the wait (the STANDBY read's 0), not at its end
    "fallback_read_early": ("    rc = wait_lock(dev, bound, rep, &retries);\n    rep->retries = retries;\n"
                            "    *fell_back = (uint32_t)st_bit(dev, ASROTA_STATUS_FALLBACK_MASK);\n",
                            "    *fell_back = (uint32_t)st_bit(dev, ASROTA_STATUS_FALLBACK_MASK);\n"
                            "    rc = wait_lock(dev, bound, rep, &retries);\n    rep->retries = retries;\n"),
    # a ratio set without waiting for the fc hold: RATIO writes land inside the hold
    "no_hold_wait": ("    TRY(asrota_ratio_settle(dev));\n    TRY(asrota_ratio_write(dev, fc));\n"
                     "    return asrota_ratio_settle(dev);",
                     "    return asrota_ratio_write(dev, fc);"),
}


def build_bug(tmp_path, name) -> Path:
    """A copy of the code with BUGS[name] patched in, built with the project's flags."""
    old, new = BUGS[name]
    src = (ROOT / "firmware" / "asrota_bringup.c").read_text()
    assert src.count(old) == 1, f"the text that bug {name} patches is not in the code"
    bug = tmp_path / "asrota_bringup.c"
    bug.write_text(f"/* DELIBERATE TEST BUG {name}: tests/test_firmware.py, not the product */\n"
                   + src.replace(old, new))
    lib = tmp_path / "libbug.so"
    r = subprocess.run(["gcc", *FW_FLAGS, "-fPIC", "-shared", f"-I{ROOT / 'firmware'}",
                        str(bug), "-o", str(lib)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return lib


def test_bug_claim_at_once_caught(tables, tmp_path):
    lib = shim.library(build_bug(tmp_path, "claim_at_once"))
    s = shim.Shim(tables["tt_0p70_25c"], seed=51, lib=lib)
    rc, rep = s.power_up()
    assert rc == shim.OK and rep["locked"] == 1
    with pytest.raises(shim.ExpectationError):
        shim.check_lock(s, rc, rep)


@pytest.mark.parametrize("case", ("power-up", "wake"))
def test_bug_claim_before_flag_caught(tables, tmp_path, case):
    """A claim counted from the loop's closing: at a power-up and at a wake it claims lock
    (rc OK) on reads from before the flag rose, and check_lock fails it."""
    lib = shim.library(build_bug(tmp_path, "claim_before_flag"))
    s = shim.Shim(tables["tt_0p70_25c"], seed=51, lib=lib)
    rc, rep = s.power_up()
    assert rc == shim.OK and rep["locked"] == 1
    if case == "power-up":
        with pytest.raises(shim.ExpectationError, match="not locked over"):
            shim.check_lock(s, rc, rep)
        return
    into_standby(s)
    n1 = s.n
    rc, rep, fb = s.wake()
    assert rc == shim.OK and rep["locked"] == 1 and fb == 0
    with pytest.raises(shim.ExpectationError, match="not locked over"):
        shim.check_lock(s, rc, rep, since=n1, search=False)


def test_bug_no_hold_wait_caught(tables, table, tmp_path):
    lib = shim.library(build_bug(tmp_path, "no_hold_wait"))
    s = shim.Shim(tables["tt_0p70_25c"], seed=52, lib=lib)
    rc, rep = s.power_up()
    shim.check_lock(s, rc, rep)
    rc, rep = s.walk()
    with pytest.raises(shim.ExpectationError):
        shim.check_walk(s, rc, rep, table)


def test_bug_late_lol_clear_caught(tables, tmp_path):
    """A recovery whose lol is cleared only after the relock (the restart written with lol
    still high) still ends OK and relocked, and check_lol_recovery fails it."""
    lib = shim.library(build_bug(tmp_path, "late_lol_clear"))
    g = shim.Shim(tables["tt_0p70_25c"], seed=50, lib=lib)
    rc, rep = g.power_up()
    shim.check_lock(g, rc, rep)
    at = g.n + 50
    g.step_at(at, 0.03)
    rc, lrep = g.watch(3000)
    assert rc == shim.OK and lrep["relocked"] == 1 and lrep["clears"] >= 1
    assert g.col("lol")[lrep["cleared_at"] - 1] == 0        # the late clear did clear it
    with pytest.raises(shim.ExpectationError, match="restart write"):
        shim.check_lol_recovery(g, rc, lrep, at)


def test_bug_standby_at_hold_caught(tables, tmp_path):
    """A standby reported at HOLD (the ring still running, not yet parked): OK from the C
    code, and check_standby fails it."""
    lib = shim.library(build_bug(tmp_path, "standby_at_hold"))
    s = shim.Shim(tables["tt_0p70_25c"], seed=57, lib=lib)
    rc, rep = s.power_up()
    assert rc == shim.OK
    c0, n0 = s.logic.read(rm.A_CTRL), s.n
    rc = s.standby()
    assert rc == shim.OK and s.col("state")[-1] == rm.STATE["HOLD"]
    with pytest.raises(shim.ExpectationError):
        shim.check_standby(s, rc, n0, c0)


def test_bug_fallback_read_early_caught(tables, tmp_path):
    """The fallback read before the wait: a wake after a drift falls back and locks with
    fell_back 0, and check_wake fails it."""
    lib = shim.library(build_bug(tmp_path, "fallback_read_early"))
    p = tables["tt_0p70_25c"]
    s = shim.Shim(p, seed=seed_of("tt_0p70_25c", 13), lib=lib)
    rc, rep = s.power_up()
    assert rc == shim.OK
    stored = into_standby(s)
    s.offset_at(s.n, shim.drift_offset_s(p, stored[0]))
    rc, rep, fb, n1, c1 = wake(s)
    assert rc == shim.OK and fb == 0 and s.col("fallback")[-1] == 1
    with pytest.raises(shim.ExpectationError, match="fell_back"):
        shim.check_wake(s, rc, rep, fb, n1, c1, fallback=True, stored=stored)


def test_report_prints_every_case(capsys):
    """firmware/report.py (the generator of docs/firmware.md's results) runs every case on
    every corner, names its run and source, and exits 0 only when all are met."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("asrota_fw_report",
                                                  ROOT / "firmware" / "report.py")
    report = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(report)
    assert report.main() == 0
    out = capsys.readouterr().out
    assert "commit " in out and "source: model and logic twin" in out
    rows = [ln for ln in out.splitlines() if ln.startswith("| ") and "_0p" in ln]
    assert len(rows) == (9 + len(WAKE_CASES) + 3) * len(CORNERS)
    missed = [ln for ln in rows if "| met |" not in ln]
    assert len(missed) == len(WAKE_MISSES) + len(STEP_MISSES)
    assert all("| listed miss (" in ln for ln in missed)
    assert all(f"| {c} | wake at the stored point, case {k} |" in "".join(missed)
               for c, k in WAKE_MISSES)
    assert all(f"| {c} | frequency step {st * 100:+.0f} % |" in "".join(missed)
               for c, st in STEP_MISSES)


# ---- standby and wake --------------------------------------------------------------------
WAKE_CASES = (9, 10, 11, 12)
# Listed misses among the wake cases, (corner, case): none (firmware/report.py's LISTED holds
# the same rows).
WAKE_MISSES: set[tuple[str, int]] = set()
# A wake at the stored point that falls back to a band search with the loop locked (seed 121 at
# ff, one of 108 wakes in the sweep of docs/firmware.md, "The lock claim"): a listed miss of
# the logic, test_wake_keeps_the_stored_point_ff_seed_121.
WAKE_FALLBACK_MISS = ("ff_0p735_0c", 121)


def _wake_params():
    out = []
    for c in CORNERS:
        for case in WAKE_CASES:
            marks = ([pytest.mark.xfail(strict=True, reason="listed miss: the claim's window "
                                        "over 20 ps at ss (WAKE_MISSES)")]
                     if (c, case) in WAKE_MISSES else [])
            out.append(pytest.param(c, case, marks=marks, id=f"{c}-{case}"))
    return out


@pytest.mark.parametrize("corner,case", _wake_params())
def test_wake_at_the_stored_point(tables, corner, case):
    """Locked, standby (HOLD 2 edges with the ring running and the divider in reset, then the
    ring parked, band and word kept), kept 90 accesses, then the wake: the path RELEASE,
    START, ALIGN, RUN from the stored band and word, the lock claimed by the checks of a lock
    with no band search, at the stored band, lol and STATUS.fallback 0, fell_back 0."""
    s = started_shim(tables[corner], seed_of(corner, case))
    stored = into_standby(s)
    rc, rep, fb, n1, c1 = wake(s)
    shim.check_wake(s, rc, rep, fb, n1, c1, fallback=False, stored=stored)
    assert rep["restarts"] == 0 and rep["retries"] == 0 and rep["ovf"] == 0
    assert max(s.rec["lol"]) == 0
    shim.check_fc_whole(s)


@pytest.mark.xfail(strict=True, raises=shim.ExpectationError,
                   reason="listed miss of the logic: the wake's gear reaches the tracking gains "
                   "before the claim, whose windows then see fewer than LOCKCLAIM.M changes; "
                   "the watch falls back with the loop locked")
def test_wake_keeps_the_stored_point_ff_seed_121(tables):
    """The wake case at ff with seed 121 (WAKE_FALLBACK_MISS): kept at the stored point
    (check_wake, no fallback).  It falls back to a band search (STATUS.fallback, fell_back 1)
    although the detector's error stays within the lock rows' 20 ps at every cycle from the
    loop's closing to the fallback and the twin never claims: the gear, which a wake steps from
    its first stage without waiting for the claim, reaches the tracking gains within the
    watch, and at their slow limit cycle the claim windows see fewer than LOCKCLAIM.M changes.
    The band search then locks (rc OK); check_wake fails on fell_back.  A wake that keeps its
    point passes check_wake: the strict xfail then fails as XPASS."""
    corner, seed = WAKE_FALLBACK_MISS
    s = started_shim(tables[corner], seed)
    stored = into_standby(s)
    rc, rep, fb, n1, c1 = wake(s)
    assert rc == shim.OK and rep["locked"] == 1
    if fb == 1:                             # the miss: the loop was locked when it fell back
        run0 = shim.ctrl_writes(s, n1)[0] + 5             # the first RUN row: the loop closed
        st = s.col("state")
        f = run0 + int(np.argmax(st[run0:] == rm.STATE["LOAD"]))   # the fallback's LOAD
        err = s.plant.errs[run0:f]
        assert st[f] == rm.STATE["LOAD"] and np.all(s.col("claimed")[run0:f] == 0)
        assert (np.sum(np.isfinite(err)) > f - run0 - 4
                and np.nanmax(np.abs(err)) <= shim.LOCK_ERR_S)
    shim.check_wake(s, rc, rep, fb, n1, c1, fallback=False, stored=stored)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", (1, -1))
def test_wake_after_drift_falls_back_and_locks(tables, corner, sign):
    """The DCO's table moved in standby (from the access after the kept standby) by its fine
    range at the stored band plus one band step, slower (+) or faster (-): no word of the
    stored band reaches 4.0 GHz (the case's premise, checked) and the moved table still
    does; the wake falls back to a band search (STATUS.fallback 1, fell_back 1) which locks
    in another band by the checks of a lock."""
    p = tables[corner]
    s = started_shim(p, seed_of(corner, 13 if sign > 0 else 14))
    stored = into_standby(s)
    off = sign * shim.drift_offset_s(p, stored[0])
    assert off * sign > float(p.dt_band_s[0])                     # more than a band
    assert not shim._covers(p, stored[0], off) and shim.reaches_target(p, off)
    s.offset_at(s.n, off)                             # the ring parked since the entry
    rc, rep, fb, n1, c1 = wake(s)
    shim.check_wake(s, rc, rep, fb, n1, c1, fallback=True, stored=stored)
    assert rep["band"] != stored[0] and rep["searched"] == 1 and rep["restarts"] == 0
    assert s.col("offset_s")[-1] == off and s.col("offset_s")[n1] == off
    assert np.all(s.col("en_dco")[n1:n1 + 5] == 0)      # moved with the ring parked


@pytest.mark.parametrize("corner", CORNERS)
def test_ratio_written_just_before_standby_lands_whole(tables, corner):
    """RATIO 0x38 (24) written with asrota_ratio_write (set_ratio's write, without its last
    wait) just before asrota_standby: the handshake under way at the entry, the divider's
    reset takes the code at its pins; fc never changes in standby or within the release's
    hold; the divider's code goes from 0x05 to 0x38 and nothing else, and after the wake fc
    is 0x38 with the divider holding it."""
    s = started_shim(tables[corner], seed_of(corner, 15))
    assert s.ratio_write(0x38) == shim.OK
    w = s.n - 2                                       # the RATIO write's row
    into_standby(s)
    rc, rep, fb, n1, c1 = wake(s)
    assert rc == shim.OK and rep["locked"] == 1
    shim.check_fc_whole(s)
    fc = s.col("fc")
    assert fc[w] == 0x38 and fc[w - 1] == rm.FC_RESET and np.all(fc[w:] == 0x38)
    held = [shim.divider_fc(s, k) for k in range(w - 2, s.n + 1)]
    assert [a for a, b in zip(held, [None] + held) if a != b] == [rm.FC_RESET, 0x38]
    assert shim.divider_fc(s, s.n) == 0x38 and s.logic.read(rm.A_RATIO) == 0x38
    assert s.ratio_settle() == shim.OK


def test_ratio_written_in_standby_goes_out_after_the_wake(tables):
    """In standby set_ratio waits (STATUS.fc_busy 1: the divider held), writes nothing and
    gives ERR_RATIO after its 36 reads; the raw write is kept in RATIO (read back at once)
    while fc holds the old code, and goes out after the wake's release and its FC_HOLD hold,
    its fc_req toggle an edge later: the divider holds 0x2B."""
    s = started_shim(tables["tt_0p70_25c"], seed_of("tt_0p70_25c", 16))
    into_standby(s)
    n0 = s.n
    assert s.set_ratio(0x2B) == shim.ERR_RATIO
    assert s.n - n0 == 4 * (rm.FC_HOLD + 1) and set(s.rec["kind"][n0:]) == {"r"}
    assert s.ratio_write(0x2B) == shim.OK
    assert np.all(s.col("fc")[n0:] == rm.FC_RESET)
    rc, rep, fb, n1, c1 = wake(s)
    assert rc == shim.OK and rep["locked"] == 1
    fc, rb = s.col("fc"), s.col("div_rstb")
    rel = n1 + int(np.argmax(rb[n1:] == 1))           # the wake's release
    ch = n1 + int(np.argmax(fc[n1:] == 0x2B))
    assert ch - rel >= rm.FC_HOLD and np.all(fc[ch:] == 0x2B)
    shim.check_fc_whole(s)
    assert shim.divider_fc(s, s.n) == 0x2B and shim.fc_loads(s)[-1] == (ch + 1, 0x2B)


def test_standby_refused_where_the_loop_does_not_run(tables):
    """The loop idle (never enabled): asrota_standby writes CTRL with standby, polls STATUS
    16 times, withdraws the request (CTRL written again without it) and gives ERR_STANDBY;
    the twin stays idle, CTRL reads 0."""
    s = shim.Shim(tables["tt_0p70_25c"], seed=54)
    assert s.standby() == shim.ERR_STANDBY
    kinds = s.rec["kind"]
    assert s.n == 1 + 1 + 16 + 1 and kinds[1] == "w" and kinds[-1] == "w"
    assert s.rec["data"][1] == rm.CTRL_STANDBY and s.rec["data"][-1] == 0
    assert set(s.rec["state"]) == {0} and s.logic.read(rm.A_CTRL) == 0


def test_wake_outside_standby_and_bad_arguments(tables):
    """A wake of a running loop: one STATUS read, nothing written, ERR_STANDBY; a NULL
    fell_back or report: ERR_ARG with no access; the loop still locked."""
    s = started_shim(tables["tt_0p70_25c"], 55)
    n0 = s.n
    rc, rep, fb = s.wake()
    assert rc == shim.ERR_STANDBY and fb == 0 and rep["locked"] == 0
    assert s.n - n0 == 1 and s.rec["kind"][n0:] == ["r"] and s.rec["addr"][n0] == rm.A_STATUS
    r = shim.LockReport()
    assert s._call("asrota_wake", None, shim.ctypes.byref(r), None) == shim.ERR_ARG
    assert s._call("asrota_wake", None, None, shim.ctypes.byref(shim.U32())) == shim.ERR_ARG
    assert s.lib.asrota_standby(None) == shim.ERR_ARG
    assert s.n - n0 == 1 and s.col("locked")[-1] == 1


def test_wake_bounded(tables):
    """A wake whose lock wait (1 read) is shorter than any claim: ERR_NO_LOCK after 8 +
    WAKE_CLAIMS LOCKCLAIM.W + 1 reads (with its 5 set-up accesses and the stop's 2 to 9), no
    lock claimed, the DCO stopped."""
    s = started_shim(tables["tt_0p70_25c"], 56)
    into_standby(s)
    n0 = s.n
    rc, rep, fb = s.wake(shim.default_config(lock_wait=1, restarts=0))
    cw = int(s.dev.claim_window)
    assert rc == shim.ERR_NO_LOCK and rep["locked"] == 0
    bound = 8 + rm.WAKE_CLAIMS * cw + 1
    assert 5 + bound + 2 <= s.n - n0 <= 5 + bound + 9      # set-up 5, the reads, the stop
    assert s.rec["en_dco"][-1] == 0 and s.col("state")[-1] == 0


def test_standby_wrong_expectations_fail(tables):
    """The standby checks fail on what they must catch: a wake that kept its point checked as
    a fallback, a fallback checked as kept, a wrong stored point, a standby whose CTRL lost a
    bit."""
    p = tables["tt_0p70_25c"]
    s = started_shim(p, seed_of("tt_0p70_25c", 9))
    c0, n0 = s.logic.read(rm.A_CTRL), s.n
    rc = s.standby()
    shim.check_standby(s, rc, n0, c0)
    with pytest.raises(shim.ExpectationError):
        shim.check_standby(s, rc, n0, c0 | rm.CTRL_PRESET)
    stored = (int(s.col("band")[-1]), int(s.col("word")[-1]))
    rc, rep, fb, n1, c1 = wake(s)
    shim.check_wake(s, rc, rep, fb, n1, c1, fallback=False, stored=stored)
    with pytest.raises(shim.ExpectationError):
        shim.check_wake(s, rc, rep, fb, n1, c1, fallback=True, stored=stored)
    with pytest.raises(shim.ExpectationError):
        shim.check_wake(s, rc, rep, fb, n1, c1, fallback=False,
                        stored=(stored[0] + 1, stored[1]))
    d = started_shim(p, seed_of("tt_0p70_25c", 13))
    stored = into_standby(d)
    d.offset_at(d.n, shim.drift_offset_s(p, stored[0]))
    rc, rep, fb, n1, c1 = wake(d)
    shim.check_wake(d, rc, rep, fb, n1, c1, fallback=True, stored=stored)
    with pytest.raises(shim.ExpectationError):
        shim.check_wake(d, rc, rep, fb, n1, c1, fallback=False, stored=stored)
