# expect: cell too_narrow: field 'columns[1].wn': width 0.2 um below the minimum
# A damaged inv_1 description: an nfet narrower than the minimum
dict create \
    name  too_narrow \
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
        {slot 3 kind gate net A wp 1.0 wn 0.2}
        {slot 4 kind sd   p Y    n Y}
    } \
    polycontacts {A {slot 1}} \
    pinshapes {A {slots {1} span pinbar} Y {slots {4 5} span device}}
