// asrota_ctrl: the logic of Asrota's bang-bang all-digital PLL (top).
//
// Clocked by the reference: every flop is `negedge clk_ref` with an asynchronous active-low
// reset, so the logic takes the detector's decision `up` (made on ref's rising edge) half a
// reference cycle later.  Blocks: regs (register block), sequencer (start-up: enable, presets,
// en_dco, div_rstb, close the loop), pi_filter (proportional-integral filter on `up`), dsm
// (thermometer of the word's integer part onto fine[31:0] and first-order delta-sigma of its
// fraction onto dsm), lock_detect (lock and loss of lock from `up` transitions).
// fc comes straight from the RATIO register: the phase divider resynchronises it itself.
// Not built yet: band search (the band is the BAND preset; ovf is tied to 0).
// Ports as the architecture document gives them.
module asrota_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        up,          // detector: 1 = feedback late, DCO must speed up
    output logic        en_dco,
    output logic        div_rstb,
    output logic [6:0]  band,
    output logic [31:0] fine,        // 1 = fine unit loaded (slower)
    output logic        dsm,         // dithered extra fine unit (1 = loaded)
    output logic [5:0]  fc,
    output logic        locked,
    output logic        lol,
    output logic        ovf,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);
    logic        enable, open_loop, clr_lol, pre_wr, load, run, sat;
    logic [7:0]  kp, ki, win, m_thr;
    logic [6:0]  band_pre;
    logic [13:0] fine_pre, word_d, word_q;
    logic [2:0]  state;
    logic [7:0]  kp_f, ki_f;       // gains the filter runs at (gear shift)
    logic [9:0]  kp_x4, ki_x4;

    assign kp_x4 = {kp, 2'b00};
    assign ki_x4 = {ki, 2'b00};
    assign kp_f  = locked ? kp : (|kp_x4[9:8] ? 8'hFF : kp_x4[7:0]);
    assign ki_f  = locked ? ki : (|ki_x4[9:8] ? 8'hFF : ki_x4[7:0]);

    assign ovf = 1'b0;   // band search is later work

    regs u_regs (
        .clk(clk_ref), .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .locked, .lol, .ovf, .sat, .state, .band, .word(word_q),
        .enable, .open_loop, .fc, .kp, .ki, .win, .m_thr, .band_pre, .fine_pre,
        .clr_lol, .pre_wr
    );

    sequencer u_seq (
        .clk(clk_ref), .rst_n, .enable, .open_loop, .pre_wr, .band_pre,
        .en_dco, .div_rstb, .band, .load, .run, .state_o(state)
    );

    pi_filter u_pi (
        .clk(clk_ref), .rst_n, .load, .preset(fine_pre), .run, .up, .kp(kp_f), .ki(ki_f),
        .word_d, .word_q, .sat
    );

    dsm #(.RST_UNITS(6'd16)) u_dsm (
        .clk(clk_ref), .rst_n, .word_d, .fine, .dsm_out(dsm)
    );

    lock_detect u_lock (
        .clk(clk_ref), .rst_n, .run, .up, .win, .m_thr, .clr_lol, .locked, .lol
    );
endmodule
