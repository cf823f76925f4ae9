# expect: cell adjacent_contacts: field 'columns[1].slot': two sd columns in adjacent slots
# A damaged inv_1 description: two contact columns one slot apart (licon.2).
dict create name adjacent_contacts sites 3 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 2 kind sd p VPWR n VGND} {slot 3 kind sd p Y n Y} {slot 4 kind gate net A wp 1.00 wn 0.65}} \
    polycontacts {A {slot 1}} pinshapes {A {slots {1} span pinbar} Y {slots {3} span device}}
