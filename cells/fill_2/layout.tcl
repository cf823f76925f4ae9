# fill_2: 2 site(s) of rails, wells and implants only, to fill gaps in a row.
dict create \
    name  fill_2 \
    sites 2 \
    pins {
        VGND {dir inout use ground}
        VNB  {dir inout use ground}
        VPB  {dir inout use power}
        VPWR {dir inout use power}
    }
