// dsm: fine-word encoder of Asrota's DCO tuning.
//
// The DCO's fine bank has 32 thermometer units and one dithered unit `dsm` of half a fine unit
// (circuits/dco_stage.sp).  So the encoder works on the word in half units, L = 2 x word:
// what it does, on every falling reference edge, from the next fine word word_d (module
// pi_filter, 1/256 fine unit, integer [13:8] 0..32, fraction [7:0]):
//   * first-order delta-sigma modulator of the word in half units (accumulator carry, the
//     cited dissertation, Section 4.1.3.2, Eqs. 4.8 to 4.10): the integer part in half units is
//     word_d[13:7] (0..64), the fraction word_d[6:0] (1/128 of a half unit);
//     acc <= (acc + word_d[6:0]) mod 128, and the carry c adds one half unit:
//     L = word_d[13:7] + c (0..64: at word 32.0 the fraction is 0 and c is 0);
//   * the output L split as thermometer = L >> 1 and dsm = L & 1: fine[i] <= 1 for
//     i < L >> 1 (fine[i] = 1 is a LOADED unit, which slows the ring; see pi_filter's header
//     for the sign convention), and dsm <= L's least bit loads the half unit.
// The loaded capacitance is then (L >> 1) + (L & 1) / 2 = L / 2 fine units, whose mean over the
// cycles is word_d / 256: the dither's step is half a fine unit, its density the fraction of
// 2 x word.  Where L steps between 2n + 1 and 2n + 2, thermometer unit n and the dsm unit
// change at the same edge (one on, the other off).
// Both are registers, so the outputs into the analog ring are glitch-free, and they change
// on the same edge as the word (no extra cycle of latency).
// hold (the sequencer's standby, HOLD and STANDBY): the accumulator and both outputs keep
// their values, so the stored point's thermometer, dithered unit and modulator phase come back
// as they were at the wake.
module dsm #(
    parameter logic [5:0] RST_UNITS = 6'd16   // thermometer at reset: the FINE preset's default
) (
    input  logic        clk,        // clk_ref: flops on its falling edge
    input  logic        rst_n,      // asynchronous, active low
    input  logic [13:0] word_d,     // next fine word, 1/256 fine unit
    input  logic        hold,       // standby: keep acc, fine and dsm_out
    output logic [31:0] fine,       // thermometer, fine[i] = 1: unit i loaded
    output logic        dsm_out     // dithered half unit
);
    logic [6:0] acc;
    logic [7:0] sum;
    logic [6:0] lvl;                 // L = 2 x word, quantised: half units, 0..64
    assign sum = {1'b0, acc} + {1'b0, word_d[6:0]};
    assign lvl = word_d[13:7] + {6'd0, sum[7]};

    function automatic logic [31:0] therm(input logic [5:0] n);
        logic [31:0] t;
        for (int i = 0; i < 32; i++) t[i] = (6'(i) < n);
        return t;
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc     <= 7'd0;
            dsm_out <= 1'b0;
            fine    <= therm(RST_UNITS);
        end else if (!hold) begin
            acc     <= sum[6:0];
            dsm_out <= lvl[0];
            fine    <= therm(lvl[6:1]);
        end
    end
endmodule
