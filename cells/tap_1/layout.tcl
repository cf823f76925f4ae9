# tap_1: well and substrate ties, one site wide. The ntap ties the nwell (VPB) to VPWR,
# the ptap ties the substrate (VNB) to VGND; the template's tap policy says how far apart.
dict create \
    name  tap_1 \
    sites 1 \
    pins {
        VGND {dir inout use ground}
        VNB  {dir inout use ground}
        VPB  {dir inout use power}
        VPWR {dir inout use power}
    } \
    taps {1}
