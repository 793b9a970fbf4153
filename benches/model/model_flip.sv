// ------------------------------------------------------------
// model_flip.sv   flip resistance of each tap on the model
// ------------------------------------------------------------
// Reads the model's own plusargs for the taps, and +vdd, +iref, +steps and
// the read's edges in ns (+t_dis_fall, +t_lclk_rise, +t_dis_rise,
// +t_sel_fall, +t_lclk_fall, +t_read).
`timescale 1ns/1ps

module model_flip;

    real         vdd, iref;
    real         r_fuse [16];
    logic [15:0] s;
    logic        dis, disr, ben, ts1, ts2, ts5, lclk;
    logic        q, qb;

    efuse_model dut (
        .vdd(vdd), .iref(iref), .r_fuse(r_fuse), .s(s), .dis(dis), .disr(disr),
        .ben(ben), .ts1(ts1), .ts2(ts2), .ts5(ts5), .lclk(lclk), .q(q), .qb(qb)
    );

    // read timing after the select edge
    real t_dis_fall  = 10.0;
    real t_lclk_rise = 30.0;
    real t_dis_rise  = 40.0;
    real t_sel_fall  = 50.0;
    real t_lclk_fall = 70.0;
    real t_read      = 80.0;
    integer steps    = 20;

    // one read of fuse 0, the bit as captured
    task automatic read_fuse(input real resistance, output logic bit_read);
        r_fuse[0] = resistance;
        s[0] = 1'b1;
        #(t_dis_fall);
        dis = 1'b0;
        disr = 1'b0;
        #(t_lclk_rise - t_dis_fall);
        lclk = 1'b1;
        #(t_dis_rise - t_lclk_rise);
        bit_read = q;
        dis = 1'b1;
        disr = 1'b1;
        #(t_sel_fall - t_dis_rise);
        s[0] = 1'b0;
        #(t_lclk_fall - t_sel_fall);
        lclk = 1'b0;
        #(t_read - t_lclk_fall);
    endtask

    // bisection over 0.5 to 1.5 of the tap, both ends checked first
    task automatic flip(input string name, input real tap);
        real  low, high, middle;
        logic bit_read;
        low = 0.5 * tap;
        high = 1.5 * tap;
        read_fuse(low, bit_read);
        if (bit_read !== 1'b0) begin
            $display("model: %s tap reads %b at 0.5 of the tap", name, bit_read);
            return;
        end
        read_fuse(high, bit_read);
        if (bit_read !== 1'b1) begin
            $display("model: %s tap reads %b at 1.5 of the tap", name, bit_read);
            return;
        end
        for (int step = 0; step < steps; step++) begin
            middle = 0.5 * (low + high);
            read_fuse(middle, bit_read);
            if (bit_read === 1'b1) high = middle;
            else                   low = middle;
        end
        $display("flip_model_%s = %.9e", name, 0.5 * (low + high));
    endtask

    initial begin
        vdd = 1.2;
        iref = 10e-6;
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("iref=%f", iref));
        void'($value$plusargs("steps=%d", steps));
        void'($value$plusargs("t_dis_fall=%f", t_dis_fall));
        void'($value$plusargs("t_lclk_rise=%f", t_lclk_rise));
        void'($value$plusargs("t_dis_rise=%f", t_dis_rise));
        void'($value$plusargs("t_sel_fall=%f", t_sel_fall));
        void'($value$plusargs("t_lclk_fall=%f", t_lclk_fall));
        void'($value$plusargs("t_read=%f", t_read));
        for (int column = 0; column < 16; column++) r_fuse[column] = 500.0;
        s = 16'h0000;
        dis = 1'b1;
        disr = 1'b1;
        ben = 1'b1;
        lclk = 1'b0;
        {ts1, ts2, ts5} = 3'b000;

        // settled bias before the first read
        #(t_read);

        {ts1, ts2, ts5} = 3'b100;
        flip("1k", dut.r_tap_1k);
        {ts1, ts2, ts5} = 3'b010;
        flip("2k", dut.r_tap_2k);
        {ts1, ts2, ts5} = 3'b001;
        flip("5k", dut.r_tap_5k);
        $finish;
    end

endmodule
