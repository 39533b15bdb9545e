// Packs wta_decode into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module wta_decode_cosim (
    input  logic [22:0] IN,   // CLK RST_N START LTA SETTLE[9:0] WIN[7:0] WIN_FLOOR
    output logic [14:0] OUT   // ONE_HOT[7:0] INDEX[2:0] VALID NONE MULTI MODE
);

    // The first node of each bracketed list in the deck is the vector's MSB.
    wta_decode decode (
        .CLK       (IN[22]),
        .RST_N     (IN[21]),
        .START     (IN[20]),
        .LTA       (IN[19]),
        .SETTLE    (IN[18:9]),
        .WIN       (IN[8:1]),
        .WIN_FLOOR (IN[0]),
        .ONE_HOT   (OUT[14:7]),
        .INDEX     (OUT[6:4]),
        .VALID     (OUT[3]),
        .NONE      (OUT[2]),
        .MULTI     (OUT[1]),
        .MODE      (OUT[0])
    );

endmodule
