// conb_1: constant outputs, HI = 1 and LO = 0 (each tied to its rail through a poly resistor).
// Behavioural model; power pins only with USE_POWER_PINS, as the kit's models.
`timescale 1ns / 1ps
module conb_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output HI,
    output LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
