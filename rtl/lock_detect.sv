// lock_detect: lock and loss of lock from the detector's transitions (the cited
// dissertation, Section 4.2.1.3: a locked bang-bang loop keeps changing the sign of its
// phase error, so the number of `up` transitions in a time frame tells lock).
//
// While `run` is high, a window of W reference cycles (W = 1..255; W = 0 gives 256) counts
// the changes of `up` (0 to 1 and 1 to 0, saturating at 255).  At the end of each window:
//   * count >= M: a good window; two good windows in a row set `locked`;
//   * count <  M: the run of good windows restarts;
//   * 2 * count < M (fewer than M/2): `locked` is cleared, and if it was set, `lol` (loss of
//     lock) is set.  `lol` is sticky: only clr_lol (a register write) clears it.
// Between M/2 and M transitions `locked` holds (hysteresis).  When `run` is low, the window
// restarts and `locked` is 0; `lol` keeps its value.
module lock_detect (
    input  logic       clk,        // clk_ref: flops on its falling edge
    input  logic       rst_n,      // asynchronous, active low
    input  logic       run,        // loop closed
    input  logic       up,         // detector decision
    input  logic [7:0] win,        // W, window length in reference cycles
    input  logic [7:0] m_thr,      // M, transitions a window needs for lock
    input  logic       clr_lol,    // clear the sticky loss-of-lock flag
    output logic       locked,
    output logic       lol
);
    logic       up_q;
    logic [7:0] win_cnt, trans_cnt, cnt_now;
    logic       good_q;
    logic       trans, last;

    assign trans   = up ^ up_q;
    assign cnt_now = (trans && trans_cnt != 8'hff) ? trans_cnt + 8'd1 : trans_cnt;
    assign last    = (win_cnt == win - 8'd1);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_q      <= 1'b0;
            win_cnt   <= 8'd0;
            trans_cnt <= 8'd0;
            good_q    <= 1'b0;
            locked    <= 1'b0;
            lol       <= 1'b0;
        end else begin
            up_q <= up;
            if (clr_lol) lol <= 1'b0;
            if (!run) begin
                win_cnt   <= 8'd0;
                trans_cnt <= 8'd0;
                good_q    <= 1'b0;
                locked    <= 1'b0;
            end else if (last) begin
                win_cnt   <= 8'd0;
                trans_cnt <= 8'd0;
                if (cnt_now >= m_thr) begin
                    good_q <= 1'b1;
                    if (good_q) locked <= 1'b1;
                end else begin
                    good_q <= 1'b0;
                end
                if ({1'b0, cnt_now, 1'b0} < {1'b0, 1'b0, m_thr}) begin
                    locked <= 1'b0;
                    if (locked) lol <= 1'b1;
                end
            end else begin
                win_cnt   <= win_cnt + 8'd1;
                trans_cnt <= cnt_now;
            end
        end
    end
endmodule
