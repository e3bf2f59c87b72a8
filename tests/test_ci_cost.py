"""benches/ci_cost.py: the cost of a sign-off run in CPU minutes from the runner's CPU records,
the 2-core estimate, and the figures before and after."""
import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ci_cost  # noqa: E402

RUSAGE = """Transient iterations = {its}
Transient timepoints = {pts}
Total analysis time (seconds) = {ana}
"""


def _record(path, cpu, pts, start, end, its=None, user_share=0.75):
    rec = {"deck": "deck", "user_s": round(cpu * user_share, 3),
           "sys_s": round(cpu - round(cpu * user_share, 3), 3), "cpu_s": cpu,
           "start_unix": start, "end_unix": end, "points": pts,
           "iterations": 3 * pts if its is None else its, "rejected": 0,
           "analysis_s": 2.0 * cpu}
    path.write_text(json.dumps(rec))
    return rec


def _corner(tmp_path, runs, bench="loop", corner="tt_0p70_25c", t_cmd=1000.0, t_log=1600.0,
            figures="locked = 1\n", root="run"):
    """runs: (cpu_s, points, start, end) each, one ngspice run a folder."""
    d = tmp_path / root / "spec" / bench / corner
    d.mkdir(parents=True)
    for i, (cpu, pts, start, end) in enumerate(runs):
        (d / f"r{i}").mkdir()
        (d / f"r{i}" / "deck.log").write_text(RUSAGE.format(ana=2 * cpu, pts=pts, its=3 * pts))
        _record(d / f"r{i}" / "deck.cpu.json", cpu, pts, start, end)
    (d / "command.log.cmd").write_text("cmd")
    (d / "command.log").write_text(figures)
    os.utime(d / "command.log.cmd", (t_cmd, t_cmd))
    os.utime(d / "command.log", (t_log, t_log))
    return d


def test_known_cost_in_cpu_minutes(tmp_path):
    # two runs one after the other (120 s, then 600 s of CPU) and one beside the second
    d = _corner(tmp_path, [(120.0, 1000, 0.0, 130.0), (600.0, 73000, 140.0, 800.0),
                           (300.0, 5000, 100.0, 500.0)])
    c = ci_cost.corner_cost(d)
    assert c["runs"] == 3 and c["points"] == 79000 and c["iterations"] == 3 * 79000
    assert c["cpu_min"] == pytest.approx(17.0)          # 1020 s of CPU, not the 2040 s clock
    assert c["path_min"] == pytest.approx(12.0)         # 120 + 600 s in a row
    assert c["wall_min"] == pytest.approx(10.0)         # 600 s from the command file
    assert c["figures"] == {"locked": 1.0}
    costs = ci_cost.collect([tmp_path / "run"])
    assert "| loop | tt_0p70_25c | 3 | 79000 | 237000 | 17.0 | 17.0 (ngspice only) | 12.0 | 10.0 |" \
        in ci_cost.table(costs)


def test_chain_is_the_heaviest_in_either_order():
    a = {"cpu_s": 10.0, "start_unix": 0.0, "end_unix": 10.0}
    b = {"cpu_s": 50.0, "start_unix": 0.0, "end_unix": 50.0}
    c = {"cpu_s": 5.0, "start_unix": 60.0, "end_unix": 65.0}
    assert ci_cost.longest_chain_s([a, b, c]) == pytest.approx(55.0)
    assert ci_cost.longest_chain_s([c, b, a]) == pytest.approx(55.0)
    b2 = dict(b, cpu_s=5.0)                      # now the chain through a is the heavier
    assert ci_cost.longest_chain_s([a, b2, c]) == pytest.approx(15.0)
    assert ci_cost.longest_chain_s([]) == 0.0


