# inv_4: Y = !A with 4 fingers sharing one diffusion (supply, gate, output, gate, supply ...).
# A's poly contact and pin bar at slot 1; the output straps are joined by its pin shape, which
# runs between the rail-side supply contacts.
dict create \
    name  inv_4 \
    sites 6 \
    pins {
        A    {dir input  use signal}
        Y    {dir output use signal}
        VGND {dir inout  use ground}
        VNB  {dir inout  use ground}
        VPB  {dir inout  use power}
        VPWR {dir inout  use power}
    } \
    columns {
        {slot 2  kind sd   p VPWR n VGND reach rail}
        {slot 3  kind gate net A wp 1.00 wn 0.65}
        {slot 4  kind sd   p Y    n Y}
        {slot 5  kind gate net A wp 1.00 wn 0.65}
        {slot 6  kind sd   p VPWR n VGND reach rail}
        {slot 7  kind gate net A wp 1.00 wn 0.65}
        {slot 8  kind sd   p Y    n Y}
        {slot 9  kind gate net A wp 1.00 wn 0.65}
        {slot 10 kind sd   p VPWR n VGND reach rail}
    } \
    polycontacts {A {slot 1}} \
    pinshapes {
        A {slots {1} span pinbar}
        Y {slots {4 8} span pinbar}
    }
