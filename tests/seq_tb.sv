// ------------------------------------------------------------
// seq_tb.sv   directed self-checking testbench of efuse_seq
// ------------------------------------------------------------
`timescale 1ns/1ps

module seq_tb;

    localparam int      STDOUT      = 32'h8000_0001;
    localparam realtime PERIOD      = 20.0;
    localparam int      READ_CYCLES = 4;
    localparam realtime READ_START  = 16 * PERIOD;
    localparam realtime FUSE_START  = READ_START + 2 * READ_CYCLES * PERIOD;
    localparam realtime SHIFT_START = FUSE_START + 16 * READ_CYCLES * PERIOD;
    localparam realtime DONE_START  = SHIFT_START + 16 * PERIOD;

    typedef enum int { HEALTHY, STUCK_LOW, STUCK_HIGH } fault_type;

    // the pin that starts and ends or aborts a read; the other is high
    typedef enum int { EN_PIN, PORN_PIN } pin_type;

    logic        clk = 1'b0;
    logic        en;
    logic        porn;
    logic [1:0]  tm;
    logic        q;
    logic [15:0] s;
    logic        dis, disr, ben, ts1, ts2, ts5, lclk, dout, done;

    efuse_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // the sequencer runs only while both resets are released
    wire         enabled = en && porn;

    // results
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string name);
        if (ok) passed++;
        else begin
            failed++;
            $fdisplay(STDOUT, "FAIL %s", name);
        end
    endtask

    // fuse, bit line and latch
    // The latch output is only driven from 3 ns to 20 ns after LCLK rises and
    // is x otherwise, so a capture at any edge but t = 40 ns shows as x.
    logic [15:0] pattern;
    fault_type   fault;

    function automatic logic decide();
        if (fault == STUCK_LOW)  return 1'b0;
        if (fault == STUCK_HIGH) return 1'b1;
        if (dis)                 return 1'b0;
        if (s == 16'd0)          return 1'b1;
        for (int i = 0; i < 16; i++)
            if (s == (16'd1 << i)) return pattern[i];
        return 1'bx;
    endfunction

    initial q = 1'bx;

    always @(posedge lclk) begin : latch_model
        logic decision;
        decision = decide();
        q <= #3  decision;
        q <= #20 1'bx;
    end

    // edge monitor
    realtime last_edge;
    realtime select_time [16];
    realtime select_fall [16];
    realtime latch_rise_time [18];
    realtime latch_fall_time [18];
    realtime discharge_fall_time [18];
    realtime discharge_rise_time [18];
    int      slot;
    int      off_edge_changes;
    int      multiple_selects;
    int      break_before_make;
    logic    [15:0] s_previous = 16'd0;

    always @(clk) last_edge = $realtime;

    always @(s) begin
        for (int i = 0; i < 16; i++) begin
            if (s[i] === 1'b1 && s_previous[i] !== 1'b1) select_time[i] = $realtime;
            if (s[i] === 1'b0 && s_previous[i] === 1'b1) begin
                select_fall[i] = $realtime;
                if (enabled && dis !== 1'b1) break_before_make++;
            end
        end
        if ($countones(s) > 1) multiple_selects++;
        s_previous = s;
    end

    // slot counts latch clocks: 0 and 1 are the check reads, 2 + i fuse i
    always @(posedge lclk) begin
        if (slot < 18) latch_rise_time[slot] = $realtime;
        slot++;
    end
    always @(negedge lclk) if (enabled && slot >= 1 && slot <= 18) latch_fall_time[slot - 1] = $realtime;

    always @(negedge dis) begin
        if (slot < 18) discharge_fall_time[slot] = $realtime;
        if (slot >= 2 && s === 16'd0) break_before_make++;
    end
    always @(posedge dis) if (enabled && slot >= 1 && slot <= 18) discharge_rise_time[slot - 1] = $realtime;

    realtime done_rise;
    always @(posedge done) done_rise = $realtime;

    always @(s, dis, disr, ben, ts1, ts2, ts5, lclk, dout, done)
        if (enabled && $realtime != last_edge) off_edge_changes++;

    // expected outputs, tau from the first edge after the synchroniser
    typedef struct packed {
        logic [15:0] s;
        logic        dis, disr, ben, ts1, ts2, ts5, lclk, dout, done;
    } outputs_type;

    function automatic outputs_type reset_values();
        outputs_type o;
        o     = '0;
        o.dis  = 1'b1;
        o.disr = 1'b1;
        return o;
    endfunction

    function automatic outputs_type expected(realtime tau, logic [1:0] mode,
                                             logic [15:0] bits, logic pass);
        outputs_type o;
        logic [15:0] select;
        o      = reset_values();
        select = 16'd0;
        if (tau < 0) return o;
        if (tau < SHIFT_START) begin
            o.ben = 1'b1;
            o.ts1 = (mode == 2'b01);
            o.ts2 = (mode == 2'b00) || (mode == 2'b11);
            o.ts5 = (mode == 2'b10);
        end
        for (int k = 0; k < 18; k++) begin
            realtime t0;
            t0 = READ_START + READ_CYCLES * PERIOD * k;
            if (tau >= t0 + 30 && tau < t0 + 70)         o.lclk = 1'b1;
            if (k >= 1 && tau >= t0 + 10 && tau < t0 + 40) o.dis = 1'b0;
            if (tau >= t0 + 10 && tau < t0 + 40)            o.disr = 1'b0;
            if (k >= 2 && tau >= t0 && tau < t0 + 50)    select[k - 2] = 1'b1;
        end
        o.s = select;
        if (tau >= SHIFT_START && tau < DONE_START)
            o.dout = bits[int'($floor((tau - SHIFT_START) / PERIOD))];
        if (tau >= DONE_START) o.done = pass;
        return o;
    endfunction

    function automatic outputs_type observed();
        outputs_type o;
        o.s    = s;
        o.dis  = dis;
        o.disr = disr;
        o.ben  = ben;
        o.ts1  = ts1;
        o.ts2  = ts2;
        o.ts5  = ts5;
        o.lclk = lclk;
        o.dout = dout;
        o.done = done;
        return o;
    endfunction

    function automatic string describe(realtime tau, outputs_type got, outputs_type want);
        string text;
        $sformat(text, "(first at %0.1f ns after the start:", tau);
        if (got.s    !== want.s)    $sformat(text, "%s s %h not %h", text, got.s, want.s);
        if (got.dis  !== want.dis)  $sformat(text, "%s dis %b", text, got.dis);
        if (got.disr !== want.disr) $sformat(text, "%s disr %b", text, got.disr);
        if (got.ben  !== want.ben)  $sformat(text, "%s ben %b", text, got.ben);
        if (got.ts1  !== want.ts1)  $sformat(text, "%s ts1 %b", text, got.ts1);
        if (got.ts2  !== want.ts2)  $sformat(text, "%s ts2 %b", text, got.ts2);
        if (got.ts5  !== want.ts5)  $sformat(text, "%s ts5 %b", text, got.ts5);
        if (got.lclk !== want.lclk) $sformat(text, "%s lclk %b", text, got.lclk);
        if (got.dout !== want.dout) $sformat(text, "%s dout %b", text, got.dout);
        if (got.done !== want.done) $sformat(text, "%s done %b", text, got.done);
        return {text, ")"};
    endfunction

    function automatic string pin_name(input pin_type pin);
        return pin == PORN_PIN ? "porn" : "en";
    endfunction

    task automatic drive(input pin_type pin, input logic value);
        if (pin == PORN_PIN) porn = value;
        else                 en   = value;
    endtask

    // one read, optionally aborted at abort_at (ns after the first edge)
    // pin rises to start the read and falls to end or abort it; the other
    // pin is high throughout.
    task automatic read(input string name, input logic [1:0] mode,
                        input logic [15:0] fuses, input fault_type latch_fault,
                        input realtime abort_at = -1.0,
                        input logic [1:0] mode_late = 2'bxx,
                        input pin_type pin = EN_PIN);
        logic [15:0] bits;
        logic        pass;
        realtime     start, tau;
        int          mismatches;
        string       first_mismatch;
        outputs_type got, want;

        pattern = fuses;
        fault   = latch_fault;
        tm      = mode;
        case (latch_fault)
            HEALTHY:    begin bits = fuses;    pass = 1'b1; end
            STUCK_LOW:  begin bits = 16'h0000; pass = 1'b0; end
            STUCK_HIGH: begin bits = 16'hffff; pass = 1'b0; end
        endcase

        slot = 0;
        off_edge_changes = 0;
        multiple_selects = 0;
        break_before_make = 0;
        done_rise = -1.0;
        for (int i = 0; i < 16; i++) begin
            select_time[i] = -1.0;
            select_fall[i] = -1.0;
        end
        for (int k = 0; k < 18; k++) begin
            latch_rise_time[k]     = -1.0;
            latch_fall_time[k]     = -1.0;
            discharge_fall_time[k] = -1.0;
            discharge_rise_time[k] = -1.0;
        end
        mismatches = 0;
        first_mismatch = "";

        // The read's pin low, then the other high: the sequencer stays in
        // reset. The read's pin rises 5 ns after a rising edge.
        drive(pin, 1'b0);
        #1 drive(pin == PORN_PIN ? EN_PIN : PORN_PIN, 1'b1);
        @(posedge clk);
        #5 drive(pin, 1'b1);
        start = $realtime + 15 + 2 * PERIOD;

        // compare every half cycle at its middle
        forever begin
            #(PERIOD / 2);
            tau = $realtime - start;
            if (mode_late !== 2'bxx && tau > 100 && tm !== mode_late) tm = mode_late;
            if (abort_at >= 0 && tau >= abort_at) break;
            got  = observed();
            want = expected(tau, mode, bits, pass);
            if (got !== want) begin
                mismatches++;
                if (first_mismatch == "")
                    first_mismatch = describe(tau, got, want);
            end
            if (tau > DONE_START + 5 * PERIOD) break;
        end

        if (abort_at >= 0) begin
            // abort: the pin falls off the clock edges, outputs return at once
            #2 drive(pin, 1'b0);
            #0.001;
            check(observed() === reset_values(),
                  {name, ": outputs reset at once when ", pin_name(pin), " falls"});
            repeat (3) @(posedge clk);
            #1 check(observed() === reset_values(),
                     {name, ": outputs held in reset while ", pin_name(pin), " low"});
            check(mismatches == 0, {name, ": waveform up to the abort ", first_mismatch});
            return;
        end

        check(mismatches == 0, {name, ": every output at every half cycle ", first_mismatch});
        check(off_edge_changes == 0, {name, ": outputs change only at clock edges"});
        check(multiple_selects == 0, {name, ": at most one select high"});
        check(break_before_make == 0, {name, ": make-before-break at both select edges"});

        // edges relative to each select edge
        begin
            int bad_rise = 0, bad_dis_fall = 0, bad_lclk_rise = 0, bad_lclk_fall = 0;
            int bad_dis_rise = 0, bad_s_fall = 0, bad_next = 0;
            for (int i = 0; i < 16; i++) begin
                realtime t0;
                t0 = select_time[i];
                if (t0 != start + FUSE_START + READ_CYCLES * PERIOD * i) bad_rise++;
                if (discharge_fall_time[i + 2] - t0 != 10) bad_dis_fall++;
                if (latch_rise_time[i + 2]     - t0 != 30) bad_lclk_rise++;
                if (latch_fall_time[i + 2]     - t0 != 70) bad_lclk_fall++;
                if (discharge_rise_time[i + 2] - t0 != 40) bad_dis_rise++;
                if (select_fall[i]             - t0 != 50) bad_s_fall++;
                if (i < 15 && select_time[i + 1] - t0 != READ_CYCLES * PERIOD) bad_next++;
            end
            check(bad_rise == 0,      {name, ": select edges at rising clock edges, a read apart"});
            check(bad_dis_fall == 0,  {name, ": dis falls 10 ns after the select edge"});
            check(bad_lclk_rise == 0, {name, ": lclk rises 30 ns after the select edge"});
            check(bad_lclk_fall == 0, {name, ": lclk falls 70 ns after the select edge, once deselected"});
            check(bad_dis_rise == 0,  {name, ": dis rises 40 ns after the select edge"});
            check(bad_s_fall == 0,    {name, ": select falls 50 ns after the select edge"});
            check(bad_next == 0,      {name, ": next select one read after the select edge"});

            // check reads: lclk at 30 ns, dis held high in the first
            check(latch_rise_time[0] == start + READ_START + 30 &&
                  latch_rise_time[1] == start + READ_START + READ_CYCLES * PERIOD + 30,
                  {name, ": check read latch clocks at 30 ns"});
            check(discharge_fall_time[0] < 0 && discharge_fall_time[1] == start + READ_START + READ_CYCLES * PERIOD + 10,
                  {name, ": dis high through the first check read only"});
        end

        // done and its time: two cycles after the shift-out
        if (pass) check(done_rise == start + DONE_START,
                        {name, ": done rises at the end of the shift-out"});
        else      check(done_rise < 0, {name, ": done stays low after a failed check read"});

        // second read follows after the pin's fall
        #3 drive(pin, 1'b0);
        #0.001 check(observed() === reset_values(),
                     {name, ": outputs reset when ", pin_name(pin), " falls"});
        repeat (2) @(posedge clk);
    endtask

    // power-up with en high and porn high, then reset by en
    task automatic power_up;
        int unknown;
        en = 1'b1;
        porn = 1'b1;
        tm = 2'b00;
        fault = HEALTHY;
        pattern = 16'h0000;
        repeat (4) @(posedge clk);
        #3 en = 1'b0;
        unknown = 0;
        repeat (20) begin
            #1 if ($isunknown(observed())) unknown++;
            #9;
        end
        $fdisplay(STDOUT, "unknown outputs after reset: %0d", unknown);
        check(unknown == 0, "power-up with en high: no x on any output after en falls");
    endtask

    initial begin
        power_up();

        // four modes, four patterns
        read("tm 00", 2'b00, 16'b1001_1101_0010_1011, HEALTHY);
        read("tm 01", 2'b01, 16'b0110_0010_1101_0100, HEALTHY);
        read("tm 10", 2'b10, 16'b1000_0000_0000_0001, HEALTHY);
        read("tm 11", 2'b11, 16'b0111_1111_1111_1110, HEALTHY);

        // tm moves after the start of the row
        read("tm 01 then 10", 2'b01, 16'hA5C3, HEALTHY, -1.0, 2'b10);

        // check reads: each one wrong alone
        read("latch stuck low",  2'b00, 16'h1234, STUCK_LOW);
        read("latch stuck high", 2'b00, 16'h1234, STUCK_HIGH);

        // aborts, each followed by a full read
        read("abort at fuse 7 with dis low", 2'b10, 16'hBEEF, HEALTHY,
             FUSE_START + 7 * READ_CYCLES * PERIOD + 15);
        read("read after abort", 2'b10, 16'h4321, HEALTHY);
        read("abort with lclk high", 2'b01, 16'hFFFF, HEALTHY,
             FUSE_START + 11 * READ_CYCLES * PERIOD + 33);
        read("abort in shift-out", 2'b00, 16'h00FF, HEALTHY, SHIFT_START + 7 * PERIOD + 5);
        read("abort in settling", 2'b00, 16'h00FF, HEALTHY, 5 * PERIOD + 5);
        read("abort after done", 2'b11, 16'h8001, HEALTHY, DONE_START + 2 * PERIOD + 5);
        read("final read", 2'b00, 16'h5A5A, HEALTHY);

        // the power-on reset with en high: reads started by its rise,
        // aborted by its fall, each followed by a full read
        read("porn: tm 00", 2'b00, 16'b1001_1101_0010_1011, HEALTHY, -1.0, 2'bxx, PORN_PIN);
        read("porn: abort at fuse 7 with dis low", 2'b10, 16'hBEEF, HEALTHY,
             FUSE_START + 7 * READ_CYCLES * PERIOD + 15, 2'bxx, PORN_PIN);
        read("porn: read after abort", 2'b10, 16'h4321, HEALTHY, -1.0, 2'bxx, PORN_PIN);
        read("porn: abort with lclk high", 2'b01, 16'hFFFF, HEALTHY,
             FUSE_START + 11 * READ_CYCLES * PERIOD + 33, 2'bxx, PORN_PIN);
        read("porn: abort after done", 2'b11, 16'h8001, HEALTHY, DONE_START + 2 * PERIOD + 5,
             2'bxx, PORN_PIN);
        read("porn: latch stuck high", 2'b00, 16'h1234, STUCK_HIGH, -1.0, 2'bxx, PORN_PIN);
        read("en after porn: final read", 2'b01, 16'hA55A, HEALTHY);

        $fdisplay(STDOUT, "%0d passed, %0d failed", passed, failed);
        if (failed > 0) $stop;
        $finish;
    end

endmodule
