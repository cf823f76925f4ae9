# inv_1: Y = !A. One p and one n device on a shared poly column.
# Slot 1: A's poly contact and pin bar; slot 2: supplies (rail-side contacts keep slot 1 free);
# slot 3: the gate; slot 4: the output, with its pin bar widened onto the li1 track at slot 5.
dict create \
    name  inv_1 \
    sites 3 \
    pins {
        A    {dir input  use signal}
        Y    {dir output use signal}
        VGND {dir inout  use ground}
        VNB  {dir inout  use ground}
        VPB  {dir inout  use power}
        VPWR {dir inout  use power}
    } \
    columns {
        {slot 2 kind sd   p VPWR n VGND reach rail}
        {slot 3 kind gate net A wp 1.00 wn 0.65}
        {slot 4 kind sd   p Y    n Y}
    } \
    polycontacts {A {slot 1}} \
    pinshapes {
        A {slots {1} span pinbar}
        Y {slots {4 5} span device}
    }
