"""Level 2 (measurement code): the DCO bench's node records and its highest and lowest node
voltages (benches/dco_deck.py peak_control, dco_nodes; benches/dco_measure.py
read_node_peaks, read_node_mins, code_at, highest_node, lowest_node), on records with known
answers, real ngspice runs of a resistor divider, and missing, garbled or swapped records."""
import os
import shutil

import pytest

import dco_deck
import dco_measure as dm
from asrota_bench.measure import MeasureError

NODES = ["xcore.p0", "xcore.xring.xs1.mfp2", "xcore.xring.xs0.mbn6a"]
# codes held from 0, 2 ns and 5 ns
SCHED = [(0.0, 54, 0, 0), (2e-9, 54, 32, 0), (5e-9, 55, 32, 0)]


def record(path, rows, head=True, kind="max"):
    text = f"{dco_deck.RECORD_HEAD[kind]} 1.5e-10 s, ngspice meas\n" if head else ""
    text += "".join(f"node {n} {v} {t}\n" for n, v, t in rows)
    path.write_text(text)
    return path


def test_read_node_peaks_known(tmp_path):
    rec = record(tmp_path / "peaks.txt", [("xcore.p0", "0.688511", "7.775E-10"),
                                          ("xcore.xring.xs1.mfp2", "0.92173", "3.2E-09"),
                                          ("xcore.xring.xs0.mbn6a", "0.83", "5.5e-09")])
    got = dm.read_node_peaks(rec, NODES)
    assert got == {"xcore.p0": (0.688511, 7.775e-10), "xcore.xring.xs1.mfp2": (0.92173, 3.2e-9),
                   "xcore.xring.xs0.mbn6a": (0.83, 5.5e-9)}


def test_highest_node_names_node_run_and_code(tmp_path):
    rec = record(tmp_path / "peaks.txt", [("xcore.p0", "0.688511", "7.775E-10"),
                                          ("xcore.xring.xs1.mfp2", "0.92173", "3.2E-09"),
                                          ("xcore.xring.xs0.mbn6a", "0.83", "5.5e-09")])
    top = dm.highest_node([("dco_bands0", dm.read_node_peaks(rec, NODES), SCHED)])
    assert top["peak"] == 0.92173 and top["node"] == "xcore.xring.xs1.mfp2"
    assert top["run"] == "dco_bands0" and top["code"] == (54, 32, 0)
    assert top["since"] == pytest.approx(1.2e-9) and top["time"] == pytest.approx(3.2e-9)
    band = dm.highest_node([("dco_bands0", dm.read_node_peaks(rec, NODES), SCHED)],
                           "band cell switch node")
    assert band["node"] == "xcore.xring.xs0.mbn6a" and band["code"] == (55, 32, 0)
    assert band["since"] == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError):
        dm.highest_node([("dco_bands0", dm.read_node_peaks(rec, NODES), SCHED)],
                        "dsm unit switch node")


def test_highest_node_unequal_peaks_in_both_orders():
    a = {"xcore.p0": (0.70, 1e-9), "xcore.xring.xs2.mfn1": (0.91, 3e-9)}
    b = {"xcore.xring.xs2.mfn1": (0.91, 3e-9), "xcore.p0": (0.70, 1e-9)}
    assert dm.highest_node([("r", a, SCHED)])["node"] == "xcore.xring.xs2.mfn1"
    assert dm.highest_node([("r", b, SCHED)])["node"] == "xcore.xring.xs2.mfn1"
    # over runs: the second run's peak is higher in one order, the first's in the other
    lo = {"q3": (0.74, 6e-9)}
    hi = {"q3": (0.76, 1e-9)}
    one = dm.highest_node([("dco_cal", lo, SCHED), ("dco_units", hi, SCHED)])
    two = dm.highest_node([("dco_units", hi, SCHED), ("dco_cal", lo, SCHED)])
    assert one["run"] == two["run"] == "dco_units" and one["peak"] == two["peak"] == 0.76
    assert one["code"] == (54, 0, 0)
    with pytest.raises(MeasureError):
        dm.highest_node([])
    with pytest.raises(MeasureError):
        dm.highest_node([("r", {}, SCHED)])


