# ls_rcc_lh_1: regulated cross-coupled pull-up level shifter (thesis, section 2.5; schematic.spice
# names the devices). Slots 1-23 are ls_conv_lh_1's input side unchanged: MNI (slot 3), MPI in
# the VDDL island (9, tied by the ntap at 13), MN1 (gate A, Q1 at 17), MN2 (gate INB, Q4 at 21);
# the main nwell is cut 1.27 um round the island, so the PMOS start at slot 26.
# Main zone, each pull-up stack one p diffusion: VPWR | MP1 (A) | P1 | MP2 (Q4) | Q2 | MP3 (diode,
# Q1) | Q1 (26-32) and VPWR | MP4 (INB) | P2 | MP5 (Q1) | Q3 | MP6 (diode, Q4) | Q4 (36-42); the
# split-input output MP7 (gate Q1) / MN3 (gate Q2) round X (45-49); the main tap at 52.
# Gate nets whose gates lie apart take aliases (A.1, INB.1, Q1.1, Q1.2, Q4.1), each with its own
# poly contact. Long nets run in met2 (INB t1, Q1 t2, Q4 t3, A t4, Q2 t5), dropped to the pads and
# contacts by met1 stubs; no other net's met1 covers the A or X pin.
# Its devices are standard-Vt in every template (vt; ds272 cuts its hvtp band round its PMOS).
dict create \
    name  ls_rcc_lh_1 \
    vt    {p standard n standard} \
    sites 27 \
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
        {slot 21 kind sd   p -    n Q4}
        {slot 26 kind sd   p VPWR n - reach rail}
        {slot 27 kind gate net A.1 wp 0.65 wn 0}
        {slot 29 kind gate net Q4.1 wp 0.65 wn 0}
        {slot 30 kind sd   p Q2   n -}
        {slot 31 kind gate net Q1  wp 0.65 wn 0}
        {slot 32 kind sd   p Q1   n -}
        {slot 36 kind sd   p VPWR n - reach rail}
        {slot 37 kind gate net INB.1 wp 0.65 wn 0}
        {slot 39 kind gate net Q1.1 wp 0.65 wn 0}
        {slot 41 kind gate net Q4  wp 0.65 wn 0}
        {slot 42 kind sd   p Q4   n -}
        {slot 45 kind sd   p VPWR n - reach rail}
        {slot 46 kind gate net Q1.2 wp 1.00 wn 0}
        {slot 47 kind sd   p X    n X}
        {slot 48 kind gate net Q2  wp 0    wn 0.42}
        {slot 49 kind sd   p -    n VGND reach rail}
    } \
    islands {VDDL {slots {8 10} tap 13 maintap 52}} \
    polycontacts {A {slot 1} INB {slot 23} A.1 {slot 26} Q4.1 {slot 29} Q1 {slot 32} INB.1 {slot 36}
                  Q1.1 {slot 39} Q4 {slot 42} Q1.2 {slot 45} Q2 {slot 49}} \
    wires {
        {layer li   net INB  path {{4 n} {8 n}}}
        {layer met1 net INB  path {{8 n v} {23 n} {23 pc v}}}
        {layer met1 net INB  path {{36 pc v} {36 t1}}}
        {layer met2 net INB  path {{23 t1 v} {36 t1 v}}}
        {layer li   net VDDL path {{10 n} {10 u}}}
        {layer li   net VDDL path {{13 n} {13 u}}}
        {layer met1 net A    path {{1 pc v} {1 t4}}}
        {layer met1 net A    path {{26 pc v} {26 t4}}}
        {layer met2 net A    path {{1 t4 v} {26 t4 v}}}
        {layer li   net Q1   path {{17 n} {17 u}}}
        {layer li   net Q1   path {{32 pc} {32 p}}}
        {layer met1 net Q1   path {{17 pc v} {17 t2}}}
        {layer met1 net Q1   path {{32 pc v} {32 t2}}}
        {layer met1 net Q1   path {{39 pc v} {39 t2}}}
        {layer met1 net Q1   path {{45 pc v} {45 t2}}}
        {layer met2 net Q1   path {{17 t2 v} {32 t2 v} {39 t2 v} {45 t2 v}}}
        {layer li   net Q4   path {{21 n} {21 u}}}
        {layer li   net Q4   path {{42 pc} {42 p}}}
        {layer met1 net Q4   path {{21 pc v} {21 t3}}}
        {layer met1 net Q4   path {{29 pc v} {29 t3}}}
        {layer met1 net Q4   path {{42 pc v} {42 t3}}}
        {layer met2 net Q4   path {{21 t3 v} {29 t3 v} {42 t3 v}}}
        {layer met1 net Q2   path {{30 p v} {30 px}}}
        {layer met1 net Q2   path {{49 pc v} {49 t5}}}
        {layer met2 net Q2   path {{30 t5 v} {49 t5 v}}}
    } \
    pinshapes {
        A    {slots {1} span pinbar}
        X    {slots {47} span device}
        VDDL {slots {10 13} span met1 level u}
    }
