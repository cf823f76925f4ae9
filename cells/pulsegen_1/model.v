// pulsegen_1: pulse generator, a high pulse on P at each rising CLK. Behavioural model with no
// delay of its own: the pulse takes no simulated time (P is set, every process waiting on it,
// such as plat_1's model, sees it high, then P falls in the same time step). Its width and start
// come from the Liberty (the arcs from CLK: cell_rise, and cell_fall at the pulse's end) through
// an SDF or STA. Power pins only with USE_POWER_PINS, as the kit's models. P is unknown until
// the first rising CLK.
`timescale 1ns / 1ps
module pulsegen_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  CLK,
    output reg P
);
    always @(posedge CLK) begin
        P = 1'b1;
        P <= 1'b0;
    end
endmodule