def test_bench_python_counts_and_two_core_estimate(tmp_path):
    d = _corner(tmp_path, [(600.0, 1000, 0.0, 600.0)], bench="model")
    (d / "bench.cpu.json").write_text(json.dumps({"self_cpu_s": 300.0, "children_cpu_s": 601.0,
                                                  "wall_s": 950.0}))
    _corner(tmp_path, [(1200.0, 1000, 0.0, 1200.0), (1200.0, 1000, 0.0, 1200.0)],
            bench="divider")
    costs = ci_cost.collect([tmp_path / "run"])
    m = costs[("model", "tt_0p70_25c")]
    assert m["cpu_min"] == pytest.approx(901.0 / 60)     # Python and children
    assert m["path_min"] == pytest.approx(15.0)          # 600 s of ngspice, then 300 of Python
    e = ci_cost.estimate(costs, 2)
    w = 901.0 / 60 + 40.0
    assert e["cpu_min"] == pytest.approx(w)
    assert e["path_min"] == pytest.approx(20.0) and e["path_of"] == "divider at tt_0p70_25c"
    assert e["floor_min"] == pytest.approx(w / 2)
    assert e["bound_min"] == pytest.approx(w / 2 + 10.0)
    one = ci_cost.estimate(costs, 1)
    assert one["floor_min"] == pytest.approx(w) and one["bound_min"] == pytest.approx(w)


def test_missing_or_garbled_cost_fails(tmp_path):
    d = _corner(tmp_path, [(60.0, 500, 0.0, 60.0)])
    (d / "other.log").write_text("no rusage here\n")        # a log without rusage is no run
    assert ci_cost.corner_cost(d)["runs"] == 1
    rec = d / "r0" / "deck.cpu.json"
    good = rec.read_text()
    rec.unlink()
    with pytest.raises(SystemExit, match="missing"):           # a run without its CPU record
        ci_cost.corner_cost(d)
    for bad in ("{not json", json.dumps({"deck": "deck"}),
                good.replace('"cpu_s": 60.0', '"cpu_s": 90.0'),   # user + sys is not cpu
                good.replace('"points": 500', '"points": -5'),
                good.replace('"end_unix": 60.0', '"end_unix": -1.0')):
        rec.write_text(bad)
        with pytest.raises(SystemExit):
            ci_cost.corner_cost(d)
    rec.write_text(good)
    (d / "bench.cpu.json").write_text("{}")
    with pytest.raises(SystemExit):
        ci_cost.corner_cost(d)
    (d / "bench.cpu.json").unlink()
    (d / "command.log").unlink()
    with pytest.raises(SystemExit):
        ci_cost.corner_cost(d)
    with pytest.raises(SystemExit):
        ci_cost.collect([tmp_path / "nothing"])


def test_same_bench_twice_fails(tmp_path):
    _corner(tmp_path, [(60.0, 500, 0.0, 60.0)], root="a")
    _corner(tmp_path, [(60.0, 500, 0.0, 60.0)], root="b")
    with pytest.raises(SystemExit, match="two run folders"):
        ci_cost.collect([tmp_path / "a", tmp_path / "b"])


def test_before_and_after_figures(tmp_path):
    _corner(tmp_path, [(60.0, 500, 0.0, 60.0)], bench="model",
            figures="note: x\nlock_us = 0.99\nbandwidth_mhz = failed\n")
    before = tmp_path / "before.toml"
    before.write_text('source = "the README"\n[[figure]]\nname = "model.lock_us"\n'
                      'tt_0p70_25c = 0.988\nss_0p665_100c = 1.096\n'
                      '[[figure]]\nname = "model.bandwidth_mhz"\ntt_0p70_25c = 16.08\n')
    b = ci_cost.load_before(before)
    t = ci_cost.figure_table(ci_cost.collect([tmp_path / "run"]), b)
    assert "| model.lock_us | tt_0p70_25c | 0.988 | 0.99 | +0.002 |" in t
    assert "| model.lock_us | ss_0p665_100c | 1.096 | (not run) |  |" in t
    assert "| model.bandwidth_mhz | tt_0p70_25c | 16.08 | failed |  |" in t
    for bad in ('source = 1\n', 'source = "x"\n[[figure]]\nname = "nodot"\ntt_0p70_25c = 1\n',
                'source = "x"\n[[figure]]\nname = "a.b"\ntt_0p70_25c = "many"\n',
                'source = "x"\n[[figure]]\nname = "a.b"\nxx_corner = 1\n', "= broken"):
        before.write_text(bad)
        with pytest.raises(SystemExit):
            ci_cost.load_before(before)
    with pytest.raises(SystemExit):
        ci_cost.load_before(tmp_path / "absent.toml")
    # the committed input reads
    assert ci_cost.load_before()["figures"]["model.lock_us"]["values"]["tt_0p70_25c"] == 0.988


