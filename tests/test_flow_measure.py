"""The flow's report readers (benches/asrota_bench/flow_measure.py) on typed report snippets
with known answers (tests/cases/flow/): timing at each library corner, the route's DRC
report and log, the power report; swapped setup and hold or slow and fast, a wrong unit, and
missing, cut-off or garbled reports, which must fail."""
import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from asrota_bench import flow_measure as fm

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name: str) -> str:
    return (CASES / name).read_text()


# ---- timing ---------------------------------------------------------------------------------
def test_timing_slow_known_answer():
    t = fm.timing(text("sta_slow.rpt"), "slow")
    assert t["setup_ns"] == pytest.approx(0.123456)       # worst slack max, ps to ns
    assert t["hold_ns"] == pytest.approx(0.045678)        # worst slack min
    assert t["derate_pct"] == pytest.approx(4.0)          # the least: early net 0.96
    assert t["cells"] == 3456 and t["area_um2"] == pytest.approx(512.25)


def test_timing_fast_known_answer_negative_hold():
    t = fm.timing(text("sta_fast.rpt"), "fast")
    assert t["setup_ns"] == pytest.approx(1.8905)
    assert t["hold_ns"] == pytest.approx(-0.01225)
    assert t["derate_pct"] == pytest.approx(5.0)


def test_timing_setup_and_hold_not_swapped_in_either_order():
    s = text("sta_slow.rpt")
    lines = s.splitlines()
    i = lines.index("worst slack max 123.456")
    j = lines.index("worst slack min 45.678")
    lines[i], lines[j] = lines[j], lines[i]                # min line first
    t = fm.timing("\n".join(lines) + "\n", "slow")
    assert (t["setup_ns"], t["hold_ns"]) == pytest.approx((0.123456, 0.045678))


# ---- the derate, as the timing engine applied it (the probe) ---------------------------------
_spec = importlib.util.spec_from_file_location("make_probes", CASES / "make_probes.py")
probes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(probes)
FIVE = {"early cell": 0.95, "early net": 0.95, "late cell": 1.05, "late net": 1.05}


def with_derate(s: str, applied: dict, declared: dict | None = None) -> str:
    """s with its derated probe made with `applied` and its session lines set to
    `declared` (default: the same)."""
    a = s.index("asrota_sta probe derated begin")
    b = s.index("asrota_sta probe derated end\n") + len("asrota_sta probe derated end\n")
    s = s[:a] + probes.block("derated", applied) + s[b:]
    for key, v in (declared or applied).items():
        s = re.sub(rf"^asrota_sta derate {key} \S+$", f"asrota_sta derate {key} {v}", s,
                   flags=re.M)
    return s


def test_derate_probe_known_answer():
    d = fm.derate_probe(text("sta_slow.rpt"))
    assert d == {"late_cell": 5.0, "late_net": 7.0, "early_cell": 5.0, "early_net": 4.0,
                 "pct": 4.0}
    assert fm.derate_probe(text("sta_fast.rpt"))["pct"] == 5.0


def test_derate_least_in_both_orders():
    late_low = dict(FIVE, **{"late net": 1.02})                 # late 2 % under early 5 %
    early_low = dict(FIVE, **{"early cell": 0.97})              # early 3 % under late 5 %
    assert fm.timing(with_derate(text("sta_fast.rpt"), late_low), "fast")["derate_pct"] == 2.0
    assert fm.timing(with_derate(text("sta_fast.rpt"), early_low), "fast")["derate_pct"] == 3.0


def test_derate_factor_of_two_reads_as_such():
    ten = {"early cell": 0.90, "early net": 0.90, "late cell": 1.10, "late net": 1.10}
    assert fm.timing(with_derate(text("sta_fast.rpt"), ten), "fast")["derate_pct"] == 10.0


def test_derate_applied_not_as_declared_fails():
    # the session's lines say 5 %, the engine applied 2.5 % (the figure is not the variable)
    half = {"early cell": 0.975, "early net": 0.975, "late cell": 1.025, "late net": 1.025}
    with pytest.raises(fm.FlowReportError, match="not the one the session set"):
        fm.timing(with_derate(text("sta_fast.rpt"), half, FIVE), "fast")
    # none applied at all
    none = {k: 1.0 for k in FIVE}
    with pytest.raises(fm.FlowReportError, match="not the one the session set"):
        fm.timing(with_derate(text("sta_fast.rpt"), none, FIVE), "fast")


