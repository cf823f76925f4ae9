# One row of cells for the abutment arrays, with the template's tap cell at both ends and
# wherever the run of cells since the last tap would grow past the template's tap distance:
#   tclsh checks/tap_row.tcl templates/T.tcl TAP CELL ...   -> prefixed instance list
source [file join [file dirname [file normalize [info script]]] .. tcl cells.tcl]
lassign $argv tfile tap
set t [ds::read_dict_file $tfile]
set p [dict get $t prefix]
set sitew [dict get $t site width]
set maxd [dict get $t tap max_distance]
set row [list $p$tap]; set run 0.0
foreach c [lrange $argv 2 end] {
    set w [expr {[dict get [ds::read_dict_file [ds::cells::path $c layout]] sites] * $sitew}]
    if {$w > $maxd} { puts stderr "tap_row: $c is wider ($w um) than the tap distance ($maxd um)"; exit 1 }
    if {$run + $w > $maxd} { lappend row $p$tap; set run 0.0 }
    lappend row $p$c; set run [expr {$run + $w}]
}
lappend row $p$tap
puts $row