def test_runs_by_kind_and_printed_figures(tmp_path):
    d = _corner(tmp_path, [(60.0, 500, 0.0, 60.0), (30.0, 100, 0.0, 30.0)], bench="model",
                figures="det_offset_ps = -0.65\n", root="after")
    (d / "r0").rename(d / "blocks_det_b00")
    (d / "r1").rename(d / "blocks_verify1")
    b = _corner(tmp_path, [(90.0, 800, 0.0, 90.0)], bench="model",
                figures="det_offset_ps = -0.6459\n", root="before")
    (b / "r0").rename(b / "blocks_noise_isf")
    after = ci_cost.collect([tmp_path / "after"])
    t = ci_cost.kind_table(after)
    assert "| model | tt_0p70_25c | detector | 1 | 500 | 1500 | 1.00 |" in t
    assert "| model | tt_0p70_25c | DCO | 1 | 100 | 300 | 0.50 |" in t
    assert ci_cost.run_kind("blocks_noise_isf") == "noise" and ci_cost.run_kind("loop") == \
        "transistor loop" and ci_cost.run_kind("x") == "other"
    p = ci_cost.printed_table(ci_cost.collect([tmp_path / "before"]), after)
    assert "| model | tt_0p70_25c | det_offset_ps | -0.6459 | -0.65 | -0.0041 |" in p


OLD_DOC = """# The cost of the sign-off

## Cost by bench and corner (asrota-w1)

| bench | corner | ngspice runs | time points | iterations | ngspice CPU min | bench CPU min | path CPU min | wall min |
|---|---|---|---|---|---|---|---|---|
| dco | tt_0p70_25c | 34 | 53419 | 213911 | 15.8 | 15.8 (ngspice only) | 9.1 | 36.2 |

On 2 cores: the benches' 15.8 CPU minutes take at least 9.1 minutes.
On 8 cores: the benches' 15.8 CPU minutes take at least 9.1 minutes.

By kind of run:

| bench | corner | runs of | ngspice runs | time points | iterations | CPU min |
"""


def test_doc_names_its_runs(tmp_path):
    _corner(tmp_path, [(60.0, 500, 0.0, 60.0)], bench="model", figures="lock_us = 0.99\n")
    costs = ci_cost.collect([tmp_path / "run"])
    before = ci_cost.load_before()
    with pytest.raises(SystemExit):
        ci_cost.doc(costs, before, [tmp_path / "run"])                  # no name
    quote = ci_cost.quoted_cost(OLD_DOC)
    assert quote.splitlines()[2].startswith("| dco | tt_0p70_25c | 34 | 53419 |")
    assert quote.splitlines()[-1].startswith("On 8 cores")
    with pytest.raises(SystemExit):                                     # a before without its name
        ci_cost.doc(costs, before, [tmp_path / "run"], name="run A on abc1234, 2026-12-21",
                    before_quote=quote)
    text = ci_cost.doc(costs, before, [tmp_path / "run"], name="run A on abc1234, 2026-12-21",
                       before_name="run B on def5678, 2026-12-20", before_quote=quote)
    assert "The run: run A on abc1234, 2026-12-21." in text
    assert "The run: run B on def5678, 2026-12-20;" in text
    assert "| dco | tt_0p70_25c | 34 | 53419 |" in text
    for bad in ("# no section\n", OLD_DOC.split("On 2 cores")[0],
                "## Cost by bench and corner (x)\n\nOn 2 cores: x\n"):
        with pytest.raises(SystemExit):
            ci_cost.quoted_cost(bad)
