// asrota_cosim: bench-only wrapper of asrota_ctrl for ngspice's d_cosim (Verilator).
// Never part of the IP: it exists so that a transistor bench can run the real logic.
//
// d_cosim with a Verilator model lists the top's ports in the order of Verilator's class
// header, not of this port list, so the wrapper has one input vector of 4 nodes and, on the
// ngspice side, one output vector of 52 nodes.  d_cosim maps a vector MSB first: the first
// node of the instance's input list drives din[3], the first node of its output list carries
// dout[51].
// On the Verilog side the 52 bits are two ports, dout_a = dout[51:26] (26 bits) and
// dout_b = dout[25:0] (26 bits): ngspice's Verilator shim tests output bits with `1 << i`
// (an int), which is wrong for bits 32 and up of a 64-bit port.  d_cosim numbers the output
// nodes across the ports in the order of the shim's outputs.h; build.sh checks that it is
// dout_a then dout_b, so the 52 nodes follow dout[51] .. dout[0] as listed here.
//
//   din[3] = rst_n, din[2] = fb, din[1] = up, din[0] = clk_ref
//                                              -> nodes [rst_n fb up clk_ref]
//   dout[51]    en_dco
//   dout[50]    div_rstb
//   dout[49:43] band[6:0]    (band6 first)
//   dout[42:11] fine[31:0]   (fine31 first)
//   dout[10]    dsm
//   dout[9:4]   fc[5:0]      (fc5 first)
//   dout[3]     fc_req
//   dout[2]     locked
//   dout[1]     lol
//   dout[0]     ovf
// so the output node list is, in order:
//   en_dco div_rstb band6 .. band0 fine31 .. fine0 dsm fc5 .. fc0 fc_req locked lol ovf
//   (52 nodes)
//
// Register writes: at start the wrapper reads `cosim_regs.hex` from ngspice's current
// folder through a DPI-C function (cosim_regs.cpp: the format and why not $readmemh).  One
// write a line, in hex, 40 bits:
//     CCCCAADDDD   cycle[15:0], address[7:0] (only [3:0] used), data[15:0]
// e.g. `0000000005` sets CTRL.enable with the preset start (no band search) at cycle 0.  The
// cycle count is the number of falling clk_ref edges since the logic left reset: asrota_ctrl's
// reset synchroniser holds it in reset for the two falling edges after rst_n rises (a write
// there would be lost), so the count waits for its rst_sync_n and cycle 0 is the third falling
// edge after rst_n rose, the logic's first.  Lines are performed in file
// order, one a cycle, each at the first cycle >= its own (lines with equal cycles go on
// consecutive cycles).  At most 64 lines; no file, no writes.
// A line whose cycle has bit 15 set is timed from the lock flag instead: cycle = 0x8000 + k
// (k = 1 .. 32766) is written at the k-th falling edge after the one at which `locked` rose,
// while the flag has stayed high since (a fall of the flag restarts the count), and never
// before the lines above it.  The loop bench times its ratio change from the claim this way,
// so that the change and the jitter window come after the lock, however late it is claimed.
module asrota_cosim (
    input  logic [3:0]  din,
    output logic [25:0] dout_a,    // dout[51:26]
    output logic [25:0] dout_b     // dout[25:0]
);
    localparam int NW = 64;

    logic        clk_ref, rst_n, up, fb;
    logic        en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    logic [6:0]  band;
    logic [31:0] fine;
    logic [5:0]  fc;
    logic [15:0] reg_rdata;

    assign {rst_n, fb, up, clk_ref} = din;
    logic [51:0] dout;
    assign dout   = {en_dco, div_rstb, band, fine, dsm, fc, fc_req, locked, lol, ovf};
    assign dout_a = dout[51:26];
    assign dout_b = dout[25:0];

    // ---- register writes from cosim_regs.hex ----
    logic [39:0] tbl [NW];
    logic [15:0] cyc;
    logic [6:0]  ptr;
    logic [39:0] cur;
    logic        reg_we;

    import "DPI-C" function longint cosim_regs_entry(input int i);

    // Past the list's end the entries are all ones: cycle 0xFFFF never comes.
    initial begin
        longint e;
        for (int i = 0; i < NW; i++) begin
            e = cosim_regs_entry(i);
            tbl[i] = (e < 0) ? 40'hFFFF_FF_FFFF : e[39:0];
        end
    end

    // lk_cyc: falling edges since the one at which `locked` rose, the flag high since
    logic [14:0] lk_cyc;
    logic        due;
    assign cur    = tbl[ptr[5:0]];
    assign due    = cur[39] ? (locked && {1'b0, lk_cyc} + 16'd1 >= {1'b0, cur[38:24]})
                            : (cur[39:24] <= cyc);
    assign reg_we = !ptr[6] && (cur[39:24] != 16'hFFFF) && due;

    // reset as the logic's own flops are: by its synchroniser's rst_sync_n (asserted with
    // rst_n, released two falling edges after it), so no cycle is counted while it is in reset
    always_ff @(negedge clk_ref or negedge u_ctrl.rst_sync_n) begin
        if (!u_ctrl.rst_sync_n) begin
            cyc    <= 16'd0;
            ptr    <= 7'd0;
            lk_cyc <= 15'd0;
        end else begin
            if (cyc != 16'hFFFF) cyc <= cyc + 16'd1;
            if (!locked) lk_cyc <= 15'd0;
            else if (lk_cyc != 15'h7FFF) lk_cyc <= lk_cyc + 15'd1;
            if (reg_we) ptr <= ptr + 7'd1;
            if (cyc[2:0] == 3'd0) cosim_progress({16'd0, cyc});
        end
    end

    // Progress of a long run for the main job (benches/loop_progress.py reads it): every eighth
    // cycle the cycle reached goes to cosim_cycle.txt in ngspice's current folder, through
    // DPI-C (cosim_regs.cpp: Verilator's own file functions fail under ngspice's shim).
    import "DPI-C" function void cosim_progress(input int cycle);

    asrota_ctrl u_ctrl (
        .clk_ref, .rst_n, .up, .fb, .en_dco, .div_rstb, .band, .fine, .dsm, .fc, .fc_req,
        .locked, .lol, .ovf,
        .reg_addr(cur[19:16]), .reg_wdata(cur[15:0]), .reg_we, .reg_rdata
    );

    // reg_rdata and the address's upper bits are not used by the bench
    logic unused;
    assign unused = ^{reg_rdata, cur[23:20]};
endmodule
