# expect: inv_1 manifest: field 'drive': unknown key
dict create role logic kit {hd sky130_fd_sc_hd__inv_1} drive 1
