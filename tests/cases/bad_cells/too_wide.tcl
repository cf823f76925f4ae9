# expect: cell too_wide: field 'columns[1].wp': width 3.0 um does not fit the ds272 device row
# A damaged inv_1 description: a pfet wider than the row
dict create \
    name  too_wide \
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
        {slot 3 kind gate net A wp 3.0 wn 0.65}
        {slot 4 kind sd   p Y    n Y}
    } \
    polycontacts {A {slot 1}} \
    pinshapes {A {slots {1} span pinbar} Y {slots {4 5} span device}}
