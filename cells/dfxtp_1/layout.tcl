# dfxtp_1: positive-edge D flip-flop, static master-slave of clocked inverters (C2MOS), the
# clock devices on the rail side. Four diffusions, left to right:
#   slots 2-4   the S -> Q inverter (P 1.00 / N 0.65), Q at the cell's left end;
#   slots 7-31  the latches (P 0.42 / N 0.42): S | slave feedback | master input | M | master
#               feedback | slave input | S. Clock devices are split gates (p and n on opposite
#               clocks) in pairs around a shared rail contact, so that one pc contact (n sides)
#               and one pp contact (p sides) at that rail serve both: slots 12-14 the CLK-low
#               pair (p clkp, n clkn), 24-26 the CLK-high pair (p clkn, n clkp). Node columns
#               keep every poly contact two slots from a signal contact (whose li1 strap then
#               passes it) and leave room for the vias;
#   slots 35-37 the M -> Mb inverter (P 1.00 / N 0.65), right of the latches;
#   slots 41-45 the clock inverters, clkn = !CLK, clkp = !clkn (P 0.64 / N 0.42).
# The long nets run in met2 on the tracks t1..t5 (clkn, clkp, S, M, Mb), dropped to the pads
# and straps by met1 stubs. Q (met1 at p) and S (an li1 strap at pc) join their neighbours directly.
# The pins keep a met2 column free for the router (OpenROAD's drt could not leave D, CLK or Q
# when all five tracks crossed them in the 2.72 um row): Q stands left of every track; M and
# Mb, on the top tracks t4 and t5, run only right of D (the M -> Mb inverter stands right of
# the latches) and end left of CLK, so that D and CLK leave upwards on met2 from t4.
dict create \
    name  dfxtp_1 \
    sites 24 \
    pins {
        CLK  {dir input  use signal}
        D    {dir input  use signal}
        Q    {dir output use signal}
        VGND {dir inout  use ground}
        VNB  {dir inout  use ground}
        VPB  {dir inout  use power}
        VPWR {dir inout  use power}
    } \
    columns {
        {slot 2  kind sd   p VPWR n VGND reach rail}
        {slot 3  kind gate net S  wp 1.00 wn 0.65}
        {slot 4  kind sd   p Q    n Q}

        {slot 7  kind sd   p S    n S}
        {slot 8  kind gate net Q.1 wp 0.42 wn 0.42}
        {slot 9  kind node} {slot 10 kind node} {slot 11 kind node}
        {slot 12 kind gate netp clkp.1 netn clkn.1 wp 0.42 wn 0.42}
        {slot 13 kind sd   p VPWR n VGND}
        {slot 14 kind gate netp clkp.1 netn clkn.1 wp 0.42 wn 0.42}
        {slot 15 kind node} {slot 16 kind node} {slot 17 kind node}
        {slot 18 kind gate net D  wp 0.42 wn 0.42}
        {slot 19 kind sd   p M    n M}
        {slot 20 kind gate net Mb wp 0.42 wn 0.42}
        {slot 21 kind node} {slot 22 kind node} {slot 23 kind node}
        {slot 24 kind gate netp clkn.2 netn clkp.2 wp 0.42 wn 0.42}
        {slot 25 kind sd   p VPWR n VGND}
        {slot 26 kind gate netp clkn.2 netn clkp.2 wp 0.42 wn 0.42}
        {slot 27 kind node} {slot 28 kind node} {slot 29 kind node}
        {slot 30 kind gate net Mb.1 wp 0.42 wn 0.42}
        {slot 31 kind sd   p S    n S}

        {slot 35 kind sd   p Mb   n Mb}
        {slot 36 kind gate net M  wp 1.00 wn 0.65}
        {slot 37 kind sd   p VPWR n VGND reach rail}

        {slot 41 kind sd   p clkn n clkn}
        {slot 42 kind gate net CLK  wp 0.64 wn 0.42}
        {slot 43 kind sd   p VPWR n VGND reach rail}
        {slot 44 kind gate net clkn wp 0.64 wn 0.42}
        {slot 45 kind sd   p clkp n clkp}
    } \
    polycontacts {
        S      {slot 6}
        Q.1    {slot 9}
        clkn.1 {slot 13}
        clkp.1 {slot 13 level pp}
        D      {slot 17}
        Mb     {slot 21}
        clkp.2 {slot 25}
        clkn.2 {slot 25 level pp}
        Mb.1   {slot 29}
        M      {slot 33}
        CLK    {slot 39}
        clkn   {slot 47}
    } \
    wires {
        {layer met1 net S    path {{7 l v} {7 t3}}}
        {layer met1 net S    path {{31 l v} {31 t3}}}
        {layer met2 net S    path {{7 t3 v} {31 t3 v}}}
        {layer met1 net Q    path {{4 p v} {9 p} {9 pc v}}}
        {layer met1 net M    path {{19 pc v} {19 t4}}}
        {layer met1 net M    path {{33 pc v} {33 t4}}}
        {layer met2 net M    path {{19 t4 v} {33 t4 v}}}
        {layer met1 net Mb   path {{21 pc v} {21 t5}}}
        {layer met1 net Mb   path {{29 pc v} {29 t5}}}
        {layer met1 net Mb   path {{35 u v} {35 t5}}}
        {layer met2 net Mb   path {{21 t5 v} {29 t5 v} {35 t5 v}}}
        {layer met1 net clkn path {{13 pc v} {11 pc} {11 t1}}}
        {layer met1 net clkn path {{25 pp v} {27 pp} {27 t1}}}
        {layer met1 net clkn path {{41 pc v} {41 t1}}}
        {layer met1 net clkn path {{47 pc v} {47 t1}}}
        {layer met2 net clkn path {{11 t1 v} {27 t1 v} {41 t1 v} {47 t1 v}}}
        {layer met1 net clkp path {{13 pp v} {15 pp} {15 t2}}}
        {layer met1 net clkp path {{25 pc v} {23 pc} {23 t2}}}
        {layer met1 net clkp path {{45 p v} {45 t2}}}
        {layer met2 net clkp path {{15 t2 v} {23 t2 v} {45 t2 v}}}
    } \
    straps {S {slots {6 7}}} \
    pinshapes {
        CLK {slots {39} span pinbar}
        D   {slots {17} span pinbar}
        Q   {slots {3 4} span pinbar}
    }
