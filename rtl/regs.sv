// regs: Asrota's register block (map and fields in the register map document).
//
// Writes take effect on the falling reference edge where reg_we is high; reg_rdata is
// combinational from reg_addr.  Addresses:
//   0x0 CTRL     [0] enable, [1] open_loop, [2] preset (start from the BAND and FINE presets,
//                no band search), [3] restart (write 1: start again; reads 0), [4] standby
//                (1 asks for standby, 0 wakes; the sequencer's header)       reset 0x0000
//   0x1 RATIO    [5:0] fc (phase-divider control; reads back what was written)  reset 0x0005
//   0x2 GAIN     tracking gains: [7:0] KP, [15:8] KI                        reset 0x0403
//   0x3 LOCKWIN  [7:0] W (lock window: losing lock, the gear, the empty window; reference
//                cycles, 0 = 256), [15:8] M (transitions)                   reset 0x0440
//   0x4 BAND     [6:0] band preset                                         reset 0x0040
//   0x5 FINE     [13:0] fine preset, integer [13:8], fraction [7:0]        reset 0x1000
//   0x6 STATUS   read: [0] locked, [1] lol, [2] ovf, [3] sat, [7:4] sequencer state,
//                [9:8] retries used by this start, [10] fc_busy (below), [11] gear
//                (1 = tracking), [12] standby (HOLD or STANDBY), [13] fallback (the last
//                wake fell back to a band search); write 1 to bit 1 clears lol  reset 0x0400
//   0x7 TUNE     read: [6:0] band in use; write in open-loop mode: sets the band
//   0x8 FINEWORD read: [13:0] fine word; write in open-loop mode: sets the fine word
//   0x9 GAINACQ  acquisition gains: [7:0] KP, [15:8] KI                     reset 0xFFC0
//   0xA SCHED    [7:0] B0, [8] off (1: scheduling off), [9] wake_trk      reset 0x0027
//                (1: a wake keeps the stored gear; 0: the gear from its first stage)
//   0xB SEARCH   [7:0] W (decisions a comparison looks at most, 0 = 1), [11:8] S (settle
//                decisions after the divider's release), [13:12] R (retries of a dead
//                start)                                                     reset 0x1010
//   0xC LOCKCLAIM [7:0] W (claim window, reference cycles, 0 = 256), [15:8] M (transitions
//                a claim window needs)                                      reset 0x0310
// Other addresses read 0 and ignore writes.  Read-only bits read back as listed, unused
// bits read 0.  The TUNE and FINEWORD writes act in the sequencer and pi_filter (wr_band,
// wr_word, at the write's own edge; not in standby, `stby`, where the codes are kept);
// `restart` is registered (the sequencer sees it at the next edge, as it sees enable, and
// standby).
// Standby: div_rstb is low in HOLD and STANDBY, so fc holds as in any reset (below); a RATIO
// write then waits and goes out after the wake's last release (ALIGN's) and its hold, and a
// change pending at the entry lands as at any reset (fc at the pins, fc_req cleared).
// fc to the phase divider, one synchronised load (the architecture document's handshake): a
// RATIO value other than fc's, written at this edge or kept in the register, goes to fc at an
// edge where no handshake is under way and the divider is not held (cycle n); fc_req toggles
// at the next edge (n + 1), with fc steady for that whole cycle; then fc and fc_req stay as
// they are for FC_HOLD = 8 cycles (the divider loads within them), and a RATIO write inside
// the hold waits in the register and goes out at the hold's end (the last value written gets
// through, never a torn one).
// The divider's reset (div_rstb, the sequencer's: a start, a search trial, the band
// correction, a retry, a disable): a taken reset clears the divider's request synchroniser
// and opens its code latches, which take fc at the pins, and its release is asynchronous.  So
// at the edge where div_rstb falls (rstb_d low: div_rstb's value after this edge) fc_req is
// cleared to 0, with the divider's synchroniser, and a handshake under way ends there (its fc
// is at the pins, where the open latches take it); fc holds while div_rstb is low and for
// FC_HOLD cycles after the edge r where it rises (fc may change at r + 8 at the earliest, as
// after a toggle), so the latches close on a steady code and no reload follows the release.
// A RATIO write in that time (at r itself too) reads back at once and goes out at the hold's
// end by a normal handshake.  STATUS.fc_busy = 1 while a handshake or a hold is pending: a
// RATIO value not yet out (RATIO != fc), the toggle due, the hold counting, or the divider in
// reset; 0: a RATIO write at the next edge goes to fc at that edge (unless div_rstb falls
// there, when it goes out after the release's hold) and the last value written is out.
// Reset: fc = 0x05, fc_req = 0 (div_rstb is low in reset: fc_busy reads 1).
module regs (
    input  logic        clk,        // clk_ref: flops on its falling edge (gated: below)
    input  logic        rst_n,      // asynchronous, active low
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    // status inputs
    input  logic        locked,
    input  logic        lol,
    input  logic        ovf,
    input  logic        sat,
    input  logic        trk,
    input  logic [3:0]  state,
    input  logic        stby,       // sequencer: HOLD or STANDBY (STATUS.standby)
    input  logic        fbk,        // sequencer: the last wake fell back (STATUS.fallback)
    input  logic [1:0]  tries,
    input  logic [6:0]  band,
    input  logic [13:0] word,
    input  logic        div_rstb,   // the divider's reset (sequencer), before this edge
    input  logic        rstb_d,     // div_rstb after this edge
    // fields
    output logic        enable,
    output logic        open_loop,
    output logic        preset,
    output logic        restart,    // one edge after a CTRL write with bit 3 set
    output logic        standby,    // CTRL.standby
    output logic [5:0]  fc,
    output logic        fc_req,     // toggles one edge after fc takes a new value
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [7:0]  kpa,
    output logic [7:0]  kia,
    output logic [7:0]  win,
    output logic [7:0]  m_thr,
    output logic [7:0]  cwin,
    output logic [7:0]  cm_thr,
    output logic [6:0]  band_pre,
    output logic [13:0] fine_pre,
    output logic [7:0]  b0,
    output logic        sched_off,
    output logic        wake_trk,   // SCHED.wake_trk: a wake keeps the stored gear
    output logic [7:0]  sw,
    output logic [3:0]  ss,
    output logic [1:0]  rmax,
    output logic        clr_lol,    // pulse: STATUS written with bit 1 set
    output logic        wr_band,    // pulse: TUNE written in open-loop mode
    output logic        wr_word     // pulse: FINEWORD written in open-loop mode
);
    localparam logic [3:0] A_CTRL = 4'h0, A_RATIO = 4'h1, A_GAIN = 4'h2, A_LOCKWIN = 4'h3,
                           A_BAND = 4'h4, A_FINE = 4'h5, A_STATUS = 4'h6, A_TUNE = 4'h7,
                           A_FINEWORD = 4'h8, A_GAINACQ = 4'h9, A_SCHED = 4'hA,
                           A_SEARCH = 4'hB, A_LOCKCLAIM = 4'hC;

    localparam logic [3:0] FC_HOLD = 4'd8;   // reference cycles fc and fc_req hold after a toggle

    logic [5:0] ratio, ratio_d;     // RATIO as written; its value after this edge
    logic       fc_pend;            // fc changed at the last edge: fc_req toggles at this one
    logic [3:0] fc_hold;            // edges left of the hold after a toggle or a release
    logic       fc_busy;            // STATUS.fc_busy: a handshake or a hold pending
    assign ratio_d = (reg_we && reg_addr == A_RATIO) ? reg_wdata[5:0] : ratio;
    assign fc_busy = fc_pend || (fc_hold != 4'd0) || (ratio != fc) || !div_rstb;

    // ---- clocking: two gated clocks off clk's falling edge (clk_gate, below) ----
    // clk_n is clk inverted: its rising edge is clk's falling edge, the edge every flop of
    // this block takes.  The configuration registers (the always_ff at the CTRL ... LOCKCLAIM
    // writes, with restart) take clk_cfg, clk_n gated by cfg_en; the fc handshake (fc,
    // fc_req, fc_pend, fc_hold) takes clk_fc, clk_n gated by fc_en.  Each enable is the
    // condition under which a flop of its block can change at this edge, so that a flop whose
    // clock is gated off would have kept its value anyway (tests/test_clock_gating.py):
    //   cfg_en: a write (reg_we) or restart's pulse to clear (restart)
    //   fc_en:  with the divider in reset after this edge (!rstb_d), any of fc_req, fc_pend,
    //           fc_hold not yet at its reset-hold value (0, 0, FC_HOLD); else the toggle due
    //           (fc_pend), the hold counting (fc_hold != 0) or a RATIO value to go out
    //           (ratio_d != fc)
    logic clk_n, clk_cfg, clk_fc, cfg_en, fc_en;
    assign clk_n  = ~clk;
    assign cfg_en = reg_we || restart;
    assign fc_en  = rstb_d ? (fc_pend || (fc_hold != 4'd0) || (ratio_d != fc))
                           : (fc_req || fc_pend || (fc_hold != FC_HOLD));
    clk_gate u_cg_cfg (.clk(clk_n), .en(cfg_en), .gclk(clk_cfg));
    clk_gate u_cg_fc (.clk(clk_n), .en(fc_en), .gclk(clk_fc));

    always_ff @(posedge clk_fc or negedge rst_n) begin
        if (!rst_n) begin
            fc      <= 6'h05;
            fc_req  <= 1'b0;
            fc_pend <= 1'b0;
            fc_hold <= 4'd0;
        end else if (!rstb_d) begin
            // the divider in reset after this edge (div_rstb falls here or stays low): fc
            // holds, fc_req cleared with the divider's synchroniser, any handshake ended; the
            // hold starts again at the release: FC_HOLD here, so FC_HOLD - 1 at the release
            // edge r and fc free at r + FC_HOLD
            fc_req  <= 1'b0;
            fc_pend <= 1'b0;
            fc_hold <= FC_HOLD;
        end else if (fc_pend) begin
            // the toggle at edge t; the hold counts edges t+1 .. t+7 down, so fc may change
            // again at t+8 at the earliest: FC_HOLD = 8 cycles (32 ns) after the toggle
            fc_req  <= ~fc_req;
            fc_pend <= 1'b0;
            fc_hold <= FC_HOLD - 4'd1;
        end else if (fc_hold != 4'd0) begin
            fc_hold <= fc_hold - 4'd1;
        end else if (ratio_d != fc) begin
            fc      <= ratio_d;
            fc_pend <= 1'b1;
        end
    end

    assign clr_lol = reg_we && (reg_addr == A_STATUS) && reg_wdata[1];
    assign wr_band = reg_we && (reg_addr == A_TUNE) && open_loop && !stby;
    assign wr_word = reg_we && (reg_addr == A_FINEWORD) && open_loop && !stby;

    always_ff @(posedge clk_cfg or negedge rst_n) begin
        if (!rst_n) begin
            enable    <= 1'b0;
            open_loop <= 1'b0;
            preset    <= 1'b0;
            restart   <= 1'b0;
            standby   <= 1'b0;
            ratio     <= 6'h05;
            ki        <= 8'd4;
            kp        <= 8'd3;
            kia       <= 8'd255;
            kpa       <= 8'd192;
            m_thr     <= 8'd4;
            win       <= 8'd64;
            cm_thr    <= 8'd3;
            cwin      <= 8'd16;
            band_pre  <= 7'd64;
            fine_pre  <= 14'h1000;
            b0        <= 8'd39;
            sched_off <= 1'b0;
            wake_trk  <= 1'b0;
            ss        <= 4'd0;
            sw        <= 8'd16;
            rmax      <= 2'd1;
        end else begin
            restart <= reg_we && (reg_addr == A_CTRL) && reg_wdata[3];
            if (reg_we) begin
                case (reg_addr)
                    A_CTRL:    {standby, preset, open_loop, enable} <=
                                   {reg_wdata[4], reg_wdata[2:0]};
                    A_RATIO:   ratio <= reg_wdata[5:0];
                    A_GAIN:    {ki, kp} <= reg_wdata;
                    A_LOCKWIN: {m_thr, win} <= reg_wdata;
                    A_BAND:    band_pre <= reg_wdata[6:0];
                    A_FINE:    fine_pre <= reg_wdata[13:0];
                    A_GAINACQ: {kia, kpa} <= reg_wdata;
                    A_SCHED:   {wake_trk, sched_off, b0} <= reg_wdata[9:0];
                    A_SEARCH:  {rmax, ss, sw} <= reg_wdata[13:0];
                    A_LOCKCLAIM: {cm_thr, cwin} <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            A_CTRL:     reg_rdata = {11'd0, standby, 1'b0, preset, open_loop, enable};
            A_RATIO:    reg_rdata = {10'd0, ratio};
            A_GAIN:     reg_rdata = {ki, kp};
            A_LOCKWIN:  reg_rdata = {m_thr, win};
            A_BAND:     reg_rdata = {9'd0, band_pre};
            A_FINE:     reg_rdata = {2'd0, fine_pre};
            A_STATUS:   reg_rdata = {2'd0, fbk, stby, trk, fc_busy, tries, state, sat, ovf,
                                     lol, locked};
            A_TUNE:     reg_rdata = {9'd0, band};
            A_FINEWORD: reg_rdata = {2'd0, word};
            A_GAINACQ:  reg_rdata = {kia, kpa};
            A_SCHED:    reg_rdata = {6'd0, wake_trk, sched_off, b0};
            A_SEARCH:   reg_rdata = {2'd0, rmax, ss, sw};
            A_LOCKCLAIM: reg_rdata = {cm_thr, cwin};
            default:    reg_rdata = 16'd0;
        endcase
    end
endmodule

// clk_gate: an integrated clock gate for rising-edge flops.  gclk = clk while the enable
// latched during clk's low phase is 1, else 0: en must settle before clk rises and may change
// while clk is high.  For synthesis (SYNTHESIS defined: Yosys's slang front end in the flow)
// the kit's integrated clock-gating cell ICGx1_ASAP7_75t_R (asap7sc7p5t SEQ library: a latch
// transparent while CLK is low, GCLK = CLK & latch, SE the scan enable, tied off); for
// simulation (Icarus, Verilator) the same function as a latch and an AND.  The latch is open
// in the first low phase of clk, so gclk has no unknown value after the first low phase.
// Used by regs and band_search (rtl/band_search.sv); it lives in this file, which every
// compile of the RTL reads, regs alone too (so Verilator's file-name lint is off for it).
/* verilator lint_off DECLFILENAME */
module clk_gate (
    input  logic clk,           // the clock: the gated flops take its rising edge
    input  logic en,            // enable, sampled while clk is low
    output logic gclk
);
`ifdef SYNTHESIS
    ICGx1_ASAP7_75t_R u_icg (.CLK(clk), .ENA(en), .SE(1'b0), .GCLK(gclk));
`else
    logic en_l;
    always_latch begin
        if (!clk) en_l = en;
    end
    assign gclk = clk & en_l;
`endif
endmodule
/* verilator lint_on DECLFILENAME */
