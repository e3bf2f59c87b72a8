// Functional models of the one register cell and the one clock gate (RVT and LVT) the flow maps
// asrota_ctrl's flops and clock gates to, for the
// gate-level activity run of the routed netlist (flow/activity.py) under Icarus.
// The platform's own model of this cell (asap7sc7p5t_SEQ_RVT_TT_220101.v) takes its clock and
// data through the delayed nets of its specify block's $setuphold, which Icarus leaves
// undriven without -gspecify; this model has the same function: QN = ~Q, Q takes D on CLK's
// rising edge, RESETN low clears Q (QN = 1), SETN low sets Q (QN = 0), reset first.
// The output comes 1 ps after the edge, so that in a zero-delay netlist a register clocked
// through more buffers of the tree still takes the value from before the edge.
`timescale 1ps/1ps
module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
    output QN;
    input D, RESETN, SETN, CLK;
    reg q;
    always @(posedge CLK or negedge RESETN or negedge SETN) begin
        if (!RESETN)    q <= 1'b0;
        else if (!SETN) q <= 1'b1;
        else            q <= D;
    end
    assign #1 QN = ~q;
endmodule

module DFFASRHQNx1_ASAP7_75t_L (QN, D, RESETN, SETN, CLK);
    output QN;
    input D, RESETN, SETN, CLK;
    reg q;
    always @(posedge CLK or negedge RESETN or negedge SETN) begin
        if (!RESETN)    q <= 1'b0;
        else if (!SETN) q <= 1'b1;
        else            q <= D;
    end
    assign #1 QN = ~q;
endmodule

// The kit's integrated clock gate (asap7sc7p5t SEQ library, clock_gating_integrated_cell
// latch_posedge_precontrol; rtl/regs.sv's clk_gate instantiates it for synthesis), RVT and
// LVT: a latch transparent while CLK is low takes ENA | SE (the Liberty statetable), and
// GCLK = CLK & latch.  No delay: GCLK rises with CLK, in the same time step as the clock of
// the ungated flops, whose outputs (1 ps after the edge, above) reach ENA only after the
// latch has closed.
module ICGx1_ASAP7_75t_R (GCLK, ENA, SE, CLK);
    output GCLK;
    input ENA, SE, CLK;
    reg iq;
    always @(CLK or ENA or SE) if (!CLK) iq = ENA | SE;
    assign GCLK = CLK & iq;
endmodule

module ICGx1_ASAP7_75t_L (GCLK, ENA, SE, CLK);
    output GCLK;
    input ENA, SE, CLK;
    reg iq;
    always @(CLK or ENA or SE) if (!CLK) iq = ENA | SE;
    assign GCLK = CLK & iq;
endmodule
