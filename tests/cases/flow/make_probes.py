"""Writes the derate probes (flow/sta.tcl's "asrota_sta probe underated|derated" blocks) into
sta_slow.rpt and sta_fast.rpt of this folder, in OpenSTA's report_checks format: a made-up
register-to-register path of stated arcs, its times the running sums of the delays, and the
same path with each arc's delay times its derate (late on the launch clock and data, early
on the capture clock; cells and nets apart).  The slow case's derates are those its session
lines set (early cell 0.95, early net 0.96, late cell 1.05, late net 1.07: the least is
4 %, early net), the fast case's 0.95 and 1.05 on both.  Not the output of a run.

    python3 tests/cases/flow/make_probes.py
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
# (kind, pin, cell, delay ps, edge): the launch clock and data, then the capture clock
LAUNCH = [("net", "clkbuf_0_clk_ref/A", "BUFx8_ASAP7_75t_R", 2.0, "v"),
          ("cell", "clkbuf_0_clk_ref/Y", "BUFx8_ASAP7_75t_R", 40.0, "v"),
          ("net", "u_a.q$_DFF_NN0_/CLK", "DFFASRHQNx1_ASAP7_75t_R", 3.0, "v"),
          ("cell", "u_a.q$_DFF_NN0_/QN", "DFFASRHQNx1_ASAP7_75t_R", 100.0, "^"),
          ("net", "_101_/A", "INVx1_ASAP7_75t_R", 5.0, "^"),
          ("cell", "_101_/Y", "INVx1_ASAP7_75t_R", 20.0, "v"),
          ("net", "u_b.d$_DFF_NN0_/D", "DFFASRHQNx1_ASAP7_75t_R", 0.05, "v")]
CAPTURE = [("net", "clkbuf_0_clk_ref/A", "BUFx8_ASAP7_75t_R", 2.0, "v"),
           ("cell", "clkbuf_0_clk_ref/Y", "BUFx8_ASAP7_75t_R", 40.0, "v"),
           ("net", "u_b.d$_DFF_NN0_/CLK", "DFFASRHQNx1_ASAP7_75t_R", 4.0, "v")]
DERATES = {"slow": {"early cell": 0.95, "early net": 0.96, "late cell": 1.05, "late net": 1.07},
           "fast": {"early cell": 0.95, "early net": 0.95, "late cell": 1.05, "late net": 1.05}}


def block(name: str, der: dict | None) -> str:
    def f(side, kind):
        return 1.0 if der is None else der[f"{side} {kind}"]
    out = [f"asrota_sta probe {name} begin",
           "Startpoint: u_a.q$_DFF_NN0_",
           "            (rising edge-triggered flip-flop clocked by clk_ref')",
           "Endpoint: u_b.d$_DFF_NN0_",
           "          (rising edge-triggered flip-flop clocked by clk_ref')",
           "Path Group: clk_ref", "Path Type: max", "",
           "      Delay        Time   Description",
           "-" * 65]
    t = 2000.0
    out += [f"{t:11.6f} {t:11.6f}   clock clk_ref' (rise edge)",
            f"{0:11.6f} {t:11.6f}   clock source latency",
            f"{0:11.6f} {t:11.6f} v clk_ref (in)"]
    for kind, pin, cell, d, e in LAUNCH:
        d *= f("late", kind)
        t += d
        out.append(f"{d:11.6f} {t:11.6f} {e} {pin} ({cell})")
    arrival = t
    out += [f"{'':11} {t:11.6f}   data arrival time", ""]
    t = 6000.0
    out += [f"{t:11.6f} {t:11.6f}   clock clk_ref' (rise edge)",
            f"{0:11.6f} {t:11.6f}   clock source latency",
            f"{0:11.6f} {t:11.6f} v clk_ref (in)"]
    for kind, pin, cell, d, e in CAPTURE:
        d *= f("early", kind)
        t += d
        out.append(f"{d:11.6f} {t:11.6f} {e} {pin} ({cell})")
    t -= 7.0
    out += [f"{0:11.6f} {t + 7.0:11.6f}   clock reconvergence pessimism",
            f"{-7.0:11.6f} {t:11.6f}   library setup time",
            f"{'':11} {t:11.6f}   data required time", "-" * 65,
            f"{'':11} {t:11.6f}   data required time",
            f"{'':11} {-arrival:11.6f}   data arrival time", "-" * 65,
            f"{'':11} {t - arrival:11.6f}   slack (MET)", "", "",
            f"asrota_sta probe {name} end"]
    return "\n".join(out) + "\n"


def main() -> None:
    for corner, der in DERATES.items():
        path = HERE / f"sta_{corner}.rpt"
        lines = path.read_text().splitlines(keepends=True)
        keep, skip = [], False
        for line in lines:              # drop old probes
            if line.startswith("asrota_sta probe ") and line.rstrip().endswith(" begin"):
                skip = True
            if not skip:
                keep.append(line)
            if skip and line.startswith("asrota_sta probe ") and line.rstrip().endswith(" end"):
                skip = False
        text = "".join(keep)
        first = text.index("asrota_sta corner ")
        after = text.index("asrota_sta derate late net ")
        after = text.index("\n", after) + 1
        text = (text[:first] + block("underated", None) + text[first:after]
                + block("derated", der) + text[after:])
        path.write_text(text)


if __name__ == "__main__":
    main()
