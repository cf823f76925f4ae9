# ls_dcl_lvt_lh_1: the lvt input option of ls_dcl_lh_1 (its layout.tcl explains the cell): the
# VDDL-driven devices MNI, MN3, MN6 (nfet_01v8_lvt) at L 0.5, MN4, MN5 at L 0.35 (at 0.5 they stand
# closer than lvtn.3b allows to the standard diodes MN1 / MN2 three slots on) and MPI (pfet_01v8_lvt,
# in the VDDL island) at L 0.35 (poly.1b). MN4 / MN5 share their poly line with MP1 / MP2 (split
# gates), so those PMOS are L 0.35 too, standard-Vt: the rows hold no lvt PMOS (docs/sizing.md).
# Slots 1-31 are ls_conv_lvt_lh_1's input side unchanged: MNI (4), MPI in the island (12, ntap at
# 17), MN3 (A, Q1 at 21), MN6 (INB, Q2 at 29); the long split gates stand two slots from their
# contacts: limiter sides 32-39 and 42-49, output 53-57, main tap 60.
dict create \
    name  ls_dcl_lvt_lh_1 \
    vt    {p standard n standard} \
    sites 31 \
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
        {slot 21 kind sd   p -    n Q1}
        {slot 23 kind gate net A   wp 0    wn 0.65 vtn lvt l 0.5}
        {slot 25 kind sd   p -    n VGND reach rail}
        {slot 27 kind gate net INB wp 0    wn 0.65 vtn lvt l 0.5}
        {slot 29 kind sd   p -    n Q2}
        {slot 32 kind sd   p VPWR n Q1}
        {slot 33 kind node}
        {slot 34 kind node}
        {slot 35 kind gate netp Q2 netn INB.1 wp 0.42 wn 0.65 vtn lvt l 0.35}
        {slot 37 kind sd   p A1   n A1}
        {slot 38 kind gate net A1  wp 0    wn 0.65}
        {slot 39 kind sd   p -    n Q1}
        {slot 42 kind sd   p VPWR n Q2}
        {slot 43 kind node}
        {slot 44 kind node}
        {slot 45 kind gate netp Q1.1 netn A.1 wp 0.42 wn 0.65 vtn lvt l 0.35}
        {slot 47 kind sd   p A2   n A2}
        {slot 48 kind gate net A2  wp 0    wn 0.65}
        {slot 49 kind sd   p -    n Q2}
        {slot 53 kind sd   p VPWR n - reach rail}
        {slot 54 kind gate net Q1.2 wp 1.00 wn 0}
        {slot 55 kind sd   p X    n X}
        {slot 56 kind gate net A1.1 wp 0   wn 0.65}
        {slot 57 kind sd   p -    n VGND reach rail}
    } \
    islands {VDDL {slots {10 14} tap 17 maintap 60}} \
    polycontacts {A {slot 1} INB {slot 31} INB.1 {slot 34} Q2 {slot 34 level pp} A1 {slot 38 pad x}
                  A.1 {slot 44} Q1.1 {slot 44 level pp} A2 {slot 48 pad x} Q1.2 {slot 53} A1.1 {slot 57}} \
    wires {
        {layer li   net INB  path {{6 n} {10 n}}}
        {layer met1 net INB  path {{10 n v} {30 n} {30 pc} {31 pc v} {34 pc v}}}
        {layer li   net VDDL path {{14 n} {14 u}}}
        {layer li   net VDDL path {{17 n} {17 u}}}
        {layer li   net A1   path {{38 pc} {37 pc}}}
        {layer li   net A2   path {{48 pc} {47 pc}}}
        {layer met1 net A    path {{1 pc v} {1 t2}}}
        {layer met1 net A    path {{44 pc v} {42 pc} {42 t2}}}
        {layer met2 net A    path {{1 t2 v} {42 t2 v}}}
        {layer li   net Q1   path {{21 n} {21 u}}}
        {layer met1 net Q1   path {{21 u v} {21 t4}}}
        {layer met1 net Q1   path {{32 n v} {39 n v} {39 t4}}}
        {layer met1 net Q1   path {{44 pp v} {44 t4}}}
        {layer met1 net Q1   path {{53 pc v} {53 t4}}}
        {layer met2 net Q1   path {{21 t4 v} {39 t4 v} {44 t4 v} {53 t4 v}}}
        {layer li   net Q2   path {{29 n} {29 u}}}
        {layer met1 net Q2   path {{29 u v} {29 t5}}}
        {layer met1 net Q2   path {{34 pp v} {34 t5}}}
        {layer met1 net Q2   path {{42 n v} {49 n v} {49 t5}}}
        {layer met2 net Q2   path {{29 t5 v} {34 t5 v} {49 t5 v}}}
        {layer met1 net A1   path {{37 pc v} {37 t3}}}
        {layer met1 net A1   path {{57 pc v} {57 t3}}}
        {layer met2 net A1   path {{37 t3 v} {57 t3 v}}}
    } \
    pinshapes {
        A    {slots {1} span pinbar}
        X    {slots {55} span device}
        VDDL {slots {14 17} span met1 level u}
    }
