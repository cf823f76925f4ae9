# expect: inv_1 manifest: field 'level_shifter.lowpins': 'VGND' is not a signal pin
dict create role shifter kit {hd sky130_fd_sc_hd__inv_1} level_shifter {type LH lowpins {VGND}}
