# ls_conv_lvt_lh_1: the lvt input option of ls_conv_lh_1 (its layout.tcl explains the cell): the
# VDDL-driven devices, MN0, MN1, MN2 (nfet_01v8_lvt) at L 0.5 and MP0 (pfet_01v8_lvt, in the VDDL
# island) at L 0.35 (poly.1b), as bench/shifter_drafts measured; the rest as ls_conv_lh_1. The long
# gates stand two slots from their contacts (licon.11), so every zone is wider: 26 sites.
# Zones: slots 1-6 left n zone (MN0), 10-17 island, 21-29 right n zone (MN1, MN2), 34-51 main.
dict create \
    name  ls_conv_lvt_lh_1 \
    sites 26 \
    pins {
        A    {dir input  use signal}
        X    {dir output use signal}
        VDDL {dir inout  use power}
        VGND {dir inout  use ground}
        VNB  {dir inout  use ground}
        VPB  {dir inout  use power}
        VPWR {dir inout  use power}
    } \
    columns {
        {slot 2  kind sd   p -    n VGND reach rail}
        {slot 4  kind gate net A   wp 0    wn 0.65 vtn lvt l 0.5}
        {slot 6  kind sd   p -    n INB}
        {slot 10 kind sd   p -    n INB}
        {slot 12 kind gate net A   wp 0    wn 0.42 vtn lvt l 0.35}
        {slot 14 kind sd   p -    n VDDL}
        {slot 21 kind sd   p -    n QB}
        {slot 23 kind gate net A   wp 0    wn 0.65 vtn lvt l 0.5}
        {slot 25 kind sd   p -    n VGND reach rail}
        {slot 27 kind gate net INB wp 0    wn 0.65 vtn lvt l 0.5}
        {slot 29 kind sd   p -    n Q}
        {slot 35 kind sd   p QB   n -}
        {slot 36 kind gate net Q   wp 0.42 wn 0 vtp standard}
        {slot 38 kind gate net Q   wp 0.42 wn 0 vtp standard}
        {slot 39 kind sd   p VPWR n - reach rail}
        {slot 40 kind gate net QB  wp 0.42 wn 0 vtp standard}
        {slot 42 kind gate net QB  wp 0.42 wn 0 vtp standard}
        {slot 43 kind sd   p Q    n -}
        {slot 46 kind sd   p VPWR n VGND reach rail}
        {slot 47 kind gate net QB  wp 1.00 wn 0.65}
        {slot 48 kind sd   p X    n X}
    } \
    islands {VDDL {slots {10 14} tap 17 maintap 51}} \
    polycontacts {A {slot 1} INB {slot 31} Q {slot 34} QB {slot 45}} \
    wires {
        {layer li   net INB  path {{6 n} {10 n}}}
        {layer met1 net INB  path {{10 n v} {31 n} {31 pc v}}}
        {layer li   net VDDL path {{14 n} {14 u}}}
        {layer li   net VDDL path {{17 n} {17 u}}}
        {layer li   net QB   path {{21 n} {21 p}}}
        {layer met1 net QB   path {{21 p v} {35 p v} {45 p} {45 pc v}}}
        {layer li   net Q    path {{29 n} {29 u}}}
        {layer li   net Q    path {{43 p} {43 u}}}
        {layer met1 net Q    path {{29 u v} {43 u v}}}
        {layer met1 net Q    path {{34 u} {34 pc v}}}
    } \
    pinshapes {
        A    {slots {1} span pinbar}
        X    {slots {48 49} span device}
        VDDL {slots {14 17} span met1 level u}
    }
