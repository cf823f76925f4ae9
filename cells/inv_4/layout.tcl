# inv_4: Y = !A, 4 fingers sharing one diffusion at the rules' minimum column pitch, in 5 sites
# (hd's size). A's poly contact and pin bar sit in the middle of the first supply column; Y's two
# columns are joined by its pin bar across the middle supply column (whose contacts reach rail).
dict create \
    name  inv_4 \
    sites 5 \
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
        {slot 6 kind gate net A wp 1.00 wn 0.65}
        {slot 7 kind sd   p Y    n Y}
        {slot 8 kind gate net A wp 1.00 wn 0.65}
        {slot 9 kind sd   p VPWR n VGND reach rail}
    } \
    polycontacts {A {slot 1}} \
    pinshapes {
        A {slots {1} span pinbar}
        Y {slots {3 7} span pinbar}
    }
