# buf_1: X = A, two inverters on one diffusion at the rules' minimum pitch in 3 sites (hd's size).
# Stage 1 is turned round so that both stages share the supply contact at slot 3 (a single licon
# at each rail: reach contact); n1 sits at the left column, X at the right one.
#   n1's contacts (slot 1) keep to the rail ends (reach rail, strap split) and are joined by a
#   li1 loop through slot 3's middle, which carries n1's poly contact (on its gate, slot 4, the
#   li1 widened sideways: pad x). A's poly contact and pin sit inside that loop.
#   X's n and p contacts cannot meet through slot 5's middle (n1's poly contact is there): a met1
#   wire joins them, and X's pin is its p-side strap.
# One width per row for both stages (a shared diffusion takes one gate width): NMOS 0.52 as hd
# (the nfet_01v8 model is binned by width: 0.58 and 0.60 leak 1.8x more at ss), PMOS 1.00.
dict create \
    name  buf_1 \
    sites 3 \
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
        {slot 1 kind sd   p n1   n n1   reach rail strap split}
        {slot 2 kind gate net A  wp 1.00 wn 0.52}
        {slot 3 kind sd   p VPWR n VGND reach contact}
        {slot 4 kind gate net n1 wp 1.00 wn 0.52}
        {slot 5 kind sd   p X    n X    strap split}
    } \
    polycontacts {A {slot 1 pad x} n1 {slot 4 pad x}} \
    wires {
        {layer li   net n1 path {{1 nx} {3 nx} {3 px} {1 px}}}
        {layer li   net n1 path {{3 pc} {4 pc}}}
        {layer met1 net X  path {{5 n v} {5 p v}}}
    } \
    pinshapes {
        A {slots {1} span inner}
        X {slots {5} span pside}
    }