def test_code_at_edges_of_holds():
    assert dm.code_at(SCHED, 0.0) == SCHED[0]
    assert dm.code_at(SCHED, 1.999e-9) == SCHED[0]
    assert dm.code_at(SCHED, 2e-9) == SCHED[1]
    assert dm.code_at(SCHED, 9e-9) == SCHED[2]
    with pytest.raises(MeasureError):
        dm.code_at(SCHED[1:], 1e-9)
    with pytest.raises(MeasureError):
        dm.code_at(SCHED[::-1], 3e-9)
    with pytest.raises(MeasureError):
        dm.code_at([], 3e-9)


def test_missing_or_garbled_record_fails(tmp_path):
    good = [("xcore.p0", "0.688511", "7.775E-10"), ("xcore.xring.xs1.mfp2", "0.92", "3.2E-09"),
            ("xcore.xring.xs0.mbn6a", "0.83", "5.5e-09")]
    with pytest.raises(MeasureError):
        dm.read_node_peaks(tmp_path / "none.txt", NODES)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        dm.read_node_peaks(tmp_path / "empty.txt", NODES)
    # a measure that ngspice could not take leaves its name unexpanded
    bad = [good[0], ("xcore.xring.xs1.mfp2", "$&npk1", "$&npt1"), good[2]]
    with pytest.raises(MeasureError):
        dm.read_node_peaks(record(tmp_path / "a.txt", bad), NODES)
    with pytest.raises(MeasureError):         # a node missing
        dm.read_node_peaks(record(tmp_path / "b.txt", good[:2]), NODES)
    with pytest.raises(MeasureError):         # a node twice
        dm.read_node_peaks(record(tmp_path / "c.txt", good + good[:1]), NODES)
    with pytest.raises(MeasureError):         # a node not asked for
        dm.read_node_peaks(record(tmp_path / "d.txt", good + [("q9", "0.7", "1e-9")]), NODES)
    with pytest.raises(MeasureError):         # not a number
        dm.read_node_peaks(record(tmp_path / "e.txt", good[:2] + [("xcore.xring.xs0.mbn6a",
                                                                   "nan", "5e-9")]), NODES)
    (tmp_path / "f.txt").write_text("node xcore.p0 0.68\n")     # a short line
    with pytest.raises(MeasureError):
        dm.read_node_peaks(tmp_path / "f.txt", ["xcore.p0"])
    with pytest.raises(MeasureError):         # nothing asked for
        dm.read_node_peaks(record(tmp_path / "g.txt", good), [])


MIN_ROWS = [("xcore.p0", "-0.052", "7.775E-10"), ("xcore.xring.xs1.mfp2", "-0.1234", "3.2E-09"),
            ("xcore.xring.xs0.mbn6a", "-0.4712", "5.5e-09")]


def test_read_node_mins_known(tmp_path):
    rec = record(tmp_path / "mins.txt", MIN_ROWS, kind="min")
    assert dm.read_node_mins(rec, NODES) == {"xcore.p0": (-0.052, 7.775e-10),
                                             "xcore.xring.xs1.mfp2": (-0.1234, 3.2e-9),
                                             "xcore.xring.xs0.mbn6a": (-0.4712, 5.5e-9)}


def test_lowest_node_names_node_run_and_code(tmp_path):
    rec = record(tmp_path / "mins.txt", MIN_ROWS, kind="min")
    runs = [("dco_bands0", dm.read_node_mins(rec, NODES), SCHED)]
    low = dm.lowest_node(runs)
    # the lowest, not the highest (-0.052) nor the largest magnitude's sign flipped
    assert low["min"] == -0.4712 and low["node"] == "xcore.xring.xs0.mbn6a"
    assert low["run"] == "dco_bands0" and low["code"] == (55, 32, 0)
    assert low["since"] == pytest.approx(0.5e-9) and low["time"] == pytest.approx(5.5e-9)
    fine = dm.lowest_node(runs, "fine unit switch node")
    assert fine["node"] == "xcore.xring.xs1.mfp2" and fine["min"] == -0.1234
    assert fine["code"] == (54, 32, 0) and fine["since"] == pytest.approx(1.2e-9)
    ring = dm.lowest_node(runs, "ring node")
    assert ring["node"] == "xcore.p0" and ring["code"] == (54, 0, 0)
    with pytest.raises(MeasureError):
        dm.lowest_node(runs, "dsm unit switch node")
    # the highest of the same record is another node
    assert dm.highest_node(runs)["node"] == "xcore.p0"


