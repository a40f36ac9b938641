// Hayslew gain decoder

`timescale 1ns / 1ps

module gain_decode (
    input  logic gain1,
    input  logic gain0,
    input  logic pd,
    output logic sel0,
    output logic sel6,
    output logic sel12,
    output logic pdo,
    output logic pdb
);

    // one-hot switch selects, codes 10 and 11 both 12 dB
    assign sel0  = !pd && !gain1 && !gain0;
    assign sel6  = !pd && !gain1 && gain0;

    // Power-down holds code 10's select, so that the shunts at codes 00 and
    // 01 stay open and one tap still holds the OTA's gates.
    assign sel12 = pd || gain1;

    // power-down to the analog blocks, high is off
    assign pdo = pd;
    assign pdb = !pd;

endmodule
