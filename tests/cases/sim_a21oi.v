// Behavioural model for the sim_vs_model self-test: Y = !((A1 & A2) | B1).
// Asymmetric in its inputs: swapping A1 and B1 changes the function.
`timescale 1ns/1ps
module sim_a21oi (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A1,
    input  A2,
    input  B1,
    output Y
);
    assign Y = ~((A1 & A2) | B1);
endmodule
