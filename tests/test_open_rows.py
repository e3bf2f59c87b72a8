"""benches/open_rows.py: the main job's end, 0 only when every missed row stands in the pending
file (made-up sim outputs and pending rows)."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import open_rows  # noqa: E402

PENDING = [("asrota:spec:model_agreement", "missed, attempt 3"),
           ("asrota-w2:spec:det_jitter", "2x only")]
MET = "row lock_typical, met on the schematic: 1 (at least 1) at tt_0p70_25c\n"
MISS_AGREE = "row model_agreement, missed on the schematic: 56 % (at most 20) at tt_0p70_25c\n"
MISS_JIT = "row det_jitter, missed on the schematic: 9 ps (at most 8) at tt_0p70_25c\n"
UNMEASURED = "row det_jitter, not measured: 1 of 1 runs gave no value\n"


def test_all_met_is_zero():
    code, lines = open_rows.verdict(MET, PENDING, "asrota-w1", 0)
    assert code == 0 and lines[-1] == "every row met"


def test_a_pending_miss_is_zero_and_named():
    code, lines = open_rows.verdict(MET + MISS_AGREE, PENDING, "asrota-w1", 1)
    assert code == 0
    assert any("model_agreement" in ln and "open (asrota:spec:model_agreement" in ln for ln in lines)


def test_a_miss_not_pending_is_one_in_either_order():
    for text in (MISS_AGREE + MISS_JIT, MISS_JIT + MISS_AGREE):
        code, lines = open_rows.verdict(MET + text, PENDING, "asrota-w1", 1)
        assert code == 1
        assert any("det_jitter" in ln and "does not list it" in ln for ln in lines)


def test_a_key_narrowed_to_the_other_variant_does_not_cover():
    # asrota-w2:spec:det_jitter covers the 2x run only
    assert open_rows.verdict(MISS_JIT, PENDING, "asrota-w1", 1)[0] == 1
    assert open_rows.verdict(MISS_JIT, PENDING, "asrota-w2", 1)[0] == 0


def test_an_unmeasured_row_counts_as_a_miss():
    assert open_rows.verdict(MET + UNMEASURED, PENDING, "asrota-w1", 1)[0] == 1


def test_no_row_or_a_failed_run_is_no_pass(tmp_path):
    assert open_rows.verdict("", PENDING, "asrota-w1", 0)[0] == 1
    assert open_rows.verdict("garbled\nrow , met\n", PENDING, "asrota-w1", 0)[0] == 1
    assert open_rows.verdict(MET, PENDING, "asrota-w1", 2)[0] == 1
    assert open_rows.main([str(tmp_path / "nosuch.txt")]) == 1
