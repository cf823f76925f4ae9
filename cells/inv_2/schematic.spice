* inv_2: Y = !A, 2 parallel fingers of inv_1's devices, written by hand.
.subckt inv_2 A Y VGND VNB VPB VPWR
XMP1 Y A VPWR VPB ds_pfet w=1.00 l=0.15
XMN1 Y A VGND VNB ds_nfet w=0.65 l=0.15
XMP2 Y A VPWR VPB ds_pfet w=1.00 l=0.15
XMN2 Y A VGND VNB ds_nfet w=0.65 l=0.15
.ends
