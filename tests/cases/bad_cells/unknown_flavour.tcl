# expect: cell unknown_flavour: field 'columns[1].vtp': unknown flavour 'uvt' (standard, hvt or lvt)
# A damaged inv_1 description: a threshold flavour the kit does not have.
dict create name unknown_flavour sites 3 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 2 kind sd p VPWR n VGND reach rail} {slot 3 kind gate net A wp 1.00 wn 0.65 vtp uvt} {slot 4 kind sd p Y n Y}} \
    polycontacts {A {slot 1}} pinshapes {A {slots {1} span pinbar} Y {slots {4 5} span device}}
