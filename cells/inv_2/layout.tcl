# inv_2: Y = !A, 2 fingers sharing one diffusion (supply, gate, output, gate, supply) at the
# rules' minimum column pitch, in hd's 3 sites. The supply contacts reach only part of the row
# (reach rail), leaving the middle of the first column to A's poly contact and pin bar; Y's pin
# is its own column's strap.
dict create \
    name  inv_2 \
    sites 3 \
    pitch min \
    pins {
        A    {dir input  use signal}
        Y    {dir output use signal}
        VGND {dir inout  use ground}
        VNB  {dir inout  use ground}
        VPB  {dir inout  use power}
        VPWR {dir inout  use power}
    } \
    columns {
        {slot 1 kind sd   p VPWR n VGND reach rail}
        {slot 2 kind gate net A wp 1.00 wn 0.65}
        {slot 3 kind sd   p Y    n Y}
        {slot 4 kind gate net A wp 1.00 wn 0.65}
        {slot 5 kind sd   p VPWR n VGND reach rail}
    } \
    polycontacts {A {slot 1}} \
    pinshapes {
        A {slots {1} span pinbar}
        Y {slots {3} span device}
    }