def test_derate_backwards_fails():
    back = {"early cell": 1.05, "early net": 1.05, "late cell": 0.95, "late net": 0.95}
    assert fm.derate_probe(with_derate(text("sta_fast.rpt"), back))["pct"] == -5.0
    with pytest.raises(fm.FlowReportError):
        fm.timing(with_derate(text("sta_fast.rpt"), back, FIVE), "fast")


@pytest.mark.parametrize("which", ["underated", "derated"])
def test_derate_missing_probe_fails(which):
    s = text("sta_fast.rpt")
    a = s.index(f"asrota_sta probe {which} begin")
    b = s.index(f"asrota_sta probe {which} end\n") + len(f"asrota_sta probe {which} end\n")
    with pytest.raises(fm.FlowReportError, match=which):
        fm.timing(s[:a] + s[b:], "fast")
    with pytest.raises(fm.FlowReportError, match=which):        # cut off: no end line
        fm.timing(s.replace(f"asrota_sta probe {which} end\n", ""), "fast")


def test_derate_garbled_probe_fails():
    s = text("sta_fast.rpt")
    d = s.index("asrota_sta probe derated begin")
    # a path through another pin after the derate
    bad = s[:d] + s[d:].replace("_101_/A", "_102_/A", 1)
    with pytest.raises(fm.FlowReportError, match="differ"):
        fm.timing(bad, "fast")
    # one arc derated unlike the others of its group
    bad = s[:d] + s[d:].replace(" 105.000000 ", " 108.000000 ", 1)
    assert " 105.000000 " in s[d:]
    with pytest.raises(fm.FlowReportError, match="not uniform"):
        fm.timing(bad, "fast")
    # the capture clock's wires all under PROBE_MIN_PS: no early net arc to read
    short = [(k, pin, c, 0.5 if k == "net" else dly, e) for k, pin, c, dly, e in probes.CAPTURE]
    monkey = pytest.MonkeyPatch()
    monkey.setattr(probes, "CAPTURE", short)
    try:
        u0 = s.index("asrota_sta probe underated begin")
        u1 = s.index("asrota_sta probe underated end\n") + len("asrota_sta probe underated end\n")
        bad = s[:u0] + probes.block("underated", None) + s[u1:]
        bad = with_derate(bad, FIVE)
    finally:
        monkey.undo()
    with pytest.raises(fm.FlowReportError, match="no early net arc"):
        fm.timing(bad, "fast")
    u = s.index("asrota_sta probe underated begin")
    # a number gone
    bad = s[:u] + s[u:].replace("  40.000000 ", "  forty ", 1)
    with pytest.raises(fm.FlowReportError):
        fm.timing(bad, "fast")


def test_timing_ns_unit_scales():
    s = text("sta_slow.rpt").replace(" time 1ps", " time 1ns")
    assert fm.timing(s, "slow")["setup_ns"] == pytest.approx(123.456)


@pytest.mark.parametrize("unit", ["1fs", "10ps"])
def test_timing_unknown_unit_fails(unit):
    with pytest.raises(fm.FlowReportError):
        fm.timing(text("sta_slow.rpt").replace(" time 1ps", f" time {unit}"), "slow")


def test_timing_slow_report_read_as_fast_fails():
    with pytest.raises(fm.FlowReportError, match="corner"):
        fm.timing(text("sta_slow.rpt"), "fast")
    with pytest.raises(fm.FlowReportError, match="corner"):
        fm.timing(text("sta_fast.rpt"), "slow")


def test_timing_report_with_the_other_corners_liberty_fails():
    s = text("sta_slow.rpt").replace("asap7sc7p5t_SEQ_RVT_SS_", "asap7sc7p5t_SEQ_RVT_FF_")
    with pytest.raises(fm.FlowReportError, match="another corner"):
        fm.timing(s, "slow")
    s = text("sta_fast.rpt").replace("corner fast", "corner slow")   # header says slow
    with pytest.raises(fm.FlowReportError, match="another corner"):
        fm.timing(s, "slow")


