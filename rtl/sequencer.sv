// sequencer: start-up of Asrota's loop.
//
// After reset it waits in IDLE (en_dco = 0, div_rstb = 0, codes following the presets) for
// CTRL.enable.  Then, one state a falling reference edge:
//   LOAD  : band and fine word loaded from the BAND and FINE presets, DCO still off;
//   START : en_dco = 1 (the ring starts), held 2 cycles;
//   RELEASE: div_rstb = 1 (the feedback divider starts, released on a clock edge), 2 cycles;
//   RUN   : the loop is closed (`run` = 1: pi_filter and lock_detect run), unless
//           CTRL.open_loop holds the codes.
// Edges after the one that sees enable: LOAD at +0, en_dco rises at +1, div_rstb at +3, RUN
// at +5, first filter update at +6.  Clearing enable returns to IDLE from any state.
// In open-loop mode a write to the BAND or FINE preset loads the codes (pre_wr), so that a
// bench can step frozen codes.  Band search is later work: the band is the preset's.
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
        S_IDLE = 3'd0, S_LOAD = 3'd1, S_START = 3'd2, S_RELEASE = 3'd3, S_RUN = 3'd4
    } state_t;

    localparam logic [6:0] BAND_RST = 7'd64;   // the BAND preset's default

    state_t state;
    logic   cnt;    // two cycles in START and RELEASE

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
                        state  <= S_START;
                        en_dco <= 1'b1;
                        cnt    <= 1'b0;
                    end
                    S_START: begin
                        cnt <= ~cnt;
                        if (cnt) begin
                            state    <= S_RELEASE;
                            div_rstb <= 1'b1;
                        end
                    end
                    S_RELEASE: begin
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
