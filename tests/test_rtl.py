"""Tests of Asrota's logic (rtl/): Verilator lint, the Icarus reset test, and directed tests of
every module: pi_filter (gains, scheduling, saturation, the pin flag) and dsm; band_search
(converging from both sides of its first trial, both half-band outcomes, ovf beyond both ends,
the run comparison, hold, its cycle count); lock_detect (lock, hysteresis, sticky loss of lock
cleared by a write, the one-way gear, ovf inhibiting lock); the sequencer (preset start and
search start in order, restart, open loop, disable); regs (reset values, fields, read-back);
the scheduling equation at the top; the retry of a dead start (band_search's `dead`; the
whole logic around a small ideal loop whose ring is dead at its first starts); and standby
(entry, wake, fallback: tb_standby).

Each simulation is an Icarus (iverilog -g2012) run of a small testbench written below; it
prints one `CHECK <name> pass|FAIL <detail>` line for each check and a `checks = N` line, and
the test asserts that every check ran and passed.  A tool that is missing fails the test
(a check that can't run fails).  Runs are limited by their cycle counts, not by time.

Also a script: `python3 tests/test_rtl.py reset` prints `reset_unknown = N` (unknown or
floating output bits after reset, a figure that sign-off judges) and exits 0 whatever N is,
non-zero only when the test could not run; `... directed` runs the directed tests.  Work
files go to build/rtl/.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f for f in ("pi_filter.sv", "dsm.sv", "fb_count.sv", "lock_detect.sv", "band_search.sv",
                                  "sequencer.sv", "regs.sv", "asrota_ctrl.sv")]
# work files: build/rtl/, or ASROTA_RTL_WORK (the logic bench runs the reset test in its own folder)
WORK = Path(os.environ.get("ASROTA_RTL_WORK") or ROOT / "build" / "rtl")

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
    wire en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    int unknown = 0, samples = 0;
    wire fb = clk_ref;                  // the feedback clock: an edge every reference cycle

    asrota_ctrl dut (.clk_ref, .rst_n, .up, .fb, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .fc_req, .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    function automatic int count_xz(input logic [127:0] v);
        int n = 0;
        for (int i = 0; i < 128; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic sample(input string where);
        logic [127:0] v;
        int n;
        v = '0;
        v[51:0] = {en_dco, div_rstb, band, fine, dsm, fc, fc_req, locked, lol, ovf};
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
        // asrota_ctrl's reset synchroniser: the logic leaves reset at the second falling
        // edge after rst_n rises; no write before it
        repeat (2) @(negedge clk_ref);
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
    input  logic clk_ref, rst_n, up, fb,
    output logic en_dco, div_rstb, output logic [6:0] band, output logic [31:0] fine,
    output logic dsm, output logic [5:0] fc, output logic fc_req, locked, lol, ovf,
    input  logic [3:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_we,
    output logic [15:0] reg_rdata
);
    // deliberate test bug: `lol` has no reset
    always_ff @(negedge clk_ref) lol <= lol | (up & reg_we);
    assign {en_dco, div_rstb, band, fine, dsm, fc, fc_req, locked, ovf} = '0;
    assign reg_rdata = {reg_wdata[15:4], reg_addr} & 16'h0;
    logic unused;
    assign unused = rst_n ^ fb;
endmodule
"""

# ---------------------------------------------------------------------------------------------
# Shared testbench helpers (pasted at the top of each directed testbench module).
CHECK_TASK = r"""
    int checks = 0, fails = 0;
    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) fails++;
        $display("CHECK %s %s %s", name, ok ? "pass" : "FAIL", detail);
    endtask
"""

# asrota_ctrl in an Icarus testbench: its ports, the check task, a 250 MHz clk_ref (fb on it),
# a register write at the next falling edge (set up at the rising edge before it) and a read
CTRL_HARNESS = r"""    logic rst_n;
    logic clk_ref = 1'b0, up = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    wire en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    wire fb = clk_ref;
""" + CHECK_TASK + r"""
    asrota_ctrl dut (.clk_ref, .rst_n, .up, .fb, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .fc_req, .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);
    always #2000 clk_ref = ~clk_ref;
    // a write at the next falling edge (set up at the rising edge before it)
    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(posedge clk_ref); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(posedge clk_ref); reg_we = 1'b0;
    endtask
    task automatic rd(input logic [3:0] a, output logic [15:0] v);
        reg_addr = a;
        #1 v = reg_rdata;
    endtask
"""


# ---------------------------------------------------------------------------------------------
# pi_filter and dsm, driven directly.
DIRECTED_TB = r"""
`timescale 1ps/1ps
module tb_directed;
    // rst_n has no initializer: the X to 0 step at time 0 is the reset's falling edge
    logic rst_n;
    logic clk = 1'b0, load = 1'b0, run = 1'b0, up = 1'b0;
    logic [13:0] preset = 14'h1000;
    logic [7:0] kp = 8'd16, ki = 8'd16;
    logic [8:0] f = 9'd128;
    wire [13:0] word_d, word_q;
    wire sat, pin;
    wire [31:0] fine;
    wire dsm_out;
""" + CHECK_TASK + r"""
    pi_filter u_pi (.clk, .rst_n, .load, .preset, .run, .up, .kp, .ki, .f, .word_d, .word_q,
                    .sat, .pin);
    dsm u_dsm (.clk, .rst_n, .word_d, .hold(1'b0), .fine, .dsm_out);

    always #2000 clk = ~clk;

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

    // Hold up for n cycles from preset w0 with gains p, i at scheduling factor ff: the word
    // must be w0 -/+ (p ff >> 3) at the first update and the integral move by (i ff >> 7).
    task automatic hold_up(input string name, input logic u, input logic [13:0] w0,
                           input logic [7:0] p, input logic [7:0] i, input logic [8:0] ff,
                           input int n);
        int integ, expect_w, bad, kk, ii;
        kp = p; ki = i; f = ff;
        kk = (p * ff) >>> 3; ii = (i * ff) >>> 7;
        do_load(w0);
        integ = w0; bad = 0;
        up = u; run = 1'b1;
        for (int k = 0; k < n; k++) begin
            @(posedge clk);   // after the falling edge of this cycle
            expect_w = u ? integ - kk : integ + kk;
            integ = u ? integ - ii : integ + ii;
            if (word_q !== expect_w[13:0]) begin
                bad++;
                if (bad < 4) $display("  %s cycle %0d: word %0d expected %0d", name, k,
                                      word_q, expect_w);
            end
            // the encoder's level in half units: the word's, or one more by the carry
            if (2 * ones(fine) + dsm_out < expect_w / 128 ||
                2 * ones(fine) + dsm_out > expect_w / 128 + 1) bad++;
        end
        run = 1'b0;
        check(name, bad == 0, $sformatf("%0d cycles from %0d, kick %0d, step %0d, last word %0d",
                                         n, w0, kk, ii, word_q));
    endtask

    // The encoder over 256 cycles at a held word 16 + fr/256: the loaded capacitance in half
    // units, L = 2 ones(fine) + dsm (the dsm unit is half a fine unit), sums to 256 x 2 x word
    // = 8192 + 2 fr within one half unit (a first-order modulator's accumulator bound); the
    // thermometer stays at 16 (fr below 128: L 32 or 33) or 16 and 17 (L 33 or 34), and the
    // dsm bit's density is 2 fr / 256 below a half unit, 2 - 2 fr / 256 above it.
    task automatic density(input logic [7:0] fr);
        int n = 0, sl = 0, lo_u = 99, hi_u = 0, u, want_lo, want_hi, nd_want;
        do_load({6'd16, fr});
        for (int k = 0; k < 256; k++) begin
            @(posedge clk);
            n += dsm_out;
            u = ones(fine);
            sl += 2 * u + dsm_out;
            if (u < lo_u) lo_u = u;
            if (u > hi_u) hi_u = u;
        end
        want_lo = 16;
        want_hi = (fr < 8'h80) ? 16 : 17;
        nd_want = (fr < 8'h80) ? 2 * fr : 512 - 2 * fr;
        check($sformatf("dsm_density_%02x", fr),
              sl >= 8192 + 2 * fr - 1 && sl <= 8192 + 2 * fr + 1
              && n >= nd_want - 2 && n <= nd_want + 2
              && lo_u >= want_lo && hi_u <= want_hi,
              $sformatf("sum of L %0d (want %0d), %0d dsm ones, thermometer %0d..%0d, fraction %0d/256",
                        sl, 8192 + 2 * fr, n, lo_u, hi_u, fr));
    endtask

    task automatic therm(input logic [13:0] w, input logic [31:0] want, input string name);
        do_load(w);
        @(posedge clk);
        check(name, fine === want && dsm_out === 1'b0,
              $sformatf("word %h fine %h want %h", w, fine, want));
    endtask

    int first_pin, npin;
    initial begin
        rst_n = 1'b0;
        #1;
        check("reset_word", word_q === 14'h1000 && fine === 32'h0000ffff && dsm_out === 1'b0,
              $sformatf("word %h fine %h", word_q, fine));
        #500 rst_n = 1'b1;
        // direction and step at f = 128 (scheduling off): up = 1 unloads units, up = 0 loads
        hold_up("up1_kp16_ki16", 1'b1, 14'h1000, 8'd16, 8'd16, 9'd128, 20);
        hold_up("up0_kp16_ki16", 1'b0, 14'h1000, 8'd16, 8'd16, 9'd128, 20);
        hold_up("up1_kp8_ki32", 1'b1, 14'h1480, 8'd8, 8'd32, 9'd128, 20);
        hold_up("up0_kp32_ki8", 1'b0, 14'h0c40, 8'd32, 8'd8, 9'd128, 20);
        // scheduled: f = band + B0 (47 + 39 = 86: kick 258, step 16; 15 + 39 = 54: kick 648,
        // step 40; 127 + 255 = 382: kick 955, step 597)
        hold_up("sched_b47_kp24_ki24", 1'b1, 14'h1000, 8'd24, 8'd24, 9'd86, 12);
        hold_up("sched_b15_kp96_ki96", 1'b0, 14'h0800, 8'd96, 8'd96, 9'd54, 10);
        hold_up("sched_max_kp20_ki200", 1'b1, 14'h1f00, 8'd20, 8'd200, 9'd382, 6);
        // saturation at both ends
        kp = 8'd16; ki = 8'd16; f = 9'd128;
        do_load(14'h0080); up = 1'b1; run = 1'b1;
        repeat (12) @(posedge clk);
        run = 1'b0;
        check("sat_low", word_q === 14'd0 && sat === 1'b1 && fine === 32'h0,
              $sformatf("word %0d sat %b fine %h", word_q, sat, fine));
        // pin: from 31.5 with up = 0 and a step of 1/16 unit the integral reaches 32.0 at the
        // 8th update and clamps from the 9th (k = 8) on: the 16th clamp in a row is k = 23
        do_load(14'h1f80); up = 1'b0; run = 1'b1;
        first_pin = -1; npin = 0;
        // pin is combinational for the coming falling edge: sample it half a cycle before
        for (int k = 0; k < 30; k++) begin
            #1;
            if (pin) begin npin++; if (first_pin < 0) first_pin = k; end
            @(posedge clk);
        end
        run = 1'b0;
        check("sat_high", word_q === 14'd8192 && sat === 1'b1 && fine === 32'hffffffff,
              $sformatf("word %0d sat %b fine %h", word_q, sat, fine));
        check("pin_16th_clamp", first_pin == 23 && npin == 7,
              $sformatf("pin first at update %0d, high at %0d updates", first_pin, npin));
        do_load(14'h1000);
        check("sat_cleared_by_load", sat === 1'b0 && pin === 1'b0, "");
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
"""

