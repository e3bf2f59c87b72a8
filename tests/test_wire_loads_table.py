"""benches/wire_loads_table.py: the table of every specification row at 1x and 2x wire loads,
read from two sign-off reports (hand-made test inputs in tests/cases/wire_loads/, made-up
figures) and the specification's limits file; and the 2x column carried over from a table the
script wrote before (the committed docs/wire_loads.md, read only, and tables of the test runs
written here), with rows whose 2x figure is not comparable."""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wire_loads_table as wlt  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wire_loads"
LIMITS = ROOT / "signoff" / "asrota.limits.toml"


def _build(w1=CASES / "w1", w2=CASES / "w2", pending=CASES / "pending", notes=CASES / "notes.md"):
    return wlt.build(w1, w2, LIMITS, pending, notes, "python3 benches/wire_loads_table.py")


def _line(text, row, corner):
    hits = [ln for ln in text.splitlines() if ln.startswith(f"| {row} | ") and f" | {corner} | " in ln]
    assert len(hits) == 1, (row, corner, hits)
    cells = [c.strip() for c in hits[0].strip("|").split(" | ")]
    keys = ["row", "figure", "corner", "limit", "1x", "2x", "change", "change_pct", "margin",
            "margin_pct", "state1", "state2", "netlist"]
    assert len(cells) == len(keys)
    return dict(zip(keys, cells))


def _copy(tmp_path, run="w2"):
    dst = tmp_path / run
    shutil.copytree(CASES / run, dst)
    return dst


def test_max_row_change_and_margin_known_answer():
    # det_jitter, at most 8 ps: 2.0 ps at 1x, 3.0 ps at 2x (tt)
    text, _ = _build()
    r = _line(text, "det_jitter", "tt_0p70_25c")
    assert (r["1x"], r["2x"]) == ("2", "3")
    assert r["change"] == "+1" and r["change_pct"] == "+50 %"       # 2x minus 1x, not 1x minus 2x
    assert r["margin"] == "+5" and r["margin_pct"] == "+62.5 %"     # 8 - 3, of 8
    assert r["limit"] == "at most 8 ps" and r["state1"] == "met" and r["state2"] == "met"
    # at ss the 2x figure 9 ps misses by 1 ps: a negative margin, and no pending row covers it
    # (asrota-w1:spec:det_jitter is narrowed to the 1x run)
    r = _line(text, "det_jitter", "ss_0p665_100c")
    assert r["change"] == "+6" and r["change_pct"] == "+200 %"
    assert r["margin"] == "-1" and r["margin_pct"] == "-12.5 %"
    assert r["state2"] == "missed"


def test_min_row_change_and_margin_known_answer():
    # band_overlap, at least 20 %: 40 at 1x, 30 at 2x (tt); 36 and 24 at ff
    text, _ = _build()
    r = _line(text, "band_overlap", "tt_0p70_25c")
    assert r["change"] == "-10" and r["change_pct"] == "-25 %"
    assert r["margin"] == "+10" and r["margin_pct"] == "+50 %"      # 30 - 20, of 20
    r = _line(text, "band_overlap", "ff_0p735_0c")
    assert r["change"] == "-12" and r["change_pct"] == "-33.3 %"
    assert r["margin"] == "+4" and r["margin_pct"] == "+20 %"
    assert r["limit"] == "at least 20 %"


def test_margin_takes_the_nearer_bound_in_either_order():
    row = wlt.Row(name="x", figure="b.x", unit="ps", corners=["tt"], about="", stretch=False,
                  min=10.0, max=30.0)
    assert wlt.margin(row, 12.0) == pytest.approx((2.0, 20.0))      # 2 above the min of 10
    assert wlt.margin(row, 27.0) == pytest.approx((3.0, 10.0))      # 3 below the max of 30
    assert wlt.margin(row, 35.0) == pytest.approx((-5.0, -100.0 / 6))
    zero = wlt.Row(name="z", figure="b.z", unit="ns", corners=["tt"], about="", stretch=False,
                   min=0.0)
    assert wlt.margin(zero, -0.25) == (-0.25, None)                 # no share of a zero limit
    flag = wlt.Row(name="f", figure="b.f", unit="", corners=["tt"], about="", stretch=False,
                   min=1.0)
    assert wlt.change(flag, 1.0, 0.0) == (-1.0, None)               # no % for a flag


