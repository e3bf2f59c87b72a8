// lock_detect: lock and loss of lock from the detector's transitions (the cited
// dissertation, Section 4.2.1.3: a locked bang-bang loop keeps changing the sign of its
// phase error, so the number of `up` transitions in a time frame tells lock).
//
// While `run` is high, a window of W reference cycles (W = 1..255; W = 0 gives 256) counts
// the changes of `up` (0 to 1 and 1 to 0, saturating at 255).  At the end of each window it is
// good when count >= M and poor when 2 count < M:
//   * two good windows in a row set `locked`;
//   * two poor windows in a row clear `locked`, and if it was set, set `lol` (loss of lock).
//     `lol` is sticky: only clr_lol (a register write) clears it.
// Between M/2 and M `locked` holds, and so does one poor window between others (hysteresis in
// count and in time: a locked loop's limit cycle, or the slower loop right after the gear
// shift, can give one sparse window).  A frequency error beyond the loop's reach gives a beat
// at the detector, runs of equal decisions as long as T_ref / (2 |period error x 16|) cycles
// and more: poor windows when the runs are longer than about W / (M/2), i.e. a period error
// under about 3 % with the defaults; a faster beat looks like lock to any transition count
// (docs/logic.md).  When `run` is low, the window restarts and `locked` is 0; `lol` keeps its
// value.  While `inhibit` (ovf: the target lies beyond the DCO's range) is high, lock is never
// claimed: `locked` is 0, the window restarts, and a lock that was set is lost (`lol` set).
//
// Gear (the cited dissertation, Section 4.1.5.1, gear shifting loop filter): `trk` rises with
// the first `locked` and stays high, whatever `locked` does after, until `clr_gear` (the
// sequencer loading a new start): acquisition gains until the first lock, tracking gains after,
// one way only.  Between the two the gains step down a window at a time (`gstage`, below).
// gstage: 1 from the start; at every window's end after the first lock (trk high, not
// inhibited) it counts up to 7, and asrota_ctrl runs the filter at max(tracking gain,
// acquisition gain >> gstage): the gains halve at each window end until the tracking gains
// take over.  A single switch from the acquisition gains to eight times smaller tracking gains
// left the integral up to a fine unit off the lock word (the acquisition limit cycle is
// asymmetric), which the small tracking step took tens of cycles to pull back, with runs of
// one decision long enough to lose the flag (model runs of 2026-12-19,
// docs/failures/loop-gear-shift-bias.md); halving the gains a window at a time halves that
// offset at each stage while each stage's integral step still pulls it in.
module lock_detect (
    input  logic       clk,        // clk_ref: flops on its falling edge
    input  logic       rst_n,      // asynchronous, active low
    input  logic       run,        // loop closed
    input  logic       up,         // detector decision
    input  logic [7:0] win,        // W, window length in reference cycles
    input  logic [7:0] m_thr,      // M, transitions a window needs for lock
    input  logic       clr_lol,    // clear the sticky loss-of-lock flag
    input  logic       inhibit,    // ovf: never claim lock
    input  logic       clr_gear,   // a new start: back to the acquisition gear
    output logic       locked,
    output logic       lol,
    output logic       trk,        // tracking gear (one way)
    output logic [2:0] gstage      // gain stage after the first lock: 1 .. 7
);
    logic       up_q;
    logic [7:0] win_cnt, trans_cnt, cnt_now;
    logic       good_q, poor_q;
    logic       trans, last;

    assign trans   = up ^ up_q;
    assign cnt_now = (trans && trans_cnt != 8'hff) ? trans_cnt + 8'd1 : trans_cnt;
    assign last    = (win_cnt == win - 8'd1);
    // poor window: fewer than M/2 changes
    logic poor;
    assign poor    = {1'b0, cnt_now, 1'b0} < {1'b0, 1'b0, m_thr};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_q      <= 1'b0;
            win_cnt   <= 8'd0;
            trans_cnt <= 8'd0;
            good_q    <= 1'b0;
            poor_q    <= 1'b0;
            locked    <= 1'b0;
            lol       <= 1'b0;
            trk       <= 1'b0;
            gstage    <= 3'd1;
        end else begin
            up_q <= up;
            if (clr_lol) lol <= 1'b0;
            if (clr_gear) trk <= 1'b0;
            if (clr_gear) gstage <= 3'd1;
            else if (run && !inhibit && last && trk && gstage != 3'd7) gstage <= gstage + 3'd1;
            if (!run) begin
                win_cnt   <= 8'd0;
                trans_cnt <= 8'd0;
                good_q    <= 1'b0;
                poor_q    <= 1'b0;
                locked    <= 1'b0;
            end else if (inhibit) begin
                win_cnt   <= 8'd0;
                trans_cnt <= 8'd0;
                good_q    <= 1'b0;
                poor_q    <= 1'b0;
                locked    <= 1'b0;
                if (locked) lol <= 1'b1;
            end else if (last) begin
                win_cnt   <= 8'd0;
                trans_cnt <= 8'd0;
                good_q <= (cnt_now >= m_thr);
                poor_q <= poor;
                if (cnt_now >= m_thr && good_q) begin
                    locked <= 1'b1;
                    trk    <= 1'b1;
                end
                if (poor && poor_q) begin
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
