# fill_2: its role (tcl/cells.tcl reads it); no kit counterpart is compared.
dict create role fill