def test_row_and_corner_missing_from_2x_read_not_run():
    text, column = _build()
    for corner in ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c"):
        r = _line(text, "phase_spacing", corner)                   # the whole row is missing
        assert r["2x"] == "not run" and r["change"] == "not run" and r["margin"] == "not run"
        assert r["state1"] == "met" and r["state2"].startswith("not run")
    r = _line(text, "det_jitter", "ff_0p735_0c")                   # one corner is missing
    assert r["1x"] == "2.5" and r["2x"] == "not run"
    assert r["change"] == r["change_pct"] == r["margin"] == r["margin_pct"] == "not run"
    assert r["state2"] == "not run"
    assert "| det_jitter | 3 / 9 / not run |" in column
    assert "| phase_spacing | not run / not run / not run |" in column
    assert "| lock_typical | 1 (tt only) |" in column


def test_pending_reasons_carried_over_with_narrowed_keys():
    text, _ = _build()
    refs = {ln.split(",")[0][2:]: ln for ln in text.splitlines() if ln.startswith("- P")}
    r = _line(text, "phase_spacing", "tt_0p70_25c")
    assert r["state1"] == "met"                                     # 1x: the narrowed key is not its
    ref = r["state2"].split("(")[1].rstrip(")")
    assert "`asrota-w2:spec:phase_spacing`: made-up reason C" in refs[ref]
    r = _line(text, "model_agreement", "tt_0p70_25c")               # asrota: covers both variants
    assert r["state1"] == r["state2"] and r["state1"].startswith("missed, pending (P")
    ref = r["state1"].split("(")[1].rstrip(")")
    assert "made-up reason A" in refs[ref]
    assert _line(text, "model_agreement", "ss_0p665_100c")["state2"] == "met"
    r = _line(text, "power", "tt_0p70_25c")
    assert r["state1"].startswith("not run, pending") and r["1x"] == "not run"
    assert "made-up reason B" in text
    assert "made-up reason D" not in text                           # covers nothing that misses
    assert "wire_loads_doubled" not in text


def test_pending_key_matching():
    pend = [("asrota:spec:model_agreement", "general"),
            ("asrota-w2:spec:model_agreement", "narrowed"),
            ("asrota-w1:spec:lock_time", "w1 only"),
            ("asrota*:spec:flow_*", "pattern"),
            ("other:spec:lock_time", "another design")]
    assert wlt.pending_for(pend, "asrota-w2", "model_agreement")[1] == "narrowed"
    assert wlt.pending_for(pend, "asrota-w1", "model_agreement")[1] == "general"
    assert wlt.pending_for(pend, "asrota", "model_agreement")[1] == "general"
    assert wlt.pending_for(pend, "asrota-w2", "lock_time") is None
    assert wlt.pending_for(pend, "asrota-w1", "lock_time")[1] == "w1 only"
    assert wlt.pending_for(pend, "asrota-w2", "flow_derate")[1] == "pattern"
    assert wlt.pending_for(pend, "asrotax-w2", "model_agreement") is None


def test_header_names_each_run_and_notes_are_carried_over():
    text, _ = _build()
    assert text.startswith("# Wire loads doubled: how each row moves\n")
    assert "Generated by `python3 benches/wire_loads_table.py`" in text
    assert "`tests/cases/wire_loads/w1/report.json`" in text
    assert "configuration name asrota-w2" in text and "SIGNOFF FAIL" in text
    assert "the report holds no date or commit field" in text
    notes = text.split("## Why each figure moves\n", 1)[1]
    assert "### Ring frequency" in notes and "Made-up note that the table must carry over" in notes
    assert "## a fenced line stays as it is" in notes and "# Test notes" not in notes
    assert str(ROOT) not in text                                    # no machine path


