# Print the signal pins (or, with "supply", the others) of a cell description:
#   tclsh tests/signal_pins.tcl cells/inv_1/layout.tcl ?supply?
source [file join [file dirname [file normalize [info script]]] .. tcl schema.tcl]
set c [ds::read_dict_file [lindex $argv 0]]
set want [expr {[lindex $argv 1] eq "supply" ? "no" : "yes"}]
puts [join [lmap {p a} [dict get $c pins] {expr {([dict get $a use] eq "signal" ? "yes" : "no") eq $want ? $p : [continue]}}]]