# ---------------------------------------------------------------------------------------------
# band_search, driven directly.  The testbench keeps the band and word that band_search sets
# and answers as an ideal frequency comparator: up = 1 (slow) when the period
# P(band, word) = 24 band + word units (a band is 24 fine units, the fine range 32: bands
# overlap by 8 units) is longer than the target.  A pattern mode instead plays a given run of
# decisions after the release, to test the run comparison.
SEARCH_TB = r"""
`timescale 1ps/1ps
module tb_search;
    logic rst_n;
    logic clk = 1'b0, start = 1'b0, abort = 1'b0, clr_ovf = 1'b0, hold = 1'b0, up = 1'b0;
    logic pin = 1'b0, pin_top = 1'b0, trk = 1'b0, retry = 1'b0;
    logic [7:0] sw = 8'd4;
    logic [3:0] ss = 4'd1;
    wire set, rst, rel, done, ovf, corr, dead;
    wire [6:0] band_o;
    wire [13:0] word_o;
    logic [6:0]  band_t = 7'd0;
    logic [13:0] word_t = 14'd0;
""" + CHECK_TASK + r"""
    band_search dut (.clk, .rst_n, .start, .abort, .clr_ovf, .hold, .up, .sw, .ss, .pin,
                     .pin_top, .band(band_t), .trk, .retry, .set, .corr, .band_o, .word_o, .rst,
                     .rel, .done, .dead, .ovf);

    always #2000 clk = ~clk;

    // the codes band_search drives, and the divider's reset
    logic        rstb_t = 1'b1;
    int          since_rel = 0, ndead = 0;
    always @(negedge clk) if (dead) ndead++;
    always @(negedge clk) begin
        if (set) begin band_t <= band_o; word_t <= word_o; end
        if (rst) rstb_t <= 1'b0;
        if (rel) rstb_t <= 1'b1;
        since_rel <= rel ? 0 : since_rel + 1;
    end

    // comparator: period in 1/256 fine unit
    longint target = 0;
    bit     pattern_mode = 1'b0;
    bit     pat [64];
    always @(posedge clk) begin
        #1;
        if (pattern_mode) up = pat[since_rel < 64 ? since_rel : 63];
        else up = ((longint'(band_t) * 24 * 256 + longint'(word_t)) > target);
    end

    task automatic clear();
        @(posedge clk); abort = 1'b1; clr_ovf = 1'b1;
        @(posedge clk); abort = 1'b0; clr_ovf = 1'b0;
    endtask

    // one search; returns the edges from the start edge (0) to the done edge
    task automatic search(output int edges, input int hold_at, input int hold_for);
        int k;
        @(posedge clk); #2 start = 1'b1;
        @(posedge clk); #2 start = 1'b0;
        edges = -1;
        for (k = 1; k < 3000; k++) begin
            hold = (hold_at > 0 && k >= hold_at && k < hold_at + hold_for);
            #10;
            if (done) begin edges = k; k = 3000; end
            @(posedge clk); #2;
        end
        hold = 1'b0;
        @(posedge clk);
    endtask

    task automatic case_t(input string name, input longint tgt, input int want_band,
                          input int want_word, input bit want_ovf);
        int edges, want_edges;
        target = tgt;
        search(edges, 0, 0);
        want_edges = 8 * (1 + ss + sw) + 1;
        check(name, band_t == want_band && word_t == want_word && ovf == want_ovf &&
              edges == want_edges,
              $sformatf("band %0d word %0d ovf %b in %0d edges (want %0d %0d %b in %0d)",
                        band_t, word_t, ovf, edges, want_band, want_word, want_ovf,
                        want_edges));
        clear();
    endtask

    // pattern: the first comparison (trial 64) sees the given decisions; returns the next
    // trial band and the decision index at which the comparison ended
    task automatic case_p(input string name, input string bits, input int want_band,
                          input int want_end);
        int got_end, got_band, k;
        for (int i = 0; i < 64; i++) pat[i] = (i < bits.len()) ? (bits[i] == "1")
                                              : (bits[bits.len() - 1] == "1");
        pattern_mode = 1'b1;
        @(posedge clk); #2 start = 1'b1;
        @(posedge clk); #2 start = 1'b0;           // the start edge has passed: release next
        @(posedge clk); #2;                        // the release edge has passed
        got_end = -1; got_band = -1;
        for (k = 0; k < 80; k++) begin
            #10;
            if (set) begin got_end = since_rel; got_band = band_o; k = 80; end
            @(posedge clk); #2;
        end
        pattern_mode = 1'b0;
        check(name, got_band == want_band && got_end == want_end,
              $sformatf("next trial %0d after decision %0d (want %0d after %0d)", got_band,
                        got_end, want_band, want_end));
        clear();
    endtask

    int e1, e2;
    initial begin
        rst_n = 1'b0;
        #1;
        check("reset_idle", set === 1'b0 && done === 1'b0 && ovf === 1'b0 && rst === 1'b0 &&
              rel === 1'b0, "");
        #500 rst_n = 1'b1;
        // converging from below and above the first trial (64), both half-band outcomes
        case_t("below_in_slow_half", 20*24*256 + 21*256 + 128, 20, 6144, 0);
        case_t("below_next_fast_half", 21*24*256 + 11*256 + 128, 21, 2048, 0);
        case_t("above_in_slow_half", 100*24*256 + 19*256 + 128, 100, 6144, 0);
        case_t("above_next_fast_half", 100*24*256 + 13*256 + 128, 100, 2048, 0);
        // beyond both ends: ovf; just inside both ends: none
        case_t("beyond_band0", -256, 0, 4096, 1);
        case_t("inside_band0", 3*256 + 128, 0, 2048, 0);
        case_t("beyond_band127", 127*24*256 + 33*256, 127, 4096, 1);
        case_t("inside_band127", 127*24*256 + 20*256 + 128, 127, 6144, 0);
        // window and settle from the registers: W = 9, S = 3
        sw = 8'd9; ss = 4'd3;
        case_t("window9_settle3", 57*24*256 + 20*256 + 128, 57, 6144, 0);
        sw = 8'd4; ss = 4'd1;
        // ovf: kept until cleared, set by pin
        target = -256; search(e1, 0, 0);
        repeat (5) @(posedge clk);
        check("ovf_sticky", ovf === 1'b1, "");
        clear();
        check("ovf_cleared", ovf === 1'b0, "");
        @(posedge clk); pin = 1'b1; @(posedge clk); pin = 1'b0;
        check("ovf_from_pin", ovf === 1'b1, "");
        clear();
        // hold freezes the search: the same result, later by the held edges
        target = 20*24*256 + 21*256 + 128;
        search(e1, 0, 0);
        clear();
        search(e2, 12, 10);
        check("hold_freezes", band_t == 20 && word_t == 6144 && e2 == e1 + 10,
              $sformatf("band %0d word %0d, %0d edges against %0d", band_t, word_t, e2, e1));
        clear();
        // abort in mid-search: back to idle, no more sets
        target = 20*24*256 + 21*256 + 128;
        @(posedge clk); #2 start = 1'b1;
        @(posedge clk); #2 start = 1'b0;
        repeat (10) @(posedge clk);
        #2 abort = 1'b1;
        @(posedge clk); #2 abort = 1'b0;
        e1 = 0;
        for (int k = 0; k < 60; k++) begin #10; if (set || rel || done) e1++; @(posedge clk); #2; end
        check("abort_idles", e1 == 0, $sformatf("%0d sets or releases after the abort", e1));
        // the band correction after a search: a pin at the slow end -> band + 1, word 8.0, one
        // restart, done; a second pin: ovf.  A pin at the fast end -> band - 1, word 24.0.
        target = 20*24*256 + 21*256 + 128;
        search(e1, 0, 0);
        @(posedge clk); #2 pin = 1'b1; pin_top = 1'b1;
        #10 e2 = corr;
        @(posedge clk); #2 pin = 1'b0;
        #10 e1 = done;
        @(posedge clk);
        check("correction_up", e2 == 1 && e1 == 1 && band_t == 21 && word_t == 2048 &&
              ovf === 1'b0, $sformatf("corr %0d done %0d band %0d word %0d", e2, e1, band_t,
                                       word_t));
        @(posedge clk); #2 pin = 1'b1;
        #10 e2 = corr;
        @(posedge clk); #2 pin = 1'b0;
        check("second_pin_same_way_ovf", e2 == 0 && ovf === 1'b1 && band_t == 21, "");
        clear();
        search(e1, 0, 0);                            // up, then back down, then no more
        @(posedge clk); #2 pin = 1'b1; pin_top = 1'b1;
        @(posedge clk); #2 pin = 1'b0;
        repeat (2) @(posedge clk);
        #2 pin = 1'b1; pin_top = 1'b0;
        #10 e2 = corr;
        @(posedge clk); #2 pin = 1'b0;
        repeat (2) @(posedge clk);
        check("second_correction_back", e2 == 1 && band_t == 20 && word_t == 6144 &&
              ovf === 1'b0, $sformatf("band %0d word %0d", band_t, word_t));
        #2 pin = 1'b1; pin_top = 1'b1;
        #10 e2 = corr;
        @(posedge clk); #2 pin = 1'b0;
        check("third_pin_ovf", e2 == 0 && ovf === 1'b1 && band_t == 20, "");
        clear();
        search(e1, 0, 0);
        @(posedge clk); #2 pin = 1'b1; pin_top = 1'b0;
        @(posedge clk); #2 pin = 1'b0;
        @(posedge clk);
        check("correction_down", band_t == 19 && word_t == 6144 && ovf === 1'b0, "");
        clear();
        search(e1, 0, 0);
        @(posedge clk); #2 pin = 1'b1; pin_top = 1'b1; trk = 1'b1;
        #10 e2 = corr;
        @(posedge clk); #2 pin = 1'b0; trk = 1'b0;
        check("no_correction_after_lock", e2 == 0 && ovf === 1'b1 && band_t == 20, "");
        clear();
        target = 127*24*256 + 20*256 + 128;          // found band 127: no band above it
        search(e1, 0, 0);
        @(posedge clk); #2 pin = 1'b1; pin_top = 1'b1;
        #10 e2 = corr;
        @(posedge clk); #2 pin = 1'b0;
        check("no_correction_past_127", e2 == 0 && ovf === 1'b1 && band_t == 127, "");
        clear();
        target = -256;                              // ovf from the search: no correction
        search(e1, 0, 0);
        @(posedge clk); #2 pin = 1'b1; pin_top = 1'b1;
        #10 e2 = corr;
        @(posedge clk); #2 pin = 1'b0;
        check("no_correction_after_ovf", e2 == 0 && ovf === 1'b1 && band_t == 0, "");
        clear();
        // the run comparison (W = 16, S = 0): trial 64, fast -> 96, slow -> 32
        sw = 8'd16; ss = 4'd0;
        case_p("offset_run_then_slow", "0011111111111111", 32, 15);
        case_p("wrapped_runs_fast", "00011100", 96, 6);
        case_p("one_then_long_zeros_fast", "10001", 96, 4);
        case_p("equal_runs_first_wins", "11001", 32, 4);
        case_p("single_run_slow", "1", 32, 15);
        case_p("single_run_fast", "0", 96, 15);
        case_p("second_run_just_over_twice", "011100", 32, 4);
        case_p("second_run_twice_not_more", "0011110", 96, 6);
        ss = 4'd2;
        case_p("settle_skips_two", "1100000", 96, 17);
        // dead: one edge, the check at band 0's fast end still slow after every trial was
        // slow (a dead ring, a target above the range); with retry high there, no ovf
        sw = 8'd4; ss = 4'd1;
        target = -256; ndead = 0; retry = 1'b1;
        search(e1, 0, 0);
        retry = 1'b0;
        check("dead_at_band0_retry_no_ovf", ndead == 1 && ovf === 1'b0 && band_t == 0 &&
              word_t == 4096, $sformatf("%0d dead edges, ovf %b", ndead, ovf));
        clear();
        target = -256; ndead = 0;
        search(e1, 0, 0);
        check("dead_without_retry_ovf", ndead == 1 && ovf === 1'b1, "");
        clear();
        target = 3*256 + 128; ndead = 0; retry = 1'b1;
        search(e1, 0, 0);
        check("no_dead_inside_band0", ndead == 0 && ovf === 1'b0 && band_t == 0 &&
              word_t == 2048, "");
        clear();
        retry = 1'b0;
        target = 127*24*256 + 33*256; ndead = 0;    // beyond band 127: ovf, not dead
        search(e1, 0, 0);
        check("no_dead_beyond_band127", ndead == 0 && ovf === 1'b1, "");
        clear();
        @(posedge clk); #2 pin = 1'b1; retry = 1'b1;  // a pin taken as a retry: no ovf
        @(posedge clk); #2 pin = 1'b0; retry = 1'b0;
        check("pin_with_retry_no_ovf", ovf === 1'b0, "");
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule
"""

