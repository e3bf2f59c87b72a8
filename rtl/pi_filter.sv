// pi_filter: proportional-integral loop filter of Asrota's bang-bang loop.
//
// What it does: on every falling reference edge where `run` is high (the loop is closed) it
// takes the detector's decision `up` and updates
//     word     <= integral + kick * e
//     integral <= integral + istep * e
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
// Gains (the gear and the band scheduling are chosen in asrota_ctrl and arrive as kp, ki and f):
//     kick  = (kp * f) >> 3     word LSBs (1/256 fine unit) of the proportional kick
//     istep = (ki * f) >> 7     word LSBs of the integral step
// with f = band + B0 (gain scheduling) or f = 2^7 = 128 (scheduling off, where kp is in 1/16
// fine unit and ki in 1/256 fine unit).  Scheduling: the DCO's fine step in frequency at the
// lock point falls as 1/(B0 + band) (the fine unit is a fixed capacitance and the ring's total
// load grows with the band code), so scaling the gains by (band + B0) / 2^7 holds the kick's
// frequency step, and so the limit cycle, over the corners (docs/loop_gains.md).
//
// load: word and integral are set to `preset` (clamped to 32.0); it wins over run.
// sat:  1 when the last update clamped the word or the integral (cleared by load).
// pin:  the integral clamps at 0 or 32.0 at this update and did on the PIN - 1 = 15 updates
//       before it (the fine word saturates at an end of the band; band_search corrects the
//       band or raises ovf); pin_top: it clamps at 32.0.  Independent of `load`.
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
    input  logic [7:0]  kp,         // proportional gain (GAIN.KP or GAINACQ.KP)
    input  logic [7:0]  ki,         // integral gain (GAIN.KI or GAINACQ.KI)
    input  logic [8:0]  f,          // scheduling factor: band + B0, or 128
    output logic [13:0] word_d,     // next word (combinational)
    output logic [13:0] word_q,     // current word (register)
    output logic        sat,        // last update saturated
    output logic        pin,        // this update is the PIN-th clamp of the integral in a row
    output logic        pin_top     // ... at 32.0
);
    localparam logic [13:0] WORD_MAX = 14'd8192;       // 32.0 fine units
    localparam logic [13:0] WORD_RST = 14'd4096;       // 16.0, the FINE preset's default

    logic [13:0] integ_q, integ_d;
    logic        sat_d;

    localparam logic [3:0]  PIN_LAST = 4'd15;     // PIN - 1

    // Scheduled gains: products up to 255 * 382 = 97410 (17 bits)
    logic [16:0] kp_f, ki_f;
    logic [13:0] kick;                              // up to 12176
    logic [9:0]  istep;                             // up to 761
    assign kp_f  = kp * f;
    assign ki_f  = ki * f;
    assign kick  = kp_f[16:3];
    assign istep = ki_f[16:7];
    logic unused_frac;                              // the fractions the shifts drop
    assign unused_frac = ^{kp_f[2:0], ki_f[6:0]};

    // Signed arithmetic in 16 bits: integral 0..8192, kick up to 12176.
    // The decision `up` is the latest input (it comes from the detector in the reference's
    // high phase, and the flops take it at the falling edge): both updates, for up = 1 and for
    // up = 0, are computed from the registers alone and `up` only selects between them, so the
    // adders and clamps stay off the path from `up` (it set the worst setup path at the slow
    // library, through the sums and the delta-sigma to the fine thermometer).
    logic signed [15:0] integ_s, kick_s, istep_s, p_sum_u, p_sum_n, i_sum_u, i_sum_n;
    logic               p_lo_u, p_hi_u, i_lo_u, i_hi_u, p_lo_n, p_hi_n, i_lo_n, i_hi_n;
    logic               p_lo, p_hi, i_lo, i_hi;
    logic [13:0]        preset_c, p_word, i_word, p_word_u, p_word_n, i_word_u, i_word_n;
    logic [3:0]         pin_cnt, pin_d;

    assign integ_s = $signed({2'b00, integ_q});
    assign kick_s  = $signed({2'b0, kick});
    assign istep_s = $signed({6'b0, istep});
    // e = -1 for up = 1 (unload units: faster), +1 for up = 0 (load units: slower)
    assign p_sum_u = integ_s - kick_s;
    assign p_sum_n = integ_s + kick_s;
    assign i_sum_u = integ_s - istep_s;
    assign i_sum_n = integ_s + istep_s;
    assign p_lo_u  = p_sum_u < 0;
    assign p_hi_u  = p_sum_u > $signed({2'b00, WORD_MAX});
    assign p_lo_n  = p_sum_n < 0;
    assign p_hi_n  = p_sum_n > $signed({2'b00, WORD_MAX});
    assign i_lo_u  = i_sum_u < 0;
    assign i_hi_u  = i_sum_u > $signed({2'b00, WORD_MAX});
    assign i_lo_n  = i_sum_n < 0;
    assign i_hi_n  = i_sum_n > $signed({2'b00, WORD_MAX});
    assign p_word_u = p_lo_u ? 14'd0 : (p_hi_u ? WORD_MAX : p_sum_u[13:0]);
    assign p_word_n = p_lo_n ? 14'd0 : (p_hi_n ? WORD_MAX : p_sum_n[13:0]);
    assign i_word_u = i_lo_u ? 14'd0 : (i_hi_u ? WORD_MAX : i_sum_u[13:0]);
    assign i_word_n = i_lo_n ? 14'd0 : (i_hi_n ? WORD_MAX : i_sum_n[13:0]);
    // the decision selects
    assign p_lo    = up ? p_lo_u : p_lo_n;
    assign p_hi    = up ? p_hi_u : p_hi_n;
    assign i_lo    = up ? i_lo_u : i_lo_n;
    assign i_hi    = up ? i_hi_u : i_hi_n;
    assign p_word  = up ? p_word_u : p_word_n;
    assign i_word  = up ? i_word_u : i_word_n;
    assign preset_c = (preset > WORD_MAX) ? WORD_MAX : preset;

    assign pin     = run && (i_lo | i_hi) && (pin_cnt == PIN_LAST);
    assign pin_top = i_hi;

    always_comb begin
        word_d  = word_q;
        integ_d = integ_q;
        sat_d   = sat;
        pin_d   = pin_cnt;
        if (load) begin
            word_d  = preset_c;
            integ_d = preset_c;
            sat_d   = 1'b0;
            pin_d   = 4'd0;
        end else if (run) begin
            word_d  = p_word;
            integ_d = i_word;
            sat_d   = p_lo | p_hi | i_lo | i_hi;
            if (i_lo | i_hi) begin
                pin_d = (pin_cnt == PIN_LAST) ? PIN_LAST : pin_cnt + 4'd1;
            end else begin
                pin_d = 4'd0;
            end
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_q  <= WORD_RST;
            integ_q <= WORD_RST;
            sat     <= 1'b0;
            pin_cnt <= 4'd0;
        end else begin
            word_q  <= word_d;
            integ_q <= integ_d;
            sat     <= sat_d;
            pin_cnt <= pin_d;
        end
    end
endmodule
