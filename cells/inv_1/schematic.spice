* inv_1: Y = !A, written by hand (not from the layout). Widths as cells/inv_1/layout.tcl states them.
.subckt inv_1 A Y VGND VNB VPB VPWR
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