def test_lowest_node_unequal_minima_in_both_orders():
    a = {"xcore.p0": (-0.05, 1e-9), "xcore.xring.xs2.mbn5": (-0.47, 3e-9)}
    b = {"xcore.xring.xs2.mbn5": (-0.47, 3e-9), "xcore.p0": (-0.05, 1e-9)}
    assert dm.lowest_node([("r", a, SCHED)])["node"] == "xcore.xring.xs2.mbn5"
    assert dm.lowest_node([("r", b, SCHED)])["node"] == "xcore.xring.xs2.mbn5"
    # over runs: the second run's minimum is lower in one order, the first's in the other
    shallow = {"xcore.xring.xs2.mbn5": (-0.30, 6e-9)}
    deep = {"xcore.xring.xs2.mbn5": (-0.45, 1e-9)}
    one = dm.lowest_node([("dco_cal", shallow, SCHED), ("dco_bands1", deep, SCHED)])
    two = dm.lowest_node([("dco_bands1", deep, SCHED), ("dco_cal", shallow, SCHED)])
    assert one["run"] == two["run"] == "dco_bands1" and one["min"] == two["min"] == -0.45
    assert one["code"] == two["code"] == (54, 0, 0)
    # a node above vss is its minimum too (a positive minimum is not taken as below vss)
    up = dm.lowest_node([("r", {"q3": (0.02, 1e-9), "q4": (0.01, 6e-9)}, SCHED)])
    assert up["node"] == "q4" and up["min"] == 0.01 and up["code"] == (55, 32, 0)
    with pytest.raises(MeasureError):
        dm.lowest_node([])
    with pytest.raises(MeasureError):
        dm.lowest_node([("r", {}, SCHED)])


def test_missing_garbled_or_swapped_min_record_fails(tmp_path):
    good = MIN_ROWS
    with pytest.raises(MeasureError):
        dm.read_node_mins(tmp_path / "none.txt", NODES)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        dm.read_node_mins(tmp_path / "empty.txt", NODES)
    with pytest.raises(MeasureError):         # a measure ngspice could not take
        dm.read_node_mins(record(tmp_path / "a.txt", [good[0], ("xcore.xring.xs1.mfp2",
                                                      "$&nlo1", "$&nlt1"), good[2]],
                                 kind="min"), NODES)
    with pytest.raises(MeasureError):         # a node missing
        dm.read_node_mins(record(tmp_path / "b.txt", good[:2], kind="min"), NODES)
    with pytest.raises(MeasureError):         # a node twice
        dm.read_node_mins(record(tmp_path / "c.txt", good + good[:1], kind="min"), NODES)
    with pytest.raises(MeasureError):         # a node not asked for
        dm.read_node_mins(record(tmp_path / "d.txt", good + [("q9", "-0.1", "1e-9")],
                                 kind="min"), NODES)
    with pytest.raises(MeasureError):         # not finite
        dm.read_node_mins(record(tmp_path / "e.txt", good[:2] + [("xcore.xring.xs0.mbn6a",
                                                                  "-inf", "5e-9")],
                                 kind="min"), NODES)
    with pytest.raises(MeasureError):         # no first line naming its kind
        dm.read_node_mins(record(tmp_path / "f.txt", good, head=False), NODES)
    # a peak record is no minimum record, and a minimum record no peak record
    with pytest.raises(MeasureError):
        dm.read_node_mins(record(tmp_path / "g.txt", good, kind="max"), NODES)
    with pytest.raises(MeasureError):
        dm.read_node_peaks(record(tmp_path / "h.txt", good, kind="min"), NODES)
    with pytest.raises(MeasureError):
        dm.read_node_record(record(tmp_path / "i.txt", good, kind="min"), NODES, "mean")


def test_node_family():
    assert dm.node_family("xcore.xring.xs0.mbp6c") == "band cell switch node"
    assert dm.node_family("xcore.xring.xs3.mbn0") == "band cell switch node"
    assert dm.node_family("xcore.xring.xs1.mfn3") == "fine unit switch node"
    assert dm.node_family("xcore.xring.xs0.mdp") == "dsm unit switch node"
    assert dm.node_family("xcore.p7") == "ring node"
    assert dm.node_family("q0") == "phase bus"
    assert dm.node_family("xcore.xring.xs0.xpn") == "other net"
    assert dm.node_family("xcore.dd1") == "other net"


