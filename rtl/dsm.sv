// dsm: fine-word encoder of Asrota's DCO tuning.
//
// What it does, on every falling reference edge, from the next fine word word_d (module
// pi_filter, 1/256 fine unit, integer [13:8] 0..32, fraction [7:0]):
//   * thermometer: fine[i] <= 1 for i < integer part (fine[i] = 1 is a LOADED unit, which
//     slows the ring; see pi_filter's header for the sign convention);
//   * first-order delta-sigma modulator of the 8 fraction bits (accumulator carry, the cited
//     dissertation, Section 4.1.3.2, Eqs. 4.8 to 4.10): acc <= (acc + frac) mod 256,
//     dsm <= carry, so that dsm = 1 loads one extra fine unit and its density is frac/256.
// Both are registers, so the outputs into the analog ring are glitch-free, and they change
// on the same edge as the word (no extra cycle of latency).
module dsm #(
    parameter logic [5:0] RST_UNITS = 6'd16   // thermometer at reset: the FINE preset's default
) (
    input  logic        clk,        // clk_ref: flops on its falling edge
    input  logic        rst_n,      // asynchronous, active low
    input  logic [13:0] word_d,     // next fine word, 1/256 fine unit
    output logic [31:0] fine,       // thermometer, fine[i] = 1: unit i loaded
    output logic        dsm_out     // dithered extra unit
);
    logic [7:0] acc;
    logic [8:0] sum;
    assign sum = {1'b0, acc} + {1'b0, word_d[7:0]};

    function automatic logic [31:0] therm(input logic [5:0] n);
        logic [31:0] t;
        for (int i = 0; i < 32; i++) t[i] = (6'(i) < n);
        return t;
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc     <= 8'd0;
            dsm_out <= 1'b0;
            fine    <= therm(RST_UNITS);
        end else begin
            acc     <= sum[7:0];
            dsm_out <= sum[8];
            fine    <= therm(word_d[13:8]);
        end
    end
endmodule
