# expect: cell wrong_kind_key: field 'columns[0].wp': unknown key
# A damaged inv_1 description: a width given on a contact column.
dict create name wrong_kind_key sites 3 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 2 kind sd p VPWR n VGND wp 1.0} {slot 3 kind gate net A wp 1.00 wn 0.65} {slot 4 kind sd p Y n Y}} \
    polycontacts {A {slot 1}} pinshapes {A {slots {1} span pinbar} Y {slots {4 5} span device}}
