* ls_conv_lh_1: conventional cross-coupled level shifter, low (VDDL) to high (VPWR), written by
* hand from the thesis' figure (section 2.1). Widths as cells/ls_conv_lh_1/layout.tcl states them.
* MP0 is in its own nwell, tied to VDDL, and standard-Vt in every template (the layout fixes it:
* the input inverter works from the low VDDL), as are MP1 and MP2 (the cross-coupled pair);
* ds_nfet/ds_pfet are the template's own devices. The pull-downs are asymmetric: MN1 (gate A) on QB,
* MN2 (gate INB) on Q; X = !QB follows A.
.subckt ls_conv_lh_1 A X VDDL VGND VNB VPB VPWR
XMP0 INB A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN0 INB A VNB VNB ds_nfet w=0.65 l=0.15
XMN1 QB A VNB VNB ds_nfet w=0.65 l=0.15
XMN2 Q INB VNB VNB ds_nfet w=0.65 l=0.15
* MP1 and MP2 are each two gates in series (weak pull-ups: the pull-downs see only VDDL).
XMP1A QB Q P1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1B P1 Q VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2A Q QB P2 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2B P2 QB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 X QB VPWR VPWR ds_pfet w=1.00 l=0.15
XMN3 X QB VNB VNB ds_nfet w=0.65 l=0.15
* The cell's own taps tie its main nwell (VPB) to VPWR and the substrate (VNB) to VGND (layout
* shorts, 0-ohm resistors); the devices sit on those nodes, which Magic names VPWR and VNB.
R0 VPWR VPB 0
R1 VGND VNB 0
.ends
