"""benches/ci_cost.py: the cost of a sign-off run from ngspice's rusage lines."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ci_cost  # noqa: E402

RUSAGE = """Total iterations = {its}
Total analysis time (seconds) = {cpu}
Accepted timepoints = {pts}
"""


def _corner(tmp_path, runs, t_cmd=1000.0, t_log=1600.0):
    d = tmp_path / "spec" / "loop" / "tt_0p70_25c"
    d.mkdir(parents=True)
    for i, (cpu, pts) in enumerate(runs):
        (d / f"r{i}").mkdir()
        (d / f"r{i}" / "deck.log").write_text(RUSAGE.format(cpu=cpu, pts=pts, its=3 * pts))
    (d / "command.log.cmd").write_text("cmd")
    (d / "command.log").write_text("locked = 1\n")
    os.utime(d / "command.log.cmd", (t_cmd, t_cmd))
    os.utime(d / "command.log", (t_log, t_log))
    return d


def test_known_cost(tmp_path):
    d = _corner(tmp_path, [(120.0, 1000), (600.0, 73000)])
    c = ci_cost.corner_cost(d)
    assert c["runs"] == 2 and c["points"] == 74000
    assert c["analysis_min"] == pytest.approx(12.0)     # 720 s on ngspice's clock
    assert c["iterations"] == 3 * 74000
    assert c["wall_min"] == pytest.approx(10.0)         # 600 s from the command file
    assert "| loop | tt_0p70_25c | 2 | 74000 | 222000 | 12.0 | 10.0 |" in ci_cost.table(tmp_path)


def test_log_without_rusage_is_no_run(tmp_path):
    d = _corner(tmp_path, [(60.0, 500)])
    (d / "other.log").write_text("no rusage here\n")
    assert ci_cost.corner_cost(d)["runs"] == 1


def test_garbled_or_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_cost.log_cost("Accepted timepoints = 5\nTotal iterations = 9\n")   # time missing
    d = _corner(tmp_path, [(60.0, 500)])
    (d / "command.log").unlink()
    with pytest.raises(SystemExit):
        ci_cost.corner_cost(d)
    with pytest.raises(SystemExit):
        ci_cost.table(tmp_path / "nothing")


def test_agreement_sensitivity_inputs_missing_fail(tmp_path):
    """The design run benches/agreement_sensitivity.py stops on a loop run folder without its
    lock code or its transistor errors."""
    import importlib.util
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root))
    if "model" in sys.modules and not hasattr(sys.modules["model"], "__path__"):
        del sys.modules["model"]
    spec = importlib.util.spec_from_file_location("agreement_sensitivity",
                                                  root / "benches" / "agreement_sensitivity.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    from model.params import load
    d = tmp_path / "spec" / "loop" / "tt_0p70_25c"
    (d / "loop").mkdir(parents=True)
    load(root / "tests" / "cases" / "blocks_tt_0p70_25c.json").save(d / "loop" / "model_params.json")
    (d / "command.log").write_text("note: nothing\n")
    (d / "loop" / "loop_trace.csv").write_text("t_ref_ns,error_ps,locked,fine_units,up\n45.0,nan,0,18,1\n")
    with pytest.raises(SystemExit):
        mod.corner_inputs(tmp_path, "tt_0p70_25c")          # no lock code
    (d / "command.log").write_text("note: model anchored at the measured lock code (band 48, fine 16): x\n")
    with pytest.raises(SystemExit):
        mod.corner_inputs(tmp_path, "tt_0p70_25c")          # no finite transistor error
    (d / "loop" / "loop_trace.csv").write_text("t_ref_ns,error_ps,locked,fine_units,up\n45.0,52.5,0,18,1\n")
    p, writes, start = mod.corner_inputs(tmp_path, "tt_0p70_25c")
    assert start == pytest.approx(52.5e-12) and writes[0][0] == 0
