// ------------------------------------------------------------
// row_dump.sv   one row read of efuse_seq, dumped for the datasheet
// ------------------------------------------------------------
`timescale 1ns/1ps

module row_dump;

    localparam realtime PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        en  = 1'b0;
    logic        porn = 1'b1;     // the power-on reset released, VDD up
    logic [1:0]  tm  = 2'b00;
    logic        q   = 1'b0;
    logic [15:0] s;
    logic        dis, disr, ben, ts1, ts2, ts5, lclk, dout, done;

    // fuse 0 is bit 0
    logic [15:0] pattern = 16'b1010_0011_0110_1010;

    efuse_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // healthy latch
    // The decision follows LCLK by 3 ns and holds until the next one, as the
    // SR latch does: DIS low with no column selected is the high check read.
    always @(posedge lclk) begin : latch_model
        logic decision;
        decision = 1'bx;
        if (dis)
            decision = 1'b0;
        else if (s == 16'd0)
            decision = 1'b1;
        else
            for (int i = 0; i < 16; i++)
                if (s == (16'd1 << i)) decision = pattern[i];
        q <= #3 decision;
    end

    // EN stays low for the first 45 ns, between clock edges, as after power-up
    string vcd;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "row.vcd";
        $dumpfile(vcd);
        $dumpvars(0, clk, en, tm, q, s, dis, disr, ben, lclk, dout, done, pattern);
        #45 en = 1'b1;
        wait (done);
        #(4 * PERIOD);
        en = 1'b0;
        #(2 * PERIOD);
        $finish;
    end

    initial begin
        #10000;
        $display("row_dump: no done flag within 10 us");
        $fatal(1);
    end

endmodule