# ---------------------------------------------------------------------------------------------
# Registers, the sequencer, lock detection, the gear and ovf, through asrota_ctrl.
LOCK_TB = r"""
`timescale 1ps/1ps
module tb_lock;
    logic rst_n;
    logic clk_ref = 1'b0, up = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    wire en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    int cyc = 0, t_lock = -1, t_lol = -1, t_ovf = -1;
    wire fb = clk_ref;      // the feedback clock: one edge a reference cycle, never a slip
""" + CHECK_TASK + r"""
    asrota_ctrl dut (.clk_ref, .rst_n, .up, .fb, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .fc_req, .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    always #2000 clk_ref = ~clk_ref;
    always @(negedge clk_ref) cyc <= cyc + 1;   // falling edges since time 0
    realtime t_wr = 0.0, t_en_r = -1.0, t_rstb_r = -1.0, t_rstb_first = -1.0;
    realtime t_dis = 0.0, t_en_f = -1.0, t_rstb_f = -1.0;
    always @(posedge en_dco) t_en_r = $realtime;
    always @(posedge div_rstb) t_rstb_r = $realtime;
    always @(negedge en_dco) t_en_f = $realtime;
    always @(negedge div_rstb) t_rstb_f = $realtime;
    always @(posedge locked) if (t_lock < 0) t_lock = cyc;
    always @(posedge lol) t_lol = cyc;
    always @(posedge ovf) if (t_ovf < 0) t_ovf = cyc;

    function automatic int ones(input logic [31:0] v);
        int n = 0;
        for (int i = 0; i < 32; i++) n += v[i];
        return n;
    endfunction

    // a write at the falling edge after the next rising edge (t_wr: that edge's time)
    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(posedge clk_ref); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        t_wr = $realtime + 2000.0;
        @(posedge clk_ref); reg_we = 1'b0; reg_addr = 4'h6;
    endtask

    // reg_rdata at address a (combinational: set the address, let it settle)
    task automatic rd(input logic [3:0] a, output logic [15:0] v);
        logic [3:0] keep;
        keep = reg_addr;
        reg_addr = a;
        #1 v = reg_rdata;
        reg_addr = keep;
    endtask

    // the sequencer state and the gear (STATUS[7:4] and STATUS[11], checked through the
    // port in status_fields below)
    function automatic int st();
        return int'(dut.state);
    endfunction
    function automatic int gear();
        return int'(dut.trk);
    endfunction

    logic [15:0] want [16];
    logic [15:0] mask [16];
    int c0, i0, w0, nlock, ok;
    logic [15:0] v, v2;
    logic [31:0] f0;
    initial begin
        rst_n = 1'b0;
        #500 rst_n = 1'b1;
        // asrota_ctrl's reset synchroniser: the logic leaves reset at the second falling
        // edge after rst_n rises; no write before it
        repeat (2) @(negedge clk_ref);
        // ---- regs: reset values of every address, field masks, read-only and unused ----
        want[0] = 16'h0000; want[1] = 16'h0005; want[2] = 16'h0403; want[3] = 16'h0440;
        want[4] = 16'h0040; want[5] = 16'h1000; want[6] = 16'h0400; want[7] = 16'h0040;
        want[8] = 16'h1000; want[9] = 16'hFFC0; want[10] = 16'h0027; want[11] = 16'h1010;
        want[12] = 16'h0310;
        for (int a = 13; a < 16; a++) want[a] = 16'h0000;
        ok = 1;
        for (int a = 0; a < 16; a++) begin
            rd(a[3:0], v);
            if (v !== want[a]) begin
                ok = 0; $display("  address %0d reads %h, reset value %h", a, v, want[a]);
            end
        end
        check("reg_reset_values", ok == 1, "");
        mask[1] = 16'h003F; mask[2] = 16'hFFFF; mask[3] = 16'hFFFF; mask[4] = 16'h007F;
        mask[5] = 16'h3FFF; mask[9] = 16'hFFFF; mask[10] = 16'h03FF; mask[11] = 16'h3FFF;
        mask[12] = 16'hFFFF;
        ok = 1;
        for (int a = 1; a < 13; a++) if (a != 6 && a != 7 && a != 8) begin
            wr(a[3:0], 16'hFFFF);
            rd(a[3:0], v);
            if (v !== mask[a]) begin
                ok = 0; $display("  address %0d reads %h after 0xFFFF, mask %h", a, v, mask[a]);
            end
            wr(a[3:0], want[a]);
        end
        for (int a = 13; a < 16; a++) begin
            wr(a[3:0], 16'hFFFF);
            rd(a[3:0], v);
            if (v !== 16'h0) ok = 0;
        end
        wr(4'h7, 16'h0005);                      // TUNE, FINEWORD: ignored in closed loop
        wr(4'h8, 16'h0200);
        rd(4'h7, v); rd(4'h8, v2);
        check("reg_fields_and_unused", ok == 1 && v === 16'h0040 && v2 === 16'h1000 &&
              band === 7'd64, "");
        // the directed checks below were written for a window of 16 with M = 4, tracking gains
        // KP 24, KI 32 and acquisition gains KP 96, KI 128 (their edge counts and kicks): set
        // them, the claim window (LOCKCLAIM) equal to the lock window (LOCKWIN), with which
        // the two windows are one (lock_detect.sv; tb_claim tests the claim at its reset)
        wr(4'h2, 16'h2018);
        wr(4'h3, 16'h0410);
        wr(4'hC, 16'h0410);
        wr(4'h9, 16'h8060);
        // SEARCH.R = 0: no retry of a dead start, so the starts below (the pinned preset start,
        // the all-slow search) end in ovf as without the retry; tb_retry tests the retry
        wr(4'hB, 16'h0010);
        wr(4'h0, 16'h0008);                      // restart without enable: stays idle
        rd(4'h0, v);
        check("reg_ctrl_restart_reads_0", v === 16'h0000 && st() == 0, "");

        // ---- preset start with the band scheduling (SCHED on, B0 = 39) ----
        wr(4'h5, 16'h0d80);                      // fine preset 13.5
        wr(4'h4, 16'h0033);                      // band preset 51
        // CTRL = 0x5 (enable, preset start) at edge +0; the sequencer sees it at +1 and loads
        // the presets (the last time at +2); div_rstb rises at +2 with the ring parked, en_dco
        // at +3; div_rstb falls at +5 (the aligned restart, ring running) and rises at +6,
        // where the loop closes; the first update is at +7.  Each sample below is taken half
        // a cycle after the edge it names.
        up = 1'b0;
        wr(4'h0, 16'h0005);                                      // after +0
        @(posedge clk_ref);                                      // after +1
        check("seq_load_at_1", en_dco === 1'b0 && div_rstb === 1'b0 && st() == 1,
              $sformatf("state %0d", st()));
        @(posedge clk_ref);                                      // after +2
        check("seq_presets", en_dco === 1'b0 && div_rstb === 1'b1 && band === 7'd51 &&
              fine === 32'h00001fff && st() == 2,
              $sformatf("en_dco %b div_rstb %b band %0d fine %h state %0d", en_dco, div_rstb,
                        band, fine, st()));
        @(posedge clk_ref);                                      // after +3
        check("seq_started", en_dco === 1'b1 && div_rstb === 1'b1 && st() == 3,
              $sformatf("state %0d", st()));
        t_rstb_first = t_rstb_r;
        @(posedge clk_ref);                                      // after +4
        @(posedge clk_ref);                                      // after +5
        check("seq_align_at_5", st() == 7 && en_dco === 1'b1 && div_rstb === 1'b0 &&
              dut.word_q === 14'h0d80, $sformatf("state %0d div_rstb %b", st(), div_rstb));
        @(posedge clk_ref);                                      // after +6
        check("seq_run_at_6", st() == 4 && en_dco === 1'b1 && div_rstb === 1'b1 &&
              fine === 32'h00001fff && dut.word_q === 14'h0d80,
              $sformatf("state %0d fine %h", st(), fine));
        @(posedge clk_ref);                                      // after +7
        // acquisition gear: GAINACQ.KP = 96 at f = 51 + 39 = 90: kick 96 * 90 >> 3 = 1080
        check("sched_first_kick", dut.word_q === 14'h0d80 + 14'd1080 && ones(fine) == 17 &&
              gear() == 0, $sformatf("word %h", dut.word_q));
        check("seq_div_rstb", t_rstb_first == t_wr + 8000.0 && t_rstb_r == t_wr + 24000.0,
              $sformatf("div_rstb %0.0f and %0.0f ps after the write", t_rstb_first - t_wr,
                        t_rstb_r - t_wr));
        check("seq_en_dco", t_en_r == t_wr + 12000.0 && t_en_r == t_rstb_first + 4000.0,
              $sformatf("en_dco %0.0f ps after the write, %0.0f ps after div_rstb",
                        t_en_r - t_wr, t_en_r - t_rstb_first));
        // ---- lock detection and the one-way gear ----
        repeat (40) @(posedge clk_ref);          // up constant: no lock
        check("no_lock_without_transitions", locked === 1'b0 && t_lock < 0 && gear() == 0 &&
              dut.kp_f === 8'd96, "");
        c0 = cyc;
        for (int k = 0; k < 80; k++) begin @(posedge clk_ref); #100 up = ~up; end
        check("lock_with_transitions", locked === 1'b1 && t_lock > c0 && t_lock <= c0 + 48,
              $sformatf("locked at edge %0d, toggling from %0d", t_lock, c0));
        check("gear_tracking_at_lock", gear() == 1 && dut.kp_f === 8'd24 && dut.ki_f === 8'd32,
              "");
        for (int k = 0; k < 64; k++) begin @(posedge clk_ref); #100 if (k % 4 == 0) up = ~up; end
        check("lock_holds_at_M", locked === 1'b1 && lol === 1'b0, "");
        for (int k = 0; k < 64; k++) begin @(posedge clk_ref); #100 if (k % 8 == 0) up = ~up; end
        check("lock_holds_at_M_half", locked === 1'b1 && lol === 1'b0, "");
        // one window with no change between windows of many: lock holds (a poor window must
        // be followed by another for a loss)
        for (int k = 0; k < 16; k++) begin @(posedge clk_ref); #100 up = ~up; end
        repeat (18) @(posedge clk_ref);
        for (int k = 0; k < 40; k++) begin @(posedge clk_ref); #100 up = ~up; end
        check("lock_holds_one_poor_window", locked === 1'b1 && lol === 1'b0, "");
        // a slow beat: runs of 16, one change a window (fewer than M/2 = 2): loss
        c0 = cyc;
        for (int k = 0; k < 56; k++) begin @(posedge clk_ref); #100 if (k % 16 == 0) up = ~up; end
        check("loss_of_lock_on_a_beat", locked === 1'b0 && lol === 1'b1 && t_lol > c0,
              $sformatf("lol at edge %0d, beat from %0d", t_lol, c0));
        wr(4'h6, 16'h0002);
        for (int k = 0; k < 80; k++) begin @(posedge clk_ref); #100 up = ~up; end
        check("relock_after_beat", locked === 1'b1 && lol === 1'b0, "");
        // up stuck (moving the integral away from the ends): lock lost within three windows
        up = 1'b1;
        c0 = cyc;
        repeat (50) @(posedge clk_ref);
        check("loss_of_lock", locked === 1'b0 && lol === 1'b1 && t_lol > c0 && t_lol <= c0 + 48,
              $sformatf("lol at edge %0d, stuck from %0d", t_lol, c0));
        rd(4'h6, v);
        check("status_fields", v === {4'd0, 1'b1, 3'd0, 4'd4, dut.sat, 1'b0, 1'b1, 1'b0},
              $sformatf("status %h: gear 1, state 4, lol 1", v));
        // the gear stays at tracking after the loss of lock: the tracking kick, 24 * 90 >> 3
        i0 = dut.u_pi.integ_q;
        @(posedge clk_ref);
        check("gear_one_way", gear() == 1 && dut.kp_f === 8'd24 && dut.word_q == i0 - 270,
              $sformatf("gear %0d word %0d integral before %0d", gear(), dut.word_q, i0));
        for (int k = 0; k < 80; k++) begin @(posedge clk_ref); #100 up = ~up; end
        check("lol_sticky", locked === 1'b1 && lol === 1'b1, "");
        wr(4'h6, 16'h0001);                      // bit 0 does not clear it
        check("lol_kept_by_other_bits", lol === 1'b1, "");
        wr(4'h6, 16'h0002);
        @(posedge clk_ref);
        check("lol_cleared_by_write", lol === 1'b0 && locked === 1'b1, "");
        // ---- restart (CTRL bit 3): the start runs again, the gear back to acquisition ----
        wr(4'h0, 16'h000D);                                      // after +0
        @(posedge clk_ref);                                      // after +1
        check("restart_load_at_1", st() == 1 && en_dco === 1'b0 && div_rstb === 1'b0 &&
              locked === 1'b0, $sformatf("state %0d", st()));
        @(posedge clk_ref);                                      // after +2
        check("restart_release_at_2", st() == 2 && div_rstb === 1'b1 && en_dco === 1'b0 &&
              gear() == 0 && dut.word_q === 14'h0d80 && band === 7'd51, "");
        @(posedge clk_ref);
        check("restart_start_at_3", en_dco === 1'b1 && st() == 3 && lol === 1'b0, "");
        // ---- ovf from the pinned integrator: lock never claimed until a restart ----
        wr(4'h5, 16'h0100);                      // fine preset 1.0
        up = 1'b1;
        t_ovf = -1;
        c0 = cyc;
        wr(4'h0, 16'h000D);
        repeat (40) @(posedge clk_ref);
        // the loop runs from +6; the integral (step 128 * 90 >> 7 = 90) clamps at 0 from the
        // 3rd update (+9) on, the 16th clamp in a row is at edge +24
        // (c0 + 2: the count after the write's edge)
        rd(4'h6, v);
        check("ovf_from_pin", ovf === 1'b1 && t_ovf - (c0 + 2) >= 23 && t_ovf - (c0 + 2) <= 25 &&
              v[2] === 1'b1,
              $sformatf("ovf %0d edges after the write", t_ovf - (c0 + 2)));
        nlock = 0;
        for (int k = 0; k < 120; k++) begin @(posedge clk_ref); #100 up = ~up; nlock += locked; end
        check("ovf_inhibits_lock", nlock == 0 && ovf === 1'b1, $sformatf("%0d cycles locked", nlock));
        wr(4'h5, 16'h0d80);
        wr(4'h0, 16'h000D);
        repeat (2) @(posedge clk_ref);
        check("ovf_cleared_by_restart", ovf === 1'b0, "");
        for (int k = 0; k < 80; k++) begin @(posedge clk_ref); #100 up = ~up; end
        check("lock_after_restart", locked === 1'b1 && ovf === 1'b0, "");
        // ---- search start: the search's first restart at +5 ----
        up = 1'b1;
        wr(4'h0, 16'h0009);                                      // enable, restart, search
        repeat (2) @(posedge clk_ref);                           // after +2
        check("search_load", st() == 2 && band === 7'd64 && ones(fine) == 16 &&
              div_rstb === 1'b1 && en_dco === 1'b0, $sformatf("band %0d", band));
        repeat (3) @(posedge clk_ref);                           // after +5
        check("search_first_restart_at_5", st() == 5 && div_rstb === 1'b0 && en_dco === 1'b1 &&
              band === 7'd64 && ones(fine) == 16, $sformatf("state %0d", st()));
        @(posedge clk_ref);                                      // after +6
        check("search_release_at_6", div_rstb === 1'b1 && st() == 5, "");
        // every decision slow: the search ends at band 0, checked at its fast end: ovf
        c0 = cyc;
        for (int k = 0; k < 400 && st() != 4; k++) @(posedge clk_ref);
        check("search_all_slow_ovf", st() == 4 && band === 7'd0 && ovf === 1'b1 &&
              dut.word_q === 14'h1000 && cyc - c0 == 8 * (1 + 0 + 16),
              $sformatf("state %0d band %0d ovf %b, %0d edges after +6", st(), band, ovf, cyc - c0));
        // ---- open loop: codes held, TUNE and FINEWORD writes set them ----
        wr(4'h5, 16'h0d80);
        wr(4'h0, 16'h000D);
        repeat (8) @(posedge clk_ref);
        wr(4'h0, 16'h0007);                      // open loop (no restart)
        wr(4'h7, 16'h0021);                      // band 33
        wr(4'h8, 16'h0a40);                      // fine word 10.25
        f0 = fine;
        c0 = 0;
        for (int k = 0; k < 20; k++) begin
            @(posedge clk_ref); #100 up = ~up;
            if (fine !== f0 || band !== 7'd33 || dut.word_q !== 14'h0a40 || locked) c0++;
        end
        rd(4'h7, v); rd(4'h8, v2);
        check("open_loop_writes_and_holds", c0 == 0 && ones(f0) == 10 && v === 16'h21 &&
              v2 === 16'h0a40, $sformatf("%0d cycles moved, fine %h", c0, fine));
        // ---- disable: en_dco and div_rstb fall together at the edge that sees it ----
        @(posedge clk_ref); reg_addr = 4'h0; reg_wdata = 16'h0000; reg_we = 1'b1;
        t_dis = $realtime + 2000.0;
        @(posedge clk_ref); reg_we = 1'b0;
        @(posedge clk_ref);
        check("disable", en_dco === 1'b0 && div_rstb === 1'b0 && st() == 0, "");
        check("disable_at_once", t_en_f == t_dis + 4000.0 && t_rstb_f == t_en_f,
              $sformatf("en_dco falls %0.0f ps, div_rstb %0.0f ps after the write",
                        t_en_f - t_dis, t_rstb_f - t_dis));
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule
"""


