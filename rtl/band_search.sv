// band_search: coarse band search of Asrota's loop, with the detector as frequency comparator.
//
// A binary search over band[6:0] (successive approximation, the cited dissertation, Sections
// 4.2.2 and 4.3.2).  For each trial band the fine word is at its middle (16.0 units); the
// feedback divider is restarted aligned to the reference: div_rstb low at one falling
// reference edge (the ring keeps running) and high at the next, so the divider's first
// feedback edge comes about 8 DCO periods later, near the next rising reference edge, and the
// detector's phase then moves by the period error every reference cycle (Eq. 4.28:
// dt(n) = t_offset + n (N T_DCO - T_ref)).
//
// Comparison (one trial): after S settle decisions (SEARCH.S) the decisions are taken as runs
// of equal value.  The phase starts near zero, offset by up to a DCO period (the ring's phase
// at the release), so there may be a short first run of the offset's sign; then a long run of
// the true sign; once the phase passes half a reference period it wraps and the runs alternate
// with equal lengths.  A majority over a fixed window fails once the phase wraps, so the
// comparison takes the first run (value v1, length l1) and the second (l2):
//     slow = (l2 > 2 l1) ? !v1 : v1          (one run only: slow = v1)
// (up = 1, slow: the DCO must speed up, i.e. a lower band).  It ends at the second transition
// or after W decisions (SEARCH.W, 0 is taken as 1), whichever is first: a large error ends
// within a few cycles.
//
// Steps (STATUS.state stays "searching"):
//   0..6  trial band t = res | 2^(6-i); fast (slow = 0) keeps the bit: res = t
//   7     half-band check: band res at the slow end of its fine range (word 32.0), or, when
//         every trial was slow (res = 0), band 0 at the fast end (word 0).  Slow end still
//         fast: band res+1 with the fine word at 8.0 (res = 127: ovf); else band res, word
//         24.0.  Fast end still slow: ovf (band 0, word 16.0); else band 0, word 8.0.
//   8     the divider's aligned restart at the found band and fine word; `done` at its
//         release, where the sequencer closes the loop.
// A trial's edges: the edge that sets its band and word also pulls div_rstb low (`rst`), the
// next releases it (`rel`), then one edge a decision (the first is the detector's decision at
// the rising edge after the release).
//
// Band correction after a search, before the first lock (the comparison cannot resolve a few
// fine units against the restart's offset, so a target close to a band's end may land in the
// neighbour band): when the closed loop's integrator pins at an end of the fine range (`pin`,
// pi_filter: clamped on PIN = 16 updates in a row), the band steps by one toward it (`corr`:
// pinned at the slow end, 32.0 -> band + 1 with the word at 8.0; at the fast end, 0 ->
// band - 1 with the word at 24.0), with the aligned restart of step 8.  A second correction
// may only go back the other way (cused, cdir): the integrator can also clamp for a while
// when the loop slews from a start far off, which sends the first correction the wrong way.
//
// ovf (sticky, cleared when the sequencer loads a new start): set by the check above when the
// target lies beyond band 0 or band 127, and by a pin that is not corrected (a third pin, a
// second one the same way, one at band 127 or 0, after the first lock, or after a preset
// start): the fine word saturates at an end of the band found.  `hold` (open-loop mode)
// freezes the search.
//
// Retry of a dead start (the sequencer's): `dead` marks the edge where the check at the fast
// end of band 0 is still slow after every trial was slow, the signature of a ring that never
// started (its divider gives no feedback edge, so the detector says "late" every cycle;
// docs/failures/dco-ring-latched-start.md) as well as of a target above the DCO's range.
// When the sequencer takes a retry at that edge (`retry`: retries left), or at the edge of a
// preset start's pin at the fast end, ovf is not set: the start runs again from a parked ring,
// and ovf rises only when the retries are spent.
module band_search (
    input  logic        clk,        // clk_ref: flops on its falling edge
    input  logic        rst_n,      // asynchronous, active low
    input  logic        start,      // begin a search (step 0)
    input  logic        abort,      // sequencer not searching: back to idle
    input  logic        clr_ovf,    // the sequencer loads a new start
    input  logic        hold,       // open-loop mode: freeze
    input  logic        up,         // detector decision: 1 = DCO slow
    input  logic [7:0]  sw,         // SEARCH.W, decisions a comparison looks at most
    input  logic [3:0]  ss,         // SEARCH.S, settle decisions skipped after the release
    input  logic        pin,        // pi_filter: fine word saturated in the band
    input  logic        pin_top,    // ... at its slow end (32.0)
    input  logic [6:0]  band,       // the band in use
    input  logic        trk,        // lock_detect: locked once (tracking gear)
    input  logic        retry,      // the sequencer parks the ring and starts again: no ovf
    output logic        set,        // this edge sets band and word to band_o, word_o
    output logic        corr,       // this edge starts the band correction
    output logic [6:0]  band_o,
    output logic [13:0] word_o,
    output logic        rst,        // this edge pulls div_rstb low
    output logic        rel,        // this edge releases div_rstb
    output logic        done,       // this edge releases the divider for the closed loop
    output logic        dead,       // every trial slow and band 0's fast end still slow
    output logic        ovf
);
    localparam logic [13:0] WORD_MAX = 14'd8192, WORD_MID = 14'd4096,
                            WORD_Q1 = 14'd2048, WORD_Q3 = 14'd6144;
    localparam logic [6:0]  BAND_FIRST = 7'd64;
    localparam logic [3:0]  N_STEP = 4'd9;

    logic       act, rph, low, v1, prev, cok, cused, cdir;
    logic [3:0] step;
    logic [6:0] res;
    logic [8:0] cnt;
    logic [7:0] l1, l2;
    logic [1:0] runs;

    // ---- this decision ----
    logic [8:0] s9, wlast;
    logic       counting, first_dec, in_settle, last, slow, fast, adv;
    logic       v1_n, prev_n;
    logic [7:0] l1_n, l2_n;
    logic [1:0] runs_n;
    assign s9       = {5'd0, ss};
    assign wlast    = s9 + ((sw == 8'd0) ? 9'd1 : {1'b0, sw}) - 9'd1;
    assign counting = act && !rph;
    assign in_settle = cnt < s9;
    assign first_dec = cnt == s9;

    always_comb begin
        v1_n = v1; l1_n = l1; l2_n = l2; runs_n = runs; prev_n = prev;
        if (in_settle) begin
            l1_n = 8'd0; l2_n = 8'd0; runs_n = 2'd0;
        end else if (first_dec) begin
            v1_n = up; l1_n = 8'd1; l2_n = 8'd0; runs_n = 2'd0; prev_n = up;
        end else begin
            prev_n = up;
            if (up != prev) begin
                runs_n = (runs == 2'd2) ? 2'd2 : runs + 2'd1;
                if (runs == 2'd0) l2_n = 8'd1;
            end else if (runs == 2'd0) begin
                l1_n = (l1 == 8'hff) ? l1 : l1 + 8'd1;
            end else begin
                l2_n = (l2 == 8'hff) ? l2 : l2 + 8'd1;
            end
        end
    end

    assign last = counting && !in_settle && (runs_n == 2'd2 || cnt == wlast);
    assign slow = (runs_n == 2'd0) ? v1_n : (({1'b0, l2_n} > {l1_n, 1'b0}) ? !v1_n : v1_n);
    assign fast = !slow;

    // ---- the next trial ----
    logic [6:0]  t, res_n, nband;
    logic [13:0] nword;
    logic        low_n, ovf_set;
    logic [2:0]  bitn;
    assign bitn = 3'd6 - step[2:0];
    assign t    = res | (7'd1 << bitn);

    always_comb begin
        res_n = res; low_n = low; ovf_set = 1'b0; nband = res; nword = WORD_MID;
        if (step <= 4'd6) begin
            res_n = fast ? t : res;
            if (step < 4'd6) begin
                nband = res_n | (7'd1 << (bitn - 3'd1));
                nword = WORD_MID;
            end else begin
                low_n = (res_n == 7'd0);
                nband = res_n;
                nword = (res_n == 7'd0) ? 14'd0 : WORD_MAX;
            end
        end else if (low) begin                 // checked at the fast end of band 0
            nband = 7'd0;
            if (slow) begin ovf_set = 1'b1; nword = WORD_MID; end
            else nword = WORD_Q1;
        end else if (fast) begin                // checked at the slow end of band res
            if (res == 7'd127) begin ovf_set = 1'b1; nband = 7'd127; nword = WORD_MID; end
            else begin nband = res + 7'd1; nword = WORD_Q1; end
        end else begin
            nband = res; nword = WORD_Q3;
        end
    end

    assign adv    = act && !hold && !abort;
    assign rel    = adv && rph;
    assign rst    = adv && !rph && last;
    assign done   = rel && (step == N_STEP - 4'd1);
    assign dead   = rst && (step == N_STEP - 4'd2) && low && slow;
    // the correction: allowed after a search (cok), before the first lock, not off either end;
    // a second one only back the other way
    assign corr   = pin && cok && !trk && (!cused || (pin_top != cdir)) &&
                    (pin_top ? (band != 7'd127) : (band != 7'd0));
    assign set    = start || rst || corr;
    always_comb begin
        if (start)        begin band_o = BAND_FIRST; word_o = WORD_MID; end
        else if (corr)    begin
            band_o = pin_top ? band + 7'd1 : band - 7'd1;
            word_o = pin_top ? WORD_Q1 : WORD_Q3;
        end
        else              begin band_o = nband; word_o = nword; end
    end

    // ---- clocking: every flop below takes clk_bs, clk inverted (clk_n: its rising edge is
    // clk's falling edge) and gated by bs_en (clk_gate, rtl/regs.sv).  bs_en is the condition
    // under which a flop of the search can change at this edge, so that with the clock gated
    // off every flop would have kept its value anyway (tests/test_clock_gating.py): a start,
    // a correction, a search step (adv), a pin (ovf, cok), or an abort while a flop is away
    // from its idle value (all 0) or ovf is to be cleared (clr_ovf).  So the search's clock
    // stops while the loop runs closed (locked), and while it idles with nothing to clear.
    logic clk_n, clk_bs, bs_en, bs_busy;
    assign bs_busy = act || rph || (step != 4'd0) || (res != 7'd0) || low || (cnt != 9'd0) ||
                     v1 || (l1 != 8'd0) || (l2 != 8'd0) || (runs != 2'd0) || prev || cok ||
                     cused || cdir;
    assign bs_en   = start || corr || adv || pin || (abort && (bs_busy || (clr_ovf && ovf)));
    assign clk_n   = ~clk;
    clk_gate u_cg_bs (.clk(clk_n), .en(bs_en), .gclk(clk_bs));

    always_ff @(posedge clk_bs or negedge rst_n) begin
        if (!rst_n) begin
            act <= 1'b0; rph <= 1'b0; step <= 4'd0; res <= 7'd0; low <= 1'b0;
            cnt <= 9'd0; v1 <= 1'b0; l1 <= 8'd0; l2 <= 8'd0; runs <= 2'd0; prev <= 1'b0;
            ovf <= 1'b0; cok <= 1'b0; cused <= 1'b0; cdir <= 1'b0;
        end else begin
            if (abort) begin
                act <= 1'b0; rph <= 1'b0; step <= 4'd0; res <= 7'd0; low <= 1'b0;
                cnt <= 9'd0; v1 <= 1'b0; l1 <= 8'd0; l2 <= 8'd0; runs <= 2'd0; prev <= 1'b0;
                cok <= 1'b0; cused <= 1'b0; cdir <= 1'b0;
                if (clr_ovf) ovf <= 1'b0;
            end else if (start) begin
                act <= 1'b1; rph <= 1'b1; step <= 4'd0; res <= 7'd0; low <= 1'b0;
                cnt <= 9'd0; v1 <= 1'b0; l1 <= 8'd0; l2 <= 8'd0; runs <= 2'd0; prev <= 1'b0;
                cok <= 1'b0; cused <= 1'b0; cdir <= 1'b0;
            end else if (corr) begin
                act <= 1'b1; rph <= 1'b1; step <= N_STEP - 4'd1;
                cnt <= 9'd0; v1 <= 1'b0; l1 <= 8'd0; l2 <= 8'd0; runs <= 2'd0; prev <= 1'b0;
                if (cused) cok <= 1'b0;
                else begin
                    cused <= 1'b1;
                    cdir  <= pin_top;
                end
            end else if (adv) begin
                if (rph) begin
                    rph <= 1'b0;
                    cnt <= 9'd0; v1 <= 1'b0; l1 <= 8'd0; l2 <= 8'd0; runs <= 2'd0; prev <= 1'b0;
                    if (step == N_STEP - 4'd1) act <= 1'b0;
                end else if (last) begin
                    rph  <= 1'b1;
                    step <= step + 4'd1;
                    res  <= res_n;
                    low  <= low_n;
                    if (ovf_set && !retry) ovf <= 1'b1;
                    // the check decided: corrections are allowed
                    if (step == N_STEP - 4'd2) begin
                        cok   <= !ovf_set;
                        cused <= 1'b0;
                    end
                end else begin
                    cnt  <= cnt + 9'd1;
                    v1   <= v1_n; l1 <= l1_n; l2 <= l2_n; runs <= runs_n; prev <= prev_n;
                end
            end
            if (pin && !corr) begin
                if (!retry) ovf <= 1'b1;
                cok <= 1'b0;
            end
        end
    end
endmodule
