* conb_1: HI tied to VPWR and LO to VGND, each through a poly resistor (res_generic_po,
* 0.33 x 0.10 um), written by hand. Widths as cells/conb_1/layout.tcl and the template's contact rules give them.
.subckt conb_1 HI LO VGND VNB VPB VPWR
XR0 LO VGND sky130_fd_pr__res_generic_po w=0.33 l=0.10
XR1 HI VPWR sky130_fd_pr__res_generic_po w=0.33 l=0.10
.ends