# ---------------------------------------------------------------------------------------------
# The lock claim and the lock window at their resets (LOCKCLAIM W 16, M 3; LOCKWIN W 64, M 4;
# GAINACQ KP 192, KI 255), through asrota_ctrl: a preset start at band 47 written at edge +0,
# the loop running from +7; claim windows end at +22, +38, +54, +70, +86, ..., lock windows at
# +70, +134, +198, +262, +326, +390.  The decision `up` starts at 0 and changes only at the
# edges listed for each case; one feedback edge a cycle except where a case leaves one out.
#   claim_exact_M   no change in the first claim window, exactly M = 3 in the next two
#                   (+26, +30, +34; +42, +46, +50): the claim at +54 (trk, the gear's first
#                   stage, 96 / 127, from GAINACQ's 192 / 255); then ten changes (+56, +59,
#                   +60, +64, +67, +68, +72, +75, +76, +80): the gear steps at every second
#                   one, +59 (48 / 63), +64 (24 / 31), +68 (12 / 15), +75 (6 / 7), +80 (3 / 4,
#                   GAIN's reset), and the lock flag rises at the edge after that, +81
#   claim_M_minus_1 3, then M - 1 = 2 (+42, +46), then 3 and 3: not at +54, not at +70 (the
#                   window before is not good), the claim at +86 (trk, 96 / 127); no change
#                   after it: the gear stays at its first stage, the flag low
#   lockwin_M_half  toggling every edge to +134 (the claim at +38, the gear's end at +48, the
#                   flag from +49), then M/2 = 2 changes in each of the lock windows ending at
#                   +198 and +262 (held), one in each of those ending at +326 and +390: the
#                   claim and the flag lost, lol, at +390 and not before
#   beat            toggling every edge (every claim window's count good), a feedback edge left
#                   out at +13, +23, +33, ...: a slip every 20 edges (+25, +45, ...), so no two
#                   claim windows in a row are free of one: never locked; the claim window
#                   ending at +38 holds the first slip and a good count: lol at +38
CLAIM_TB = r"""
`timescale 1ps/1ps
module tb_claim;
    logic rst_n;
    logic clk_ref = 1'b0, up = 1'b0, reg_we = 1'b0, fb = 1'b0, fb_gap = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [15:0] reg_wdata = 16'h0;
    wire en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
""" + CHECK_TASK + r"""
    asrota_ctrl dut (.clk_ref, .rst_n, .up, .fb, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .fc_req, .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    always #2000 clk_ref = ~clk_ref;
    // the feedback clock: a pulse after each rising reference edge, none where fb_gap is set
    always @(posedge clk_ref) if (!fb_gap) begin #100 fb = 1'b1; #300 fb = 1'b0; end

    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(posedge clk_ref); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(posedge clk_ref); reg_we = 1'b0; reg_addr = 4'h6;
    endtask

    // edges +1 .. +n after a CTRL write (wr returns just after the rising edge before +1):
    // up flips at each edge j with tg[j], no feedback edge in the cycle of edge j with gap[j]
    // (from +2 on); after each edge its locked, lol, gear and gains are recorded
    logic [511:0] tg, gap;
    logic lk [512];
    logic ll [512];
    logic tk [512];
    logic ov [512];
    logic [7:0] kpr [512];
    logic [7:0] kir [512];
    task automatic drive(input int n);
        #100 up = up ^ tg[1];
        for (int j = 1; j <= n; j++) begin
            @(negedge clk_ref); #50;
            lk[j] = locked; ll[j] = lol; tk[j] = dut.trk; ov[j] = ovf;
            kpr[j] = dut.kp_f; kir[j] = dut.ki_f;
            if (j < n) begin up = up ^ tg[j + 1]; fb_gap = gap[j + 1]; end
        end
        fb_gap = 1'b0;
    endtask
    // the first edge in 1 .. n with the flag set, or -1
    function automatic int first_locked(input int n);
        for (int j = 1; j <= n; j++) if (lk[j]) return j;
        return -1;
    endfunction
    function automatic int first_lol(input int n);
        for (int j = 1; j <= n; j++) if (ll[j]) return j;
        return -1;
    endfunction
    // edges in a .. b where the flag (lk) differs from v
    function automatic int lk_not(input int a, input int b, input logic v);
        int c = 0;
        for (int j = a; j <= b; j++) if (lk[j] !== v) c++;
        return c;
    endfunction
    function automatic int ll_not(input int a, input int b, input logic v);
        int c = 0;
        for (int j = a; j <= b; j++) if (ll[j] !== v) c++;
        return c;
    endfunction
    // edges in a .. b where the gains (kpr, kir) differ from (kp, ki)
    function automatic int g_not(input int a, input int b, input int kp, input int ki);
        int c = 0;
        for (int j = a; j <= b; j++) if (kpr[j] != kp || kir[j] != ki) c++;
        return c;
    endfunction
    function automatic int ov_any(input int n);
        int c = 0;
        for (int j = 1; j <= n; j++) if (ov[j] !== 1'b0) c++;
        return c;
    endfunction

    int f;
    initial begin
        rst_n = 1'b0;
        #500 rst_n = 1'b1;
        // asrota_ctrl's reset synchroniser: the logic leaves reset at the second falling
        // edge after rst_n rises; no write before it
        repeat (2) @(negedge clk_ref);
        wr(4'h4, 16'h002F);                      // band preset 47 (fine preset: reset 16.0)
        // ---- claim from acquisition: exactly M in two claim windows ----
        tg = '0; gap = '0;
        tg[26] = 1; tg[30] = 1; tg[34] = 1; tg[42] = 1; tg[46] = 1; tg[50] = 1;
        tg[56] = 1; tg[59] = 1; tg[60] = 1; tg[64] = 1; tg[67] = 1; tg[68] = 1;
        tg[72] = 1; tg[75] = 1; tg[76] = 1; tg[80] = 1;
        wr(4'h0, 16'h0005);
        drive(100);
        f = first_locked(100);
        check("claim_exact_M", tk[53] === 1'b0 && tk[54] === 1'b1 &&
              g_not(1, 53, 192, 255) == 0 && g_not(54, 58, 96, 127) == 0 &&
              g_not(59, 63, 48, 63) == 0 && g_not(64, 67, 24, 31) == 0 &&
              g_not(68, 74, 12, 15) == 0 && g_not(75, 79, 6, 7) == 0 &&
              g_not(80, 100, 3, 4) == 0 && f == 81 && lk_not(81, 100, 1'b1) == 0 &&
              ll_not(1, 100, 1'b0) == 0 && ov_any(100) == 0,
              $sformatf("trk at 54: %b, gains %0d/%0d then %0d/%0d, %0d/%0d at 80, flag from %0d",
                        tk[54], kpr[53], kir[53], kpr[54], kir[54], kpr[80], kir[80], f));
        // ---- claim from acquisition: M - 1 in the second claim window ----
        tg = '0;
        tg[26] = 1; tg[30] = 1; tg[34] = 1; tg[42] = 1; tg[46] = 1;
        tg[58] = 1; tg[62] = 1; tg[66] = 1; tg[74] = 1; tg[78] = 1; tg[82] = 1;
        wr(4'h0, 16'h000D);                      // restart: the same start from its write
        drive(100);
        f = first_locked(100);
        check("claim_M_minus_1", tk[85] === 1'b0 && tk[86] === 1'b1 &&
              g_not(2, 85, 192, 255) == 0 && g_not(86, 100, 96, 127) == 0 && f == -1 &&
              ll_not(1, 100, 1'b0) == 0 && ov_any(100) == 0,
              $sformatf("trk at 86: %b, gains %0d/%0d then %0d/%0d, flag from %0d", tk[86],
                        kpr[85], kir[85], kpr[86], kir[86], f));
        // ---- the lock window at its threshold: M/2 holds, fewer than M/2 twice loses ----
        tg = '0;
        for (int j = 1; j <= 134; j++) tg[j] = 1;
        tg[148] = 1; tg[178] = 1; tg[208] = 1; tg[238] = 1; tg[278] = 1; tg[338] = 1;
        wr(4'h0, 16'h000D);
        drive(400);
        f = first_locked(400);
        check("lockwin_M_half_holds_fewer_loses", g_not(2, 37, 192, 255) == 0 &&
              kpr[38] == 8'd96 && kir[38] == 8'd127 && f == 49 && lk_not(49, 389, 1'b1) == 0 &&
              ll_not(1, 389, 1'b0) == 0 && lk_not(390, 400, 1'b0) == 0 &&
              ll_not(390, 400, 1'b1) == 0 && ov_any(400) == 0,
              $sformatf("gains %0d/%0d at 38, flag from edge %0d, lol from %0d", kpr[38],
                        kir[38], f, first_lol(400)));
        // ---- a beat: every claim window's count good, a slip every 20 edges ----
        wr(4'h6, 16'h0002);                      // lol cleared
        tg = '0;
        for (int j = 1; j <= 300; j++) tg[j] = 1;
        for (int j = 13; j <= 300; j += 10) gap[j] = 1;
        wr(4'h0, 16'h000D);
        drive(300);
        f = first_lol(300);
        check("beat_never_claimed", first_locked(300) == -1 && f == 38 &&
              ll_not(38, 300, 1'b1) == 0 && ov_any(300) == 0,
              $sformatf("locked at %0d, lol from edge %0d", first_locked(300), f));
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule
"""


