// Packs wta_decode into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module wta_decode_cosim (
    input  logic [21:0] IN,   // CLK RST_N START SETTLE[9:0] WIN[7:0] WIN_FLOOR
    output logic [13:0] OUT   // ONE_HOT[7:0] INDEX[2:0] VALID NONE MULTI
);

    // The first node of each bracketed list in the deck is the vector's MSB.
    wta_decode decode (
        .CLK       (IN[21]),
        .RST_N     (IN[20]),
        .START     (IN[19]),
        .SETTLE    (IN[18:9]),
        .WIN       (IN[8:1]),
        .WIN_FLOOR (IN[0]),
        .ONE_HOT   (OUT[13:6]),
        .INDEX     (OUT[5:3]),
        .VALID     (OUT[2]),
        .NONE      (OUT[1]),
        .MULTI     (OUT[0])
    );

endmodule