@pytest.mark.parametrize("cut", [
    "worst slack max 123.456\n", "worst slack min 45.678\n", "asrota_sta end\n",
    " time 1ps\n", "asrota_sta derate late net 1.07\n", "asrota_area cells 3456 area_um2 512.250\n",
    "asrota_sta corner slow\n"])
def test_timing_missing_line_fails(cut):
    s = text("sta_slow.rpt")
    assert cut in s
    with pytest.raises(fm.FlowReportError):
        fm.timing(s.replace(cut, ""), "slow")


def test_timing_missing_empty_garbled_fail():
    for bad in (None, "", "   \n", "Error: cannot read file 6_final.odb\n"):
        with pytest.raises(fm.FlowReportError):
            fm.timing(bad, "slow")
    s = text("sta_slow.rpt").replace("worst slack max 123.456", "worst slack max INF")
    with pytest.raises(fm.FlowReportError):
        fm.timing(s, "slow")
    s = text("sta_slow.rpt") + "worst slack max 1.0\n"                  # two values
    with pytest.raises(fm.FlowReportError):
        fm.timing(s, "slow")


# ---- route ----------------------------------------------------------------------------------
def test_drc_counts_entries_and_clean_report():
    assert fm.drc(text("drc_two.rpt")) == 2
    assert fm.drc("") == 0


def test_drc_missing_or_garbled_fails():
    with pytest.raises(fm.FlowReportError, match="missing"):
        fm.drc(None)
    with pytest.raises(fm.FlowReportError):
        fm.drc(text("drc_garbled.rpt"))


def test_route_log_last_count():
    assert fm.route_log(text("route_log.txt")) == 2
    with pytest.raises(fm.FlowReportError):
        fm.route_log("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(fm.FlowReportError):
        fm.route_log(None)


# ---- power ----------------------------------------------------------------------------------
def test_power_known_answer():
    p = fm.power(text("power.rpt"))
    assert p["total_mw"] == pytest.approx(0.25)            # 2.5e-4 W
    assert p["groups_mw"]["Sequential"] == pytest.approx(0.1205)
    assert p["groups_mw"]["Clock"] == pytest.approx(0.0385)
    assert p["annotated"] == 9000 and p["pins"] == 10000
    assert p["annotated_pct"] == pytest.approx(90.0)
    assert p["parasitics"] == "extracted"


def test_power_global_routing_parasitics_read():
    s = text("power.rpt").replace("parasitics extracted", "parasitics global_routing")
    assert fm.power(s)["parasitics"] == "global_routing"


@pytest.mark.parametrize("old,new", [
    ("asrota_power end\n", ""),                                    # cut off
    ("Annotated 9000 pin activities.\n", ""),                      # no annotation
    ("vcd          9000\n", ""),                                   # no vcd row
    ("asap7sc7p5t_AO_RVT_TT_", "asap7sc7p5t_AO_RVT_FF_"),          # not the typical library
    ("Total                1.600000e-04 8.800000e-05 1.500000e-06 2.500000e-04",
     "Total                1.600000e-04 8.800000e-05 1.500000e-06 5.000000e-04"),  # 2x total
    ("Power (Watts)", "Power (mW)"),
    ("Annotated 9000 pin", "Annotated 8000 pin"),
    ("asrota_power parasitics extracted\n", ""),                   # parasitics not named
    ("parasitics extracted", "parasitics placement"),              # an unknown kind
    ("asrota_power parasitics extracted\n",                         # named twice
     "asrota_power parasitics extracted\nasrota_power parasitics global_routing\n"),
])
def test_power_bad_report_fails(old, new):
    s = text("power.rpt")
    assert old in s
    with pytest.raises(fm.FlowReportError):
        fm.power(s.replace(old, new))


def test_power_missing_fails():
    for bad in (None, ""):
        with pytest.raises(fm.FlowReportError):
            fm.power(bad)


# ---- a whole run folder -----------------------------------------------------------------------
def run_folder(tmp_path: Path, drc_name="drc_two.rpt", log="route_log.txt") -> Path:
    rep = tmp_path / "orfs" / "reports" / "asap7" / "asrota_ctrl" / "base"
    logs = tmp_path / "orfs" / "logs" / "asap7" / "asrota_ctrl" / "base"
    rep.mkdir(parents=True)
    logs.mkdir(parents=True)
    if drc_name:
        shutil.copy(CASES / drc_name, rep / "5_route_drc.rpt")
    shutil.copy(CASES / log, logs / "5_2_route.log")
    for n in ("sta_slow.rpt", "sta_fast.rpt", "power.rpt"):
        shutil.copy(CASES / n, tmp_path / n)
    return tmp_path


def test_read_run_known_answers(tmp_path):
    f = fm.read_run(run_folder(tmp_path))
    assert f["route_violations"] == 2
    assert f["setup_slack_ss_ns"] == pytest.approx(0.123456)
    assert f["hold_slack_ss_ns"] == pytest.approx(0.045678)
    assert f["setup_slack_ff_ns"] == pytest.approx(1.8905)
    assert f["hold_slack_ff_ns"] == pytest.approx(-0.01225)
    assert f["derate_pct"] == pytest.approx(4.0)
    assert f["cell_area_um2"] == pytest.approx(512.25)
    assert f["logic_mw"] == pytest.approx(0.25)


def test_read_run_derate_least_of_both_sessions_in_both_orders(tmp_path):
    # slow 4 % (the case), fast 5 %: 4; fast made 3 %: 3
    folder = run_folder(tmp_path)
    assert fm.read_run(folder)["derate_pct"] == pytest.approx(4.0)
    three = dict(FIVE, **{"early net": 0.97})
    (folder / "sta_fast.rpt").write_text(with_derate(text("sta_fast.rpt"), three))
    assert fm.read_run(folder)["derate_pct"] == pytest.approx(3.0)


def test_read_run_missing_drc_report_fails(tmp_path):
    with pytest.raises(fm.FlowReportError, match="missing"):
        fm.read_run(run_folder(tmp_path, drc_name=None))


def test_read_run_drc_report_and_log_disagree_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "orfs" / "reports" / "asap7" / "asrota_ctrl" / "base" / "5_route_drc.rpt") \
        .write_text("")                                              # clean, log says 2
    with pytest.raises(fm.FlowReportError, match="log"):
        fm.read_run(folder)


