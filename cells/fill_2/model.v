// fill_2: filler; no logic.
// Power pins only with USE_POWER_PINS, as the kit's models.
`timescale 1ns / 1ps
module fill_2 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);
endmodule
