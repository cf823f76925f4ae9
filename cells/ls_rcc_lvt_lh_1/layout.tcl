# ls_rcc_lvt_lh_1: the lvt input option of ls_rcc_lh_1 (its layout.tcl explains the cell): the
# VDDL-driven devices MNI, MN1, MN2 (nfet_01v8_lvt) at L 0.5 and MPI (pfet_01v8_lvt, in the VDDL
# island) at L 0.35 (poly.1b); MP1 and MP4 (gates A, INB) stay standard-Vt: an lvt PMOS in the p row
# would put its lvtn at the row edge (lvtn.2 against a mirrored row, lvtn.9 against hd's hvt PMOS).
# Slots 1-31 are ls_conv_lvt_lh_1's input side unchanged (the long gates two slots from their
# contacts): MNI (4), MPI in the island (12, ntap at 17), MN1 (A, Q1 at 21), MN2 (INB, Q4 at 29);
# the main zone is ls_rcc_lh_1's, 8 slots on: stacks 34-40 and 44-50, output 53-57, main tap 60.
dict create \
    name  ls_rcc_lvt_lh_1 \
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
        {slot 29 kind sd   p -    n Q4}
        {slot 34 kind sd   p VPWR n - reach rail}
        {slot 35 kind gate net A.1 wp 0.65 wn 0}
        {slot 37 kind gate net Q4.1 wp 0.65 wn 0}
        {slot 38 kind sd   p Q2   n -}
        {slot 39 kind gate net Q1  wp 0.65 wn 0}
        {slot 40 kind sd   p Q1   n -}
        {slot 44 kind sd   p VPWR n - reach rail}
        {slot 45 kind gate net INB.1 wp 0.65 wn 0}
        {slot 47 kind gate net Q1.1 wp 0.65 wn 0}
        {slot 49 kind gate net Q4  wp 0.65 wn 0}
        {slot 50 kind sd   p Q4   n -}
        {slot 53 kind sd   p VPWR n - reach rail}
        {slot 54 kind gate net Q1.2 wp 1.00 wn 0}
        {slot 55 kind sd   p X    n X}
        {slot 56 kind gate net Q2  wp 0    wn 0.42}
        {slot 57 kind sd   p -    n VGND reach rail}
    } \
    islands {VDDL {slots {10 14} tap 17 maintap 60}} \
    polycontacts {A {slot 1} INB {slot 31} A.1 {slot 34} Q4.1 {slot 37} Q1 {slot 40} INB.1 {slot 44}
                  Q1.1 {slot 47} Q4 {slot 50} Q1.2 {slot 53} Q2 {slot 57}} \
    wires {
        {layer li   net INB  path {{6 n} {10 n}}}
        {layer met1 net INB  path {{10 n v} {31 n} {31 pc v}}}
        {layer met1 net INB  path {{44 pc v} {44 t1}}}
        {layer met2 net INB  path {{31 t1 v} {44 t1 v}}}
        {layer li   net VDDL path {{14 n} {14 u}}}
        {layer li   net VDDL path {{17 n} {17 u}}}
        {layer met1 net A    path {{1 pc v} {1 t4}}}
        {layer met1 net A    path {{34 pc v} {34 t4}}}
        {layer met2 net A    path {{1 t4 v} {34 t4 v}}}
        {layer li   net Q1   path {{21 n} {21 u}}}
        {layer li   net Q1   path {{40 pc} {40 p}}}
        {layer met1 net Q1   path {{21 pc v} {21 t2}}}
        {layer met1 net Q1   path {{40 pc v} {40 t2}}}
        {layer met1 net Q1   path {{47 pc v} {47 t2}}}
        {layer met1 net Q1   path {{53 pc v} {53 t2}}}
        {layer met2 net Q1   path {{21 t2 v} {40 t2 v} {47 t2 v} {53 t2 v}}}
        {layer li   net Q4   path {{29 n} {29 u}}}
        {layer li   net Q4   path {{50 pc} {50 p}}}
        {layer met1 net Q4   path {{29 pc v} {29 t3}}}
        {layer met1 net Q4   path {{37 pc v} {37 t3}}}
        {layer met1 net Q4   path {{50 pc v} {50 t3}}}
        {layer met2 net Q4   path {{29 t3 v} {37 t3 v} {50 t3 v}}}
        {layer met1 net Q2   path {{38 p v} {38 px}}}
        {layer met1 net Q2   path {{57 pc v} {57 t5}}}
        {layer met2 net Q2   path {{38 t5 v} {57 t5 v}}}
    } \
    pinshapes {
        A    {slots {1} span pinbar}
        X    {slots {55} span device}
        VDDL {slots {14 17} span met1 level u}
    }
