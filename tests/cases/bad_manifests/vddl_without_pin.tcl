# expect: inv_1 manifest: field 'vddl': a cell states a VDDL range if and only if it has a VDDL pin
dict create role logic kit {hd sky130_fd_sc_hd__inv_1} vddl {nominal 1.2 min 0.95}
