// sequencer: start-up of Asrota's loop.
//
// After reset it waits in IDLE (en_dco = 0, div_rstb = 0, codes following the BAND and FINE
// presets) for CTRL.enable.  Then, one state a falling reference edge:
//   LOAD   : the codes loaded (preset start: the BAND and FINE presets; band search: band 64,
//            fine word 16.0), DCO parked (en_dco = 0, div_rstb = 0); the gear returns to
//            acquisition and ovf is cleared;
//   RELEASE: div_rstb = 1 while the ring is still parked (en_dco = 0): the feedback divider
//            leaves reset with its clock static, so it is released at a known ring state,
//            not at an arbitrary ring phase; 1 cycle;
//   START  : en_dco = 1 (the ring starts, one falling edge after the release), held 2
//            cycles;
//   ALIGN  : (CTRL.preset) the divider restarted with the ring running, as the search's
//            trials restart it: div_rstb low at the edge that ends START, high at the next,
//            which goes to RUN.  Released at a falling reference edge with the ring
//            running, the first feedback edge lands a fixed time after it, set by the ring's
//            phase at the release, the DCO period and the divider's delay, as after every
//            search trial, and no longer by the ring's start transient
//            (docs/failures/phdiv-parked-reset.md);
//   SEARCH : (unless CTRL.preset) band_search sets band and fine word for each trial and
//            restarts the divider (div_rstb low one edge, high the next; the ring keeps
//            running); its last restart, at the band found, goes on to RUN; a band
//            correction (band_search, before the first lock) comes back here for one
//            restart;
//   RUN    : the loop is closed (`run` = 1: pi_filter and lock_detect run), unless
//            CTRL.open_loop holds the codes; `run` falls at once at the edge that sees
//            enable low or a restart, so `locked` falls with en_dco.
// Falling reference edges counted from the one that writes CTRL.enable (the register map's
// count; this module sees enable one edge later, at +1, and goes to LOAD): presets loaded
// the last time at +2, div_rstb rises at +2, en_dco at +3; at +5 div_rstb falls (the preset
// start's ALIGN restart, or the search's first restart); a preset start releases it at +6
// and runs from there (RUN at +6), its first filter update at +7.
// Counted from the edge that sees enable: +1, +2, +4 and +5.
// Clearing enable returns to IDLE from any state, with en_dco and div_rstb low at once.
// CTRL.restart (seen one edge after its write, like enable) goes to LOAD from any state:
// the ring is parked and the start runs again.
// Retry of a dead start: a ring latched in its common-mode state never starts while en_dco
// is high (docs/failures/dco-ring-latched-start.md); the divider then gives no feedback edge
// and the detector says "late" every cycle.  A search start then ends with every trial slow
// and the check at band 0's fast end still slow (band_search's `dead`); a preset start's
// integrator runs to the fast end (word 0) and pins there (`pin` with `pin_top` low, before
// the first lock, the start not a search (`srch` low), ovf not yet set: a start that has
// ended in ovf, at the slow end say, is not retried).  Either, while fewer than SEARCH.R
// retries were used (`tries`), is a retry (`retry`, combinational: band_search sets no ovf
// at that edge):
//   PARK   : en_dco = 0, div_rstb = 0 from the retry's edge, one cycle; then LOAD, RELEASE
//            and START as above, the codes loaded again.  The ring is parked for three
//            reference cycles (en_dco low at the retry's edge, rising three edges later) and
//            the divider held in reset for two, more than the 1 ns park that the design-time
//            study found to restart the ring at every corner and band.
// A ring that stops while the loop runs (after a lock too) shows as no feedback edge on a whole
// lock window (lock_detect's `fb_dead`; a lock is lost, lol set, within a few edges of the
// stop): the same retry while retries are left.
// When the retries are spent the start ends as without them (ovf; lock never claimed).
// `tries` (STATUS.retries) is cleared by a new start (enable seen in IDLE, CTRL.restart) and
// counts the retries of this one; a target above the DCO's range gives the same signature
// and so costs SEARCH.R extra starts before its ovf.  SEARCH.R = 0: no retry, the start of
// the logic before the retry, edge for edge.
// Open-loop mode: the filter, lock detection and the search hold; a TUNE write sets the band
// (wr_band) and a FINEWORD write the fine word (pi_filter), at the write's edge.
// Standby (CTRL.standby, seen one edge after its write, as enable; the register map's
// "Standby"): a standby that keeps the codes and restarts at the stored lock point.
//   entry  : at an edge in RUN that sees standby = 1 (closed or open loop; written in another
//            state it waits until RUN): state -> HOLD, div_rstb -> 0 at that edge, en_dco
//            stays 1; `run` is low at every RUN edge that sees standby (so no filter update,
//            no pin, no fb_dead and no band correction can meet the entry: it is always
//            taken; a disable or a restart at that edge wins, as everywhere);
//   HOLD   : 2 edges, the divider held in reset with the ring running (8 ns: the phase
//            divider takes its reset in clk_fab's low phase, at most 3.25 ns at ratio 24, so
//            clk_fab stops low with no short phase); the edge that leaves it: state ->
//            STANDBY, en_dco -> 0.  The entry completes even if standby is cleared meanwhile;
//   STANDBY: ring parked, divider held, codes kept, until an edge that sees standby = 0.
//   In HOLD and STANDBY (`stby`): no code load, run 0, band_search idle (`abort`: its
//   correction allowance is cleared, so a wake never corrects the band), the band, fine
//   word, integrator, gear (trk, gstage), ovf and fc kept; dsm holds (`stby` is its hold);
//   open-loop TUNE and FINEWORD writes are ignored (regs), so the stored point is kept.
//   wake   : at an edge in STANDBY that sees standby = 0: state -> RELEASE (div_rstb -> 1,
//            ring parked), `wk` -> 1, tries -> 0; then START (en_dco 1, 2 edges), ALIGN, RUN:
//            the preset start's path with no LOAD and no band search (START goes to ALIGN
//            when the start is a preset one or wk), the loop closed from the stored codes;
//            at the wake's edge (`wake`) lock_detect's gear goes back to its first stage
//            (gstage 1, trk kept: max(GAIN, GAINACQ >> 1), halving at every second change
//            of the decision to the tracking gains, the lock flag at the gear's end), unless
//            SCHED.wake_trk keeps the stored gear (the tracking gains at once): the
//            restart's phase error, the ring's restart phase against the reference, is 23 to
//            105 ps in the model (2026-12-22), which the tracking gains alone took 464 to
//            1808 ns to claim (docs/failures/wake-at-tracking-gains.md).  The watch below
//            ends at the claim; the flag follows at the gear's end.  Counted from the edge that sees standby = 0 (+0):
//            RELEASE after +0, START after +1 and +2, ALIGN after +3 (div_rstb low), RUN
//            after +4 (div_rstb high), the first filter update at +5.
//   watch  : while wk, at an edge where the loop runs (`run`: RUN, closed loop) and `claimed`
//            is low, a fallback (`fall`) when lock_detect sets lol at this edge (`lol_set`:
//            the set event, so a lol left high from before the standby does not count), ovf
//            is high, the filter's `pin` (integrator pinned at either end), or WAKE_CLAIMS x
//            LOCKCLAIM.W edges of the closed loop have passed without `claimed` (`wcnt`: the
//            fallback at the next edge, WAKE_CLAIMS x W + 1, so the last claim window's own
//            claim counts).  wk clears at an edge that sees `claimed`, at a fallback and at any
//            new start, a disable or a restart; wcnt restarts whenever the loop does not run
//            (open-loop mode, a retry's park), as the claim windows do.  In open-loop mode
//            the watch waits (nothing can lock there) and runs once the loop is closed.
//   fallback: as CTRL.restart (state -> LOAD, en_dco 0, div_rstb 0, tries 0) with a band
//            search whatever CTRL.preset says (`fsrch`, cleared by the next new start, a
//            disable or a restart; `pre` = preset && !fsrch is the start's kind everywhere:
//            the band and fine word loaded, START's way on); STATUS.fallback (`fbk`) -> 1,
//            cleared by a new start (enable seen in IDLE, CTRL.restart) and at the next
//            standby entry.  A disable or a restart at that edge wins, then a retry; the
//            fallback wins over the standby entry (a run edge seeing standby has no watch).
//            band_search sees the fallback as a retry (no ovf at that edge: a pin that falls
//            back sets no ovf, which the LOAD would clear one edge later).
//   retry while wk: only a ring that stopped (fb_dead; the pin at word 0 while wk is the
//            watch's fallback, not a dead preset start): PARK as above, then RELEASE instead
//            of LOAD (a wake again at the codes the loop holds, wk kept, no load): en_dco low
//            for 2 cycles and div_rstb for 1, more than the study's 1 ns park.
// STATUS.state: 0 idle, 1 load, 2 divider released (DCO parked), 3 DCO started, 4 running,
// 5 band search, 6 parked for a retry, 7 divider restarted for a preset start (ALIGN),
// 8 standby: divider held in reset, ring running (HOLD), 9 standby: ring parked, divider
// held, codes kept (STANDBY).
module sequencer (
    input  logic       clk,        // clk_ref: flops on its falling edge
    input  logic       rst_n,      // asynchronous, active low
    input  logic       enable,     // CTRL.enable
    input  logic       restart,    // CTRL.restart, one edge after its write
    input  logic       preset,     // CTRL.preset: start from the presets, no search
    input  logic       open_loop,  // CTRL.open_loop
    input  logic       standby,    // CTRL.standby: 1 asks for standby, 0 wakes
    input  logic [6:0] band_pre,   // BAND preset
    input  logic       wr_band,    // TUNE written in open-loop mode
    input  logic [6:0] wdata_band, // its data
    input  logic       bs_set,     // band_search sets the band at this edge
    input  logic [6:0] bs_band,
    input  logic       bs_rst,     // band_search pulls div_rstb low at this edge
    input  logic       bs_rel,     // band_search releases div_rstb at this edge
    input  logic       bs_done,    // band_search's last release: close the loop
    input  logic       bs_corr,    // band_search's band correction: restart the divider
    input  logic       bs_dead,    // band_search: every trial slow, band 0's fast end slow
    input  logic       pin,        // pi_filter: the integrator pinned at an end ...
    input  logic       pin_top,    // ... at its slow end (32.0); low: at the fast end (0)
    input  logic       trk,        // lock_detect: locked once since the start
    input  logic       claimed,    // lock_detect: the claim (the windows' lock)
    input  logic       lol_set,    // lock_detect: lol is set at this edge
    input  logic       ovf,        // band_search: this start already ended in ovf
    input  logic [1:0] rmax,       // SEARCH.R: retries a start may use
    input  logic [7:0] cwin,       // LOCKCLAIM.W: claim window (0 = 256), the wake's watch
    input  logic       fb_dead,    // lock_detect: no feedback edge over a lock window (RUN)
    output logic       en_dco,
    output logic       div_rstb,
    output logic       rstb_d,     // div_rstb after this edge (its next value): regs' fc hold
    output logic [6:0] band,
    output logic       bs_start,   // to band_search: begin at this edge
    output logic       abort,      // to band_search: not searching
    output logic       loading,    // IDLE or LOAD: codes from the presets, gear and ovf cleared
    output logic       pre,        // this start is a preset one (CTRL.preset, no fallback)
    output logic       run,        // loop closed
    output logic       retry,      // this edge parks the ring and starts again
    output logic       fall,       // this edge falls back from a wake to a band search
    output logic       wake,       // this edge wakes from standby (STANDBY, standby seen 0)
    output logic       stby,       // HOLD or STANDBY (STATUS.standby, dsm's hold)
    output logic       fbk,        // STATUS.fallback: the last wake fell back
    output logic [1:0] tries_o,    // retries used by this start (STATUS readback)
    output logic [3:0] state_o     // for STATUS readback
);
    typedef enum logic [3:0] {
        S_IDLE = 4'd0, S_LOAD = 4'd1, S_RELEASE = 4'd2, S_START = 4'd3, S_RUN = 4'd4,
        S_SEARCH = 4'd5, S_PARK = 4'd6, S_ALIGN = 4'd7, S_HOLD = 4'd8, S_STANDBY = 4'd9
    } state_t;

    localparam logic [6:0] BAND_RST = 7'd64;   // the BAND preset's default
    localparam logic [6:0] BAND_FIRST = 7'd64; // the search's first trial
    localparam logic [2:0] WAKE_CLAIMS = 3'd4; // claim windows a wake has to claim lock in

    state_t state;
    logic   cnt;    // two cycles in START, two in HOLD
    logic   srch;   // this start is a band search (set when the search begins, cleared in LOAD)
    logic [1:0] tries;
    logic   wk;     // a wake at the stored codes, watched until its lock
    logic   fsrch;  // a fallback's start: a band search whatever CTRL.preset says
    logic [10:0] wcnt;      // closed-loop edges since the wake's loop closed (saturating)
    logic [10:0] wlimit;    // WAKE_CLAIMS x LOCKCLAIM.W (0 = 256)
    logic   watch;

    assign pre      = preset && !fsrch;
    assign stby     = (state == S_HOLD) || (state == S_STANDBY);
    assign loading  = (state == S_IDLE) || (state == S_LOAD);
    assign abort    = !enable || restart || loading || (state == S_PARK) || stby;
    // a dead start: the search's signature, or a preset start pinned at the fast end before
    // any lock and any ovf (not while wk: that pin is the watch's fallback); a ring that
    // stopped; a retry while retries are left
    assign retry    = (bs_dead || fb_dead ||
                       (pin && !pin_top && !trk && !srch && !ovf && !wk)) && (tries < rmax);
    assign tries_o  = tries;
    assign bs_start = (state == S_START) && cnt && !pre && !wk && !abort;
    assign run      = (state == S_RUN) && !open_loop && enable && !restart && !standby;
    assign state_o  = state;
    assign wlimit   = {2'b00, (cwin == 8'd0) ? 9'd256 : {1'b0, cwin}} * {8'd0, WAKE_CLAIMS};
    assign watch    = wk && run && !claimed;
    assign wake     = (state == S_STANDBY) && !standby && enable && !restart;
    assign fall     = watch && (lol_set || ovf || pin || (wcnt >= wlimit));

    // div_rstb's next value, the one place it is decided: low at once on a disable, a restart,
    // a retry or a fallback; high at the release edges (LOAD, ALIGN, a search trial's
    // release, a wake, a retry's park while wk); low at a trial's or the band correction's
    // restart, at the end of START and at the standby entry
    always_comb begin
        rstb_d = div_rstb;
        if (!enable || restart || retry || fall) rstb_d = 1'b0;
        else begin
            case (state)
                S_IDLE:   ;
                S_PARK:   if (wk) rstb_d = 1'b1;
                S_LOAD:   rstb_d = 1'b1;
                S_RELEASE: ;
                S_START:  if (cnt) rstb_d = 1'b0;
                S_ALIGN:  rstb_d = 1'b1;
                S_SEARCH: begin
                    if (bs_rel) rstb_d = 1'b1;
                    if (bs_rst) rstb_d = 1'b0;
                end
                S_RUN:    if (bs_corr || standby) rstb_d = 1'b0;
                S_HOLD:   ;
                S_STANDBY: if (!standby) rstb_d = 1'b1;
                default:  rstb_d = 1'b0;
            endcase
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_IDLE;
            cnt      <= 1'b0;
            en_dco   <= 1'b0;
            div_rstb <= 1'b0;
            band     <= BAND_RST;
            srch     <= 1'b0;
            tries    <= 2'd0;
            wk       <= 1'b0;
            fsrch    <= 1'b0;
            fbk      <= 1'b0;
            wcnt     <= 11'd0;
        end else begin
            div_rstb <= rstb_d;
            if (wr_band)                              band <= wdata_band;
            else if (state == S_IDLE || (state == S_LOAD && pre)) band <= band_pre;
            else if (state == S_LOAD)                 band <= BAND_FIRST;
            else if (bs_set)                          band <= bs_band;
            // the wake's watch: closed-loop edges since the loop closed
            if (!(run && wk))                         wcnt <= 11'd0;
            else if (wcnt != 11'h7ff)                 wcnt <= wcnt + 11'd1;
            if (claimed)                              wk <= 1'b0;
            if (!enable) begin
                state    <= S_IDLE;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
                wk       <= 1'b0;
                fsrch    <= 1'b0;
            end else if (restart) begin
                state    <= S_LOAD;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
                tries    <= 2'd0;
                wk       <= 1'b0;
                fsrch    <= 1'b0;
                fbk      <= 1'b0;
            end else if (retry) begin
                // park the ring and the divider, then the start again from LOAD (or, while
                // wk, the wake again from RELEASE)
                state    <= S_PARK;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
                tries    <= tries + 2'd1;
            end else if (fall) begin
                // the wake's stored point does not hold: a band search from LOAD
                state    <= S_LOAD;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
                tries    <= 2'd0;
                wk       <= 1'b0;
                fsrch    <= 1'b1;
                fbk      <= 1'b1;
            end else begin
                case (state)
                    S_IDLE: begin
                        state <= S_LOAD;
                        tries <= 2'd0;
                        fbk   <= 1'b0;
                    end
                    S_PARK: begin
                        // while wk the wake again (RELEASE, no load), else the start again
                        if (wk) state <= S_RELEASE;
                        else    state <= S_LOAD;
                    end
                    S_LOAD: begin
                        srch     <= 1'b0;
                        // release the divider while the ring is parked
                        state    <= S_RELEASE;
                    end
                    S_RELEASE: begin
                        // start the ring one edge after the release
                        state  <= S_START;
                        en_dco <= 1'b1;
                        cnt    <= 1'b0;
                    end
                    S_START: begin
                        cnt <= ~cnt;
                        if (cnt) begin
                            if (pre || wk) state <= S_ALIGN;
                            else begin
                                // the search's first trial: divider reset, ring running
                                state    <= S_SEARCH;
                                srch     <= 1'b1;
                            end
                        end
                    end
                    S_ALIGN: begin
                        // the preset start's (and the wake's) restart: released with the
                        // ring running
                        state    <= S_RUN;
                    end
                    S_SEARCH: begin
                        if (bs_done) state <= S_RUN;
                    end
                    S_RUN: begin
                        // the band correction: divider reset at the new band, released at
                        // the next edge, where band_search closes the loop again
                        if (bs_corr) begin
                            state    <= S_SEARCH;
                        end else if (standby) begin
                            // standby: the divider into reset, the ring still running
                            state    <= S_HOLD;
                            cnt      <= 1'b0;
                            fbk      <= 1'b0;
                        end
                    end
                    S_HOLD: begin
                        cnt <= ~cnt;
                        if (cnt) begin
                            // the ring parks two edges after the divider's reset
                            state  <= S_STANDBY;
                            en_dco <= 1'b0;
                        end
                    end
                    S_STANDBY: begin
                        if (!standby) begin
                            // the wake: divider released with the ring parked, no LOAD
                            state <= S_RELEASE;
                            wk    <= 1'b1;
                            tries <= 2'd0;
                        end
                    end
                    default: begin
                        state    <= S_IDLE;
                        en_dco   <= 1'b0;
                    end
                endcase
            end
        end
    end
endmodule
