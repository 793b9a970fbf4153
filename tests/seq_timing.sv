// ------------------------------------------------------------
// seq_timing.sv   writes benches/timing.spice from efuse_seq
// ------------------------------------------------------------
`timescale 1ns/1ps

module seq_timing;

    localparam int STDOUT = 32'h8000_0001;

    logic        clk  = 1'b0;
    logic        en   = 1'b0;
    logic        porn = 1'b1;
    logic [1:0]  tm   = 2'b00;
    logic        q    = 1'b0;
    logic [15:0] s;
    logic        dis, disr, ben, ts1, ts2, ts5, lclk, dout, done;

    efuse_seq dut (.*);

    always #10 clk = ~clk;

    // edges of the first two fuse reads
    realtime select_rise = -1, select_fall = -1, next_select = -1;
    realtime dis_fall = -1, dis_rise = -1, lclk_rise = -1, lclk_fall = -1;

    always @(posedge s[0]) select_rise = $realtime;
    always @(negedge s[0]) select_fall = $realtime;
    always @(posedge s[1]) next_select = $realtime;
    always @(negedge dis) if (s[0] && dis_fall < 0) dis_fall = $realtime;
    always @(posedge dis) if (select_rise >= 0 && dis_rise < 0) dis_rise = $realtime;
    always @(posedge lclk) if (s[0] && lclk_rise < 0) lclk_rise = $realtime;
    always @(negedge lclk) if (select_rise >= 0 && lclk_fall < 0) lclk_fall = $realtime;

    initial begin
        #25 en = 1'b1;
        wait (next_select >= 0);
        $fdisplay(STDOUT, "* ------------------------------------------------------------");
        $fdisplay(STDOUT, "* timing.spice   read timing, written by tests/seq_timing.sv");
        $fdisplay(STDOUT, "* ------------------------------------------------------------");
        $fdisplay(STDOUT, "* Edges of one fuse read after its select edge, as efuse_seq gives them.");
        $fdisplay(STDOUT, ".param t_dis_fall  = %0.0fn", dis_fall - select_rise);
        $fdisplay(STDOUT, ".param t_lclk_rise = %0.0fn", lclk_rise - select_rise);
        $fdisplay(STDOUT, ".param t_dis_rise  = %0.0fn", dis_rise - select_rise);
        $fdisplay(STDOUT, ".param t_sel_fall  = %0.0fn", select_fall - select_rise);
        $fdisplay(STDOUT, ".param t_lclk_fall = %0.0fn", lclk_fall - select_rise);
        $fdisplay(STDOUT, ".param t_read      = %0.0fn", next_select - select_rise);
        $finish;
    end

    initial begin
        #100000;
        $fdisplay(STDOUT, "seq_timing: no second select edge");
        $fatal(1);
    end

endmodule