def test_report_date_and_commit_fields_are_quoted(tmp_path):
    w2 = _copy(tmp_path)
    rep = json.loads((w2 / "report.json").read_text())
    rep["date"] = "2026-12-21 09:00"
    rep["commit"] = "0123abc"
    (w2 / "report.json").write_text(json.dumps(rep))
    text, _ = _build(w2=w2)
    assert "the report's own fields: date 2026-12-21 09:00; commit 0123abc" in text


def test_project_notes_file_has_its_headings():
    text = wlt.notes_section(ROOT / "docs" / "wire_loads_notes.md")
    for heading in ("Ring frequency", "DCO gain per code", "Loop bandwidth", "Lock time",
                    "Jitter", "Power"):
        assert f"\n### {heading}\n" in f"\n{text}\n"
    # every heading has a paragraph under it (the notes are written from the 2x run)
    parts = text.split("\n### ")[1:]
    assert len(parts) >= 6 and all(len(p.split("\n", 1)[1].strip()) > 40 for p in parts)


def test_main_writes_the_file_and_fails_without_writing(tmp_path, capsys):
    out = tmp_path / "wire_loads.md"
    args = [str(CASES / "w1"), str(CASES / "w2"), "--pending", str(CASES / "pending"),
            "--notes", str(CASES / "notes.md"), "--out", str(out), "--readme-column"]
    assert wlt.main(args) == 0
    assert "| band_overlap | 30 / 33 / 24 |" in capsys.readouterr().out
    assert "| band_overlap | dco.band_overlap_pct | tt_0p70_25c |" in out.read_text()
    out.unlink()
    assert wlt.main([str(tmp_path / "none"), *args[1:]]) == 1
    assert "no report" in capsys.readouterr().err and not out.exists()


@pytest.mark.parametrize("damage, says", [
    (lambda d: (d / "report.json").unlink(), "no report"),
    (lambda d: (d / "report.json").write_text('{"version": "1.4", "name": "asrota-w2",'),
     "is not JSON"),
    (lambda d: (d / "report.json").write_text('{"version": "1.4", "name": "asrota-w2"}'),
     "has no verdict"),
    (lambda d: (d / "spec" / "values.csv").unlink(), "no values file"),
    (lambda d: (d / "spec" / "values.csv").write_text("row;where;value\n"), "header"),
    (lambda d: _edit_values(d, "30.0,%", "thirty,%"), "is not a number"),
    (lambda d: _edit_values(d, "30.0,%", "nan,%"), "is not finite"),
    (lambda d: _edit_values(d, "30.0,%", "30.0,ps"), "unit"),
    (lambda d: _edit_values(d, "band_overlap,tt", "band_ovrlap,tt"), "no row of the limits"),
    (lambda d: _edit_values(d, "jitter_rms,ss_0p665_100c", "jitter_rms,tt_0p70_25c"),
     "no corner of row jitter_rms"),
    (lambda d: _edit_values(d, "24.0,%", "25.0,%"), "not this run's"),   # report's worst is 24
    (lambda d: _edit_values(d, "30.0,%,schematic", "30.0,%,schematic,x"), "fields"),
])
def test_garbled_or_missing_report_fails(tmp_path, damage, says):
    w2 = _copy(tmp_path)
    damage(w2)
    with pytest.raises(wlt.TableError, match=says):
        _build(w2=w2)


def _edit_values(d, old, new):
    path = d / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_swapped_reports_fail():
    with pytest.raises(wlt.TableError, match="named asrota-w2, given as the 1x run"):
        _build(w1=CASES / "w2", w2=CASES / "w1")


def test_missing_notes_or_pending_file_fails(tmp_path):
    with pytest.raises(wlt.TableError, match="no notes file"):
        _build(notes=tmp_path / "notes.md")
    with pytest.raises(wlt.TableError, match="no pending file"):
        _build(pending=tmp_path / "pending")
    (tmp_path / "pending").write_text("asrota:spec:power\n")
    with pytest.raises(wlt.TableError, match="has no reason"):
        _build(pending=tmp_path / "pending")


