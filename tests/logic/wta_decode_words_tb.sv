`timescale 1ns / 1ps

module wta_decode_words_tb;

    localparam real HALF_PERIOD = 10.0;     // 50 MHz
    localparam int  PATIENCE = 1100;        // cycles to wait for VALID after CLEAR

    // PINS
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic       LTA = 1'b1;                 // the mode is only taken with START
    logic [9:0] SETTLE = '0;
    logic [8:0] forced = '0;                // {WIN_FLOOR, WIN}
    wire  [7:0] WIN;
    wire        WIN_FLOOR;
    wire  [7:0] ONE_HOT;
    wire  [2:0] INDEX;
    wire        VALID;
    wire        NONE;
    wire        MULTI;
    wire        MODE;
    wire        CLEAR;

    logic       mode = 1'b0;                // LTA of the next START, 1 for loser-take-all
    int         failures = 0;

    initial begin
        #0.3;
        forever #HALF_PERIOD CLK = ~CLK;
    end

    // FORCED COMPARATOR WORDS
    assign {WIN_FLOOR, WIN} = forced;

    `include "decode_checks.svh"

    // SEQUENCE
    initial begin
        logic [12:0] expected;

        #1000.0;
        @(negedge CLK);
        RST_N = 1'b1;
        hold_valid_low("reset released without START", 10);

        // forced comparator words, the same decode in both modes
        for (int lta = 0; lta < 2; lta++) begin
            mode = 1'(lta);
            @(negedge CLK);
            forced = 9'd0;
            repeat (3) @(negedge CLK);
            judge($sformatf("all-zero word, LTA %0d", lta), 0, 1'b0, 8'h00, 3'd0, 1'b0, 1'b1);
            judge($sformatf("all-zero word, SETTLE of 5, LTA %0d", lta), 5, 1'b0, 8'h00, 3'd0,
                  1'b0, 1'b1);
            for (int winner = 0; winner < 8; winner++) begin
                @(negedge CLK);
                forced = {1'b1, 8'(1 << winner)};
                repeat (2) @(negedge CLK);
                judge($sformatf("floor or ceiling cell with cell %0d, LTA %0d", winner, lta), 0,
                      1'b0, 8'(1 << winner), 3'd0, 1'b0, 1'b1);
            end
            for (int word = 0; word < 512; word++) begin
                @(negedge CLK);
                forced = 9'(word);
                repeat (2) @(negedge CLK);
                expected = reference(9'(word));
                judge($sformatf("word %b, LTA %0d", 9'(word), lta), 0, 1'b0, expected[12:5],
                      expected[4:2], expected[1], expected[0]);
            end
        end
        mode = 1'b0;

        $display("wta_decode_words_tb: %0d failures", failures);
        $finish;
    end

endmodule
