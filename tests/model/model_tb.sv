// ------------------------------------------------------------
// model_tb.sv   known answers of the read path model
// ------------------------------------------------------------
`timescale 1ns/1ps

module model_tb;

    real         vdd, iref;
    real         r_fuse [16];
    logic [15:0] s;
    logic        dis, disr, ben, ts1, ts2, ts5, lclk;
    logic        q, qb;
    integer      checks = 0;
    integer      failures = 0;

    efuse_model dut (
        .vdd(vdd), .iref(iref), .r_fuse(r_fuse), .s(s), .dis(dis), .disr(disr),
        .ben(ben), .ts1(ts1), .ts2(ts2), .ts5(ts5), .lclk(lclk), .q(q), .qb(qb)
    );

    // one read of fuse 0 in the sequencer's timing
    task automatic read_fuse(input real resistance, output logic bit_read);
        r_fuse[0] = resistance;
        s[0] = 1'b1;
        #10 dis = 1'b0; disr = 1'b0;
        #20 lclk = 1'b1;
        #10 bit_read = q; dis = 1'b1; disr = 1'b1;
        #10 s[0] = 1'b0;
        #20 lclk = 1'b0;
        #10;
    endtask

    // flip of the 2k tap, 24 steps over 0.75 to 1.25 of it
    task automatic flip_2k(output real resistance);
        real  low, high, middle;
        logic bit_read;
        low = 0.75 * dut.r_tap_2k;
        high = 1.25 * dut.r_tap_2k;
        for (int step = 0; step < 24; step++) begin
            middle = 0.5 * (low + high);
            read_fuse(middle, bit_read);
            if (bit_read === 1'b1) high = middle;
            else                   low = middle;
        end
        resistance = 0.5 * (low + high);
    endtask

    task automatic expect_near(input string name, input real value, input real expected, input real tolerance);
        checks++;
        if (value < expected - tolerance || value > expected + tolerance) begin
            failures++;
            $display("FAIL %s: %.4f, expected %.4f", name, value, expected);
        end
    endtask

    task automatic expect_bit(input string name, input logic value, input logic expected);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL %s: %b, expected %b", name, value, expected);
        end
    endtask

    real  flip;
    logic bit_read;

    initial begin
        vdd = 1.2;
        iref = 10e-6;
        for (int column = 0; column < 16; column++) r_fuse[column] = 500.0;
        s = 16'h0000;
        {dis, disr, ben, lclk} = 4'b1110;
        {ts1, ts2, ts5} = 3'b010;
        #1;

        // ideal path: equal mirrors, flat switch law, equal switches, no settling
        // A near-zero discharge switch leaves the preamp no memory of the last read.
        dut.k_f = 1.5;
        dut.k_r = 1.5;
        dut.r_switch = 100.0;
        dut.v_overdrive = 1e6;
        dut.r_dummy_2k = 100.0;
        dut.r_tap_2k = 2000.0;
        dut.v_offset = 0.0;
        dut.c_bl = 1e-18;
        dut.c_ref = 1e-18;
        dut.tau_preamp = 1e-12;
        dut.r_discharge = 1e-3;
        #80;

        // flip at the tap
        flip_2k(flip);
        expect_near("flip at the tap", flip, 2000.0, 0.5);

        // offset of +1 mV: flip 1 mV / 15 uA below the tap
        dut.v_offset = 1e-3;
        flip_2k(flip);
        expect_near("flip with +1 mV offset", flip, 2000.0 - 1e-3 / 15e-6, 0.5);
        dut.v_offset = -1e-3;
        flip_2k(flip);
        expect_near("flip with -1 mV offset", flip, 2000.0 + 1e-3 / 15e-6, 0.5);
        dut.v_offset = 0.0;

        // reference mirror 10 % high: flip at 1.1 (R_dummy + R_tap) - R_sw
        dut.k_r = 1.65;
        flip_2k(flip);
        expect_near("flip with k_r 1.1 k_f", flip, 1.1 * 2100.0 - 100.0, 0.5);
        dut.k_r = 1.5;

        // switch law: source at 30 mV of a 0.3 V overdrive, R_sw 100/0.9
        dut.v_overdrive = 0.3;
        dut.r_dummy_2k = 100.0 / 0.9;
        flip_2k(flip);
        expect_near("flip with the switch law", flip, 2000.0, 0.5);
        dut.v_overdrive = 1e6;
        dut.r_dummy_2k = 100.0;

        // preamp pole of 10 ns: 20 ns after the release the offset weighs 1/(1 - e^-2) more
        dut.tau_preamp = 10e-9;
        dut.v_offset = 1e-3;
        flip_2k(flip);
        expect_near("flip with a 10 ns preamp pole", flip, 2000.0 - 1e-3 / 15e-6 / (1.0 - $exp(-2.0)), 0.5);
        dut.tau_preamp = 1e-12;
        dut.v_offset = 0.0;

        // decisions far from the flip, and q held through the latch's reset
        read_fuse(1000.0, bit_read);
        expect_bit("1 kohm against 2k", bit_read, 1'b0);
        #30 expect_bit("0 held with the latch clock low", q, 1'b0);
        read_fuse(10000.0, bit_read);
        expect_bit("10 kohm against 2k", bit_read, 1'b1);
        #30 expect_bit("1 held with the latch clock low", q, 1'b1);
        expect_bit("qb the complement", qb, 1'b0);

        // no current: q follows the offset's sign, either order
        iref = 0.0;
        dut.v_offset = 1e-3;
        read_fuse(10000.0, bit_read);
        read_fuse(10000.0, bit_read);
        expect_bit("no IREF, offset positive", bit_read, 1'b1);
        dut.v_offset = -1e-3;
        read_fuse(10000.0, bit_read);
        read_fuse(10000.0, bit_read);
        expect_bit("no IREF, offset negative", bit_read, 1'b0);
        iref = 10e-6;
        ben = 1'b0;
        read_fuse(10000.0, bit_read);
        read_fuse(10000.0, bit_read);
        expect_bit("BEN low, offset negative", bit_read, 1'b0);
        dut.v_offset = 1e-3;
        read_fuse(10000.0, bit_read);
        read_fuse(10000.0, bit_read);
        expect_bit("BEN low, offset positive", bit_read, 1'b1);
        ben = 1'b1;
        dut.v_offset = 0.0;

        // supply below its guard
        vdd = 0.5;
        read_fuse(10000.0, bit_read);
        expect_bit("supply too low", bit_read, 1'bx);
        vdd = 1.2;

        $display("model_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0) $fatal(1, "model_tb failed");
        $finish;
    end

endmodule
