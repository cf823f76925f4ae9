# expect: cell missing_body_pin: field 'pins.VNB': every cell has the pin VNB
# A damaged tap_1 description: the substrate pin is missing.
dict create name missing_body_pin sites 1 \
    pins {VGND {dir inout use ground} VPB {dir inout use power} VPWR {dir inout use power}} taps {1}