def _log(d, bench, corner, text):
    folder = d / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_a_row_the_values_file_leaves_out_is_read_from_the_bench_log(tmp_path):
    # signoff writes no value of a row one of whose runs errored: the 2x case leaves out
    # det_jitter at ff; the loop bench's own log there printed 4.5 ps
    w2 = _copy(tmp_path)
    _log(w2, "loop", "ff_0p735_0c", "note: x = 1\nlocked = 1\njitter_pp_ps = 4.5\n")
    text, _ = _build(w2=w2)
    r = _line(text, "det_jitter", "ff_0p735_0c")
    assert r["1x"] == "2.5" and r["2x"] == "4.5"
    assert r["change"] == "+2" and r["margin"] == "+3.5"            # 4.5 - 2.5; 8 - 4.5
    assert r["netlist"] == "schematic (1x) / schematic, from the bench's log (2x)"
    # a value the values file has is never replaced by the log's
    _log(w2, "loop", "tt_0p70_25c", "jitter_pp_ps = 7.0\n")
    assert _line(_build(w2=w2)[0], "det_jitter", "tt_0p70_25c")["2x"] == "3"


def test_a_failed_or_garbled_figure_in_the_bench_log(tmp_path):
    w2 = _copy(tmp_path)
    _log(w2, "loop", "ff_0p735_0c", "jitter_pp_ps = failed\n")
    assert _line(_build(w2=w2)[0], "det_jitter", "ff_0p735_0c")["2x"] == "not run"
    _log(w2, "loop", "ff_0p735_0c", "jitter_pp_ps = 4.5ps\n")
    with pytest.raises(wlt.TableError, match="is not a number"):
        _build(w2=w2)


# ---------------------------------------------------------------- a carried 2x column

COMMITTED = ROOT / "docs" / "wire_loads.md"
CELLS = ["row", "figure", "corner", "limit", "1x", "2x", "change", "change_pct", "margin",
         "margin_pct", "state1", "state2", "netlist"]


def _rows_of(text):
    """{(row, corner): {cell: text}} of a wire-load table's text."""
    out = {}
    for line in text.splitlines():
        cells = wlt.table_cells(line)
        if len(cells) == 13 and cells[0] != "row" and not cells[0].startswith("---"):
            out[(cells[0], cells[2])] = dict(zip(CELLS, cells))
    return out


def _carry(table, w1=CASES / "w1", stale=(), pending=CASES / "pending"):
    return wlt.build(w1, None, LIMITS, pending, CASES / "notes.md",
                     "python3 benches/wire_loads_table.py", carry_2x=table, stale=stale)


def _carried_case(tmp_path):
    """A table of the two test runs, written by the script, to carry from."""
    path = tmp_path / "carried.md"
    path.write_text(_build()[0])
    return path


def test_carried_values_equal_the_committed_tables():
    committed = COMMITTED.read_text()
    text, column = _carry(COMMITTED)
    old, new = _rows_of(committed), _rows_of(text)
    assert len(old) >= 50 and old.keys() == new.keys()
    _, rows = wlt.load_limits(LIMITS)
    beside = wlt.load_carried(COMMITTED, rows).fresh_old
    for key in old:
        if key in beside:
            # a DCO figure of the DCO bench beside the committed table's 1x run, not of the
            # carried 2x run: not carried again without such a run
            assert old[key]["netlist"].endswith(f"{wlt.FRESH_NOTE} (2x)"), key
            assert new[key]["2x"] == "not run", key
            continue
        assert new[key]["2x"] == old[key]["2x"], key                # word for word
        assert new[key]["limit"] == old[key]["limit"]
    # the 2x run keeps the name the committed table gave it, line for line
    run = [ln for ln in committed.splitlines() if ln.startswith("- 2x (every wire load doubled): ")]
    assert len(run) == 1 and run[0] in text.splitlines()
    assert "The 2x column was not run again" in text and f"`{wlt.shown(COMMITTED)}`" in text
    assert "the two runs' input files are not compared here" in text
    # the 1x column is the new report's (the test run's 2.0 ps at tt), never the committed one
    assert new[("det_jitter", "tt_0p70_25c")]["1x"] == "2"


