"""The lock-transient plot (benches/plot_loop.py) reads the loop bench's trace with its marks:
the start's step and the ratio change; a comment row it can't read, or an empty trace, fails."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def _plot():
    spec = importlib.util.spec_from_file_location("plot_loop", ROOT / "benches" / "plot_loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _trace(path, extra):
    rows = ["t_ref_ns,error_ps,locked,fine_units,up"]
    rows += [f"{45 + 4 * k:.4f},{20 - k:.3f},{int(k > 20)},{10.2 + 0.01 * k:.3f},{k % 2}"
             for k in range(40)]
    path.write_text("\n".join(rows + extra) + "\n")


def test_plot_marks_the_start_and_the_change(tmp_path):
    _trace(tmp_path / "loop_trace.csv", ["# ratio change written at 150.000 ns",
                                          "# start step of 20.4 ps (aimed at 20) at 45.000 ns"])
    out = tmp_path / "p.png"
    _plot().main([str(tmp_path), str(out), "--run", "a test trace"])
    assert out.exists() and out.stat().st_size > 1000


def test_plot_fails_on_a_row_it_cannot_read(tmp_path):
    _trace(tmp_path / "loop_trace.csv", ["# something else"])
    with pytest.raises(SystemExit):
        _plot().main([str(tmp_path), str(tmp_path / "p.png")])
    (tmp_path / "loop_trace.csv").write_text("t_ref_ns,error_ps,locked,fine_units,up\n")
    with pytest.raises(SystemExit):
        _plot().main([str(tmp_path), str(tmp_path / "p.png")])
