`timescale 1ns / 1ps

module wta_decode_tb;

    localparam real HALF_PERIOD = 10.0;     // 50 MHz
    localparam real HOLD = 20000.0;         // ns of analog settling before START
    localparam int  DECISION = 250;         // SETTLE of an ordinary decision
    localparam int  PATIENCE = 1100;        // cycles to wait for VALID

    // PINS
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic [9:0] SETTLE = '0;
    wire  [7:0] WIN;
    wire        WIN_FLOOR;
    wire  [8:0] comparators;                // {win_floor, win7 .. win0} of the model
    wire  [7:0] ONE_HOT;
    wire  [2:0] INDEX;
    wire        VALID;
    wire        NONE;
    wire        MULTI;

    real        current [0:7];              // A
    logic       overriding = 1'b0;
    logic [8:0] forced;                     // {WIN_FLOOR, WIN} while overriding
    int         failures = 0;

    // CLOCK
    // The edges sit 0.3 ns off the model's whole-nanosecond steps, so that
    // a comparator edge never races a clock edge.
    initial begin
        #0.3;
        forever #HALF_PERIOD CLK = ~CLK;
    end

    // MODEL AND DECODER
    wta_model array (
        .iin0 (current[0]), .iin1 (current[1]), .iin2 (current[2]), .iin3 (current[3]),
        .iin4 (current[4]), .iin5 (current[5]), .iin6 (current[6]), .iin7 (current[7]),
        .win0 (comparators[0]), .win1 (comparators[1]), .win2 (comparators[2]),
        .win3 (comparators[3]), .win4 (comparators[4]), .win5 (comparators[5]),
        .win6 (comparators[6]), .win7 (comparators[7]), .win_floor (comparators[8])
    );

    assign {WIN_FLOOR, WIN} = overriding ? forced : comparators;

    wta_decode decode (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .START     (START),
        .SETTLE    (SETTLE),
        .WIN       (WIN),
        .WIN_FLOOR (WIN_FLOOR),
        .ONE_HOT   (ONE_HOT),
        .INDEX     (INDEX),
        .VALID     (VALID),
        .NONE      (NONE),
        .MULTI     (MULTI)
    );

    // FAILURES
    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    // REFERENCE DECODE
    // Returns {ONE_HOT, INDEX, NONE, MULTI} for a synchronised word.
    function automatic logic [12:0] reference(input logic [8:0] sample);
        int         cells;
        logic [2:0] position;
        cells = 0;
        position = 3'd0;
        for (int i = 0; i < 8; i++)
            if (sample[i]) begin
                cells++;
                position = 3'(i);
            end
        if (cells == 1 && !sample[8]) return {sample[7:0], position, 2'b00};
        if (cells == 0 && sample[8])  return {8'd0, 3'd0, 2'b10};
        return {sample[7:0], 3'd0, 2'b01};
    endfunction

    // SCOREBOARD
    // The decoder latches the word that it sampled two clock edges before
    // VALID rises, so the bench keeps the same history.
    logic [8:0]  sampled [0:2];
    logic        valid_before = 1'b0;
    logic [12:0] held;

    always @(posedge CLK) begin
        sampled[2] <= sampled[1];
        sampled[1] <= sampled[0];
        sampled[0] <= {WIN_FLOOR, WIN};
    end

    always @(negedge CLK) begin
        if (!RST_N) begin
            if ({ONE_HOT, INDEX, VALID, NONE, MULTI} !== 14'd0)
                fail($sformatf("outputs %h with RST_N low", {ONE_HOT, INDEX, VALID, NONE, MULTI}));
        end else if (VALID === 1'b1 && !valid_before) begin
            if ({ONE_HOT, INDEX, NONE, MULTI} !== reference(sampled[2]))
                fail($sformatf("latched ONE_HOT %b INDEX %0d NONE %b MULTI %b from word %b",
                               ONE_HOT, INDEX, NONE, MULTI, sampled[2]));
        end else if (VALID === 1'b1 && {ONE_HOT, INDEX, NONE, MULTI} !== held) begin
            fail("outputs moved while VALID was high");
        end
        valid_before <= VALID === 1'b1;
        held <= {ONE_HOT, INDEX, NONE, MULTI};
    end

    // STIMULUS
    // winner -1 puts every input at others
    task automatic lead(input int winner, input real others, input real level);
        for (int i = 0; i < 8; i++)
            current[i] = (i == winner) ? level : others;
    endtask

    task automatic pulse_start(input int count);
        @(negedge CLK);
        SETTLE = 10'(count);
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
        if (VALID !== 1'b0) fail("VALID not cleared by START");
    endtask

    task automatic decide(input int count, output int latency);
        pulse_start(count);
        latency = 0;
        while (VALID !== 1'b1 && latency < PATIENCE) begin
            @(negedge CLK);
            latency++;
        end
    endtask

    task automatic judge(input string name, input int count, input logic open_word,
                         input logic [7:0] one_hot, input logic [2:0] index,
                         input logic none, input logic multi);
        int    latency;
        string word;
        word = $sformatf("%b", one_hot);
        if (open_word) word = "any";
        decide(count, latency);
        if (latency != count + 1)
            fail($sformatf("%s: VALID after %0d cycles, expected %0d", name, latency, count + 1));
        if ((!open_word && ONE_HOT !== one_hot) || INDEX !== index || NONE !== none
                || MULTI !== multi)
            fail($sformatf("%s: ONE_HOT %b INDEX %0d NONE %b MULTI %b, expected %s INDEX %0d NONE %b MULTI %b",
                           name, ONE_HOT, INDEX, NONE, MULTI,
                           word, index, none, multi));
    endtask

    task automatic hold_valid_low(input string name, input int cycles);
        int seen;
        seen = 0;
        repeat (cycles) begin
            @(negedge CLK);
            if ({ONE_HOT, INDEX, VALID, NONE, MULTI} !== 14'd0) seen++;
        end
        if (seen > 0) fail($sformatf("%s: outputs set in %0d of %0d cycles", name, seen, cycles));
    endtask

    // SEQUENCE
    initial begin
        logic [12:0] expected;

        // power-up, reset released without START
        lead(3, 10e-6, 12e-6);
        #1000.0;
        @(negedge CLK);
        RST_N = 1'b1;
        hold_valid_low("reset released without START", 2000);

        // every cell wins, 20 percent lead at 10 uA, then 25 percent at 2 uA
        for (int winner = 0; winner < 8; winner++) begin
            lead(winner, 10e-6, 12e-6);
            #HOLD;
            judge($sformatf("cell %0d leads at 10 uA", winner), DECISION, 1'b0, 8'(1 << winner),
                  3'(winner), 1'b0, 1'b0);
        end
        for (int winner = 7; winner >= 0; winner--) begin
            lead(winner, 2e-6, 2.5e-6);
            #HOLD;
            judge($sformatf("cell %0d leads at 2 uA", winner), DECISION, 1'b0, 8'(1 << winner),
                  3'(winner), 1'b0, 1'b0);
        end

        // SETTLE limits
        lead(6, 10e-6, 12e-6);
        #HOLD;
        judge("SETTLE of 0", 0, 1'b0, 8'h40, 3'd6, 1'b0, 1'b0);
        lead(1, 10e-6, 12e-6);
        #HOLD;
        judge("SETTLE of 1023", 1023, 1'b0, 8'h02, 3'd1, 1'b0, 1'b0);

        // START while BUSY
        lead(4, 10e-6, 12e-6);
        #HOLD;
        pulse_start(300);
        repeat (199) @(negedge CLK);
        if (VALID !== 1'b0) fail("VALID high 200 cycles into a count of 300");
        judge("START 200 cycles into a count of 300", 400, 1'b0, 8'h10, 3'd4, 1'b0, 1'b0);

        // reset in the middle of a count
        lead(2, 10e-6, 12e-6);
        #HOLD;
        judge("cell 2 before a reset", DECISION, 1'b0, 8'h04, 3'd2, 1'b0, 1'b0);
        pulse_start(1023);
        repeat (400) @(negedge CLK);
        #3.1 RST_N = 1'b0;
        #1.0;
        if ({ONE_HOT, INDEX, VALID, NONE, MULTI} !== 14'd0)
            fail("RST_N asserted in a count left outputs set");
        repeat (5) @(negedge CLK);
        RST_N = 1'b1;
        hold_valid_low("count abandoned by the reset", PATIENCE);
        judge("first decision after the reset", 10, 1'b0, 8'h04, 3'd2, 1'b0, 1'b0);

        // floor cell alone, then the eight-way tie
        lead(-1, 0.0, 0.0);
        #HOLD;
        judge("no input", DECISION, 1'b0, 8'h00, 3'd0, 1'b1, 1'b0);
        lead(-1, 10e-6, 10e-6);
        #HOLD;
        judge("eight-way tie at 10 uA", DECISION, 1'b1, 8'h00, 3'd0, 1'b0, 1'b1);

        // forced comparator words
        @(negedge CLK);
        forced = 9'd0;
        overriding = 1'b1;
        repeat (3) @(negedge CLK);
        judge("all-zero word", 0, 1'b0, 8'h00, 3'd0, 1'b0, 1'b1);
        judge("all-zero word, SETTLE of 5", 5, 1'b0, 8'h00, 3'd0, 1'b0, 1'b1);
        for (int winner = 0; winner < 8; winner++) begin
            @(negedge CLK);
            forced = {1'b1, 8'(1 << winner)};
            repeat (2) @(negedge CLK);
            judge($sformatf("floor cell with cell %0d", winner), 0, 1'b0, 8'(1 << winner),
                  3'd0, 1'b0, 1'b1);
        end
        for (int word = 0; word < 512; word++) begin
            @(negedge CLK);
            forced = 9'(word);
            repeat (2) @(negedge CLK);
            expected = reference(9'(word));
            judge($sformatf("word %b", 9'(word)), 0, 1'b0, expected[12:5], expected[4:2],
                  expected[1], expected[0]);
        end
        overriding = 1'b0;

        $display("wta_decode_tb: %0d failures", failures);
        $finish;
    end

endmodule