def test_a_carried_column_moves_as_the_two_reports_do(tmp_path):
    # the same two runs, the 2x one read from its table instead of its report: the same rows
    two, _ = _build()
    carried, column = _carry(_carried_case(tmp_path))
    assert _rows_of(carried) == _rows_of(two)
    r = _rows_of(carried)[("det_jitter", "tt_0p70_25c")]
    assert (r["1x"], r["2x"], r["change"], r["margin"]) == ("2", "3", "+1", "+5")
    r = _rows_of(carried)[("det_jitter", "ff_0p735_0c")]
    assert r["2x"] == "not run" and r["change"] == "not run"       # not run stays not run
    assert "| det_jitter | 3 / 9 / not run |" in column
    # the run line is the 2x report's, as the table wrote it, and the pending key of the
    # carried run (asrota-w2) still covers its rows
    assert "configuration name asrota-w2, report format 1.4, signoff's verdict SIGNOFF FAIL" in carried
    assert _rows_of(carried)[("phase_spacing", "tt_0p70_25c")]["state2"].startswith("not run, pending")


def test_a_netlist_of_the_2x_run_alone_is_carried(tmp_path):
    w2 = _copy(tmp_path)
    _log(w2, "loop", "ff_0p735_0c", "jitter_pp_ps = 4.5\n")
    table = tmp_path / "carried.md"
    table.write_text(_build(w2=w2)[0])
    r = _rows_of(_carry(table)[0])[("det_jitter", "ff_0p735_0c")]
    assert r["2x"] == "4.5"
    assert r["netlist"] == "schematic (1x) / schematic, from the bench's log (2x)"
    assert wlt.netlist_2x("a (1x) / b (2x)") == "b" and wlt.netlist_2x("a") == "a"
    assert wlt.netlist_2x("-") is None and wlt.netlist_2x("a / b") is None


def test_a_stale_row_gets_no_change_or_margin(tmp_path):
    table = _carried_case(tmp_path)
    text, column = _carry(table, stale=["det_jitter"])
    rows = _rows_of(text)
    r = rows[("det_jitter", "tt_0p70_25c")]
    assert r["2x"] == "3 (2x from the earlier bench, not comparable)"
    assert r["change"] == r["change_pct"] == r["margin"] == r["margin_pct"] == "not comparable"
    assert r["1x"] == "2" and r["state2"] == "met"
    r = rows[("det_jitter", "ff_0p735_0c")]                         # no 2x figure: not run
    assert r["2x"] == "not run (2x from the earlier bench, not comparable)"
    assert r["change"] == r["margin"] == "not run"
    assert rows[("band_overlap", "tt_0p70_25c")]["change"] == "-10"  # the others as before
    assert "| det_jitter | 3 / 9 / not run (2x from the earlier bench, not comparable) |" in column
    assert "Rows whose bench changed since the 2x run: det_jitter." in text
    # carried again, the row stays marked without being named again
    again = tmp_path / "again.md"
    again.write_text(text)
    assert _rows_of(_carry(again)[0]) == rows
    with pytest.raises(wlt.TableError, match="no row of the limits file"):
        _carry(table, stale=["det_jiter"])


def test_stale_rows_with_two_reports():
    text, _ = wlt.build(CASES / "w1", CASES / "w2", LIMITS, CASES / "pending",
                        CASES / "notes.md", "cmd", stale=["band_overlap"])
    r = _rows_of(text)[("band_overlap", "tt_0p70_25c")]
    assert r["change"] == r["margin"] == "not comparable"
    assert "Rows whose bench changed since the 2x run: band_overlap." in text


def _damage(path, old, new, count=1):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, count))


def _drop_lines(path, keep):
    path.write_text("\n".join(ln for ln in path.read_text().splitlines() if keep(ln)) + "\n")


