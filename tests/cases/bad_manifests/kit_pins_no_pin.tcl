# expect: inv_1 manifest: field 'kit_pins.VDDL': not a pin of the cell
dict create role logic kit {hd sky130_fd_sc_hd__inv_1} kit_pins {VDDL LOWLVPWR}
