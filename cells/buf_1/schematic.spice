* buf_1: X = A, two inverters, written by hand; both stages at one width per row (a shared
* diffusion): stage 1 A -> n1, stage 2 n1 -> X.
.subckt buf_1 A X VGND VNB VPB VPWR
XMP0 n1 A VPWR VPB ds_pfet w=1.00 l=0.15
XMN0 n1 A VGND VNB ds_nfet w=0.52 l=0.15
XMP1 X n1 VPWR VPB ds_pfet w=1.00 l=0.15
XMN1 X n1 VGND VNB ds_nfet w=0.52 l=0.15
.ends
