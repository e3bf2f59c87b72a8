// sequencer: start-up of Asrota's loop.
//
// After reset it waits in IDLE (en_dco = 0, div_rstb = 0, codes following the presets) for
// CTRL.enable.  Then, one state a falling reference edge:
//   LOAD   : band and fine word loaded from the BAND and FINE presets, DCO parked;
//   RELEASE: div_rstb = 1 while the ring is still parked (en_dco = 0): the feedback divider
//            leaves reset with its clock static, so it is released at a known ring state,
//            not at an arbitrary ring phase; 1 cycle;
//   START  : en_dco = 1 (the ring starts, one falling edge after the release), held 2
//            cycles: the divider counts from the ring's very first edge, so the first
//            feedback edge lands a fixed time after the reference edge, set by the ring's
//            start and the divider's reset state;
//   RUN    : the loop is closed (`run` = 1: pi_filter and lock_detect run), unless
//            CTRL.open_loop holds the codes.
// Falling reference edges counted from the one that writes CTRL.enable (the register map's
// count; this module sees enable one edge later, at +1, and goes to LOAD): presets loaded
// the last time at +2, div_rstb rises at +2, en_dco at +3, RUN at +5, first filter update at
// +6.  Counted from the edge that sees enable: +1, +2, +4 and +5.
// Clearing enable returns to IDLE from any state, with en_dco and div_rstb low at once.
// In open-loop mode a write to the BAND or FINE preset loads the codes (pre_wr), so that a
// bench can step frozen codes.  Band search is later work: the band is the preset's.
// STATUS.state: 0 idle, 1 load, 2 divider released (DCO parked), 3 DCO started, 4 running.
module sequencer (
    input  logic       clk,        // clk_ref: flops on its falling edge
    input  logic       rst_n,      // asynchronous, active low
    input  logic       enable,     // CTRL.enable
    input  logic       open_loop,  // CTRL.open_loop
    input  logic       pre_wr,     // a preset register was written (one cycle after the write)
    input  logic [6:0] band_pre,   // BAND preset
    output logic       en_dco,
    output logic       div_rstb,
    output logic [6:0] band,
    output logic       load,       // to pi_filter: load the FINE preset
    output logic       run,        // loop closed
    output logic [2:0] state_o     // for STATUS readback
);
    typedef enum logic [2:0] {
        S_IDLE = 3'd0, S_LOAD = 3'd1, S_RELEASE = 3'd2, S_START = 3'd3, S_RUN = 3'd4
    } state_t;

    localparam logic [6:0] BAND_RST = 7'd64;   // the BAND preset's default

    state_t state;
    logic   cnt;    // two cycles in START

    assign load    = (state == S_IDLE) || (state == S_LOAD) || (open_loop && pre_wr);
    assign run     = (state == S_RUN) && !open_loop;
    assign state_o = state;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_IDLE;
            cnt      <= 1'b0;
            en_dco   <= 1'b0;
            div_rstb <= 1'b0;
            band     <= BAND_RST;
        end else begin
            if (load) band <= band_pre;
            if (!enable) begin
                state    <= S_IDLE;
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
                        if (cnt) state <= S_RUN;
                    end
                    S_RUN: state <= S_RUN;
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
