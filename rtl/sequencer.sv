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
// STATUS.state: 0 idle, 1 load, 2 divider released (DCO parked), 3 DCO started, 4 running,
// 5 band search, 6 parked for a retry, 7 divider restarted for a preset start (ALIGN).
module sequencer (
    input  logic       clk,        // clk_ref: flops on its falling edge
    input  logic       rst_n,      // asynchronous, active low
    input  logic       enable,     // CTRL.enable
    input  logic       restart,    // CTRL.restart, one edge after its write
    input  logic       preset,     // CTRL.preset: start from the presets, no search
    input  logic       open_loop,  // CTRL.open_loop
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
    input  logic       ovf,        // band_search: this start already ended in ovf
    input  logic [1:0] rmax,       // SEARCH.R: retries a start may use
    input  logic       fb_dead,    // lock_detect: no feedback edge over a lock window (RUN)
    output logic       en_dco,
    output logic       div_rstb,
    output logic       rstb_d,     // div_rstb after this edge (its next value): regs' fc hold
    output logic [6:0] band,
    output logic       bs_start,   // to band_search: begin at this edge
    output logic       abort,      // to band_search: not searching
    output logic       loading,    // IDLE or LOAD: codes from the presets, gear and ovf cleared
    output logic       run,        // loop closed
    output logic       retry,      // this edge parks the ring and starts again
    output logic [1:0] tries_o,    // retries used by this start (STATUS readback)
    output logic [2:0] state_o     // for STATUS readback
);
    typedef enum logic [2:0] {
        S_IDLE = 3'd0, S_LOAD = 3'd1, S_RELEASE = 3'd2, S_START = 3'd3, S_RUN = 3'd4,
        S_SEARCH = 3'd5, S_PARK = 3'd6, S_ALIGN = 3'd7
    } state_t;

    localparam logic [6:0] BAND_RST = 7'd64;   // the BAND preset's default
    localparam logic [6:0] BAND_FIRST = 7'd64; // the search's first trial

    state_t state;
    logic   cnt;    // two cycles in START
    logic   srch;   // this start is a band search (set when the search begins, cleared in LOAD)
    logic [1:0] tries;

    assign loading  = (state == S_IDLE) || (state == S_LOAD);
    assign abort    = !enable || restart || loading || (state == S_PARK);
    // a dead start: the search's signature, or a preset start pinned at the fast end before
    // any lock and any ovf; a retry while retries are left
    assign retry    = (bs_dead || fb_dead || (pin && !pin_top && !trk && !srch && !ovf)) &&
                      (tries < rmax);
    assign tries_o  = tries;
    assign bs_start = (state == S_START) && cnt && !preset && !abort;
    assign run      = (state == S_RUN) && !open_loop && enable && !restart;
    assign state_o  = state;

    // div_rstb's next value, the one place it is decided: low at once on a disable, a restart
    // or a retry; high at the release edges (LOAD, ALIGN, a search trial's release); low at a
    // trial's or the band correction's restart and at the end of START
    always_comb begin
        rstb_d = div_rstb;
        if (!enable || restart || retry) rstb_d = 1'b0;
        else begin
            case (state)
                S_IDLE, S_PARK: ;
                S_LOAD:   rstb_d = 1'b1;
                S_RELEASE: ;
                S_START:  if (cnt) rstb_d = 1'b0;
                S_ALIGN:  rstb_d = 1'b1;
                S_SEARCH: begin
                    if (bs_rel) rstb_d = 1'b1;
                    if (bs_rst) rstb_d = 1'b0;
                end
                S_RUN:    if (bs_corr) rstb_d = 1'b0;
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
        end else begin
            div_rstb <= rstb_d;
            if (wr_band)                              band <= wdata_band;
            else if (state == S_IDLE || (state == S_LOAD && preset)) band <= band_pre;
            else if (state == S_LOAD)                 band <= BAND_FIRST;
            else if (bs_set)                          band <= bs_band;
            if (!enable) begin
                state    <= S_IDLE;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
            end else if (restart) begin
                state    <= S_LOAD;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
                tries    <= 2'd0;
            end else if (retry) begin
                // park the ring and the divider, then the start again from LOAD
                state    <= S_PARK;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
                tries    <= tries + 2'd1;
            end else begin
                case (state)
                    S_IDLE: begin
                        state <= S_LOAD;
                        tries <= 2'd0;
                    end
                    S_PARK: state <= S_LOAD;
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
                            if (preset) state <= S_ALIGN;
                            else begin
                                // the search's first trial: divider reset, ring running
                                state    <= S_SEARCH;
                                srch     <= 1'b1;
                            end
                        end
                    end
                    S_ALIGN: begin
                        // the preset start's restart: released with the ring running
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
