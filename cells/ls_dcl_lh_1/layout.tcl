# ls_dcl_lh_1: double-current-limiter level shifter (thesis, section 2.4; schematic.spice names the
# devices). Slots 1-23 are ls_conv_lh_1's input side unchanged: MNI (slot 3), MPI in the VDDL island
# (9, ntap at 13), MN3 (gate A, Q1 at 17), MN6 (gate INB, Q2 at 21); the PMOS start at slot 26.
# Each limiter side is one n and one p diffusion round a split gate: Q1 | MN4 (INB) / MP1 (Q2) | A1
# | MN1 (diode) | Q1 (26-32) and Q2 | MN5 (A) / MP2 (Q1) | A2 | MN2 (diode) | Q2 (35-41): the
# PMOS from VPWR (26, 35) to the limiter's top node; two node slots leave the split gate's pc and
# pp pads room. The split-input output MP3 (gate Q1) / MN7 (gate A1) round X (43-47); the main tap
# at 50. Each diode's pad (pad x) joins its own drain's strap.
# Long nets run in met2 (A t2, A1 t3, Q1 t4, Q2 t5), dropped by met1 stubs; INB reaches MN4 on met1.
# Its devices are standard-Vt in every template (vt; ds272 cuts its hvtp band round its PMOS).
dict create \
    name  ls_dcl_lh_1 \
    vt    {p standard n standard} \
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
        {slot 3  kind gate net A   wp 0    wn 0.65}
        {slot 4  kind sd   p -    n INB}
        {slot 8  kind sd   p -    n INB}
        {slot 9  kind gate net A   wp 0    wn 0.42}
        {slot 10 kind sd   p -    n VDDL}
        {slot 17 kind sd   p -    n Q1}
        {slot 18 kind gate net A   wp 0    wn 0.65}
        {slot 19 kind sd   p -    n VGND reach rail}
        {slot 20 kind gate net INB wp 0    wn 0.65}
        {slot 21 kind sd   p -    n Q2}
        {slot 26 kind sd   p VPWR n Q1}
        {slot 27 kind node}
        {slot 28 kind node}
        {slot 29 kind gate netp Q2 netn INB.1 wp 0.42 wn 0.65}
        {slot 30 kind sd   p A1   n A1}
        {slot 31 kind gate net A1  wp 0    wn 0.65}
        {slot 32 kind sd   p -    n Q1}
        {slot 35 kind sd   p VPWR n Q2}
        {slot 36 kind node}
        {slot 37 kind node}
        {slot 38 kind gate netp Q1.1 netn A.1 wp 0.42 wn 0.65}
        {slot 39 kind sd   p A2   n A2}
        {slot 40 kind gate net A2  wp 0    wn 0.65}
        {slot 41 kind sd   p -    n Q2}
        {slot 43 kind sd   p VPWR n - reach rail}
        {slot 44 kind gate net Q1.2 wp 1.00 wn 0}
        {slot 45 kind sd   p X    n X}
        {slot 46 kind gate net A1.1 wp 0   wn 0.65}
        {slot 47 kind sd   p -    n VGND reach rail}
    } \
    islands {VDDL {slots {8 10} tap 13 maintap 50}} \
    polycontacts {A {slot 1} INB {slot 23} INB.1 {slot 28} Q2 {slot 28 level pp} A1 {slot 31 pad x}
                  A.1 {slot 37} Q1.1 {slot 37 level pp} A2 {slot 40 pad x} Q1.2 {slot 43} A1.1 {slot 47}} \
    wires {
        {layer li   net INB  path {{4 n} {8 n}}}
        {layer met1 net INB  path {{8 n v} {23 n} {23 pc v} {28 pc v}}}
        {layer li   net VDDL path {{10 n} {10 u}}}
        {layer li   net VDDL path {{13 n} {13 u}}}
        {layer li   net A1   path {{31 pc} {30 pc}}}
        {layer li   net A2   path {{40 pc} {39 pc}}}
        {layer met1 net A    path {{1 pc v} {1 t2}}}
        {layer met1 net A    path {{37 pc v} {35 pc} {35 t2}}}
        {layer met2 net A    path {{1 t2 v} {35 t2 v}}}
        {layer li   net Q1   path {{17 n} {17 u}}}
        {layer met1 net Q1   path {{17 u v} {17 t4}}}
        {layer met1 net Q1   path {{26 n v} {32 n v} {32 t4}}}
        {layer met1 net Q1   path {{37 pp v} {37 t4}}}
        {layer met1 net Q1   path {{43 pc v} {43 t4}}}
        {layer met2 net Q1   path {{17 t4 v} {32 t4 v} {37 t4 v} {43 t4 v}}}
        {layer li   net Q2   path {{21 n} {21 u}}}
        {layer met1 net Q2   path {{21 u v} {21 t5}}}
        {layer met1 net Q2   path {{28 pp v} {28 t5}}}
        {layer met1 net Q2   path {{35 n v} {41 n v} {41 t5}}}
        {layer met2 net Q2   path {{21 t5 v} {28 t5 v} {41 t5 v}}}
        {layer met1 net A1   path {{30 pc v} {30 t3}}}
        {layer met1 net A1   path {{47 pc v} {47 t3}}}
        {layer met2 net A1   path {{30 t3 v} {47 t3 v}}}
    } \
    pinshapes {
        A    {slots {1} span pinbar}
        X    {slots {45} span device}
        VDDL {slots {10 13} span met1 level u}
    }
