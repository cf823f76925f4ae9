# expect: cell bad_pitch: field 'pitch': must be min (columns at the rules' minimum pitch)
# A damaged inv_1 description: a pitch the format does not know.
dict create name bad_pitch sites 3 pitch 0.2 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 1 kind sd p VPWR n VGND reach rail} {slot 2 kind gate net A wp 1.00 wn 0.65} {slot 3 kind sd p Y n Y}} \
    polycontacts {A {slot 1}} pinshapes {A {slots {1} span pinbar} Y {slots {3} span device}}
