// Behavioural model for the sim_vs_model self-test: Y = !(A & B).
// Non-ANSI port style on purpose (the checker must parse both styles).
`timescale 1ns/1ps
module sim_nand2 (Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~(A & B);
endmodule
