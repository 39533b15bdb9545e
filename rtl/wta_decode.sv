// Pulses CLEAR at START, then latches the synchronised comparator word after the settling count.
`timescale 1ns / 1ps

module wta_decode #(
    parameter int CLEAR_CYCLES = 30                 // clock cycles of CLEAR after each START
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       LTA,
    input  logic [9:0] SETTLE,
    input  logic [7:0] WIN,
    input  logic       WIN_FLOOR,
    output logic [7:0] ONE_HOT,
    output logic [2:0] INDEX,
    output logic       VALID,
    output logic       NONE,
    output logic       MULTI,
    output logic       MODE,
    output logic       CLEAR
);

    // RESET SYNCHRONISER
    // RST_N clears every flop at once, and its release reaches the rest of
    // the block two clock edges later, so a START in those two cycles is lost.
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // COMPARATOR SYNCHRONISER
    logic [8:0] win_meta;
    logic [8:0] win_sync;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            win_meta <= '0;
            win_sync <= '0;
        end else begin
            win_meta <= {WIN_FLOOR, WIN};
            win_sync <= win_meta;
        end
    end

    // WORD DECODE
    logic [7:0] word;
    logic       floor_bit;
    logic       none_next;
    logic       multi_next;
    logic [2:0] index_next;

    assign word      = win_sync[7:0];
    assign floor_bit = win_sync[8];

    // word & (word - 1) clears the lowest set bit, so it is nonzero exactly
    // when two or more cells are high. An all-zero word (floor included)
    // comes from an eight-way tie and must not read as class 0. A cell that
    // reads high together with the floor cell has not cleared the floor
    // current, so it is flagged like two cells.
    assign none_next  = floor_bit && (word == 8'd0);
    assign multi_next = ((word & (word - 8'd1)) != 8'd0)
                        || (!floor_bit && (word == 8'd0))
                        || (floor_bit && (word != 8'd0));

    always_comb begin
        index_next = 3'd0;
        for (int i = 0; i < 8; i++)
            if (word[i]) index_next = index_next | 3'(i);
        if (none_next || multi_next) index_next = 3'd0;
    end

    // CLEAR PHASE, SETTLING COUNTER AND LATCH
    // LTA is taken only with START, so the mode never changes under a count
    // and the word latched at its end was settled in the mode MODE reports.
    // The settling count is held while CLEAR is high and runs from its fall,
    // when the cells are let go.
    localparam int CLEAR_BITS = CLEAR_CYCLES > 1 ? $clog2(CLEAR_CYCLES) : 1;
    localparam logic [CLEAR_BITS-1:0] CLEAR_LAST = CLEAR_BITS'(CLEAR_CYCLES - 1);

    logic                  busy;
    logic [9:0]            count;
    logic [CLEAR_BITS-1:0] clear_count;     // CLEAR cycles left after this one

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            busy        <= 1'b0;
            count       <= '0;
            clear_count <= '0;
            CLEAR       <= 1'b0;
            ONE_HOT     <= '0;
            INDEX       <= '0;
            VALID       <= 1'b0;
            NONE        <= 1'b0;
            MULTI       <= 1'b0;
            MODE        <= 1'b0;
        end else if (START) begin
            busy        <= 1'b1;
            count       <= SETTLE;
            clear_count <= CLEAR_LAST;
            CLEAR       <= CLEAR_CYCLES > 0;  // no clear phase for 0
            VALID       <= 1'b0;
            MODE        <= LTA;
        end else if (CLEAR) begin
            if (clear_count == '0) CLEAR <= 1'b0;
            else                   clear_count <= clear_count - 1'b1;
        end else if (busy) begin
            if (count == 10'd0) begin
                busy    <= 1'b0;
                ONE_HOT <= word;
                INDEX   <= index_next;
                VALID   <= 1'b1;
                NONE    <= none_next;
                MULTI   <= multi_next;
            end else begin
                count <= count - 10'd1;
            end
        end
    end

endmodule
