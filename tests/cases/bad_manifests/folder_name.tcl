# expect: inv_2 manifest: field 'name': layout.tcl names the cell 'inv_1', its folder 'inv_2'
# folder: inv_2
dict create role logic kit {hd sky130_fd_sc_hd__inv_1}