# ---------------------------------------------------------------------------------------------
# The retry of a dead start, through asrota_ctrl around a small ideal loop: a DCO of period
# P = T0 + DB band + DF units (ps; units = ones of fine + dsm / 2: the dsm unit is half a
# fine unit), the divide-by-16 whose phase
# error at the detector starts at DT0 when the divider leaves reset and moves by 16 P - T_ref
# a reference cycle (wrapped to +-T_ref/2), and a detector with up = (error > 0).  A start
# whose ring is dead (the first `dead_left` rising edges of en_dco) gives no feedback edge:
# up = 1 every cycle, as the latched ring does.  Cases: a search start dead once, then alive
# (locks after one retry); dead for good with SEARCH.R = 2 (ovf after two retries, three
# starts); a target above the DCO's range with the reset R = 1 (ovf after one retry); a preset
# start dead once (its word pins at 0: one retry, then lock); a preset start dead for good
# (ovf after the retry); a pin at the slow end and one after a lock (ovf, no retry); the park's
# timing; STATUS.retries cleared by a restart.
RETRY_TB = r"""
`timescale 1ps/1ps
module tb_retry;
    logic rst_n;
    logic clk_ref = 1'b0, up = 1'b1, reg_we = 1'b0, fb = 1'b0;
    logic [3:0] reg_addr = 4'h6;
    logic [15:0] reg_wdata = 16'h0;
    wire en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    int cyc = 0;
""" + CHECK_TASK + r"""
    asrota_ctrl dut (.clk_ref, .rst_n, .up, .fb, .en_dco, .div_rstb, .band, .fine, .dsm, .fc,
                     .fc_req, .locked, .lol, .ovf, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    always #2000 clk_ref = ~clk_ref;
    always @(negedge clk_ref) cyc <= cyc + 1;

    function automatic int ones(input logic [31:0] v);
        int n = 0;
        for (int i = 0; i < 32; i++) n += v[i];
        return n;
    endfunction

    // ---- the plant ----
    // a band is 22.5 fine units, the fine range 32: bands overlap; the whole range (57 ps,
    // 914 ps of phase a cycle) keeps a trial's phase from aliasing past a whole period
    real t0 = 250.0 - 47 * 0.45 - 17.5 * 0.02, db = 0.45, df = 0.02, dt = 0.0, p;
    real dt0 = 3.0;
    int  c0 = 0, dead_left = 0, starts = 0, nlocked = 0, t_ovf = -1, t_lock = -1, n_park = 0;
    int  en_low_run = 0, en_low_max = 0, rstb_low_run = 0, rstb_low_park = 0;
    bit  alive = 1'b0, en_pend = 1'b0, rstb_pend = 1'b0;
    always @(posedge en_dco) begin
        starts++;
        if (dead_left > 0) begin alive = 1'b0; dead_left--; end
        else alive = 1'b1;
    end
    // the feedback's rising edges of the coming cycle: one, none where the phase error wraps
    // past +T_ref/2 (the slow DCO lost a period), two where it wraps past -T_ref/2; none while
    // the divider is held or the ring parked or dead
    int nfb = 0;
    always @(posedge clk_ref) begin              // the detector's decision, then fb's edges
        #1 up = (!en_dco || !alive || !div_rstb) ? 1'b1 : (dt > 0.0);
        for (int i = 0; i < nfb; i++) begin #100 fb = 1'b1; #100 fb = 1'b0; end
    end
    always @(negedge clk_ref) begin              // the codes of this edge take effect
        #1;
        p = t0 + db * band + df * (ones(fine) + 0.5 * dsm);
        if (!div_rstb || !en_dco) begin dt = dt0; nfb = 0; end
        else begin
            nfb = alive ? 1 : 0;
            dt = dt + 16.0 * p - 4000.0;
            while (dt > 2000.0) begin dt = dt - 4000.0; if (nfb > 0) nfb--; end
            while (dt <= -2000.0) begin dt = dt + 4000.0; if (alive) nfb++; end
        end
        nlocked += locked;
        if (locked && t_lock < 0) t_lock = cyc;
        if (ovf && t_ovf < 0) t_ovf = cyc;
        if (dut.state == 3'd6) n_park++;
        // the park: the edges en_dco and div_rstb stay low for, counted when they rise again
        // after a PARK
        if (dut.state == 3'd6) begin en_pend = 1'b1; rstb_pend = 1'b1; end
        if (!en_dco) en_low_run++;
        else begin
            if (en_pend && en_low_run > 0) begin en_low_max = en_low_run; en_pend = 1'b0; end
            en_low_run = 0;
        end
        if (!div_rstb) rstb_low_run++;
        else begin
            if (rstb_pend && rstb_low_run > 0) begin
                rstb_low_park = rstb_low_run; rstb_pend = 1'b0;
            end
            rstb_low_run = 0;
        end
    end

    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(posedge clk_ref); #100 reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(posedge clk_ref); #100 reg_we = 1'b0; reg_addr = 4'h6;
    endtask

    // a start: CTRL written at edge +0 (ring dead for the first `dead` starts); the counts
    // from there (lock and ovf from +2 on, where the last start's flags are cleared)
    task automatic start(input logic [15:0] ctrl, input int dead);
        dead_left = dead; starts = 0; n_park = 0; en_low_max = 0; rstb_low_park = 0;
        c0 = cyc;
        wr(4'h0, ctrl);
        repeat (2) @(posedge clk_ref);
        nlocked = 0; t_ovf = -1; t_lock = -1;
    endtask

    // run n edges, stop early once locked for 100 edges
    task automatic run(input int n);
        for (int k = 0; k < n; k++) @(posedge clk_ref);
    endtask

    logic [15:0] v;
    initial begin
        rst_n = 1'b0;
        #500 rst_n = 1'b1;
        // asrota_ctrl's reset synchroniser: the logic leaves reset at the second falling
        // edge after rst_n rises; no write before it
        repeat (2) @(negedge clk_ref);
        // the counts below were written for the tracking gains KP 24, KI 32 and a lock window
        // of 16 with M = 4 (the pin after a lock within 300 edges): set them
        wr(4'h2, 16'h2018);
        wr(4'h3, 16'h0410);
        // ---- search start, the ring dead at the first start: one retry, then lock ----
        start(16'h0001, 1);
        run(1500);
        #1 v = reg_rdata;
        check("search_dead_once_locks", locked === 1'b1 && ovf === 1'b0 && starts == 2 &&
              n_park == 1 && v[9:8] == 2'd1 && v[2] == 1'b0 && t_lock > 0,
              $sformatf("starts %0d parks %0d locked %b at edge %0d ovf %b retries %0d", starts,
                        n_park, locked, t_lock - c0, ovf, v[9:8]));
        check("park_timing", en_low_max == 3 && rstb_low_park == 2,
              $sformatf("en_dco low %0d cycles, div_rstb low %0d cycles", en_low_max,
                        rstb_low_park));
        // ---- the same with SEARCH.R = 0: no retry, ovf at the first search's end ----
        wr(4'hB, 16'h0010);
        start(16'h0009, 1);
        run(600);
        #1 v = reg_rdata;
        check("search_dead_no_retries_ovf", ovf === 1'b1 && nlocked == 0 && starts == 1 &&
              n_park == 0 && v[9:8] == 2'd0, $sformatf("starts %0d ovf %b", starts, ovf));
        // ---- dead for good, SEARCH.R = 2: ovf after two retries (three starts) ----
        wr(4'hB, 16'h2010);
        start(16'h0009, 100);
        run(1200);
        #1 v = reg_rdata;
        check("search_dead_for_good_ovf_after_retries", ovf === 1'b1 && nlocked == 0 &&
              starts == 3 && n_park == 2 && v[9:8] == 2'd2 && t_ovf - c0 > 3 * 137,
              $sformatf("starts %0d parks %0d ovf at edge %0d retries %0d", starts, n_park,
                        t_ovf - c0, v[9:8]));
        // ---- a target above the DCO's range (every code slower), R = 1: ovf after the
        //      retry; a target below it (every code faster): ovf, no retry ----
        wr(4'hB, 16'h1010);
        t0 = 250.5;
        start(16'h0009, 0);
        run(800);
        #1 v = reg_rdata;
        check("target_above_ovf_after_retry", ovf === 1'b1 && nlocked == 0 && starts == 2 &&
              n_park == 1 && v[9:8] == 2'd1, $sformatf("starts %0d ovf %b", starts, ovf));
        t0 = 250.0 - 127 * 0.45 - 40.0 * 0.02;
        start(16'h0009, 0);
        run(600);
        #1 v = reg_rdata;
        check("target_below_ovf_no_retry", ovf === 1'b1 && nlocked == 0 && starts == 1 &&
              n_park == 0 && v[9:8] == 2'd0 && band === 7'd127,
              $sformatf("starts %0d ovf %b band %0d", starts, ovf, band));
        // ---- preset start (band 47, fine 16.0), the ring dead at the first start: the word
        //      pins at 0, one retry, then lock ----
        t0 = 250.0 - 47 * 0.45 - 17.5 * 0.02;
        wr(4'h4, 16'h002F);
        wr(4'h5, 16'h1000);
        start(16'h000D, 1);
        run(1000);
        #1 v = reg_rdata;
        check("preset_dead_once_locks", locked === 1'b1 && ovf === 1'b0 && starts == 2 &&
              n_park == 1 && v[9:8] == 2'd1 && band === 7'd47,
              $sformatf("starts %0d parks %0d locked %b at edge %0d ovf %b", starts, n_park,
                        locked, t_lock - c0, ovf));
        // ---- the ring dies after the lock: the word pins at 0, ovf, no retry ----
        starts = 0; n_park = 0; t_ovf = -1;
        alive = 1'b0;
        run(300);
        check("no_retry_after_lock", ovf === 1'b1 && locked === 1'b0 && lol === 1'b1 &&
              starts == 0 && n_park == 0, $sformatf("starts %0d parks %0d", starts, n_park));
        // ---- a restart clears STATUS.retries ----
        start(16'h000D, 0);
        run(2);
        #1 v = reg_rdata;
        check("restart_clears_retries", v[9:8] == 2'd0 && starts == 1, $sformatf("%h", v));
        // ---- preset start dead for good, R = 1: ovf after the retry, never locked ----
        start(16'h000D, 100);
        run(400);
        #1 v = reg_rdata;
        check("preset_dead_for_good_ovf_after_retry", ovf === 1'b1 && nlocked == 0 &&
              starts == 2 && n_park == 1 && v[9:8] == 2'd1, $sformatf("starts %0d", starts));
        // ---- a preset start pinned at the slow end (32.0) is no retry: ovf at once ----
        t0 = 250.0 - 47 * 0.45 - 60.0 * 0.02;        // needs 60 units in band 47
        start(16'h000D, 0);
        run(400);
        #1 v = reg_rdata;
        check("preset_pin_slow_end_no_retry", ovf === 1'b1 && starts == 1 && n_park == 0 &&
              v[9:8] == 2'd0, $sformatf("starts %0d", starts));
        // ---- a ring that stops while locked, a retry left (R = 1, none used): the slip
        //      drops the lock at once (lol), the empty window restarts it, it locks again ----
        t0 = 250.0 - 47 * 0.45 - 17.5 * 0.02;
        start(16'h000D, 0);
        wr(4'h6, 16'h0002);                      // lol of the earlier cases cleared
        run(600);
        check("stop_while_locked_setup", locked === 1'b1 && lol === 1'b0 && starts == 1,
              $sformatf("locked %b lol %b ovf %b starts %0d state %0d band %0d", locked, lol, ovf, starts, dut.state, band));
        starts = 0; n_park = 0; t_lock = -1;
        c0 = cyc;
        alive = 1'b0;
        run(3);
        nlocked = 0;
        run(997);
        #1 v = reg_rdata;
        check("stop_while_locked_restarted", lol === 1'b1 && n_park == 1 && starts == 1 &&
              v[9:8] == 2'd1 && locked === 1'b1 && ovf === 1'b0 && t_lock > c0,
              $sformatf("lol %b parks %0d starts %0d retries %0d locked %b ovf %b", lol, n_park,
                        starts, v[9:8], locked, ovf));
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule
"""


