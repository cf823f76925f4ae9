* flavour_inv (tests/cases/flavour_inv/layout.tcl): its flavours are fixed by the layout, so the
* devices are named as the kit's, in every template.
.subckt flavour_inv A Y VGND VNB VPB VPWR
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends
