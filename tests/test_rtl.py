"""Tests of Asrota's logic (rtl/): Verilator lint, the Icarus reset test, and directed tests of
pi_filter, dsm, lock_detect and the sequencer.

Each simulation is an Icarus (iverilog -g2012) run of a small testbench written below; it
prints one `CHECK <name> pass|FAIL <detail>` line for each check and a `checks = N` line, and
the test asserts that every check ran and passed.  A tool that is missing fails the test
(a check that can't run fails).

Also a script: `python3 tests/test_rtl.py reset` prints `reset_unknown = N` (unknown or
floating output bits after reset) and exits non-zero unless N is 0; `... directed` runs the
directed tests.  Work files go to build/rtl/.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f for f in ("pi_filter.sv", "dsm.sv", "lock_detect.sv", "sequencer.sv",
                                  "regs.sv", "asrota_ctrl.sv")]
WORK = ROOT / "build" / "rtl"

# ---------------------------------------------------------------------------------------------
# Reset test: every output of asrota_ctrl, and reg_rdata at every address, must be 0 or 1 (no X,
# no Z) from the moment reset is asserted (before any clock edge: the reset is asynchronous),
# through reset, and for 64 cycles after its release with the loop enabled and up changing.
RESET_TB = r"""
`timescale 1ps/1ps
module tb_reset;
    logic clk_ref = 1'b0, rst_n, up = 1'b0, reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    wire en_dco, div_rstb, dsm, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    int unknown = 0, samples = 0;

    asrota_ctrl dut (.clk_ref, .rst_n, .up, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    function automatic int count_xz(input logic [127:0] v);
        int n = 0;
        for (int i = 0; i < 128; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic sample(input string where);
        logic [127:0] v;
        int n;
        v = '0;
        v[50:0] = {en_dco, div_rstb, band, fine, dsm, fc, locked, lol, ovf};
        n = count_xz(v);
        // reg_rdata at every address (combinational from reg_addr)
        for (int a = 0; a < 16; a++) begin
            reg_addr = a[3:0];
            #1;
            n += count_xz({112'b0, reg_rdata});
        end
        reg_addr = 4'h0;
        if (n != 0) $display("unknown output bits at %s: %0d", where, n);
        unknown += n;
        samples++;
    endtask

    always #2000 clk_ref = ~clk_ref;    // 250 MHz

    initial begin
        rst_n = 1'b0;
        #1 sample("reset asserted, before any clock edge");
        repeat (3) @(posedge clk_ref) sample("in reset");
        #500 rst_n = 1'b1;
        sample("reset released");
        // enable the loop at a falling edge's write, then let up change
        @(posedge clk_ref);
        reg_addr = 4'h0; reg_wdata = 16'h0001; reg_we = 1'b1;
        @(posedge clk_ref);
        reg_we = 1'b0; reg_wdata = 16'h0;
        for (int k = 0; k < 64; k++) begin
            @(posedge clk_ref);
            #100 up = k[1] ^ k[3];
            sample("after reset");
        end
        $display("samples = %0d", samples);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end
endmodule
"""

# A stand-in for asrota_ctrl with one output flop that reset does not reach: the reset test
# must count it (a check that cannot fail is no check).
BROKEN_CTRL = r"""
module asrota_ctrl (
    input  logic clk_ref, rst_n, up,
    output logic en_dco, div_rstb, output logic [6:0] band, output logic [31:0] fine,
    output logic dsm, output logic [5:0] fc, output logic locked, lol, ovf,
    input  logic [3:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_we,
    output logic [15:0] reg_rdata
);
    // deliberate test bug: `lol` has no reset
    always_ff @(negedge clk_ref) lol <= lol | (up & reg_we);
    assign {en_dco, div_rstb, band, fine, dsm, fc, locked, ovf} = '0;
    assign reg_rdata = {reg_wdata[15:4], reg_addr} & 16'h0;
    logic unused;
    assign unused = rst_n;
endmodule
"""

# ---------------------------------------------------------------------------------------------
# Directed tests of pi_filter and dsm (driven directly) and of lock_detect and the sequencer
# (through asrota_ctrl).
DIRECTED_TB = r"""
`timescale 1ps/1ps
module tb_directed;
    // rst_n has no initializer: the X to 0 step at time 0 is the reset's falling edge
    logic rst_n;
    logic clk = 1'b0, load = 1'b0, run = 1'b0, up = 1'b0;
    logic [13:0] preset = 14'h1000;
    logic [7:0] kp = 8'd16, ki = 8'd16;
    wire [13:0] word_d, word_q;
    wire sat;
    wire [31:0] fine;
    wire dsm_out;
    int checks = 0, fails = 0;

    pi_filter u_pi (.clk, .rst_n, .load, .preset, .run, .up, .kp, .ki, .word_d, .word_q, .sat);
    dsm u_dsm (.clk, .rst_n, .word_d, .fine, .dsm_out);

    always #2000 clk = ~clk;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) fails++;
        $display("CHECK %s %s %s", name, ok ? "pass" : "FAIL", detail);
    endtask

    // load a preset word (one falling edge), then leave load low
    task automatic do_load(input logic [13:0] w);
        @(posedge clk); load = 1'b1; preset = w; run = 1'b0;
        @(posedge clk); load = 1'b0;
    endtask

    function automatic int ones(input logic [31:0] v);
        int n = 0;
        for (int i = 0; i < 32; i++) n += v[i];
        return n;
    endfunction

    // Hold up for n cycles from preset w0 with gains p (1/16 unit) and i (1/256 unit); the
    // word must be w0 -/+ 16p at the first update and move by i a cycle after that.
    task automatic hold_up(input string name, input logic u, input logic [13:0] w0,
                           input logic [7:0] p, input logic [7:0] i, input int n);
        int integ, expect_w, bad;
        kp = p; ki = i;
        do_load(w0);
        integ = w0; bad = 0;
        up = u; run = 1'b1;
        for (int k = 0; k < n; k++) begin
            @(posedge clk);   // after the falling edge of this cycle
            // the falling edge updated: word = integ + e*16p, integ += e*i (e = -1 for up=1)
            expect_w = u ? integ - 16 * p : integ + 16 * p;
            integ = u ? integ - i : integ + i;
            if (word_q !== expect_w[13:0]) begin
                bad++;
                if (bad < 4) $display("  %s cycle %0d: word %0d expected %0d", name, k,
                                      word_q, expect_w);
            end
            if (ones(fine) != expect_w / 256) bad++;
        end
        run = 1'b0;
        check(name, bad == 0, $sformatf("%0d cycles from %0d, last word %0d", n, w0, word_q));
    endtask

    // dsm bit density over 256 cycles at a held word with fraction f
    task automatic density(input logic [7:0] f);
        int n = 0, lo, hi;
        do_load({6'd16, f});
        for (int k = 0; k < 256; k++) begin
            @(posedge clk);
            n += dsm_out;
        end
        lo = f - 4; hi = f + 4;           // within 1/64 of the fraction over 256 cycles
        check($sformatf("dsm_density_%02x", f), n >= lo && n <= hi && ones(fine) == 16,
              $sformatf("%0d ones in 256 cycles, fraction %0d/256", n, f));
    endtask

    task automatic therm(input logic [13:0] w, input logic [31:0] want, input string name);
        do_load(w);
        @(posedge clk);
        check(name, fine === want && dsm_out === 1'b0,
              $sformatf("word %h fine %h want %h", w, fine, want));
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        check("reset_word", word_q === 14'h1000 && fine === 32'h0000ffff && dsm_out === 1'b0,
              $sformatf("word %h fine %h", word_q, fine));
        #500 rst_n = 1'b1;
        // direction and step: up = 1 unloads units (faster DCO), up = 0 loads them
        hold_up("up1_kp16_ki16", 1'b1, 14'h1000, 8'd16, 8'd16, 20);
        hold_up("up0_kp16_ki16", 1'b0, 14'h1000, 8'd16, 8'd16, 20);
        hold_up("up1_kp8_ki32", 1'b1, 14'h1480, 8'd8, 8'd32, 20);
        hold_up("up0_kp32_ki8", 1'b0, 14'h0c40, 8'd32, 8'd8, 20);
        // saturation at both ends
        kp = 8'd16; ki = 8'd16;
        do_load(14'h0080); up = 1'b1; run = 1'b1;
        repeat (12) @(posedge clk);
        run = 1'b0;
        check("sat_low", word_q === 14'd0 && sat === 1'b1 && fine === 32'h0,
              $sformatf("word %0d sat %b fine %h", word_q, sat, fine));
        do_load(14'h1f80); up = 1'b0; run = 1'b1;
        repeat (12) @(posedge clk);
        run = 1'b0;
        check("sat_high", word_q === 14'd8192 && sat === 1'b1 && fine === 32'hffffffff,
              $sformatf("word %0d sat %b fine %h", word_q, sat, fine));
        do_load(14'h1000);
        check("sat_cleared_by_load", sat === 1'b0, "");
        // thermometer at 0, 1, 31, 32 units, and a preset above 32.0 clamped
        therm(14'h0000, 32'h00000000, "therm_0");
        therm(14'h0100, 32'h00000001, "therm_1");
        therm(14'h1f00, 32'h7fffffff, "therm_31");
        therm(14'h2000, 32'hffffffff, "therm_32");
        therm(14'h3fff, 32'hffffffff, "therm_clamp");
        // delta-sigma density
        density(8'h40);
        density(8'h01);
        density(8'h80);
        density(8'hff);
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule

// Lock detection and the start-up sequence through asrota_ctrl.
module tb_lock;
    logic rst_n;
    logic clk_ref = 1'b0, up = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    wire en_dco, div_rstb, dsm, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    int checks = 0, fails = 0, cyc = 0, t_lock = -1, t_lol = -1;

    asrota_ctrl dut (.clk_ref, .rst_n, .up, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    always #2000 clk_ref = ~clk_ref;
    always @(negedge clk_ref) cyc <= cyc + 1;   // falling edges since time 0
    realtime t_wr = 0.0, t_en_r = -1.0, t_rstb_r = -1.0;
    realtime t_dis = 0.0, t_en_f = -1.0, t_rstb_f = -1.0;
    always @(posedge en_dco) t_en_r = $realtime;
    always @(posedge div_rstb) t_rstb_r = $realtime;
    always @(negedge en_dco) t_en_f = $realtime;
    always @(negedge div_rstb) t_rstb_f = $realtime;
    // the filter's word, by hierarchical reference (reg_addr stays on STATUS)
    function automatic logic [13:0] u_word();
        return dut.word_q;
    endfunction
    always @(posedge locked) if (t_lock < 0) t_lock = cyc;
    always @(posedge lol) t_lol = cyc;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) fails++;
        $display("CHECK %s %s %s", name, ok ? "pass" : "FAIL", detail);
    endtask

    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(posedge clk_ref); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(posedge clk_ref); reg_we = 1'b0;
    endtask

    int c0;
    initial begin
        rst_n = 1'b0;
        #500 rst_n = 1'b1;
        reg_addr = 4'h1;
        #1 check("ratio_default", reg_rdata === 16'h0005 && fc === 6'h05, "");
        reg_addr = 4'h2;
        #1 check("gain_default", reg_rdata === 16'h1010, "");
        reg_addr = 4'h3;
        #1 check("lockwin_default", reg_rdata === 16'h0410, "");
        reg_addr = 4'h5;
        #1 check("fine_default", reg_rdata === 16'h1000, "");
        wr(4'h5, 16'h0d80);                     // fine preset 13.5
        wr(4'h4, 16'h0033);                     // band preset 51
        // CTRL.enable is written at the falling edge at t_wr (edge +0).  The sequencer sees
        // enable at +1 and loads the presets (the last time at +2); div_rstb rises at +2 while
        // the ring is still parked (en_dco = 0), en_dco one edge later at +3, the loop closes
        // at +5 and the filter's first update is at +6.  Each sample below is taken half a
        // cycle after the falling edge it names.  up = 0 here: the first update loads four units
        // (one unit of KP = 16, times four: the gear shift before lock).
        @(posedge clk_ref);
        reg_addr = 4'h0; reg_wdata = 16'h0001; reg_we = 1'b1;
        t_wr = $realtime + 2000.0;
        @(posedge clk_ref); reg_we = 1'b0; reg_addr = 4'h6;     // after +0
        @(posedge clk_ref);                                      // after +1
        check("seq_load_at_1", en_dco === 1'b0 && div_rstb === 1'b0 &&
              reg_rdata[6:4] === 3'd1, $sformatf("state %0d", reg_rdata[6:4]));
        @(posedge clk_ref);                                      // after +2
        check("seq_presets", en_dco === 1'b0 && div_rstb === 1'b1 && band === 7'd51 &&
              fine === 32'h00001fff && reg_rdata[6:4] === 3'd2,
              $sformatf("en_dco %b div_rstb %b band %0d fine %h state %0d", en_dco, div_rstb,
                        band, fine, reg_rdata[6:4]));
        @(posedge clk_ref);                                      // after +3
        check("seq_started", en_dco === 1'b1 && div_rstb === 1'b1 && reg_rdata[6:4] === 3'd3,
              $sformatf("state %0d", reg_rdata[6:4]));
        @(posedge clk_ref);                                      // after +4
        @(posedge clk_ref);                                      // after +5
        check("seq_run_at_5", reg_rdata[6:4] === 3'd4 && fine === 32'h00001fff &&
              u_word() === 14'h0d80, $sformatf("state %0d fine %h", reg_rdata[6:4], fine));
        @(posedge clk_ref);                                      // after +6
        check("seq_first_update_at_6", fine === 32'h0001ffff && u_word() === 14'h1180,
              $sformatf("fine %h word %h", fine, u_word()));
        repeat (2) @(posedge clk_ref);
        check("seq_div_rstb", t_rstb_r == t_wr + 8000.0,
              $sformatf("div_rstb %0.0f ps after the write", t_rstb_r - t_wr));
        check("seq_en_dco", t_en_r == t_wr + 12000.0 && t_en_r == t_rstb_r + 4000.0,
              $sformatf("en_dco %0.0f ps after the write, %0.0f ps after div_rstb",
                        t_en_r - t_wr, t_en_r - t_rstb_r));
        // up constant: no lock
        up = 1'b0;
        repeat (60) @(posedge clk_ref);
        check("no_lock_without_transitions", locked === 1'b0 && t_lock < 0, "");
        // up toggling every cycle: 16 transitions a window, lock within 3 windows
        c0 = cyc;
        for (int k = 0; k < 80; k++) begin @(posedge clk_ref); #100 up = ~up; end
        check("lock_with_transitions", locked === 1'b1 && t_lock > c0 && t_lock <= c0 + 48,
              $sformatf("locked at edge %0d, toggling from %0d", t_lock, c0));
        // one transition every 4 cycles: 4 a window = M, lock holds
        for (int k = 0; k < 64; k++) begin @(posedge clk_ref); #100 if (k % 4 == 0) up = ~up; end
        check("lock_holds_at_M", locked === 1'b1 && lol === 1'b0, "");
        // one transition every 8 cycles: 2 a window, not fewer than M/2: lock holds
        for (int k = 0; k < 64; k++) begin @(posedge clk_ref); #100 if (k % 8 == 0) up = ~up; end
        check("lock_holds_at_M_half", locked === 1'b1 && lol === 1'b0, "");
        // up stuck: lock lost within two windows, lol set
        c0 = cyc;
        repeat (40) @(posedge clk_ref);
        check("loss_of_lock", locked === 1'b0 && lol === 1'b1 && t_lol > c0 && t_lol <= c0 + 33,
              $sformatf("lol at edge %0d, stuck from %0d", t_lol, c0));
        reg_addr = 4'h6;
        #1 check("status_lol", reg_rdata[1:0] === 2'b10, $sformatf("status %h", reg_rdata));
        for (int k = 0; k < 80; k++) begin @(posedge clk_ref); #100 up = ~up; end
        check("lol_sticky", locked === 1'b1 && lol === 1'b1, "");
        wr(4'h6, 16'h0002);
        @(posedge clk_ref);
        check("lol_cleared_by_write", lol === 1'b0 && locked === 1'b1, "");
        // open loop holds the codes
        wr(4'h0, 16'h0003);
        begin
            logic [31:0] f0;
            f0 = fine;
            for (int k = 0; k < 20; k++) begin @(posedge clk_ref); #100 up = 1'b1; end
            check("open_loop_holds", fine === f0 && locked === 1'b0, $sformatf("fine %h", fine));
        end
        // disable: written at the edge at t_dis, seen at the next one, where en_dco and
        // div_rstb fall together
        @(posedge clk_ref); reg_addr = 4'h0; reg_wdata = 16'h0000; reg_we = 1'b1;
        t_dis = $realtime + 2000.0;
        @(posedge clk_ref); reg_we = 1'b0;
        @(posedge clk_ref);
        check("disable", en_dco === 1'b0 && div_rstb === 1'b0, "");
        check("disable_at_once", t_en_f == t_dis + 4000.0 && t_rstb_f == t_en_f,
              $sformatf("en_dco falls %0.0f ps, div_rstb %0.0f ps after the write",
                        t_en_f - t_dis, t_rstb_f - t_dis));
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule
"""


class ToolError(RuntimeError):
    """A tool that is missing or failed."""


def _icarus(name: str, tb: str, top: str, sources: list[Path]) -> str:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolError(f"{tool} is not on PATH")
    work = WORK / name
    work.mkdir(parents=True, exist_ok=True)
    tb_file = work / f"{name}.sv"
    tb_file.write_text(tb)
    vvp = work / f"{name}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp),
                           "-s", top, str(tb_file), *map(str, sources)],
                          capture_output=True, text=True)
    (work / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ToolError(f"iverilog failed for {name}: {comp.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work,
                         timeout=300)
    (work / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ToolError(f"vvp failed for {name}: {sim.stderr.strip()}")
    return sim.stdout


def _figure(text: str, name: str) -> int:
    m = re.search(rf"^{name} = (\d+)$", text, re.M)
    if not m:
        raise ToolError(f"'{name} = N' missing from the simulation's output")
    return int(m.group(1))


def reset_unknown(broken: bool = False) -> int:
    """Unknown or floating output bits summed over the reset test's samples."""
    if broken:
        work = WORK / "reset_broken"
        work.mkdir(parents=True, exist_ok=True)
        stub = work / "broken_ctrl.sv"
        stub.write_text(BROKEN_CTRL)
        out = _icarus("reset_broken", RESET_TB, "tb_reset", [stub])
    else:
        out = _icarus("reset", RESET_TB, "tb_reset", RTL)
    if _figure(out, "samples") < 60:
        raise ToolError("the reset test took too few samples")
    return _figure(out, "reset_unknown")


def directed(top: str) -> tuple[int, int, str]:
    out = _icarus(f"directed_{top}", DIRECTED_TB, top, RTL)
    return _figure(out, "checks"), _figure(out, "fails"), out


# ---------------------------------------------------------------------------------------------
def test_verilator_lint():
    if shutil.which("verilator") is None:
        raise ToolError("verilator is not on PATH")
    for top, extra in (("asrota_ctrl", []),
                       ("asrota_cosim", [ROOT / "benches" / "cosim" / "asrota_cosim.sv"])):
        proc = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top,
                               *map(str, extra), *map(str, RTL)], capture_output=True, text=True)
        assert proc.returncode == 0, proc.stderr
        assert "%Warning" not in proc.stderr, proc.stderr


def test_reset_no_unknown_outputs():
    assert reset_unknown() == 0


def test_reset_check_catches_an_unreset_flop():
    assert reset_unknown(broken=True) > 0


def test_pi_filter_and_dsm():
    checks, fails, out = directed("tb_directed")
    assert checks == 17, out
    assert fails == 0, "\n".join(l for l in out.splitlines() if "FAIL" in l or "  " in l)


def test_lock_detect_and_sequencer():
    checks, fails, out = directed("tb_lock")
    assert checks == 22, out
    assert fails == 0, "\n".join(l for l in out.splitlines() if "FAIL" in l)


def test_register_map_ratio_table():
    """The register map's ratio table is the generator's output, 33 ratios from 3 to 24, and
    agrees with the architecture document's two fixed codes (3: 0x05, 24: 0x38)."""
    sys.path.insert(0, str(ROOT / "benches" / "cosim"))
    import ratio_table
    text = (ROOT / "docs" / "register_map.md").read_text()
    m = re.search(r"<!-- ratio-table start[^>]*-->\n(.*?)<!-- ratio-table end -->", text, re.S)
    assert m, "ratio-table markers missing from docs/register_map.md"
    assert m.group(1) == ratio_table.markdown()
    rows = ratio_table.table()
    assert len(rows) == 33 and len({r[0] for r in rows}) == 33
    assert rows[0][:2] == (3, 0x05) and rows[-1][:2] == (24, 0x38)
    for ratio, fc, nsync, n23, nsw, nstep in rows:
        assert (fc >> 4) == nsync // 2 - 1 and ((fc >> 3) & 1) == n23 - 2
        assert ((fc >> 1) & 3) == nsw <= n23 and (fc & 1) == nstep - 1
        assert ratio * 8 == nsync * (8 * n23 - nsw * nstep)


def test_cosim_smoke():
    """The d_cosim model (make cosim builds it; CI's `make build` does) under ngspice: the
    smoke deck's checks (benches/cosim/smoke.py) all pass."""
    so = ROOT / "build" / "cosim" / "asrota_cosim.so"
    assert so.exists(), "build/cosim/asrota_cosim.so is missing: run make cosim"
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "cosim" / "smoke.py")],
                          capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "smoke: 16 of 16 checks pass" in proc.stdout, proc.stdout


def test_behavioural_loop_locks():
    """The RTL around the ideal DCO, divider and detector (benches/behav) locks from 3 fine
    units and 40 ps off, with a limit cycle inside 8 ps at the default gains and dT = 0.1 ps.
    A sign slip in the filter makes the loop run to a rail and fail this."""
    sys.path.insert(0, str(ROOT / "benches" / "behav"))
    import run_behav
    run_behav.build()
    r = run_behav.run(0.1, 16, 16)
    assert r["locked_end"] == 1 and r["lol_end"] == 0, r
    assert 0 < r["tie_pp_ps"] < 8.0, r
    assert 0 < r["lock_ns"] < 2000.0, r


def main(argv: list[str]) -> int:
    what = argv[1] if len(argv) > 1 else "reset"
    try:
        if what == "reset":
            n = reset_unknown()
            print(f"reset_unknown = {n}")
            return 0 if n == 0 else 1
        if what == "directed":
            bad = 0
            for top in ("tb_directed", "tb_lock"):
                checks, fails, out = directed(top)
                print("\n".join(l for l in out.splitlines() if l.startswith("CHECK")))
                print(f"{top}: {checks - fails} of {checks} checks pass")
                bad += fails
            return 0 if bad == 0 else 1
    except ToolError as exc:
        print(f"rtl test could not run: {exc}")
        return 1
    print("usage: test_rtl.py reset|directed")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
