// ------------------------------------------------------------
// logic_tb.sv   self-checking bench of efuse_seq around efuse_model
// ------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    localparam int      STDOUT      = 32'h8000_0001;
    localparam realtime PERIOD      = 20.0;
    localparam int      READ_CYCLES = 4;
    localparam realtime READ_START  = 16 * PERIOD;
    localparam realtime FUSE_START  = READ_START + 2 * READ_CYCLES * PERIOD;
    localparam realtime SHIFT_START = FUSE_START + 16 * READ_CYCLES * PERIOD;
    localparam realtime DONE_START  = SHIFT_START + 16 * PERIOD;

    typedef enum int { HEALTHY, STUCK_LOW, STUCK_HIGH } fault_type;

    // the pin that starts, restarts, aborts or ends a read; the other is high
    typedef enum int { EN_PIN, PORN_PIN } pin_type;

    // sequencer and read path
    logic        clk = 1'b0;
    logic        en;
    logic        porn;
    logic [1:0]  tm;
    wire         q, qb;
    logic [15:0] s;
    logic        dis, disr, ben, ts1, ts2, ts5, lclk, dout, done;
    real         vdd  = 1.2;
    real         iref = 10.0e-6;
    real         r_fuse [16];

    efuse_seq sequencer (.*);

    efuse_model model (.vdd(vdd), .iref(iref), .r_fuse(r_fuse), .s(s), .dis(dis),
                       .disr(disr), .ben(ben), .ts1(ts1), .ts2(ts2), .ts5(ts5),
                       .lclk(lclk), .q(q), .qb(qb));

    always #(PERIOD / 2) clk = ~clk;

    // the sequencer runs only while both resets are released
    wire         enabled = en && porn;

    // fuse rows, fuse 0 first
    // Each row holds a pair of fuses 10 % either side of every tap, so that
    // a read against the wrong tap changes at least two bits.
    real row_a [16] = '{  500.0, 10000.0,   900.0,  1100.0,
                         1800.0,  2200.0,  4500.0,  5500.0,
                          700.0,  1500.0,  3000.0,  7000.0,
                        10000.0,   500.0,  2500.0,  8000.0 };
    real row_b [16] = '{10000.0,   500.0,  5500.0,  4500.0,
                         2200.0,  1800.0,  1100.0,   900.0,
                        10000.0,   600.0,  6000.0,  1200.0,
                         2600.0,   500.0, 10000.0,  3500.0 };

    task automatic load_row(input bit second);
        for (int i = 0; i < 16; i++) r_fuse[i] = second ? row_b[i] : row_a[i];
    endtask

    function automatic real tap_of(input logic [1:0] mode);
        case (mode)
            2'b01:   return 1000.0;
            2'b10:   return 5000.0;
            default: return 2000.0;
        endcase
    endfunction

    function automatic logic [15:0] answer(input logic [1:0] mode);
        logic [15:0] bits;
        for (int i = 0; i < 16; i++) bits[i] = r_fuse[i] > tap_of(mode);
        return bits;
    endfunction

    // results
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name);
        checks++;
        if (!ok) begin
            failures++;
            $fdisplay(STDOUT, "FAIL %s", name);
        end
    endtask

    // outputs
    typedef struct packed {
        logic [15:0] s;
        logic        dis, disr, ben, ts1, ts2, ts5, lclk, dout, done;
    } outputs_type;

    function automatic outputs_type observed();
        return '{s, dis, disr, ben, ts1, ts2, ts5, lclk, dout, done};
    endfunction

    function automatic outputs_type idle();
        outputs_type o;
        o      = '0;
        o.dis  = 1'b1;
        o.disr = 1'b1;
        return o;
    endfunction

    // edge monitor
    bit          watching = 0;
    logic [2:0]  taps_wanted;
    realtime     select_rise [16];
    realtime     select_fall [16];
    realtime     latch_rise [18];
    realtime     latch_fall [18];
    realtime     discharge_fall [16];
    realtime     discharge_rise [16];
    realtime     reference_fall [16];
    realtime     reference_rise [16];
    int          fuse;
    realtime     select_change, discharge_change, latch_fall_last, done_rise;
    int          latch_rises, latch_falls;
    int          multiple_selects, early_latch_falls, wrong_taps, bias_off;
    logic [15:0] s_previous;

    task automatic clear_monitor();
        for (int i = 0; i < 16; i++) begin
            select_rise[i] = -1.0;
            select_fall[i] = -1.0;
            discharge_fall[i] = -1.0;
            discharge_rise[i] = -1.0;
            reference_fall[i] = -1.0;
            reference_rise[i] = -1.0;
        end
        fuse              = -1;
        for (int k = 0; k < 18; k++) begin
            latch_rise[k] = -1.0;
            latch_fall[k] = -1.0;
        end
        select_change     = -1.0;
        discharge_change  = -1.0;
        latch_fall_last   = -1.0;
        done_rise         = -1.0;
        latch_rises       = 0;
        latch_falls       = 0;
        multiple_selects  = 0;
        early_latch_falls = 0;
        wrong_taps        = 0;
        bias_off          = 0;
        s_previous        = s;
    endtask

    always @(s) if (watching) begin
        for (int i = 0; i < 16; i++) begin
            if (s[i] === 1'b1 && s_previous[i] !== 1'b1) begin
                select_rise[i] = $realtime;
                fuse           = i;
            end
            if (s[i] === 1'b0 && s_previous[i] === 1'b1) select_fall[i] = $realtime;
        end
        if ($countones(s) > 1) multiple_selects++;
        if (enabled && latch_fall_last == $realtime) early_latch_falls++;
        select_change = $realtime;
        s_previous    = s;
    end

    always @(dis) if (watching) begin
        if (enabled && latch_fall_last == $realtime) early_latch_falls++;
        discharge_change = $realtime;
    end

    // discharge edges of the fuse selected last
    always @(negedge dis)  if (watching && enabled && fuse >= 0) discharge_fall[fuse] = $realtime;
    always @(posedge dis)  if (watching && enabled && fuse >= 0) discharge_rise[fuse] = $realtime;
    always @(negedge disr) if (watching && enabled && fuse >= 0) reference_fall[fuse] = $realtime;
    always @(posedge disr) if (watching && enabled && fuse >= 0) reference_rise[fuse] = $realtime;

    // The decision must happen at the mode's tap with the bias on.
    always @(posedge lclk) if (watching) begin
        if (latch_rises < 18) latch_rise[latch_rises] = $realtime;
        latch_rises++;
        if ({ts1, ts2, ts5} !== taps_wanted) wrong_taps++;
        if (ben !== 1'b1) bias_off++;
    end

    // The latch's reset kick must find the column deselected and BL held by
    // DIS, so S and DIS must have settled before this edge, not at it. An
    // edge of S or DIS in the same time step is caught by whichever of the
    // two monitors runs second.
    always @(negedge lclk) if (watching && enabled) begin
        if (latch_falls < 18) latch_fall[latch_falls] = $realtime;
        latch_falls++;
        latch_fall_last = $realtime;
        if (s !== 16'd0 || select_change == $realtime ||
            dis !== 1'b1 || discharge_change == $realtime) early_latch_falls++;
    end

    always @(posedge done) if (watching) done_rise = $realtime;

    function automatic string pin_name(input pin_type pin);
        return pin == PORN_PIN ? "porn" : "en";
    endfunction

    task automatic drive(input pin_type pin, input logic value);
        if (pin == PORN_PIN) porn = value;
        else                 en   = value;
    endtask

    // The read's pin low, then the other pin high: the sequencer stays in
    // reset throughout.
    task automatic hand_over(input pin_type pin);
        drive(pin, 1'b0);
        #1 drive(pin == PORN_PIN ? EN_PIN : PORN_PIN, 1'b1);
    endtask

    // en or porn low: outputs at idle at once and held there
    task automatic disable_and_check(input string name, input pin_type pin = EN_PIN);
        watching = 0;
        #3 drive(pin, 1'b0);
        #0.001 check(observed() === idle(), {name, ": outputs at idle when ", pin_name(pin), " falls"});
        repeat (3) @(posedge clk);
        #1 check(observed() === idle(), {name, ": outputs held at idle while ", pin_name(pin), " low"});
    endtask

    // en or porn rises off the clock edges; the row starts on the third
    // rising edge
    task automatic enable(input pin_type pin, output realtime start);
        @(posedge clk);
        #5 drive(pin, 1'b1);
        repeat (3) @(posedge clk);
        start = $realtime;
    endtask

    task automatic wait_until(input realtime t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // one read of the loaded row
    // start: the pin whose rise starts the read; stop: the pin whose low
    // pulse restarts it, whose fall aborts it, and that falls at its end.
    task automatic read(input string       name,
                        input logic [1:0]  mode,
                        input fault_type   latch_fault = HEALTHY,
                        input realtime     abort_at    = -1.0,
                        input realtime     restart_at  = -1.0,
                        input logic [1:0]  mode_late   = 2'bxx,
                        input pin_type     start_pin   = EN_PIN,
                        input pin_type     stop_pin    = EN_PIN);
        logic [15:0] want, got;
        logic        pass, dout_stray;
        realtime     start;
        string       text;

        tm          = mode;
        taps_wanted = {mode == 2'b01, (mode == 2'b00) || (mode == 2'b11), mode == 2'b10};
        want        = answer(mode);
        pass        = (iref > 0.0);
        case (latch_fault)
            STUCK_LOW:  begin force q = 1'b0; want = 16'h0000; pass = 1'b0; end
            STUCK_HIGH: begin force q = 1'b1; want = 16'hffff; pass = 1'b0; end
            default:    release q;
        endcase

        if (start_pin == PORN_PIN ? (porn !== 1'b0 || en !== 1'b1) : (en !== 1'b0 || porn !== 1'b1))
            hand_over(start_pin);
        clear_monitor();
        watching = 1;
        enable(start_pin, start);

        // a short low pulse on en or porn restarts the row from its beginning
        if (restart_at >= 0) begin
            wait_until(start + restart_at);
            drive(stop_pin, 1'b0);
            #4 drive(stop_pin, 1'b1);
            #0.001 clear_monitor();
            repeat (3) @(posedge clk);
            start = $realtime;
        end

        if (mode_late !== 2'bxx) begin
            #100 tm = mode_late;
        end

        if (abort_at >= 0) begin
            wait_until(start + abort_at);
            check(early_latch_falls == 0 && multiple_selects == 0,
                  {name, ": lclk and select edges up to the abort"});
            disable_and_check(name, stop_pin);
            release q;
            return;
        end

        // shift-out sampled at the middle of each bit
        dout_stray = 1'b0;
        wait_until(start + SHIFT_START - PERIOD / 2);
        if (dout !== 1'b0) dout_stray = 1'b1;
        for (int k = 0; k < 16; k++) begin
            wait_until(start + SHIFT_START + k * PERIOD + PERIOD / 2);
            got[k] = dout;
        end
        wait_until(start + DONE_START + 5 * PERIOD);
        if (dout !== 1'b0) dout_stray = 1'b1;

        if (iref > 0.0) begin
            $sformat(text, "%s: dout fuse 0 first, %b read, %b wanted (fuse 15 on the left)",
                     name, got, want);
            check(got === want, text);
        end
        check(!dout_stray, {name, ": dout low outside the shift-out"});

        if (pass) begin
            $sformat(text, "%s: done rises at the end of the shift-out (%0.1f ns, %0.1f wanted)",
                     name, done_rise - start, DONE_START);
            check(done_rise == start + DONE_START, text);
            check(done === 1'b1, {name, ": done held high until ", pin_name(stop_pin), " falls"});
        end else
            check(done_rise < 0 && done === 1'b0, {name, ": done stays low after a failed check read"});

        // latch clock against the select edges
        begin
            int bad_select = 0, bad_rise = 0, bad_fall = 0, bad_discharge = 0, bad_deselect = 0;
            for (int i = 0; i < 16; i++) begin
                realtime t0;
                t0 = select_rise[i];
                if (t0 != start + FUSE_START + READ_CYCLES * PERIOD * i) bad_select++;
                if (latch_rise[i + 2] - t0 != 30) bad_rise++;
                if (latch_fall[i + 2] - t0 != 70 || latch_fall[i + 2] <= select_fall[i])
                    bad_fall++;
                if (discharge_fall[i] - t0 != 10 || discharge_rise[i] - t0 != 40 ||
                    reference_fall[i] - t0 != 10 || reference_rise[i] - t0 != 40)
                    bad_discharge++;
                if (select_fall[i] - t0 != 50) bad_deselect++;
            end
            check(bad_select == 0, {name, ": select edges a read apart on rising clock edges"});
            check(bad_discharge == 0, {name, ": dis and disr low from 10 ns to 40 ns after each select edge"});
            check(bad_deselect == 0, {name, ": select falls 50 ns after its edge"});
            check(bad_rise == 0, {name, ": lclk rises 30 ns after each select edge"});
            check(bad_fall == 0, {name, ": lclk falls 70 ns after each select edge, after s"});
            check(early_latch_falls == 0,
                  {name, ": lclk falls only with s low and dis high, both settled"});
            check(latch_rises == 18 && latch_rise[0] == start + READ_START + 30 &&
                  latch_rise[1] == start + READ_START + READ_CYCLES * PERIOD + 30,
                  {name, ": two check reads, then one latch clock a fuse"});
            check(multiple_selects == 0, {name, ": at most one select high"});
            check(wrong_taps == 0, {name, ": tap sampled once, at the start of the read"});
            check(bias_off == 0, {name, ": bias on at every decision"});
        end

        disable_and_check(name, stop_pin);
        release q;
    endtask

    // power-up with en high and no power-on reset: every register starts
    // unknown until en falls
    task automatic power_up;
        tm   = 2'b00;
        en   = 1'b1;
        porn = 1'b1;
        load_row(0);
        repeat (6) @(posedge clk);
        disable_and_check("power-up with en high");
    endtask

    // power-up with en high and porn low from time zero
    // Each sequencer below has en high from the start and porn low until a
    // release at its phase after the rising clock edge at RELEASE_EDGE, with
    // its own model reading row A in mode 00. The last two hold at time zero
    // the state that raised done over a partial row with no power-on reset:
    // FUSE, count 12, check passed, synchroniser released. Each must stay at
    // idle while porn is low, start its row two or three rising edges after
    // the release (a release on the edge may miss it), select every fuse in
    // turn, and raise done only at the end of that full row, with the row
    // right on dout. Their latch decides from the row and the selects as the
    // model's does, 3 ns after the latch clock: nine more models, each
    // stepping every 0.1 ns through the whole bench, would take ten times
    // its run time.
    localparam int      POWER_UPS    = 9;
    localparam realtime RELEASE_EDGE = 15 * PERIOD + PERIOD / 2;

    function automatic realtime release_phase(input int k);
        case (k)
            0:       return 0.0;
            1:       return 0.001;
            2:       return 2.5;
            3:       return 5.0;
            4:       return 10.0;
            5:       return 15.0;
            6:       return 19.999;
            7:       return 5.0;
            default: return 0.0;
        endcase
    endfunction

    function automatic bit forced_state(input int k);
        return k >= 7;
    endfunction

    int power_ups_checked = 0;

    for (genvar k = 0; k < POWER_UPS; k++) begin : power_up_case
        logic        porn_k;
        logic        q_k = 1'bx;
        logic [15:0] s_k;
        logic        dis_k, disr_k, ben_k, ts1_k, ts2_k, ts5_k, lclk_k, dout_k, done_k;

        efuse_seq sequencer (.clk(clk), .en(1'b1), .porn(porn_k), .tm(2'b00), .q(q_k),
                             .s(s_k), .dis(dis_k), .disr(disr_k), .ben(ben_k),
                             .ts1(ts1_k), .ts2(ts2_k), .ts5(ts5_k), .lclk(lclk_k),
                             .dout(dout_k), .done(done_k));

        // latch: 0 with DIS holding BL (low check), 1 with BL open (high
        // check), else the selected fuse of row A against the 2k tap
        always @(posedge lclk_k) begin : latch
            logic decision;
            decision = 1'bx;
            if (dis_k === 1'b1)    decision = 1'b0;
            else if (s_k === 16'd0) decision = 1'b1;
            else
                for (int i = 0; i < 16; i++)
                    if (s_k === (16'd1 << i)) decision = row_a[i] > tap_of(2'b00);
            q_k <= #3 decision;
        end

        function automatic outputs_type observed_k();
            return '{s_k, dis_k, disr_k, ben_k, ts1_k, ts2_k, ts5_k, lclk_k, dout_k, done_k};
        endfunction

        // edges up to the first rise of done
        realtime     start     = -1.0;
        realtime     done_rise = -1.0;
        realtime     select_rise [16];
        int          selects   = 0;
        int          multiple  = 0;
        int          latch_rises = 0;
        logic [15:0] s_before  = 16'd0;

        always @(posedge ben_k) if (start < 0) start = $realtime;
        always @(posedge done_k) if (done_rise < 0) done_rise = $realtime;
        always @(posedge lclk_k) if (done_rise < 0) latch_rises++;
        always @(s_k) begin
            for (int i = 0; i < 16; i++)
                if (s_k[i] === 1'b1 && s_before[i] !== 1'b1 && done_rise < 0) begin
                    if (selects < 16) select_rise[selects] = (i == selects) ? $realtime : -1.0;
                    selects++;
                end
            if ($countones(s_k) > 1) multiple++;
            s_before = s_k;
        end

        initial begin : run
            realtime     phase, released;
            logic [15:0] want, got;
            string       name, text;
            int          bad_select;

            phase    = release_phase(k);
            released = RELEASE_EDGE + phase;
            for (int i = 0; i < 16; i++) want[i] = row_a[i] > tap_of(2'b00);
            $sformat(name, "power-up with en high, porn released %0.3f ns after a rising edge", phase);
            if (forced_state(k)) name = {name, ", fuse 12 state at time zero"};

            // time zero: every always block waits on its edges; the forced
            // state, then porn low
            #0;
            if (forced_state(k)) begin
                sequencer.enable_sync = 2'b11;
                sequencer.state       = sequencer.FUSE;
                sequencer.count       = 4'd12;
                sequencer.phase       = 2'd0;
                sequencer.check_pass  = 1'b1;
            end
            porn_k = 1'b0;
            #1 check(observed_k() === idle(), {name, ": outputs at idle 1 ns after power-up"});
            wait_until(released - 0.001);
            check(observed_k() === idle() && start < 0 && done_rise < 0,
                  {name, ": outputs held at idle while porn low"});
            wait_until(released);
            porn_k = 1'b1;

            wait_until(released + 3 * PERIOD + 0.5);
            $sformat(text, "%s: row starts two or three rising edges after the release (%0.3f ns)",
                     name, start < 0 ? -1.0 : start - released);
            check(start >= released + 2 * PERIOD && start <= released + 3 * PERIOD, text);
            if (start >= 0) begin
                for (int b = 0; b < 16; b++) begin
                    wait_until(start + SHIFT_START + b * PERIOD + PERIOD / 2);
                    got[b] = dout_k;
                end
                wait_until(start + DONE_START + 5 * PERIOD);
                bad_select = 0;
                for (int i = 0; i < 16; i++)
                    if (select_rise[i] != start + FUSE_START + READ_CYCLES * PERIOD * i) bad_select++;
                $sformat(text, "%s: done rises at the end of the full row (%0.1f ns after the start, %0.1f wanted)",
                         name, done_rise - start, DONE_START);
                check(done_rise == start + DONE_START && done_k === 1'b1, text);
                check(selects == 16 && bad_select == 0 && multiple == 0,
                      {name, ": fuses 0 to 15 selected in turn, one at a time, before done"});
                check(latch_rises == 18, {name, ": two check reads and 16 fuse reads before done"});
                $sformat(text, "%s: dout fuse 0 first, %b read, %b wanted (fuse 15 on the left)",
                         name, got, want);
                check(got === want, text);
            end
            power_ups_checked++;
        end
    end

    initial begin
        power_up();
        read("first read after power-up", 2'b00);

        // every mode on both rows
        for (int row = 0; row < 2; row++) begin
            load_row(row);
            read($sformatf("row %0d tm 00", row), 2'b00);
            read($sformatf("row %0d tm 01", row), 2'b01);
            read($sformatf("row %0d tm 10", row), 2'b10);
            read($sformatf("row %0d tm 11", row), 2'b11);
        end

        // both supply ends
        load_row(0);
        vdd = 1.08;
        read("tm 00 at 1.08 V", 2'b00);
        vdd = 1.32;
        read("tm 10 at 1.32 V", 2'b10);
        vdd = 1.2;

        // tm moves while en is high
        read("tm 01, then 10 during the row", 2'b01, HEALTHY, -1.0, -1.0, 2'b10);
        load_row(1);
        read("tm 10, then 00 during the row", 2'b10, HEALTHY, -1.0, -1.0, 2'b00);

        // check reads that must fail
        iref = 0.0;
        read("no reference current", 2'b00);
        iref = 10.0e-6;
        read("latch stuck low", 2'b00, STUCK_LOW);
        read("latch stuck high", 2'b00, STUCK_HIGH);
        read("read after the failed check reads", 2'b00);

        // en falls mid-row, each abort followed by a full read
        read("abort at fuse 7 with dis low", 2'b10, HEALTHY, FUSE_START + 7 * READ_CYCLES * PERIOD + 15);
        read("read after abort", 2'b10);
        read("abort with lclk high", 2'b01, HEALTHY, FUSE_START + 11 * READ_CYCLES * PERIOD + 33);
        read("read after abort with lclk high", 2'b01);
        read("abort in the check reads", 2'b00, HEALTHY, READ_START + 35);
        read("abort in the shift-out", 2'b00, HEALTHY, SHIFT_START + 7 * PERIOD + 5);
        read("read after abort in the shift-out", 2'b00);

        // restart by a short low pulse on en
        load_row(0);
        read("restart at fuse 9", 2'b01, HEALTHY, -1.0, FUSE_START + 9 * READ_CYCLES * PERIOD + 25);
        read("restart in the shift-out", 2'b10, HEALTHY, -1.0, SHIFT_START + 3 * PERIOD + 7);

        // porn falls mid-row with en high: outputs at idle at once, and a
        // full read as porn rises again
        load_row(1);
        read("porn low at fuse 7 with dis low", 2'b10, HEALTHY,
             FUSE_START + 7 * READ_CYCLES * PERIOD + 15, -1.0, 2'bxx, EN_PIN, PORN_PIN);
        read("read as porn rises after fuse 7", 2'b10, HEALTHY, -1.0, -1.0, 2'bxx, PORN_PIN, EN_PIN);
        read("porn low with lclk high", 2'b01, HEALTHY,
             FUSE_START + 11 * READ_CYCLES * PERIOD + 33, -1.0, 2'bxx, EN_PIN, PORN_PIN);
        read("read as porn rises after lclk high", 2'b01, HEALTHY, -1.0, -1.0, 2'bxx, PORN_PIN, PORN_PIN);
        read("porn low in the check reads", 2'b00, HEALTHY, READ_START + 35, -1.0, 2'bxx,
             PORN_PIN, PORN_PIN);
        read("read as porn rises after the check reads", 2'b11, HEALTHY, -1.0, -1.0, 2'bxx,
             PORN_PIN, PORN_PIN);
        read("porn low in the shift-out", 2'b00, HEALTHY, SHIFT_START + 7 * PERIOD + 5, -1.0, 2'bxx,
             PORN_PIN, PORN_PIN);
        read("porn low after done", 2'b10, HEALTHY, DONE_START + 2 * PERIOD + 5, -1.0, 2'bxx,
             PORN_PIN, PORN_PIN);
        read("read as porn rises after done", 2'b00, HEALTHY, -1.0, -1.0, 2'bxx, PORN_PIN, EN_PIN);

        // restart by a dip of porn with en high
        load_row(0);
        read("porn dip at fuse 9", 2'b01, HEALTHY, -1.0, FUSE_START + 9 * READ_CYCLES * PERIOD + 25,
             2'bxx, EN_PIN, PORN_PIN);
        read("porn dip in the shift-out", 2'b10, HEALTHY, -1.0, SHIFT_START + 3 * PERIOD + 7,
             2'bxx, PORN_PIN, EN_PIN);
        read("read by en after the porn cases", 2'b00);

        wait (power_ups_checked == POWER_UPS);
        $fdisplay(STDOUT, "checks = %0d", checks);
        $fdisplay(STDOUT, "failures = %0d", failures);
        $finish;
    end

endmodule
