# expect: cell mixed_flavours: field 'columns(slot 5).vtp': a standard pfet 0.310 um from a hvt pfet: keep 0.36 um (or one flavour)
# A damaged inv_2 description: two PMOS of different flavours on one diffusion, 0.31 um apart
# (hvtp.4 wants 0.36 between an hvt gate and a standard one).
dict create name mixed_flavours sites 4 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 2 kind sd p VPWR n VGND reach rail} {slot 3 kind gate net A wp 1.00 wn 0.65} {slot 4 kind sd p Y n Y}
             {slot 5 kind gate net A wp 1.00 wn 0.65 vtp standard} {slot 6 kind sd p VPWR n VGND reach rail}} \
    polycontacts {A {slot 1}} pinshapes {A {slots {1} span pinbar} Y {slots {4 5} span pinbar}}
