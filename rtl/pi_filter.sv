// pi_filter: proportional-integral loop filter of Asrota's bang-bang loop.
//
// What it does: on every falling reference edge where `run` is high (the loop is closed) it
// takes the detector's decision `up` and updates
//     word     <= integral + kp * e
//     integral <= integral + ki * e
// (the model of the cited dissertation, Section 4.1.3.1, Eqs. 4.4 and 4.5: the new word is
// the old integral plus the proportional kick).  Both saturate at 0 and 32.0 fine units.
//
// Sign convention (explicit, because the DCO's direction is easy to get wrong):
//   * The fine word counts LOADED fine units: word = units loaded * 256 (8 fraction bits).
//     The thermometer output fine[31:0] (module dsm) has a 1 for every loaded unit, and a
//     loaded (switched-on) capacitor slows the ring.  So a LARGER word is a LOWER DCO
//     frequency (a longer period).
//   * up = 1 means the feedback edge was late at the detector: the DCO must speed up, so
//     the number of loaded units must go DOWN.  Hence e = -1 when up = 1 and e = +1 when
//     up = 0 (with d = +1 for up = 1 as the decision, e = -d).
//
// Units: word and integral are in 1/256 fine unit (14 bits: integer [13:8] 0..32, fraction
// [7:0]).  kp is in 1/16 fine unit (kick = kp * 16 in word LSBs), ki in 1/256 fine unit.
// Defaults (set by regs): kp = 16 (one unit), ki = 16 (1/16 unit).
//
// load: word and integral are set to `preset` (clamped to 32.0); it wins over run.
// sat:  1 when the last update clamped the word or the integral (cleared by load).
// word_d is the value the word register takes at the coming edge, so that module dsm can
// register the thermometer and the dithered bit from it in step with the word (no extra
// cycle of loop latency).
module pi_filter (
    input  logic        clk,        // clk_ref: flops on its falling edge
    input  logic        rst_n,      // asynchronous, active low
    input  logic        load,       // load word and integral from preset
    input  logic [13:0] preset,     // preset word, 1/256 fine unit
    input  logic        run,        // loop closed: update on this edge
    input  logic        up,         // detector decision: 1 = DCO must speed up
    input  logic [7:0]  kp,         // proportional gain, 1/16 fine unit
    input  logic [7:0]  ki,         // integral gain, 1/256 fine unit
    output logic [13:0] word_d,     // next word (combinational)
    output logic [13:0] word_q,     // current word (register)
    output logic        sat         // last update saturated
);
    localparam logic [13:0] WORD_MAX = 14'd8192;       // 32.0 fine units
    localparam logic [13:0] WORD_RST = 14'd4096;       // 16.0, the FINE preset's default

    logic [13:0] integ_q, integ_d;
    logic        sat_d;

    // Signed arithmetic in 16 bits: integral 0..8192, kick up to 255*16 = 4080.
    logic signed [15:0] integ_s, kick_p, kick_i, p_sum, i_sum;
    logic               p_lo, p_hi, i_lo, i_hi;
    logic [13:0]        preset_c, p_word, i_word;

    assign integ_s = $signed({2'b00, integ_q});
    // e = -1 for up = 1 (unload units: faster), +1 for up = 0 (load units: slower)
    assign kick_p  = up ? -$signed({4'b0, kp, 4'b0}) : $signed({4'b0, kp, 4'b0});
    assign kick_i  = up ? -$signed({8'b0, ki})       : $signed({8'b0, ki});
    assign p_sum   = integ_s + kick_p;
    assign i_sum   = integ_s + kick_i;
    assign p_lo    = p_sum < 0;
    assign p_hi    = p_sum > $signed({2'b00, WORD_MAX});
    assign i_lo    = i_sum < 0;
    assign i_hi    = i_sum > $signed({2'b00, WORD_MAX});
    assign preset_c = (preset > WORD_MAX) ? WORD_MAX : preset;
    assign p_word   = p_lo ? 14'd0 : (p_hi ? WORD_MAX : p_sum[13:0]);
    assign i_word   = i_lo ? 14'd0 : (i_hi ? WORD_MAX : i_sum[13:0]);

    always_comb begin
        word_d  = word_q;
        integ_d = integ_q;
        sat_d   = sat;
        if (load) begin
            word_d  = preset_c;
            integ_d = preset_c;
            sat_d   = 1'b0;
        end else if (run) begin
            word_d  = p_word;
            integ_d = i_word;
            sat_d   = p_lo | p_hi | i_lo | i_hi;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_q  <= WORD_RST;
            integ_q <= WORD_RST;
            sat     <= 1'b0;
        end else begin
            word_q  <= word_d;
            integ_q <= integ_d;
            sat     <= sat_d;
        end
    end
endmodule
