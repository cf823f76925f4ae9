# ls_conv_lh_1: conventional cross-coupled low-to-high level shifter (thesis, section 2.1).
#   input inverter on VDDL:  MP0 (in the VDDL island) and MN0: INB = !A
#   pull-downs:              MN1 (gate A) on QB, MN2 (gate INB) on Q
#   cross-coupled PMOS:      MP1 (gate Q) on QB, MP2 (gate QB) on Q, both to VPWR, kept weak:
#                            minimum width and two gates in series each (L = 0.30 in effect)
#   output inverter on VDDH: MP3/MN3 (gate QB): X = !QB = A
# MP0 is standard-Vt in every template (vtn standard: its input swings only to VDDL), and so are
# the cross-coupled MP1, MP2 (vtp standard: with hvt ones QB rose too slowly at ss -40 C for X to
# fall within the model check's cycle); the others take the template's flavours (ds272 cuts its
# hvtp band round MP1, MP2).
# Well plan: MP0 sits in the n row inside its own nwell (the VDDL island, tied by an ntap at
# slot 13). The main (VPWR) nwell is cut 1.27 um (nwell.2a) each side of the island, so the top
# row over slots 1..~20 holds no PMOS; the island's top stays 1.27 um below the next row's
# nwell. The main nwell piece is tied by its own ntap (slot 43): a mirrored neighbour cuts it
# off from the row taps. VDDL comes in on a met1 pin of its own over the island, never on the rails.
# Zones: slots 1-4 left n zone (MN0), 8-13 island, 17-23 right n zone (MN1, MN2), 26-43 main.
dict create \
    name  ls_conv_lh_1 \
    sites 22 \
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
        {slot 9  kind gate net A   wp 0    wn 0.42 vtn standard}
        {slot 10 kind sd   p -    n VDDL}
        {slot 17 kind sd   p -    n QB}
        {slot 18 kind gate net A   wp 0    wn 0.65}
        {slot 19 kind sd   p -    n VGND reach rail}
        {slot 20 kind gate net INB wp 0    wn 0.65}
        {slot 21 kind sd   p -    n Q}
        {slot 27 kind sd   p QB   n -}
        {slot 28 kind gate net Q   wp 0.42 wn 0 vtp standard}
        {slot 30 kind gate net Q   wp 0.42 wn 0 vtp standard}
        {slot 31 kind sd   p VPWR n - reach rail}
        {slot 32 kind gate net QB  wp 0.42 wn 0 vtp standard}
        {slot 34 kind gate net QB  wp 0.42 wn 0 vtp standard}
        {slot 35 kind sd   p Q    n -}
        {slot 38 kind sd   p VPWR n VGND reach rail}
        {slot 39 kind gate net QB  wp 1.00 wn 0.65}
        {slot 40 kind sd   p X    n X}
    } \
    islands {VDDL {slots {8 10} tap 13 maintap 43}} \
    polycontacts {A {slot 1} INB {slot 23} Q {slot 26} QB {slot 37}} \
    wires {
        {layer li   net INB  path {{4 n} {8 n}}}
        {layer met1 net INB  path {{8 n v} {23 n} {23 pc v}}}
        {layer li   net VDDL path {{10 n} {10 u}}}
        {layer li   net VDDL path {{13 n} {13 u}}}
        {layer li   net QB   path {{17 n} {17 p}}}
        {layer met1 net QB   path {{17 p v} {27 p v} {37 p} {37 pc v}}}
        {layer li   net Q    path {{21 n} {21 u}}}
        {layer li   net Q    path {{35 p} {35 u}}}
        {layer met1 net Q    path {{21 u v} {35 u v}}}
        {layer met1 net Q    path {{26 u} {26 pc v}}}
    } \
    pinshapes {
        A    {slots {1} span pinbar}
        X    {slots {40 41} span device}
        VDDL {slots {10 13} span met1 level u}
    }
