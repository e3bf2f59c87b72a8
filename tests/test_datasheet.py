"""benches/datasheet.py: the datasheet from two sign-off reports (the hand-made reports of
tests/cases/wire_loads/, made-up figures, with bench logs written here), the figure of merit
and the area estimate against known answers, and inputs that must stop it; and the datasheet
with its 2x columns carried over from the committed docs/wire_loads.md and docs/datasheet.md
(read only) or from documents of the test runs written here."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import datasheet as ds  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wire_loads"
CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")
LATENCY = ("note: latency toggle to the new ratio's first clk_out edge: worst {:.3f} ns "
           "(24 -> 3); out of ratio 24: 7.000 ns (to 3); the logic holds fc for 32 ns\n")


def test_fom_j_known_answers_of_table_4_5():
    # "Clock Generator Circuits for Low-Power Heterogeneous MPSoCs", Table 4.5: the 28 nm
    # ADPLL, sigma_T 3.0 ps at 2000 MHz and 0.64 mW, FOM_J 4.1; the 65 nm one, 5.4 ps at
    # 2000 MHz and 2.7 mW, 5.2
    assert ds.fom_j(3.0, 2000, 0.64) == pytest.approx(4.06, abs=0.01)
    assert ds.fom_j(5.4, 2000, 2.7) == pytest.approx(5.20, abs=0.01)
    # sigma_T enters squared: twice the jitter is log10(4) more, twice the power log10(2)
    assert ds.fom_j(6.0, 2000, 0.64) - ds.fom_j(3.0, 2000, 0.64) == pytest.approx(0.602, abs=1e-3)
    assert ds.fom_j(3.0, 2000, 1.28) - ds.fom_j(3.0, 2000, 0.64) == pytest.approx(0.301, abs=1e-3)


@pytest.mark.parametrize("bad", [0.0, -1.0, None, float("nan")])
def test_fom_j_refuses_a_figure_that_is_not_positive(bad):
    with pytest.raises(ds.SheetError):
        ds.fom_j(bad, 4000, 1.0)
    with pytest.raises(ds.SheetError):
        ds.fom_j(1.0, 4000, bad)


def test_spice_values():
    assert ds.spice_value("{1.19meg*rscale}") == pytest.approx(1.19e6)
    assert ds.spice_value("595k") == pytest.approx(5.95e5)
    assert ds.spice_value("0.9457f") == pytest.approx(0.9457e-15)
    assert ds.spice_value("{4*wires*cwire*cscale}") == pytest.approx(0.6e-15)
    assert ds.spice_value("2.5e-15") == pytest.approx(2.5e-15)
    assert ds.spice_value("{2*1.5m}") == pytest.approx(3e-3)    # m is milli, not mega
    for bad in ("{foo*2}", "{sqrt(2)}", "1..2"):
        with pytest.raises(ds.SheetError):
            ds.spice_value(bad)


def _write(folder, name, text):
    (folder / name).write_text(text)


def test_area_counts_through_the_hierarchy(tmp_path):
    _write(tmp_path, "leaf.sp", "* leaf\n.subckt leaf a b vdd vss\n"
           "Nn b a vss vss nmos_slvt l=20n nfin=2\nNp b a vdd vdd pmos_slvt l=20n\n+ nfin=3\n"
           "C1 b vss {2f*cscale}\nCw_b b vss {wires*cwire*cscale}\nR1 a vdd {1meg*rscale}\n.ends\n")
    _write(tmp_path, "top.sp", ".subckt top a b vdd vss\nX1 a m vdd vss leaf\nX2 m b vdd vss leaf\n"
           "N3 b a vss vss nmos_slvt l=20n nfin=1\n.ends\n")
    a = ds.area_estimate(ds.read_subckts(tmp_path), blocks=(("top", 3), ("leaf", 1)))
    top = a["blocks"]["top"][1]
    assert top["devices"] == 5 and top["fins"] == 11           # 2 x (2 + 3) + 1
    assert top["cap_f"] == pytest.approx(4e-15)                # the wire loads left out
    assert top["res_ohm"] == pytest.approx(2e6) and top["res_count"] == 2
    t = a["total"]
    assert t["fins"] == 3 * 11 + 5 and t["devices"] == 3 * 5 + 2
    assert t["fin_um2"] == pytest.approx(38 * ds.DENSITY["fin_um2"])
    assert t["cap_um2"] == pytest.approx(14.0 / ds.DENSITY["cap_ff_per_um2"])   # 14 fF in all
    assert t["res_um2"] == pytest.approx(7e6 / 1e3 * 0.01)


def test_area_stops_on_a_missing_or_recursive_subcircuit(tmp_path):
    _write(tmp_path, "a.sp", ".subckt a x vss\nX1 x vss nosuch\n.ends\n")
    with pytest.raises(ds.SheetError, match="nosuch"):
        ds.area_estimate(ds.read_subckts(tmp_path), blocks=(("a", 1),))
    _write(tmp_path, "a.sp", ".subckt a x vss\nX1 x vss a\n.ends\n")
    with pytest.raises(ds.SheetError, match="itself"):
        ds.area_estimate(ds.read_subckts(tmp_path), blocks=(("a", 1),))
    _write(tmp_path, "a.sp", ".subckt a x vss\nN1 x x vss vss nmos_slvt l=20n\n.ends\n")
    with pytest.raises(ds.SheetError, match="nfin"):
        ds.area_estimate(ds.read_subckts(tmp_path), blocks=(("a", 1),))


def test_the_project_circuits_are_counted():
    a = ds.area_estimate(ds.read_subckts(ROOT / "circuits"))
    t = a["total"]
    assert t["devices"] > 1000 and t["fins"] > t["devices"]
    # the IP draws no resistor (the DCO's switch nodes are held by their switches); its capacitors
    # (unit capacitors and node capacitors) are counted, and the area is within 800 um^2
    # with the logic's 451.4 um^2 of the CI run on f56649a
    assert t["res_count"] == 0 and t["cap_f"] > 0
    assert t["fin_um2"] + t["cap_um2"] + 451.4 < 800


def test_latency_note_read_and_missing():
    assert ds.latency_ns(LATENCY.format(8.25)) == (8.25, "24 -> 3")
    with pytest.raises(ds.SheetError):
        ds.latency_ns("note: nothing here\n")


def _logs(folder, sigma_fs=250.0, total=0.9, peak=0.92, low=None):
    lowest = "" if low is None else f"node_min_v = {low}\n"
    for bench, text in (
            ("dco", f"f_min_ghz = 3.3\nf_max_ghz = 4.6\nnode_peak_v = {peak}\n{lowest}"),
            ("divider", LATENCY.format(8.0) + "first_period_error_ps = 0.5\n"),
            ("model", f"dco_sigma_period_fs = {sigma_fs}\nlock_us = 1.0\n"),
            ("loop", "jitter_pp_ps = 3.0\n"),
            ("power", f"analog_mw = 0.6\ndco_mw = 0.4\nlogic_mw = 0.3\ntotal_mw = {total}\n"),
            ("flow", "cell_area_um2 = 400.0\n"), ("logic", "lock_us = 1.2\n")):
        for c in CORNERS:
            d = folder / "spec" / bench / c
            d.mkdir(parents=True, exist_ok=True)
            (d / "command.log").write_text(text)


def _runs(tmp_path, low_2x=None, **kw):
    w1, w2 = tmp_path / "w1", tmp_path / "w2"
    shutil.copytree(CASES / "w1", w1)
    shutil.copytree(CASES / "w2", w2)
    _logs(w1, **kw)
    _logs(w2, peak=0.95, low=low_2x)
    return w1, w2


def _build(w1, w2):
    return ds.build(w1, w2, "the 1x test run", "the 2x test run", "python3 benches/datasheet.py")


def test_datasheet_from_two_runs(tmp_path):
    text = _build(*_runs(tmp_path))
    assert "Generated by `python3 benches/datasheet.py`" in text
    assert "the 1x test run" in text and "the 2x test run" in text
    # FOM_J from the 1x run's 250 fs and 0.9 mW at 4000 MHz: log10(0.0625 * 4000 * 0.9) = 2.35
    assert "FOM_J = 2.35" in text
    # det_jitter's made-up figures: 2 at tt 1x, 3 at tt 2x (tests/cases/wire_loads)
    row = next(ln for ln in text.splitlines() if ln.startswith("| det_jitter |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[3] == "2" and cells[6] == "3"
    assert "0.920 V against vdd 0.7 V" in text and "0.950 V against vdd 0.7 V" in text
    assert "8.000 ns = 2.00 reference cycles" in text
    assert "| 0x6 | STATUS | lol |" in text
    assert "| refbuf | 1 |" in text and "um^2 of placed cells" in text
    # the area target: the circuits' analog area with the test run's 400 um^2 of logic
    a = ds.area_estimate(ds.read_subckts(ROOT / "circuits"))["total"]
    verdict = "met" if a["fin_um2"] + a["cap_um2"] + a["res_um2"] + 400.0 <= 800 else "missed"
    assert f"- Target: at most 800 um^2 in all (a design target, not a specification row): " \
           f"{verdict}." in text


def test_fom_follows_the_1x_run_not_the_2x(tmp_path):
    w1, w2 = _runs(tmp_path, sigma_fs=500.0, total=0.9)
    assert "FOM_J = 2.95" in _build(w1, w2)         # log10(0.25 * 4000 * 0.9) = 2.954; the 2x run has 250 fs
    # the reports given the other way round are refused (named asrota-w1 and asrota-w2)
    with pytest.raises(ds.wlt.TableError):
        _build(w2, w1)


def test_missing_or_garbled_inputs_stop(tmp_path):
    w1, w2 = _runs(tmp_path)
    (w1 / "spec" / "divider" / "ss_0p665_100c" / "command.log").unlink()
    with pytest.raises(ds.SheetError, match="divider"):
        _build(w1, w2)
    w1, w2 = _runs(tmp_path / "b")
    (w1 / "spec" / "model" / "tt_0p70_25c" / "command.log").write_text(
        "dco_sigma_period_fs = 2x5\n")
    with pytest.raises(ds.SheetError, match="not a number"):
        _build(w1, w2)
    w1, w2 = _runs(tmp_path / "c")
    (w1 / "report.json").write_text("{not json")
    with pytest.raises(ds.wlt.TableError):
        _build(w1, w2)


def test_a_failed_figure_leaves_fom_uncomputed(tmp_path):
    w1, w2 = _runs(tmp_path)
    (w1 / "spec" / "power" / "tt_0p70_25c" / "command.log").write_text("total_mw = failed\n")
    text = _build(w1, w2)
    assert "Not computed" in text and "FOM_J = " not in text.split("Not computed")[1][:5]


def test_dco_runs_at_2x_stand_in_where_the_2x_report_has_no_node_peak(tmp_path):
    w1, w2 = _runs(tmp_path)
    for c in CORNERS:       # the 2x report's DCO logs without node_peak_v
        (w2 / "spec" / "dco" / c / "command.log").write_text("f_min_ghz = 3.3\n")
    side = tmp_path / "side"
    d = side / "spec" / "dco" / "ss_0p665_100c"
    d.mkdir(parents=True)
    (d / "command.log").write_text("note: wire loads at 2 times the stated ones\nnode_peak_v = 0.87\n")
    text = ds.build(w1, w2, "r1", "r2", "cmd", dco_2x=[side])
    assert "ss_0p665_100c 2x: 0.870 V against vdd 0.665 V" in text
    assert "tt_0p70_25c 2x" not in text
    # a folder of a 1x run given as 2x is refused, and so is a folder with no DCO log
    (d / "command.log").write_text("note: wire loads at 1 times the stated ones\nnode_peak_v = 0.87\n")
    with pytest.raises(ds.SheetError, match="doubled"):
        ds.build(w1, w2, "r1", "r2", "cmd", dco_2x=[side])
    with pytest.raises(ds.SheetError, match="no DCO bench log"):
        ds.build(w1, w2, "r1", "r2", "cmd", dco_2x=[tmp_path / "empty"])


# ---------------------------------------------------------------- carried 2x columns

TABLE = ROOT / "docs" / "wire_loads.md"
LIMITS = ROOT / "signoff" / "asrota.limits.toml"
SHEET = ROOT / "docs" / "datasheet.md"


def _cells(text, first):
    """The cells of the table line whose first cell starts with FIRST."""
    hits = [ln for ln in text.splitlines() if ln.startswith(f"| {first}")]
    assert len(hits) == 1, (first, hits)
    return ds.wlt.table_cells(hits[0])


def _carry(w1, table=TABLE, sheet=SHEET, **kw):
    return ds.build(w1, None, "the 1x test run", None, "python3 benches/datasheet.py",
                    carry_2x=table, carry_sheet=sheet, **kw)


def _sheet_pair(tmp_path):
    """A wire-load table and a datasheet of the two test runs, written by the scripts."""
    w1, w2 = _runs(tmp_path)
    table, sheet = tmp_path / "wire_loads.md", tmp_path / "datasheet.md"
    table.write_text(ds.wlt.build(w1, w2, LIMITS, CASES / "pending", CASES / "notes.md",
                                  "cmd")[0])
    sheet.write_text(_build(w1, w2))
    return w1, table, sheet


def test_carried_2x_columns_equal_the_committed_documents(tmp_path):
    w1, _ = _runs(tmp_path)
    text = _carry(w1)
    committed = SHEET.read_text()
    corners, rows = ds.wlt.load_limits(LIMITS)
    carried = ds.wlt.load_carried(TABLE, rows)
    for row in rows:                                        # tt ss ff 2x: cells 6 to 8
        # a DCO row's 2x figure from the DCO bench beside the committed sheet's 1x run is not
        # the carried 2x run's: with no such run given here it reads not run
        want = [ds.wlt.NOT_RUN if (row.name, c) in carried.fresh_old else cell
                for c, cell in zip(corners, _cells(committed, f"{row.name} |")[6:9])]
        assert _cells(text, f"{row.name} |")[6:9] == want, row.name
    # the other figures word for word, but DCO figures the committed sheet took from DCO runs
    # beside its 1x run, which are not the 2x run's
    old = ds.load_sheet(SHEET, corners, rows, ds.wlt.load_carried(TABLE, rows))
    for bench, name, *_ in ds.EXTRA:
        if (bench, name) in ds.EXTRA_AFTER_2X and f"{bench}.{name}:" not in committed:
            # printed since the carried 2x run: not run at 2x
            assert _cells(text, f"{bench}.{name}:")[5:] == [ds.wlt.NOT_RUN] * 3, (bench, name)
            continue
        want = [ds.NOT_RUN_AGAIN if bench == "dco" and c in old["standin"] else cell
                for c, cell in zip(corners, _cells(committed, f"{bench}.{name}:")[5:])]
        assert _cells(text, f"{bench}.{name}:")[5:] == want, (bench, name)
    peaks = [f"{c} 2x: {v}" for c, v in old["peaks"].items() if c not in old["standin"]]
    assert all(p in text for p in peaks)
    run = [ln for ln in committed.splitlines() if ln.startswith("- 2x (every wire load doubled): ")]
    assert len(run) == 1 and run[0] in text.splitlines()         # the run named as before
    assert "The 2x columns were not run again" in text
    # the 1x columns are the new run's
    assert _cells(text, "det_jitter |")[3] == "2" and "FOM_J = 2.35" in text


def test_the_carried_node_voltages_are_the_sheets_words(tmp_path):
    w1, table, sheet = _sheet_pair(tmp_path)
    text = sheet.read_text().replace("ff_0p735_0c 2x: 0.950 V against vdd 0.735 V (1.293 vdd)",
                                     "ff_0p735_0c 2x: 0.951 V against vdd 0.735 V (1.294 vdd)")
    sheet.write_text(text)
    assert "ff_0p735_0c 2x: 0.951 V against vdd 0.735 V (1.294 vdd)" in _carry(w1, table, sheet)


def test_a_sheet_of_another_2x_run_fails(tmp_path):
    w1, table, sheet = _sheet_pair(tmp_path)
    assert "| det_jitter |" in _carry(w1, table, sheet)
    text = sheet.read_text()
    # a row's 2x figure that is not the table's
    row = next(ln for ln in text.splitlines() if ln.startswith("| det_jitter |"))
    cells = ds.wlt.table_cells(row)
    cells[6] = "3.5"
    sheet.write_text(text.replace(row, "| " + " | ".join(cells) + " |"))
    with pytest.raises(ds.SheetError, match="det_jitter's 2x figure at tt_0p70_25c is '3.5'"):
        _carry(w1, table, sheet)
    # a run line of another configuration or verdict
    sheet.write_text(text.replace("configuration asrota-w2, signoff's verdict SIGNOFF FAIL",
                                  "configuration asrota-w2, signoff's verdict SIGNOFF OPEN"))
    with pytest.raises(ds.SheetError, match="not the same 2x run"):
        _carry(w1, table, sheet)


@pytest.mark.parametrize("damage, says", [
    (lambda t: None, "no carried datasheet"),
    (lambda t: t.replace("# Asrota datasheet", "# A datasheet"), "not a datasheet"),
    (lambda t: t.replace("- 2x (every wire load doubled): ", "- 2x: "), "0 lines naming its 2x run"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("| model.lock_band")),
     "no other figure model.lock_band"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("| lock_time |")),
     "no row lock_time"),
    (lambda t: t.replace("| 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |", "| 0.5 | 0.5 | 0.5 | 0.5 | x | 0.5 |"),
     "not a figure"),
    (lambda t: t.replace("| figure | source |", "| figures | source |"), "no other figures' table"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("DCO node voltages")),
     "0 lines of DCO node voltages"),
])
def test_a_garbled_carried_sheet_fails(tmp_path, damage, says):
    w1, table, sheet = _sheet_pair(tmp_path)
    text = damage(sheet.read_text())
    if text is None:
        sheet.unlink()
    else:
        sheet.write_text(text)
    with pytest.raises(ds.SheetError, match=says):
        _carry(w1, table, sheet)


def test_a_carried_sheet_without_the_figures_printed_since_its_2x_run(tmp_path):
    """A carried sheet that lacks the run from the resets' figures (printed since the carried
    2x run) gives them 'not run' at 2x; their 1x cells are the new run's; a sheet that has them
    carries its cells; one that lacks an older figure still stops (test above)."""
    w1, table, sheet = _sheet_pair(tmp_path)
    full = sheet.read_text()
    assert "| loop.reset_jitter_pp_ps:" in full
    sheet.write_text("\n".join(ln for ln in full.splitlines()
                               if not ln.startswith(("| loop.reset_jitter_pp_ps:",
                                                     "| loop.reset_lock_ns:"))) + "\n")
    text = _carry(w1, table, sheet)
    for key in ("loop.reset_jitter_pp_ps:", "loop.reset_lock_ns:"):
        assert _cells(text, key)[5:] == [ds.wlt.NOT_RUN] * 3, key
        assert _cells(text, key)[2:5] == _cells(full, key)[2:5], key      # the 1x run's
    # a sheet with them: carried as they stand (the 2x test run's cells)
    sheet.write_text(full)
    assert _cells(_carry(w1, table, sheet), "loop.reset_jitter_pp_ps:")[5:] \
        == _cells(full, "loop.reset_jitter_pp_ps:")[5:]


def test_a_garbled_carried_table_fails_the_datasheet(tmp_path):
    w1, table, sheet = _sheet_pair(tmp_path)
    table.write_text("\n".join(ln for ln in table.read_text().splitlines()
                               if not ln.startswith("| lock_time | model.lock_us | ss_")))
    with pytest.raises(ds.wlt.TableError, match="no line for lock_time at ss_0p665_100c"):
        _carry(w1, table, sheet)


def test_stale_rows_are_marked_in_the_datasheet(tmp_path):
    w1, _ = _runs(tmp_path)
    text = _carry(w1, stale=["model_agreement", "det_jitter"])
    assert _cells(text, "det_jitter |")[-1].endswith("; 2x from the earlier bench, not comparable")
    assert _cells(text, "model_agreement |")[-1].endswith("; 2x from the earlier bench, not comparable")
    assert "not comparable" not in _cells(text, "loop_bandwidth |")[-1]     # not named
    assert "(2x from the earlier bench, not comparable)" in _cells(text, "loop.jitter_pp_ps:")[0]
    # still printed: the committed sheet's 2x figures
    assert _cells(text, "det_jitter |")[6:9] == _cells(SHEET.read_text(), "det_jitter |")[6:9]


def test_dco_runs_at_2x_stand_in_for_carried_dco_figures(tmp_path):
    w1, table, sheet = _sheet_pair(tmp_path)
    side = tmp_path / "side"
    d = side / "spec" / "dco" / "ss_0p665_100c"
    d.mkdir(parents=True)
    (d / "command.log").write_text("note: wire loads at 2 times the stated ones\n"
                                   "f_min_ghz = 3.25\nf_max_ghz = 4.5\nnode_peak_v = 0.87\n"
                                   "band_overlap_pct = 27.5\nphase_error_ps = 3.6\n"
                                   "mismatch_seeds = 30\n")
    text = _carry(w1, table, sheet, dco_2x=[side])
    # test runs: the 2x sheet's DCO figures are 3.3 and 0.95 at every corner
    assert _cells(text, "dco.f_min_ghz:")[5:] == ["3.3", "3.25", "3.3"]
    # the DCO rows at ss 2x are the run's, not the carried table's (the 2x test run: band
    # overlap 30 / 33 / 24), and say so; the other rows are carried
    assert _cells(text, "band_overlap |")[6:9] == ["30", "27.5", "24"]
    assert _cells(text, "dco_reaches_low |")[6:9] == ["3.3", "3.25", "3.3"]     # logged 3.3
    assert _cells(text, "band_overlap |")[-1] == f"met; {ds.FRESH_STATE} at ss_0p665_100c"
    assert ds.FRESH_STATE not in _cells(text, "det_jitter |")[-1]
    assert "The DCO bench's rows (dco_reaches_low, dco_reaches_high, band_overlap, " \
           "phase_spacing, mismatch_seeds) say" in text
    assert _cells(text, "dco.node_peak_v:")[5:] == ["0.95", "0.87", "0.95"]
    assert _cells(text, "divider.first_period_error_ps:")[5:] == ["0.5", "0.5", "0.5"]
    assert "ss_0p665_100c 2x: 0.870 V against vdd 0.665 V" in text
    assert "tt_0p70_25c 2x: 0.950 V against vdd 0.7 V" in text            # carried
    assert "not from the carried 2x run: ss_0p665_100c: " in text
    # carried once more without them: those corners' DCO figures are not the carried run's
    again = tmp_path / "again.md"
    again.write_text(text)
    # (a sheet of those runs and a table without them are not of the same runs)
    with pytest.raises(ds.SheetError, match="dco_reaches_low's 2x figure at ss_0p665_100c is "
                                            "'3.25'.*not the same 2x run"):
        _carry(w1, table, again)
    again_table = tmp_path / "again_table.md"
    again_table.write_text(ds.wlt.build(w1, None, LIMITS, CASES / "pending", CASES / "notes.md",
                                        "cmd", carry_2x=table, dco_2x=[side])[0])
    text = _carry(w1, again_table, again)
    assert _cells(text, "dco.f_min_ghz:")[5:] == ["3.3", "not run again", "3.3"]
    # the rows' table has no figure of that run at ss 2x either, and says why
    assert _cells(text, "band_overlap |")[6:9] == ["30", "not run", "24"]
    assert _cells(text, "band_overlap |")[-1].endswith(f"; {ds.NOT_RUN_AGAIN} beside this 1x run")
    assert "ss_0p665_100c 2x" not in text and "(ss_0p665_100c) read \"not run again\"" in text
    (d / "command.log").write_text("note: wire loads at 1 times the stated ones\n")
    with pytest.raises(ds.SheetError, match="doubled"):
        _carry(w1, table, sheet, dco_2x=[side])


def test_main_carries_and_writes_the_readme_table(tmp_path, capsys):
    w1, table, sheet = _sheet_pair(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text("# x\n\nabove\n\n" + ds.README_START + "; do not edit here -->\n| old |\n"
                      + ds.README_END + "\n\nbelow\n")
    out = tmp_path / "out.md"
    base = [str(w1), "--carry-2x", str(table), "--carry-sheet", str(sheet), "--run-1x", "r1",
            "--out", str(out)]
    assert ds.main([*base, "--readme", str(readme), "--stale-2x", "det_jitter"]) == 0
    text, new = out.read_text(), readme.read_text()
    table_lines = ds.rows_table(text)
    assert table_lines[0].startswith("| row | source | limit |") and len(table_lines) > 30
    assert "\n".join(table_lines) in new and "| old |" not in new
    assert new.startswith("# x\n\nabove\n") and new.endswith(ds.README_END + "\n\nbelow\n")
    assert "--carry-2x" in text.splitlines()[2] and "--stale-2x det_jitter" in text
    # a README without its markers, and the 2x report or its name beside --carry-2x, stop
    readme.write_text("# x\n")
    out.unlink()
    assert ds.main([*base, "--readme", str(readme)]) == 1
    assert "markers" in capsys.readouterr().err and not out.exists()
    for extra in ([str(tmp_path / "w2")], ["--run-2x", "r2"]):
        with pytest.raises(SystemExit):
            ds.main([base[0], *extra, *base[1:]])
    with pytest.raises(SystemExit):
        ds.main([str(w1), "--run-1x", "r1", "--out", str(out)])     # no 2x at all


def test_node_voltages_against_the_rails():
    # the highest 194.6 mV over vdd 0.7 V, the lowest 471.2 mV under vss
    assert ds.node_voltages({"node_peak_v": 0.8946, "node_min_v": -0.4712}, 0.7) == \
        "0.895 V against vdd 0.7 V (1.278 vdd), 195 mV above vdd, lowest -0.471 V, 471 mV below vss"
    # within the rails the words turn: below vdd, above vss
    assert ds.node_voltages({"node_peak_v": 0.65, "node_min_v": 0.012}, 0.7) == \
        "0.650 V against vdd 0.7 V (0.929 vdd), 50 mV below vdd, lowest 0.012 V, 12 mV above vss"
    # at ss (vdd 0.665 V) the same peak is further above vdd
    assert ds.node_voltages({"node_peak_v": 0.8946}, 0.665) == \
        "0.895 V against vdd 0.665 V (1.345 vdd), 230 mV above vdd, lowest not printed"
    assert ds.node_voltages({"node_min_v": -0.2}, 0.7) == \
        "highest not printed, lowest -0.200 V, 200 mV below vss"
    assert ds.node_voltages({}, 0.7) is None
    assert ds.node_voltages({"node_peak_v": None, "node_min_v": None}, 0.7) is None


def test_the_node_voltages_line_states_both_and_carries_both(tmp_path):
    w1, w2 = _runs(tmp_path, peak=0.8946, low=-0.4712, low_2x=-0.31)
    text = _build(w1, w2)
    line = [ln for ln in text.splitlines() if ln.startswith(ds.PEAKS)]
    assert len(line) == 1 and "dco.node_min_v, the lowest after the ring's start" in line[0]
    assert ("tt_0p70_25c 1x: 0.895 V against vdd 0.7 V (1.278 vdd), 195 mV above vdd, lowest "
            "-0.471 V, 471 mV below vss") in line[0]
    assert ("ss_0p665_100c 1x: 0.895 V against vdd 0.665 V (1.345 vdd), 230 mV above vdd, "
            "lowest -0.471 V, 471 mV below vss") in line[0]
    assert ("ff_0p735_0c 2x: 0.950 V against vdd 0.735 V (1.293 vdd), 215 mV above vdd, lowest "
            "-0.310 V, 310 mV below vss") in line[0]
    # carried from that sheet, the 2x minima come word for word, once
    table, sheet = tmp_path / "wire_loads.md", tmp_path / "datasheet.md"
    table.write_text(ds.wlt.build(w1, w2, LIMITS, CASES / "pending", CASES / "notes.md",
                                  "cmd")[0])
    sheet.write_text(text)
    again = _carry(w1, table, sheet)
    assert ("tt_0p70_25c 2x: 0.950 V against vdd 0.7 V (1.357 vdd), 250 mV above vdd, lowest "
            "-0.310 V, 310 mV below vss;") in again
    assert "not printed by that run" not in again


def test_a_carried_sheet_of_peaks_only_says_its_2x_minima_were_not_printed(tmp_path):
    # a sheet written before the minima states the highest only: "C 2x: X V against vdd Y V
    # (Z vdd)" (the committed sheet's 2x entries all come from DCO runs beside its 1x run, so
    # none is carried from it: an older sheet is made here)
    w1, table, sheet = _sheet_pair(tmp_path)
    old = re.sub(r"(\(\d\.\d{3} vdd\)), \d+ mV above vdd, lowest not printed", r"\1",
                 sheet.read_text())
    assert "tt_0p70_25c 2x: 0.950 V against vdd 0.7 V (1.357 vdd); " in old
    assert "lowest" not in [ln for ln in old.splitlines() if ln.startswith(ds.PEAKS)][0] \
        .split("):", 1)[1]
    sheet.write_text(old)
    _logs(w1, low=-0.47)
    line = [ln for ln in _carry(w1, table, sheet).splitlines() if ln.startswith(ds.PEAKS)][0]
    for c, vdd, ratio in (("tt_0p70_25c", "0.7", "1.357"), ("ss_0p665_100c", "0.665", "1.429"),
                          ("ff_0p735_0c", "0.735", "1.293")):
        assert (f"{c} 2x: 0.950 V against vdd {vdd} V ({ratio} vdd), lowest not printed by "
                "that run") in line
    assert "tt_0p70_25c 1x: 0.920 V against vdd 0.7 V (1.314 vdd), 220 mV above vdd, lowest " \
        "-0.470 V, 470 mV below vss" in line


def test_standby_text_is_the_headers_block(tmp_path):
    """The standby block of a sequencer header: from 'Standby (CTRL.standby' to the line
    before 'STATUS.state:', the comment marks taken off (as the start-up sequence's); the project's own header reads; a header
    without either marker stops."""
    f = tmp_path / "seq.sv"
    f.write_text("// Open-loop mode: a line before\n// Standby (CTRL.standby, seen one edge later)\n"
                 "//   entry  : from RUN\n//   wake   : back to RUN\n// STATUS.state: 0 idle\n"
                 "module sequencer;\nendmodule\n")
    assert ds.standby_text(f) == [" Standby (CTRL.standby, seen one edge later)",
                                  "   entry  : from RUN", "   wake   : back to RUN"]
    own = ds.standby_text(ROOT / "rtl" / "sequencer.sv")
    assert own[0].strip().startswith("Standby (CTRL.standby") and any("wake" in t for t in own)
    for text in ("// Standby (CTRL.standby\n// no end\n", "// STATUS.state: only\n"):
        f.write_text(text)
        with pytest.raises(ds.SheetError):
            ds.standby_text(f)
    with pytest.raises(ds.SheetError):
        ds.standby_text(tmp_path / "missing.sv")


def test_wake_run_record_read_and_refused(tmp_path):
    """The transistor wake run's record: its header and figures; the committed record reads;
    a record without a header, without a figure it needs, or missing stops."""
    f = tmp_path / "wake.txt"
    f.write_text("# the run of a test\nnote: x\nwake_lock_ns = 144.0\nwake_fallback = 0\n"
                 "wake_first_error_ps = -58.3\n")
    head, fig = ds.wake_run(f)
    assert head == "the run of a test" and fig["wake_lock_ns"] == 144.0
    assert fig["wake_first_error_ps"] == -58.3 and fig["wake_fallback"] == 0
    own_head, own = ds.wake_run(ROOT / ds.WAKE_RUN)
    assert "make wake-start" in own_head and own["wake_fallback"] == 0
    for text in ("wake_lock_ns = 1\nwake_fallback = 0\nwake_first_error_ps = 1\n",
                 "# header\nwake_lock_ns = 1\nwake_fallback = 0\n"):
        f.write_text(text)
        with pytest.raises(ds.SheetError):
            ds.wake_run(f)
    with pytest.raises(ds.SheetError):
        ds.wake_run(tmp_path / "missing.txt")


def _append(folder, bench, corner, text):
    log = folder / "spec" / bench / corner / "command.log"
    log.write_text(log.read_text() + text)


def _supply_paragraph(text):
    return text.split("\n## Supply\n")[1].split("\n## Power\n")[0]


def test_the_supply_paragraph_names_its_figures_and_sources(tmp_path):
    w1, w2 = _runs(tmp_path)
    for c, v in zip(CORNERS, (0.61, 0.55, 0.72)):
        _append(w1, "dco", c, f"supply_pushing_per_v = {v}\n")
        _append(w2, "dco", c, "supply_pushing_per_v = 9.9\n")      # the 2x run: not read
    _append(w1, "model", "ss_0p665_100c", "jitter_supply_ps = 1.23\nsupply_noise_max_nv = 312\n")
    _append(w1, "model", "tt_0p70_25c", "jitter_supply_ps = 7.77\nsupply_noise_max_nv = 999\n")
    para = _supply_paragraph(_build(w1, w2))
    # each corner its own figure, 0.61 /V = 2.44 MHz/mV at 4 GHz
    assert "tt_0p70_25c 0.61 /V (2.44 MHz/mV at 4 GHz)" in para
    assert "ss_0p665_100c 0.55 /V (2.2 MHz/mV" in para and "ff_0p735_0c 0.72 /V" in para
    assert "9.9" not in para
    # the jitter row's corner (ss), not tt's
    assert "At ss_0p665_100c a white supply noise of at most 312 nV/sqrt(Hz)" in para
    assert "1.23 ps rms" in para and "999" not in para and "7.77" not in para
    # the sources named: the DCO bench's (schematic) and the model's estimate
    assert "DCO bench, 1x run, schematic" in para and "model bench, 1x run, model" in para
    assert "empty noise sections" in para and "not printed" not in para


def test_the_supply_paragraph_says_what_the_run_did_not_print(tmp_path):
    w1, w2 = _runs(tmp_path)
    _append(w1, "dco", "ss_0p665_100c", "supply_pushing_per_v = failed\n")
    para = _supply_paragraph(_build(w1, w2))
    assert para.count("not printed by this run") == 4      # three corners and the model
    assert "(model.supply_noise_max_nv) was not printed by this run" in para
    assert "ps rms there" not in para


# ---------------------------------------------------------------- drift after the band search

def test_drift_span_known_answer():
    # 32 units of 3.0 MHz: 96 MHz, 2.40 % of 4 GHz, 96 / 45 = 2.13 band steps, and through a
    # pushing of 1.5 /V (6 MHz/mV at 4 GHz) 16.0 mV; the signs of kfine and kband do not matter
    mhz, pct, steps, mv = ds.drift_span(32, -3.0, -45.0, 1.5)
    assert (round(mhz, 6), round(pct, 6), round(steps, 4), round(mv, 6)) == (96.0, 2.4, 2.1333, 16.0)
    assert ds.drift_span(32, 3.0, 45.0, 1.5)[3] == pytest.approx(16.0)
    assert ds.drift_span(16, -3.0, -45.0, 1.5)[3] == pytest.approx(8.0)      # the units count
    assert ds.drift_span(32, None, -45.0, 1.5) is None
    assert ds.drift_span(32, -3.0, None, None)[2:] == (None, None)


def _dco_logs(**by_corner):
    return {("dco", c): v for c, v in by_corner.items()}


def test_drift_paragraph_states_the_span_and_the_supply_range():
    logs = _dco_logs(tt_0p70_25c={"kfine_mhz": -3.0, "kband_mhz": -45.0, "supply_pushing_per_v": 1.5},
                     ss_0p665_100c={"kfine_mhz": -12.0, "kband_mhz": -60.0, "supply_pushing_per_v": 1.5},
                     ff_0p735_0c={"kfine_mhz": -1.5, "kband_mhz": -30.0, "supply_pushing_per_v": 1.5})
    text = ds.drift_text(CORNERS, logs, 32)[0]
    assert text.startswith(f"**{ds.DRIFT_TITLE}.**  After the band search the band is held")
    assert "tt_0p70_25c 96.0 MHz (2.40 % of 4 GHz, 2.13 band steps, 16.0 mV of supply)" in text
    # ss: 384 MHz is 64 mV, more than the supply's 35 mV; tt and ff (8 mV) are under it
    assert "ss_0p665_100c 384.0 MHz (9.60 % of 4 GHz, 6.40 band steps, 64.0 mV of supply)" in text
    assert "+-35 mV at 0.7 V), is wider than the span at tt_0p70_25c, ff_0p735_0c:" in text
    assert "the word pins, ovf and lol rise" in text and "searches the band again" in text
    # every corner under 35 mV: wider at every corner
    logs[("dco", "ss_0p665_100c")] = {"kfine_mhz": -4.0, "kband_mhz": -60.0,
                                      "supply_pushing_per_v": 1.5}
    assert "wider than the span at every corner" in ds.drift_text(CORNERS, logs, 32)[0]
    # a corner not printed says so, and "every corner" is not claimed for the two printed
    logs[("dco", "ss_0p665_100c")] = {"kfine_mhz": None}
    text = ds.drift_text(CORNERS, logs, 32)[0]
    assert "wider than the span at tt_0p70_25c, ff_0p735_0c" in text
    assert "every corner" not in text
    assert "ss_0p665_100c not printed by this run (dco.kfine_mhz)" in text


def test_fine_units_from_the_logic_port():
    assert ds.fine_units(ds.rtl_ports(ROOT / "rtl" / "asrota_ctrl.sv")) == 32
    assert ds.fine_units([("fine", "output", "[15:0]", "")]) == 16
    with pytest.raises(ds.SheetError, match="not \\[N:0\\]"):
        ds.fine_units([("fine", "output", "[31:1]", "")])
    with pytest.raises(ds.SheetError, match="no fine port"):
        ds.fine_units([("band", "output", "[6:0]", "")])


def test_the_loop_runs_writes_are_the_benchs():
    _, rows = ds.wlt.load_limits(LIMITS)
    text = ds.loop_writes_text(rows)
    lp, rm = ds.loop_bench(), ds.register_map()
    step, resets = text.split("The run from the register resets")
    # the step run: GAINACQ at GAIN's tracking gains, the short claim window, the lock window
    kp, ki = lp.KP, lp.KI
    assert f"GAINACQ KP {kp}, KI {ki}" in step
    assert f"LOCKCLAIM W {lp.CLAIM_W}, M {lp.CLAIM_M}" in step
    assert f"LOCKWIN W {lp.LOSE_W}, M {lp.LOSE_M}" in step
    assert f"ratio 24) {lp.RATIO_AFTER_LOCK} falling edges after the flag's rise" in step
    assert "GAINACQ equal to GAIN" in step and "det_jitter" in step
    # the run from the resets writes no gain: GAINACQ and LOCKCLAIM at their resets
    acq = rm.reset_value("GAINACQ")
    assert f"GAINACQ (KP {acq & 0xFF}, KI {acq >> 8})" in resets
    claim = rm.reset_value("LOCKCLAIM")
    assert f"LOCKCLAIM (W {claim & 0xFF}, M {claim >> 8})" in resets
    assert f"{lp.RESETS_RATIO_AFTER_LOCK} falling edges after the flag's rise" in resets
    assert "det_jitter_resets" in resets and "GAINACQ equal to GAIN" not in resets
    # GAINACQ equal to GAIN only when the writes leave them equal
    assert ds.gear_off(rm, step_writes := lp.register_writes(54, 4096))
    assert not ds.gear_off(rm, lp.register_writes_resets(54))
    assert not ds.gear_off(rm, [w for w in step_writes if w[1] != rm.A_GAINACQ])