NESTED = """* two levels
.subckt leaf a b vdd vss
R1 a m {1k*rscale}
C1 m vss 1f
Nn1 b m vss vss nmos_rvt l=20n nfin=1 adej=1e-15
.ends leaf
.subckt top in out vdd vss
Xl1 in mid vdd vss leaf
+ 
Xl2 mid out vdd vss leaf
Cw mid 0 {wires*cwire*cscale}
.ends top
"""


def test_instance_nodes_of_a_nested_netlist():
    got = dco_deck.instance_nodes(NESTED, "top", "xt.")
    assert sorted(got) == ["xt.mid", "xt.xl1.m", "xt.xl2.m"]
    with pytest.raises(ValueError):
        dco_deck.instance_nodes(NESTED, "nokit", "xt.")
    with pytest.raises(ValueError):                      # a subcircuit that does not end
        dco_deck.instance_nodes(NESTED.replace(".ends top", ""), "top", "xt.")


def test_dco_nodes_of_the_design():
    from asrota_bench import spice
    net = spice.leaf_netlist_text()
    nodes = dco_deck.dco_nodes(net, dco_deck.parents_inline())
    # 4 stages of 37 nets (22 band cells, 8 fine and 2 dsm switch nodes, the four main
    # inverters' sources, enb), dco_core's p0..p7 and 14 dummy nets, the bus q0..q7
    assert len(nodes) == len(set(nodes)) == 4 * 37 + 8 + 14 + 8
    # every switch node that the deck starts at its level is among them (switch_ic)
    ic = [x.split("=")[0][2:-1] for x in dco_deck.switch_ic(5, 9, 1, netlist=net)]
    assert len(ic) == 4 * 32 and set(ic) <= set(nodes)
    assert {"xcore.p0", "xcore.p7", "q0", "q7", "xcore.xring.xs3.mdn"} <= set(nodes)
    assert not any(n in nodes for n in ("vdd", "vss", "en", "band6", "fine0", "dsm"))
    # merging the parallel devices keeps every net
    assert sorted(dco_deck.dco_nodes(spice.merge_parallel(net), dco_deck.parents_inline())) \
        == sorted(nodes)


def test_deck_saves_and_records_the_peaks_only_when_asked():
    from asrota_bench import spice
    net = spice.leaf_netlist_text()
    par = dco_deck.parents_inline()
    nodes = dco_deck.dco_nodes(net, par)
    plain = dco_deck.deck("* header\n", net, par, [(0.0, 5, 3, 1)], 1e-9, 1e-12, nodes=("q1",))
    assert ".save" not in plain and "meas tran" not in plain
    text = dco_deck.deck("* header\n", net, par, [(0.0, 5, 3, 1)], 1e-9, 1e-12, nodes=("q1",),
                         t_en=150e-12, peaks=nodes)
    saved = " ".join(ln for ln in text.splitlines() if ln.startswith(".save "))
    assert saved.split()[1] == "v(q1)" and saved.count("v(") == len(nodes)   # q1 once
    assert text.count("meas tran npk") == text.count("meas tran npt") == len(nodes)
    assert "meas tran npk0 max v(xcore.p0) from=1.5e-10" in text
    # the lowest of the same nodes from the same time, into its own record
    assert text.count("meas tran nlo") == text.count("meas tran nlt") == len(nodes)
    assert "meas tran nlo0 min v(xcore.p0) from=1.5e-10" in text
    assert "meas tran nlt0 min_at v(xcore.p0) from=1.5e-10" in text
    assert f"> {dco_deck.MINS_OUT}" in text and "peaks_running.txt" not in text
    # the record is written after the transient, before the run's rusage
    lines = text.splitlines()
    assert lines.index("rusage all") > max(i for i, ln in enumerate(lines) if "npk" in ln) > \
        [i for i, ln in enumerate(lines) if ln.startswith("tran ")][0]
    # a second record from a later time, with measures of its own names
    two = dco_deck.deck("* header\n", net, par, [(0.0, 5, 3, 1)], 1e-9, 1e-12, nodes=("q1",),
                        t_en=150e-12, peaks=nodes, peaks_running_from=0.6e-9)
    assert two.count("meas tran rpk") == len(nodes) and "> peaks_running.txt" in two
    assert f"meas tran rpk{len(nodes) - 1} max v(q7) from=6e-10" in two
    assert two.count("meas tran rlo") == len(nodes) and f"> {dco_deck.MINS_RUNNING_OUT}" in two
    assert f"meas tran rlo{len(nodes) - 1} min v(q7) from=6e-10" in two
    assert two.count(".save ") == text.count(".save ")
    # the mismatch runs record none
    mm = dco_deck.deck("* header\n", net, par, [(0.0, 5, 3, 1)], 1e-9, 1e-12, with_mismatch=True)
    assert ".save" not in mm and "meas tran" not in mm


