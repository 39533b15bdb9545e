`timescale 1ns / 1ps

module wta_decode_reset_tb;

    localparam int CYCLES = 200000;

    // PINS
    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       START = 1'bx;
    logic       LTA = 1'bx;
    logic [9:0] SETTLE = 'x;
    logic [7:0] WIN = 'x;
    logic       WIN_FLOOR = 1'bx;
    wire  [7:0] ONE_HOT;
    wire  [2:0] INDEX;
    wire        VALID;
    wire        NONE;
    wire        MULTI;
    wire        MODE;
    wire        CLEAR;

    // SEEDS AND COUNTS
    int   seed = 20;
    logic armed = 1'b0;                     // set by the first reset
    logic scrambled = 1'b0;                 // inputs unknown during this reset
    int   unknown = 0;
    int   uncleared = 0;
    int   unset = 0;
    int   resets = 0;
    int   in_clear = 0;
    int   in_count = 0;
    int   decisions = 0;
    int   lta_decisions = 0;

    // Edges fall on whole multiples of 10 ns, as do the random times below,
    // so some resets and word changes land exactly on a clock edge.
    initial forever #10 CLK = ~CLK;

    wta_decode decode (.*);

    function automatic int pick(input int range);
        return {$random(seed)} % range;
    endfunction

    // COMPARATOR WORD
    initial begin
        #55;
        forever begin
            #(1 + pick(40));
            if (RST_N === 1'b0 && scrambled) begin
                WIN = 'x;
                WIN_FLOOR = 1'bx;
            end else if (pick(4) == 0) begin
                {WIN_FLOOR, WIN} = 9'(pick(512));
            end else begin
                WIN = 8'(1 << pick(8));
                WIN_FLOOR = pick(8) == 0;
            end
        end
    end

    // START, LTA AND SETTLE
    initial begin
        #55;
        forever begin
            @(negedge CLK);
            #(pick(10));
            if (RST_N === 1'b0 && scrambled) begin
                START = 1'bx;
                LTA = 1'bx;
                SETTLE = 'x;
            end else begin
                START = pick(24) == 0;
                LTA = pick(2) == 0;
                case (pick(10))
                    0:       SETTLE = 10'(pick(1024));
                    1, 2, 3: SETTLE = 10'(pick(64));
                    default: SETTLE = 10'(pick(8));
                endcase
            end
        end
    end

    // RESETS
    // Pulses run from under one clock period to 50 periods.
    initial begin
        #45;
        forever begin
            RST_N = 1'b0;
            armed = 1'b1;
            resets++;
            if (CLEAR === 1'b1) in_clear++;
            else if (decode.busy === 1'b1) in_count++;
            scrambled = pick(4) == 0;
            case (pick(3))
                0:       #(1 + pick(19));
                1:       #(20 * (1 + pick(5)));
                default: #(1 + pick(1000));
            endcase
            if (scrambled) begin
                START = 1'b0;
                LTA = 1'b0;
                SETTLE = '0;
                {WIN_FLOOR, WIN} = '0;
            end
            RST_N = 1'b1;
            #(1 + pick(12000));
        end
    end

    // CHECKS
    always @(posedge VALID) begin
        decisions++;
        if (MODE === 1'b1) lta_decisions++;
    end

    task automatic look(input logic settled);
        if ((^{ONE_HOT, INDEX, VALID, NONE, MULTI, MODE, CLEAR}) === 1'bx) begin
            unknown++;
            if (unknown <= 20)
                $display("FAIL at %0.3f us: ONE_HOT %b INDEX %b VALID %b NONE %b MULTI %b MODE %b CLEAR %b",
                         $realtime / 1000.0, ONE_HOT, INDEX, VALID, NONE, MULTI, MODE, CLEAR);
        end
        if (settled && RST_N === 1'b0
                && {ONE_HOT, INDEX, VALID, NONE, MULTI, MODE, CLEAR} !== 16'd0) begin
            uncleared++;
            if (uncleared <= 20)
                $display("FAIL at %0.3f us: outputs set with RST_N low", $realtime / 1000.0);
        end
        // Icarus takes an unknown BUSY or CLEAR as false, so a flop left out of the
        // reset need not show on the outputs. The flops are looked at as well.
        if (settled && (^{decode.reset_pipe, decode.win_meta, decode.win_sync, decode.busy,
                          decode.count, decode.clear_count}) === 1'bx) begin
            unset++;
            if (unset <= 20)
                $display("FAIL at %0.3f us: a flop of wta_decode is unknown", $realtime / 1000.0);
        end
    endtask

    // Each edge is looked at as it happens and again 0.1 ns later, once the
    // flops and a reset that fell on the same instant have acted.
    always @(CLK) begin
        if (armed) begin
            look(1'b0);
            #0.1 look(1'b1);
        end
    end

    initial begin
        int failures;
        repeat (CYCLES) @(posedge CLK);
        failures = unknown + uncleared + unset;
        if (resets < 100 || decisions < 100 || in_clear < 10 || in_count < 10
                || lta_decisions < 10) begin
            $display("FAIL: too little exercised");
            failures++;
        end
        $display("wta_decode_reset_tb: %0d failures (%0d resets, %0d of them in CLEAR, %0d in a count, %0d decisions, %0d of them in LTA)",
                 failures, resets, in_clear, in_count, decisions, lta_decisions);
        $finish;
    end

endmodule
