# expect: cell bad_pad: field 'polycontacts.A.pad': must be x or y (the li1 enclosure's direction)
# A damaged inv_1 description: a poly contact pad direction that does not exist.
dict create name bad_pad sites 3 pitch min \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 1 kind sd p VPWR n VGND reach rail} {slot 2 kind gate net A wp 1.00 wn 0.65} {slot 3 kind sd p Y n Y}} \
    polycontacts {A {slot 1 pad z}} pinshapes {A {slots {1} span pinbar} Y {slots {3} span device}}
