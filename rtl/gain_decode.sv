// Hayslew gain decoder

`timescale 1ns / 1ps

module gain_decode (
    input  logic gain1,
    input  logic gain0,
    output logic sel0,
    output logic sel6,
    output logic sel12
);

    // one-hot switch selects, codes 10 and 11 both 12 dB
    assign sel0  = !gain1 && !gain0;
    assign sel6  = !gain1 && gain0;
    assign sel12 = gain1;

endmodule
