// ------------------------------------------------------------
// efuse_seq.sv   eFuse row read sequencer and shift register
// ------------------------------------------------------------
`timescale 1ns/1ps

module efuse_seq (
    input  logic        clk,
    input  logic        en,
    input  logic        porn,
    input  logic [1:0]  tm,
    input  logic        q,
    output logic [15:0] s,
    output logic        dis,
    output logic        disr,
    output logic        ben,
    output logic        ts1,
    output logic        ts2,
    output logic        ts5,
    output logic        lclk,
    output logic        dout,
    output logic        done
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        CHECK_LOW,
        CHECK_HIGH,
        FUSE,
        SHIFT,
        FINISH
    } state_type;

    // enable synchroniser
    // EN and the power-on reset PORN each clear it asynchronously, so a row
    // starts only once both are high, from IDLE, and the release stays
    // synchronous to CLK through the same two flops. Their AND is the one
    // gated clear in the design, and it cannot glitch a read: it falls only
    // when an input falls, which is a real reset, and a high runt needs one
    // input rising as the other falls, so it starts and ends with the clear
    // held and both flops at 0. A clock edge inside that runt, a gate delay
    // long, can set the first flop at most, and the returning clear resets
    // it long before a second edge could pass it on. Every other flop is
    // cleared by reset_n, a flop's output, which never glitches.
    logic [1:0] enable_sync;
    logic       enabled;
    logic       reset_n;

    assign enabled = en & porn;

    always_ff @(posedge clk or negedge enabled)
        if (!enabled) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], 1'b1};

    assign reset_n = enable_sync[1];

    // sequence state
    state_type  state, state_next;
    logic [3:0] count, count_next;
    logic [1:0] phase, phase_next;
    logic       reading, reading_next;
    logic       capture;

    assign reading = (state == CHECK_LOW) || (state == CHECK_HIGH) || (state == FUSE);
    assign capture = reading && (phase == 2'd1);

    always_comb begin
        state_next = state;
        count_next = count;
        phase_next = phase;
        case (state)
            IDLE: begin
                state_next = SETTLE;
                count_next = 4'd0;
                phase_next = 2'd0;
            end
            SETTLE: begin
                count_next = count + 4'd1;
                if (count == 4'd15) state_next = CHECK_LOW;
            end
            CHECK_LOW, CHECK_HIGH, FUSE: begin
                phase_next = phase + 2'd1;
                if (phase == 2'd3) begin
                    if (state == CHECK_LOW)  state_next = CHECK_HIGH;
                    if (state == CHECK_HIGH) state_next = FUSE;
                    if (state == FUSE) begin
                        count_next = count + 4'd1;
                        if (count == 4'd15) state_next = SHIFT;
                    end
                end
            end
            SHIFT: begin
                count_next = count + 4'd1;
                if (count == 4'd15) state_next = FINISH;
            end
            FINISH: ;
            default: state_next = IDLE;
        endcase
    end

    assign reading_next = (state_next == CHECK_LOW) || (state_next == CHECK_HIGH) ||
                          (state_next == FUSE);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count <= 4'd0;
            phase <= 2'd0;
        end else begin
            state <= state_next;
            count <= count_next;
            phase <= phase_next;
        end

    // rising-edge halves of the analog controls
    // The select window, dis and disr change on both clock edges, so each is
    // one rising-edge flop combined with its falling-edge copy. Only one of
    // the two ever changes at a given edge, which keeps the gate hazard-free.
    logic        window_rise;
    logic        discharge_rise;
    logic        reference_rise;
    logic        latch_rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            window_rise    <= 1'b0;
            discharge_rise <= 1'b1;
            reference_rise <= 1'b1;
            latch_rise     <= 1'b0;
        end else begin
            window_rise    <= (state_next == FUSE) && !phase_next[1];
            discharge_rise <= !(((state_next == CHECK_HIGH) || (state_next == FUSE)) &&
                                !phase_next[1]);
            reference_rise <= !(reading_next && !phase_next[1]);
            latch_rise     <= reading_next && ((phase_next == 2'd1) || (phase_next == 2'd2));
        end

    // falling-edge copies
    logic        window_fall;
    logic        discharge_fall;
    logic        reference_fall;
    logic        latch_fall;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            window_fall    <= 1'b0;
            discharge_fall <= 1'b1;
            reference_fall <= 1'b1;
            latch_fall     <= 1'b0;
        end else begin
            window_fall    <= window_rise;
            discharge_fall <= discharge_rise;
            reference_fall <= reference_rise;
            latch_fall     <= latch_rise;
        end

    // column selects
    // One window pair times every select. The one-hot column moves on at the
    // rising edge 60 ns after the select edge, 10 ns after the window fell
    // and 20 ns before it rises again, so no select line glitches. It saves
    // the 16 falling-edge copies of the selects, a fifth of the flops.
    logic [15:0] column;
    logic [3:0]  column_next;

    assign column_next = (state == FUSE) ? count + 4'd1 : 4'd0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            column <= 16'd0;
        else if ((state == CHECK_HIGH || state == FUSE) && (phase_next == 2'd3))
            column <= 16'd1 << column_next;

    assign s    = column & {16{window_rise | window_fall}};
    assign dis  = discharge_rise | discharge_fall;

    // The reference side is discharged in every read, the first check read
    // too, where DIS holds BL at VSS throughout: SENSE must then stand at the
    // tap for that read to give 0.
    assign disr = reference_rise | reference_fall;

    // The latch clock falls 70 ns after the select edge, once the column is
    // deselected and DIS holds BL: the latch's reset kick then flows into DIS
    // and never reaches a fuse.
    assign lclk = latch_fall;

    // bias, tap select, capture and shift-out
    logic [15:0] bits;
    logic        check_pass;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            ben        <= 1'b0;
            ts1        <= 1'b0;
            ts2        <= 1'b0;
            ts5        <= 1'b0;
            bits       <= 16'd0;
            check_pass <= 1'b0;
            dout       <= 1'b0;
            done       <= 1'b0;
        end else begin
            ben <= (state_next == SETTLE) || reading_next;

            if (state == IDLE) begin
                ts1 <= (tm == 2'b01);
                ts2 <= (tm == 2'b00) || (tm == 2'b11);
                ts5 <= (tm == 2'b10);
            end else if (state_next == SHIFT) begin
                ts1 <= 1'b0;
                ts2 <= 1'b0;
                ts5 <= 1'b0;
            end

            if (capture && (state == CHECK_LOW))  check_pass <= !q;
            if (capture && (state == CHECK_HIGH)) check_pass <= check_pass && q;

            if (capture && (state == FUSE))
                bits <= {q, bits[15:1]};
            else if (state_next == SHIFT)
                bits <= {1'b0, bits[15:1]};

            dout <= (state_next == SHIFT) && bits[0];
            done <= (state_next == FINISH) && check_pass;
        end

endmodule
