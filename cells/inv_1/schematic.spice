* inv_1: Y = !A, written by hand (not from the layout). Widths as cells/inv_1/layout.tcl states them.
.subckt inv_1 A Y VGND VNB VPB VPWR
XMP Y A VPWR VPB ds_pfet w=1.00 l=0.15
XMN Y A VGND VNB ds_nfet w=0.65 l=0.15
.ends