def test_peak_record_of_a_real_run(tmp_path):
    """ngspice writes the record that read_node_peaks reads: a divider of a PWL source whose
    highest point is 1.2 V at 3 ns gives 0.8 V at b (2/3) and 0.4 V at c (1/3), both at 3 ns;
    before t_from the source's 1.5 V spike at 0.5 ns is left out."""
    from asrota_bench import spice
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the record test needs ngspice and PDK_ROOT")
    lines = ["* divider", "v1 a 0 pwl(0 0 0.5n 1.5 0.6n 0 2n 0.3 3n 1.2 4n 0.1 6n 0.2)",
             "r1 a b 1k", "r2 b c 1k", "r3 c 0 1k", ".control", "tran 10p 6n"]
    lines += dco_deck.peak_control(["b", "c"], 1e-9)
    lines += ["quit", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path / "div", needs=[dco_deck.PEAKS_OUT])
    got = dm.read_node_peaks(tmp_path / "div" / dco_deck.PEAKS_OUT, ["b", "c"])
    assert got["b"][0] == pytest.approx(0.8, abs=1e-6) and got["c"][0] == pytest.approx(0.4,
                                                                                       abs=1e-6)
    assert got["b"][1] == pytest.approx(3e-9, abs=1e-12) and got["c"][1] == pytest.approx(3e-9,
                                                                                         abs=1e-12)


def test_min_record_of_a_real_run(tmp_path):
    """ngspice writes the minimum record that read_node_mins reads: a divider of a PWL source
    whose lowest point after t_from (1 ns) is -0.9 V at 4 ns gives -0.6 V at b (2/3) and -0.3 V
    at c (1/3), both at 4 ns; before t_from the source's -1.5 V dip at 0.5 ns is left out, and
    the record from 0 has it (-1.0 V at b, 0.5 ns)."""
    from asrota_bench import spice
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the record test needs ngspice and PDK_ROOT")
    lines = ["* divider", "v1 a 0 pwl(0 0 0.5n -1.5 0.6n 0 2n -0.3 3n 1.2 4n -0.9 6n 0.2)",
             "r1 a b 1k", "r2 b c 1k", "r3 c 0 1k", ".control", "tran 10p 6n"]
    lines += dco_deck.peak_control(["b", "c"], 1e-9, dco_deck.MINS_RUNNING_OUT, tag="r",
                                   kind="min")
    lines += dco_deck.peak_control(["b", "c"], 0.0, dco_deck.MINS_OUT, kind="min")
    lines += dco_deck.peak_control(["b", "c"], 1e-9)
    lines += ["quit", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path / "div", needs=[dco_deck.MINS_OUT])
    got = dm.read_node_mins(tmp_path / "div" / dco_deck.MINS_RUNNING_OUT, ["b", "c"])
    assert got["b"][0] == pytest.approx(-0.6, abs=1e-6)
    assert got["c"][0] == pytest.approx(-0.3, abs=1e-6)
    assert got["b"][1] == pytest.approx(4e-9, abs=1e-12)
    assert got["c"][1] == pytest.approx(4e-9, abs=1e-12)
    whole = dm.read_node_mins(tmp_path / "div" / dco_deck.MINS_OUT, ["b", "c"])
    assert whole["b"][0] == pytest.approx(-1.0, abs=1e-6)
    assert whole["b"][1] == pytest.approx(0.5e-9, abs=1e-12)
    # the peak record of the same run is not a minimum record, nor the other way round
    peaks = tmp_path / "div" / dco_deck.PEAKS_OUT
    assert dm.read_node_peaks(peaks, ["b", "c"])["b"][0] == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(MeasureError):
        dm.read_node_mins(peaks, ["b", "c"])
    with pytest.raises(MeasureError):
        dm.read_node_peaks(tmp_path / "div" / dco_deck.MINS_OUT, ["b", "c"])
