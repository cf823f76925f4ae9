# conb_1: constant outputs. HI is tied to VPWR and LO to VGND, each through its own poly
# resistor (res_generic_po), so that a tied gate never sits on a rail's own li1 and LVS
# sees the tie as a device. LO's resistor is in the n half, HI's in the p half, one slot column.
dict create \
    name  conb_1 \
    sites 3 \
    pins {
        HI   {dir output use signal}
        LO   {dir output use signal}
        VGND {dir inout  use ground}
        VNB  {dir inout  use ground}
        VPB  {dir inout  use power}
        VPWR {dir inout  use power}
    } \
    resistors {
        R_LO {slot 3 half n net LO l 0.10}
        R_HI {slot 3 half p net HI l 0.10}
    } \
    pinshapes {
        HI {slots {1 5} span res}
        LO {slots {1 5} span res}
    }
