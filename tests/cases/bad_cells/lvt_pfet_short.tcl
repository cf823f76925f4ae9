# expect: cell lvt_pfet_short: field 'columns(slot 3).l': an lvt pfet needs a gate length of 0.35 um or more (poly.1b), got 0.15
# A damaged inv_1 description: an lvt PMOS at the minimum length.
dict create name lvt_pfet_short sites 3 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 2 kind sd p VPWR n VGND reach rail} {slot 3 kind gate net A wp 1.00 wn 0.65 vtp lvt} {slot 4 kind sd p Y n Y}} \
    polycontacts {A {slot 1}} pinshapes {A {slots {1} span pinbar} Y {slots {4 5} span device}}