# ---------------------------------------------------------------------------------------------
# Standby (the sequencer's header, the register map's "Standby") through asrota_ctrl, with its
# internal registers (state, integrator, the modulator's accumulator, the gear, bs_start):
# the timelines of tests/test_logic_twin.py's standby known answers (there on the RTL and the
# twin edge for edge), here read on the RTL alone.  Cycle 0 is the logic's first falling edge
# after the reset synchroniser's two; every value is sampled 1 ps after its edge.
#   A  a preset start at band 47, fine 16.0 (CTRL 0x5 at 2; up toggling every cycle, one
#      feedback edge a cycle): the claim at 40, the gear stepping at every second change of
#      up to GAIN's reset (3, 4) at 50 and its last stage (7) at 52, the lock flag from 51;
#      RATIO 0x10 at 91 and 0x38 at 95 (waiting in the hold, out at 100); CTRL.standby at
#      100: HOLD 101, 102, STANDBY from 103, div_rstb low from 101, en_dco from 103, codes,
#      integrator, gear and the modulator kept; RATIO 0x2B at 110 (in standby); the wake
#      (CTRL 0x5 at 120): RELEASE 121, START 122 and 123, ALIGN 124, RUN from 125, no LOAD,
#      no search, the gear back to its first stage at 121 for the proportional gain alone
#      (lock_detect's pgear set: KP 96, KI = GAIN.KI = 4) and, trk kept, stepping at every
#      second change of up from the first closed-loop edge (126): stage 2 (KP 48) at 127, one
#      more every second edge to stage 6 (KP 3) at 135 and 7 at 137, KI 4 at every stage; the
#      claim at 157 finds the gear at its end: the flag at 157; 0x2B out at 133, fc_req at 134.
#      SCHED.wake_trk written at 160: the second wake (221) keeps the gear (stage 7: 3, 4).
#      A second standby at 200 and its wake at 220 with up = 1 from 221: no lock in
#      WAKE_CLAIMS x 16 = 64 closed-loop edges, the fallback at 290 (LOAD, STATUS.fallback;
#      pgear, set since the first wake, cleared at 291 with the gear), a band search from 294;
#      once it has closed the loop, a standby clears STATUS.fallback.
#   C  standby written before enable (idle), then with it: the preset start runs to RUN (12)
#      and the standby waits for it (HOLD at 13); the wake (RUN from 25) with up = 1 every
#      cycle at the acquisition gains pins the integrator at edge 64: a fallback, not a retry,
#      no ovf; a restart at 100 clears STATUS.fallback and starts from the presets again.
#   D  standby in open-loop mode (CTRL 0x17 at 100): TUNE and FINEWORD writes ignored, FINE
#      loads nothing; a restart at 110 leaves it for LOAD; a standby again at 150 and enable
#      low at 160: idle at 161, the FINE preset loaded at 162.
STANDBY_TB = r"""
`timescale 1ps/1ps
module tb_standby;
""" + CTRL_HARNESS + r"""    localparam int N = 700;
    int cyc = 0, up1_from = 1000, up1_to = 1000, kx, ok, gx, fl;
    bit counting = 1'b0;
    logic [3:0]  st [N];
    logic        en [N], rb [N], lk [N], lo [N], ov [N], tk [N], ds [N], fq [N], sb [N],
                 fk [N], bss [N], pg [N];
    logic [1:0]  tr [N];
    logic [6:0]  bd [N], ac [N];
    logic [31:0] fn [N];
    logic [13:0] wd [N], ig [N];
    logic [2:0]  gs [N];
    logic [5:0]  fcv [N];
    logic [7:0]  kp [N], ki [N];
    logic [15:0] v;
    always @(negedge clk_ref) if (counting) begin
        #1;
        st[cyc] = dut.state; en[cyc] = en_dco; rb[cyc] = div_rstb; lk[cyc] = locked;
        lo[cyc] = lol; ov[cyc] = ovf; tk[cyc] = dut.trk; ds[cyc] = dsm; fq[cyc] = fc_req;
        sb[cyc] = dut.stby; fk[cyc] = dut.fbk; bss[cyc] = dut.bs_start; tr[cyc] = dut.tries;
        bd[cyc] = band; ac[cyc] = dut.u_dsm.acc; fn[cyc] = fine; wd[cyc] = dut.word_q;
        ig[cyc] = dut.u_pi.integ_q; gs[cyc] = dut.gstage; fcv[cyc] = fc; kp[cyc] = dut.kp_f;
        ki[cyc] = dut.ki_f; pg[cyc] = dut.pgear;
        cyc++;
    end
    // the decision before edge k: 1 from up1_from to up1_to, else k's parity
    always @(posedge clk_ref) #100 up = (cyc >= up1_from && cyc < up1_to) ? 1'b1 : cyc[0];
    task automatic restart_logic;
        counting = 1'b0;
        rst_n = 1'b0;
        #500 rst_n = 1'b1;
        // the reset synchroniser's two edges, then cycle 0
        repeat (2) @(negedge clk_ref);
        #10 cyc = 0; counting = 1'b1;
    endtask
    // a write taken at falling edge c (set up in the high phase before it)
    task automatic wr_at(input int c, input logic [3:0] a, input logic [15:0] d);
        do @(posedge clk_ref); while (cyc != c);
        #100 reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge clk_ref); #100 reg_we = 1'b0;
    endtask
    task automatic run_to(input int c);
        while (cyc < c) @(posedge clk_ref);
    endtask
    function automatic bit states(input int from, input int n, input logic [39:0] want);
        // st[from .. from + n - 1] against want's nibbles, the first in the top one used
        for (int i = 0; i < n; i++) if (st[from + i] != want[4 * (n - 1 - i) +: 4]) return 0;
        return 1;
    endfunction
    initial begin
        // ---- A ----
        restart_logic();
        wr_at(0, 4'h4, 16'd47); wr_at(1, 4'h5, 16'h1000); wr_at(2, 4'h0, 16'h0005);
        wr_at(91, 4'h1, 16'h0010); wr_at(95, 4'h1, 16'h0038); wr_at(100, 4'h0, 16'h0015);
        wr_at(110, 4'h1, 16'h002B);
        rd(4'h6, v);                             // in standby, after edge 110
        check("status_in_standby", (v & 16'hFFF7) === 16'h1C90,
              $sformatf("STATUS %h: standby, gear, fc_busy, state 9", v));
        wr_at(120, 4'h0, 16'h0005);
        up1_from = 221; up1_to = 295;
        wr_at(160, 4'hA, 16'h0227);              // SCHED.wake_trk: the next wake keeps the gear
        wr_at(200, 4'h0, 16'h0015); wr_at(220, 4'h0, 16'h0005);
        run_to(300);
        do @(posedge clk_ref); while (!(dut.state == 4'd4 && cyc >= 300));
        kx = cyc;
        #100 reg_addr = 4'h0; reg_wdata = 16'h0015; reg_we = 1'b1;
        @(negedge clk_ref); #100 reg_we = 1'b0;
        run_to(kx + 4);
        check("entry_edges", states(99, 6, 40'h448899) && rb[99] && rb[100] && !rb[101] &&
              !rb[102] && !rb[103] && en[99] && en[100] && en[101] && en[102] && !en[103] &&
              lk[100] && !lk[101], $sformatf("states %0d %0d %0d %0d en_dco %b%b%b",
              st[100], st[101], st[102], st[103], en[101], en[102], en[103]));
        ok = 1;
        for (int k = 101; k < 125; k++) begin
            if (bd[k] != bd[100] || wd[k] != wd[100] || ig[k] != ig[100] || !tk[k]) ok = 0;
            if (k < 121 && (gs[k] != gs[100] || kp[k] != kp[100] || ki[k] != ki[100])) ok = 0;
            // the wake's edge (121) takes the gear back to its first stage, trk kept, for the
            // proportional gain alone (pgear): KP 96, KI at GAIN.KI
            if (k >= 121 && (gs[k] != 3'd1 || kp[k] != 8'd96 || ki[k] != 8'd4 || !pg[k])) ok = 0;
            if (k < 121 && pg[k]) ok = 0;
            if (k < 122 && (fn[k] != fn[101] || ds[k] != ds[101] || ac[k] != ac[101])) ok = 0;
            if (k < 121 && !sb[k]) ok = 0;
        end
        check("codes_kept_in_standby", ok == 1 && kp[100] == 8'd3 && ki[100] == 8'd4 &&
              gs[100] == 3'd7 && sb[121] == 1'b0,
              $sformatf("band %0d word %0d integ %0d acc %0d gstage %0d", bd[100], wd[100],
                        ig[100], ac[101], gs[100]));
        ok = 1;
        for (int k = 100; k < 200; k++) if (st[k] == 1 || st[k] == 5 || st[k] == 6 || bss[k]) ok = 0;
        kx = kx;                                 // (the last standby's write edge, below)
        check("wake_edges", states(120, 7, 40'h9233744) && !rb[120] && rb[121] && rb[123] &&
              !rb[124] && rb[125] && !en[121] && en[122] && ok == 1 && bd[125] == bd[100] &&
              wd[125] == wd[100] && ig[125] == ig[100] && wd[126] != wd[100],
              $sformatf("states %0d %0d %0d %0d %0d", st[121], st[122], st[123], st[124],
                        st[125]));
        // the wake's gear: stage 1 from 121, a step at every second change of up from the
        // first closed-loop edge (126, up changing at every edge): stage 2 at 127, 3 at 129,
        // ... 7 at 137 and held; KP = max(GAIN.KP, GAINACQ.KP >> stage) = max(3, 192 >> gx),
        // KI = GAIN.KI = 4 at every stage (pgear); the flag from the claim at 157 (the gear
        // at its end by then)
        ok = 1;
        for (int k = 121; k < 200; k++) begin
            gx = (k < 127) ? 1 : ((k - 125) / 2 + 1);
            if (gx > 7) gx = 7;
            if (gs[k] != gx[2:0] || ki[k] != 8'd4 || !pg[k]) ok = 0;
            if (kp[k] != (((8'd192 >> gx) > 8'd3) ? (8'd192 >> gx) : 8'd3)) ok = 0;
        end
        fl = -1;
        for (int k = 121; k < 200; k++) if (fl < 0 && lk[k]) fl = k;
        for (int k = 157; k < 200; k++) if (!lk[k]) ok = 0;
        check("wake_lock_and_gear", ok == 1 && fl == 157 && kp[126] == 8'd96 &&
              ki[126] == 8'd4 && kp[127] == 8'd48 && ki[127] == 8'd4 && kp[129] == 8'd24 &&
              ki[129] == 8'd4 && kp[131] == 8'd12 && ki[131] == 8'd4 && kp[133] == 8'd6 &&
              ki[133] == 8'd4 && kp[134] == 8'd6 && kp[135] == 8'd3 && ki[135] == 8'd4,
              $sformatf("flag at %0d, gstage %0d %0d %0d, gains %0d %0d at 127", fl, gs[126],
                        gs[127], gs[137], kp[127], ki[127]));
        // SCHED.wake_trk (written at 160): the second wake (221) keeps the stored gear
        check("wake_trk_keeps_gear", gs[220] == 3'd7 && gs[221] == 3'd7 && kp[221] == 8'd3 &&
              ki[221] == 8'd4 && gs[226] == 3'd7,
              $sformatf("gstage %0d %0d, gains %0d %0d", gs[220], gs[221], kp[221], ki[221]));
        check("wake_fc", fcv[91] == 6'h10 && !fq[91] && fq[92] && fcv[100] == 6'h38 &&
              fq[100] && !fq[101] && fcv[132] == 6'h38 && fcv[133] == 6'h2B && !fq[133] &&
              fq[134], $sformatf("fc %h at 132, %h at 133", fcv[132], fcv[133]));
        ok = 1;
        for (int k = 101; k < 134; k++) if (fq[k]) ok = 0;
        for (int k = 225; k < 290; k++) if (st[k] != 4 || lk[k]) ok = 0;
        for (int k = 0; k < 295; k++) if (lo[k] || ov[k]) ok = 0;
        check("wake_without_lock_falls_back", ok == 1 && states(219, 8, 40'h99233744) &&
              states(289, 6, 40'h412335) && en[289] && !en[290] && rb[289] && !rb[290] &&
              !fk[289] && fk[290] && fk[291] && kp[291] == 8'd192 && bd[291] == 7'd64 &&
              pg[290] && !pg[291] &&
              wd[291] == 14'd4096, $sformatf("state %0d at 290, fallback %b", st[290], fk[290]));
        check("entry_clears_fallback", st[kx] == 4 && fk[kx] && st[kx + 1] == 8 && !fk[kx + 1],
              $sformatf("at %0d: state %0d fallback %b", kx + 1, st[kx + 1], fk[kx + 1]));
        // ---- C ----
        restart_logic();
        up1_from = 0; up1_to = 1000;
        wr_at(0, 4'h0, 16'h0010); wr_at(1, 4'h4, 16'd47); wr_at(2, 4'h5, 16'h1000);
        rd(4'h0, v);
        check("standby_idle", v === 16'h0010 && dut.state == 4'd0, $sformatf("CTRL %h", v));
        wr_at(6, 4'h0, 16'h0015); wr_at(20, 4'h0, 16'h0005); wr_at(100, 4'h0, 16'h000D);
        run_to(130);
        ok = 1;
        for (int k = 0; k < 7; k++) if (st[k] != 0 || sb[k]) ok = 0;
        for (int k = 7; k < 26; k++) if (wd[k] != 14'd4096) ok = 0;
        check("standby_waits_for_run", ok == 1 && states(7, 9, 40'h123374889) && wd[26] != 14'd4096,
              $sformatf("states from 7: %0d %0d %0d %0d %0d %0d %0d", st[7], st[8], st[9],
                        st[10], st[11], st[12], st[13]));
        ok = 1;
        for (int k = 25; k < 64; k++) if (st[k] != 4) ok = 0;
        for (int k = 0; k < 130; k++) if (ov[k] || st[k] == 6) ok = 0;
        for (int k = 0; k < 100; k++) if (tr[k] != 2'd0) ok = 0;
        check("wake_pin_falls_back", ok == 1 && states(20, 6, 40'h923374) && ig[48] == 14'd163 &&
              ig[49] == 14'd0 && states(64, 5, 40'h12335) && bd[65] == 7'd64 &&
              wd[65] == 14'd4096 && !fk[62] && !fk[63] && fk[64] && fk[66],
              $sformatf("integ %0d %0d, state %0d at 64", ig[48], ig[49], st[64]));
        check("restart_clears_fallback", fk[99] && fk[100] && !fk[101] && states(101, 6, 40'h123374),
              $sformatf("fallback %b%b%b", fk[99], fk[100], fk[101]));
        // ---- D ----
        restart_logic();
        up1_from = 1000; up1_to = 1000;
        wr_at(0, 4'h4, 16'd47); wr_at(1, 4'h5, 16'h1000); wr_at(2, 4'h0, 16'h0005);
        wr_at(100, 4'h0, 16'h0017); wr_at(105, 4'h7, 16'd33); wr_at(106, 4'h8, 16'h0A40);
        wr_at(107, 4'h5, 16'h0E00); wr_at(110, 4'h0, 16'h000D); wr_at(150, 4'h0, 16'h0015);
        wr_at(160, 4'h0, 16'h0000);
        run_to(170);
        ok = 1;
        for (int k = 100; k < 111; k++) if (bd[k] != 7'd47 || wd[k] != wd[100]) ok = 0;
        check("open_loop_standby_keeps_codes", ok == 1 && states(100, 4, 40'h4889) &&
              wd[100] != 14'h0A40, $sformatf("band %0d word %h at 110", bd[110], wd[110]));
        check("restart_from_standby", states(110, 7, 40'h9123374) && sb[110] && !sb[111] &&
              wd[112] == 14'h0E00 && bd[112] == 7'd47 && kp[112] == 8'd192,
              $sformatf("state %0d at 111, word %h at 112", st[111], wd[112]));
        check("disable_from_standby", states(150, 4, 40'h4889) && states(160, 3, 40'h900) &&
              !en[161] && !rb[161] && wd[161] == wd[160] && wd[162] == 14'h0E00,
              $sformatf("state %0d at 161, word %h at 162", st[161], wd[162]));
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule
"""


