// Testbench of the activity run (flow/activity.py writes stim.txt and reads tb_out.txt):
// asrota_ctrl (the routed netlist, or the RTL) driven by timed events, one a line,
// "time_ps code a b c":
//   0 clk_ref = a      1 up = a      2 fb = a      3 reg_we, reg_addr, reg_wdata = a, b, c
//   4 rst_n = a        5 record cycle a's outputs  6 start the VCD  7 stop the VCD
// Records: "cycle en_dco div_rstb band fine dsm locked lol ovf fc fc_req" (decimal).
`timescale 1ps/1ps
module tb_activity;
    reg clk_ref = 1'b1, rst_n = 1'b1, up = 1'b0, fb = 1'b0, reg_we = 1'b0;
    reg [3:0] reg_addr = 4'd0;
    reg [15:0] reg_wdata = 16'd0;
    wire en_dco, div_rstb, dsm, fc_req, locked, lol, ovf;
    wire [6:0] band;
    wire [31:0] fine;
    wire [5:0] fc;
    wire [15:0] reg_rdata;
    asrota_ctrl dut (.clk_ref(clk_ref), .rst_n(rst_n), .up(up), .fb(fb), .en_dco(en_dco),
        .div_rstb(div_rstb), .band(band), .fine(fine), .dsm(dsm), .fc(fc), .fc_req(fc_req),
        .locked(locked), .lol(lol), .ovf(ovf), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata));
    integer fd, fo, r, code, a, b, c;
    reg [63:0] t;
    initial begin
        fd = $fopen("stim.txt", "r");
        fo = $fopen("tb_out.txt", "w");
        if (fd == 0 || fo == 0) begin
            $display("tb_activity: cannot open stim.txt or tb_out.txt");
            $finish;
        end
        r = $fscanf(fd, "%d %d %d %d %d\n", t, code, a, b, c);
        while (r == 5) begin
            if (t > $time) #(t - $time);
            case (code)
                0: clk_ref = a[0];
                1: up = a[0];
                2: fb = a[0];
                3: begin reg_we = a[0]; reg_addr = b[3:0]; reg_wdata = c[15:0]; end
                4: rst_n = a[0];
                5: $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", a, en_dco,
                             div_rstb, band, fine, dsm, locked, lol, ovf, fc, fc_req);
                6: begin $dumpfile("activity.vcd"); $dumpvars(0, dut); end
                7: $dumpoff;
                default: begin $display("tb_activity: unknown event code %0d", code); $finish; end
            endcase
            r = $fscanf(fd, "%d %d %d %d %d\n", t, code, a, b, c);
        end
        $fdisplay(fo, "end");
        $fclose(fo);
        $finish;
    end
endmodule