def test_read_run_sessions_of_different_designs_fail(tmp_path):
    folder = run_folder(tmp_path)
    s = (folder / "sta_fast.rpt").read_text().replace("cells 3456", "cells 3457")
    (folder / "sta_fast.rpt").write_text(s)
    with pytest.raises(fm.FlowReportError, match="different"):
        fm.read_run(folder)


def test_read_run_power_of_global_routes_fails(tmp_path):
    folder = run_folder(tmp_path)
    s = (folder / "power.rpt").read_text().replace("parasitics extracted",
                                                   "parasitics global_routing")
    (folder / "power.rpt").write_text(s)
    with pytest.raises(fm.FlowReportError, match="extracted"):
        fm.read_run(folder)


def test_read_power_run_known_answer_and_wrong_parasitics(tmp_path):
    s = (CASES / "power.rpt").read_text()
    (tmp_path / "power.rpt").write_text(s.replace("parasitics extracted",
                                                  "parasitics global_routing"))
    f = fm.read_power_run(tmp_path)
    assert f["logic_mw"] == pytest.approx(0.25)
    assert f["power"]["parasitics"] == "global_routing"
    (tmp_path / "power.rpt").write_text(s)                       # the routed run's report
    with pytest.raises(fm.FlowReportError, match="global routes"):
        fm.read_power_run(tmp_path)


def test_read_power_run_missing_report_fails(tmp_path):
    with pytest.raises(fm.FlowReportError, match="missing"):
        fm.read_power_run(tmp_path)



def _flow_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "bench_flow", Path(__file__).resolve().parents[1] / "benches" / "flow.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_logic_power_target_note():
    """The printed target: met at or below 0.12 mW, missed above (0.24 is twice it), a
    non-number fails."""
    bench = _flow_bench()
    assert bench.power_target_note(0.1076).startswith("logic_mw target: at or below 0.12 mW: met")
    assert bench.power_target_note(0.12).endswith("met (0.1200 mW)")
    assert "missed (0.2400 mW)" in bench.power_target_note(0.24)
    for bad in (None, "0.1", float("nan"), True):
        with pytest.raises(ValueError):
            bench.power_target_note(bad)
