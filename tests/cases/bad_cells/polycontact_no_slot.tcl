# expect: cell polycontact_no_slot: field 'polycontacts.A.slot': missing
# A damaged inv_1 description: the poly contact has no slot.
dict create name polycontact_no_slot sites 3 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 2 kind sd p VPWR n VGND reach rail} {slot 3 kind gate net A wp 1.00 wn 0.65} {slot 4 kind sd p Y n Y}} \
    polycontacts {A {}} pinshapes {A {slots {1} span pinbar} Y {slots {4 5} span device}}