@pytest.mark.parametrize("damage, says", [
    (lambda p: p.unlink(), "no carried table"),
    (lambda p: _damage(p, "# Wire loads doubled", "# Wire loads"), "not a wire-load table"),
    (lambda p: _drop_lines(p, lambda ln: not ln.startswith("- 2x (")), "0 lines naming its 2x run"),
    (lambda p: _damage(p, "configuration name asrota-w2", "configuration asrota-w2"),
     "names no configuration"),
    (lambda p: _damage(p, "| margin at 2x |", "| margin |"), "no table with the header"),
    (lambda p: _drop_lines(p, lambda ln: not ln.startswith("| det_jitter | loop.jitter_pp_ps | ss_")),
     "no line for det_jitter at ss_0p665_100c"),
    (lambda p: _drop_lines(p, lambda ln: not ln.startswith("| power_logic |")),
     "no line for power_logic at tt_0p70_25c"),
    (lambda p: _damage(p, "| 2 | 3 | +1 |", "| 2 | 3.x | +1 |"),
     "2x figure '3.x' of det_jitter is not a number"),
    (lambda p: _damage(p, "| 2 | 3 | +1 |", "| 2 | inf | +1 |"), "not finite"),
    (lambda p: _damage(p, "| 2 | 3 | +1 |", "| 2 | 3 | +1 | x |"), "cells, not 13"),
    (lambda p: _damage(p, "| det_jitter | loop.jitter_pp_ps | tt_0p70_25c | at most 8 ps |",
                       "| det_jitter | loop.jitter_pp_ps | tt_0p70_25c | at most 9 ps |"),
     "the limits file's is loop.jitter_pp_ps, at most 8 ps"),
    (lambda p: _damage(p, "| det_jitter | loop.jitter_pp_ps | tt_0p70_25c |",
                       "| det_jitter | loop.jitter_pp_ps | ss_0p665_100c |"),
     "det_jitter at ss_0p665_100c a second time"),
    (lambda p: _damage(p, "| det_jitter | loop.jitter_pp_ps | tt_0p70_25c |",
                       "| det_jiter | loop.jitter_pp_ps | tt_0p70_25c |"), "no row of the limits"),
    (lambda p: _damage(p, "| det_jitter | loop.jitter_pp_ps | tt_0p70_25c |",
                       "| det_jitter | loop.jitter_pp_ps | tt |"), "no corner of row det_jitter"),
    (lambda p: _damage(p, "| met | met | schematic |", "| met | met | - |"), "names no 2x netlist"),
])
def test_a_garbled_or_incomplete_carried_table_fails(tmp_path, damage, says):
    table = _carried_case(tmp_path)
    damage(table)
    with pytest.raises(wlt.TableError, match=says):
        _carry(table)


def test_carry_takes_the_place_of_the_2x_report(tmp_path, capsys):
    table = _carried_case(tmp_path)
    with pytest.raises(wlt.TableError, match="not both"):
        wlt.build(CASES / "w1", CASES / "w2", LIMITS, CASES / "pending", CASES / "notes.md",
                  "cmd", carry_2x=table)
    out = tmp_path / "wire_loads.md"
    args = [str(CASES / "w1"), "--carry-2x", str(table), "--stale-2x", "det_jitter,power",
            "--pending", str(CASES / "pending"), "--notes", str(CASES / "notes.md"),
            "--out", str(out)]
    with pytest.raises(SystemExit) as e:
        wlt.main([args[0], str(CASES / "w2"), *args[1:]])
    assert e.value.code == 2 and "takes the place of REPORT_2X" in capsys.readouterr().err
    assert not out.exists()
    assert wlt.main(args) == 0
    text = out.read_text()
    assert "--carry-2x" in text.splitlines()[2] and "--stale-2x det_jitter,power" in text
    assert "not comparable" in _rows_of(text)[("power", "tt_0p70_25c")]["2x"]
    # the file carried over itself (the committed table written over): the same table
    assert wlt.main([args[0], "--carry-2x", str(out), *args[3:]]) == 0
    assert _rows_of(out.read_text()) == _rows_of(text)


