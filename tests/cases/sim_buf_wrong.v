// DELIBERATELY WRONG model for the sim_vs_model self-test: a buffer, to be
// checked against an inverter netlist. The checker must reject it.
`timescale 1ns/1ps
module sim_buf_wrong (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    output Y
);
    assign Y = A;
endmodule
