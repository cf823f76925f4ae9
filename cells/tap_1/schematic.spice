* tap_1: the stated shorts, written by hand: the ntap ties the nwell (VPB) to VPWR and the
* ptap ties the substrate (VNB) to VGND. Magic writes layout shorts as 0-ohm resistors.
.subckt tap_1 VGND VNB VPB VPWR
R0 VPWR VPB 0
R1 VGND VNB 0
.ends
