# expect: inv_1 manifest: field 'role': must be one of
dict create kit {hd sky130_fd_sc_hd__inv_1}
