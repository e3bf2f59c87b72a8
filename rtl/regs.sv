// regs: Asrota's register block (map and fields in the register map document).
//
// Writes take effect on the falling reference edge where reg_we is high; reg_rdata is
// combinational from reg_addr.  Addresses:
//   0x0 CTRL    [0] enable, [1] open_loop                              reset 0x0000
//   0x1 RATIO   [5:0] fc (phase-divider control)                      reset 0x0005 (ratio 3)
//   0x2 GAIN    [15:8] KI (1/256 fine unit), [7:0] KP (1/16 fine unit) reset 0x1010
//   0x3 LOCKWIN [15:8] M (transitions), [7:0] W (reference cycles)     reset 0x0410
//   0x4 BAND    [6:0] band preset                                      reset 0x0040 (64)
//   0x5 FINE    [13:0] fine preset, integer [13:8], fraction [7:0]     reset 0x1000 (16.0)
//   0x6 STATUS  read: [0] locked, [1] lol, [2] ovf, [3] sat, [6:4] sequencer state;
//               write 1 to bit 1 clears lol
//   0x7 TUNE    read: [6:0] band in use
//   0x8 FINEWORD read: [13:0] current fine word
// Other addresses read 0 and ignore writes.  Read-only bits read back as listed, unused
// bits read 0.
module regs (
    input  logic        clk,        // clk_ref: flops on its falling edge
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
    input  logic [2:0]  state,
    input  logic [6:0]  band,
    input  logic [13:0] word,
    // fields
    output logic        enable,
    output logic        open_loop,
    output logic [5:0]  fc,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [7:0]  win,
    output logic [7:0]  m_thr,
    output logic [6:0]  band_pre,
    output logic [13:0] fine_pre,
    output logic        clr_lol,    // pulse: STATUS written with bit 1 set
    output logic        pre_wr      // one cycle after a write to BAND or FINE
);
    localparam logic [3:0] A_CTRL = 4'h0, A_RATIO = 4'h1, A_GAIN = 4'h2, A_LOCKWIN = 4'h3,
                           A_BAND = 4'h4, A_FINE = 4'h5, A_STATUS = 4'h6, A_TUNE = 4'h7,
                           A_FINEWORD = 4'h8;

    assign clr_lol = reg_we && (reg_addr == A_STATUS) && reg_wdata[1];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable    <= 1'b0;
            open_loop <= 1'b0;
            fc        <= 6'h05;
            ki        <= 8'd16;
            kp        <= 8'd16;
            m_thr     <= 8'd4;
            win       <= 8'd16;
            band_pre  <= 7'd64;
            fine_pre  <= 14'h1000;
            pre_wr    <= 1'b0;
        end else begin
            pre_wr <= reg_we && (reg_addr == A_BAND || reg_addr == A_FINE);
            if (reg_we) begin
                case (reg_addr)
                    A_CTRL:    {open_loop, enable} <= reg_wdata[1:0];
                    A_RATIO:   fc <= reg_wdata[5:0];
                    A_GAIN:    {ki, kp} <= reg_wdata;
                    A_LOCKWIN: {m_thr, win} <= reg_wdata;
                    A_BAND:    band_pre <= reg_wdata[6:0];
                    A_FINE:    fine_pre <= reg_wdata[13:0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            A_CTRL:     reg_rdata = {14'd0, open_loop, enable};
            A_RATIO:    reg_rdata = {10'd0, fc};
            A_GAIN:     reg_rdata = {ki, kp};
            A_LOCKWIN:  reg_rdata = {m_thr, win};
            A_BAND:     reg_rdata = {9'd0, band_pre};
            A_FINE:     reg_rdata = {2'd0, fine_pre};
            A_STATUS:   reg_rdata = {9'd0, state, sat, ovf, lol, locked};
            A_TUNE:     reg_rdata = {9'd0, band};
            A_FINEWORD: reg_rdata = {2'd0, word};
            default:    reg_rdata = 16'd0;
        endcase
    end
endmodule
