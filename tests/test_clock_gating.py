"""The logic's clock gates change nothing, edge for edge (rtl/regs.sv clk_gate; docs/flow.md).

Every clk_gate instance of the RTL gates the clock of the flops of one always_ff block (the
flops assigned in its reset branch) by an enable.  An Icarus testbench runs two copies of
asrota_ctrl on one stimulus (fixed seed): random register writes at every address, random
runs of `up` (random, all 1, all 0, alternating, slow runs), fb's edges (mostly one a
cycle, sometimes none or two), two resets in the run, and one standby and its wake late in
the run (random writes leave CTRL.standby clear).  In the first copy every gate is held
open (its latch forced to 1: the ungated design, every flop clocked at every falling edge);
the second is the design as it is.  At every falling edge:
  - in the ungated copy, for each gate: when its enable is 0 before the edge, every flop of
    its block must hold its value across the edge (the enable covers every change), and
  - the gated copy's outputs (reg_rdata too) and every gated flop must equal the ungated
    copy's (no difference at any edge, no unknown bit).
The gates, their enables and their flops are read from the RTL's text, not listed here, so a
flop added to a gated block is checked too.  Faults: each of two enables with one of its
terms left out (the band search's step `adv`; the configuration registers' `restart`), in a
copy of rtl/, must be caught by both checks.

    python3 tests/test_clock_gating.py      prints the counts
"""
from __future__ import annotations

import random
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import test_rtl  # noqa: E402  (its Icarus runner and RTL list)

WORK = ROOT / "build" / "rtl" / "clock_gating"
SEED = 7
CYCLES = 6000
OUTS = ("en_dco", "div_rstb", "band", "fine", "dsm", "fc", "fc_req", "locked", "lol", "ovf",
        "reg_rdata")


class GatingError(RuntimeError):
    pass


# ---- the gates, read from the RTL ---------------------------------------------------------
def _modules(text: str) -> list[tuple[str, str]]:
    return re.findall(r"^module\s+(\w+)\s*(?:#\s*\(.*?\))?\s*\((.*?)^endmodule", text,
                      re.S | re.M)


def _reset_names(body: str, gclk: str) -> list[str]:
    """The flops of the always_ff block clocked by posedge gclk: the names its reset branch
    assigns."""
    m = re.search(rf"always_ff\s*@\(\s*posedge\s+{gclk}\s+or\s+negedge\s+rst_n\s*\)\s*begin"
                  rf"\s*if\s*\(\s*!rst_n\s*\)\s*begin(.*?)end\s+else", body, re.S)
    if not m:
        raise GatingError(f"no always_ff block on posedge {gclk} with a reset branch")
    names = list(dict.fromkeys(re.findall(r"(\w+)\s*<=", m.group(1))))
    if not names:
        raise GatingError(f"the block on {gclk} resets no flop")
    return names


def gates(rtl: Path) -> list[dict]:
    """Each clk_gate instance: the module and its instance path under asrota_ctrl, the
    instance, its enable, its gated clock and the flops of its block."""
    top = (rtl / "asrota_ctrl.sv").read_text()
    inst_of = {mod: inst for mod, inst in re.findall(r"^\s*(\w+)\s+(?:#\s*\(.*?\)\s*)?(u_\w+)\s*\(",
                                                     top, re.M)}
    out = []
    for f in sorted(rtl.glob("*.sv")):
        for mod, body in _modules(f.read_text()):
            for inst, en, gclk in re.findall(
                    r"clk_gate\s+(\w+)\s*\(\s*\.clk\(\s*\w+\s*\)\s*,\s*\.en\(\s*(\w+)\s*\)\s*,"
                    r"\s*\.gclk\(\s*(\w+)\s*\)\s*\)", body):
                if mod == "asrota_ctrl":
                    path = ""
                elif mod in inst_of:
                    path = inst_of[mod] + "."
                else:
                    raise GatingError(f"{mod} (with gate {inst}) is not instantiated in "
                                      f"asrota_ctrl")
                out.append({"module": mod, "path": path, "inst": inst, "en": en, "gclk": gclk,
                            "flops": _reset_names(body, gclk)})
    if not out:
        raise GatingError("no clk_gate instance in the RTL")
    return out


# ---- stimulus -------------------------------------------------------------------------------
# a standby and its wake late in the run, after the last reset, with no random write from 5480
# to 5700: a preset start (CTRL = enable | preset | restart) to RUN, CTRL.standby at 5500, the
# wake at 5600: the gates through HOLD, STANDBY and the wake
STANDBY_WRITES = {5480: 0x000D, 5500: 0x0015, 5600: 0x0005}
QUIET = range(5480, 5700)