def _add_own_row(d, row="divider_torn", value=0.0):
    """A row of the project's own configuration in the report and its values file."""
    rep = json.loads((d / "report.json").read_text())
    rep["figures"][f"spec.{row}"] = value
    (d / "report.json").write_text(json.dumps(rep))
    vals = d / "spec" / "values.csv"
    vals.write_text(vals.read_text().rstrip("\n") + f"\n{row},tt_0p70_25c,{value},changes,schematic\n")


def test_the_configurations_own_rows_are_passed_over_by_name(tmp_path):
    w2 = _copy(tmp_path)
    _add_own_row(w2)
    _, rows = wlt.load_limits(LIMITS)
    rep = wlt.load_report(w2, rows, own={"divider_torn"})
    assert not any(r == "divider_torn" for r, _ in rep.values)
    # the project's own configuration names the divider's rows
    assert {"divider_two_hot", "divider_torn", "divider_reset_phase",
            "divider_first_period"} <= wlt.own_rows()
    # a name that is neither the limits' nor the configuration's still stops
    with pytest.raises(wlt.TableError, match="no row of the limits"):
        wlt.load_report(w2, rows, own={"divider_two_hot"})
    # an own row that is also a limits row is a clash
    with pytest.raises(wlt.TableError, match="also rows of the limits file"):
        wlt.load_report(w2, rows, own={"divider_torn", "band_overlap"})


def test_a_missing_or_garbled_configuration_stops(tmp_path):
    with pytest.raises(wlt.TableError, match="no configuration"):
        wlt.own_rows(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]\n")
    with pytest.raises(wlt.TableError, match="is not TOML"):
        wlt.own_rows(bad)
    bad.write_text('[[spec]]\nfigure = "divider.torn_changes"\n')
    with pytest.raises(wlt.TableError, match="has no name"):
        wlt.own_rows(bad)


# ---------------------------------------------------------------- the DCO bench at 2x beside the 1x run

DCO_FIGURES = {"f_min_ghz": 3.3, "f_max_ghz": 4.7, "band_overlap_pct": 28.0,
               "phase_error_ps": 3.5, "mismatch_seeds": 30}


def _dco_run(folder, corner, note="note: wire loads at 2 times the stated ones", **figures):
    """A made-up DCO bench log at doubled wire loads (the figures DCO_FIGURES, or as given; a
    figure given as None is left out of the log)."""
    d = folder / "spec" / "dco" / corner
    d.mkdir(parents=True, exist_ok=True)
    figs = {**DCO_FIGURES, **figures}
    (d / "command.log").write_text(note + "\n" + "".join(
        f"{k} = {v}\n" for k, v in figs.items() if v is not None))
    return folder


def _carry_dco(table, *folders, stale=()):
    return wlt.build(CASES / "w1", None, LIMITS, CASES / "pending", CASES / "notes.md",
                     "cmd", carry_2x=table, stale=stale, dco_2x=list(folders))


def test_dco_runs_at_2x_replace_the_carried_dco_rows(tmp_path):
    table = _carried_case(tmp_path)
    side = _dco_run(tmp_path / "side", "tt_0p70_25c")
    text, column = _carry_dco(table, side, stale=["band_overlap"])
    rows = _rows_of(text)
    # band_overlap at tt: 40 at 1x (the test run), 28 from the DCO run at 2x, not the carried 30;
    # 28 - 40 = -12 (-30 % of 40), 8 above the limit of 20 (+40 %), comparable though named stale
    r = rows[("band_overlap", "tt_0p70_25c")]
    assert (r["1x"], r["2x"], r["change"], r["change_pct"]) == ("40", "28", "-12", "-30 %")
    assert (r["margin"], r["margin_pct"], r["state2"]) == ("+8", "+40 %", "met")
    assert r["netlist"] == f"schematic (1x) / {wlt.FRESH_NOTE} (2x)"
    # ss is carried as it was (33), and still stale; the rows of other benches are untouched
    r = rows[("band_overlap", "ss_0p665_100c")]
    assert r["2x"] == "33 (2x from the earlier bench, not comparable)"
    assert rows[("det_jitter", "tt_0p70_25c")]["2x"] == "3"
    # phase_spacing, carried as not run at tt: the DCO run's 3.5 ps, met, no pending reference
    r = rows[("phase_spacing", "tt_0p70_25c")]
    assert (r["2x"], r["state2"]) == ("3.5", "met")
    assert "Not carried: the DCO bench's rows (dco_reaches_low, dco_reaches_high, band_overlap, " \
           "phase_spacing, mismatch_seeds) at tt_0p70_25c" in text
    assert "| band_overlap | 28 / 33 / 24 " in column


