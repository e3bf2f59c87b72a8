// fb_count: the feedback clock's edges, counted in its own domain and brought into the
// reference's, for lock_detect's frequency check.
//
// fb (div16's output, about 250 MHz) clocks a 3-bit Gray counter of its rising edges; two
// flops on the falling reference edge synchronise it into clk_ref's domain (a Gray code
// changes one bit an edge, so a sample taken while it changes is the old or the new count,
// never a torn one); a third flop holds the last synchronised count in binary.  `edges` is the
// difference of the two, modulo 8: the fb rising edges of one reference cycle, seen two
// cycles late.  At a falling edge k (values before it):
//     s2 = gray(n(k-2)), last = n(k-3),  edges = n(k-2) - n(k-3)
// with n(j) the fb rising edges before falling edge j: the edges in (t_f(k-3), t_f(k-2)].
// A locked loop puts fb's rising edge next to the reference's rising edge, half a cycle
// from the sampling edge, so the samples never meet a changing counter there: one edge
// every cycle.  Up to 7 edges a cycle are counted right (fb under 1.75 GHz).
module fb_count (
    input  logic       clk,        // clk_ref: flops on its falling edge
    input  logic       rst_n,      // asynchronous, active low (also clears the fb domain)
    input  logic       fb,         // feedback clock
    output logic [2:0] edges       // fb rising edges in one reference cycle, two cycles late
);
    function automatic logic [2:0] to_bin(input logic [2:0] g);
        return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
    endfunction
    function automatic logic [2:0] to_gray(input logic [2:0] b);
        return b ^ (b >> 1);
    endfunction

    // fb domain: the Gray counter
    logic [2:0] g_fb;
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) g_fb <= 3'd0;
        else        g_fb <= to_gray(to_bin(g_fb) + 3'd1);
    end

    // clk_ref domain: two synchroniser flops, then the last count in binary
    logic [2:0] s1, s2, last;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1   <= 3'd0;
            s2   <= 3'd0;
            last <= 3'd0;
        end else begin
            s1   <= g_fb;
            s2   <= s1;
            last <= to_bin(s2);
        end
    end
    assign edges = to_bin(s2) - last;
endmodule