# The reset synchroniser (asrota_ctrl: rst_meta, rst_sync_n): rst_n released between two edges;
# writes presented at the two falling edges after it are lost, the third is taken; rst_n low in
# the middle of a run resets every output at once, with no clock edge.
SYNC_TB = r"""
`timescale 1ps/1ps
module tb_sync;
""" + CTRL_HARNESS + r"""    logic [15:0] v0, v4, v5, v1;
    initial begin
        rst_n = 1'b0;
        #500 rst_n = 1'b1;                       // between the edges at 0 and 4 ns
        wr(4'h4, 16'h0011);                      // falling edge 4 ns: rst_meta rises, lost
        check("sync_meta_first", dut.rst_meta === 1'b1 && dut.rst_sync_n === 1'b0, "");
        wr(4'h5, 16'h0123);                      // 12 ns, the third edge: taken
        // (wr presents a write at every other edge; one at the synchroniser's second edge is
        // presented by hand after the second release below)
        rd(4'h4, v4); rd(4'h5, v5);
        check("sync_first_edge_lost_third_taken", v4 === 16'h0040 && v5 === 16'h0123,
              $sformatf("BAND %h FINE %h", v4, v5));
        // run the loop (preset start), then rst_n low in a clock's high phase: every output
        // and register at its reset value at once, before any edge
        wr(4'h0, 16'h0005);
        repeat (8) @(negedge clk_ref);
        check("sync_running", en_dco === 1'b1 && div_rstb === 1'b1 && dut.state == 4, "");
        @(posedge clk_ref); #500 rst_n = 1'b0; #1;
        rd(4'h0, v0); rd(4'h5, v5);
        check("sync_assert_at_once", en_dco === 1'b0 && div_rstb === 1'b0 && dut.state == 0
              && v0 === 16'h0000 && v5 === 16'h1000 && fine === 32'h0000ffff
              && dut.rst_sync_n === 1'b0, $sformatf("CTRL %h FINE %h", v0, v5));
        // released in the high phase before the falling edge at t: writes at t and t + 4 ns
        // (the synchroniser's two edges) are lost, at t + 8 ns taken
        #100 rst_n = 1'b1;
        reg_addr = 4'h1; reg_wdata = 16'h0038; reg_we = 1'b1;     // t
        @(negedge clk_ref); #100 reg_addr = 4'h4; reg_wdata = 16'h0022;   // t + 4 ns
        @(negedge clk_ref); #100 reg_addr = 4'h5; reg_wdata = 16'h0456;   // t + 8 ns
        @(negedge clk_ref); #100 reg_we = 1'b0;
        rd(4'h1, v1); rd(4'h4, v4); rd(4'h5, v5);
        check("sync_two_edges_lost", v1 === 16'h0005 && v4 === 16'h0040 && v5 === 16'h0456,
              $sformatf("RATIO %h BAND %h FINE %h", v1, v4, v5));
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule
"""


