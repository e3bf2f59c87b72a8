// asrota_ctrl: the logic of Asrota's bang-bang all-digital PLL (top).
//
// Clocked by the reference: every flop is `negedge clk_ref` with an asynchronous active-low
// reset, so the logic takes the detector's decision `up` (made on ref's rising edge) half a
// reference cycle later.  Blocks: regs (register block), sequencer (start-up: enable, presets,
// en_dco, div_rstb, band search, close the loop), band_search (binary search of the band with
// the detector as frequency comparator, and the overflow flag), pi_filter (proportional-
// integral filter on `up`), dsm (thermometer of the word's integer part onto fine[31:0] and
// first-order delta-sigma of its fraction onto dsm), lock_detect (lock and loss of lock from
// `up` transitions in claim windows and lock windows, and the one-way gear).
//
// Gains the filter runs at (the cited dissertation, Section 4.1.5.1, gear shifting; the
// register map's GAIN, GAINACQ and SCHED):
//     (kp, ki) = trk ? (max(GAIN.KP, GAINACQ.KP >> g), max(GAIN.KI, GAINACQ.KI >> g))
//                    : (GAINACQ.KP, GAINACQ.KI)
// (after a wake from standby, lock_detect's pgear: ki = GAIN.KI, the proportional gain alone
// staged)
// with g = lock_detect's gstage: 1 at the first claim (by the claim windows, LOCKCLAIM), one
// more at every second change of the detector's decision after it (up to 7), so the gains
// halve a limit-cycle period at a time down to the tracking gains; at_track (the gains at
// GAIN, or g = 7) is the gear's end, and the lock flag (STATUS.locked, the `locked` port)
// rises only with it
//     f        = SCHED.off ? 128 : band + SCHED.B0
//     kick     = (kp * f) >> 3, istep = (ki * f) >> 7     (1/256 fine unit; pi_filter)
// i.e. kp_eff = KP (band + B0) / 2^7 sixteenths of a fine unit and ki_eff = KI (band + B0) /
// 2^7 of 1/256 unit.  The DCO's fine step in frequency at the lock point scales as
// 1/(B0 + band) over the corners (B0 = 39 fits the DCO bench's fine gains at the lock bands of
// both DCO cells so far), so the kick's frequency step holds; the tracking defaults KP = 3,
// KI = 4 (the gains the transistor loop bench signs off) give 34/256 and 2/256 unit at band 54,
// the acquisition defaults KP = 192, KI = 255 8.72 units and 185/256 unit.  trk (lock_detect)
// rises with the first claim and only a new start clears it.
// A start that finds the DCO dead (band search: every trial slow and band 0's fast end still
// slow; preset start: the fine word pinned at its fast end before any lock) parks the ring and
// runs again, up to SEARCH.R times (sequencer: `retry`, STATUS.retries); ovf only after that.
// fc reaches the phase divider as one synchronised load (regs: fc, then fc_req toggled one edge
// later, both held FC_HOLD = 8 cycles; the divider synchronises fc_req on its own clock); fc
// holds while div_rstb is low and FC_HOLD cycles after it rises, and fc_req is cleared at the
// edge div_rstb falls (the divider's reset clears its synchroniser): regs' header.
// fb, div16's feedback clock, feeds the frequency check of lock_detect through fb_count (a Gray
// counter on fb, two synchroniser flops): a slip of a feedback period drops lock (lol), and a
// ring that stops is restarted by the sequencer like a dead start.
// Reset: rst_n (from the host, asynchronous to clk_ref) goes through a reset synchroniser, two
// flops on the falling clk_ref edge cleared asynchronously by rst_n with D = 1 (rst_meta, then
// rst_sync_n); every module's rst_n is rst_sync_n.  So the reset is asserted at once, without
// a clock, and released on clk_ref: the two falling edges after rst_n rises are still in
// reset (a register write presented at either is lost), and the third is the logic's first
// (cycle 0 of the register map's counts).  rst_meta has a whole reference cycle to settle
// from a release that meets its edge.
// dsm: the DCO's dithered unit of half a fine unit (rtl/dsm.sv): the load is fine's ones plus
// dsm / 2 fine units.
// Standby (CTRL.standby; the sequencer's header, the register map's "Standby"): no new port;
// in HOLD and STANDBY (`stby`) no code loads, the filter and lock detection hold (`run` 0),
// dsm holds (its `hold`), band_search is idle; the wake closes the loop from the stored codes,
// the gear back at its first stage from the wake's edge (lock_detect's regear) unless
// SCHED.wake_trk keeps the stored gear; a wake that does not lock falls back to a band search
// (`fall`, seen by band_search as a retry: no ovf at that edge; `pre`, the start's kind, is
// the preset's fine word and band only when no fallback asked for a search).
// Ports as the architecture document gives them.
module asrota_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        up,          // detector: 1 = feedback late, DCO must speed up
    input  logic        fb,          // feedback clock (div16), for the frequency check
    output logic        en_dco,
    output logic        div_rstb,
    output logic [6:0]  band,
    output logic [31:0] fine,        // 1 = fine unit loaded (slower)
    output logic        dsm,         // dithered half fine unit (1 = loaded: half a unit slower)
    output logic [5:0]  fc,
    output logic        fc_req,      // toggles when fc has taken a new value (one edge later)
    output logic        locked,
    output logic        lol,
    output logic        ovf,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);
    localparam logic [8:0] F_OFF = 9'd128;        // 2^7: scheduling off

    // ---- reset synchroniser: asserted with rst_n, released two falling edges after it ----
    logic rst_meta, rst_sync_n;
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    logic        enable, open_loop, preset, restart, clr_lol, wr_band, wr_word, sched_off;
    logic        wake_trk, wake;   // SCHED.wake_trk; the sequencer's wake edge (the gear again)
    logic        standby, stby, fbk, pre, fall, lol_set;
    logic        load, run, sat, pin, pin_top, trk, loading, abort, bs_start, bs_corr;
    logic        bs_set, bs_rst, bs_rel, bs_done, bs_dead, retry;
    logic        rstb_d;           // div_rstb after this edge (sequencer): the fc hold (regs)
    logic [1:0]  rmax, tries;
    logic [7:0]  kp, ki, kpa, kia, win, m_thr, cwin, cm_thr, b0, sw;
    logic [3:0]  ss;
    logic [6:0]  band_pre, bs_band;
    logic [13:0] fine_pre, bs_word, word_d, word_q, fval;
    logic [3:0]  state;
    logic [7:0]  kp_f, ki_f;       // gains the filter runs at (one-way gear)
    logic [8:0]  f_sched;

    logic [2:0]  gstage;
    logic        claimed;          // lock_detect's claim (the sequencer's wake watch)
    logic        pgear;            // lock_detect: a wake's gear, the proportional gain alone
    logic [2:0]  fb_edges;         // feedback edges of one reference cycle (fb_count)
    logic        fb_dead;          // no feedback edge over a lock window (lock_detect)
    logic [7:0]  kpa_g, kia_g;     // acquisition gains halved gstage times
    assign kpa_g   = kpa >> gstage;
    assign kia_g   = kia >> gstage;
    assign kp_f    = trk ? ((kpa_g > kp) ? kpa_g : kp) : kpa;
    assign ki_f    = trk ? ((kia_g > ki && !pgear) ? kia_g : ki) : kia;
    // the gear's end: the filter runs at the tracking gains (or the gear's last stage, for
    // tracking gains below GAINACQ >> 7), which the lock flag waits for
    logic        at_track;
    assign at_track = trk && ((kp_f == kp && ki_f == ki) || gstage == 3'd7);
    assign f_sched = sched_off ? F_OFF : ({2'b00, band} + {1'b0, b0});

    // fine word loads: an open-loop FINEWORD write, the presets (idle, load), a search trial
    assign load = wr_word || loading || bs_set;
    logic [13:0] wdata_word;
    assign wdata_word = reg_wdata[13:0];
    always_comb begin
        if (wr_word)                                       fval = wdata_word;
        else if (state == 4'd0 || (state == 4'd1 && pre))  fval = fine_pre;
        else if (state == 4'd1)                            fval = 14'h1000;
        else                                               fval = bs_word;
    end

    regs u_regs (
        .clk(clk_ref), .rst_n(rst_sync_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .locked, .lol, .ovf, .sat, .trk, .state, .stby, .fbk, .tries, .band, .word(word_q),
        .div_rstb, .rstb_d,
        .enable, .open_loop, .preset, .restart, .standby, .fc, .fc_req, .kp, .ki, .kpa, .kia, .win, .m_thr,
        .cwin, .cm_thr, .band_pre, .fine_pre, .b0, .sched_off, .wake_trk, .sw, .ss, .rmax, .clr_lol,
        .wr_band, .wr_word
    );

    sequencer u_seq (
        .clk(clk_ref), .rst_n(rst_sync_n), .enable, .restart, .preset, .open_loop, .standby,
        .band_pre, .wr_band, .wdata_band(reg_wdata[6:0]), .bs_set, .bs_band, .bs_rst, .bs_rel,
        .bs_done, .bs_corr, .bs_dead, .pin, .pin_top, .trk, .claimed, .lol_set, .ovf, .rmax,
        .cwin, .fb_dead,
        .en_dco, .div_rstb, .rstb_d, .band, .bs_start, .abort, .loading, .pre, .run, .retry,
        .fall, .wake, .stby, .fbk, .tries_o(tries),
        .state_o(state)
    );

    band_search u_bs (
        .clk(clk_ref), .rst_n(rst_sync_n), .start(bs_start), .abort, .clr_ovf(state == 4'd1),
        .hold(open_loop), .up, .sw, .ss, .pin, .pin_top, .band, .trk, .retry(retry || fall),
        .set(bs_set),
        .corr(bs_corr), .band_o(bs_band),
        .word_o(bs_word), .rst(bs_rst), .rel(bs_rel), .done(bs_done), .dead(bs_dead), .ovf
    );

    pi_filter u_pi (
        .clk(clk_ref), .rst_n(rst_sync_n), .load, .preset(fval), .run, .up, .kp(kp_f), .ki(ki_f),
        .f(f_sched), .word_d, .word_q, .sat, .pin, .pin_top
    );

    dsm #(.RST_UNITS(6'd16)) u_dsm (
        .clk(clk_ref), .rst_n(rst_sync_n), .word_d, .hold(stby), .fine, .dsm_out(dsm)
    );

    lock_detect u_lock (
        .clk(clk_ref), .rst_n(rst_sync_n), .run, .up, .win, .m_thr, .cwin, .cm_thr, .clr_lol, .inhibit(ovf),
        .clr_gear(loading), .regear(wake && !wake_trk), .at_track, .fb_edges, .claimed, .locked,
        .lol, .trk, .gstage, .pgear, .fb_dead, .lol_set
    );

    fb_count u_fb (
        .clk(clk_ref), .rst_n(rst_sync_n), .fb, .edges(fb_edges)
    );
endmodule