def stimulus(seed: int = SEED, cycles: int = CYCLES) -> list[tuple[int, ...]]:
    """Per cycle: rst_n, up, reg_we, reg_addr, reg_wdata, fb edges."""
    rnd = random.Random(seed)
    resets = {0, 1, 2, 3, 2500, 2501, 4800, 4801, 4802}
    rows, mode, left, run_v, run_left = [], "rand", 0, 0, 0
    for k in range(cycles):
        if left == 0:
            mode = rnd.choice(("rand", "one", "zero", "alt", "runs", "one", "zero"))
            left = rnd.randint(10, 400)
        left -= 1
        if mode == "rand":
            up = rnd.randint(0, 1)
        elif mode == "one":
            up = 1
        elif mode == "zero":
            up = 0
        elif mode == "alt":
            up = k & 1
        else:
            if run_left == 0:
                run_v, run_left = 1 - run_v, rnd.randint(3, 12)
            run_left -= 1
            up = run_v
        we, addr, data = 0, 0, 0
        if k == 6:
            we, addr, data = 1, 0x0, 0x0001                 # enable: a start
        elif k > 6 and rnd.random() < 0.06:
            we = 1
            r = rnd.random()
            if r < 0.30:                                    # CTRL: mostly enabled
                addr = 0x0
                data = (rnd.random() < 0.9) | ((rnd.random() < 0.1) << 1) \
                    | ((rnd.random() < 0.2) << 2) | ((rnd.random() < 0.2) << 3) \
                    | (rnd.getrandbits(12) << 4)
            elif r < 0.45:
                addr, data = 0x1, rnd.getrandbits(16)       # RATIO
            elif r < 0.55:
                addr, data = 0x6, rnd.getrandbits(16)       # STATUS (clear lol)
            elif r < 0.65:
                addr, data = rnd.choice((0x7, 0x8)), rnd.getrandbits(16)   # TUNE, FINEWORD
            elif r < 0.72:                                  # SEARCH: short comparisons
                addr, data = 0xB, rnd.getrandbits(16) & 0x3F0F
            else:
                addr, data = rnd.randrange(16), rnd.getrandbits(16)
        if we and addr == 0x0:
            # CTRL.standby only at the two writes below: a random standby bit (half of the
            # writes) parked the ring so often that no lock and no band correction came
            data &= ~0x10
        if k in QUIET:
            we, addr, data = 0, 0, 0
        if k in STANDBY_WRITES:
            we, addr, data = 1, 0x0, STANDBY_WRITES[k]
        nfb = rnd.choice((1, 1, 1, 1, 1, 1, 0, 2))
        rows.append((0 if k in resets else 1, up, we, addr, data, nfb))
    return rows


