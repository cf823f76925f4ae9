# expect: cell hvt_nfet: field 'columns(slot 3).vtn': there is no nfet of flavour hvt in sky130A
# A damaged inv_1 description: an hvt NMOS (sky130A has none).
dict create name hvt_nfet sites 3 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 2 kind sd p VPWR n VGND reach rail} {slot 3 kind gate net A wp 1.00 wn 0.65 vtn hvt} {slot 4 kind sd p Y n Y}} \
    polycontacts {A {slot 1}} pinshapes {A {slots {1} span pinbar} Y {slots {4 5} span device}}
