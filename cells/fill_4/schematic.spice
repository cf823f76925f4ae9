* fill_4: no devices and no shorts, written by hand: four separate nets (the nwell, VPB, is
* tied by the row's tap cells, not here).
.subckt fill_4 VGND VNB VPB VPWR
.ends
