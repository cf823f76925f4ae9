// Behavioural model for the sim_vs_model self-test: inverter Y = !A.
// Convention: power pins only under `ifdef USE_POWER_PINS (the checker
// compiles without it and ties supplies itself from the netlist port names).
`timescale 1ns/1ps
module sim_inv (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