class ToolError(RuntimeError):
    """A tool that is missing or failed."""


def _icarus(name: str, tb: str, top: str, sources: list[Path], work_root: Path = None) -> str:
    """Compile and run one testbench in Icarus under work_root/name (default WORK); its
    stdout.  A missing tool or a failed compile or run raises ToolError."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolError(f"{tool} is not on PATH")
    work = (WORK if work_root is None else work_root) / name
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
    # every testbench ends by its own count of cycles ($finish): no time-out
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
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


BENCHES = {"tb_directed": DIRECTED_TB, "tb_search": SEARCH_TB, "tb_lock": LOCK_TB,
           "tb_claim": CLAIM_TB, "tb_retry": RETRY_TB, "tb_standby": STANDBY_TB}


def directed(top: str) -> tuple[int, int, str]:
    out = _icarus(f"directed_{top}", BENCHES[top], top, RTL)
    return _figure(out, "checks"), _figure(out, "fails"), out


def _fails(out: str) -> str:
    return "\n".join(l for l in out.splitlines() if "FAIL" in l or l.startswith("  "))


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


def test_reset_synchroniser():
    """asrota_ctrl's reset synchroniser: released on the falling edge, two edges after rst_n
    rises (writes at those two are lost, at the third taken), asserted at once."""
    out = _icarus("sync", SYNC_TB, "tb_sync", RTL)
    assert _figure(out, "checks") == 5, out
    assert _figure(out, "fails") == 0, _fails(out)


def test_reset_leaves_no_unknown_output():
    """asrota_ctrl under the reset test: zero unknown or floating output bits (every port and
    reg_rdata at all 16 addresses, from reset's assertion through 64 cycles after its
    release); the stand-in with an unreset flop below shows that the count sees one."""
    assert reset_unknown() == 0


def test_reset_check_catches_an_unreset_flop():
    """The stand-in's one unreset output bit (lol) is unknown at every one of the test's 69
    samples (1 before any edge, 3 in reset, 1 at the release, 64 after it)."""
    assert reset_unknown(broken=True) == 69


def test_pi_filter_and_dsm():
    checks, fails, out = directed("tb_directed")
    assert checks == 21, out
    assert fails == 0, _fails(out)


def test_band_search():
    checks, fails, out = directed("tb_search")
    assert checks == 37, out
    assert fails == 0, _fails(out)


def test_regs_sequencer_lock_gear_ovf():
    checks, fails, out = directed("tb_lock")
    assert checks == 39, out
    assert fails == 0, _fails(out)


def test_lock_claim_and_lock_window_known_answers():
    checks, fails, out = directed("tb_claim")
    assert checks == 4, out
    assert fails == 0, _fails(out)


def test_retry_of_a_dead_start():
    checks, fails, out = directed("tb_retry")
    assert checks == 13, out
    assert fails == 0, _fails(out)


def test_standby_entry_wake_and_fallback():
    """tb_standby's known answers (STANDBY_TB's comment): the entry's edges and the codes,
    integrator, gear and modulator kept; the wake's edges with no load and no search, its
    lock and the stored gear; fc through the standby; a wake without lock falling back after
    WAKE_CLAIMS claim windows and one whose integrator pins; STATUS.fallback cleared by the
    next entry and by a restart; standby written outside RUN waiting; open-loop writes,
    restart and disable in standby."""
    checks, fails, out = directed("tb_standby")
    assert checks == 16, out
    assert fails == 0, _fails(out)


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


def _register_map():
    sys.path.insert(0, str(ROOT))
    from model import register_map
    return register_map


def _doc_fields():
    """docs/register_map.md's register table: {addr: (name, {field: (lsb, width, reset)})}."""
    doc = (ROOT / "docs" / "register_map.md").read_text()
    regs, cur = {}, None
    for line in doc.splitlines():
        m = re.match(r"^\| (0x[0-9A-F])? ?\| (\w+)? ?\| [^|]*\| \[(\d+)(?::(\d+))?\] (\w+)[^|]*\| "
                     r"(0x[0-9A-Fa-f]+|\d+)\b[^|]*\|", line)
        if not m:
            continue
        addr, name, hi, lo, field, reset = m.groups()
        if addr:
            cur = int(addr, 16)
            regs[cur] = (name, {})
        elif cur is None:
            raise AssertionError(f"a field row before any register: {line}")
        hi = int(hi)
        lo = hi if lo is None else int(lo)
        regs[cur][1][field] = (lo, hi - lo + 1, int(reset, 0))
    return regs, doc


def test_register_map_document_is_the_table():
    """Every register and field of model/register_map.py is in docs/register_map.md's table
    with its bits and reset value, the table lists nothing else, and the reset table gives
    each register's reset value."""
    rm = _register_map()
    regs, doc = _doc_fields()
    want = {r.addr: (r.name, {f.name: (f.lsb, f.width, f.reset) for f in r.fields})
            for r in rm.REGISTERS}
    assert regs == want
    table = dict(re.findall(r"^\| (\w+) \| (0x[0-9A-F]{4}) \|$", doc, re.M))
    assert table == {r.name: f"0x{r.reset:04X}" for r in rm.REGISTERS}
    # the ones that the design chose: tracking and acquisition gains of the loop bench
    assert rm.reset_value("GAIN") == 0x0403 and rm.reset_value("GAINACQ") == 0xFFC0
    # the lock detection's: the claim window 16 / 3, the lock window 64 / 4
    assert rm.reset_value("LOCKCLAIM") == 0x0310 and rm.reset_value("LOCKWIN") == 0x0440


def test_register_map_rtl_is_the_table():
    """The RTL after reset reads every address's reset value from the table, and a write of
    ones reads back the table's read-write bits (unused and read-only bits 0, addresses 0xD
    to 0xF 0); rtl/regs.sv's header states the same reset values."""
    rm = _register_map()
    reset = [rm.BY_ADDR[a].reset if a in rm.BY_ADDR else 0 for a in range(16)]
    masks = {r.addr: r.rw_mask for r in rm.REGISTERS if r.addr not in (0x0, 0x6, 0x7, 0x8)}
    masks.update({a: 0 for a in range(13, 16)})
    lines = [f"        want[{a}] = 16'h{v:04X};" for a, v in enumerate(reset)]
    wr = []
    for a, m in masks.items():
        wr.append(f"        wr(4'h{a:X}, 16'hFFFF); rd(4'h{a:X}, v); "
                  f"check(\"rw_{a:X}\", v === 16'h{m:04X}, $sformatf(\"%h\", v)); "
                  f"wr(4'h{a:X}, 16'h{reset[a]:04X});")
    tb = r"""
`timescale 1ps/1ps
module tb_map;
""" + CTRL_HARNESS + r"""    logic [15:0] want [16];
    logic [15:0] v;
    initial begin
        rst_n = 1'b0;
        #500 rst_n = 1'b1;
        // asrota_ctrl's reset synchroniser: the logic leaves reset at the second falling
        // edge after rst_n rises; no write before it
        repeat (2) @(negedge clk_ref);
""" + "\n".join(lines) + r"""
        for (int a = 0; a < 16; a++) begin
            rd(a[3:0], v);
            check($sformatf("reset_%0h", a), v === want[a], $sformatf("%h, table %h", v, want[a]));
        end
""" + "\n".join(wr) + r"""
        $display("checks = %0d", checks);
        $display("fails = %0d", fails);
        $finish;
    end
endmodule
"""
    out = _icarus("register_map", tb, "tb_map", RTL)
    assert _figure(out, "checks") == 16 + len(masks), out
    assert _figure(out, "fails") == 0, _fails(out)
    header = (ROOT / "rtl" / "regs.sv").read_text().split("module regs")[0]
    stated = {n: v for n, v in re.findall(r"^//\s+0x[0-9A-F] (\w+)\s[^\n]*?reset (0x[0-9A-F]{4})",
                                          header, re.M)}
    for r in rm.REGISTERS:
        if r.name in stated:
            assert stated[r.name] == f"0x{r.reset:04X}", r.name
    assert len(stated) >= 6, stated


def test_cosim_smoke():
    """The d_cosim model (make cosim builds it; CI's `make build` does) under ngspice: the
    smoke deck's checks (benches/cosim/smoke.py) all pass."""
    so = ROOT / "build" / "cosim" / "asrota_cosim.so"
    assert so.exists(), "build/cosim/asrota_cosim.so is missing: run make cosim"
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "cosim" / "smoke.py")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "smoke: 22 of 22 checks pass" in proc.stdout, proc.stdout


def main(argv: list[str]) -> int:
    what = argv[1] if len(argv) > 1 else "reset"
    try:
        if what == "reset":
            # the figure is printed whatever it is: sign-off judges it
            print(f"reset_unknown = {reset_unknown()}")
            return 0
        if what == "directed":
            bad = 0
            for top in BENCHES:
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
