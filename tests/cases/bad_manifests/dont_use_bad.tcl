# expect: inv_1 manifest: field 'dont_use': 0 or 1
dict create role logic kit {hd sky130_fd_sc_hd__inv_1} dont_use yes
