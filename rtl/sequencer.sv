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
//            cycles: the divider counts from the ring's very first edge, so the first
//            feedback edge lands a fixed time after the reference edge, set by the ring's
//            start and the divider's reset state;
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
// the last time at +2, div_rstb rises at +2, en_dco at +3, RUN at +5 (preset start) or the
// search's first restart at +5 (div_rstb low), first filter update at +6 (preset start).
// Counted from the edge that sees enable: +1, +2, +4 and +5.
// Clearing enable returns to IDLE from any state, with en_dco and div_rstb low at once.
// CTRL.restart (seen one edge after its write, like enable) goes to LOAD from any state:
// the ring is parked and the start runs again.
// Open-loop mode: the filter, lock detection and the search hold; a TUNE write sets the band
// (wr_band) and a FINEWORD write the fine word (pi_filter), at the write's edge.
// STATUS.state: 0 idle, 1 load, 2 divider released (DCO parked), 3 DCO started, 4 running,
// 5 band search.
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
    output logic       en_dco,
    output logic       div_rstb,
    output logic [6:0] band,
    output logic       bs_start,   // to band_search: begin at this edge
    output logic       abort,      // to band_search: not searching
    output logic       loading,    // IDLE or LOAD: codes from the presets, gear and ovf cleared
    output logic       run,        // loop closed
    output logic [2:0] state_o     // for STATUS readback
);
    typedef enum logic [2:0] {
        S_IDLE = 3'd0, S_LOAD = 3'd1, S_RELEASE = 3'd2, S_START = 3'd3, S_RUN = 3'd4,
        S_SEARCH = 3'd5
    } state_t;

    localparam logic [6:0] BAND_RST = 7'd64;   // the BAND preset's default
    localparam logic [6:0] BAND_FIRST = 7'd64; // the search's first trial

    state_t state;
    logic   cnt;    // two cycles in START

    assign loading  = (state == S_IDLE) || (state == S_LOAD);
    assign abort    = !enable || restart || loading;
    assign bs_start = (state == S_START) && cnt && !preset && !abort;
    assign run      = (state == S_RUN) && !open_loop && enable && !restart;
    assign state_o  = state;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_IDLE;
            cnt      <= 1'b0;
            en_dco   <= 1'b0;
            div_rstb <= 1'b0;
            band     <= BAND_RST;
        end else begin
            if (wr_band)                              band <= wdata_band;
            else if (state == S_IDLE || (state == S_LOAD && preset)) band <= band_pre;
            else if (state == S_LOAD)                 band <= BAND_FIRST;
            else if (bs_set)                          band <= bs_band;
            if (!enable) begin
                state    <= S_IDLE;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
                div_rstb <= 1'b0;
            end else if (restart) begin
                state    <= S_LOAD;
                cnt      <= 1'b0;
                en_dco   <= 1'b0;
                div_rstb <= 1'b0;
            end else begin
                case (state)
                    S_IDLE: state <= S_LOAD;
                    S_LOAD: begin
                        // release the divider while the ring is parked
                        state    <= S_RELEASE;
                        div_rstb <= 1'b1;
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
                            if (preset) state <= S_RUN;
                            else begin
                                // the search's first trial: divider reset, ring running
                                state    <= S_SEARCH;
                                div_rstb <= 1'b0;
                            end
                        end
                    end
                    S_SEARCH: begin
                        if (bs_rel) div_rstb <= 1'b1;
                        if (bs_rst) div_rstb <= 1'b0;
                        if (bs_done) state <= S_RUN;
                    end
                    S_RUN: begin
                        // the band correction: divider reset at the new band, released at
                        // the next edge, where band_search closes the loop again
                        if (bs_corr) begin
                            state    <= S_SEARCH;
                            div_rstb <= 1'b0;
                        end
                    end
                    default: begin
                        state    <= S_IDLE;
                        en_dco   <= 1'b0;
                        div_rstb <= 1'b0;
                    end
                endcase
            end
        end
    end
endmodule