def test_dco_figures_of_an_earlier_run_beside_its_1x_are_not_carried_again(tmp_path):
    table = _carried_case(tmp_path)
    once = tmp_path / "once.md"
    once.write_text(_carry_dco(table, _dco_run(tmp_path / "a", "tt_0p70_25c"))[0])
    # carried again without a DCO run at 2x: tt reads not run and says why; ss is the 2x run's
    text, _ = _carry_dco(once)
    rows = _rows_of(text)
    assert rows[("band_overlap", "tt_0p70_25c")]["2x"] == "not run"
    assert rows[("band_overlap", "ss_0p665_100c")]["2x"] == "33"
    assert "were of a DCO bench run at 2x beside an earlier 1x run" in text
    # carried again with a new one: its figure
    text, _ = _carry_dco(once, _dco_run(tmp_path / "b", "tt_0p70_25c", band_overlap_pct=26.5))
    assert _rows_of(text)[("band_overlap", "tt_0p70_25c")]["2x"] == "26.5"
    assert "beside an earlier 1x run" not in text
    # a figure printed as failed: not run at that corner, never the carried figure
    text, _ = _carry_dco(table, _dco_run(tmp_path / "c", "ss_0p665_100c", band_overlap_pct="failed"))
    r = _rows_of(text)[("band_overlap", "ss_0p665_100c")]
    assert r["2x"] == "not run" and r["state2"] == "not run"


@pytest.mark.parametrize("make, says", [
    (lambda p: p / "empty", "no DCO bench log under"),
    (lambda p: _dco_run(p / "s", "tt_0p70_25c", note="note: wire loads at 1 times the stated ones"),
     "not a run at doubled wire loads"),
    (lambda p: _dco_run(p / "s", "nokit_corner"), "is no corner of the limits"),
    (lambda p: _dco_run(p / "s", "tt_0p70_25c", phase_error_ps=None), "prints no phase_error_ps"),
    (lambda p: _dco_run(p / "s", "tt_0p70_25c", f_min_ghz="3x3"), "is not a number"),
])
def test_a_missing_or_garbled_dco_run_at_2x_stops(tmp_path, make, says):
    table = _carried_case(tmp_path)
    with pytest.raises(wlt.TableError, match=says):
        _carry_dco(table, make(tmp_path))


def test_two_dco_runs_at_one_corner_and_dco_runs_without_a_carried_column_stop(tmp_path, capsys):
    table = _carried_case(tmp_path)
    a = _dco_run(tmp_path / "a", "tt_0p70_25c")
    b = _dco_run(tmp_path / "b", "tt_0p70_25c")
    with pytest.raises(wlt.TableError, match="a second DCO run at 2x at tt_0p70_25c"):
        _carry_dco(table, a, b)
    with pytest.raises(wlt.TableError, match="the 2x report has its own"):
        wlt.build(CASES / "w1", CASES / "w2", LIMITS, CASES / "pending", CASES / "notes.md",
                  "cmd", dco_2x=[a])
    with pytest.raises(SystemExit):
        wlt.main([str(CASES / "w1"), str(CASES / "w2"), "--dco-2x", str(a)])
    assert "--dco-2x goes with --carry-2x" in capsys.readouterr().err
    out = tmp_path / "out.md"
    assert wlt.main([str(CASES / "w1"), "--carry-2x", str(table), "--dco-2x", str(a),
                     "--pending", str(CASES / "pending"), "--notes", str(CASES / "notes.md"),
                     "--out", str(out)]) == 0
    assert "--dco-2x" in out.read_text().splitlines()[2]
