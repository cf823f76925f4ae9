# buf_4: X = A. Stage 1 (A -> n1) one finger, stage 2 (n1 -> X) four, all on one diffusion at
# the rules' minimum pitch in 6 sites (hd's size): stage 1 is turned round so that its supply
# contact (slot 3) is shared with stage 2, and n1 sits at the cell's left column.
#   n1's contacts (slot 1) keep to the rail ends (reach rail, strap split) and are joined by a
#   li1 loop round the middle of slot 1 through slot 3's middle, which carries n1's poly contact
#   (on the first n1 gate, slot 4, its li1 widened sideways: pad x).
#   A's poly contact and pin bar sit inside that loop, in the middle of slot 1.
#   The supply contacts are single licons at the rails (reach contact), so that the loop and X's
#   wires cross their columns just past them (levels nx, px).
#   X's contacts (slots 5, 9) are joined by wires at nx and px; X's pin is slot 9's strap.
dict create \
    name  buf_4 \
    sites 6 \
    pitch min \
    pins {
        A    {dir input  use signal}
        X    {dir output use signal}
        VGND {dir inout  use ground}
        VNB  {dir inout  use ground}
        VPB  {dir inout  use power}
        VPWR {dir inout  use power}
    } \
    columns {
        {slot 1  kind sd   p n1   n n1   reach rail strap split}
        {slot 2  kind gate net A  wp 1.00 wn 0.65}
        {slot 3  kind sd   p VPWR n VGND reach contact}
        {slot 4  kind gate net n1 wp 1.00 wn 0.65}
        {slot 5  kind sd   p X    n X    strap split}
        {slot 6  kind gate net n1 wp 1.00 wn 0.65}
        {slot 7  kind sd   p VPWR n VGND reach contact}
        {slot 8  kind gate net n1 wp 1.00 wn 0.65}
        {slot 9  kind sd   p X    n X}
        {slot 10 kind gate net n1 wp 1.00 wn 0.65}
        {slot 11 kind sd   p VPWR n VGND reach contact}
    } \
    polycontacts {A {slot 1 pad x} n1 {slot 4 pad x}} \
    wires {
        {layer li net n1 path {{1 nx} {3 nx} {3 px} {1 px}}}
        {layer li net n1 path {{3 pc} {4 pc}}}
        {layer li net X  path {{5 nx} {9 nx}}}
        {layer li net X  path {{5 px} {9 px}}}
    } \
    pinshapes {
        A {slots {1} span inner}
        X {slots {9} span device}
    }
