* fill_1: no devices and no shorts, written by hand: four separate nets (the nwell, VPB, is
* tied by the row's tap cells, not here).
.subckt fill_1 VGND VNB VPB VPWR
.ends
