# expect: inv_1 manifest: field 'level_shifter': a shifter, and only a shifter
dict create role logic kit {hd sky130_fd_sc_hd__inv_1} level_shifter {type LH lowpins {A}}
