"""The bring-up code's cases on every corner's block table, as a Markdown table of results.

The cases and seeds of tests/test_firmware.py (firmware/shim.py's checks decide each row's
verdict: "met", the check's message, or "listed miss (...)" for a row that
tests/test_firmware.py lists as a miss), through build/firmware/libasrota_fw.so (`make build`)
against the model closed around the logic's twin, on the block tables as the logic bench loads
them (benches/logic/logic_loop.py load_table: the DCO anchored at each table's lock code).  Counts are accesses, one reference cycle
(4 ns) each.

  python3 firmware/report.py        print the table (docs/firmware.md holds its output)
"""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for path in (ROOT / "benches" / "logic", HERE, ROOT):
    if str(path) in sys.path:
        sys.path.remove(str(path))
    sys.path.insert(0, str(path))

import logic_loop  # noqa: E402
import shim  # noqa: E402
from model.params import BlockParams  # noqa: E402

CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")
STEPS = (0.03, -0.03)
WAKE_CASES = (9, 10, 11, 12)          # tests/test_firmware.py's wake cases
STANDBY_CALLS = 30                    # asrota_standby calls that keep a standby
# tests/test_firmware.py's listed misses among these rows (WAKE_MISSES, STEP_MISSES): (corner,
# case); none
LISTED: set[tuple[str, str]] = set()


def seed_of(corner, case):
    """tests/test_firmware.py's seed of a case at a corner."""
    return 1 + 10 * CORNERS.index(corner) + case


def verdict(check, *args, **kw) -> str:
    try:
        check(*args, **kw)
    except AssertionError as exc:
        return f"MISS: {exc}"
    return "met"


def _standby(s):
    """asrota_standby checked, kept STANDBY_CALLS calls; (stored band, word)."""
    c0, n0 = s.logic.read(shim.rm.A_CTRL), s.n
    e = shim.check_standby(s, s.standby(), n0, c0)
    for _ in range(STANDBY_CALLS):
        s.standby()
    return int(s.col("band")[e - 1]), int(s.col("word")[e - 1])


def _wake(s):
    c1, n1 = s.logic.read(shim.rm.A_CTRL), s.n
    rc, rep, fb = s.wake()
    return rc, rep, fb, n1, c1


def standby_rows(c, p) -> list[tuple]:
    out = []
    for case in WAKE_CASES:
        s = shim.Shim(p, seed=seed_of(c, case))
        s.power_up()
        stored = _standby(s)
        rc, rep, fb, n1, c1 = _wake(s)
        out.append((c, f"wake at the stored point, case {case}",
                    verdict(shim.check_wake, s, rc, rep, fb, n1, c1, fallback=False,
                            stored=stored),
                    f"claim {rep['lock_accesses']} after the wake write, band {stored[0]} to "
                    f"{rep['band']}, fell_back {fb}, search {rep['searched']}"))
    for sign in (1, -1):
        s = shim.Shim(p, seed=seed_of(c, 13 if sign > 0 else 14))
        s.power_up()
        stored = _standby(s)
        off = sign * shim.drift_offset_s(p, stored[0])
        s.offset_at(s.n, off)
        rc, rep, fb, n1, c1 = _wake(s)
        out.append((c, f"wake after a drift of {off * 1e12:+.2f} ps in standby",
                    verdict(shim.check_wake, s, rc, rep, fb, n1, c1, fallback=True,
                            stored=stored),
                    f"fell_back {fb}, band {stored[0]} to {rep['band']}, claim "
                    f"{rep['lock_accesses']} after the wake write"))
    s = shim.Shim(p, seed=seed_of(c, 15))
    s.power_up()
    s.ratio_write(0x38)
    _standby(s)
    rc, rep, fb, n1, c1 = _wake(s)
    v = verdict(shim.check_fc_whole, s)
    if v == "met" and not (rc == shim.OK and shim.divider_fc(s, s.n) == 0x38):
        v = f"MISS: rc {rc}, the divider holds {shim.divider_fc(s, s.n):#04x}"
    out.append((c, "RATIO 0x38 written just before standby", v,
                f"the divider holds {shim.divider_fc(s, s.n):#04x} after the wake, rc {rc}"))
    return out


