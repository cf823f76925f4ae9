# Print the signal pins of a cell description: tclsh tests/signal_pins.tcl cells/inv_1.tcl
source [file join [file dirname [file normalize [info script]]] .. tcl schema.tcl]
set c [ds::read_dict_file [lindex $argv 0]]
puts [join [lmap {p a} [dict get $c pins] {expr {[dict get $a use] eq "signal" ? $p : [continue]}}]]
