`timescale 1ns / 1ps

module wta_decode_tb;

    localparam real HALF_PERIOD = 10.0;     // 50 MHz
    localparam real HOLD = 2000.0;          // ns of inputs held before START, which clears the cells
    localparam int  DECISION = 250;         // SETTLE of an ordinary decision
    localparam int  PATIENCE = 1100;        // cycles to wait for VALID after CLEAR

    // PINS
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic       LTA = 1'b1;                 // the mode is only taken with START
    logic [9:0] SETTLE = '0;
    wire  [7:0] WIN;
    wire        WIN_FLOOR;
    wire  [8:0] comparators;                // {win_floor, win7 .. win0} of the model
    wire  [7:0] ONE_HOT;
    wire  [2:0] INDEX;
    wire        VALID;
    wire        NONE;
    wire        MULTI;
    wire        MODE;
    wire        CLEAR;

    real        current [0:7];              // A
    logic       mode = 1'b0;                // LTA of the next START, 1 for loser-take-all
    int         failures = 0;

    // CLOCK
    // The edges sit 0.3 ns off the model's whole-nanosecond steps, so that
    // a comparator edge never races a clock edge.
    initial begin
        #0.3;
        forever #HALF_PERIOD CLK = ~CLK;
    end

    // MODEL
    // The model steps 4 ns here rather than its 1 ns: its loop's fastest mode has a period
    // near 50 ns, well inside the stable range of its Runge-Kutta step at 4 ns, it cuts the
    // step itself where a z is held near VSS, and this bench judges the decoder, not the
    // model's timing. The model rows run it at 1 ns. The decoder's MODE and CLEAR drive it,
    // as they drive the macro.
    wta_model #(.STEP_NS(4)) array (
        .iin0 (current[0]), .iin1 (current[1]), .iin2 (current[2]), .iin3 (current[3]),
        .iin4 (current[4]), .iin5 (current[5]), .iin6 (current[6]), .iin7 (current[7]),
        .lta  (MODE),       .clear (CLEAR),
        .win0 (comparators[0]), .win1 (comparators[1]), .win2 (comparators[2]),
        .win3 (comparators[3]), .win4 (comparators[4]), .win5 (comparators[5]),
        .win6 (comparators[6]), .win7 (comparators[7]), .win_floor (comparators[8])
    );

    assign {WIN_FLOOR, WIN} = comparators;

    `include "decode_checks.svh"

    // STIMULUS
    // winner -1 puts every input at others
    task automatic lead(input int winner, input real others, input real level);
        for (int i = 0; i < 8; i++)
            current[i] = (i == winner) ? level : others;
    endtask

    // An LTA decision on the model's own word. The clear phase at START
    // forgets the last word, so the inputs need no hold before it.
    task automatic judge_lta(input string name, input int count, input logic [7:0] one_hot,
                             input logic [2:0] index, input logic none, input logic multi);
        mode = 1'b1;
        judge(name, count, 1'b0, one_hot, index, none, multi);
    endtask

    // smallest at 5 uA, the others 1 uA apart up to 12 uA
    task automatic ladder(input int smallest);
        for (int i = 0; i < 8; i++)
            current[i] = 5e-6 + 1e-6 * ((i - smallest + 8) % 8);
    endtask

    // SEQUENCE
    initial begin
        // power-up, reset released without START, with LTA high throughout
        lead(3, 10e-6, 12e-6);
        #1000.0;
        @(negedge CLK);
        if (MODE !== 1'b0) fail($sformatf("MODE %b with RST_N low", MODE));
        RST_N = 1'b1;
        hold_valid_low("reset released without START", 2000);
        if (MODE !== 1'b0) fail($sformatf("MODE %b after the release of RST_N", MODE));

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
        // A count of 0 latches the word at CLEAR's fall, when every cell is still cleared.
        judge("SETTLE of 0", 0, 1'b0, 8'h00, 3'd0, 1'b0, 1'b1);
        lead(1, 10e-6, 12e-6);
        #HOLD;
        judge("SETTLE of 1023", 1023, 1'b0, 8'h02, 3'd1, 1'b0, 1'b0);

        // START while BUSY
        lead(4, 10e-6, 12e-6);
        #HOLD;
        pulse_start(300);
        repeat (clear_cycles + 199) @(negedge CLK);
        if (VALID !== 1'b0) fail("VALID high 200 cycles into a count of 300");
        judge("START 200 cycles into a count of 300", 400, 1'b0, 8'h10, 3'd4, 1'b0, 1'b0);

        // START halfway through CLEAR, with a shorter count that must replace the first
        lead(5, 10e-6, 12e-6);
        #HOLD;
        pulse_start(300);
        repeat (clear_cycles / 2) @(negedge CLK);
        if (CLEAR !== 1'b1 || VALID !== 1'b0)
            fail($sformatf("CLEAR %b VALID %b halfway through the clear phase", CLEAR, VALID));
        judge("START halfway through CLEAR", 5, 1'b0, 8'h00, 3'd0, 1'b0, 1'b1);

        // reset in the middle of a count
        lead(2, 10e-6, 12e-6);
        #HOLD;
        judge("cell 2 before a reset", DECISION, 1'b0, 8'h04, 3'd2, 1'b0, 1'b0);
        mode = 1'b1;                        // so that the reset has MODE to clear
        pulse_start(1023);
        mode = 1'b0;
        repeat (400) @(negedge CLK);
        #3.1 RST_N = 1'b0;
        #1.0;
        if ({ONE_HOT, INDEX, VALID, NONE, MULTI, MODE} !== 15'd0)
            fail("RST_N asserted in a count left outputs set");
        repeat (5) @(negedge CLK);
        RST_N = 1'b1;
        hold_valid_low("count abandoned by the reset", clear_cycles + PATIENCE);
        judge("first decision after the reset", DECISION, 1'b0, 8'h04, 3'd2, 1'b0, 1'b0);

        // reset in the clear phase, with outputs and MODE set from before
        judge("cell 2 before a reset in CLEAR", DECISION, 1'b0, 8'h04, 3'd2, 1'b0, 1'b0);
        mode = 1'b1;
        pulse_start(DECISION);
        mode = 1'b0;
        repeat (clear_cycles / 2) @(negedge CLK);
        if (CLEAR !== 1'b1) fail("CLEAR low halfway through the clear phase");
        #3.1 RST_N = 1'b0;
        #1.0;
        if ({ONE_HOT, INDEX, VALID, NONE, MULTI, MODE, CLEAR} !== 16'd0)
            fail("RST_N asserted in the clear phase left outputs set");
        repeat (5) @(negedge CLK);
        RST_N = 1'b1;
        hold_valid_low("clear phase abandoned by the reset", clear_cycles + PATIENCE);
        judge("first decision after a reset in CLEAR", DECISION, 1'b0, 8'h04, 3'd2, 1'b0, 1'b0);

        // floor cell alone, then the eight-way tie
        lead(-1, 0.0, 0.0);
        #HOLD;
        judge("no input", DECISION, 1'b0, 8'h00, 3'd0, 1'b1, 1'b0);
        lead(-1, 10e-6, 10e-6);
        #HOLD;
        judge("eight-way tie at 10 uA", DECISION, 1'b1, 8'h00, 3'd0, 1'b0, 1'b1);

        // LTA: every cell the smallest once, from 5 uA with the others up to 12 uA,
        // then once more 10% under the others at 2 uA
        for (int loser = 0; loser < 8; loser++) begin
            ladder(loser);
            judge_lta($sformatf("LTA, cell %0d smallest", loser), DECISION, 8'(1 << loser),
                      3'(loser), 1'b0, 1'b0);
        end
        for (int loser = 7; loser >= 0; loser--) begin
            lead(loser, 2e-6, 1.8e-6);
            judge_lta($sformatf("LTA, cell %0d smallest at 2 uA", loser), DECISION,
                      8'(1 << loser), 3'(loser), 1'b0, 1'b0);
        end

        // LTA: two smallest tie, one input under the ceiling, none under it
        lead(-1, 9e-6, 9e-6);
        current[2] = 3e-6;
        current[6] = 3e-6;
        judge_lta("LTA, cells 2 and 6 tie smallest", DECISION, 8'h44, 3'd0, 1'b0, 1'b1);
        lead(3, 30e-6, 20e-6);
        judge_lta("LTA, cell 3 alone under the ceiling", DECISION, 8'h08, 3'd3, 1'b0, 1'b0);
        for (int i = 0; i < 8; i++) current[i] = 27e-6 + 1e-6 * i;
        judge_lta("LTA, every input over the ceiling", DECISION, 8'h00, 3'd0, 1'b1, 1'b0);
        lead(-1, 0.0, 0.0);
        judge_lta("LTA, no input", DECISION, 8'h00, 3'd0, 1'b0, 1'b1);

        // mode change while BUSY: a START with the other LTA restarts the count
        ladder(5);
        current[2] = 16e-6;                 // largest, for the model's WTA word
        #HOLD;
        mode = 1'b0;
        pulse_start(60);
        repeat (clear_cycles + 39) @(negedge CLK);
        if (VALID !== 1'b0) fail("VALID high 40 cycles into a WTA count of 60");
        judge_lta("LTA START 40 cycles into a WTA count of 60", DECISION, 8'h20, 3'd5, 1'b0, 1'b0);
        pulse_start(60);
        repeat (clear_cycles + 39) @(negedge CLK);
        if (VALID !== 1'b0) fail("VALID high 40 cycles into an LTA count of 60");
        mode = 1'b0;
        judge("WTA START 40 cycles into an LTA count of 60", 80, 1'b0, 8'h04, 3'd2, 1'b0, 1'b0);

        // mode change while CLEAR is high, each way
        pulse_start(60);
        repeat (clear_cycles / 2) @(negedge CLK);
        judge_lta("LTA START halfway through a WTA clear phase", DECISION, 8'h20, 3'd5, 1'b0,
                  1'b0);
        pulse_start(60);
        repeat (clear_cycles / 2) @(negedge CLK);
        mode = 1'b0;
        judge("WTA START halfway through an LTA clear phase", DECISION, 1'b0, 8'h04, 3'd2, 1'b0,
              1'b0);

        // back to WTA on the model's own word, an ordinary decision
        judge("cell 2 leads after LTA", DECISION, 1'b0, 8'h04, 3'd2, 1'b0, 1'b0);

        mode = 1'b0;

        $display("wta_decode_tb: %0d failures", failures);
        $finish;
    end

endmodule
