# expect: inv_1 manifest: field 'kit.ls': unknown key
dict create role logic kit {hd sky130_fd_sc_hd__inv_1 ls sky130_fd_sc_ls__inv_1}