def rows(tables) -> list[tuple]:
    table = shim.ratio_table()
    out = []
    for c in CORNERS:
        p = tables[c]
        s = shim.Shim(p, seed=seed_of(c, 0))
        rc, rep = s.power_up()
        out.append((c, "power-up, band search, lock", verdict(shim.check_lock, s, rc, rep),
                    f"claim {rep['lock_accesses']} after enable "
                    f"({rep['lock_accesses'] * 4e-3:.2f} us), band {rep['band']}, "
                    f"word {rep['word'] / 256:.2f}"))
        s = shim.Shim(p, seed=seed_of(c, 1))
        s.power_up()
        n0 = s.n
        rc, rep = s.walk()
        out.append((c, "33 ratios, 3 to 24 and back to 3",
                    verdict(shim.check_walk, s, rc, rep, table),
                    f"{rep['done']} set, {s.n - n0} accesses; fabric periods by the divider "
                    "equation"))
        s = shim.Shim(p, seed=seed_of(c, 2))
        s.power_up()
        s.ratio_write(0x38)
        first = s.dev.accesses - 1
        s.ratio_write(0x2B)
        s.ratio_settle()
        out.append((c, "RATIO 0x2B written inside 0x38's hold",
                    verdict(shim.check_hold, s, first, 0x38, 0x2B),
                    f"0x2B out {shim.fc_loads(s)[-1][0] - first} edges after 0x38"))
        for f in STEPS:
            s = shim.Shim(p, seed=seed_of(c, 3 if f > 0 else 4))
            s.power_up()
            at = s.n + 50
            s.step_at(at, f)
            rc, rep = s.watch(3000)
            r = rep["relock"]
            out.append((c, f"frequency step {f * 100:+.0f} %",
                        verdict(shim.check_lol_recovery, s, rc, rep, at),
                        f"lol seen {rep['lol_at'] - at} after the step, cleared, band "
                        f"{rep['band_before']} to {r['band']}, relock {r['lock_accesses']}"))
        for d in (1, 2):
            s = shim.Shim(p, seed=seed_of(c, 5 + d), dead_starts=d)
            rc, rep = s.power_up()
            out.append((c, "ring dead at its first start" if d == 1 else
                        f"ring dead at its first {d} starts",
                        verdict(shim.check_restart, s, rc, rep, d, 1),
                        f"logic retries {rep['retries']}, restarts {rep['restarts']}, claim "
                        f"{rep['lock_accesses']}"))
        above, below = logic_loop.offrange_tables(p)
        for side, t in (("above", above), ("below", below)):
            s = shim.Shim(BlockParams.from_dict(t), seed=seed_of(c, 8))
            rc, rep = s.power_up()
            out.append((c, f"range misses 4.0 GHz ({side})",
                        verdict(shim.check_failed_cal, s, rc, rep),
                        f"code {rc} ({shim.library().asrota_status_name(rc).decode()}), "
                        f"{rep['restarts']} restarts, {s.n} accesses, no lock"))
        out += standby_rows(c, p)
    for i, (c, case, v, res) in enumerate(out):
        if (c, case) in LISTED:
            out[i] = (c, case, f"listed miss ({v})" if v != "met" else "MET: no longer a "
                      "listed miss", res)
    return out


def main() -> int:
    tables = {c: logic_loop.load_table(ROOT / "tests" / "cases" / f"blocks_{c}.json")
              for c in CORNERS}
    t0 = time.time()
    rs = rows(tables)
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "firmware",
                            "model"], capture_output=True, text=True).stdout.strip()
    print(f"Run {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}, commit {commit}"
          f"{' with local changes' if dirty else ''}, {time.time() - t0:.1f} s; source: model "
          "and logic twin (model.loop.Plant around model.logic_twin.AsrotaLogic), the block "
          "tables of tests/cases with the DCO anchored at their recorded lock codes "
          "(logic_loop.load_table).\n")
    print("| corner | case | verdict | result (counts in accesses, 4 ns each) |")
    print("|---|---|---|---|")
    for c, case, v, res in rs:
        print(f"| {c} | {case} | {v} | {res} |")
    return 0 if all(v == "met" or v.startswith("listed miss") for _, _, v, _ in rs) else 1


if __name__ == "__main__":
    sys.exit(main())
