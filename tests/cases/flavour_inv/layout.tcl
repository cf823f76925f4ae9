# A test input, not a library cell: an inverter whose devices override the template's flavours,
# lvt PMOS (L >= 0.35: poly.1b) and lvt NMOS on one gate column of L 0.35 (a column is one poly
# line: its length is both devices'), two slots from each contact.
dict create \
    name  flavour_inv \
    sites 4 \
    pins {
        A    {dir input  use signal}
        Y    {dir output use signal}
        VGND {dir inout  use ground}
        VNB  {dir inout  use ground}
        VPB  {dir inout  use power}
        VPWR {dir inout  use power}
    } \
    vt {n lvt} \
    columns {
        {slot 2 kind sd   p VPWR n VGND reach rail}
        {slot 4 kind gate net A wp 1.00 wn 0.65 vtp lvt l 0.35}
        {slot 6 kind sd   p Y    n Y}
    } \
    polycontacts {A {slot 1}} \
    pinshapes {
        A {slots {1} span pinbar}
        Y {slots {6 7} span device}
    }
