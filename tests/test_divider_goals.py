"""benches/divider_goals.py: the divider bench's own figures against their bounds (the stand-in
for the goals that signoff's goals check can't see), on report folders written here."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_goals as dg  # noqa: E402

GOOD = {"two_hot_cycles": "0", "torn_changes": "0", "reset_min_phase_pct": "48.7",
        "first_period_error_ps": "1.5"}


def report(tmp_path, per_corner=None, drop=None):
    per_corner = per_corner or {}
    for corner in dg.CORNERS:
        if corner == drop:
            continue
        figs = dict(GOOD, **per_corner.get(corner, {}))
        d = tmp_path / "spec" / "divider" / corner
        d.mkdir(parents=True)
        text = "note: a bench note\nperiod_error_pct = 0.03\n"
        text += "".join(f"{k} = {v}\n" for k, v in figs.items() if v is not None)
        (d / "command.log").write_text(text)
    return tmp_path


def test_all_met(tmp_path):
    ok, lines = dg.judge(report(tmp_path))
    assert ok
    assert any("reset_min_phase_pct = 48.7" in x and "met" in x for x in lines)


@pytest.mark.parametrize("name,value", [("two_hot_cycles", "1"), ("torn_changes", "2"),
                                        ("reset_min_phase_pct", "39.9"),
                                        ("reset_min_phase_pct", "16")])
def test_gating_miss_fails(tmp_path, name, value):
    ok, _ = dg.judge(report(tmp_path, {"ss_0p665_100c": {name: value}}))
    assert not ok


def test_reset_phase_at_bound_met(tmp_path):
    ok, _ = dg.judge(report(tmp_path, {"ff_0p735_0c": {"reset_min_phase_pct": "40"}}))
    assert ok


def test_first_period_over_target_printed_not_gating(tmp_path):
    ok, lines = dg.judge(report(tmp_path, {"tt_0p70_25c": {"first_period_error_ps": "4"}}))
    assert ok
    assert any("first_period_error_ps = 4" in x and "missed, printed only" in x for x in lines)


@pytest.mark.parametrize("a,b", [("3.1", "0.9"), ("0.9", "3.1")])
def test_worst_first_period_either_order(tmp_path, a, b):
    _, lines = dg.judge(report(tmp_path, {"tt_0p70_25c": {"first_period_error_ps": a},
                                          "ss_0p665_100c": {"first_period_error_ps": b}}))
    worst = [x for x in lines if x.startswith("divider worst first_period_error_ps")][0]
    assert "3.1 at " + ("tt_0p70_25c" if a == "3.1" else "ss_0p665_100c") in worst


@pytest.mark.parametrize("a,b", [("41", "45"), ("45", "41")])
def test_worst_reset_phase_is_smallest_either_order(tmp_path, a, b):
    _, lines = dg.judge(report(tmp_path, {"tt_0p70_25c": {"reset_min_phase_pct": a},
                                          "ff_0p735_0c": {"reset_min_phase_pct": b}}))
    worst = [x for x in lines if x.startswith("divider worst reset_min_phase_pct")][0]
    assert "41 at " + ("tt_0p70_25c" if a == "41" else "ff_0p735_0c") in worst


def test_missing_corner_fails(tmp_path):
    with pytest.raises(dg.GoalError):
        dg.judge(report(tmp_path, drop="ff_0p735_0c"))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(dg.GoalError):
        dg.judge(report(tmp_path, {"tt_0p70_25c": {"torn_changes": None}}))


@pytest.mark.parametrize("text", ["failed", "nan", "0x"])
def test_failed_or_garbled_figure_fails(tmp_path, text):
    with pytest.raises(dg.GoalError):
        dg.judge(report(tmp_path, {"ss_0p665_100c": {"two_hot_cycles": text}}))


def test_main_exit_codes(tmp_path, capsys):
    assert dg.main([str(report(tmp_path / "a"))]) == 0
    assert dg.main([str(report(tmp_path / "b", {"tt_0p70_25c": {"torn_changes": "1"}}))]) == 1
    assert dg.main([str(tmp_path / "nothing")]) == 1
    assert dg.main([]) == 2
