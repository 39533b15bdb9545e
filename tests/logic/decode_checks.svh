    // DECODER
    wta_decode decode (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .START     (START),
        .LTA       (LTA),
        .SETTLE    (SETTLE),
        .WIN       (WIN),
        .WIN_FLOOR (WIN_FLOOR),
        .ONE_HOT   (ONE_HOT),
        .INDEX     (INDEX),
        .VALID     (VALID),
        .NONE      (NONE),
        .MULTI     (MULTI),
        .MODE      (MODE),
        .CLEAR     (CLEAR)
    );

    // The length of CLEAR is read from the decoder, so the bench follows the
    // value chosen in the RTL. Icarus takes no hierarchical name in a localparam.
    int clear_cycles = decode.CLEAR_CYCLES;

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

    // The mode flop and CLEAR are followed from the pins: a START is lost in
    // the two edges after the release of RST_N, while the synchroniser fills.
    int   released = 0;
    logic mode_expected = 1'b0;
    int   clear_left = 0;                   // CLEAR cycles still due
    logic mode_before = 1'b0;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            released <= 0;
            mode_expected <= 1'b0;
            clear_left <= 0;
        end else begin
            if (released < 2) released <= released + 1;
            if (released == 2 && START) begin
                mode_expected <= LTA;
                clear_left <= clear_cycles;
            end else if (clear_left > 0) begin
                clear_left <= clear_left - 1;
            end
        end
    end

    always @(negedge CLK) begin
        if (RST_N && MODE !== mode_expected)
            fail($sformatf("MODE %b, expected %b from the last START", MODE, mode_expected));
        if (RST_N && CLEAR !== (clear_left > 0))
            fail($sformatf("CLEAR %b with %0d of its %0d cycles due", CLEAR, clear_left,
                           clear_cycles));
        if (RST_N && MODE !== mode_before && clear_left != clear_cycles)
            fail($sformatf("MODE changed to %b away from the rise or restart of CLEAR", MODE));
        mode_before <= MODE;
        if (!RST_N) begin
            if ({ONE_HOT, INDEX, VALID, NONE, MULTI, MODE, CLEAR} !== 16'd0)
                fail($sformatf("outputs %h with RST_N low",
                               {ONE_HOT, INDEX, VALID, NONE, MULTI, MODE, CLEAR}));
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

    // DECISIONS
    // LTA carries mode only with START, and the other value otherwise, so
    // that a MODE which follows LTA outside START shows.
    task automatic pulse_start(input int count);
        @(negedge CLK);
        SETTLE = 10'(count);
        START = 1'b1;
        LTA = mode;
        @(negedge CLK);
        START = 1'b0;
        LTA = !mode;
        if (VALID !== 1'b0) fail("VALID not cleared by START");
        if (CLEAR !== (clear_cycles > 0)) fail($sformatf("CLEAR %b after a START", CLEAR));
        if (MODE !== mode) fail($sformatf("MODE %b after a START with LTA %b", MODE, mode));
    endtask

    // Counts the cycles from START to VALID, and those of them with CLEAR high.
    task automatic decide(input int count, output int latency, output int cleared);
        pulse_start(count);
        latency = 0;
        cleared = 0;
        while (VALID !== 1'b1 && latency < clear_cycles + PATIENCE) begin
            if (CLEAR === 1'b1) cleared++;
            @(negedge CLK);
            latency++;
        end
    endtask

    task automatic judge(input string name, input int count, input logic open_word,
                         input logic [7:0] one_hot, input logic [2:0] index,
                         input logic none, input logic multi);
        int    latency;
        int    cleared;
        string word;
        word = $sformatf("%b", one_hot);
        if (open_word) word = "any";
        decide(count, latency, cleared);
        if (cleared != clear_cycles)
            fail($sformatf("%s: CLEAR high for %0d cycles, expected %0d", name, cleared,
                           clear_cycles));
        if (latency != clear_cycles + count + 1)
            fail($sformatf("%s: VALID after %0d cycles, expected %0d", name, latency,
                           clear_cycles + count + 1));
        if ((!open_word && ONE_HOT !== one_hot) || INDEX !== index || NONE !== none
                || MULTI !== multi || MODE !== mode)
            fail($sformatf("%s: ONE_HOT %b INDEX %0d NONE %b MULTI %b MODE %b, expected %s INDEX %0d NONE %b MULTI %b MODE %b",
                           name, ONE_HOT, INDEX, NONE, MULTI, MODE,
                           word, index, none, multi, mode));
    endtask

    task automatic hold_valid_low(input string name, input int cycles);
        int seen;
        seen = 0;
        repeat (cycles) begin
            @(negedge CLK);
            if ({ONE_HOT, INDEX, VALID, NONE, MULTI, MODE, CLEAR} !== 16'd0) seen++;
        end
        if (seen > 0) fail($sformatf("%s: outputs set in %0d of %0d cycles", name, seen, cycles));
    endtask
