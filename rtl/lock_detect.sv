// lock_detect: lock and loss of lock from the detector's transitions (the cited
// dissertation, Section 4.2.1.3: a locked bang-bang loop keeps changing the sign of its
// phase error, so the number of `up` transitions in a time frame tells lock).
//
// While `run` is high, two windows count the changes of `up` (0 to 1 and 1 to 0, saturating
// at 255), each restarting at its own end (a length W of 1..255; W = 0 gives 256):
//   * the claim window (LOCKCLAIM: cwin cycles, cm_thr transitions) claims lock.  At its end
//     it is good when count >= cm_thr and no slip of the frequency check (below) fell in it;
//     two good claim windows in a row set `claimed`.  Once `claimed` is set the claim windows
//     keep running but matter no more (no claim, no beat, their memory cleared) until the
//     claim is lost.
//   * the lock window (LOCKWIN: win cycles, m_thr transitions) loses lock.  At its end it is
//     poor when 2 count < m_thr; two poor windows in a row, the first ending while `claimed`,
//     clear `claimed` and set `lol` (loss of lock).
// The lock flag `locked` is a register: at each edge it takes the claim after the edge and
// `at_track` (asrota_ctrl: the gear at its end, the filter at the tracking gains, before the
// edge).  So it rises one edge after the last gear step, or with the claim where the gear
// reached its end before the claim's edge (a claim after a lost one, or after a wake, trk
// high); at a start's first claim, where trk rises with the claim, one edge after it, with
// GAINACQ no larger than GAIN too.  It falls with the claim.  Raised
// at the claim itself, while the gear still ran the acquisition gains halved once, the flag
// stood for a microsecond while the output's deterministic jitter was 12 to 38 ps p-p
// (docs/failures/lock-flag-at-acquisition-gains.md).
// A claim window or a lock window whose count is good (at least its M) but that holds a slip,
// ending while not `claimed`, is a beat taken for lock: `lol` rises (a band far off
// frequency).  `lol` is sticky: only clr_lol (a register write) clears it.  Between m_thr/2
// and m_thr a claim holds, and so does one poor window between others (hysteresis in count
// and in time: a locked loop's limit cycle at the tracking gains can give one sparse window).
// The claim needs a short window only, so lock is claimed two claim windows after the loop
// settles instead of two lock windows (a window of 16 cycles with 3 transitions claims after
// 32 cycles where the lock window of 64 took 128), while the long lock window keeps a locked
// loop's slow limit cycle at the tracking gains from losing the claim
// (docs/failures/rtl-lock-window-tracking-gains.md).  With cwin = win and cm_thr = m_thr the
// two windows are one.
// A frequency error beyond the loop's reach gives a beat at the detector, runs of equal
// decisions as long as T_ref / (2 |period error x 16|) cycles and more: poor lock windows
// when the runs are longer than about win / (m_thr/2); a faster beat looks like lock to any
// transition count, and the frequency check (below) keeps it from being claimed
// (docs/logic.md).  When `run` is low, both windows restart and `claimed` and `locked` are 0;
// `lol` keeps its value.  While `inhibit` (ovf: the target lies beyond the DCO's range) is
// high, lock is never claimed: `claimed` is 0, both windows restart, and a claim that was set
// is lost (`lol` set).
//
// Gear (the cited dissertation, Section 4.1.5.1, gear shifting loop filter): `trk` rises with
// the first claim and stays high, whatever the claim does after, until `clr_gear` (the
// sequencer loading a new start): acquisition gains until the first claim, tracking gains
// after, one way only.  Between the two the gains step down a stage at a time (`gstage`):
// gstage is 1 from the start, and at every second change of `up` after the first claim (trk
// high, not inhibited; `gpair` holds the first of the two) it counts up to 7; asrota_ctrl
// runs the filter at max(tracking gain, acquisition gain >> gstage), so the gains halve at
// every second change of the decision until the tracking gains take over (five steps from
// GAINACQ's reset to GAIN's).  Two changes of `up` are one period of the stage's limit cycle:
// the phase error has crossed zero both ways at this stage's gains, so the integral has come
// back about the lock word, and the next stage, half the kick, starts from an offset it pulls
// in.  A single switch from the acquisition gains to much smaller tracking gains left the
// integral up to a fine unit off the lock word (the acquisition limit cycle is asymmetric),
// which the small tracking step took tens of cycles to pull back, with runs of one decision
// long enough to lose the flag (docs/failures/loop-gear-shift-bias.md); the stages halve that
// offset one at a time.  Stages a lock window long (64 cycles at the reset) took the gear 1.3
// to 1.5 us past the claim; stepped by the decisions, the gear ends 19 to 56 cycles after it in
// the model's lock runs and preset starts (docs/failures/lock-flag-at-acquisition-gains.md).
// `regear` (the sequencer's wake from standby, unless SCHED.wake_trk): gstage back to 1 with
// trk kept, and `pgear` set until the next new start: a wake runs the gear's stages again from
// the first for the proportional gain alone (max(GAIN.KP, GAINACQ.KP >> gstage), halving at
// every second change of `up`), while the integral keeps GAIN.KI.  The restart leaves a phase
// error of the ring's restart phase against the reference (23 to 105 ps in the model's wake
// runs of 2026-12-22), which the tracking gains alone took 464 to 1808 ns to pull in and claim
// (docs/failures/wake-at-tracking-gains.md); the stored word still holds the frequency, so the
// pull-in needs the proportional kick only.  With the integral gain staged too, the integral
// ran a unit or two off the stored word during the pull-in, and the gear's last stages then
// waited for the decision to turn: the lock flag came 39 to 48 cycles after the wake in the
// logic bench's wake case over 16 seeds (100 to 115) at the typical table (the logic's twin
// around the model, 2026-12-24), against 36 to 44 with the proportional gear alone.
//
// Frequency check (besides the transition counts, which take a beat faster than about
// cm_thr / (2 cwin) of the period for lock and hold a lock through one slower than about
// m_thr / (4 win)): fb_count gives `fb_edges`, the feedback edges of each reference cycle.
// From the third edge of `run` on (the first two see the count from before the divider's
// release), each edge adds fb_edges - 1 to a slip count D: the feedback periods gained on the
// reference.  A loop whose phase error stays within a reference period never slips a whole
// period, so |D| <= 1 (one for an edge that falls either side of a sampling edge); |D| = 2 is
// a slip (`trip`), and D starts again from 0.  A period error e gives a trip within
// 2 / |e| + 2 cycles.  A trip
//   * while `locked`: `locked` falls and `lol` rises at once;
//   * before lock: the claim window it falls in is never good and the good claim window
//     before it no longer counts, so `locked` is never claimed while the check fails; and a
//     claim or lock window that the transition count alone would call good with a trip in
//     it is a beat taken for lock: `lol` rises at its end.
// A beat of runs of L cycles trips every 4 L cycles or so (two slips of a period).  Two good
// claim windows in a row hold 2 cm_thr changes in 2 cwin cycles, so L <= (2 cwin - 1) /
// (2 cm_thr - 1), and no trip, so 4 L > 2 cwin or so: with 16 / 2 runs of 8 to 10 cycles can
// be claimed (and drop the lock with lol at their next trip), with 16 / 3 (L <= 6) none can
// (the register map, LOCKCLAIM.M).
// fb_dead: no feedback edge on win edges in a row (from the third edge of `run`): a ring that
// stopped; the sequencer restarts it while SEARCH.R allows (a pulse on the win-th such edge).
// lol_set: lol is set at this edge (its set event, whether or not it was high already; a
// clr_lol at the same edge loses to it, as in the register): the sequencer's watch of a wake
// from standby falls back on it.
module lock_detect (
    input  logic       clk,        // clk_ref: flops on its falling edge
    input  logic       rst_n,      // asynchronous, active low
    input  logic       run,        // loop closed
    input  logic       up,         // detector decision
    input  logic [7:0] win,        // LOCKWIN.W: lock window (losing lock, the gear, fb_dead)
    input  logic [7:0] m_thr,      // LOCKWIN.M: transitions; 2 count < M is a poor window
    input  logic [7:0] cwin,       // LOCKCLAIM.W: claim window in reference cycles
    input  logic [7:0] cm_thr,     // LOCKCLAIM.M: transitions a claim window needs
    input  logic       clr_lol,    // clear the sticky loss-of-lock flag
    input  logic       inhibit,    // ovf: never claim lock
    input  logic       clr_gear,   // a new start: back to the acquisition gear
    input  logic       regear,     // a wake: the gear's stages again from the first (trk kept)
    input  logic       at_track,   // the filter runs at the tracking gains (the gear's end)
    input  logic [2:0] fb_edges,   // fb_count: feedback edges in one reference cycle
    output logic       claimed,    // the claim: lock as the windows judge it
    output logic       locked,     // the lock flag: claimed, and the gear at its end
    output logic       lol,
    output logic       trk,        // tracking gear (one way)
    output logic [2:0] gstage,     // gain stage after the first claim: 1 .. 7
    output logic       pgear,      // a wake's gear: the stages step the proportional gain only
    output logic       fb_dead,    // no feedback edge on W edges in a row: the ring stopped
    output logic       lol_set     // lol is set at this edge
);
    logic       up_q;
    logic       trans;
    logic       gpair;             // the gear: a change of up seen since its last step
    assign trans = up ^ up_q;

    // lock window (losing lock, the gear's stages)
    logic [7:0] win_cnt, trans_cnt, cnt_now;
    logic       poor_q, last, poor;
    assign cnt_now = (trans && trans_cnt != 8'hff) ? trans_cnt + 8'd1 : trans_cnt;
    assign last    = (win_cnt == win - 8'd1);
    assign poor    = {1'b0, cnt_now, 1'b0} < {1'b0, 1'b0, m_thr};     // fewer than M/2

    // claim window
    logic [7:0] cwin_cnt, ctrans_cnt, ccnt_now;
    logic       good_q, clast;
    assign ccnt_now = (trans && ctrans_cnt != 8'hff) ? ctrans_cnt + 8'd1 : ctrans_cnt;
    assign clast    = (cwin_cnt == cwin - 8'd1);

    // frequency check: slip count D (-1, 0 or 1 between edges), armed from run's third edge
    logic [1:0] age;               // run edges seen, up to 2
    logic signed [1:0] slip_q;     // D
    logic       slipw;             // a trip earlier in this claim window
    logic       slipl;             // a trip earlier in this lock window
    logic [7:0] zcnt;              // edges in a row without a feedback edge, saturating
    logic       armed, trip, zero, slipw_now, good, beat, lbeat;
    logic signed [4:0] slip_d;
    assign armed     = run && !inhibit && (age == 2'd2);
    assign slip_d    = 5'(slip_q) + $signed({2'b00, fb_edges}) - 5'sd1;
    assign trip      = armed && (slip_d >= 5'sd2 || slip_d <= -5'sd2);
    assign zero      = armed && (fb_edges == 3'd0);
    assign fb_dead   = zero && (zcnt == win - 8'd1);
    assign slipw_now = slipw || trip;
    assign good      = (ccnt_now >= cm_thr) && !slipw_now;
    assign beat      = (ccnt_now >= cm_thr) && slipw_now;
    assign lbeat     = (cnt_now >= m_thr) && (slipl || trip);     // the lock window's beat
    // every set of lol, as one expression: the register below sets lol from it alone
    assign lol_set   = run && (inhibit ? claimed :
                               ((last && ((poor && poor_q && claimed) || (lbeat && !claimed))) ||
                                (clast && !claimed && beat) || (trip && claimed)));

    // the claim after this edge (the register below), for the flag
    logic claimed_d;
    always_comb begin
        claimed_d = claimed;
        if (!run || inhibit) begin
            claimed_d = 1'b0;
        end else begin
            if (last && poor && poor_q && claimed) claimed_d = 1'b0;
            if (clast && !claimed && good && good_q) claimed_d = 1'b1;
            if (trip) claimed_d = 1'b0;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_q       <= 1'b0;
            win_cnt    <= 8'd0;
            trans_cnt  <= 8'd0;
            poor_q     <= 1'b0;
            cwin_cnt   <= 8'd0;
            ctrans_cnt <= 8'd0;
            good_q     <= 1'b0;
            claimed    <= 1'b0;
            locked     <= 1'b0;
            lol        <= 1'b0;
            trk        <= 1'b0;
            gstage     <= 3'd1;
            gpair      <= 1'b0;
            pgear      <= 1'b0;
            age        <= 2'd0;
            slip_q     <= 2'sd0;
            slipw      <= 1'b0;
            slipl      <= 1'b0;
            zcnt       <= 8'd0;
        end else begin
            // the frequency check's registers
            if (!run || inhibit) begin
                age    <= 2'd0;
                slip_q <= 2'sd0;
                zcnt   <= 8'd0;
            end else begin
                if (age != 2'd2) age <= age + 2'd1;
                slip_q <= (!armed || trip) ? 2'sd0 : slip_d[1:0];
                if (!zero) zcnt <= 8'd0;
                else if (zcnt != 8'hff) zcnt <= zcnt + 8'd1;
            end
            up_q <= up;
            if (clr_lol) lol <= 1'b0;
            if (lol_set) lol <= 1'b1;          // a set wins over a clear at one edge
            if (clr_gear) trk <= 1'b0;
            if (clr_gear) pgear <= 1'b0;
            else if (regear) pgear <= 1'b1;
            if (clr_gear || regear) begin
                gstage <= 3'd1;
                gpair  <= 1'b0;
            end else if (run && !inhibit && trk && trans) begin
                gpair <= !gpair;
                if (gpair && gstage != 3'd7) gstage <= gstage + 3'd1;
            end
            claimed <= claimed_d;
            locked  <= claimed_d && at_track;
            if (!run || inhibit) begin
                win_cnt    <= 8'd0;
                trans_cnt  <= 8'd0;
                poor_q     <= 1'b0;
                cwin_cnt   <= 8'd0;
                ctrans_cnt <= 8'd0;
                good_q     <= 1'b0;
                slipw      <= 1'b0;
                slipl      <= 1'b0;               // ovf drops a claim: lol (lol_set)
            end else begin
                // the lock window: two poor windows in a row, the first ending while locked
                if (last) begin
                    win_cnt   <= 8'd0;
                    trans_cnt <= 8'd0;
                    slipl     <= 1'b0;
                    poor_q    <= poor && claimed;     // two poor windows drop the claim
                end else begin
                    win_cnt   <= win_cnt + 8'd1;
                    trans_cnt <= cnt_now;
                    slipl     <= slipl || trip;
                end
                // the claim window: two good windows in a row claim lock; ignored while locked
                if (clast) begin
                    cwin_cnt   <= 8'd0;
                    ctrans_cnt <= 8'd0;
                    slipw      <= 1'b0;
                    good_q     <= good && !claimed;
                    if (!claimed && good && good_q) trk <= 1'b1;    // the claim (claimed_d)
                end else begin
                    cwin_cnt   <= cwin_cnt + 8'd1;
                    ctrans_cnt <= ccnt_now;
                    slipw      <= slipw_now;
                    if (trip) good_q <= 1'b0;
                end
                // a slip: never claimed while the check fails; a claim is lost at once, and
                // lol set if it stood (claimed_d, lol_set)
            end
        end
    end
endmodule
