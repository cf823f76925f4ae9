# expect: inv_1 manifest: field 'model.v': cells/inv_1/model.v is missing
# remove: model.v
dict create role logic kit {hd sky130_fd_sc_hd__inv_1}
