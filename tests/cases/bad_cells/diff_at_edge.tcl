# expect: cell diff_at_edge: field 'columns(slot 1)': n diffusion 0.105..
# A damaged inv_1 description: the supply contact at slot 1 puts diffusion too near the cell edge.
dict create name diff_at_edge sites 3 \
    pins {A {dir input use signal} Y {dir output use signal} VGND {dir inout use ground}
          VNB {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} \
    columns {{slot 1 kind sd p VPWR n VGND} {slot 2 kind gate net A wp 1.00 wn 0.65} {slot 3 kind sd p Y n Y}} \
    polycontacts {A {slot 4}} pinshapes {A {slots {5} span pinbar} Y {slots {3} span device}}