# ---- the testbench --------------------------------------------------------------------------
def make_testbench(gs: list[dict]) -> str:
    ports = ", ".join(f".{p}({p}_{{c}})" for p in OUTS)
    decl = []
    for c in ("u", "g"):
        decl.append(f"    wire en_dco_{c}, div_rstb_{c}, dsm_{c}, fc_req_{c}, locked_{c}, "
                    f"lol_{c}, ovf_{c};")
        decl.append(f"    wire [6:0] band_{c}; wire [31:0] fine_{c}; wire [5:0] fc_{c}; "
                    f"wire [15:0] reg_rdata_{c};")
    inst = "\n".join(
        f"    asrota_ctrl dut_{c} (.clk_ref, .rst_n, .up, .fb, .reg_addr, .reg_wdata, .reg_we, "
        + ports.format(c=c) + ");" for c in ("u", "g"))
    force = "\n".join(f"        force dut_u.{g['path']}{g['inst']}.en_l = 1'b1;" for g in gs)
    outs_u = "{" + ", ".join(f"{p}_u" for p in OUTS) + "}"
    outs_g = "{" + ", ".join(f"{p}_g" for p in OUTS) + "}"
    per = []
    for i, g in enumerate(gs):
        vec = lambda c: "{" + ", ".join(f"dut_{c}.{g['path']}{n}" for n in g["flops"]) + "}"
        per.append(dict(i=i, name=f"{g['module']}.{g['inst']}",
                        en=f"dut_u.{g['path']}{g['en']}", vu=vec("u"), vg=vec("g")))
    pre = "\n".join(f"            en_p[{p['i']}] = {p['en']}; pre_{p['i']} = {p['vu']};"
                    for p in per)
    # wide enough for any block (zero-extended on both sides of each comparison)
    regs = "\n".join(f"    logic [1023:0] pre_{p['i']};" for p in per)
    post = "\n".join(
        f"            if (en_p[{p['i']}] === 1'b0) begin off[{p['i']}]++;\n"
        f"                if ({p['vu']} !== pre_{p['i']}) begin viol[{p['i']}]++;\n"
        f"                    if (viol[{p['i']}] <= 3) $display(\"VIOLATION {p['name']} cycle "
        f"%0d: %h -> %h with the gate off\", k, pre_{p['i']}, {p['vu']}); end\n"
        f"            end else begin on[{p['i']}]++; if ({p['vu']} !== pre_{p['i']}) "
        f"changed[{p['i']}]++; end\n"
        f"            if ({p['vg']} !== {p['vu']}) flopdiff[{p['i']}]++;"
        for p in per)
    report = "\n".join(
        f"        $display(\"gate {p['name']} flops {len(gs[p['i']]['flops'])} off %0d on %0d "
        f"changed %0d violations %0d flopdiff %0d\", off[{p['i']}], on[{p['i']}], "
        f"changed[{p['i']}], viol[{p['i']}], flopdiff[{p['i']}]);" for p in per)
    n = len(gs)
    return rf"""
`timescale 1ps/1ps
module tb_gating;
    logic clk_ref = 1'b1, rst_n = 1'b1, up = 1'b0, fb = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
{chr(10).join(decl)}
{inst}
{regs}
    logic en_p [{n}];
    int off [{n}], on [{n}], changed [{n}], viol [{n}], flopdiff [{n}];
    int outdiff = 0, k = 0, fd, r, v_rst, v_up, v_we, v_addr, v_data, v_fb;
    int pins = 0, corrs = 0, searching = 0, locked_edges = 0, writes = 0, standby_edges = 0;
    initial begin
{force}
        for (int i = 0; i < {n}; i++) begin
            off[i] = 0; on[i] = 0; changed[i] = 0; viol[i] = 0; flopdiff[i] = 0;
        end
        fd = $fopen("stim.txt", "r");
        if (fd == 0) begin $display("tb_gating: no stim.txt"); $finish; end
        r = $fscanf(fd, "%d %d %d %d %d %d\n", v_rst, v_up, v_we, v_addr, v_data, v_fb);
        while (r == 6) begin
            // rising edge at t; inputs at t + 100; fb's edges in the cycle; the edge at t + 2000
            clk_ref = 1'b1;
            #100;
            rst_n = v_rst[0]; up = v_up[0]; reg_we = v_we[0]; reg_addr = v_addr[3:0];
            reg_wdata = v_data[15:0];
            writes += v_we;
            for (int i = 0; i < v_fb; i++) begin #300 fb = 1'b1; #300 fb = 1'b0; end
            #(1890 - 600 * v_fb);
{pre}
            #10 clk_ref = 1'b0;
            #10;
{post}
            if ({outs_g} !== {outs_u}) begin
                outdiff++;
                if (outdiff <= 3) $display("OUTDIFF cycle %0d: %h against %h", k, {outs_g},
                                           {outs_u});
            end
            pins += dut_u.u_bs.pin; corrs += dut_u.u_bs.corr; searching += dut_u.u_bs.act;
            locked_edges += locked_u; standby_edges += dut_u.u_seq.stby;
            #1980;
            k++;
            r = $fscanf(fd, "%d %d %d %d %d %d\n", v_rst, v_up, v_we, v_addr, v_data, v_fb);
        end
{report}
        $display("cycles = %0d", k);
        $display("writes = %0d", writes);
        $display("outdiff = %0d", outdiff);
        $display("pins = %0d", pins);
        $display("corrs = %0d", corrs);
        $display("standby_edges = %0d", standby_edges);
        $display("searching = %0d", searching);
        $display("locked_edges = %0d", locked_edges);
        $finish;
    end
endmodule
"""


