// tap_1: well and substrate ties (VPB to VPWR, VNB to VGND); no logic.
// Power pins only with USE_POWER_PINS, as the kit's models.
`timescale 1ns / 1ps
module tap_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB
`endif
);
endmodule
