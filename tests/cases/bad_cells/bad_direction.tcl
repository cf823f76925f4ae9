# expect: cell bad_direction: field 'pins.A.dir': must be one of input output inout
# A damaged tap-like description: a pin direction that does not exist.
dict create name bad_direction sites 1 \
    pins {A {dir sideways use signal} VGND {dir inout use ground} VNB {dir inout use ground}
          VPB {dir inout use power} VPWR {dir inout use power}} taps {1}