def run(rtl: Path = ROOT / "rtl", name: str = "rtl") -> dict:
    """The two-copy run on the RTL in folder rtl; its counts."""
    gs = gates(rtl)
    work = WORK / name
    work.mkdir(parents=True, exist_ok=True)
    # the runner writes the testbench into work/tb and runs vvp there: stim.txt goes there
    tb_dir = work / "tb"
    tb_dir.mkdir(exist_ok=True)
    with open(tb_dir / "stim.txt", "w") as f:
        for row in stimulus():
            f.write(" ".join(str(v) for v in row) + "\n")
    sources = [rtl / f.name for f in test_rtl.RTL]
    try:
        out = test_rtl._icarus("tb", make_testbench(gs), "tb_gating", sources, work_root=work)
    except test_rtl.ToolError as e:
        raise GatingError(str(e)) from e
    res = {"gates": {}, "text": out}
    for m in re.finditer(r"^gate (\S+) flops (\d+) off (\d+) on (\d+) changed (\d+) "
                         r"violations (\d+) flopdiff (\d+)$", out, re.M):
        res["gates"][m.group(1)] = dict(zip(("flops", "off", "on", "changed", "violations",
                                             "flopdiff"), map(int, m.groups()[1:])))
    if len(res["gates"]) != len(gs):
        raise GatingError(f"the testbench reported {len(res['gates'])} of {len(gs)} gates:\n"
                          f"{out}")
    for key in ("cycles", "writes", "outdiff", "pins", "corrs", "searching", "locked_edges",
                "standby_edges"):
        res[key] = test_rtl._figure(out, key)
    if res["cycles"] != CYCLES:
        raise GatingError(f"the testbench ran {res['cycles']} of {CYCLES} cycles")
    return res


def faulty_copy(dest: Path, file: str, pattern: str, repl: str) -> Path:
    """rtl/ copied to dest with one enable's term left out (pattern replaced once)."""
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(ROOT / "rtl", dest)
    p = dest / file
    text = p.read_text()
    new, n = re.subn(pattern, repl, text, count=1)
    if n != 1:
        raise GatingError(f"{file}: the fault's pattern {pattern!r} is not in the RTL")
    p.write_text(new)
    return dest


@pytest.fixture(scope="module")
def design():
    return run()


def test_gates_found_in_the_rtl():
    gs = {f"{g['module']}.{g['inst']}": g for g in gates(ROOT / "rtl")}
    assert set(gs) == {"regs.u_cg_cfg", "regs.u_cg_fc", "band_search.u_cg_bs"}, gs
    assert {"enable", "ratio", "fine_pre", "restart"} <= set(gs["regs.u_cg_cfg"]["flops"])
    assert set(gs["regs.u_cg_fc"]["flops"]) == {"fc", "fc_req", "fc_pend", "fc_hold"}
    assert {"act", "step", "res", "ovf", "cdir"} <= set(gs["band_search.u_cg_bs"]["flops"])


def test_gated_design_is_the_ungated_one_edge_for_edge(design):
    assert design["outdiff"] == 0, design["text"]
    for name, g in design["gates"].items():
        assert g["violations"] == 0, (name, design["text"])
        assert g["flopdiff"] == 0, (name, design["text"])


def test_the_run_exercises_every_gate(design):
    """Each gate off at many edges and on at edges where its flops change; the search, its
    pins and corrections, lock and a standby all occur."""
    for name, g in design["gates"].items():
        assert g["off"] >= 500, (name, g)
        assert g["changed"] >= 20, (name, g)
    assert design["writes"] >= 200
    assert design["searching"] >= 200 and design["pins"] >= 1 and design["corrs"] >= 1, design
    assert design["locked_edges"] >= 1, design
    assert design["standby_edges"] >= 50, design        # HOLD and STANDBY from 5501 to 5601


@pytest.mark.parametrize("file, pattern, repl, gate", [
    ("band_search.sv", r"start \|\| corr \|\| adv \|\| pin", "start || corr || pin",
     "band_search.u_cg_bs"),
    ("regs.sv", r"reg_we \|\| restart;", "reg_we;", "regs.u_cg_cfg"),
])
def test_an_enable_missing_a_term_is_caught(file, pattern, repl, gate):
    rtl = faulty_copy(WORK / "faults" / gate / "rtl", file, pattern, repl)
    res = run(rtl, f"fault_{gate}")
    assert res["gates"][gate]["violations"] > 0, res["text"]
    assert res["gates"][gate]["flopdiff"] > 0 or res["outdiff"] > 0, res["text"]


def test_a_garbled_block_fails(tmp_path):
    d = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", d)
    p = d / "band_search.sv"
    p.write_text(p.read_text().replace("always_ff @(posedge clk_bs", "always_ff @(posedge clk_x"))
    with pytest.raises(GatingError, match="clk_bs"):
        gates(d)


if __name__ == "__main__":
    r = run()
    for k, v in r["gates"].items():
        print(k, v)
    print({k: v for k, v in r.items() if k not in ("gates", "text")})
