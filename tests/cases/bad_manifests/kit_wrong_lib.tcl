# expect: inv_1 manifest: field 'kit.hs': 'sky130_fd_sc_hd__inv_1' is not a sky130_fd_sc_hs cell
dict create role logic kit {hd sky130_fd_sc_hd__inv_1 hs sky130_fd_sc_hd__inv_1}
