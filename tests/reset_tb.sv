// ------------------------------------------------------------
// reset_tb.sv   unknown outputs of efuse_seq after reset
// ------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

    localparam int      STDOUT = 32'h8000_0001;
    localparam realtime PERIOD = 20.0;
    localparam realtime ROW    = 120 * PERIOD;

    typedef struct packed {
        logic [15:0] s;
        logic        dis, disr, ben, ts1, ts2, ts5, lclk, dout, done;
    } outputs_type;

    // clocks: one running, one never toggled
    logic clk     = 1'b0;
    logic stopped = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // The latch output is unknown throughout: no output may depend on it
    // once en or porn is low.
    wire  q = 1'bx;

    // one sequencer a power-up case
    localparam int CASES = 10;
    logic        en [CASES];
    logic        porn [CASES];
    logic [1:0]  tm [CASES];
    wire [$bits(outputs_type) - 1:0] out [CASES];
    string       case_name [CASES] = '{"en high at power-up, then low",
                                       "en low from power-up",
                                       "en unknown at power-up, then low",
                                       "en high at power-up, then low, clock stopped",
                                       "porn low from power-up, en high",
                                       "porn low from power-up, en unknown",
                                       "porn unknown at power-up, then low, en high",
                                       "porn high at power-up, then low, en high",
                                       "porn low from power-up, en high, clock stopped",
                                       "porn high at power-up, then low, en high, clock stopped"};

    function automatic bit clock_stopped(input int k);
        return k == 3 || k == 8 || k == 9;
    endfunction

    genvar k;
    for (k = 0; k < CASES; k++) begin : power_up
        wire outputs_type o;
        efuse_seq sequencer (.clk(clock_stopped(k) ? stopped : clk), .en(en[k]), .porn(porn[k]),
                             .tm(tm[k]), .q(q),
                             .s(o.s), .dis(o.dis), .disr(o.disr), .ben(o.ben),
                             .ts1(o.ts1), .ts2(o.ts2), .ts5(o.ts5), .lclk(o.lclk),
                             .dout(o.dout), .done(o.done));
        assign out[k] = o;
    end

    // two sequencers, one whose en and one whose porn falls at every point
    // of a row, the other input held high
    logic        en_row   = 1'b0;
    logic        porn_row = 1'b0;
    logic [1:0]  tm_row   = 2'b00;
    outputs_type out_row, out_porn_row;

    efuse_seq row_sequencer (.clk(clk), .en(en_row), .porn(1'b1), .tm(tm_row), .q(q),
                             .s(out_row.s), .dis(out_row.dis), .disr(out_row.disr),
                             .ben(out_row.ben), .ts1(out_row.ts1), .ts2(out_row.ts2),
                             .ts5(out_row.ts5), .lclk(out_row.lclk), .dout(out_row.dout),
                             .done(out_row.done));

    efuse_seq porn_row_sequencer (.clk(clk), .en(1'b1), .porn(porn_row), .tm(tm_row), .q(q),
                                  .s(out_porn_row.s), .dis(out_porn_row.dis),
                                  .disr(out_porn_row.disr), .ben(out_porn_row.ben),
                                  .ts1(out_porn_row.ts1), .ts2(out_porn_row.ts2),
                                  .ts5(out_porn_row.ts5), .lclk(out_porn_row.lclk),
                                  .dout(out_porn_row.dout), .done(out_porn_row.done));

    // results
    int unknown_outputs = 0;
    int samples         = 0;

    function automatic int unknown_bits(input outputs_type o);
        int count = 0;
        for (int i = 0; i < $bits(o); i++) if ($isunknown(o[i])) count++;
        return count;
    endfunction

    task automatic sample(input outputs_type o, input string name);
        int count;
        count = unknown_bits(o);
        samples++;
        if (count > 0) begin
            unknown_outputs += count;
            $fdisplay(STDOUT, "UNKNOWN %s at %0.3f ns: %0d outputs (s %b dis %b disr %b ben %b ts %b%b%b lclk %b dout %b done %b)",
                      name, $realtime, count, o.s, o.dis, o.disr, o.ben, o.ts1, o.ts2, o.ts5,
                      o.lclk, o.dout, o.done);
        end
    endtask

    // power-up cases, sampled over four cycles after en or porn is low
    // The inputs take their power-up values once every always block waits
    // on its edges (#0), as a level-sensitive clear would act on them.
    initial begin
        #0;
        en   = '{1'b1, 1'b0, 1'bx, 1'b1, 1'b1, 1'bx, 1'b1, 1'b1, 1'b1, 1'b1};
        porn = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'bx, 1'b1, 1'b0, 1'b1};
        for (int k = 0; k < CASES; k++) tm[k] = 2'bxx;
        #(5 * PERIOD + 3);
        en[0]   = 1'b0;
        en[2]   = 1'b0;
        en[3]   = 1'b0;
        porn[6] = 1'b0;
        porn[7] = 1'b0;
        porn[9] = 1'b0;
        #0.001;
        repeat (8) begin
            for (int k = 0; k < CASES; k++) sample(out[k], case_name[k]);
            #(PERIOD / 2);
        end
    end

    // en, and porn, fall at every 2.5 ns of a row, edges included
    initial begin
        #(10 * PERIOD);
        for (realtime abort = 0; abort < ROW; abort += 2.5) begin
            @(posedge clk);
            tm_row   = 2'bxx;
            en_row   = 1'b1;
            porn_row = 1'b1;
            #(abort);
            en_row   = 1'b0;
            porn_row = 1'b0;
            #0.001;
            sample(out_row, $sformatf("en low %0.1f ns into a row", abort));
            sample(out_porn_row, $sformatf("porn low %0.1f ns into a row", abort));
            repeat (2) @(posedge clk);
            #1;
            sample(out_row, $sformatf("en low %0.1f ns into a row, two cycles on", abort));
            sample(out_porn_row, $sformatf("porn low %0.1f ns into a row, two cycles on", abort));
        end
        $fdisplay(STDOUT, "samples = %0d", samples);
        $fdisplay(STDOUT, "unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
