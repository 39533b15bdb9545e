// Packs wta_decode into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module wta_decode_cosim (
    input  logic [22:0] IN,   // CLK RST_N START LTA SETTLE[9:0] WIN[7:0] WIN_FLOOR
    output logic [15:0] OUT   // ONE_HOT[7:0] INDEX[2:0] VALID NONE MULTI MODE CLEAR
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
        .ONE_HOT   (OUT[15:8]),
        .INDEX     (OUT[7:5]),
        .VALID     (OUT[4]),
        .NONE      (OUT[3]),
        .MULTI     (OUT[2]),
        .MODE      (OUT[1]),
        .CLEAR     (OUT[0])
    );

endmodule
